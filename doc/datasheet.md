# Gabrine datasheet

Gabrine is a 4-bit flash ADC that converts 0.7 to 1.5 V at 100 MS/s on SKY130. It is meant for the signal-strength and AGC path of a duty-cycled receiver, where a valid code must be available within ten clock cycles of wake-up. The comparator slice is drawn and extracted, and every converter figure below is simulated with the extracted slice in all fifteen places. The ladder and the clock block are simulated from their schematics with estimated wire loads. The encoder runs as RTL, except in the power and power-down benches, where its routed netlist runs on the kit's cell transistors. The macro as a whole has not been drawn, so its area is an estimate.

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

Each comparator samples vin on the rising edge of its clock leaf, which follows the pin clock by 0.28 to 0.47 ns over the corners. Its input pair (nfet_01v8_lvt, 12/0.5 µm in two fingers) integrates onto fn and fp once the precharge is released by a delay chain in the slice. The release comes earlier at the low taps, where the pair is slowest, through a boost gated by the slice's own tap. Charge-compensation devices on vin return most of the charge that the pair draws. Two are clocked (2/0.5 µm on the clock leaf, 1/0.5 µm on the delayed clock), and two of 2/0.5 µm are fired by the slice's own decision, one from the inverse of fn and one from a buffered outp. A tail cut driven by the decision stops the first stage until reset. The decision is held by the SR latch through the reset phase. The encoder registers the thermometer code on the falling edge, copies it on the next rising edge, removes single bubbles with a three-input majority filter and counts the ones. The code appears two clock cycles after the sampling edge.

| Timing | Value |
|---|---|
| Latency, sampling edge to code | 2 cycles |
| Pin clock to comparator clock, sampling edge | 0.28 to 0.47 ns |
| clk to clkb, sampling edge | 5 ps, 14 ps at ff_hot |
| Slice-to-slice clock skew | 0 ps in the schematic (one trunk net) |
| Comparator clock edges, 10 to 90% | clk rise 79 to 121 ps, clkb fall 69 to 99 ps |

Only the sampling edge of the comparator clocks is sharp. The reset edges (clk falling, clkb rising) take 240 to 390 ps and arrive 0.88 to 1.40 ns after the falling pin edge, which leaves more than 3.5 ns of reset.

The block figures come from the checking benches below, which are not part of CI. The converter rows that cover the same behaviour (decision_delay, wakeup, first_valid_code) are run in CI. No committed bench measures the precharge release yet, so no figure is given for it.

### Block checks

Each figure was run by `make checks` (`signoff sim benches/checks.toml chk_clock chk_ladder --corner tt,ss_hot,ss_cold,ff_hot`) on the schematic without mismatch. chk_clock loads every clk leaf with 40 fF and every clkb leaf with 20 fF of slice pin and 3 fF of wire, and clk_logic with 83 fF. chk_ladder loads every tap with 23 fF and holds pd high for 300 ns.

| Figure | Bench | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Pin clock to clk leaf, sampling edge (leaf_delay_ns) | chk_clock | 0.33 ns | 0.47 ns | 0.47 ns | 0.28 ns |
| Pin clock to clk leaf, reset edge (reset_delay_ns) | chk_clock | 0.92 ns | 1.26 ns | 1.40 ns | 0.88 ns |
| clk rising to clkb falling (clkb_skew_ps) | chk_clock | 5.0 ps | 4.8 ps | 4.9 ps | 13.5 ps |
| Slice 1 to slice 15 (slice_skew_ps) | chk_clock | 0 ps | 0 ps | 0 ps | 0 ps |
| clk rise, 10 to 90% (trise) | chk_clock | 88 ps | 116 ps | 121 ps | 79 ps |
| clkb fall (tfall_b) | chk_clock | 74 ps | 99 ps | 92 ps | 69 ps |
| clk fall (tfall) | chk_clock | 240 ps | 322 ps | 299 ps | 250 ps |
| clkb rise (trise_b) | chk_clock | 273 ps | 372 ps | 394 ps | 240 ps |
| Clock block power, running (block_power_mw) | chk_clock | 0.60 mW | 0.49 mW | 0.47 mW | 0.78 mW |
| of which drivers and wires, pins subtracted (tree_power_mw) | chk_clock | 0.29 mW | 0.23 mW | 0.22 mW | 0.40 mW |
| Clock block current in power-down, pin clock running (leakage_na) | chk_clock | 4.8 nA | 4.2 nA | 3.5 nA | 18.9 nA |
| Ladder switch on-resistance (switch_ohm) | chk_ladder | 7.7 Ω | 11.7 Ω | 8.1 Ω | 7.7 Ω |
| Ladder current (ladder_ua) | chk_ladder | 342 µA | 297 µA | 309 µA | 388 µA |
| Worst tap within 10 mV after pd release (settle_ns) | chk_ladder | 19.8 ns | 24.1 ns | 23.6 ns | 16.6 ns |

