* gabrine adc_ramp_fine: fine ramp over the whole range for the code histogram
.include $ROOT/analog/gabrine_core.spice
.include $ROOT/benches/adc_fixture.spice

* 20 lsb of ramp at 100 conversions per lsb, 2 lsb past each end of the range
.param tclock0=5n trelease=20n tstart=100n tramp=20u per_lsb=100
.param vstart=0.6 vstop=1.6

vclk_src clk_src 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

vin_src vin_src 0 pwl(0 {vstart} {tstart} {vstart} {tstart+tramp} {vstop})
rin vin_src vin {rsource}

* codes are read on the 1 ns print grid, which keeps the log small; no .meas here
.options interp
.save v(code0) v(code1) v(code2) v(code3) v(valid)
.tran 1n {tstart+tramp+40n}
.print tran v(code0) v(code1) v(code2) v(code3) v(valid)
.end
