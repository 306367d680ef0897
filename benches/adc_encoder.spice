* the routed encoder on the kit's cell transistors, typed out by make into build/flow
.include $ROOT/build/flow/gabrine_encoder.spice

xencoder clk_logic pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 code0 code1 code2 code3 valid vdd 0 gabrine_encoder

* the reader's inputs and wires, as in the flow's constraints
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cvalid valid 0 10f
