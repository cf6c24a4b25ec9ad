sevclk pd: supply current with EN low
* ==========================================================================
* pd.sp                    power-down current of the whole IP
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* EN held low by its driver
ven  en_drive 0 0
ren  en_drive en 1k
cen  en 0 200f

* code 8
vt3  t3_drive 0 {vdd}
rt3  t3_drive t3 1k
rt2  t2 0 1k
rt1  t1 0 1k
rt0  t0 0 1k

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
save i(vdda) i(vddd) v(clk) v(xdut.clkr)

* Current is taken from a transient, because a failed operating point
* would pass silently into a transient one.
tran 100n 40u
meas tran ia avg i(vdda) from=20u to=40u
meas tran id avg i(vddd) from=20u to=40u
meas tran clk_max max v(clk) from=20u to=40u
meas tran clkr_max max v(xdut.clkr) from=20u to=40u
let iddq_na = -ia*1e9
let iddd_na = -id*1e9
echo "iddq_na = $&iddq_na"
echo "iddd_na = $&iddd_na"
echo "clk_max_v = $&clk_max"
echo "clkr_max_v = $&clkr_max"
.endc
.end
