* gabrine adc_dynamic: near-Nyquist full-scale tone for kickback, power and the error on vin
.include $ROOT/analog/gabrine_core.spice
.include $ROOT/benches/adc_supplies.spice
.include $ROOT/benches/adc_encoder.spice

* taps settle with the clock stopped, then 64 coherent conversions
.param trelease=20n tstatic=295n tclock0=300n tsettle=400n samples=64 cycles=31
.param fin={fclk*31/64}

vclk_src clk_src 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

vin_src vin_src 0 sin({(vrefh+vrefl)/2} {(vrefh-vrefl)/2} {fin} {tsettle})
rin vin_src vin {rsource}

* measures run on the simulator's own time points; post replays the printed encoder inputs
* into the RTL and counts the conversions where the routed encoder's own pins differ from it
* klu left every code, the power and the tone unchanged at tt and moved kickback by 0.1 mV
.options klu

.save v(pd) v(clk_logic) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(vin) v(vin_src) v(vdd) v(vrefh) v(vrefl)
+ v(code0) v(code1) v(code2) v(code3) v(valid)
+ i(vdd) i(vrefh_src) i(vrefl_src)
.save v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15)
.tran 1n {tsettle+(samples+3)/fclk}
.print tran v(pd) v(clk_logic) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
+ v(code0) v(code1) v(code2) v(code3) v(valid)

* power into the pins over the record
.meas tran pvdd avg par('-v(vdd)*i(vdd)') from={tsettle} to={tsettle+samples/fclk}
.meas tran pvrefh avg par('-v(vrefh)*i(vrefh_src)') from={tsettle} to={tsettle+samples/fclk}
.meas tran pvrefl avg par('-v(vrefl)*i(vrefl_src)') from={tsettle} to={tsettle+samples/fclk}
.meas tran power_mw param='(pvdd+pvrefh+pvrefl)*1e3'

* kickback: each tap against its value before the clock starts
.meas tran static1 find v(xcore.tap1) at={tstatic}
.meas tran high1 max v(xcore.tap1) from={tclock0} to={tsettle+samples/fclk}
.meas tran low1 min v(xcore.tap1) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick1 param='max(high1-static1, static1-low1)'
.meas tran static2 find v(xcore.tap2) at={tstatic}
.meas tran high2 max v(xcore.tap2) from={tclock0} to={tsettle+samples/fclk}
.meas tran low2 min v(xcore.tap2) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick2 param='max(high2-static2, static2-low2)'
.meas tran static3 find v(xcore.tap3) at={tstatic}
.meas tran high3 max v(xcore.tap3) from={tclock0} to={tsettle+samples/fclk}
.meas tran low3 min v(xcore.tap3) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick3 param='max(high3-static3, static3-low3)'
.meas tran static4 find v(xcore.tap4) at={tstatic}
.meas tran high4 max v(xcore.tap4) from={tclock0} to={tsettle+samples/fclk}
.meas tran low4 min v(xcore.tap4) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick4 param='max(high4-static4, static4-low4)'
.meas tran static5 find v(xcore.tap5) at={tstatic}
.meas tran high5 max v(xcore.tap5) from={tclock0} to={tsettle+samples/fclk}
.meas tran low5 min v(xcore.tap5) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick5 param='max(high5-static5, static5-low5)'
.meas tran static6 find v(xcore.tap6) at={tstatic}
.meas tran high6 max v(xcore.tap6) from={tclock0} to={tsettle+samples/fclk}
.meas tran low6 min v(xcore.tap6) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick6 param='max(high6-static6, static6-low6)'
.meas tran static7 find v(xcore.tap7) at={tstatic}
.meas tran high7 max v(xcore.tap7) from={tclock0} to={tsettle+samples/fclk}
.meas tran low7 min v(xcore.tap7) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick7 param='max(high7-static7, static7-low7)'
.meas tran static8 find v(xcore.tap8) at={tstatic}
.meas tran high8 max v(xcore.tap8) from={tclock0} to={tsettle+samples/fclk}
.meas tran low8 min v(xcore.tap8) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick8 param='max(high8-static8, static8-low8)'
.meas tran static9 find v(xcore.tap9) at={tstatic}
.meas tran high9 max v(xcore.tap9) from={tclock0} to={tsettle+samples/fclk}
.meas tran low9 min v(xcore.tap9) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick9 param='max(high9-static9, static9-low9)'
.meas tran static10 find v(xcore.tap10) at={tstatic}
.meas tran high10 max v(xcore.tap10) from={tclock0} to={tsettle+samples/fclk}
.meas tran low10 min v(xcore.tap10) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick10 param='max(high10-static10, static10-low10)'
.meas tran static11 find v(xcore.tap11) at={tstatic}
.meas tran high11 max v(xcore.tap11) from={tclock0} to={tsettle+samples/fclk}
.meas tran low11 min v(xcore.tap11) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick11 param='max(high11-static11, static11-low11)'
.meas tran static12 find v(xcore.tap12) at={tstatic}
.meas tran high12 max v(xcore.tap12) from={tclock0} to={tsettle+samples/fclk}
.meas tran low12 min v(xcore.tap12) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick12 param='max(high12-static12, static12-low12)'
.meas tran static13 find v(xcore.tap13) at={tstatic}
.meas tran high13 max v(xcore.tap13) from={tclock0} to={tsettle+samples/fclk}
.meas tran low13 min v(xcore.tap13) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick13 param='max(high13-static13, static13-low13)'
.meas tran static14 find v(xcore.tap14) at={tstatic}
.meas tran high14 max v(xcore.tap14) from={tclock0} to={tsettle+samples/fclk}
.meas tran low14 min v(xcore.tap14) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick14 param='max(high14-static14, static14-low14)'
.meas tran static15 find v(xcore.tap15) at={tstatic}
.meas tran high15 max v(xcore.tap15) from={tclock0} to={tsettle+samples/fclk}
.meas tran low15 min v(xcore.tap15) from={tclock0} to={tsettle+samples/fclk}
.meas tran kick15 param='max(high15-static15, static15-low15)'
.meas tran kickback_mv param='1e3*max(kick1, max(kick2, max(kick3, max(kick4, max(kick5, max(kick6, max(kick7, max(kick8, max(kick9, max(kick10, max(kick11, max(kick12, max(kick13, max(kick14, kick15))))))))))))))'

