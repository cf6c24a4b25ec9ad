sevclk model: period of the blocks on their own bias at one code
* ==========================================================================
* model_code.sp            block run without the window fixture
* ==========================================================================
.include @HEADER@
.include @NETLIST@
.param b3 = @B3@
.param b2 = @B2@
.param b1 = @B1@
.param b0 = @B0@
.include @ROOT@/benches/model_blocks.sp

* No flip-flops here, so the default truncation tolerance serves.
.option method=gear trtol=7

.control
set num_threads=1
option temp=@TEMP@
save v(clkr) i(vmchg) i(vmdis)
let vh_start = 0.5*@vdda[dc]

* three CLKR periods once the bias has settled
stop when time > @T_START@u
tran 50n 300u
delete all
stop when v(clkr) < $&vh_start
resume
delete all
let edges = 0
while edges < 4
  stop when v(clkr) > $&vh_start
  resume
  delete all
  stop when v(clkr) < $&vh_start
  resume
  delete all
  let edges = edges + 1
end

set measured = ( e1 e2 e3 f1 ia id )
foreach name $measured
  let $name = 1e30
end
let vh = 0.5*@vdda[dc]
meas tran e1 when v(clkr)=vh rise=1 from=@T_START@u
meas tran e2 when v(clkr)=vh rise=2 from=@T_START@u
meas tran e3 when v(clkr)=vh rise=4 from=@T_START@u
meas tran f1 when v(clkr)=vh fall=1 from=e1
meas tran ia avg i(vmchg) from=e1 to=e3
meas tran id avg i(vmdis) from=e1 to=e3
foreach name $measured
  let value = $name
  if value >= 1e30
    echo "ERROR: measurement $name failed"
    quit 1
  end
end

let f_block_khz = 3/(e3 - e1)/1e3
let duty = (f1 - e1)/(e2 - e1)
let ichg_na = ia*1e9
let idis_na = id*1e9
echo "f_block_khz = $&f_block_khz"
echo "duty = $&duty"
echo "ichg_na = $&ichg_na"
echo "idis_na = $&idis_na"
.endc
.end
