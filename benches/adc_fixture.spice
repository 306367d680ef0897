* the whole converter with the encoder RTL in d_cosim
.include $ROOT/benches/adc_supplies.spice

* encoder RTL behind bridges; d_cosim lists vector bits MSB first
abridge [pd clk_logic therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0] [d_pd d_clk d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4
+ d_t3 d_t2 d_t1 d_t0] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aencoder [d_pd d_clk d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_valid d_code3 d_code2 d_code1 d_code0] encoder
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gabrine_encoder_cosim.vvp"] delay=10p
aoutput [d_valid d_code3 d_code2 d_code1 d_code0] [valid code3 code2 code1 code0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
