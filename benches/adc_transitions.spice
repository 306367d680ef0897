adc_transitions: transitions of taps 1, 2, 8, 14 and 15 against their own taps, fine staircase on the whole core
* typed out by benches/adc_transitions.py; edit that script, not this file
.include $ROOT/analog/gabrine_core.spice

.param tclock0=5n trelease=20n tstart=100n period={1/fclk} step=2m

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh 20
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl 20
vclk_src clk_src 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

xcore vin vrefh vrefl clk pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 clk_logic vdd 0 gabrine_core

* 2 mV steps, one a cycle, across 0.726 to 0.826, 1.076 to 1.126 and 1.376 to 1.476 V;
* each window opens with its first level held for 3 cycles
vin_src vin_src 0 pwl(
+ 0.0000n 0.7260
+ 112.5000n 0.7260
+ 112.6000n 0.7260
+ 122.5000n 0.7260
+ 122.6000n 0.7260
+ 132.5000n 0.7260
+ 132.6000n 0.7280
+ 142.5000n 0.7280
+ 142.6000n 0.7300
+ 152.5000n 0.7300
+ 152.6000n 0.7320
+ 162.5000n 0.7320
+ 162.6000n 0.7340
+ 172.5000n 0.7340
+ 172.6000n 0.7360
+ 182.5000n 0.7360
+ 182.6000n 0.7380
+ 192.5000n 0.7380
+ 192.6000n 0.7400
+ 202.5000n 0.7400
+ 202.6000n 0.7420
+ 212.5000n 0.7420
+ 212.6000n 0.7440
+ 222.5000n 0.7440
+ 222.6000n 0.7460
+ 232.5000n 0.7460
+ 232.6000n 0.7480
+ 242.5000n 0.7480
+ 242.6000n 0.7500
+ 252.5000n 0.7500
+ 252.6000n 0.7520
+ 262.5000n 0.7520
+ 262.6000n 0.7540
+ 272.5000n 0.7540
+ 272.6000n 0.7560
+ 282.5000n 0.7560
+ 282.6000n 0.7580
+ 292.5000n 0.7580
+ 292.6000n 0.7600
+ 302.5000n 0.7600
+ 302.6000n 0.7620
+ 312.5000n 0.7620
+ 312.6000n 0.7640
+ 322.5000n 0.7640
+ 322.6000n 0.7660
+ 332.5000n 0.7660
+ 332.6000n 0.7680
+ 342.5000n 0.7680
+ 342.6000n 0.7700
+ 352.5000n 0.7700
+ 352.6000n 0.7720
+ 362.5000n 0.7720
+ 362.6000n 0.7740
+ 372.5000n 0.7740
+ 372.6000n 0.7760
+ 382.5000n 0.7760
+ 382.6000n 0.7780
+ 392.5000n 0.7780
+ 392.6000n 0.7800
+ 402.5000n 0.7800
+ 402.6000n 0.7820
+ 412.5000n 0.7820
+ 412.6000n 0.7840
+ 422.5000n 0.7840
+ 422.6000n 0.7860
+ 432.5000n 0.7860
+ 432.6000n 0.7880
+ 442.5000n 0.7880
+ 442.6000n 0.7900
+ 452.5000n 0.7900
+ 452.6000n 0.7920
+ 462.5000n 0.7920
+ 462.6000n 0.7940
+ 472.5000n 0.7940
+ 472.6000n 0.7960
+ 482.5000n 0.7960
+ 482.6000n 0.7980
+ 492.5000n 0.7980
+ 492.6000n 0.8000
+ 502.5000n 0.8000
+ 502.6000n 0.8020
+ 512.5000n 0.8020
+ 512.6000n 0.8040
+ 522.5000n 0.8040
+ 522.6000n 0.8060
+ 532.5000n 0.8060
+ 532.6000n 0.8080
+ 542.5000n 0.8080
+ 542.6000n 0.8100
+ 552.5000n 0.8100
+ 552.6000n 0.8120
+ 562.5000n 0.8120
+ 562.6000n 0.8140
+ 572.5000n 0.8140
+ 572.6000n 0.8160
+ 582.5000n 0.8160
+ 582.6000n 0.8180
+ 592.5000n 0.8180
+ 592.6000n 0.8200
+ 602.5000n 0.8200
+ 602.6000n 0.8220
+ 612.5000n 0.8220
+ 612.6000n 0.8240
+ 622.5000n 0.8240
+ 622.6000n 0.8260
+ 632.5000n 0.8260
+ 632.6000n 1.0760
+ 642.5000n 1.0760
+ 642.6000n 1.0760
+ 652.5000n 1.0760
+ 652.6000n 1.0760
+ 662.5000n 1.0760
+ 662.6000n 1.0780
+ 672.5000n 1.0780
+ 672.6000n 1.0800
+ 682.5000n 1.0800
+ 682.6000n 1.0820
+ 692.5000n 1.0820
+ 692.6000n 1.0840
+ 702.5000n 1.0840
+ 702.6000n 1.0860
+ 712.5000n 1.0860
+ 712.6000n 1.0880
+ 722.5000n 1.0880
+ 722.6000n 1.0900
+ 732.5000n 1.0900
+ 732.6000n 1.0920
+ 742.5000n 1.0920
+ 742.6000n 1.0940
+ 752.5000n 1.0940
+ 752.6000n 1.0960
+ 762.5000n 1.0960
+ 762.6000n 1.0980
+ 772.5000n 1.0980
+ 772.6000n 1.1000
+ 782.5000n 1.1000
+ 782.6000n 1.1020
+ 792.5000n 1.1020
+ 792.6000n 1.1040
+ 802.5000n 1.1040
+ 802.6000n 1.1060
+ 812.5000n 1.1060
+ 812.6000n 1.1080
+ 822.5000n 1.1080
+ 822.6000n 1.1100
+ 832.5000n 1.1100
+ 832.6000n 1.1120
+ 842.5000n 1.1120
+ 842.6000n 1.1140
+ 852.5000n 1.1140
+ 852.6000n 1.1160
+ 862.5000n 1.1160
+ 862.6000n 1.1180
+ 872.5000n 1.1180
+ 872.6000n 1.1200
+ 882.5000n 1.1200
+ 882.6000n 1.1220
+ 892.5000n 1.1220
+ 892.6000n 1.1240
+ 902.5000n 1.1240
+ 902.6000n 1.1260
+ 912.5000n 1.1260
+ 912.6000n 1.3760
+ 922.5000n 1.3760
+ 922.6000n 1.3760
+ 932.5000n 1.3760
+ 932.6000n 1.3760
+ 942.5000n 1.3760
+ 942.6000n 1.3780
+ 952.5000n 1.3780
+ 952.6000n 1.3800
+ 962.5000n 1.3800
+ 962.6000n 1.3820
+ 972.5000n 1.3820
+ 972.6000n 1.3840
+ 982.5000n 1.3840
+ 982.6000n 1.3860
+ 992.5000n 1.3860
+ 992.6000n 1.3880
+ 1002.5000n 1.3880
+ 1002.6000n 1.3900
+ 1012.5000n 1.3900
+ 1012.6000n 1.3920
+ 1022.5000n 1.3920
+ 1022.6000n 1.3940
+ 1032.5000n 1.3940
+ 1032.6000n 1.3960
+ 1042.5000n 1.3960
+ 1042.6000n 1.3980
+ 1052.5000n 1.3980
+ 1052.6000n 1.4000
+ 1062.5000n 1.4000
+ 1062.6000n 1.4020
+ 1072.5000n 1.4020
+ 1072.6000n 1.4040
+ 1082.5000n 1.4040
+ 1082.6000n 1.4060
+ 1092.5000n 1.4060
+ 1092.6000n 1.4080
+ 1102.5000n 1.4080
+ 1102.6000n 1.4100
+ 1112.5000n 1.4100
+ 1112.6000n 1.4120
+ 1122.5000n 1.4120
+ 1122.6000n 1.4140
+ 1132.5000n 1.4140
+ 1132.6000n 1.4160
+ 1142.5000n 1.4160
+ 1142.6000n 1.4180
+ 1152.5000n 1.4180
+ 1152.6000n 1.4200
+ 1162.5000n 1.4200
+ 1162.6000n 1.4220
+ 1172.5000n 1.4220
+ 1172.6000n 1.4240
+ 1182.5000n 1.4240
+ 1182.6000n 1.4260
+ 1192.5000n 1.4260
+ 1192.6000n 1.4280
+ 1202.5000n 1.4280
+ 1202.6000n 1.4300
+ 1212.5000n 1.4300
+ 1212.6000n 1.4320
+ 1222.5000n 1.4320
+ 1222.6000n 1.4340
+ 1232.5000n 1.4340
+ 1232.6000n 1.4360
+ 1242.5000n 1.4360
+ 1242.6000n 1.4380
+ 1252.5000n 1.4380
+ 1252.6000n 1.4400
+ 1262.5000n 1.4400
+ 1262.6000n 1.4420
+ 1272.5000n 1.4420
+ 1272.6000n 1.4440
+ 1282.5000n 1.4440
+ 1282.6000n 1.4460
+ 1292.5000n 1.4460
+ 1292.6000n 1.4480
+ 1302.5000n 1.4480
+ 1302.6000n 1.4500
+ 1312.5000n 1.4500
+ 1312.6000n 1.4520
+ 1322.5000n 1.4520
+ 1322.6000n 1.4540
+ 1332.5000n 1.4540
+ 1332.6000n 1.4560
+ 1342.5000n 1.4560
+ 1342.6000n 1.4580
+ 1352.5000n 1.4580
+ 1352.6000n 1.4600
+ 1362.5000n 1.4600
+ 1362.6000n 1.4620
+ 1372.5000n 1.4620
+ 1372.6000n 1.4640
+ 1382.5000n 1.4640
+ 1382.6000n 1.4660
+ 1392.5000n 1.4660
+ 1392.6000n 1.4680
+ 1402.5000n 1.4680
+ 1402.6000n 1.4700
+ 1412.5000n 1.4700
+ 1412.6000n 1.4720
+ 1422.5000n 1.4720
+ 1422.6000n 1.4740
+ 1432.5000n 1.4740
+ 1432.6000n 1.4760
+ )
rin vin_src vin {rsource}

