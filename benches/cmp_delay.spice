cmp_delay: slice decision delay among fourteen clocked neighbours, about its own transition

.include $ROOT/build/netlist/gabrine_comparator.spice
.include $ROOT/build/netlist/gabrine_srlatch.spice
.include $ROOT/analog/gabrine_slice.spice
.include $ROOT/benches/slice_fixture.spice

.param period={1/fclk} tfirst={period/2}
.param settle=2 coarse=2.5m
.param start={vcm-17.5m} step={coarse} nstep=14
.param centre={vcm} alternate=0 swing={overdrive}
.param tstop={(settle+nstep+1)*period}

* staircase, or +-overdrive about the centre once alternate is set, one level per cycle
.func cycle(t) {floor((t - period/4)/period)}
.func ramp(t) {min(1, max(0, ((t - period/4)/period - cycle(t))*period/100p))}
.func odd(i) {i - 2*floor(i/2)}
bstair vinsource 0 v={alternate < 0.5
+ ? start + step*(cycle(time) - settle + ramp(time))
+ : centre + swing*(2*odd(cycle(time) - 1) - 1 + 2*(odd(cycle(time)) - odd(cycle(time) - 1))*ramp(time))}

* constants for the search below
vperiod periodnode 0 {period}
vhalf halfnode 0 {vdd/2}
vsettle settlenode 0 {settle}
vsteps stepnode 0 {coarse}
vcommon commonnode 0 {vcm}

* klu gave the same rise and fall delays at tt
.options klu

.save v(q_dut) v(clk_dut) v(vinsource) v(periodnode) v(halfnode) v(settlenode) v(stepnode) v(commonnode)
.tran 100p {tstop} 0 500p

* A coarse then a fine staircase finds the slice's transition among its neighbours. Then the
* input alternates about it from low, so edges 2 and 4 decide low and edges 3 and 5 high.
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
alterparam nstep=12
reset
run
meas tran tfine when v(q_dut)=$half rise=1 td=$after
let edge = (floor(tfine/$period - 0.5) + 0.5)*$period - $period/10
meas tran vfine find v(vinsource) at=$&edge
let centre = vfine - $fine/2
let shift = 1e3*(centre - $common)
echo "transition_shift_mv = $&shift"

alterparam centre=$&centre
alterparam alternate=1
alterparam nstep=4
reset
run
let t2 = 2.5*$period
let t3 = 3.5*$period
let t4 = 4.5*$period
let t5 = 5.5*$period
meas tran fall2 trig v(clk_dut) val=$half rise=3 targ v(q_dut) val=$half fall=1 td=$&t2
meas tran rise3 trig v(clk_dut) val=$half rise=4 targ v(q_dut) val=$half rise=1 td=$&t3
meas tran fall4 trig v(clk_dut) val=$half rise=5 targ v(q_dut) val=$half fall=1 td=$&t4
meas tran rise5 trig v(clk_dut) val=$half rise=6 targ v(q_dut) val=$half rise=1 td=$&t5
let rise = 1e9*rise3
if rise5 > rise3
  let rise = 1e9*rise5
end
let fall = 1e9*fall2
if fall4 > fall2
  let fall = 1e9*fall4
end
let worst = rise
if fall > rise
  let worst = fall
end
echo "delay_rise_ns = $&rise"
echo "delay_fall_ns = $&fall"
echo "delay_ns = $&worst"
.endc

.end