## Power-down and wake-up

While pd is high the ladder switch in series with unit 8 is open, so taps 1 to 7 rest at vrefl and taps 8 to 15 at vrefh and no reference current flows. The pin clock is blocked at the clock block's first gate, both synchroniser flip-flops are set, the clock gate's latch is cleared, and the encoder's code and valid are cleared. The comparators sit in reset with clk low and clkb high. Nothing toggles, whether the pin clock runs or not.

When pd falls the ladder switch closes and the synchroniser clears on the second rising pin edge. The gated clock restarts on the third rising pin edge after release, whatever the clock did in power-down, and valid rises on the sixth gated edge (the eighth pin edge) with the code of the conversion taken on the fourth gated edge. The ladder's worst tap settles within 10 mV in 24 ns at ss_hot, well before that conversion.

## Performance

The figures below are for the revised comparator with the drawn slice extracted in every place, the ladder and clock block as schematics and the encoder as RTL, or as its routed netlist on the kit's cells in adc_dynamic and adc_powerdown. "CI run" is the clean-clone `bash .ci/run` of commit af88b40 (`signoff run signoff/gabrine.toml`, every row at every corner and sample it asks for, 4749 s on 8 cores), and "sim" is `signoff sim signoff/gabrine.toml BENCH --corner CORNER`. adc_transitions (which no longer uses klu), adc_dynamic and adc_powerdown (which now hold the routed encoder) changed after that run, and their figures come from sims.

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_tt: wrong codes, 16-level staircase | 0 | 0 of 96 | tt | adc_function, CI run | met |
| function | 0 | 0 of 96 | every corner | adc_function, CI run | met |
| dnl: largest \|DNL\|, codes 1 to 14, bound | 0.5 LSB | 0.35 LSB (histogram 0.27, ±0.08 LSB) | ss_cold, sample 4 (16 runs from 0.19) | adc_ramp, 4 mismatch samples, CI run | met |
| missing_codes | 0 | 0 | every corner, 4 mismatch samples | adc_ramp, CI run | met |
| offset_sigma, 0.75 to 1.45 V | 5 mV | 8.47 mV extracted (2.4 to 3.5 mV at the other eleven points) | ss_cold, 1.45 V, 30 samples | cmp_offset, CI run | pending |
| offset_sigma_stretch (stretch) | 3 mV | 8.47 mV, and 3.28, 3.54 and 2.92 mV at 1.45 V at tt, ss_hot and ff_hot | as above | cmp_offset, CI run | missed, gates nothing |
| decision_delay, 5 mV at the 0.75 V tap | 2.5 ns | 4.02 ns extracted (3.70 ns at ss_hot) | ss_cold | cmp_delay, CI run | pending |
| kickback, peak on any tap | 12 mV | 4.91 mV | ss_cold (4.06 to 4.91 mV) | adc_dynamic, CI run | met |
| power, full-scale 48.4 MHz tone | 2 mW | 2.79 mW with the routed encoder (2.52 mW without it) | tt | adc_dynamic, sim at tt | pending |
| wakeup, wakeup_span, first_valid_code | 100 ns, 1 LSB | 75 ns, 0 LSB | every corner, vin 0.925, 1.1 and 1.325 V | adc_wakeup, CI run | met |
| pd_current, clock running | 10 µA | 9.92 µA with the routed encoder (9.86 µA without it) | ff_hot | adc_powerdown, sim at ff_hot | met |
| transitions (project row) | 10 mV | 7.77 mV | ff_hot (4.35 to 7.77 mV) | adc_transitions without klu, sim at the four corners after the CI run (5.68 to 7.77 mV with klu in the CI run) | met |
| model_agreement | 0.2 LSB | not built | tt | model_match | pending |
| sndr (stretch, model) | 24 dB | not built | tt | model_tone | pending |
| logic_failures, logic_unknowns | 0 | 0 mismatches in 998 checks, 0 unknown in 57 reads | four parameter sets, no corner | logic_sim, sim | met |
| logic_setup_slack, logic_hold_slack, logic_violations | 0 ns, 0 ns, 0 | 0.487 ns, 0.197 ns, 0 | slow and fast Liberty | logic_flow (flow/run.sh) | met |

