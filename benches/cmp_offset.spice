cmp_offset: slice offset among fourteen clocked neighbours, successive approximation on vin

.include $ROOT/build/netlist/gabrine_comparator.spice
.include $ROOT/build/netlist/gabrine_srlatch.spice
.include $ROOT/analog/gabrine_slice.spice
.include $ROOT/benches/slice_fixture.spice

* after one cycle at the tap, five trials halve a 128 mV window about it down to 4 mV, one
* trial per cycle; the window holds the spread of the slice at 1.45 V and ss_cold
.param period={1/fclk} tfirst={period/2}
.param settle=1 span=64m bits=5
.param low={vcm-span}
.param tstop={(settle+bits+0.5)*period}

* trial k runs in cycle settle+k; its level steps in a quarter period before the rising edge
* and q is sampled 0.1 ns before the next step, 6.9 ns after the pin edge
.param finest={span*pwr(2, 1-bits)}
.func cycle(t) {floor((t - period/4)/period)}
.func trial(t) {min(bits - 1, max(0, cycle(t) - settle))}
.func weight(k) {span*pwr(2, -k)}
.func tsample(k) {(settle + k + 1.25)*period - 100p}

* a trial that reads low keeps its step, so the kept steps sum to the transition from below
bkeep keep 0 v={1 - v(q_dut)/vdd}
.model sample sw vt=0.5 vh=0.1 ron=10 roff=1e12
vgate0 gate0 0 pulse(0 1 {tsample(0)} 10p 10p 50p 1)
vgate1 gate1 0 pulse(0 1 {tsample(1)} 10p 10p 50p 1)
vgate2 gate2 0 pulse(0 1 {tsample(2)} 10p 10p 50p 1)
vgate3 gate3 0 pulse(0 1 {tsample(3)} 10p 10p 50p 1)
vgate4 gate4 0 pulse(0 1 {tsample(4)} 10p 10p 50p 1)
shold0 held0 keep gate0 0 sample
shold1 held1 keep gate1 0 sample
shold2 held2 keep gate2 0 sample
shold3 held3 keep gate3 0 sample
shold4 held4 keep gate4 0 sample
chold0 held0 0 100f
chold1 held1 0 100f
chold2 held2 0 100f
chold3 held3 0 100f
chold4 held4 0 100f
rhold0 held0 0 1e12
rhold1 held1 0 1e12
rhold2 held2 0 1e12
rhold3 held3 0 1e12
rhold4 held4 0 1e12

* sum of the kept steps
bkept kept 0 v={u(v(held0)-0.5)*weight(0) + u(v(held1)-0.5)*weight(1) + u(v(held2)-0.5)*weight(2)
+ + u(v(held3)-0.5)*weight(3) + u(v(held4)-0.5)*weight(4)}

* the settling cycle sits at the tap, then each trial adds its own step to the kept ones;
* the level drives the source through a 50 ps pole, so vin sees a real edge
bstair stair 0 v={cycle(time) < settle ? vcm : low + v(kept) + weight(trial(time))}
rstair stair edge 1k
cstair edge 0 50f
estair vinsource 0 edge 0 1

* the guard rises only in the last half cycle and only when some trials read high and some low
bguard guard 0 v={time > tstop - period/2 && v(kept) > 0.6*finest && v(kept) < (pwr(2, bits) - 1.6)*finest ? 1 : 0}

* klu gave the same trials as the default solver at the four corners and five taps, no mismatch
.options klu

.save v(q_dut) v(kept) v(vinsource) v(guard)
.tran 100p {tstop} 0 500p

* A window that never reads high or never reads low does not hold the transition. The guard's
* measure then fails, which voids the run.
.meas tran inside when v(guard)=0.5 rise=1
.meas tran steps find par('v(kept)/finest') at={tstop - 10p}
.meas tran offset_mv param='1e3*(low + (steps + 0.5)*finest - vcm) + 0*inside'

.end
