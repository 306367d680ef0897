# Design notes

Failures met while building the first cut, each with its cause and the fix that went in.

## Ladder

- **Power-down switch too weak.** A transmission gate of plain nfet_01v8 and pfet_01v8, 300 µm each, had 383 Ω on-resistance at ss_cold, because the NMOS sees only about 0.55 V of gate drive at 1.05 V and the PMOS is back-biased. The switch now uses four native nfet_03v3_nvt devices beside a pfet_01v8_lvt, 8.1 Ω at ss_cold and 11.7 Ω at ss_hot.
- **Native device too wide for its model.** nfet_03v3_nvt is binned only up to W = 100 µm, so a single 240 µm device stopped ngspice with "could not find a valid modelname". The switch is split into four 80 µm devices.
- **Wake-up too slow with plain grading.** Tap capacitors graded linearly from 2 to 6 pF, with tap 8 resting at vrefh in power-down, excited the slowest ladder mode and needed 44 to 52 ns at ss_hot to settle within 10 mV. The capacitors are now mirrored about mid-scale with 0.6 pF more on taps 1 to 7, and the worst tap settles in 24.1 ns at ss_hot.
- **Low-Vt PMOS leaked in power-down.** At L = 0.35 µm the switch PMOS leaked 0.45 µA at ff, 85 C and 1.62 V, because its gate is only 0.12 V above its source. L = 0.5 µm brings it to 25 nA.
- **Code 7 near its budget.** With three native devices the switch gave 15 Ω at ss, 85 C with res low, a step error of 0.049 LSB. A fourth device brought it to 11.7 Ω and 0.037 LSB. Unit 8 is shortened by the typical on-resistance, so code 7 is not widened at tt.

## Clock block

- **Bad model bins.** pfet_01v8 at W = 6 µm and nf = 3 gives a tenth of the expected current in ngspice, and pfet_01v8_hvt at W = 5.5 to 7 µm with nf = 2 stops ngspice at ff_hot (negative mobility). The trunk rose in 540 ps. The generator now accepts only width and finger pairs that were checked at all four corners, with at most two fingers.
- **Leakage in power-down.** pfet_01v8 at L = 0.15 µm leaks about 48 nA per µm at ff_hot, so the held-off leaf drivers alone drew 9.8 µA. Every PMOS in the block is pfet_01v8_hvt, and the block draws 5.5 nA in power-down.
- **Slow leaf edges.** The first cut had 210 ps edges at tt with a 2:1 PMOS to NMOS ratio and weak trunk drivers. A ratio near 3:1 and stronger drivers give 70 to 103 ps over the corners.
- **clk to clkb skew.** With the clkb trunk delayed by a pass gate alone, clk and clkb were 32 ps apart at ss_cold. A weak cross-coupled inverter pair between the two trunks holds them within 9 ps for 28 µW.

## Comparator and latch

- **Pair drains clamped by standard-Vt switches.** The series switches held the pair's drains at vdd less a body-biased threshold, so at the 1.45 V tap and 1.62 V the pair sat in triode and the offset sigma reached 9 mV. The switches are low-Vt now.
- **Standard-Vt pair too slow at the bottom tap.** nfet_01v8 pairs decided in 2.8 to 3.5 ns at the 0.75 V tap at the slow corners. The pair is nfet_01v8_lvt, 6/1 µm in three fingers.
- **Low-Vt model bins.** nfet_01v8_lvt at W = 4 µm and nf = 2 fails ngspice's model check (negative Pclm) at ff with L = 0.15 µm and at every corner with L = 1 µm. Every low-Vt geometry in the cell was run at all four corners.
- **Small switches dominated mismatch.** At 0.6 µm² the switches set most of the offset. They are 2 µm² now.
- **Crowbar current in the second stage.** A 4/0.15 µm PMOS tail pushed a slice to about 80 µW. A 1.5/0.3 µm tail brings it to 53 to 58 µW at tt.
- **Memory between cycles.** The pair's drains and the tail node floated in reset and carried the last decision forward. At ff and 1.62 V an input of 1.525 V against the 1.45 V tap was decided low right after a 0.675 V cycle. PMOS devices reset both drains while clk is low. The first cut also lifted the tail node to vdd, which the revised comparator no longer does, because that charge came from vin. The memory check was not repeated on the revised comparator.
- **Non-monotonic decisions near threshold.** With a weak 1/1 µm control pair the first stage resolved late, and the second stage's edge coupled back into fn and fp. A 0.5 mV staircase read 000011100011111. A low-Vt 2/0.5 µm control pair fixed it.
- **State-dependent latch load.** A NOR latch loads outp and outn differently with the state it holds. Each input now goes through an identical inverter into a NAND latch.

The revised comparator has a 12/0.5 µm low-Vt pair in two fingers, a tail cut by the decision, charge-compensation devices on inp and a precharge release that comes early at the low taps. The notes below come from its slice benches with fourteen clocked neighbours and from adc_transitions on the whole core, all nominal unless a sample count is given.