vperiod periodnode 0 {period}
vhalf halfnode 0 {vdd/2}
rperiod periodnode 0 1meg
rhalf halfnode 0 1meg

* no klu here: at tt it moved the transition at tap 15 by one 2 mV step

.save v(vin_src) v(periodnode) v(halfnode) v(therm0) v(xcore.tap1) v(therm1) v(xcore.tap2) v(therm7) v(xcore.tap8) v(therm13) v(xcore.tap14) v(therm14) v(xcore.tap15)
.tran 100p 1445n 0 500p

* Each thermometer line rises once on the staircase. The rise must come after the first level of its
* window, or the transition lies outside the window and the run fails. The tap is averaged over the
* cycle before the deciding edge, so its error includes what the slices left on it.
.control
run
let period = v(periodnode)[0]
let half = v(halfnode)[0]
let tstart = 1e-07
let tclock0 = 5e-09
let step = 2e-3
let worst = 0
let missed = 0
meas tran tcross1 when v(therm0)=$&half rise=1 td=$&tstart
let edge1 = tclock0 + floor((tcross1 - tclock0)/period)*period
let at1 = edge1 - period/10
let from1 = edge1 - period
meas tran level1 find v(vin_src) at=$&at1
meas tran tap1 avg v(xcore.tap1) from=$&from1 to=$&edge1
let error1 = 1e3*(level1 - step/2 - tap1)
if level1 < 0.727
  let missed = missed + 1
