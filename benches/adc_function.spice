* gabrine adc_function: code-centre staircase after power-down release
.include $ROOT/analog/gabrine_core.spice

* no encoder here: any XSPICE device forces trtol to 1, which doubles this run,
* so post replays the printed encoder inputs into the RTL in Icarus, as for the ramp
.include $ROOT/benches/adc_supplies.spice

.param tclock0=5n trelease=20n tstart=100n thold=60n tedge=1n

vclk_src clk_src 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

* code k centre is vrefl + (k + 0.5) lsb
.param lsb={(vrefh-vrefl)/16}
vin_src vin_src 0 pwl(
+ 0 {vrefl+0.5*lsb}
+ {tstart+1*thold} {vrefl+0.5*lsb} {tstart+1*thold+tedge} {vrefl+1.5*lsb}
+ {tstart+2*thold} {vrefl+1.5*lsb} {tstart+2*thold+tedge} {vrefl+2.5*lsb}
+ {tstart+3*thold} {vrefl+2.5*lsb} {tstart+3*thold+tedge} {vrefl+3.5*lsb}
+ {tstart+4*thold} {vrefl+3.5*lsb} {tstart+4*thold+tedge} {vrefl+4.5*lsb}
+ {tstart+5*thold} {vrefl+4.5*lsb} {tstart+5*thold+tedge} {vrefl+5.5*lsb}
+ {tstart+6*thold} {vrefl+5.5*lsb} {tstart+6*thold+tedge} {vrefl+6.5*lsb}
+ {tstart+7*thold} {vrefl+6.5*lsb} {tstart+7*thold+tedge} {vrefl+7.5*lsb}
+ {tstart+8*thold} {vrefl+7.5*lsb} {tstart+8*thold+tedge} {vrefl+8.5*lsb}
+ {tstart+9*thold} {vrefl+8.5*lsb} {tstart+9*thold+tedge} {vrefl+9.5*lsb}
+ {tstart+10*thold} {vrefl+9.5*lsb} {tstart+10*thold+tedge} {vrefl+10.5*lsb}
+ {tstart+11*thold} {vrefl+10.5*lsb} {tstart+11*thold+tedge} {vrefl+11.5*lsb}
+ {tstart+12*thold} {vrefl+11.5*lsb} {tstart+12*thold+tedge} {vrefl+12.5*lsb}
+ {tstart+13*thold} {vrefl+12.5*lsb} {tstart+13*thold+tedge} {vrefl+13.5*lsb}
+ {tstart+14*thold} {vrefl+13.5*lsb} {tstart+14*thold+tedge} {vrefl+14.5*lsb}
+ {tstart+15*thold} {vrefl+14.5*lsb} {tstart+15*thold+tedge} {vrefl+15.5*lsb}
+ )
rin vin_src vin {rsource}

* klu left every code unchanged at tt
.options klu

* every accepted time point is printed, which keeps each clock edge in order with the
* thermometer edges for the replay
.save v(pd) v(clk_logic) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
.tran 1n {tstart+16*thold+30n}
.print tran v(pd) v(clk_logic) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
.end
