# Real-number model

model/gabrine_model.sv is a SystemVerilog model of the whole converter for Verilator 5 (`--timing`). It has the ports of the macro, with vin as a `real` source voltage ahead of the source resistance, and it instantiates rtl/gabrine_encoder.sv unchanged. Every number in it comes from a parameter file that the model benches write from block simulations at the corner and mismatch sample being judged. `make model` builds the bench image build/model/gabrine_model_bench, which the benches run.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| clk | in | logic | pin clock |
| pd | in | logic | power-down, asynchronous, high in power-down |
| vin | in | real | source voltage in volts, ahead of the source resistance |
| code | out | logic [3:0] | output code, two gated clocks after its sampling edge |
| valid | out | logic | high from the eighth pin-clock edge after pd is released |

## Clock block

pd blocks the pin clock and sets both synchroniser flip-flops. After release the first flip-flop clears on the first pin-clock edge and the second on the next, the gate latch opens while the pin clock is low, and the gated clock restarts on the third edge. The gated clock clocks the slices and is clk_logic of the encoder. In power-down the clock stops low, so the comparators sit in reset and each SR latch keeps its last state, as the slice does on transistors.

## Slices and the vin bus

The source drives the vin bus through rsource. The bus carries the wire capacitance and the input capacitance of the fifteen slices, and each slice draws a charge in each phase of the clock:

C_bus · dv_bus/dt = (vin − v_bus)/rsource − Σ_k i_k(t)

with C_bus = bus_capacitance + Σ_k input_capacitance_k. Each slice's current is its phase charge spread evenly over the phase. The phases are timed from the gated rising edge:

| Phase | Window | Charge |
|---|---|---|
| edge | 0 to release_k | edge_charge_k(Δv) |
| integrate | t_k − integrate_span (not before release_k) to t_k | integrate_charge_k(Δv) |
| decide | t_k to t_k + decide_span | decide_charge_k(Δv) |
| reset | falling edge to falling edge + reset_span | reset_charge_k(Δv) |

Δv is the slice's overdrive about its own transition, v_bus − tap_k − offset_k, taken on the bus at the rising edge, and t_k is the slice's measured decision time at that overdrive (decision_time_k). Each table holds 18 points against overdrive_k, interpolated linearly and held beyond its ends. The integrate phase ends at the decision, because the pair draws most of its charge just before the first stage resolves.

Slice k decides on the bus at its own aperture time:

Δv_k = v_bus(t_edge + aperture_k) − tap_k − offset_k

Its latch output follows the regeneration law of the modified double-tail comparator ("Flash ADC using different dynamic comparators with and without adiabatic logic", section 3.3.3):

t_d = t0_k + tau_k · ln((vdd/2) / (gain_k · |Δv_k|))

A decision later than the falling edge of the gated clock never reaches the latch, which keeps its old state, so the encoder captures the old value. This is how bubbles reach the encoder. The shift of each transition against its tap therefore follows from the charge that all fifteen slices draw through the source around each slice's aperture, and is not an input of the model.

## Parameter file

The file is read at time zero from `+params=FILE`. Each line is `key value` or `key index value`, where index is the slice (1 to 15), and `#` starts a comment. An unknown key, a malformed line or value, an index outside 1 to 15, a missing entry or a missing file stops the simulation with `$fatal`. gabrine/model.py writes and reads such files (`write_params(path, params)`, `read_params(path)`), so a testbench can build its own parameter set. All values are in SI units, times from the gated rising edge, charges positive when drawn from vin.

| Key | Index | Unit | Meaning | Block run |
|---|---|---|---|---|
| vdd | | V | supply | corner |
| rsource | | Ω | source resistance | corner |
| bus_capacitance | | F | vin bus wire | the core's netlist (cvin) |
| integrate_span | | s | longest stretch before the decision over which the pair draws its charge (median over slices) | slices |
| decide_span | | s | time after the decision in which 90% of the decide charge is drawn (median) | slices |
| reset_span | | s | falling edge to the next input step | slices |
| tap | k | V | static tap voltage | ladder |
| offset | k | V | transition less tap, input-referred, with the input driven through 10 Ω | offsets |
| aperture | k | s | time at which the slice reads its input | apertures |
| release | k | s | precharge release (clkd at vdd/2) | slices |
| t0, tau, gain | k | s, s, 1 | regeneration law, fitted to the decision times at 4 to 120 mV where the slice decided with the overdrive's sign; gain is the first stage's split at the end of integration over the overdrive, at 4 mV | slices |
| input_capacitance | k | F | charge drawn by an input step of 0.1 V or more in reset, over the step | slices |
| overdrive_m | k | V | table points, m = 1 to 18, rising | slices |
| edge_charge_m, integrate_charge_m, decide_charge_m, reset_charge_m | k | C | charge in each phase at overdrive_m | slices |
| decision_time_m | k | s | decision at overdrive_m: the first comparator output (outp or outn) at vdd/2, plus the slice's median delay from there to its latch output | slices |

## Block runs

