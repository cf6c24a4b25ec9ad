sevclk wake_start: enable to first gated edge, one enable from EN low
* ==========================================================================
* wake_start.sp            first enable of the wake bench alone
* ==========================================================================
* In the CI run of revision 673ce7d the wake bench's three enables gave the
* same time to the first gated edge within 0.12 us at each of its four
* points, so a point that needs that time alone runs the first enable.
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins, as in the wake bench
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
save v(clk) v(xdut.clkr) v(en) v(xdut.rdy)
let vhigh = @vdda[dc]
let vh = 0.5*vhigh

* ----------------------------------------------------------------------
* From the EN-low operating point, EN up at 2 us, to the first gated edge
* ----------------------------------------------------------------------
stop when time > 2u
tran 20n 300u
delete all
alter ven dc = $&vhigh
stop when v(clk) > $&vh
resume
delete all
if time[length(time) - 1] > 299u
  echo "ERROR: no gated edge within 300 us of EN"
  quit 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
* The first gated edge must come on the fourth CLKR rising edge after EN
* and RDY, as in the wake bench.
let t_en = -1
let t_rdy = -1
let t_clk = -1
meas tran t_en  when v(en)=vh rise=1
meas tran t_rdy when v(xdut.rdy)=vh rise=1
meas tran t_clk when v(clk)=vh rise=1
if t_en < 0 or t_rdy < 0 or t_clk < 0
  echo "ERROR: EN, RDY or CLK did not rise"
  quit 1
end
let t_enable = t_en
if t_rdy > t_en
  let t_enable = t_rdy
end
let clkr_edges = 0
let t_next = -1
meas tran t_next when v(xdut.clkr)=vh rise=1 from=t_enable
while t_next > 0 and t_next < t_clk + 0.5u
  let clkr_edges = clkr_edges + 1
  let t_from = t_next + 0.5u
  let t_next = -1
  meas tran t_next when v(xdut.clkr)=vh rise=1 from=t_from
end
let t_first_us = (t_clk - t_en)*1e6
echo "t_first_us = $&t_first_us"
echo "first_edge_index = $&clkr_edges"
.endc
.end
