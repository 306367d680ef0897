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

Every figure below comes from the schematic with the estimated wire loads, run by `signoff run signoff/gabrine.toml` (the sign-off command below) at the corners of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low). Nothing has been drawn or extracted yet. The spec check of that run took 39 minutes on 8 cores. Rows marked pending are listed with their reason in signoff/pending, which CI prints.

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_tt: wrong codes, 16-level staircase | 0 | 0 of 128 | tt | adc_function | met |
| function: wrong codes, 16-level staircase | 0 | 24 at ss_cold, 0 at tt, ss_hot and ff_hot | every corner | adc_function | pending |
| dnl: largest \|DNL\|, codes 1 to 14 | 0.5 LSB | 0.48 LSB (first cut's ramp) | ss_cold, sample 2 (16 runs from 0.22) | adc_ramp, 4 mismatch samples | to be run again |
| missing_codes | 0 | 1 (code 15, first cut's ramp) | ss_cold, sample 3 (0 in the other 15 runs) | adc_ramp, 4 mismatch samples | pending |
| offset_sigma, 0.75 to 1.45 V | 5 mV | 8.2 mV | ss_cold, 1.45 V (6.6 mV at best) | cmp_offset, 30 samples | pending |
| offset_sigma_stretch | 3 mV | 8.2 mV | ss_cold, 1.45 V | cmp_offset, 30 samples | stretch, missed |
| decision_delay, 5 mV at the 0.75 V tap | 2.5 ns | 2.36 ns | ss_hot (2.00 ns at ss_cold) | cmp_delay | met |
| kickback, peak on any tap | 12 mV | 2.9 mV | ff_hot (2.4 mV at tt, 2.1 at ss_hot, 2.0 at ss_cold) | adc_dynamic | met |
| power, full-scale 48.4 MHz tone | 2 mW | 1.55 mW, analog blocks only | tt | adc_dynamic | met (encoder share pending) |
| wakeup, vin 1.1 V | 100 ns | 75 ns | every corner | adc_wakeup | met |
| wakeup_span, vin 0.925 and 1.325 V | 100 ns | 75 ns | every corner | adc_wakeup | met |
| first_valid_code | 1 LSB | 0 LSB | every corner, vin 0.925, 1.1 and 1.325 V | adc_wakeup | met |
| pd_current, clock running | 10 µA | 3.9 µA, analog blocks only | ff_hot (15 nA at tt) | adc_powerdown | met (encoder share pending) |
| model_agreement | 0.2 LSB | not built | tt | model_match | pending |
| sndr (stretch, model) | 24 dB | not built | tt | model_tone | pending |
| logic_failures, logic_unknowns | 0 | not built | | logic_sim | pending |
| logic_setup_slack, logic_hold_slack, logic_violations | 0 | not built | | logic_flow | pending |

After the clock tree was lightened, the encoder loads were added to the core and the measures of adc_dynamic moved to true time points, the rows function_tt, power, kickback and pd_current were run again with `signoff sim signoff/gabrine.toml BENCH --corner CORNER` (power and pd_current at tt and kickback at every corner on the final tree, function_tt with the clk_logic leaf at half its final size). The other figures are from the first full run. The ramp now runs from 0.6 to 1.6 V, and a record without code 0 or code 15 gives no DNL, so the dnl and missing_codes rows must be run again at every corner. At tt without mismatch the new ramp gives 0.057 LSB with a resolution of ±0.05 LSB (adc_ramp, tt, `--samples 0`, clk_logic leaf at half its final size).

The transistor-level converter also reads 23.6 dB SNDR (3.6 ENOB) from 64 coherent conversions of a full-scale 48.4 MHz tone at tt, and leaves 10 mV·ns of error on vin 1 to 2 ns after each clock edge (adc_dynamic, tt, figures sndr_db and vin_error_mv_ns, judged by no row).

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, xschem, Icarus Verilog, Magic, Netgen, KLayout and the sky130A PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine of this kind, each of these commands does all of its own set-up (a Python environment in .venv, the netlists and the encoder's simulation image under build/):

| Command | What it does |
|---|---|
| `make demo` | Runs the whole converter on transistors at tt over a staircase of the sixteen code centres and prints the codes read at each level. |
| `make layout` | Draws the comparator slice in Magic from layout/gabrine_slice.tcl into build/layout/gabrine_slice.gds (part of `make all`). |
| `make check` | Runs the known-answer tests (pytest), then `signoff run` on every configuration in signoff/, then prints signoff/pending. It fails on SIGNOFF FAIL. This is what CI runs (`bash .ci/run`). |
| `make checks` | Runs the block checks behind the datasheet's timing figures (chk_clock and chk_ladder) at the four corners and the slice's energy (cmp_energy) at tt, from benches/checks.toml. Not part of CI, a few minutes. |
| `make crossings` | Runs each block's shortest bench at the four crossings of the ranges that the corners leave out (doc/crossings.md). Not part of CI, about 40 CPU-minutes. |
| `make fine-ramp` | Runs the ramp at 100 conversions per LSB at tt and ss_cold over the dnl row's four mismatch samples (benches/fine_ramp.toml). Not part of CI, about an hour of one core per run. `JOBS=N` sets the parallel runs (3 by default). |

`signoff sim signoff/gabrine.toml BENCH --corner tt` runs one bench at one corner while designing.

## Files

| Folder | Contents |
|---|---|
| analog/ | Leaf schematics (xschem) with the scripts that type out the regular ones, and the hand-written SPICE above them (gabrine_slice, gabrine_core) |
| rtl/ | The encoder, its d_cosim wrapper and the testbench that replays the printed encoder inputs of adc_ramp, adc_dynamic and adc_wakeup |
| layout/ | The Magic script that draws gabrine_slice |
| benches/ | ngspice decks, one per bench, and the configurations of the runs outside CI (checks.toml, fine_ramp.toml) |
| gabrine/ | Python stimulus, measurements and the benches' post-processing |
| tests/ | pytest known-answer tests, with cases/ and faults/ |
| signoff/ | The sign-off configurations (the converter, and the drawn slice of kind analog), the copy of the locked limits and the pending list |
| doc/ | Datasheet, crossings, design review table, design notes, the slice's layout plot and the script that draws it |

Python packages come from requirements.txt: numpy, scipy, pytest and matplotlib, all served as named.
