# sevclk: 100 kHz always-on sleep clock for SKY130

sevclk is the sleep clock of the wake-on-LAN domain of a SKY130 Ethernet PHY. It keeps
running while the rest of the chip is powered down and delivers a glitch-free 100 kHz clock
(CLK) from one 1.62 to 1.98 V supply over 0 to 70 C, on about 1.5 uA. It is a relaxation
oscillator: a ramp on the timing capacitor Ct is compared with VREF by a four-transistor
hysteresis comparator, and each decision reverses the charging current Itune. A 4-bit trim
(T3..T0) sets Itune, EN powers the IP up and down, and a wake-up gate releases CLK on the
fourth raw clock edge after enable.

The comparator's window scales with the thermal voltage, ΔVH = 4 VTE (rH − 1)/(rH + 1)
with VTE = n kT/q of its input pair, and Itune is mirrored from the PTAT current
ΔVBE/R = (kT/q) ln 8 / R, so kT/q cancels in f = Itune / (2 Ct ΔVH + 4 td Itune), where td
is the comparator delay, itself biased from a copy of the trimmed bank.

## 1. Block diagram

```
 EN ──► sevclk_wake ──ENA──► every analog block (ENA = EN or gate open)
           ▲   ▲
           │   └──RDY── sevclk_ptat (amplifier, 1:8 pnp, R, start-up, RDY, ENAB, VREF)
           │                 │ VBP, VREF
           │                 ▼
           │           sevclk_trim ──ICHG, IDIS, ITAIL──► sevclk_core ──VO──► sevclk_out
           │  T3..T0 ─► (26 + code) Iu                   (switches, Ct,        (ratioed input,
           │                                              pair + 4T cell)       starved stages,
           │                                                                    sharp inverter)
           └──────────────────────────── CLKR ◄─────────────────────────────────────┘
 CLK ◄── sevclk_wake (two-flop synchroniser, count, latch gate)
```

## 2. Results

RESULTS_TABLE

## 3. Ports

The top level `ip/sevclk.spice` has the ports below.

| port | direction | function |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | logic supply of the wake-up gate, same voltage as VDDA |
| VSS | supply | ground |
| EN | input | enable, high runs the clock |
| T3..T0 | input | trim code, Itune = (26 + code) Iu, code 8 trimmed at typical |
| CLK | output | gated clock, low while disabled |

## 4. Blocks and files

Each analog block is a hand-written SPICE subcircuit in `ip/`, and the top level is wiring
only. The wake-up gate is SystemVerilog, synthesised to sky130_fd_sc_hd cells by Yosys and
converted to SPICE by pin name.

| block | file | function |
|---|---|---|
| PTAT core | `ip/sevclk_ptat.spice` | Miller two-stage amplifier with a pfet_01v8_lvt pair forcing the ΔVBE of a 1:8 pnp_05v5 pair across res_high_po, DC start-up, RDY, ENAB, VREF |
| trim bank | `ip/sevclk_trim.spice` | charge and discharge banks of (26 + code) gate-switched units, ITAIL = (52 + 3 code) Iu for the comparator, start boost |
| relaxation core | `ip/sevclk_core.spice` | steered charge and discharge switches, Ct (four cap_mim_m3_1 plates, about 4.9 pF), NMOS pair into the p-type four-transistor cell with rH = 2, start flag |
| output stage | `ip/sevclk_out.spice` | poly-degenerated input inverter, two NMOS-starved stages, one unstarved inverter |
| wake-up gate | `rtl/sevclk_wake.sv` | two-flop synchroniser and count on CLKR, latch gate transparent while CLKR is low |
| top | `ip/sevclk.spice` | wiring and estimated wire loads |

The benches are plain ngspice decks in `benches/`, and `scripts/` holds the netlist
converter and the waveform measurements of the wake and trim benches.

## 5. Sign-off

The IP is judged by `signoff`, the sign-off command installed on the design machines; the
project needs it and does not replace any of its checks. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in
`signoff/pending`, which CI prints. `signoff/sevclk.toml` includes the locked rows of the
specification and adds the project's own rows.

## 6. Use

On a fresh machine, these two commands do all the set-up (packages, build) and then:

| command | does |
|---|---|
| `bash .ci/run sim` | runs the main job: the whole circuit at typical, printing frequency and current |
| `bash .ci/run` | builds, runs `signoff run` on every configuration, and runs the project's own tests |

On a machine that is set up, `make sim` and `make test` do the same.

BENCH_TIMES
