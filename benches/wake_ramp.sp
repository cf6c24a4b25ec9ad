sevclk wake_ramp: supply ramp with EN tied high and the gate forced open
* ==========================================================================
* wake_ramp.sp             power-up with the flops and latch in any state
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies ramp from 0.8 V, where the kit cells already hold state
* --------------------------------------------------------------------------
vdda vdda 0 pwl(0 0.8 100u {vdd})
vddd vddd 0 pwl(0 0.8 100u {vdd})

* EN tied to the logic supply through its pin driver
ren  vddd en 1k
cen  en 0 200f

* code 8
rt3  vddd t3 1k
rt2  t2 0 1k
rt1  t1 0 1k
rt0  t0 0 1k

xdut vdda vddd 0 en t3 t2 t1 t0 clk sevclk
xload1 clk 0 0 vddd vddd clk_buf1 sky130_fd_sc_hd__clkbuf_1
xload2 clk 0 0 vddd vddd clk_buf2 sky130_fd_sc_hd__clkbuf_1
cload  clk 0 10f

* gate latch forced open: its storage node high, its inverted node low
.ic v(xdut.xwake.xgate$_dlatch_n_.a_560_47#)=0.8 v(xdut.xwake.xgate$_dlatch_n_.a_715_21#)=0

.option method=gear
* The kit's flip-flops in the wake gate capture on the wrong CLKR edge at
* 20 ns steps with the default truncation and charge tolerances.
.option trtol=1 chgtol=1e-18

.control
set num_threads=1
save v(clk) v(xdut.clkr) v(en) v(xdut.rdy) v(vddd)
* the fourth CLKR edge after RDY comes by about 130 us at slow
tran 20n 200u
set wr_singlescale
set wr_vecnames
wrdata wake_ramp.dat v(clk) v(xdut.clkr) v(en) v(xdut.rdy) v(vddd)
.endc
.end