* error area on vin 1 to 2 ns after four pin edges, less the RC lag of the tone
* interpolated from just before the edge to late in the cycle. The slices release
* their precharge 0.7 ns (ff_hot) to 1.3 ns (ss_hot) after the pin edge.
.meas tran before1 find par('v(vin)-v(vin_src)') at={tsettle+11/fclk-0.2n}
.meas tran after1 find par('v(vin)-v(vin_src)') at={tsettle+11/fclk+4.5n}
.meas tran area1 integ par('v(vin)-v(vin_src)') from={tsettle+11/fclk+1.0n} to={tsettle+11/fclk+2.0n}
.meas tran error1 param='abs(area1-(before1+(after1-before1)*1.7/4.7)*1n)'
.meas tran before2 find par('v(vin)-v(vin_src)') at={tsettle+12/fclk-0.2n}
.meas tran after2 find par('v(vin)-v(vin_src)') at={tsettle+12/fclk+4.5n}
.meas tran area2 integ par('v(vin)-v(vin_src)') from={tsettle+12/fclk+1.0n} to={tsettle+12/fclk+2.0n}
.meas tran error2 param='abs(area2-(before2+(after2-before2)*1.7/4.7)*1n)'
.meas tran before3 find par('v(vin)-v(vin_src)') at={tsettle+13/fclk-0.2n}
.meas tran after3 find par('v(vin)-v(vin_src)') at={tsettle+13/fclk+4.5n}
.meas tran area3 integ par('v(vin)-v(vin_src)') from={tsettle+13/fclk+1.0n} to={tsettle+13/fclk+2.0n}
.meas tran error3 param='abs(area3-(before3+(after3-before3)*1.7/4.7)*1n)'
.meas tran before4 find par('v(vin)-v(vin_src)') at={tsettle+14/fclk-0.2n}
.meas tran after4 find par('v(vin)-v(vin_src)') at={tsettle+14/fclk+4.5n}
.meas tran area4 integ par('v(vin)-v(vin_src)') from={tsettle+14/fclk+1.0n} to={tsettle+14/fclk+2.0n}
.meas tran error4 param='abs(area4-(before4+(after4-before4)*1.7/4.7)*1n)'
.meas tran vin_error_mv_ns param='1e12*max(max(error1, error2), max(error3, error4))'
.end
