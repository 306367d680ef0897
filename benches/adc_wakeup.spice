* gabrine adc_wakeup: power-down release with a DC input
.include $ROOT/analog/gabrine_core.spice
.include $ROOT/benches/adc_supplies.spice

* the pin clock stops inside the power-down pulse and runs again before release
.param tclock0=5n tstop=105n trestart=255n trelease=300n

vclk_run clk_a 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {0.5/fclk-100p} {1/fclk} {(tstop-tclock0)*fclk})
vclk_again clk_src clk_a pulse(0 {vdd} {trestart-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

vin_src vin_src 0 {vin}
rin vin_src vin {rsource}

* post replays the encoder's inputs, printed on every accepted time point, into the RTL,
* since d_cosim would double the run
* klu left every code unchanged at tt, at each input
.options klu

.save v(pd) v(clk_logic) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
.tran 1n {trelease+250n}
.print tran v(pd) v(clk_logic) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
.end
