# Gabrine datasheet

Gabrine is a 4-bit flash ADC that converts 0.7 to 1.5 V at 100 MS/s on SKY130. It is meant for the signal-strength and AGC path of a duty-cycled receiver, where a valid code must be available within ten clock cycles of wake-up. The comparator slice is drawn and extracted, and every converter figure below is simulated with the extracted slice in all fifteen places. The ladder and the clock block are simulated from their schematics with estimated wire loads. The encoder runs as RTL, except in the power and power-down benches, where its routed netlist runs on the kit's cell transistors. A real-number model of the whole converter in Verilator, with parameters taken from block simulations at each corner, carries the records that are too long for transistors. The macro as a whole has not been drawn, so its area is an estimate.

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

Every slice reads vin at its own aperture time, which follows the precharge release and so the tap. The model's aperture search puts it 1.28 to 1.47 ns after the pin edge at tt, a spread of about 190 ps against the 10 ps that the plan allowed, which is up to 24 mV at the slope of a full-scale tone near Nyquist (Real-number model reference, Block runs, and design notes, Real-number model).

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

While pd is high the ladder switch in series with unit 8 is open, so taps 1 to 7 rest at vrefl and taps 8 to 15 at vrefh and no reference current flows. The pin clock is blocked at the clock block's first gate, both synchroniser flip-flops are set, the clock gate's latch is cleared, and the encoder's code and valid are cleared. The comparators sit in reset with clk low and clkb high, so fn and fp are precharged to vdd and both comparator outputs are low, and each SR latch holds its last decision. Nothing toggles, whether the pin clock runs or not.

What is left is leakage. At ff_hot with the pin clock running it splits as below (the deck of `signoff sim signoff/gabrine.toml adc_powerdown --corner ff_hot`, copied with each block on a supply of its own and run by hand):

| Block | Current at ff_hot |
|---|---|
| Fifteen slices | 6.84 µA, about 456 nA each |
| Ladder switch driver (vdd) | 0.15 µA |
| Clock block | 0.03 µA |
| Routed encoder | 0.03 µA |
| vrefh and vrefl, through the open ladder | 0.03 µA each |
| Total (pd_current) | 7.10 µA |

In each slice the current flows through PMOS devices that are off with the whole supply across them: the inverters of fn and fp, the buffer of outp (about 95 nA each at L = 0.15 µm), the pull-up of the release chain (136 nA) and the second-stage tail (30 nA). The latch's NAND pull-ups are 0.18 µm long and leak about 2 nA each. At the other corners the converter draws 44 nA at tt, 90 nA at ss_hot and 14 nA at ss_cold (adc_powerdown, CI run).

When pd falls the ladder switch closes and the synchroniser clears on the second rising pin edge. The gated clock restarts on the third rising pin edge after release, whatever the clock did in power-down, and valid rises on the sixth gated edge (the eighth pin edge) with the code of the conversion taken on the fourth gated edge. A release just before a rising pin edge may not be seen on that edge, and the restart, valid and the first valid code then come one pin edge later. The ladder's worst tap settles within 10 mV in 24 ns at ss_hot, well before that conversion. The first valid code comes 75 ns after release at every corner and DC input, and it is the settled code.

## Power

Power is taken from vdd, vrefh and vrefl together with a full-scale 48.4 MHz tone at 100 MS/s. At tt the macro draws 2.83 mW, 2.56 mW from vdd and 0.27 mW from the reference pins, with the routed encoder on the kit's cells (adc_dynamic, CI run).

| Block at tt | Power | Run |
|---|---|---|
| Ladder, from vrefh and vrefl | 0.27 mW | adc_dynamic, CI run |
| Encoder, routed | about 0.28 mW | adc_dynamic at tt with and without the routed encoder (sim) |
| Clock block, of which 0.29 mW in its own drivers and wires | 0.60 mW | chk_clock, tt (`make checks`) |
| Fifteen slices, the rest | about 1.7 mW | by difference |

One extracted slice draws 1417 fJ a conversion with its clock pins, 136 fJ of it through the pins (cmp_energy, tt, vin ±25 mV about the 1.1 V tap, `signoff sim benches/checks.toml cmp_energy --corner tt`, run before the latch's pull-ups were lengthened), against 851 fJ on the schematic before the compensation was resized. The row's limit of 2 mW is missed and stands in signoff/pending.

## Encoder

The encoder (rtl/gabrine_encoder.sv) goes through the kit's stock OpenROAD flow on sky130hd by flow/run.sh, which reads flow/config.mk and the constraints in flow/gabrine_encoder.sdc and writes its work under the folder that it is given (build/flow from `make flow`, part of `make all`, or the bench's run folder). The flow repairs and times the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners together, with a 5% early and late derate, 0.1 ns of clock uncertainty and 0.1 ns of setup and hold margin. The run then reads the routed database again with the extracted parasitics, prints the worst slack of both corners and the routing DRC and antenna violations, and writes the routed netlist with every placed cell. `make flow` types that netlist out as a SPICE subcircuit on the kit's cells (gabrine/cellnetlist.py), which adc_dynamic and adc_powerdown instantiate.

