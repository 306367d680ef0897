.subckt gabrine_core vin vrefh vrefl clk pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 clk_logic vdd vss

xladder vrefh vrefl pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vdd vss gabrine_ladder

xclock clk pd clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ clkb1 clkb2 clkb3 clkb4 clkb5 clkb6 clkb7 clkb8 clkb9 clkb10 clkb11 clkb12 clkb13 clkb14 clkb15
+ clk_logic vdd vss gabrine_clock

* slices, tap k to therm[k-1]
xslice1 vin tap1 clk1 clkb1 therm0 vdd vss gabrine_slice
xslice2 vin tap2 clk2 clkb2 therm1 vdd vss gabrine_slice
xslice3 vin tap3 clk3 clkb3 therm2 vdd vss gabrine_slice
xslice4 vin tap4 clk4 clkb4 therm3 vdd vss gabrine_slice
xslice5 vin tap5 clk5 clkb5 therm4 vdd vss gabrine_slice
xslice6 vin tap6 clk6 clkb6 therm5 vdd vss gabrine_slice
xslice7 vin tap7 clk7 clkb7 therm6 vdd vss gabrine_slice
xslice8 vin tap8 clk8 clkb8 therm7 vdd vss gabrine_slice
xslice9 vin tap9 clk9 clkb9 therm8 vdd vss gabrine_slice
xslice10 vin tap10 clk10 clkb10 therm9 vdd vss gabrine_slice
xslice11 vin tap11 clk11 clkb11 therm10 vdd vss gabrine_slice
xslice12 vin tap12 clk12 clkb12 therm11 vdd vss gabrine_slice
xslice13 vin tap13 clk13 clkb13 therm12 vdd vss gabrine_slice
xslice14 vin tap14 clk14 clkb14 therm13 vdd vss gabrine_slice
xslice15 vin tap15 clk15 clkb15 therm14 vdd vss gabrine_slice

* estimated wire loads, 0.15 fF/um, until the core is drawn
* vin bus 300 um, taps and clock leaves 20 um, thermometer lines 50 um, clk_logic 100 um
* the encoder's flip-flops are added to its lines until the routed encoder replaces the
* RTL: sky130_fd_sc_hd__dfrtp_1 and dfrtn_1 at tt give 1.98 fF on D and 1.79 fF on CLK,
* so a thermometer line carries 7.5 + 2 fF and clk_logic 15 fF of wire plus 38
* flip-flops (15 capture, 15 copy, 4 code, 1 valid, 3 wake count), 15 + 68 fF
cvin vin vss 45f
ctap1 tap1 vss 3f
ctap2 tap2 vss 3f
ctap3 tap3 vss 3f
ctap4 tap4 vss 3f
ctap5 tap5 vss 3f
ctap6 tap6 vss 3f
ctap7 tap7 vss 3f
ctap8 tap8 vss 3f
ctap9 tap9 vss 3f
ctap10 tap10 vss 3f
ctap11 tap11 vss 3f
ctap12 tap12 vss 3f
ctap13 tap13 vss 3f
ctap14 tap14 vss 3f
ctap15 tap15 vss 3f
cclk1 clk1 vss 3f
cclk2 clk2 vss 3f
cclk3 clk3 vss 3f
cclk4 clk4 vss 3f
cclk5 clk5 vss 3f
cclk6 clk6 vss 3f
cclk7 clk7 vss 3f
cclk8 clk8 vss 3f
cclk9 clk9 vss 3f
cclk10 clk10 vss 3f
cclk11 clk11 vss 3f
cclk12 clk12 vss 3f
cclk13 clk13 vss 3f
cclk14 clk14 vss 3f
cclk15 clk15 vss 3f
cclkb1 clkb1 vss 3f
cclkb2 clkb2 vss 3f
cclkb3 clkb3 vss 3f
cclkb4 clkb4 vss 3f
cclkb5 clkb5 vss 3f
cclkb6 clkb6 vss 3f
cclkb7 clkb7 vss 3f
cclkb8 clkb8 vss 3f
cclkb9 clkb9 vss 3f
cclkb10 clkb10 vss 3f
cclkb11 clkb11 vss 3f
cclkb12 clkb12 vss 3f
cclkb13 clkb13 vss 3f
cclkb14 clkb14 vss 3f
cclkb15 clkb15 vss 3f
ctherm0 therm0 vss 9.5f
ctherm1 therm1 vss 9.5f
ctherm2 therm2 vss 9.5f
ctherm3 therm3 vss 9.5f
ctherm4 therm4 vss 9.5f
ctherm5 therm5 vss 9.5f
ctherm6 therm6 vss 9.5f
ctherm7 therm7 vss 9.5f
ctherm8 therm8 vss 9.5f
ctherm9 therm9 vss 9.5f
ctherm10 therm10 vss 9.5f
ctherm11 therm11 vss 9.5f
ctherm12 therm12 vss 9.5f
ctherm13 therm13 vss 9.5f
ctherm14 therm14 vss 9.5f
cclk_logic clk_logic vss 83f

.ends gabrine_core
