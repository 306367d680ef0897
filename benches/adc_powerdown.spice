* gabrine adc_powerdown: supply and reference current with pd high and the clock running
.include $ROOT/analog/gabrine_core.spice
.include $ROOT/benches/adc_supplies.spice
.include $ROOT/benches/adc_encoder.spice

.param tclock0=5n tfrom=100n tto=200n

vclk_src clk_src 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vpd_src pd_src 0 {vdd}
rpd pd_src pd 50

vin_src vin_src 0 {vrefl+0.4}
rin vin_src vin {rsource}

.save i(vdd) i(vrefh_src) i(vrefl_src)
.tran 0.1n {tto}
.meas tran ivdd avg i(vdd) from={tfrom} to={tto}
.meas tran ivrefh avg i(vrefh_src) from={tfrom} to={tto}
.meas tran ivrefl avg i(vrefl_src) from={tfrom} to={tto}
.meas tran pd_current_ua param='(abs(ivdd)+abs(ivrefh)+abs(ivrefl))*1e6'
.end