| Constraint | Value |
|---|---|
| clk_logic (port clk) | 100 MHz |
| therm[14:0] | settled 4.2 ns after the rising edge at most (the drawn slice at 5 mV and ss_cold), taken on the falling edge, driven like inv_1 |
| code[3:0], valid | 5 ns after the rising edge at most, 10 fF |
| pd | asynchronous, 5 ns to every reset pin, no removal check |

| Routed encoder | Value |
|---|---|
| Worst setup slack | 0.469 ns (logic_flow, CI run) |
| Worst hold slack | 0.195 ns (logic_flow, CI run) |
| Routing DRC and antenna violations | 0 |
| Cells | 38 flip-flops, 80 other logic cells (21 of them the flow's port delay buffers), 50 taps, 351 fillers, no decaps |
| Die, core | 67.8 × 67.8 µm (4594 µm²), core 3971 µm², cells 1851 µm² (47% after repair) |
| Run time | 159 s on 2 cores (flow and report, `make -j 4 flow`) |

The slack and violations come from the logic_flow bench in the CI run, the cells, die and run time from `make flow`, which runs the same script. The slow path is the ones count, nine full-adder stages from the rising-edge copy of the thermometer code to the code register.

The logic bench (logic_sim) runs the encoder RTL inside the real-number model in Verilator, with four parameter sets of its own in which the slices decide within 0.7 ns and draw no charge from vin. The first has every transition on its tap. The second moves slices 1, 4, 10 and 15 past a neighbour, which gives single bubbles at both ends of the majority filter and inside it, and the third moves slices 2 and 3, 6 and 7, and 13 and 14, which gives double bubbles. The fourth adds a fixed-seed draw of 30 mV offsets. In each set vin steps every cycle through a level between each pair of neighbouring transitions and one beyond each end, while pd rises in the middle of a conversion and just after capture, pulses for 1 ns and 0.5 ns, and the pin clock stops low and high, inside power-down and while converting. Code and valid are compared 2 ns into every pin-clock period with a reference that the bench computes from the rules above (restart on the third pin edge after release, majority filter and ones count, two cycles of latency, valid on the sixth gated edge), and an output that moves away from a rising pin edge or the rise of pd is a failure too. The reset test runs the encoder alone in Icarus from an unknown state, asserts pd with the clock and data unknown, and reads code and valid twice a cycle through power-down and 24 cycles after release.

## Results

Every row of the specification, with its figure at the worst corner and sample. "CI run" is the clean-clone `bash .ci/run` of commit 27a42da (`signoff run` on both configurations, every row at every corner and sample that it asks for, 5863 s, the spec check of signoff/gabrine.toml 5252 s on 8 cores). A slice row gives the extracted figure beside the schematic one. The source column says whether a figure comes from the transistors with the extracted slice (extracted), from the schematic alone, or from the real-number model.

| Row | Limit | Figure | Worst at | Spread | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| function_tt, function: wrong codes, 16-level staircase after power-down release | 0 | 0 of 96 | every corner | none | extracted | adc_function, CI run | met |
| dnl: largest \|DNL\|, codes 1 to 14, bound | 0.5 LSB | 0.42 LSB (histogram 0.34, ±0.08 LSB) | ff_hot, sample 3 | 0.24 to 0.42 LSB over 16 runs | extracted | adc_ramp, 4 mismatch samples a corner, CI run | met |
| missing_codes | 0 | 0 | every corner | none | extracted | adc_ramp, CI run | met |
| offset_sigma, 0.75 to 1.45 V | 5 mV | 9.50 mV extracted, 4.45 mV schematic | ss_cold, 1.45 V, 30 samples | 2.8 to 4.2 mV at the other eleven points | extracted and schematic | cmp_offset, CI run; schematic: sim at ss_cold | pending |
| offset_sigma_stretch (stretch) | 3 mV | 9.50 mV | ss_cold, 1.45 V | as above | extracted | cmp_offset, CI run | missed, gates nothing |
| decision_delay, 5 mV at the 0.75 V tap, judged on the low-tap cell gabrine_slice_low | 2.5 ns | none, because gabrine_slice_low is not built; on gabrine_slice 4.18 ns extracted, 2.19 ns schematic | ss_cold (3.81 ns extracted at ss_hot) | no mismatch | extracted and schematic | cmp_delay, CI run (both configurations); schematic: sim | pending |
| kickback, peak on any tap | 12 mV | 4.89 mV | ss_cold | 4.06 to 4.89 mV over the corners | extracted | adc_dynamic, CI run | met |
| power, full-scale 48.4 MHz tone, judged on bench adc_power | 2 mW | none, because adc_power is not built; 2.83 mW with the routed encoder in adc_dynamic | tt | 2.26 mW at ss_cold to 3.73 mW at ff_hot (no row) | extracted | adc_dynamic, CI run | pending |
| wakeup, wakeup_span, first_valid_code | 100 ns, 1 LSB | 75 ns, 0 LSB | every corner, vin 0.925, 1.1 and 1.325 V | none | extracted | adc_wakeup, CI run | met |
| pd_current, clock running | 10 µA | 7.10 µA with the routed encoder | ff_hot | 14 to 90 nA at the other corners | extracted | adc_powerdown, CI run | met |
| transitions (project row), taps 1, 2, 8, 14 and 15 | 10 mV | 7.76 mV | ff_hot | 6.16 to 7.76 mV over the corners | extracted | adc_transitions, CI run | met |
| model_agreement | 0.2 LSB | 0.114 LSB, tap 10 | tt | no mismatch | model against extracted | model_match, CI run | met |
| sndr (stretch) | 24 dB | 23.70 dB | tt, sample 4 | 23.70 to 24.11 dB over 4 samples | model | model_tone, CI run | missed, gates nothing |
| model_dnl (project row) | 0.5 LSB | 0.55 LSB | ss_cold, sample 3 | 0.16 to 0.55 LSB at ss_cold, 0.17 to 0.29 LSB at tt | model | model_linearity, 4 mismatch samples, CI run | pending |
| model_dnl_nominal (project row) | 0.5 LSB | 0.044 LSB | tt | no mismatch | model | model_linearity, CI run | met |
| model_missing_codes (project row) | 0 | 0 | tt and ss_cold | none | model | model_linearity, CI run | met |
| logic_failures, logic_unknowns | 0 | 0 mismatches in 998 checks, 0 unknown outputs | no corner | none | RTL in the model, RTL | logic_sim, CI run | met |
| logic_setup_slack, logic_hold_slack | 0 ns | 0.469 ns setup, 0.195 ns hold | slow and fast Liberty | none | routed encoder | logic_flow, CI run | met |
| logic_violations | 0 | 0 | routed database | none | routed encoder | logic_flow, CI run | met |

Offset is the sigma over 30 fixed-seed mismatch samples of one slice among fourteen clocked neighbour slices at their own taps, each tap through its ladder Thevenin resistance and capacitor, found by a successive approximation to 4 mV after one cycle at the tap. Its sigma and mean (mV) over the twelve points of the row, extracted, from the CI run:

| Corner | 0.75 V | 1.1 V | 1.45 V |
|---|---|---|---|
| tt | 2.84 (−0.7) | 3.10 (−8.1) | 3.71 (+5.9) |
| ss_hot | 2.84 (−0.7) | 3.04 (−5.2) | 4.16 (+5.1) |
| ss_cold | 3.22 (+1.2) | 3.22 (−1.2) | 9.50 (+3.9) |
| ff_hot | 2.81 (−0.8) | 3.21 (+2.4) | 3.21 (+6.4) |

At ss_cold the slice at the top tap keeps a memory of its earlier decisions, so its figure depends on the order of the search's trials (design notes, Benches). On the schematic the slice reads 3.89, 4.29 and 4.45 mV at ss_cold and 0.75, 1.1 and 1.45 V, with means of −1.5, −2.9 and +12.9 mV (`signoff sim signoff/gabrine.toml cmp_offset --corner ss_cold --at vcm=0.75,1.1,1.45 --samples 30 --schematic`). The other corners were not run on the schematic with this comparator.

The transitions of the whole core at taps 1, 2, 8, 14 and 15 lie within 7.0, 6.2, 7.6 and 7.8 mV of their taps at tt, ss_hot, ss_cold and ff_hot (adc_transitions, CI run, no mismatch), and model_match's search over all fifteen taps at tt puts them between −7.0 mV (tap 8) and +7.0 mV (tap 15) from their taps. The mean offsets above follow the same pattern, with tap 8 low at tt and the top tap high.

The converter on transistors reads 24.4 dB at tt, 20.7 dB at ss_cold, 22.8 dB at ss_hot and 24.4 dB at ff_hot, with the routed encoder's own pins in agreement with the RTL replay in every conversion (routed_disagreements 0) from 64 coherent conversions of a full-scale 48.4 MHz tone (adc_dynamic, CI run, figure sndr_db, judged by no row). The model reads 23.70 to 24.11 dB over the four mismatch samples from 1024 conversions of a 49.9 MHz tone at tt, where the slices' aperture skew costs most of the shortfall from the ideal 25.8 dB.

The model's fifteen transitions lie within 0.114 LSB (5.7 mV) of the whole core's at tt (model_match), and its ramp at 200 conversions per LSB, the full linearity that is too long for transistors in CI, reads 0.17 to 0.29 LSB at tt and 0.16 to 0.55 LSB at ss_cold over the four mismatch samples, with no missing code, and 0.044 LSB at tt without mismatch (model_linearity, CI run). At ss_cold the model's offsets come from a search that starts at the tap while the slices keep decision history there, so its DNL there is not yet a reliable stand-in for the transistors' and the row stands in signoff/pending.

No block contains a feedback amplifier or a self-biased circuit (the ladder is driven from the reference pins and the clock block is static logic), so no stability or start-up row applies.

The planted faults are each caught in the CI run: a ladder switch of the wrong polarity fails pd_current, ladder unit 12 drawn from the 2.85 µm resistor fails model_dnl_nominal (0.88 LSB on the model, `signoff sim` on a patched copy, tt), the cross-coupled control pair wired as diodes in the layout fails LVS, and a wake count compared with N_WAKE instead of N_WAKE − 1 fails logic_failures.

## Area

The macro has not been drawn. The floorplan estimate is about 0.055 mm²: the slices in one column at a 46 µm pitch (the drawn slice is 24.4 × 45.8 µm, about 690 × 25 µm for fifteen), the ladder beside them and about 34,000 µm² of MIM capacitance over both (67.5 pF in all), and the routed encoder of 67.8 × 67.8 µm (4594 µm²).

One slice (gabrine_comparator with its gabrine_srlatch) is drawn in Magic by layout/gabrine_slice.tcl. Its devices come from the PDK's device generators in five rows: the input pair, the first stage's NMOS devices, its PMOS devices, then the second stage's PMOS and NMOS devices with the latch and the inverters beside them. The input pair is a common-centroid ABBA array of 6/0.5 µm fingers with a gate-tied dummy at each end. The charge-compensation devices on vin sit outside the dummies, each a single finger, those on clkd and fnb at one end and those on pbuf and clk at the other. The contact stripes of the devices are left in local interconnect, and wiring runs from a via at each stripe's end in metal1 to metal2 tracks in the channels between rows, and in metal3 spines between channels, and the nets of each differential pair (fn and fp, the pair drains, outp and outn, the latch nodes) are routed as mirror images about the pair's centre line.

| Drawn slice | Value |
|---|---|
| Width × height | 24.49 × 46.18 µm |
| Area (bounding box) | 1130.9 µm² |
| Transistors in the extracted netlist | 64 |
| DRC (Magic full rules and the PDK's KLayout deck) | 0 errors |
| LVS (Magic extraction, Netgen) | match, the two end dummies dropped as shorted |
| Decision delay, 5 mV at the 0.75 V tap, extracted | 3.81 ns at ss_hot, 4.18 ns at ss_cold |
| Decision delay, same bench, schematic | 2.17 ns at ss_hot, 2.19 ns at ss_cold |

The extracted figures come from `signoff run signoff/gabrine_slice.toml` (drc, lvs, pex and the decision_delay row) in the CI run, and the schematic ones from `signoff sim signoff/gabrine.toml cmp_delay --corner ss_hot,ss_cold --schematic`, on the cmp_delay bench with fourteen clocked neighbours. The plot is made by `$PYTHON_EXE doc/slice_plot.py` after `make layout`.

![The drawn slice, with the input pair in the bottom row and the second stage and latch in the top two rows](gabrine_slice.png)

## Plots

The plots are made by `python3 -m gabrine.plots build/signoff/gabrine/spec doc` from the CI run's folders. The model's records are made again from the parameter files that its benches left there.

![DNL per code, first mismatch sample, from the transistor ramp at each corner and from the model at tt and ss_cold](dnl.png)

![Offset of the slice at each corner and tap over 30 mismatch samples, extracted](offsets.png)

![Decision time of slice 1 against overdrive from the model's slice deck, with the fitted regeneration law](delay.png)

![Spectrum of the model's output for a full-scale tone near Nyquist at tt](spectrum.png)

![Code after power-down release at ss_hot for three DC inputs](wakeup.png)
