sevclk drift: frequency at the corner's point against 27 C and 1.8 V
* ==========================================================================
* drift.sp                 frequency deviation over supply and temperature
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

ven  en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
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

.control
set num_threads=1
save v(xdut.clkr)

* at the corner's temperature and supply
tran 20n 130u
let vh = 0.5*@vdda[dc]
meas tran tp1 when v(xdut.clkr)=vh rise=1 from=60u
meas tran tp2 when v(xdut.clkr)=vh rise=4 from=60u
let f_point = 3/(tp2-tp1)/1e3
set f_point_text = "$&f_point"
destroy all

* the same process corner at 27 C and 1.8 V
option temp=27
alter vdda dc = 1.8
alter vddd dc = 1.8
alter vt3 dc = 1.8
alter ven pwl = [ 0 0 2u 0 2.01u 1.8 ]
tran 20n 130u
meas tran tr1 when v(xdut.clkr)=0.9 rise=1 from=60u
meas tran tr2 when v(xdut.clkr)=0.9 rise=4 from=60u
let f_ref = 3/(tr2-tr1)/1e3

let f_point = $f_point_text
let f_dev_pct = 100*(f_point - f_ref)/f_ref
echo "f_point_khz = $&f_point"
echo "f_ref_khz = $&f_ref"
echo "f_dev_pct = $&f_dev_pct"
.endc
.end
