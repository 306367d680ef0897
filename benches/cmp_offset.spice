cmp_offset: slice offset among fourteen clocked neighbours, coarse then fine staircase

.include $ROOT/build/netlist/gabrine_comparator.spice
.include $ROOT/build/netlist/gabrine_srlatch.spice
.include $ROOT/analog/gabrine_slice.spice
.include $ROOT/benches/slice_fixture.spice

.param period={1/fclk} tfirst={period/2}
.param settle=2 coarse=4m fine=0.25m
.param start={vcm-30m} step={coarse} nstep=15
.param tstop={(settle+nstep+1)*period}

* one step per cycle, a quarter period before each rising edge
bstair vinsource 0 v={start + step*(floor((time - period/4)/period - settle) + min(1, max(0, ((time - period/4)/period - floor((time - period/4)/period))*period/100p)))}

* constants for the search below
vperiod periodnode 0 {period}
vhalf halfnode 0 {vdd/2}
vsettle settlenode 0 {settle}
vcommon commonnode 0 {vcm}
vsteps stepnode 0 {coarse}

.save v(q_dut) v(vinsource) v(periodnode) v(halfnode) v(settlenode) v(commonnode) v(stepnode)
.tran 100p {tstop} 0 500p

* The first rise of q after the settling cycles marks the step that crossed. The fine staircase
* starts one fine step below the last coarse level that read low, so a q already high fails the run.
.control
run
let period = v(periodnode)[0]
let half = v(halfnode)[0]
let after = v(settlenode)[0]*period
let coarse = v(stepnode)[0]
let common = v(commonnode)[0]
set period = $&period
set half = $&half
set after = $&after
set common = $&common
set fine = 0.25e-3
meas tran tcoarse when v(q_dut)=$&half rise=1 td=$&after
let edge = (floor(tcoarse/period - 0.5) + 0.5)*period - period/10
meas tran vcoarse find v(vinsource) at=$&edge
let fine = 0.25e-3
let low = vcoarse - coarse - fine
alterparam start=$&low
alterparam step=$&fine
alterparam nstep=18
reset
run
meas tran tfine when v(q_dut)=$half rise=1 td=$after
let edge = (floor(tfine/$period - 0.5) + 0.5)*$period - $period/10
meas tran vfine find v(vinsource) at=$&edge
let offset = 1e3*(vfine - $fine/2 - $common)
echo "offset_mv = $&offset"
.endc

.end
