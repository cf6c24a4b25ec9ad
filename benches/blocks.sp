sevclk blocks: supply current of each analog block at code 8
* ==========================================================================
* blocks.sp                per-block supply current while running
* ==========================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies, one sense source a block
* --------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vddd   vddd 0 {vdd}
vsptat vdda sup_ptat 0
vstrim vdda sup_trim 0
vscore vdda sup_core 0
vsout  vdda sup_out  0

* --------------------------------------------------------------------------
* Pins
* --------------------------------------------------------------------------
* ENA from a pin driver in place of the wake gate, which draws from VDDD
* and plays no part in the blocks' currents
ven  en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren  en_drive ena 1k
cen  ena 0 200f

vt3  t3_drive 0 {vdd}
rt3  t3_drive t3 1k
rt2  t2 0 1k
rt1  t1 0 1k
rt0  t0 0 1k

* --------------------------------------------------------------------------
* The IP's blocks, wired as at the top level
* --------------------------------------------------------------------------
xptat sup_ptat 0 ena enab vbp vref rdy                              sevclk_ptat
xtrim sup_trim 0 ena enab vbp start t3 t2 t1 t0 ichg idis itail     sevclk_trim
xcore sup_core 0 ena enab vref ichg idis itail vo start             sevclk_core
xout  sup_out  0 ena enab vbp vo clkr                               sevclk_out

cwvbp   vbp   0 30f
cwenab  enab  0 20f
cwena   ena   0 15f
cwvref  vref  0 5f
cwrdy   rdy   0 10f
cwichg  ichg  0 5f
cwidis  idis  0 5f
cwitail itail 0 5f
cwvo    vo    0 3f
cwstart start 0 3f
cwclkr  clkr  0 10f

* CLKR carries the wake gate's two clock buffers that the flow places on it
xclkr1 clkr 0 0 vddd vddd clkr_regs sky130_fd_sc_hd__clkbuf_4
xclkr2 clkr 0 0 vddd vddd clkr_net  sky130_fd_sc_hd__clkbuf_4

.option method=gear

.control
set num_threads=1
save v(clkr) i(vsptat) i(vstrim) i(vscore) i(vsout)
tran 20n 170u

* two windows of two periods from 110 us, which must agree
let vh = 0.5*@vdda[dc]
let tc1 = -1
let tc3 = -1
let tc5 = -1
meas tran tc1 when v(clkr)=vh rise=1 from=110u
meas tran tc3 when v(clkr)=vh rise=3 from=110u
meas tran tc5 when v(clkr)=vh rise=5 from=110u
if tc1 < 0 or tc3 < 0 or tc5 < 0
  echo "ERROR: fewer than five CLKR edges after 110 us"
  quit 1
end
if abs((tc5 - tc3)/(tc3 - tc1) - 1) > 0.002
  echo "ERROR: the frequency has not settled within 0.2 % after 110 us"
  quit 1
end

* Each block's current is the mean of the two windows, which must agree
* within 1 %. The output stage draws its current in the CLKR edges, whose
* charge the default tolerances integrate only to about 7 % a window, so
* its windows must agree within 10 %.
compose spreads values 0.01 0.01 0.01 0.1
let index = 0
foreach block ptat trim core out
  let spread = spreads[index]
  let index = index + 1
  let early = 0
  let late = 0
  meas tran early avg i(vs$block) from=tc1 to=tc3
  meas tran late  avg i(vs$block) from=tc3 to=tc5
  if early <= 0 or late <= 0
    echo "ERROR: no supply current into the $block block"
    quit 1
  end
  if abs(late/early - 1) > spread
    echo "ERROR: the $block current has not settled"
    quit 1
  end
  let current_na = 0.5*(early + late)*1e9
  echo "{$block}_na = $&current_na"
end
.endc
.end
