.subckt gabrine_slice vin vref clk clkb q vdd vss
xcomparator vin vref clk clkb outp outn vdd vss gabrine_comparator
xlatch outp outn q vdd vss gabrine_srlatch
.ends
