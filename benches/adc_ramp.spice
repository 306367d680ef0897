* gabrine adc_ramp: slow ramp over the whole range for the code histogram
.include $ROOT/analog/gabrine_core.spice
.include $ROOT/benches/adc_fixture.spice

* 17 lsb of ramp at 20 conversions per lsb
.param tclock0=5n trelease=20n tstart=100n tramp=3.4u
.param vstart=0.675 vstop=1.525

vclk_src clk_src 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

vin_src vin_src 0 pwl(0 {vstart} {tstart} {vstart} {tstart+tramp} {vstop})
rin vin_src vin {rsource}

.options interp
.save v(code0) v(code1) v(code2) v(code3) v(valid)
.tran 1n {tstart+tramp+40n}
.print tran v(code0) v(code1) v(code2) v(code3) v(valid)
.end
