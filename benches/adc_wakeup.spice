* gabrine adc_wakeup: power-down release with a DC input
.include $ROOT/analog/gabrine_core.spice
.include $ROOT/benches/adc_fixture.spice

* the pin clock stops inside the power-down pulse and runs again before release
.param tclock0=5n tstop=105n trestart=255n trelease=300n

vclk_run clk_a 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {0.5/fclk-100p} {1/fclk} {(tstop-tclock0)*fclk})
vclk_again clk_src clk_a pulse(0 {vdd} {trestart-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

vin_src vin_src 0 {vin}
rin vin_src vin {rsource}

* codes are read on the 1 ns print grid, which keeps the log small; no .meas here
.options interp
.save v(code0) v(code1) v(code2) v(code3) v(valid)
.tran 1n {trelease+250n}
.print tran v(code0) v(code1) v(code2) v(code3) v(valid)
.end
