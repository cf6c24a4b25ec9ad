ptat_start: PTAT core start-up from the zero-current state
* ==========================================================================
* ptat_start.sp        PTAT core start-up, three sequences
* ==========================================================================
.option num_threads=1
.option method=gear

* --------------------------------------------------------------------------
* Sequence 1
* --------------------------------------------------------------------------
* EN rises at 20 us from the EN-low operating point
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
* supply ramp with EN high, trigger at the end of the ramp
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
* EN low for 1 us from the running point, trigger as EN rises again
vsup3 vdd3 0 {vdd}
ven3  en3  0 pwl(0 {vdd} 20u {vdd} 20.01u 0 21u 0 21.01u {vdd})
ren3  en3  ena3 1k
xdut3 vdd3 0 ena3 enab3 vbp3 vref3 rdy3 sevclk_ptat
xld3  0 vbp3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=1 l=8 mult=160 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbp3  vbp3  0 30f
cvref3 vref3 0 10f
cenab3 enab3 0 30f
crdy3  rdy3  0 5f

* --------------------------------------------------------------------------
* Reference resistor
* --------------------------------------------------------------------------
* Same segments as the block's string, so it carries the corner, the
* temperature and the resistor corner of the run. The poly model has no
* voltage coefficient, so the bias level does not matter.
vrref rref0 0 dc 0.1
xrr1  rref0  rref1  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr2  rref1  rref2  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr3  rref2  rref3  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr4  rref3  rref4  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr5  rref4  rref5  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr6  rref5  rref6  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr7  rref6  rref7  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr8  rref7  rref8  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr9  rref8  rref9  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr10 rref9  rref10 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr11 rref10 rref11 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr12 rref11 rref12 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr13 rref12 rref13 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr14 rref13 rref14 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr15 rref14 rref15 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr16 rref15 0      0 sky130_fd_pr__res_high_po w=0.5 l=47.4

* absolute temperature
btk tk 0 v=temper+273.15
rtk tk 0 1

.control
set num_threads=1

* --------------------------------------------------------------------------
* Operating point and corner law
* --------------------------------------------------------------------------
* The DC solver does not converge reliably through the start-up logic, so
* the operating point is the end of a 200 us transient from rest.
optran 0 0 0 0.1u 200u 0
op
let rref    = 0.1 / abs(i(vrref))
let vt      = 8.617333e-5 * v(tk)
let ilaw    = vt * ln(8) / rref
let low     = 0.9 * ilaw
let high    = 1.1 * ilaw
let ilaw_na = ilaw * 1e9
set ilaw = $&ilaw
let rref_kohm = rref / 1000
echo "ilaw_na = $&ilaw_na"
echo "rref_kohm = $&rref_kohm"

let iop1 = @m.xdut1.xcore1.msky130_fd_pr__pfet_01v8[id]
if iop1 > 0.01 * ilaw
  echo "ERROR: sequence 1 does not start from zero current"
  quit 1
end

let halfv = v(vdd1) / 2
set low  = $&low
set high = $&high
set half = $&halfv

* --------------------------------------------------------------------------
* Transient
* --------------------------------------------------------------------------
save @m.xdut1.xcore1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut2.xcore1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut3.xcore1.msky130_fd_pr__pfet_01v8[id]
save rdy1 rdy2 rdy3 i(vblk1)
tran 0.5u 1300u 0 0.5u

let i1 = @m.xdut1.xcore1.msky130_fd_pr__pfet_01v8[id]
let i2 = @m.xdut2.xcore1.msky130_fd_pr__pfet_01v8[id]
let i3 = @m.xdut3.xcore1.msky130_fd_pr__pfet_01v8[id]
let started = 1

* block current with EN low, start-up included
let ipd = -1
meas tran ipd avg i(vblk1) from=5u to=19u
if ipd < -0.5
  echo "ERROR: power-down current not measured"
  quit 1
end
let ipd_na = abs(ipd) * 1e9
echo "ipd_na = $&ipd_na"

* --------------------------------------------------------------------------
* Sequence 3 before its trigger
* --------------------------------------------------------------------------
* The running point must be in the band before the pulse, and the pulse must
* take the core down to a few percent, or the sequence tests nothing.
let ibefore3 = -1
meas tran ibefore3 find i3 at=19u
if ibefore3 < -0.5
  echo "ERROR: sequence 3 current before the pulse not measured"
  quit 1
end
if (ibefore3 lt $low) or (ibefore3 gt $high)
  echo "sequence 3 is not running before the pulse"
  let started = 0
end
let ipulse3 = -1
meas tran ipulse3 find i3 at=21u
if ipulse3 < -0.5
  echo "ERROR: sequence 3 current at the end of the pulse not measured"
  quit 1
end
if ipulse3 > 0.05 * $ilaw
  echo "ERROR: the EN-low pulse did not stop the core"
  quit 1
end

* --------------------------------------------------------------------------
* Band check of each sequence
* --------------------------------------------------------------------------
* A sequence passes if its current is inside +-10 % of the law from 50 us
* after its trigger to the end of the run. t_startN_us is the time from the
* trigger to the last entry into the band, negative for sequence 2 when the
* core settles before the ramp ends. The last crossings of the band edges
* are missed legitimately by a core that never reaches an edge, so only
* they may fail.
foreach seq 1 2 3
  if $seq = 1
    set trig = 20u
    set wave = i1
  end
  if $seq = 2
    set trig = 1000u
    set wave = i2
  end
  if $seq = 3
    set trig = 21u
    set wave = i3
  end
  let tfrom = $trig + 50u

  let imin$seq = -1
  meas tran imin$seq min $wave from=$&tfrom to=1300u
  let imax$seq = -1
  meas tran imax$seq max $wave from=$&tfrom to=1300u
  let iend$seq = -1
  meas tran iend$seq find $wave at=1300u
  if (imin$seq < -0.5) or (imax$seq < -0.5) or (iend$seq < -0.5)
    echo "ERROR: band measures of sequence $seq failed"
    quit 1
  end
  let inband = (imin$seq ge $low) and (imax$seq le $high)
  if inband = 0
    let started = 0
  end
  let imin_pct = 100 * imin$seq / $ilaw
  let imax_pct = 100 * imax$seq / $ilaw
  echo "imin{$seq}_pct = $&imin_pct"
  echo "imax{$seq}_pct = $&imax_pct"

  * last entry into the band, from the last crossing of either edge
  let tlow$seq = -1
  meas tran tlow$seq when $wave=$low cross=last
  let thigh$seq = -1
  meas tran thigh$seq when $wave=$high cross=last
  let endin = (iend$seq ge $low) and (iend$seq le $high)
  if endin
    let tlast = tlow$seq
    if thigh$seq > tlast
      let tlast = thigh$seq
    end
    if tlast > 0
      let t_start_us = (tlast - $trig) * 1e6
      echo "t_start{$seq}_us = $&t_start_us"
    end
  end
end

* --------------------------------------------------------------------------
* Ready flag at the end of the run
* --------------------------------------------------------------------------
foreach seq 1 2 3
  let rdyv$seq = -1
  meas tran rdyv$seq find v(rdy$seq) at=1300u
  if rdyv$seq < -0.5
    echo "ERROR: RDY of sequence $seq not measured"
    quit 1
  end
  let rdy_end = rdyv$seq gt $half
  echo "rdy_end{$seq} = $&rdy_end"
end

echo "started = $&started"
.endc
.end
