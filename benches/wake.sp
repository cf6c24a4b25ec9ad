sevclk wake: enable to first gated edge, and every gated pulse over three enables
* ==========================================================================
* wake.sp                  wake-up and disable sequences of the whole IP
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* EN is stepped by the control block below; 1 kOhm and 5 pF give an edge
* of about 11 ns
ven  en_drive 0 0
ren  en_drive en 1k
cen  en 0 5p

vt3  t3_drive 0 {vdd}
vt2  t2_drive 0 0
vt1  t1_drive 0 0
vt0  t0_drive 0 0
rt3  t3_drive t3 1k
rt2  t2_drive t2 1k
rt1  t1_drive t1 1k
rt0  t0_drive t0 1k

xdut vdda vddd 0 en t3 t2 t1 t0 clk sevclk
xload1 clk 0 0 vddd vddd clk_buf1 sky130_fd_sc_hd__clkbuf_1
xload2 clk 0 0 vddd vddd clk_buf2 sky130_fd_sc_hd__clkbuf_1
cload  clk 0 10f

.option method=gear
* The kit's flip-flops in the wake gate capture on the wrong CLKR edge at
* 20 ns steps with the default truncation and charge tolerances.
.option trtol=1 chgtol=1e-18

.control
set num_threads=1
save v(clk) v(xdut.clkr) v(en) v(xdut.ena) v(xdut.rdy) i(vdda)
let vhigh = @vdda[dc]
let vh = 0.5*vhigh

* ----------------------------------------------------------------------
* Enable 1 from the EN-low operating point, disabled in a high phase
* ----------------------------------------------------------------------
* Each enable runs until a few gated pulses have passed: three
* here, for the period that places the next disable, and two in the
* others, whose start and cut pulses are what they test.
stop when time > 2u
tran 20n 900u
delete all
alter ven dc = $&vhigh

let edges = 0
while edges < 3
  stop when v(clk) > $&vh
  resume
  delete all
  let t_rise = time[length(time)-1]
  stop when v(clk) < $&vh
  resume
  delete all
  let edges = edges + 1
end
let period = 2*(time[length(time)-1] - t_rise)
stop when v(clk) > $&vh
resume
delete all
let t_stop = time[length(time)-1] + 0.25*period
stop when time > $&t_stop
resume
delete all
alter ven dc = 0

* ----------------------------------------------------------------------
* Enable 2, disabled in a low phase
* ----------------------------------------------------------------------
let t_stop = time[length(time)-1] + 40u
stop when time > $&t_stop
resume
delete all
alter ven dc = $&vhigh

let edges = 0
while edges < 2
  stop when v(clk) > $&vh
  resume
  delete all
  stop when v(clk) < $&vh
  resume
  delete all
  let edges = edges + 1
end
let t_stop = time[length(time)-1] + 0.25*period
stop when time > $&t_stop
resume
delete all
alter ven dc = 0

* ----------------------------------------------------------------------
* Enable 3, EN falling as CLKR starts to rise
* ----------------------------------------------------------------------
let t_stop = time[length(time)-1] + 40u
stop when time > $&t_stop
resume
delete all
alter ven dc = $&vhigh

let edges = 0
while edges < 2
  stop when v(clk) > $&vh
  resume
  delete all
  stop when v(clk) < $&vh
  resume
  delete all
  let edges = edges + 1
end
stop when v(xdut.clkr) < 0.05
resume
delete all
stop when v(xdut.clkr) > 0.05
resume
delete all
alter ven dc = 0

let t_stop = time[length(time)-1] + 60u
stop when time > $&t_stop
resume
delete all

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(xdut.clkr) v(en) v(xdut.ena) v(xdut.rdy) i(vdda)
.endc
.end
