Design review
=============

The plan was reviewed before any circuit existed, by reading and hand arithmetic, with each finding shown by a concrete failing case. A second reading of the plan later added case W1. The first cut was then reviewed by simulating one block at a time (R11 to R16), and the revised plan was read again by a fresh reviewer (R17 to R21) before the comparator was redesigned (R22 came from the comparator's own runs). The bench changes that fit the sign-off run into CI's time were read by one more fresh reviewer, with only the specification and the changed plan, after they were built (R23 to R29). The changes that cut the benches' run time, with the change to the compensation then proposed (the fnb device removed, later dropped for 2/0.5 µm devices of both kinds), were read by another fresh reviewer in the same way before they were committed (R30 to R33). Each finding says whether it was taken, and names the run that covers it. The CI runs named here are rows of ``signoff run signoff/gabrine.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 26 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - serious
     - adc_powerdown at ff_hot with the pin clock at 100 MHz. The input stage, both synchroniser flip-flops and the clock gate's latch keep toggling, about 8 to 9 µA, so with 3 µA of leakage the row reads about 12 µA against 10 µA.
     - pd blocks the pin clock at the clock block's first gate, sets both synchroniser flip-flops and clears the clock gate's latch asynchronously.
     - Row pd_current at every corner (CI), with the clock running in adc_powerdown.
   * - R2
     - serious
     - adc_function at tt, input at the centre of code 15. Fourteen slices draw their turn-on charge from vin through 200 Ω inside the first-stage integration, an error area of 28 to 60 mV·ns, and the upper transitions move by 20 to 100 mV.
     - The first-stage precharge is released after the tails turn on, so the charge is drawn while fn and fp are still clamped. The first whole-converter run showed that this alone was not enough (codes 1 to 3 LSB low, see the design notes), so the release is now 0.37 to 0.69 ns late and the input pair is 3/0.5 µm. Slice benches load vin with fourteen more input gates.
     - Rows function_tt and function (CI). adc_dynamic prints vin_error_mv_ns.
   * - R3
     - serious
     - kickback at ff_hot, cap low, every tap-side device in triode at once. About 32 fC per slice into 2.4 pF is a 12.5 mV step on every tap together.
     - MIM capacitance on every tap, 3.3 to 5.6 pF and 67.5 pF in all, sized to the charge its slice draws.
     - Row kickback at every corner (CI).
   * - R4
     - serious
     - adc_wakeup at ss_hot with the power-down switch at the vrefl end. Every tap starts at vrefh, the slowest ladder mode (τ about 31 ns) is fully excited, and tap 7 needs about 71 ns to come within 50 mV.
     - The switch is a transmission gate in series with unit 8, so in power-down the lower taps rest at vrefl and the upper ones at vrefh, and the slow mode is hardly excited.
     - Rows wakeup, wakeup_span and first_valid_code at every corner (CI), with pd held 300 ns.
   * - R5
     - serious
     - ss_hot, mid-scale input, pin clock stopped during power-down. The synchroniser never saw pd, the first edge after release is already gated, and valid rises on a conversion taken with the middle taps still 30 to 40 mV high.
     - pd sets the synchroniser asynchronously, so the gated clock restarts on the third pin edge after release, or on the fourth when the release falls just before an edge. pd must be high at power-up.
     - adc_wakeup stops the pin clock inside the power-down pulse (rows wakeup, wakeup_span, first_valid_code, CI).
   * - R6
     - serious
     - offset_sigma at 1.45 V and ff_hot against decision_delay at 0.75 V and ss_cold. A plain clocked tail lets the pre-gain fall from about 10 to about 2 at the top tap, so a small control pair refers about 4 mV to the input, and a larger one stretches the delay to about 3.6 ns.
     - The first-stage tail limits the spread of its current over the tap range, and each row is budgeted at its own worst end.
     - Rows offset_sigma at vcm 1.45 V and decision_delay at ss_cold (CI).
   * - R7
     - minor
     - offset_sigma with 30 samples. The kit scales the Vt mismatch of small devices by a geometry factor of 1.1 to 4.1, and a 30-sample sigma has a 13% standard error, so a true 4.4 mV fails the row about 13% of the time.
     - The input pair is sized with the kit's whole mismatch formula for a true sigma of about 4 mV, and second-stage NMOS are at least 2 µm wide.
     - Row offset_sigma (CI).
   * - R8
     - minor
     - logic_flow at the slow corner with a 5% derate. Half a cycle from a falling-edge register to the code register leaves about 3.8 ns for the majority filter and the ones count, which need 2.9 to 6.8 ns.
     - The thermometer code is captured on the falling edge and copied on the rising edge, and the filter and count get a whole cycle. Latency is two cycles.
     - Row logic_setup_slack, once the flow is built (pending).
   * - R9
     - minor
     - power and pd_current at any corner. The encoder runs as RTL in d_cosim, so the rows judge the analog blocks alone.
     - The encoder goes through the stock OpenROAD flow (flow/run.sh), and its routed netlist runs on the kit's cell transistors in adc_dynamic and adc_powerdown. It adds 0.28 mW at tt and 24.6 nA at ff_hot. The core's estimated flip-flop loads stay beside it (about 0.02 mW).
     - Rows power and pd_current with the routed encoder (CI).
   * - R10
     - minor
     - A whole sign-off run on 8 cores. The plan already adds up to about 200 CPU-minutes, so a fault aimed at a long bench pushes the run past 35 minutes.
     - Faults aim at short benches, the ramp length was set after a timed run, and long benches set a time limit.
     - The CI log's time for the whole run.
   * - W1
     - serious
     - adc_wakeup with vin = 1.325 V and a ladder four times slower than planned (τ 120 ns). In power-down every input between the two rest levels converts to code 7, so the row's 1.1 V input passes while tap 11 is still 0.1 V high, and the first valid code at 1.325 V is about 10 instead of 12.
     - The case held for the plan's row. Project rows now run adc_wakeup at 0.925 and 1.325 V with the same 100 ns limit, and at all three inputs require the first code with valid high to lie within 1 LSB of the settled code. The ladder's capacitors are mirrored about mid-scale with a small excess on the lower half, so the worst tap settles within 10 mV in 24 ns at ss_hot.
     - Rows wakeup_span (vin 0.925 and 1.325 V) and first_valid_code (0.925, 1.1 and 1.325 V) at every corner (CI).
   * - R11
     - serious
     - cmp_delay at ss_cold, 0.75 V tap, ±5 mV. The slice benches loaded vin with fourteen static input gates that never switch, so they never drew the turn-on charge of fourteen real slices. With fourteen clocked slices at their own taps the first cut's rising decision takes 2.92 ns against 2.00 ns on the old bench.
     - cmp_offset and cmp_delay load vin with fourteen clocked neighbour slices at their own taps, on the vin bus and a copy of the clock tree's leaves. The slice under test is the extracted one and its neighbours are the schematic slice. cmp_delay prints the rising and falling decisions apart.
     - Rows decision_delay and offset_sigma at every corner where they run (CI).
   * - R12
     - serious
     - adc_function at ss_cold and at two crossings of the ranges. Slices that decide early keep discharging their first stage, their pair's drains fall into triode and draw more charge from vin while the slices at threshold still integrate, so the top transitions move by 30 to 75 mV.
     - A slice that has decided stops its first stage (tail cut by the decision), and charge-compensation devices on vin return the turn-on charge. The crossings are run once outside CI and recorded.
     - Rows function and transitions at every corner (CI), and the crossings run (make crossings, recorded in the design notes).
   * - R13
     - serious
     - adc_dynamic at tt. ``.options interp`` put every measure on the 1 ns print grid, locked to the clock phase, so power read 1.41 mW against 1.66 mW on true time points.
     - No deck whose measures judge a row uses ``.options interp``. Power and kickback are taken on true time points.
     - Rows power and kickback (CI).
   * - R14
     - serious
     - dnl at ss_cold, mismatch sample 3 of the first cut. The ramp stopped at 1.525 V, code 15 never came and the run still gave a DNL figure. The ramp's 20 conversions per LSB resolve DNL only to ±0.05 LSB.
     - The ramp overdrives both ends by 2 LSB, a record that misses an end code gives no DNL figure and fails, and the resolution is printed beside the figure. To fit CI's time the ramp runs 12 conversions per LSB (±0.08 LSB) over the range and 4 per LSB past its ends, and a record whose end transitions fall on the fast part fails. A fine ramp at 100 conversions per LSB is a make target outside CI.
     - Rows dnl and missing_codes at every corner (CI), a known-answer test for the missing end code (pytest), and make fine-ramp.
   * - R15
     - minor
     - Datasheet timing figures came from checking runs that were not in the project, and nothing tested post.py's latency or code reading, so a latency one or two cycles longer than stated still passed the staircase.
     - Each cited timing figure comes from a committed checking bench. post.py has known-answer tests on synthetic records (known latency, swapped bits, valid missing).
     - pytest (CI), and the checking benches chk_clock and chk_ladder (make checks, outside CI). The precharge release has no committed bench yet, so the datasheet gives no figure for it.
   * - R16
     - minor
     - The first-stage tail (nfet_01v8 2/1 on clk) ran in triode at both ends of the tap range, so it did not limit the current spread that its written reason claimed. clk_logic carried 15 fF against about 50 fF of encoder flip-flops.
     - The tail's reason was rewritten to what the device does, and the core loads clk_logic and the thermometer lines with the encoder's flip-flop pins until the routed encoder replaces the RTL.
     - Row offset_sigma at 1.45 V (CI), and power once the routed encoder runs in adc_dynamic (pending).
   * - R17
     - serious
     - cmp_delay at ss_hot, 0.75 V tap, +5 mV phase, with fourteen clocked neighbours. Their charge moves the slice's transition by s, so the overdrive is 5 − s mV, and at s ≥ 5 mV the rising decision never comes. The plan never measured tap 1.
     - cmp_delay finds the slice's transition in the circuit first and alternates ±5 mV about it. adc_transitions includes tap 1. A decision that never comes fails the row.
     - Row decision_delay at ss_hot and ss_cold, row transitions at every corner (CI).
   * - R18
     - serious
     - adc_transitions at ss_cold, taps 14 and 15. Each neighbour's winning pair device reaches triode before its own second stage starts, so most of its charge is drawn before any decision, and a tail cut alone leaves +19 and +26 mV against 10 mV.
     - Charge-compensation devices fired by the slice's own state return the charge when the vin side wins, and the tail cut stops the first stage at the decision.
     - Row transitions at every corner (CI), and the crossings run.
   * - R19
     - serious
     - power at tt with the revised comparator. Clamps of 3 to 8 µm² add about 82 fF per slice on the delayed clock and the compensation devices about 0.06 mW, so the macro with the encoder reaches 2.1 to 2.2 mW.
     - The clock tree's drivers fall to about 0.25 mW, clamps grow only as far as offset needs, and the top taps' capacitors grow with the pair.
     - Rows power and kickback (CI).
   * - R20
     - serious
     - One whole sign-off run on 8 cores. With fourteen neighbours in cmp_offset at 40 s a run, 360 runs cost 240 CPU-minutes, about 54 minutes in all.
     - cmp_offset finds the transition by successive approximation in six cycles of one run, the ramp, the tone and the wake-up runs replay the encoder's inputs through the RTL outside ngspice, and CI prints the run's time.
     - The CI log's time for the whole run.
   * - R21
     - serious
     - model_linearity and model_tone. Benches share no results, so each must simulate its own offsets and charge, and taking the charge from whole-core transitions would make model_match compare the model with its own inputs.
     - The offsets come from one deck of fifteen independent slices, the charge each slice draws from a one-slice run, and the model sums the charge through 200 Ω.
     - Taken. model_match, model_tone and model_linearity each run the ladder, offset, aperture and slice decks at their own corner and sample before the model, and model_match runs the whole core with a search that the model never sees. Rows model_agreement, sndr, model_dnl, model_dnl_nominal and model_missing_codes (CI).
   * - R22
     - serious
     - power at tt with the study's comparators, which draw 1.1 to 1.2 pJ per slice per conversion with their clock pins, about 1.8 mW for fifteen slices, so the macro reaches 2.4 to 2.7 mW.
     - Each slice is held to about 0.85 pJ per conversion, its energy is printed by its own bench, and the clock tree's drivers fall to about 0.25 mW.
     - Row power at tt (CI, pending), and cmp_energy's figure (make checks).
   * - R23
     - serious
     - dnl with the ramp at 12 conversions per LSB. A code 1.55 LSB wide whose lower edge lies just above a conversion holds 18 conversions and reads a DNL of about 0.45 to 0.5, so the row passes a converter whose true DNL is 0.55.
     - The row takes the bound, the histogram's largest \|DNL\| plus one conversion's worth (±1/N LSB), and post prints the histogram's own figure beside it.
     - Known-answer tests for a 1.55 LSB code (fails) and a 1.40 LSB code (passes) at 12 conversions per LSB (pytest), and row dnl (CI).
   * - R24
     - serious
     - CI's time. The 360 offset runs at six cycles of 5 to 8 s, the sixteen ramps, the staircase and the wake-up runs add up to 44 to 58 minutes on 8 cores before the other benches, against the 30-minute aim.
     - None in the circuit. The figure is written down and CI prints the time of every run.
     - The CI log's time (make check took N s).
   * - R25
     - serious
     - cmp_offset's successive approximation. One wrong decision on an early trial (the first cycle after the operating point, or a metastable decision) fixes the figure without any guard noticing, because the later trials are not all equal.
     - Taken in part. The search runs after one cycle at the tap. At ss_hot and 0.75 V two mismatch samples read the same with and without that cycle, but at ss_cold and 1.45 V a search from the first edge read the nominal slice 21 mV above its tap against 2.5 mV below it, and samples up to 25 mV apart, so the figure there depends on the trials' history (open, with row offset_sigma). Verify cycles would add a third to the bench's time. The sample-and-hold reads q through a behavioural source, so it draws no charge from q.
     - The settle comparison in the design notes, and row offset_sigma (CI).
   * - R26
     - minor
     - cmp_offset reads q 7.4 ns after the pin edge, while the encoder takes the thermometer at the fall of clk_logic, 5.3 to 5.5 ns after it at the slow corners. A decision that lands between the two counts in the bench but is stale in the converter.
     - Not taken. The offset row judges the slice's threshold. Late decisions in the converter are judged by adc_function, adc_ramp and adc_transitions, which capture at clk_logic.
     - Rows function, dnl and transitions (CI).
   * - R27
     - minor
     - The neighbours in cmp_offset and cmp_delay carry no extracted wiring, so the shared clock leaf and vin see less load than in the converter and the delay reads optimistic once it nears the limit.
     - Taken. Schematic neighbours moved the slice under test at ss_cold to read high 31 mV below its tap, so every slice of the slice benches is the extracted one.
     - Row offset_sigma at ss_cold (CI), and the note in the design notes.
   * - R28
     - minor
     - Configurations outside CI. If the make targets' configuration stood in signoff/, CI would run it, and a model or bench that took its taps from a moved check would have none.
     - The checks, the fine ramp and the crossings live in benches/checks.toml and benches/fine_ramp.toml, outside signoff/. adc_transitions reads its own taps.
     - A clean-clone CI pass.
   * - R29
     - minor
     - The replay was compared with d_cosim on 67 conversions at two corners only, and a thermometer crossing within one time step of the clk_logic fall is ordered by the replay where d_cosim would take both together.
     - Not taken. A full-ramp comparison at ss_cold is left for a make target.
     - Known-answer tests on a decision just before and just after the fall (pytest).
   * - R30
     - serious
     - cmp_offset with five trials over a 64 mV window. Its highest tested level is 30 mV above the tap, so a slice at ff_hot and 1.45 V whose nominal transition lies 17.5 mV high (the M45-only variant) leaves 2.5 sigma to the edge at 5 mV, and one of 30 samples falls outside about one time in six. The run then gives no figure.
     - Taken in another form. The compensation is 2/0.5 µm on both fnb and pbuf, which keeps every nominal transition within 8 mV of its tap, and the window is 128 mV (five trials to 4 mV after one cycle at the tap). A sample outside it still voids its run.
     - Row offset_sigma (CI), and the nominal grid in the design notes.
   * - R31
     - serious
     - model_agreement at tt. The transistors put tap 8 about 9 to 12 mV below its tap with no mismatch, so a model that sets each transition at its tap plus a drawn offset misses them by more than 0.2 LSB.
     - Taken. The model sums each slice's measured phase charge through the source and the vin bus and reads each slice at its own aperture time, so each tap's shift is predicted. At tt the core puts tap 8 at −7.0 mV and the model at −2.1 mV, and the largest difference is 0.114 LSB, at tap 10.
     - Row model_agreement (CI), which prints each tap's shift on both sides.
   * - R32
     - serious
     - CI's time. With the quoted run times (cmp_offset 65 to 120 s, sixteen ramps of 22 minutes, adc_function 33 to 38 minutes a corner) the sign-off run needs 860 to 1470 CPU-minutes, 107 to 184 minutes on 8 cores.
     - Taken. adc_function replays its encoder inputs, the slice and converter decks use klu where it left the codes unchanged, the search has five trials, and each extracted slice has eight transistors fewer.
     - The CI log's time (make check took N s).
   * - R33
     - minor
     - Logic in the circuit at every corner. After the change only adc_powerdown keeps the encoder in d_cosim, and a thermometer line between levels at the clk_logic fall would be read as a plain code by the replay.
     - Not taken. The replay takes each line at vdd/2, as the d_cosim bridge does (its low and high thresholds are both vdd/2), so a line between levels resolves the same way in both. adc_powerdown and adc_dynamic now run the routed encoder on the kit's cells at every corner, and adc_dynamic counts the conversions where its pins differ from the replay (routed_disagreements).
     - Rows pd_current and kickback at every corner (CI), and the replay's known-answer tests (pytest).
