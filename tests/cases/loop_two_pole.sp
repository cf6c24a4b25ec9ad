loop_two_pole: two analytic two-pole loops behind the ptat_loop probe
* ==========================================================================
* loop_two_pole.sp    known loops for the loop-margin measurement
* ==========================================================================
* Each loop: a transconductance gm1 from node a into c (Rc, Cc), then gm2
* from c back into the driver node d (Rd, Cd), which the probe joins to the
* load node b (Rb, Cb). T = gm1 gm2 Rc (Rd || Rb) / ((1 + s Rc Cc)(1 + s R C))
* with R = Rd || Rb and C = Cd + Cb. Loop 0: poles at 1 and 50 kHz, loop 1:
* at 1 and 25 kHz, both with a low-frequency gain of 50.

* loop 0
g01  0  c0  b0 0 1m
rc0  c0 0   10k
cc0  c0 0   15.9155n
g02  d0 0   c0 0 1m
rd0  d0 0   10k
cd0  d0 0   318.31p
rb0  b0 0   10k
cb0  b0 0   318.31p
vprobe0 b0 d0 dc 0 ac 0
iprobe0 0  b0 dc 0 ac 0

* loop 1
g11  0  c1  b1 0 1m
rc1  c1 0   10k
cc1  c1 0   15.9155n
g12  d1 0   c1 0 1m
rd1  d1 0   10k
cd1  d1 0   636.62p
rb1  b1 0   10k
cb1  b1 0   636.62p
vprobe1 b1 d1 dc 0 ac 0
iprobe1 0  b1 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
alter vprobe0 acmag = 1
alter vprobe1 acmag = 1
ac dec 20 1 100meg
let iv0 = vprobe0#branch
let vv0 = v(b0)
let iv1 = vprobe1#branch
let vv1 = v(b1)
set voltrun = $curplot
alter vprobe0 acmag = 0
alter vprobe1 acmag = 0
alter iprobe0 acmag = 1
alter iprobe1 acmag = 1
ac dec 20 1 100meg
foreach half 0 1
  let ii = vprobe{$half}#branch
  let vi = v(b{$half})
  let iv = {$voltrun}.iv{$half}
  let vv = {$voltrun}.vv{$half}
  let iv_re = real(iv)
  let iv_im = imag(iv)
  let vv_re = real(vv)
  let vv_im = imag(vv)
  let ii_re = real(ii)
  let ii_im = imag(ii)
  let vi_re = real(vi)
  let vi_im = imag(vi)
  wrdata loop_{$half}.dat iv_re iv_im vv_re vv_im ii_re ii_im vi_re vi_im
end
.endc
.end
