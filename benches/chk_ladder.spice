* gabrine chk_ladder: tap settling after power-down release and switch resistance

.param trelease=300n tend=500n

vsupply vdd 0 {vdd}
vground vss 0 0
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh 20
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl 20
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

xladder vrefh vrefl pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vdd vss gabrine_ladder

* each tap: 20 um of wire and one slice's reference input
.param ctap=23f
ctap1 tap1 vss {ctap}
ctap2 tap2 vss {ctap}
ctap3 tap3 vss {ctap}
ctap4 tap4 vss {ctap}
ctap5 tap5 vss {ctap}
ctap6 tap6 vss {ctap}
ctap7 tap7 vss {ctap}
ctap8 tap8 vss {ctap}
ctap9 tap9 vss {ctap}
ctap10 tap10 vss {ctap}
ctap11 tap11 vss {ctap}
ctap12 tap12 vss {ctap}
ctap13 tap13 vss {ctap}
ctap14 tap14 vss {ctap}
ctap15 tap15 vss {ctap}

* taps on a 0.1 ns grid for the settling time; no .meas reads them
.options interp
.save v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
+ v(tap13) v(tap14) v(tap15) v(xladder.switch_top) i(vrefh_src)
.tran 0.1n {tend}
.print tran v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11)
+ v(tap12) v(tap13) v(tap14) v(tap15)

* switch in series with unit 8, settled
.meas tran vswitch find par('v(xladder.switch_top)-v(tap7)') at={tend}
.meas tran iladder find i(vrefh_src) at={tend}
.meas tran switch_ohm param='-vswitch/iladder'
.meas tran ladder_ua param='-iladder*1e6'
.end