- **Neighbour charge moves the slice's own transition.** With fourteen clocked neighbour slices on vin the slice at the 0.75 V tap switched 2.6 to 4.4 mV below its tap at ss_hot and ss_cold (cmp_delay), so cmp_delay now finds that transition before it alternates the overdrive about it. The single-slice offset at tt and 1.1 V read -10.4 mV nominal with the first sizes (cmp_offset, tt, no mismatch).
- **Second-stage crowbar after the late release.** With its tail on clkb the second stage drew current from the clock edge until fn and fp fell, because the fn/fp-driven resets held both outputs low against the tail. That cost 334 fJ of 1257 fJ per conversion at tt (cmp_energy with a per-device breakdown). The tail is now gated by the delay chain's first node, so it turns on with the release. It drew 224 fJ then, and the decision at ss_hot moved from 2.04 to 2.05 ns.
- **Clamp gates on the delayed clock.** Four 6/0.35 µm clamps put about 70 fF on clkd, 174 fJ per conversion through the delay chain's output stage and 186 fJ of drain refill. A weaker output NMOS in the delay chain saved nothing, since the charge is the clamp gates' and not crowbar. The clamps are 4/0.35 µm now (128 and 164 fJ), with the clocked tail at 1/0.5 µm, which keeps its on-resistance and quarters its gate. The slice then drew 1063 fJ and decided in 2.06 ns at ss_cold.
- **Second-stage tail against delay.** With the 4/0.35 µm clamps a 2/0.15 µm tail gave 879 fJ at tt and a 1/0.15 µm tail 826 fJ, but the decision at ss_hot went to 2.20 ns (2.05 ns with 2/0.15 µm, taken with the 6/0.35 µm clamps). It is 1.5/0.15 µm.
- **Mid taps pulled low by early releases.** With the tap gate of the study (pfet_01v8 3/0.15 µm and a pfet_01v8_lvt 0.55/0.35 µm), tap 8 moved by -15.4 mV at ss_hot and -13.2 mV at ff_hot, with taps 1 and 2 at -10 to -11 mV at ff_hot (adc_transitions). ss_cold stayed within 6.4 mV (tap 15). Slices at the low and middle taps that release early fire their state-driven compensation while tap 8 still integrates. The low-Vt tap gate is now 0.42/0.5 µm, and the clock-edge compensation device 2/0.5 µm, since it lifted vin ahead of the earliest releases at ff_hot. That brought ff_hot to 5.8 mV and tap 8 at ss_hot to -13.4 mV, but moved taps 14 and 15 at ss_cold from +3.6 and +6.4 mV to +9.7 and +10.4 mV, so the clock-edge device trades ss_cold's top taps against ff_hot's bottom taps. Tap 8 stays the worst at tt (-11.0 mV) and ss_hot, so the release still depends too gently on the tap voltage.

## Converter

- **Codes one to three low over the staircase (R2 in practice).** The first whole-converter run at tt read every code from 1 LSB low at the bottom to 3 LSB low at the top, with the slice figures all in order. A fifteen-slice fixture with DC taps (vin 1.125 V through 200 Ω) showed why. The fifteen 6 µm² pairs pulled vin down by 150 mV at the tail's turn-on, and vin was still 40 mV low when the precharge released 0.25 ns later. The slices that decide early then drop their pair's drain into triode, which draws a second charge from vin, so vin sat 40 to 50 mV low through the whole integration. The single-slice benches see one fifteenth of this. The pair is now 3/0.5 µm (a quarter of the gate area) and the precharge release is about twice as late, which leaves vin 9 to 17 mV low during integration (0.775 to 1.425 V, tt), and the second-stage tail is 2/0.15 µm to win back the delay. The cost is offset, listed under signoff/pending.
- **Top codes one low at ss_cold (open).** With the smaller pair every corner converts the staircase but ss_cold, where codes 12 to 15 read one low and one mismatch sample never reaches code 15. At 1.62 V and -40 C the top slices still see vin 15 to 20 mV low during integration, and the pair at the 1.45 V tap has little drain headroom, so the decision leans towards the tap. A standard-Vt pair of the same area fixed code 12 but stretched the decision at the 0.75 V tap to 3.6 ns (ss_hot) and 4.9 ns (ss_cold). The row stays in signoff/pending.
- **Sampling the inputs onto the pair's gates.** A transmission gate and a 200 fF MIM capacitor on each input, opened at the clock edge, kept vin clean but let the floating gates droop by 50 mV when the tail turned on. The decision took 3.45 ns at ss_hot and did not finish at ss_cold. Not used.
- **Native switches for headroom at the top tap.** nfet_03v3_nvt series switches raised the offset sigma at 1.45 V and ss_hot to 6.4 mV (12 samples). Not used.

## Benches

- **Time reversal in d_cosim.** With `xtrtol=7` (trtol back to 7 for XSPICE devices) the converter benches ran about a third faster, but the Icarus shim then reported "time reversal" after rejected timepoints and ngspice flagged the runs as failed. The option is not used.
- **Local runs without the sign-off command's ngspice settings.** Runs without `ngbehavior=hsa` read 2.16 ns instead of 2.32 ns for the decision delay at ss_hot, and a lower offset at 1.45 V. Checking decks now use the same .spiceinit.
- **A small .tran step caps the time step.** A 20 ps print step also limited the internal step and cost 14 s for each offset run. The slice decks print at 100 ps with a 500 ps largest step.
- **Clock-pin energy from the positive part of the pin current.** Integrating only the inward current on 100 ps print points read 264 to 293 fJ per conversion for the two clock pins, because the pin current rings about zero. The net charge into each pin while it is high reads 80 fJ and is what cmp_energy prints.
- **Slice benches with real neighbours are slow.** Fifteen slices and a copy of the clock trunk and leaves make cmp_offset take 138 s of CPU for its 31 cycles at tt, against the 12 s aimed at, cmp_delay 170 to 200 s at the slow corners and adc_transitions 15 to 18 minutes for 134 cycles of the whole core.
- **Offset search window too narrow at the top tap.** Among its neighbours the slice at the 1.45 V tap switches 11 to 16 mV above its tap at ss_cold (cmp_offset, mismatch samples), close to the first search window of ±17.5 mV, so a sample just outside it would have voided the run. The coarse staircase now spans ±30 mV in 4 mV steps, and the fine one covers 4.5 mV in 0.25 mV steps, 39 cycles in all.
