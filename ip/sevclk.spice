* ==========================================================================
* sevclk.spice             sevclk top level and its analog part, wiring only
* ==========================================================================

* --------------------------------------------------------------------------
* sevclk_clkgen            PTAT core, trim bank, relaxation core, output
* --------------------------------------------------------------------------
* Everything of the IP but the wake gate: ENA in, CLKR and RDY out. The
* benches of the oscillator alone (mismatch samples, drift, trim) run on it.
.subckt sevclk_clkgen VDDA VSS ENA T3 T2 T1 T0 CLKR RDY

xptat VDDA VSS ENA ENAB VBP VREF RDY                                   sevclk_ptat
xtrim VDDA VSS ENA ENAB VBP START T3 T2 T1 T0 ICHG IDIS ITAIL          sevclk_trim
xcore VDDA VSS ENA ENAB VREF ICHG IDIS ITAIL VO START                  sevclk_core
xout  VDDA VSS ENA ENAB VBP VO CLKR                                    sevclk_out

* Estimated wire loads between blocks
* VBP and ENAB run to every analog block; the rest are short
cwvbp   VBP   VSS 30f
cwenab  ENAB  VSS 20f
cwena   ENA   VSS 15f
cwvref  VREF  VSS 5f
cwrdy   RDY   VSS 10f
cwichg  ICHG  VSS 5f
cwidis  IDIS  VSS 5f
cwitail ITAIL VSS 5f
cwvo    VO    VSS 3f
cwstart START VSS 3f
cwclkr  CLKR  VSS 10f
.ends sevclk_clkgen

* --------------------------------------------------------------------------
* sevclk                   the IP: clock generator and wake gate
* --------------------------------------------------------------------------
.subckt sevclk VDDA VDDD VSS EN T3 T2 T1 T0 CLK

xgen  VDDA VSS ENA T3 T2 T1 T0 CLKR RDY                                sevclk_clkgen
xwake CLK CLKR EN ENA RDY VSS VDDD                                     sevclk_wake

* Estimated wire load of the gated clock
cwclk   CLK   VSS 5f
.ends sevclk