Offset is the sigma over 30 fixed-seed mismatch samples of one slice among fourteen clocked neighbour slices at their own taps, each tap through its ladder Thevenin resistance and capacitor, found by a successive approximation to 4 mV after one cycle at the tap. Its sigma and mean (mV) over the twelve points of the row, from the CI run:

| Corner | 0.75 V | 1.1 V | 1.45 V |
|---|---|---|---|
| tt | 2.38 (+0.8) | 2.56 (−7.1) | 3.28 (+7.9) |
| ss_hot | 2.61 (+0.8) | 2.49 (−3.6) | 3.54 (+6.4) |
| ss_cold | 2.96 (+3.1) | 2.73 (+0.1) | 8.47 (+6.7) |
| ff_hot | 2.64 (+0.7) | 2.70 (+3.6) | 2.92 (+8.0) |

At ss_cold the slice at the top tap keeps a memory of its earlier decisions, so its figure depends on the order of the search's trials (design notes, Benches). On the schematic the same point read 3.45 mV over 20 samples before the compensation was resized (sim, `--schematic`).

The transitions of the whole core at taps 1, 2, 8, 14 and 15 lie within 1.6, 4.4, 7.0, 4.8 and 7.8 mV of their taps over the four corners (`signoff sim signoff/gabrine.toml adc_transitions --corner tt,ss_hot,ss_cold,ff_hot`, without klu, no mismatch). The mean offsets above follow the same pattern, with tap 8 low at tt and the top tap high. The ramp's INL is at most 0.36 LSB (tt, sample 1).

The converter reads 24.4 dB SNDR from 64 coherent conversions of a full-scale 48.4 MHz tone at tt (20.2 dB at ss_cold, 22.8 dB at ss_hot, 24.4 dB at ff_hot), and leaves 3.7 mV·ns of error on vin 1 to 2 ns after each clock edge at tt (adc_dynamic, CI run, figures sndr_db and vin_error_mv_ns, judged by no row).

Power is taken from vdd, vrefh and vrefl together with a full-scale 48.4 MHz tone. At tt the converter draws 2.79 mW with the routed encoder, 2.52 mW from vdd and 0.27 mW in the ladder. The encoder's share is 0.28 mW (2.52 mW without it, same bench and corner), of which 0.13 mW is its clock tree and flip-flops with the thermometer lines still. The other corners (2.01 mW at ss_cold, 2.11 mW at ss_hot and 3.33 mW at ff_hot) are from the CI run without the encoder. One extracted slice draws 1417 fJ a conversion with its clock pins, 136 fJ of it through the pins (cmp_energy, tt, vin ±25 mV about the 1.1 V tap, `signoff sim benches/checks.toml cmp_energy --corner tt`), against 851 fJ on the schematic before the compensation was resized, and the clock block 0.60 mW, of which 0.29 mW goes into its own drivers and wires (chk_clock, tt, make checks).

The power-down current reaches 9.92 µA at ff_hot with the routed encoder, close to its 10 µA limit (adc_powerdown, `signoff sim signoff/gabrine.toml adc_powerdown --corner ff_hot`, pin clock running), and 9.86 µA with the RTL. The encoder itself leaks 24.6 nA there (design notes, Encoder). With the encoder the other corners draw 57 nA at tt, 114 nA at ss_hot and 14 nA at ss_cold (sim at the three corners), against 15 to 93 nA without it (CI run). The first cut drew 3.9 µA there. How the present figure splits between the slices, the ladder and the clock block was not measured (the clock block leaks 18.9 nA at ff_hot, chk_clock).

## Encoder

The encoder (rtl/gabrine_encoder.sv) goes through the kit's stock OpenROAD flow on sky130hd by flow/run.sh, which reads flow/config.mk and the constraints in flow/gabrine_encoder.sdc and writes its work under the folder that it is given (build/flow from `make flow`, part of `make all`, or the bench's run folder). The flow repairs and times the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners together, with a 5% early and late derate, 0.1 ns of clock uncertainty and 0.1 ns of setup and hold margin. The run then reads the routed database again with the extracted parasitics, prints the worst slack of both corners and the routing DRC and antenna violations, and writes the routed netlist with every placed cell. `make flow` types that netlist out as a SPICE subcircuit on the kit's cells (gabrine/cellnetlist.py), which adc_dynamic and adc_powerdown instantiate.

| Constraint | Value |
|---|---|
| clk_logic (port clk) | 100 MHz |
| therm[14:0] | settled 2.5 ns after the rising edge at most, taken on the falling edge, driven like inv_1 |
| code[3:0], valid | 5 ns after the rising edge at most, 10 fF |
| pd | asynchronous, 5 ns to every reset pin, no removal check |

