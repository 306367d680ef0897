* supplies, references and converter shared by the whole-converter benches

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh 20
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl 20

xcore vin vrefh vrefl clk pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 clk_logic vdd 0 gabrine_core
