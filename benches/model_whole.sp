sevclk model: gated clock frequency of the whole circuit at code 8
* ==========================================================================
* model_whole.sp           whole-circuit transient as in the osc bench
* ==========================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/sevclk.spice
.include @ROOT@/build/sevclk_wake.spice
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins, as in the osc bench
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

ven  en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren  en_drive en 1k
cen  en 0 200f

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

.control
set num_threads=1
save v(clk)
let vh = 0.5*@vdda[dc]

* four periods of CLK once the bias has settled
stop when time > @T_START@u
tran 20n 400u
delete all
stop when v(clk) < $&vh
resume
delete all
let edges = 0
while edges < 5
  stop when v(clk) > $&vh
  resume
  delete all
  stop when v(clk) < $&vh
  resume
  delete all
  let edges = edges + 1
end

let tc1 = 1e30
let tc2 = 1e30
meas tran tc1 when v(clk)=vh rise=1 from=@T_START@u
meas tran tc2 when v(clk)=vh rise=5 from=@T_START@u
if tc1 >= 1e30 or tc2 >= 1e30
  echo "ERROR: fewer than five CLK rising edges after @T_START@ us"
  quit 1
end
let f_khz = 4/(tc2 - tc1)/1e3
echo "f_khz = $&f_khz"
.endc
.end
