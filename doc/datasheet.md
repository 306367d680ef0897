# Gabrine datasheet

Gabrine is a 4-bit flash ADC that converts 0.7 to 1.5 V at 100 MS/s on SKY130. It is meant for the signal-strength and AGC path of a duty-cycled receiver, where a valid code must be available within ten clock cycles of wake-up. Every figure in this document comes from simulation of the schematic with estimated wire loads, except those of the drawn slice under Area, which come from its extracted layout. The macro has not been drawn, so its area is an estimate.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | Analog and logic supply |
| vin | analog input | 0.7 to 1.5 V | Driven from a source of up to 200 Ω |
| vrefh, vrefl | analog input | 1.5 V, 0.7 V | Ladder ends, 300 to 390 µA over the corners, leakage only in power-down |
| clk | input | 100 MHz, 50% duty | Conversion clock |
| pd | input | CMOS | Power-down, asynchronous, active high. Must be high at power-up |
| code[3:0] | output | CMOS | Binary code, changes after the rising edge of clk |
| valid | output | CMOS | High when code holds a conversion taken after wake-up |

## Conversion

Code k means vrefl + k·LSB ≤ vin < vrefl + (k+1)·LSB, with LSB = (vrefh − vrefl)/16 = 50 mV. Tap k of the ladder sits on the transition from code k−1 to code k.

Each comparator samples vin on the rising edge of its clock leaf, which follows the pin clock by 0.34 to 0.58 ns over the corners. The first-stage precharge is released 0.37 ns (ff_hot) to 0.69 ns (ss_hot) after the tail turns on, so vin has mostly recovered from the turn-on charge of the fifteen input pairs before integration starts. The decision reaches the SR latch within 2.5 ns at 5 mV overdrive. The encoder registers the thermometer code on the falling edge, copies it on the next rising edge, removes single bubbles with a three-input majority filter and counts the ones. The code appears two clock cycles after the sampling edge.

| Timing | Value |
|---|---|
| Latency, sampling edge to code | 2 cycles |
| Pin clock to comparator clock | 0.34 to 0.58 ns |
| Slice-to-slice clock skew | 0 ps in the schematic (one trunk net) |

The clock-leaf delays and skew come from the clock block's own testbench (plain ngspice at the four corners, leaves loaded with 28 fF and 18 fF, no mismatch). The precharge release times come from the cmp_delay fixture at the four corners with the internal clkd node probed. The ladder settling time comes from the ladder's own testbench (pd held 300 ns, every tap loaded with 23 fF). None of these checking runs is part of CI. The converter rows that cover the same behaviour (decision_delay, wakeup, first_valid_code) are run in CI.

## Power-down and wake-up

While pd is high the ladder switch in series with unit 8 is open, so taps 1 to 7 rest at vrefl and taps 8 to 15 at vrefh and no reference current flows. The pin clock is blocked at the clock block's first gate, both synchroniser flip-flops are set, the clock gate's latch is cleared, and the encoder's code and valid are cleared. The comparators sit in reset with clk low and clkb high. Nothing toggles, whether the pin clock runs or not.

When pd falls the ladder switch closes and the synchroniser clears on the second rising pin edge. The gated clock restarts on the third rising pin edge after release, whatever the clock did in power-down, and valid rises on the sixth gated edge (the eighth pin edge) with the code of the conversion taken on the fourth gated edge. The ladder's worst tap settles within 10 mV in 24 ns at ss_hot, well before that conversion.

