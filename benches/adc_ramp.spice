* gabrine adc_ramp: slow ramp over the whole range for the code histogram
.include $ROOT/analog/gabrine_core.spice

* no encoder here: any XSPICE device forces trtol to 1, which doubles this run,
* so post replays the printed encoder inputs into the RTL in Icarus
.include $ROOT/benches/adc_supplies.spice

* 12 conversions per lsb (+-0.08 lsb) from 1 lsb below tap 1 to 1 lsb above tap 15, which
* holds the sixteen runs of the dnl row inside CI's time, and 4 per lsb over the 2 lsb past
* each end, which only have to show the end codes; make fine-ramp runs 100 per lsb
.param tclock0=5n trelease=20n tstart=100n per_lsb=12 fast_per_lsb=4
.param vstart=0.6 vlow=0.7 vhigh=1.5 vstop=1.6
.param tfast=80n tslow=1.92u tramp=2.08u

vclk_src clk_src 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

vin_src vin_src 0 pwl(0 {vstart} {tstart} {vstart} {tstart+tfast} {vlow} {tstart+tfast+tslow} {vhigh} {tstart+tramp} {vstop})
rin vin_src vin {rsource}

* klu ran this ramp at tt in 0.71 of the time with all 411 conversions unchanged
.options klu

* every accepted time point is printed (about 15 MB of log), the least that keeps each
* clock edge in order with the thermometer edges, because interp on a 0.1 ns grid
* printed hundreds of volts next to the clock edges
.save v(pd) v(clk_logic) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
.tran 1n {tstart+tramp+40n}
.print tran v(pd) v(clk_logic) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
.end
