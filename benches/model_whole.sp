sevclk model: settled CLKR frequency of the clock generator at code 8
* ==========================================================================
* model_whole.sp           transistor run that the model is compared with
* ==========================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/sevclk.spice
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins, as in the osc bench's mismatch samples
* --------------------------------------------------------------------------
* The clock generator alone: the wake gate passes CLKR unchanged once open
* and plays no part in the frequency. CLKR carries the gate's two clock
* buffers that the flow places on it. ENA is high from the operating point,
* and the windows below decide when the frequency has settled. The run
* keeps the default tolerances, as the block runs of the fit do.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

ven  en_drive 0 {vdd}
ren  en_drive ena 1k
cen  ena 0 200f

vt3  t3_drive 0 {vdd}
vt2  t2_drive 0 0
vt1  t1_drive 0 0
vt0  t0_drive 0 0
rt3  t3_drive t3 1k
rt2  t2_drive t2 1k
rt1  t1_drive t1 1k
rt0  t0_drive t0 1k

xdut   vdda 0 ena t3 t2 t1 t0 clkr rdy sevclk_clkgen
xclkr1 clkr 0 0 vddd vddd clkr_regs sky130_fd_sc_hd__clkbuf_4
xclkr2 clkr 0 0 vddd vddd clkr_net  sky130_fd_sc_hd__clkbuf_4

.option method=gear trtol=7 chgtol=1e-14

.control
set num_threads=1
save v(clkr)
let vh = 0.5*@vdda[dc]

* ----------------------------------------------------------------------
* Settled frequency
* ----------------------------------------------------------------------
* The transient stops at every CLKR rising edge. From the seventh edge on,
* the last six periods are split into two windows of three, and the
* frequency is the later window's once they agree within 0.2 %.
set tolerance = 0.002
set windows = 3
* from the operating point, where CLKR may stand high, to the first rise
stop when time > 1u
tran 20n 300u
delete all
stop when v(clkr) < $&vh
resume
delete all
stop when v(clkr) > $&vh
resume
let edges = 1
let settled = 0
while time[length(time) - 1] < 299u
  delete all
  if edges > 2*$windows
    let first = edges - 2*$windows
    let middle = edges - $windows
    let edge_first = -1
    let edge_middle = -1
    let edge_last = -1
    meas tran edge_first  when v(clkr)=vh rise=$&first
    meas tran edge_middle when v(clkr)=vh rise=$&middle
    meas tran edge_last   when v(clkr)=vh rise=$&edges
    if edge_first < 0 or edge_middle < 0 or edge_last < 0
      echo "ERROR: a CLKR edge was not found"
      quit 1
    end
    let f_early = $windows/(edge_middle - edge_first)
    let f_late  = $windows/(edge_last - edge_middle)
    if abs(f_late/f_early - 1) < $tolerance
      let settled = 1
      break
    end
  end
  stop when v(clkr) < $&vh
  resume
  delete all
  stop when v(clkr) > $&vh
  resume
  let edges = edges + 1
end
if settled = 0
  echo "ERROR: the run did not settle within 0.2 % by 300 us"
  quit 1
end
let f_khz = f_late/1e3
let t_settled_us = edge_last*1e6
echo "f_khz = $&f_khz"
echo "t_settled_us = $&t_settled_us"
.endc
.end
