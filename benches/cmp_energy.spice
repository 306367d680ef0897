cmp_energy: energy per conversion of one slice among fourteen clocked neighbours, clock pins included

.include $ROOT/build/netlist/gabrine_comparator.spice
.include $ROOT/build/netlist/gabrine_srlatch.spice
.include $ROOT/analog/gabrine_slice.spice
.include $ROOT/benches/slice_fixture.spice

* mid-scale tap, input half an lsb either side of it on alternate cycles
.param vcm=1.1 swing=25m
.param period={1/fclk} tfirst={period/2} settle=2 count=4
vinput vinsource 0 pulse({vcm-swing} {vcm+swing} {period/4} 100p 100p {period-100p} {2*period})

vperiod periodnode 0 {period}
vsupplycopy supplynode 0 {vdd}
vwindow windownode 0 {count}

.save v(periodnode) v(supplynode) v(windownode) i(vmeter_supply) i(vmeter_clk) i(vmeter_clkb)
.tran 100p {(settle+count+0.5)*period} 0 100p

* The supply meter gives the slice's own draw. Each clock pin costs the charge that its leaf
* delivers into it while that pin is high, all of it drawn from vdd. Its discharge goes to vss.
.control
run
let period = v(periodnode)[0]
let supply = v(supplynode)[0]
let count = v(windownode)[0]
let start = 2.45*period
let stop = start + count*period
meas tran qcore integ i(vmeter_supply) from=$&start to=$&stop
let qclk = 0
let qclkb = 0
let cycle = 0
while cycle < count
  let rise = start + cycle*period
  let fall = rise + period/2
  let next = rise + period
  meas tran part integ i(vmeter_clk) from=$&rise to=$&fall
  let qclk = qclk + part
  meas tran part integ i(vmeter_clkb) from=$&fall to=$&next
  let qclkb = qclkb + part
  let cycle = cycle + 1
end
let slice = 1e15*supply*qcore/count
let pins = 1e15*supply*(qclk + qclkb)/count
let total = slice + pins
echo "energy_slice_fj = $&slice"
echo "energy_clock_pins_fj = $&pins"
echo "energy_fj = $&total"
.endc

.end
