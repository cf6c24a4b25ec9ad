* ==========================================================================
* model_blocks.sp          analog blocks wired as at the top level
* ==========================================================================
* Included by the model's block decks, which set the parameters b3..b0
* (code bits) and give the netlist of the blocks.

* --------------------------------------------------------------------------
* Supply, enable and code
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}

* ENA from a gate output: 1 kOhm and 10 ns edges
vena ena_drive 0 pulse(0 {vdd} 1u 10n 10n 1 2)
rena ena_drive ena 1k

vt3  t3_drive 0 {vdd*b3}
vt2  t2_drive 0 {vdd*b2}
vt1  t1_drive 0 {vdd*b1}
vt0  t0_drive 0 {vdd*b0}
rt3  t3_drive t3 1k
rt2  t2_drive t2 1k
rt1  t1_drive t1 1k
rt0  t0_drive t0 1k

* --------------------------------------------------------------------------
* Blocks, with ammeters between the bank and the core
* --------------------------------------------------------------------------
xptat vdda 0 ena enab vbp vref rdy                              sevclk_ptat
xtrim vdda 0 ena enab vbp start t3 t2 t1 t0 ichg idis itail     sevclk_trim
xcore vdda 0 ena enab vref ichg_core idis_core itail vo start   sevclk_core
xout  vdda 0 ena enab vbp vo clkr                               sevclk_out
vmchg ichg ichg_core 0
vmdis idis_core idis 0

* wire loads of the top level; CLKR also carries the wake gate's inputs
cwvbp   vbp   0 30f
cwenab  enab  0 20f
cwena   ena   0 15f
cwvref  vref  0 5f
cwrdy   rdy   0 10f
cwichg  ichg  0 5f
cwidis  idis  0 5f
cwitail itail 0 5f
cwvo    vo    0 3f
cwstart start 0 3f
cwclkr  clkr  0 20f
