.subckt gabrine_slice vin vref clk clkb q vdd vss
xcomparator vin vref clk clkb outp outn vdd vss gabrine_comparator
xlatch outp outn q vdd vss gabrine_srlatch

* estimated wire load at 0.15 fF/um (5 um to the latch, 10 um of input route)
cwire_outp outp vss 0.75f
cwire_outn outn vss 0.75f
cwire_vin vin vss 1.5f
cwire_vref vref vss 1.5f
.ends