| Routed encoder | Value |
|---|---|
| Worst setup slack | 0.487 ns (slow), 2.401 ns (fast) |
| Worst hold slack | 0.197 ns (fast), 0.850 ns (slow) |
| Routing DRC and antenna violations | 0 |
| Cells | 38 flip-flops, 76 other logic cells, 50 taps, 355 fillers, no decaps |
| Die, core | 67.8 × 67.8 µm, 63.5 × 62.6 µm, cells 1809 µm² (46% after repair) |
| Run time | 183 s on 2 cores (flow and report) |

The figures come from `make flow`, the same script that the logic_flow bench runs. The slow path is the ones count, nine full-adder stages from the rising-edge copy of the thermometer code to the code register.

The logic bench (logic_sim) runs the encoder RTL inside the real-number model in Verilator, with four parameter sets of its own in which the slices decide within 0.7 ns and draw no charge from vin. The first has every transition on its tap. The second moves slices 1, 4, 10 and 15 past a neighbour, which gives single bubbles at both ends of the majority filter and inside it, and the third moves slices 2 and 3, 6 and 7, and 13 and 14, which gives double bubbles. The fourth adds a fixed-seed draw of 30 mV offsets. In each set vin steps every cycle through a level between each pair of neighbouring transitions and one beyond each end, while pd rises in the middle of a conversion and just after capture, pulses for 1 ns and 0.5 ns, and the pin clock stops low and high, inside power-down and while converting. Code and valid are compared 2 ns into every pin-clock period with a reference that the bench computes from the rules above (restart on the third pin edge after release, majority filter and ones count, two cycles of latency, valid on the sixth gated edge), and an output that moves away from a rising pin edge or the rise of pd is a failure too. The reset test runs the encoder alone in Icarus from an unknown state, asserts pd with the clock and data unknown, and reads code and valid twice a cycle through power-down and 24 cycles after release.

## Area

The macro has not been drawn. The floorplan estimate is about 0.05 mm²: the slices in one column at a 20 µm pitch, the ladder beside them and about 34,000 µm² of MIM capacitance on the taps (67.5 pF in all).

One slice (gabrine_comparator with its gabrine_srlatch) is drawn in Magic by layout/gabrine_slice.tcl. Its devices come from the PDK's device generators in five rows: the input pair, the first stage's NMOS devices, its PMOS devices, then the second stage's PMOS and NMOS devices with the latch and the inverters beside them. The input pair is a common-centroid ABBA array of 6/0.5 µm fingers with a gate-tied dummy at each end. The charge-compensation devices on vin sit outside the dummies, each a single finger, those on clkd and fnb at one end and those on pbuf and clk at the other. The contact stripes of the devices are left in local interconnect, and wiring runs from a via at each stripe's end in metal1 to metal2 tracks in the channels between rows, and in metal3 spines between channels, and the nets of each differential pair (fn and fp, the pair drains, outp and outn, the latch nodes) are routed as mirror images about the pair's centre line.

| Drawn slice | Value |
|---|---|
| Width × height | 24.37 × 45.78 µm |
| Area (bounding box) | 1115.7 µm² |
| Transistors in the extracted netlist | 64 |
| Extracted wiring capacitance, all nets (C only) | 176 fF |
| DRC (Magic full rules and the PDK's KLayout deck) | 0 errors |
| LVS (Magic extraction, Netgen) | match, the two end dummies dropped as shorted |
| Decision delay, 5 mV at the 0.75 V tap, extracted | 3.70 ns at ss_hot, 4.02 ns at ss_cold |
| Decision delay, same bench, schematic | 2.08 ns at ss_hot, 2.14 ns at ss_cold, before the compensation was resized |

The extracted figures come from `signoff run signoff/gabrine_slice.toml` (drc, lvs, pex and the decision_delay row) in the CI run of af88b40, and the schematic ones from `signoff sim signoff/gabrine.toml cmp_delay --corner ss_hot` and `--corner ss_cold` with `--schematic`, on the cmp_delay bench with fourteen clocked neighbours. Every slice of that bench is the extracted one in the extracted runs. The extracted slice misses the 2.5 ns limit, which stands in signoff/pending. The plot is made by `$PYTHON_EXE doc/slice_plot.py` after `make layout`.

![The drawn slice, with the input pair in the bottom row and the second stage and latch in the top two rows](gabrine_slice.png)

## Plots

![DNL per code from the slow ramp, first mismatch sample at each corner](dnl.png)

![Code after power-down release at ss_hot for three DC inputs](wakeup.png)