end
if level1 > 0.827
  let missed = missed + 1
end
if abs(error1) > worst
  let worst = abs(error1)
end
meas tran tcross2 when v(therm1)=$&half rise=1 td=$&tstart
let edge2 = tclock0 + floor((tcross2 - tclock0)/period)*period
let at2 = edge2 - period/10
let from2 = edge2 - period
meas tran level2 find v(vin_src) at=$&at2
meas tran tap2 avg v(xcore.tap2) from=$&from2 to=$&edge2
let error2 = 1e3*(level2 - step/2 - tap2)
if level2 < 0.727
  let missed = missed + 1
end
if level2 > 0.827
  let missed = missed + 1
end
if abs(error2) > worst
  let worst = abs(error2)
end
meas tran tcross8 when v(therm7)=$&half rise=1 td=$&tstart
let edge8 = tclock0 + floor((tcross8 - tclock0)/period)*period
let at8 = edge8 - period/10
let from8 = edge8 - period
meas tran level8 find v(vin_src) at=$&at8
meas tran tap8 avg v(xcore.tap8) from=$&from8 to=$&edge8
let error8 = 1e3*(level8 - step/2 - tap8)
if level8 < 1.077
  let missed = missed + 1
end
if level8 > 1.127
  let missed = missed + 1
end
if abs(error8) > worst
  let worst = abs(error8)
end
meas tran tcross14 when v(therm13)=$&half rise=1 td=$&tstart
let edge14 = tclock0 + floor((tcross14 - tclock0)/period)*period
let at14 = edge14 - period/10
let from14 = edge14 - period
meas tran level14 find v(vin_src) at=$&at14
meas tran tap14 avg v(xcore.tap14) from=$&from14 to=$&edge14
let error14 = 1e3*(level14 - step/2 - tap14)
if level14 < 1.377
  let missed = missed + 1
end
if level14 > 1.477
  let missed = missed + 1
end
if abs(error14) > worst
  let worst = abs(error14)
end
meas tran tcross15 when v(therm14)=$&half rise=1 td=$&tstart
let edge15 = tclock0 + floor((tcross15 - tclock0)/period)*period
let at15 = edge15 - period/10
let from15 = edge15 - period
meas tran level15 find v(vin_src) at=$&at15
meas tran tap15 avg v(xcore.tap15) from=$&from15 to=$&edge15
let error15 = 1e3*(level15 - step/2 - tap15)
if level15 < 1.377
  let missed = missed + 1
end
if level15 > 1.477
  let missed = missed + 1
end
if abs(error15) > worst
  let worst = abs(error15)
end
if missed = 0
  echo "transition_error_mv_1 = $&error1"
  echo "transition_error_mv_2 = $&error2"
  echo "transition_error_mv_8 = $&error8"
  echo "transition_error_mv_14 = $&error14"
  echo "transition_error_mv_15 = $&error15"
  echo "transition_error_mv = $&worst"
else
  echo "transition outside its window at $&missed taps"
end
.endc

.end
