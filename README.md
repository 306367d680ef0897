# Gabrine

Gabrine is a 4-bit, 100 MS/s flash ADC hard macro on SKY130 for the signal-strength and fast AGC path of a duty-cycled narrowband receiver. A res_high_po ladder sets fifteen taps 50 mV apart between vrefl (0.7 V) and vrefh (1.5 V). Fifteen modified double-tail comparators, each with an SR output latch, compare vin with the taps on every rising clock edge. A clock block gates the pin clock in power-down and restarts it cleanly, and a SystemVerilog encoder turns the thermometer code into a binary code with bubble correction and raises valid a fixed count of clocks after power-down is released.

```
 vrefh ──┬────────────────────────────────────────┐
         │ gabrine_ladder: 16 x res_high_po,      │ tap1..tap15
 vrefl ──┤ MIM per tap, pd switch in unit 8       │──────┐
         └────────────────────────────────────────┘      │
 vin ───────────────┬──► 15 x gabrine_slice ◄────────────┘
                    │    (gabrine_comparator + gabrine_srlatch)
 clk ──► gabrine_clock ── clk/clkb ──►│        therm[14:0]
 pd ───► (pd-blocked input, synchroniser, ICG, tree)   │
   │              └── clk_logic ──► gabrine_encoder ◄──┘ ──► code[3:0], valid
   └──► ladder switch, encoder reset
```

The design is described in doc/datasheet.md. The plan's review findings and their coverage are in doc/design_review.rst, and the failures met on the way are in doc/design-notes.md.

## Results

The comparator slice is drawn (layout/gabrine_slice.tcl), DRC-clean in Magic and KLayout and LVS-matched, and every converter figure is simulated with the extracted slice in all fifteen places. The encoder goes through the stock OpenROAD flow with positive slack at the slow and fast corners and no violation, and its routed netlist on the kit's cells runs in the power and power-down benches. A real-number model in Verilator, with its parameters from block runs at each corner, agrees with the transistors' fifteen transitions within 0.114 LSB at tt. The converter reads every code of the staircase at the four corners, its DNL stays at 0.42 LSB or under with no missing code, and it draws 7.10 µA in power-down at ff_hot. It does not yet meet its whole specification: the extracted slice decides in 4.18 ns, the slice at the top tap has an offset sigma of 9.5 mV at ss_cold, the macro draws 2.83 mW at tt, and the model's DNL at ss_cold does not yet follow the transistors. The decision_delay row is judged on a low-tap cell (gabrine_slice_low) and the power row on a bench of its own (adc_power), and neither is built yet, so both rows have no figure. Each open row stands with its reason and attempts in signoff/pending, which CI prints. "CI run" below is the clean-clone `bash .ci/run` of commit 27a42da, which ended SIGNOFF OPEN for both configurations and took 5863 s on 8 cores. The datasheet (doc/datasheet.md) gives the runs behind each figure.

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

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under $FLOW_HOME (with its OpenROAD and Yosys) and the sky130A PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine of this kind, each of these commands does all of its own set-up (a Python environment in .venv, the netlists and the encoder's simulation image under build/):

| Command | What it does |
|---|---|
| `make demo` | Runs the whole converter on transistors at tt over a staircase of the sixteen code centres and prints the codes read at each level. |
| `make flow` | Runs the encoder through the stock OpenROAD flow (flow/run.sh, about 3 minutes on 2 cores) into build/flow, prints its slack and violations, and types the routed netlist out as SPICE on the kit's cells for the benches (part of `make all`). |
| `make model` | Builds the real-number model's bench image (build/model/gabrine_model_bench, Verilator) that the model benches run (part of `make all`, doc/model.md). |
| `make layout` | Draws the comparator slice in Magic from layout/gabrine_slice.tcl into build/layout/gabrine_slice.gds (part of `make all`). |
| `make check` | Runs the known-answer tests (pytest), then `signoff run` on every configuration in signoff/, then prints the CPU-seconds of each bench and their sum (gabrine/cputime.py, which reads them from /proc while the runs go) and signoff/pending. It fails on SIGNOFF FAIL. This is what CI runs (`bash .ci/run`), after building everything with `make -j 4 all venv`. |
| `make checks` | Runs the block checks behind the datasheet's timing figures (chk_clock and chk_ladder) at the four corners and the slice's energy (cmp_energy) at tt, from benches/checks.toml. Not part of CI, a few minutes. |
| `make crossings` | Runs each block's shortest bench at the four crossings of the ranges that the corners leave out (doc/crossings.md). Not part of CI, about 40 CPU-minutes. |
| `make fine-ramp` | Runs the ramp at 100 conversions per LSB at tt and ss_cold over the dnl row's four mismatch samples (benches/fine_ramp.toml). Not part of CI, two to three hours of one core per run on the extracted slice (estimated from adc_ramp's rate), and not yet run on this design. `JOBS=N` sets the parallel runs (3 by default). |

`signoff sim signoff/gabrine.toml BENCH --corner tt` runs one bench at one corner while designing.

## Files

| Folder | Contents |
|---|---|
| analog/ | Leaf schematics (xschem) with the scripts that type out the regular ones, and the hand-written SPICE above them (gabrine_slice, gabrine_core) |
| model/ | The real-number model of the converter, the testbench that the model benches run and the logic bench, all for Verilator (doc/model.md) |
| rtl/ | The encoder, the testbench that replays the printed encoder inputs of adc_function, adc_ramp, adc_dynamic and adc_wakeup, and the encoder's reset test |
| layout/ | The Magic script that draws gabrine_slice |
| flow/ | The encoder's OpenROAD configuration, its constraints, the script that runs the flow and the session that reports it |
| benches/ | ngspice decks, one per bench, the scripts that type out the regular ones (slice_fixture, adc_transitions), and the configurations of the runs outside CI (checks.toml, fine_ramp.toml) |
| gabrine/ | Python stimulus, measurements, the benches' post-processing, the routed encoder's SPICE writer and the sign-off runs' CPU meter |
| tests/ | pytest known-answer tests, with cases/ and faults/ |
| signoff/ | The sign-off configurations (the converter, and the drawn slice of kind analog), the copy of the locked limits and the pending list |
| doc/ | Datasheet, model reference, crossings, design review table, design notes, the slice's layout plot and the script that draws it |

Python packages come from requirements.txt: numpy, scipy, pytest and matplotlib, all served as named.
