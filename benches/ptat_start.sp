ptat_start: PTAT core start-up from the zero-current state
* ==========================================================================
* ptat_start.sp        PTAT core start-up, three sequences
* ==========================================================================
.option num_threads=1
.option method=gear

* Three copies of the block run side by side, one sequence each:
*   1  EN rises at 20 us from the EN-low operating point
*   2  supply ramps from 0 to VDD over 1 ms with EN tied high
*   3  running at the operating point, EN low from 20 us to 21 us
* Each must reach the design current within 50 us of its trigger (EN
* rising, the end of the ramp, EN rising again).

* --------------------------------------------------------------------------
* Sequence 1
* --------------------------------------------------------------------------
vsup1 vdd1 0 {vdd}
ven1  en1  0 pwl(0 0 20u 0 20.01u {vdd})
ren1  en1  ena1 1k
vblk1 vdd1 vddb1 0
xdut1 vddb1 0 ena1 enab1 vbp1 vref1 rdy1 sevclk_ptat
xld1  0 vbp1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=1 l=8 mult=160 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbp1  vbp1  0 30f
cvref1 vref1 0 10f
cenab1 enab1 0 30f
crdy1  rdy1  0 5f

* --------------------------------------------------------------------------
* Sequence 2
* --------------------------------------------------------------------------
vsup2 vdd2 0 pwl(0 0 1m {vdd})
ven2  en2  0 pwl(0 0 1m {vdd})
ren2  en2  ena2 1k
xdut2 vdd2 0 ena2 enab2 vbp2 vref2 rdy2 sevclk_ptat
xld2  0 vbp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=1 l=8 mult=160 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbp2  vbp2  0 30f
cvref2 vref2 0 10f
cenab2 enab2 0 30f
crdy2  rdy2  0 5f

* --------------------------------------------------------------------------
* Sequence 3
* --------------------------------------------------------------------------
vsup3 vdd3 0 {vdd}
ven3  en3  0 pwl(0 {vdd} 20u {vdd} 20.01u 0 21u 0 21.01u {vdd})
ren3  en3  ena3 1k
xdut3 vdd3 0 ena3 enab3 vbp3 vref3 rdy3 sevclk_ptat
xld3  0 vbp3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=1 l=8 mult=160 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbp3  vbp3  0 30f
cvref3 vref3 0 10f
cenab3 enab3 0 30f
crdy3  rdy3  0 5f

* absolute temperature for the design law
btk tk 0 v=temper+273.15
rtk tk 0 1

.nodeset v(vbp3)={vdd-0.9}

.control
set num_threads=1

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* Design law: I_core = 108 nA * T / 300.15 K, band +-20 %.
op
let idesign = 108e-9 * v(tk) / 300.15
let low     = 0.8 * idesign
let high    = 1.2 * idesign
let iop1    = @m.xdut1.xcore1.msky130_fd_pr__pfet_01v8[id]
let iop3    = @m.xdut3.xcore1.msky130_fd_pr__pfet_01v8[id]
if iop1 > 0.01 * idesign
  echo "ERROR: sequence 1 does not start from zero current"
  quit 1
end
* The nodeset only suggests the running point. With a working start-up it
* is the only one; without, the operating point may be the dead state, and
* then the core was never running before the pulse.
let running3 = (iop3 ge low) and (iop3 le high)
if running3 = 0
  echo "sequence 3 bias point is not the running one"
end
let vsupply = v(vdd1)

* block current with EN low, start-up included
let ipd_na = abs(i(vblk1)) * 1e9
echo "ipd_na = $&ipd_na"

set low  = $&low
set high = $&high
let halfv   = vsupply / 2
set half = $&halfv

* --------------------------------------------------------------------------
* Transient
* --------------------------------------------------------------------------
save @m.xdut1.xcore1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut2.xcore1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut3.xcore1.msky130_fd_pr__pfet_01v8[id]
save rdy1 rdy2 rdy3 vdd2
tran 0.5u 1060u 0 0.5u

let i1 = @m.xdut1.xcore1.msky130_fd_pr__pfet_01v8[id]
let i2 = @m.xdut2.xcore1.msky130_fd_pr__pfet_01v8[id]
let i3 = @m.xdut3.xcore1.msky130_fd_pr__pfet_01v8[id]

* --------------------------------------------------------------------------
* Start times
* --------------------------------------------------------------------------
* A sequence has started once the core branch crosses 80 % of design, no
* later than 50 us after its trigger, and is inside the band at that time.
* The start time is that of the first crossing, printed even when the
* current leaves the band again.
* Sequence 2 counts from the end of the ramp; it is negative when the core
* settles during the ramp.
let started = 1

let cross1 = -1
meas tran cross1 when i1=$low rise=1 from=20u
let iend1 = -1
meas tran iend1 find i1 at=70u
let rdyv1 = -1
meas tran rdyv1 find v(rdy1) at=70u
let ok1 = (cross1 gt 0) and (cross1 le 70u) and (iend1 ge $low) and (iend1 le $high)
if cross1 > 0
  let t_start1_us = (cross1 - 20u) * 1e6
  echo "t_start1_us = $&t_start1_us"
end
if ok1 = 0
  let started = 0
end

let cross2 = -1
meas tran cross2 when i2=$low rise=1
let iend2 = -1
meas tran iend2 find i2 at=1050u
let rdyv2 = -1
meas tran rdyv2 find v(rdy2) at=1050u
let ok2 = (cross2 gt 0) and (cross2 le 1050u) and (iend2 ge $low) and (iend2 le $high)
if cross2 > 0
  let t_start2_us = (cross2 - 1000u) * 1e6
  echo "t_start2_us = $&t_start2_us"
end
if ok2 = 0
  let started = 0
end

* sequence 3 must lose its current during the pulse to test anything
let ipulse3 = -1
meas tran ipulse3 find i3 at=21u
let cross3 = -1
meas tran cross3 when i3=$low rise=1 from=21u
let iend3 = -1
meas tran iend3 find i3 at=71u
let rdyv3 = -1
meas tran rdyv3 find v(rdy3) at=71u
if ipulse3 < -0.5
  echo "ERROR: no current at the end of the pulse"
  quit 1
end
if ipulse3 > 0.1 * op1.idesign
  echo "ERROR: the EN-low pulse did not stop the core"
  quit 1
end
let ok3 = (cross3 gt 0) and (cross3 le 71u) and (iend3 ge $low) and (iend3 le $high)
if cross3 > 0
  let t_start3_us = (cross3 - 21u) * 1e6
  echo "t_start3_us = $&t_start3_us"
end
if ok3 = 0
  let started = 0
end
if op1.running3 = 0
  let started = 0
end

* --------------------------------------------------------------------------
* Ready flag at the end of each window
* --------------------------------------------------------------------------
if rdyv1 < -0.5
  echo "ERROR: RDY of sequence 1 not measured"
  quit 1
end
if rdyv2 < -0.5
  echo "ERROR: RDY of sequence 2 not measured"
  quit 1
end
if rdyv3 < -0.5
  echo "ERROR: RDY of sequence 3 not measured"
  quit 1
end
let rdy_end1 = rdyv1 gt $half
let rdy_end2 = rdyv2 gt $half
let rdy_end3 = rdyv3 gt $half
echo "rdy_end1 = $&rdy_end1"
echo "rdy_end2 = $&rdy_end2"
echo "rdy_end3 = $&rdy_end3"
echo "started = $&started"
.endc
.end
