* gabrine chk_clock: clock block leaf delay, edges, skew, power and power-down leakage

.param period={1/fclk} trelease=100n tfrom=250n cycles=10

vsupply vdd 0 {vdd}
vground vss 0 0

vclk_src clk_src 0 pulse(0 {vdd} {period/2-50p} 100p 100p {0.5*period-100p} {period})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

xclock clk pd leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15
+ leafb1 leafb2 leafb3 leafb4 leafb5 leafb6 leafb7 leafb8 leafb9 leafb10 leafb11 leafb12 leafb13 leafb14 leafb15
+ clk_logic vdd vss gabrine_clock

* slice pins (40 fF on clk, 20 fF on clkb) and 20 um of leaf wire
.param cleaf=40f cleafb=20f cwire=3f clogic=68f cwire_logic=15f
cleaf1 leaf1 vss {cleaf+cwire}
cleaf2 leaf2 vss {cleaf+cwire}
cleaf3 leaf3 vss {cleaf+cwire}
cleaf4 leaf4 vss {cleaf+cwire}
cleaf5 leaf5 vss {cleaf+cwire}
cleaf6 leaf6 vss {cleaf+cwire}
cleaf7 leaf7 vss {cleaf+cwire}
cleaf8 leaf8 vss {cleaf+cwire}
cleaf9 leaf9 vss {cleaf+cwire}
cleaf10 leaf10 vss {cleaf+cwire}
cleaf11 leaf11 vss {cleaf+cwire}
cleaf12 leaf12 vss {cleaf+cwire}
cleaf13 leaf13 vss {cleaf+cwire}
cleaf14 leaf14 vss {cleaf+cwire}
cleaf15 leaf15 vss {cleaf+cwire}
cleafb1 leafb1 vss {cleafb+cwire}
cleafb2 leafb2 vss {cleafb+cwire}
cleafb3 leafb3 vss {cleafb+cwire}
cleafb4 leafb4 vss {cleafb+cwire}
cleafb5 leafb5 vss {cleafb+cwire}
cleafb6 leafb6 vss {cleafb+cwire}
cleafb7 leafb7 vss {cleafb+cwire}
cleafb8 leafb8 vss {cleafb+cwire}
cleafb9 leafb9 vss {cleafb+cwire}
cleafb10 leafb10 vss {cleafb+cwire}
cleafb11 leafb11 vss {cleafb+cwire}
cleafb12 leafb12 vss {cleafb+cwire}
cleafb13 leafb13 vss {cleafb+cwire}
cleafb14 leafb14 vss {cleafb+cwire}
cleafb15 leafb15 vss {cleafb+cwire}

* 38 encoder flip-flop clock pins and 100 um of wire
cclk_logic clk_logic vss {clogic+cwire_logic}

.save v(clk) v(leaf1) v(leaf15) v(leafb1) v(leafb15) v(clk_logic) i(vsupply)
.tran 20p {tfrom+(cycles+1)*period}

* power-down with the pin clock running, over whole cycles
.meas tran ipd avg i(vsupply) from={trelease/2} to={trelease/2+4*period}
.meas tran leakage_na param='-ipd*1e9'

* pin clock to leaf, rising and falling, first and last slice
.meas tran rise1 trig v(clk) val={vdd/2} rise=1 td={tfrom} targ v(leaf1) val={vdd/2} rise=1 td={tfrom}
.meas tran rise15 trig v(clk) val={vdd/2} rise=1 td={tfrom} targ v(leaf15) val={vdd/2} rise=1 td={tfrom}
.meas tran fall1 trig v(clk) val={vdd/2} fall=1 td={tfrom} targ v(leaf1) val={vdd/2} fall=1 td={tfrom}
.meas tran riseb1 trig v(clk) val={vdd/2} rise=1 td={tfrom} targ v(leafb1) val={vdd/2} fall=1 td={tfrom}
.meas tran fallb1 trig v(clk) val={vdd/2} fall=1 td={tfrom} targ v(leafb1) val={vdd/2} rise=1 td={tfrom}
.meas tran logic1 trig v(clk) val={vdd/2} rise=1 td={tfrom} targ v(clk_logic) val={vdd/2} rise=1 td={tfrom}
.meas tran leaf_delay_ns param='rise1*1e9'
.meas tran reset_delay_ns param='fall1*1e9'
.meas tran slice_skew_ps param='abs(rise15-rise1)*1e12'
.meas tran clkb_skew_ps param='abs(riseb1-rise1)*1e12'
.meas tran reset_skew_ps param='abs(fallb1-fall1)*1e12'

* 10 to 90 percent edges on the first slice, sampling and reset
.meas tran trise trig v(leaf1) val={0.1*vdd} rise=1 td={tfrom} targ v(leaf1) val={0.9*vdd} rise=1 td={tfrom}
.meas tran tfall trig v(leaf1) val={0.9*vdd} fall=1 td={tfrom} targ v(leaf1) val={0.1*vdd} fall=1 td={tfrom}
.meas tran trise_b trig v(leafb1) val={0.1*vdd} rise=1 td={tfrom} targ v(leafb1) val={0.9*vdd} rise=1 td={tfrom}
.meas tran tfall_b trig v(leafb1) val={0.9*vdd} fall=1 td={tfrom} targ v(leafb1) val={0.1*vdd} fall=1 td={tfrom}
.meas tran sample_edge_ps param='max(trise, tfall_b)*1e12'
.meas tran reset_edge_ps param='max(tfall, trise_b)*1e12'

* whole cycles while running, less the charge of the slice and flip-flop pins
.meas tran irun avg i(vsupply) from={tfrom} to={tfrom+cycles*period}
.meas tran block_power_mw param='-irun*vdd*1e3'
.meas tran pin_power_mw param='(15*(cleaf+cleafb)+clogic)*vdd*vdd*fclk*1e3'
.meas tran tree_power_mw param='block_power_mw-pin_power_mw'
.end