gabrine/modelbench.py types out every deck into the run's folder ($SIGNOFF_DIR) and simulates it there through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the blocks are those of the corner and mismatch sample being judged (the extracted slice, the ladder and clock block as schematics) and nothing is shared between benches or runs. The decks come from gabrine/modeldecks.py.

| Deck | Contents | Gives |
|---|---|---|
| ladder | the ladder alone, 190 ns after power-down release | tap |
| offsets | ladder, clock block and fifteen slices at their own taps, each driven through 10 Ω by its own seven-trial search (1 mV) | offset |
| apertures | as offsets, each input stepping 5 mV from above to below the slice's transition at a searched time after the edge (seven trials, 31 ps) | aperture |
| slices | as offsets, each input stepped through ±4 mV to ±700 mV about its transition (levels kept within 0.55 to 1.65 V), one cycle each, with the input current, clkd, fn, fp, outp, outn and q written to a binary raw file | everything else |

The comparator outputs time every decision, because the latch output moves only when a decision differs from the one before, and near the transition the slices keep some memory of earlier decisions (at ss_cold the slice decks read ±4 mV against its sign in some cycles). The inputs of the slice decks are driven through 10 Ω, so the offsets are taken before the charge on vin, which the model adds through rsource. model_match also runs the whole core (analog/gabrine_core.spice) with the same corner's cells. Its input steps through a four-trial search (2 mV) at each tap in turn through rsource, and the model never sees it.

## Benches

| Bench | Command | Model run | Figures |
|---|---|---|---|
| model_match | `python3 -m gabrine.modelbench match` | 0.25 mV staircase across ±25 mV about every tap | transition_error_lsb, the largest distance between the model's and the core's fifteen transitions, with each tap's shift on both sides |
| model_tone | `python3 -m gabrine.modelbench tone` | 1024-point coherent full-scale tone just below Nyquist | sndr_db, enob |
| model_linearity | `python3 -m gabrine.modelbench linearity` | ramp from 2 LSB below vrefl to 2 LSB above vrefh, 200 conversions per LSB | dnl_lsb, inl_lsb, missing_codes |

Each is a command bench of signoff/gabrine.toml with cell = gabrine_slice, gabrine_ladder and gabrine_clock, and fails when any simulation, fit or model run fails.

## Figures

All figures are from the clean-clone CI run of commit 27a42da (`signoff run signoff/gabrine.toml`), with the model's parameters taken from the extracted slice and the schematic ladder and clock block at the corner and mismatch sample named. CPU times are of one core, ngspice and the model together, from earlier sims of the same benches.

| Bench | Corner, samples | Figure | Row | CPU time a run |
|---|---|---|---|---|
| model_match | tt, no mismatch | transition_error_lsb 0.114 LSB, at tap 10 (model +0.4 mV, core −5.3 mV from the tap) | model_agreement, 0.2 LSB, met | about 480 s (the core about 5.7 minutes of it, beside the block decks) |
| model_tone | tt, 4 samples | sndr_db 23.70 to 24.11 dB, 49.9 MHz, 1024 points | sndr (stretch), 24 dB, missed at three samples | about 200 s |
| model_linearity | tt, no mismatch | dnl_lsb 0.044 LSB, no missing code | model_dnl_nominal, met | about 210 s |
| model_linearity | tt, 4 samples | dnl_lsb 0.23, 0.17, 0.29 and 0.22 LSB (samples 1 to 4), no missing code, resolution 0.005 LSB | model_dnl and model_missing_codes, met | about 220 s |
| model_linearity | ss_cold, 4 samples | dnl_lsb 0.52, 0.16, 0.55 and 0.35 LSB (samples 1 to 4), no missing code | model_dnl missed at samples 1 and 3 (pending), model_missing_codes met | about 205 s |

The transitions of both sides at tt, in mV from each tap (model_match):

| Tap | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Core | 1.0 | −0.1 | 0.7 | −0.4 | −1.6 | −2.7 | −3.8 | −7.0 | −6.2 | −5.3 | −2.4 | 0.4 | 1.3 | 4.1 | 7.0 |
| Model | −2.9 | −3.1 | −4.4 | −3.6 | −3.6 | −3.1 | −2.4 | −2.1 | −1.6 | 0.4 | 2.6 | 4.1 | 6.1 | 8.9 | 11.6 |

The core's figure is resolved to 2 mV (0.04 LSB), and the solver settings alone move single transitions of the whole core by one 2 mV step. model_tone's shortfall is the slices' aperture skew (design notes, real-number model). At ss_cold the model reads 0.52 and 0.55 LSB at samples 1 and 3 where the transistor ramp reads 0.24 and 0.42 LSB (adc_ramp, same run). The offsets there come from a search that starts at the tap, and at ss_cold the slices keep up to 25 mV of decision history, so the model's offsets are the likely cause.

The planted fault tests/faults/ladder_unit_width.patch places ladder unit 12 from the 2.85 µm resistor, which makes code 11 about twice as wide, and is aimed at model_dnl_nominal. On a patched copy of the tree, `signoff sim signoff/gabrine.toml model_linearity --corner tt` read 0.875 LSB without mismatch, against 0.044 LSB without the fault, and the CI run caught it.