## Performance

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_tt: wrong codes, 16-level staircase | 0 | 0 of 96 | tt | adc_function | met |
| function: wrong codes, 16-level staircase | 0 | 24 at ss_cold, 0 at tt, ss_hot and ff_hot | every corner | adc_function | pending |
| dnl: largest \|DNL\|, codes 1 to 14 | 0.5 LSB | 0.48 LSB | ss_cold, sample 2 (16 runs from 0.22) | adc_ramp, 4 mismatch samples | met |
| missing_codes | 0 | 1 (code 15) | ss_cold, sample 3 (0 in the other 15 runs) | adc_ramp, 4 mismatch samples | pending |
| offset_sigma, 0.75 to 1.45 V | 5 mV | 8.2 mV | ss_cold, 1.45 V (6.6 mV at best) | cmp_offset, 30 samples | pending |
| offset_sigma_stretch | 3 mV | 8.2 mV | ss_cold, 1.45 V | cmp_offset, 30 samples | stretch, missed |
| decision_delay, 5 mV at the 0.75 V tap | 2.5 ns | 2.36 ns | ss_hot (2.00 ns at ss_cold) | cmp_delay | met |
| kickback, peak on any tap | 12 mV | 2.9 mV | ff_hot (2.0 to 2.4 mV elsewhere) | adc_dynamic | met |
| power, full-scale 48.4 MHz tone | 2 mW | 1.41 mW, analog blocks only | tt | adc_dynamic | met (encoder share pending) |
| wakeup, vin 1.1 V | 100 ns | 75 ns | every corner | adc_wakeup | met |
| wakeup_span, vin 0.925 and 1.325 V | 100 ns | 75 ns | every corner | adc_wakeup | met |
| first_valid_code | 1 LSB | 0 LSB | every corner, vin 0.925, 1.1 and 1.325 V | adc_wakeup | met |
| pd_current, clock running | 10 µA | 3.9 µA, analog blocks only | ff_hot | adc_powerdown | met (encoder share pending) |
| model_agreement | 0.2 LSB | not built | tt | model_match | pending |
| sndr (stretch, model) | 24 dB | not built | tt | model_tone | pending |
| logic_failures, logic_unknowns | 0 | not built | | logic_sim | pending |
| logic_setup_slack, logic_hold_slack, logic_violations | 0 | not built | | logic_flow | pending |

The transistor-level converter also reads 23.7 dB SNDR (3.6 ENOB) from 64 coherent conversions of a full-scale 48.4 MHz tone at tt, and leaves 19 mV·ns of error on vin 1 to 2 ns after each clock edge (adc_dynamic, tt, figures sndr_db and vin_error_mv_ns, judged by no row).

Power is taken from vdd, vrefh and vrefl together with a full-scale 48.4 MHz tone. The encoder runs as RTL in these runs, so its share of power and power-down current is not yet included. Offset is the sigma of 30 fixed-seed mismatch samples of one slice, with the reference through an 800 Ω and 4 pF tap equivalent and vin loaded by fourteen more input gates.

## Area

The macro has not been drawn. The floorplan estimate is about 0.05 mm²: the slices in one column at a 20 µm pitch, the ladder beside them and about 34,000 µm² of MIM capacitance on the taps (67.5 pF in all).

One slice (gabrine_comparator with its gabrine_srlatch) is drawn in Magic by layout/gabrine_slice.tcl. Its devices come from the PDK's device generators in five rows: the input pair, the first stage's NMOS devices, its PMOS devices, then the second stage's PMOS and NMOS devices with the latch and the inverters beside them. The input pair is a common-centroid ABBA array of 6/0.5 µm fingers with a gate-tied dummy at each end, and the charge-compensation devices on vin sit outside the dummies, in the same order on both sides. The contact stripes of the devices are left in local interconnect, and wiring runs from a via at each stripe's end in metal1 to metal2 tracks in the channels between rows, and in metal3 spines between channels, and the nets of each differential pair (fn and fp, the pair drains, outp and outn, the latch nodes) are routed as mirror images about the pair's centre line.

| Drawn slice | Value |
|---|---|
| Width × height | 25.16 × 45.28 µm |
| Area (bounding box) | 1139.5 µm² |
| Extracted wiring capacitance, all nets (C only) | 189 fF |
| DRC (Magic full rules and the PDK's KLayout deck) | 0 errors |
| LVS (Magic extraction, Netgen) | match, the two end dummies dropped as shorted |
| Decision delay, 5 mV at the 0.75 V tap, extracted | 3.81 ns at ss_hot, 4.16 ns at ss_cold |
| Decision delay, same bench, schematic | 2.08 ns at ss_hot, 2.14 ns at ss_cold |

The figures come from `signoff run signoff/gabrine_slice.toml` (drc, lvs, pex and the decision_delay row) and from `signoff sim signoff/gabrine.toml cmp_delay --corner ss_hot` and `--corner ss_cold`, each with and without `--schematic`, on the cmp_delay bench with fourteen clocked neighbours. Every slice of that bench is the extracted one in the extracted runs. The extracted slice misses the 2.5 ns limit, which stands in signoff/pending. The plot is made by `$PYTHON_EXE doc/slice_plot.py` after `make layout`.

![The drawn slice, with the input pair in the bottom row and the second stage and latch in the top two rows](gabrine_slice.png)

## Plots

![DNL per code from the slow ramp, first mismatch sample at each corner](dnl.png)

![Code after power-down release at ss_hot for three DC inputs](wakeup.png)
