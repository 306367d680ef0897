cmp_delay: comparator slice decision delay at alternating overdrive

.param period={1/fclk}
.param ncycle=8

.include $ROOT/build/netlist/gabrine_comparator.spice
.include $ROOT/build/netlist/gabrine_srlatch.spice
.include $ROOT/analog/gabrine_slice.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* clock pin and tree leaf
vclock clksource 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clksource clkpin 50
xleaf1n clkmid clkpin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleaf1p clkmid clkpin vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleaf2n clk clkmid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleaf2p clk clkmid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleaf3n clkb clkpin vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleaf3p clkb clkpin vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_clk clk vss 3f
cwire_clkb clkb vss 3f

* reference tap, thevenin equivalent at mid ladder
vtap tapsource 0 {vcm}
rtap tapsource vref 800
ctap vref vss 4p

* vin steps between vcm+overdrive and vcm-overdrive midway through each low phase
vinput vinsource 0 pulse({vcm-overdrive} {vcm+overdrive} {period/4} 100p 100p {period-100p} {2*period})
rsource vinsource vin {rsource}

* input gates of the other fourteen slices
xload1 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload2 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload3 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload4 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload5 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload6 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload7 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload8 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload9 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload10 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload11 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload12 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload13 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload14 vss vin vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

xdut vin vref clk clkb q vdd vss gabrine_slice

* one logic input and its wire
cload q vss 5f

.save v(q) v(clk)
.tran 100p {(ncycle+0.9)*period} 0 100p

* clk rises at (k+0.5) periods; even edges decide high, odd edges low
.meas tran rise4 trig v(clk) val={vdd/2} rise=5 targ v(q) val={vdd/2} rise=1 td={4.5*period}
.meas tran fall5 trig v(clk) val={vdd/2} rise=6 targ v(q) val={vdd/2} fall=1 td={5.5*period}
.meas tran rise6 trig v(clk) val={vdd/2} rise=7 targ v(q) val={vdd/2} rise=1 td={6.5*period}
.meas tran fall7 trig v(clk) val={vdd/2} rise=8 targ v(q) val={vdd/2} fall=1 td={7.5*period}
.meas tran delay_ns param='1e9*max(max(rise4, fall5), max(rise6, fall7))'

.end
