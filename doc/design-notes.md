# Design notes

Failures met while building the converter, each with its cause and the fix that went in, or the reason it is still open.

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
- **clk to clkb skew.** With the clkb trunk delayed by a pass gate alone, clk and clkb were 32 ps apart at ss_cold. A weak cross-coupled inverter pair between the two trunks held them within 9 ps for 28 µW. The pair was as large as a trunk driver and has since been removed (see the next note).
- **Tree power with the new slice loads.** Loaded with 40 fF per clk leaf, 20 fF per clkb leaf and 83 fF on clk_logic, the first cut's tree drew 0.73 mW at tt, of which 0.31 mW charges the pins and 0.41 mW went into its own drivers and wires, and its clk leaves rose in 138 ps at ss_cold. Every stage had been sized for both edges. Now only the sampling edge (clk rising, clkb falling) is fast. In each stage the device that drives it is sized and its partner is small, and the cross-coupled pair is gone. The drivers and wires draw 0.29 mW at tt, clk rises in 121 ps and clkb falls in 92 ps at ss_cold, and the reset edges take 240 to 390 ps. The leaf PMOS sets most of the rest at about 0.6 µW per µm of width (15 leaves). A 15 µm leaf PMOS gives a 104 ps rise at ss_cold for 0.31 mW, and a 10 µm one 140 ps for 0.27 mW.
- **clkb's sampling edge without the pair.** With the pair removed, the pass gate and the trunk_clkb PMOS set where clkb falls. An 8 µm trunk_clkb PMOS left clkb 49 ps late at tt and 102 ps late at ss_cold, and a 16 µm one left it 22 ps early. A smaller pass gate (2 µm NMOS and PMOS) made the clkb path follow the clk path over the corners, and a 15 µm trunk_clkb PMOS put the two edges within 2 ps at tt, ss_hot and ss_cold and 11 ps at ff_hot. The larger clk_logic leaf (see Benches) loads trunk_clk a little more, so the final tree holds them within 5 ps, and 14 ps at ff_hot.
- **pfet_01v8_hvt at W = 4 µm, nf = 2.** The leaf and trunk_clkb PMOS use this geometry. It was run at all four corners before it joined the generator's list.

## Comparator and latch

- **Pair drains clamped by standard-Vt switches.** The series switches held the pair's drains at vdd less a body-biased threshold, so at the 1.45 V tap and 1.62 V the pair sat in triode and the offset sigma reached 9 mV. The switches are low-Vt now.
- **Standard-Vt pair too slow at the bottom tap.** nfet_01v8 pairs decided in 2.8 to 3.5 ns at the 0.75 V tap at the slow corners. The pair is nfet_01v8_lvt, 6/1 µm in three fingers.
- **Low-Vt model bins.** nfet_01v8_lvt at W = 4 µm and nf = 2 fails ngspice's model check (negative Pclm) at ff with L = 0.15 µm and at every corner with L = 1 µm. Every low-Vt geometry in the cell was run at all four corners.
- **Small switches dominated mismatch.** At 0.6 µm² the switches set most of the offset. They are 2 µm² now.
- **Crowbar current in the second stage.** A 4/0.15 µm PMOS tail pushed a slice to about 80 µW. A 1.5/0.3 µm tail brings it to 53 to 58 µW at tt.
- **Memory between cycles.** The pair's drains and the tail node floated in reset and carried the last decision forward. At ff and 1.62 V an input of 1.525 V against the 1.45 V tap was decided low right after a 0.675 V cycle. PMOS devices reset both drains while clk is low. The first cut also lifted the tail node to vdd, which the revised comparator no longer does, because that charge came from vin. The memory check was not repeated on the revised comparator.
- **Non-monotonic decisions near threshold.** With a weak 1/1 µm control pair the first stage resolved late, and the second stage's edge coupled back into fn and fp. A 0.5 mV staircase read 000011100011111. A low-Vt 2/0.5 µm control pair fixed it.
- **State-dependent latch load.** A NOR latch loads outp and outn differently with the state it holds. Each input now goes through an identical inverter into a NAND latch.

## Revised comparator

The revised comparator has a 12/0.5 µm low-Vt pair in two fingers, a tail cut by the decision, charge-compensation devices on inp and a precharge release that comes early at the low taps. The notes below come from its slice benches with fourteen clocked neighbours and from adc_transitions on the whole core, all nominal unless a sample count is given.

- **Neighbour charge moves the slice's own transition.** With fourteen clocked neighbour slices on vin the slice at the 0.75 V tap switched 2.6 to 4.4 mV below its tap at ss_hot and ss_cold (cmp_delay), so cmp_delay now finds that transition before it alternates the overdrive about it. The single-slice offset at tt and 1.1 V read -10.4 mV nominal with the first sizes (cmp_offset, tt, no mismatch).
- **Second-stage crowbar after the late release.** With its tail on clkb the second stage drew current from the clock edge until fn and fp fell, because the fn/fp-driven resets held both outputs low against the tail. That cost 334 fJ of 1257 fJ per conversion at tt (cmp_energy with a per-device breakdown). The tail is now gated by the delay chain's first node, so it turns on with the release. It drew 224 fJ then, and the decision at ss_hot moved from 2.04 to 2.05 ns.
- **Clamp gates on the delayed clock.** Four 6/0.35 µm clamps put about 70 fF on clkd, 174 fJ per conversion through the delay chain's output stage and 186 fJ of drain refill. A weaker output NMOS in the delay chain saved nothing, since the charge is the clamp gates' and not crowbar. The clamps are 4/0.35 µm now (128 and 164 fJ), with the clocked tail at 1/0.5 µm, which keeps its on-resistance and quarters its gate. The slice then drew 1063 fJ and decided in 2.06 ns at ss_cold.
- **Second-stage tail against delay.** With the 4/0.35 µm clamps a 2/0.15 µm tail gave 879 fJ at tt and a 1/0.15 µm tail 826 fJ, but the decision at ss_hot went to 2.20 ns (2.05 ns with 2/0.15 µm, taken with the 6/0.35 µm clamps). It is 1.5/0.15 µm.
- **Mid taps pulled low by early releases.** With the tap gate of the study (pfet_01v8 3/0.15 µm and a pfet_01v8_lvt 0.55/0.35 µm), tap 8 moved by -15.4 mV at ss_hot and -13.2 mV at ff_hot, with taps 1 and 2 at -10 to -11 mV at ff_hot (adc_transitions). ss_cold stayed within 6.4 mV (tap 15). Slices at the low and middle taps that release early fire their state-driven compensation while tap 8 still integrates. The low-Vt tap gate is now 0.42/0.5 µm, and the clock-edge compensation device 2/0.5 µm, since it lifted vin ahead of the earliest releases at ff_hot. That brought ff_hot to 5.8 mV and tap 8 at ss_hot to -13.4 mV, but moved taps 14 and 15 at ss_cold from +3.6 and +6.4 mV to +9.7 and +10.4 mV, so the clock-edge device trades ss_cold's top taps against ff_hot's bottom taps. Tap 8 stays the worst at tt (-11.0 mV) and ss_hot, so the release still depends too gently on the tap voltage.
- **Where the slice's energy goes.** At tt the slice draws 851 fJ per conversion with its clock pins (cmp_energy, tt, vin ±25 mV about the 1.1 V tap). The second-stage tail takes 183 fJ, the drain refill 177 fJ, the clamp gates on clkd 128 fJ, the fn/fp precharge 108 fJ, the compensation drivers and their dummies 123 fJ, the latch 77 fJ, the control pair 39 fJ, the delay chain's first stage 29 fJ, the decision NOR 26 fJ and the clock pins 71 fJ. A 10 mV shift of one gate at ss_cold and 1.45 V moves the transition by -0.25 mV for a precharge device, -1.25 mV for a drain reset and -3.0 mV for a series switch, which refers 0.2, 0.9 and 1.6 mV of the kit's pair mismatch to the input. Those steps are read on a 0.25 mV staircase with about 0.5 mV of history in the decision, so the precharge figure is an upper bound.

- **Extracted transitions at tt.** With every slice extracted, adc_transitions at tt finds tap 8 at 1.076 V against its 1.100 V (−25 mV) and tap 15 at 1.418 V against 1.444 V, below its window, so the run gives no figure (`signoff sim signoff/gabrine.toml adc_transitions --corner tt`). The staircase then reads levels 7 to 14 one code high (adc_function, tt, 48 of 96). Cutting the tap boost's pull-down to the minimum 0.42/0.15 µm, the layout following, moved tap 15 to −15 mV and left tap 8 at −25 mV, so the slice at tap 1 is not the only early one that disturbs tap 8. Not kept.

- **State-fired compensation too strong once drawn.** With every slice extracted, the slice at the 1.1 V tap switched 30.5 mV below its tap at tt, and the one at 1.45 V 26.5 mV below (cmp_offset, no mismatch, fourteen extracted neighbours). A probe with vin held at 1.1 V showed vin 30 to 80 mV above its source while slice 8 integrated. The seven slices below it decide early and their 12/0.5 µm device on fnb and 8/0.5 µm device on pbuf push vin up meanwhile. Removing both left the top tap 20.5 mV high at tt and 31.5 mV at ff_hot, since the winners' pair drains then draw their triode charge unreturned. The variants run on the extracted slice, as transition minus tap at 0.75, 0.8, 1.1, 1.4 and 1.45 V (mV):

  | fnb device | pbuf device | tt | ss_hot | ss_cold | ff_hot |
  |---|---|---|---|---|---|
  | 12/0.5 | 8/0.5 | 0.5, -, -30.5, -, -26.5 | 0.5, -, -24.5, -, -10.5 | 2.5, -, 6.5, -, 13.5 | -0.5, -, -1.5, -, below -32 |
  | none | 8/0.5 | 0.5, 0.5, -10.5, 0.5, 6.5 | 0.5, 0.5, -9.5, -0.5, 3.5 | 2.5, 2.5, -16.5, -0.5, -1.5 | 0.5, 0.5, 5.5, 26.5, 31.5 |
  | 3/0.5 | none | 0.5, 0.5, -9.5, -2.5, 0.5 | 1.5, 1.5, -4.5, 2.5, 5.5 | 1.5, 1.5, 6.5, -3.5, 25.5 | 0.5, 1.5, 2.5, -4.5, -6.5 |
  | 3/0.5 | 2/0.5 | 0.5, 0.5, -13.5, -8.5, -5.5 | 0.5, 0.5, -8.5, -2.5, 0.5 | 1.5, 2.5, 11.5, -1.5, -1.5 | 0.5, 0.5, 1.5, -4.5, -10.5 |
  | 3/0.5 | 4/0.5 | 0.5, 0.5, -16.5, -12.5, -8.5 | 0.5, 0.5, -11.5, -5.5, -1.5 | 1.5, 3.5, 6.5, -8.5, 11.5 | 0.5, 0.5, 2.5, -4.5, -12.5 |
  | 3/0.5 | 8/0.5 | 0.5, 0.5, -20.5, -16.5, -10.5 | 0.5, 0.5, -16.5, -8.5, -4.5 | 1.5, 3.5, 6.5, 10.5, -0.5 | -0.5, 0.5, 1.5, -4.5, -12.5 |
  | 2/0.5 | 2/0.5 | 0.5, 0.5, -9.5, -2.5, 1.5 | 0.5, 0.5, -6.5, 0.5, 3.5 | 1.5, 1.5, 7.5, -1.5, -2.5 | 0.5, 0.5, 2.5, 1.5, -0.5 |

  Each row was drawn (the layout script's sizes), extracted and run with `signoff sim signoff/gabrine.toml cmp_offset --corner tt,ss_hot,ss_cold,ff_hot --at vcm=0.75,0.8,1.1,1.4,1.45 --samples 0`, on the bench with a 1 mV finest step (the first row's 0.8 and 1.4 V points were not run). The fnb device returns its charge at the first-stage decision, close to when a winner's pair drain falls into triode, and the pbuf device about a gate delay after the second stage, so the two trade the fast corner's top taps against tt's middle. Both are now 2/0.5 µm, and every one of these transitions lies within 9.5 mV of its tap. They were later drawn as single fingers (below).

- **Minimum-length PMOS leaked in power-down.** With pd high every slice holds fn and fp at vdd and its outputs low, so five pfet_01v8 devices at L = 0.15 µm sit off with the full supply across them. At ff_hot they drew 640 nA a slice and 9.66 of the converter's 9.82 µA from vdd (adc_powerdown, ff_hot, with the supply of each block measured apart): the fnb and fpb inverters 95 nA each, the pbuf inverter 95 nA, the latch's NAND pull-ups 190 nA, the pull-up of the delay chain's output 136 nA and the second-stage tail 30 nA. A 2 µm pfet_01v8 leaks 95 nA at L = 0.15 µm, 20 nA at 0.16 µm, 4.8 nA at 0.17 µm and 1.5 nA at 0.18 µm there. Lengthening the three compensation drivers' PMOS to 0.18 µm moved the top transitions by 6 to 8 mV (adc_transitions at ff_hot, 13.8 mV with 2.4/0.18 µm and 15.8 mV with 2/0.18 µm against 7.8 mV), since they time the state-fired compensation, so they stay at 2/0.15 µm. The latch's four NAND pull-ups are 2.4/0.18 µm now, which brings the power-down current at ff_hot from 9.86 to 7.05 µA and leaves room for the routed encoder, at a cost of 0.16 ns of decision delay at ss_cold (4.18 ns) and 0.11 ns at ss_hot (3.81 ns) on the extracted slice (`signoff run signoff/gabrine_slice.toml`). The delay chain's pull-up and the second-stage tail set the release and the regeneration and were left at 0.15 µm.

## Slice layout

- **Wiring doubles the decision delay.** The drawn slice decides in 3.81 ns at ss_hot and 4.16 ns at ss_cold (cmp_delay with fourteen clocked neighbours, 5 mV at the 0.75 V tap), against 2.08 and 2.14 ns on the schematic. Its transition also moves from −2.9 to +0.4 mV at ss_hot. Magic extracts 189 fF of wiring in all, 14 to 15 fF on fn and fp, 8 to 9 fF on the pair drains and 10 to 12 fF on outp and outn. On the earlier single-slice cmp_delay bench and the comparator's previous sizes, with every wiring capacitor of the extracted netlist scaled by 0, 0.25 and 0.5, the slice decides in 2.24, 2.61 and 2.97 ns at ss_hot (3.71 ns unscaled), and removing the wiring of one net group at a time shows no single culprit (fn and fp 0.6 ns, pair drains 0.45 ns, tg, outp and outn, clki and the compensation drivers 0.2 to 0.3 ns each). About half of the wiring sat in the generated devices themselves, whose contact stripes carried metal1 over their whole width. Leaving the stripes in local interconnect with one via at the end cut the total from 211 to 192 fF and the delay at ss_hot from 3.83 to 3.69 ns (before the comparator's last resizing). Tighter track pitch, finger splits and row reordering moved the delay by less than 0.1 ns. Not fixed: the comparator needs about 1.5 ns of margin on the schematic to meet the limit once drawn.
- **Asymmetric routing.** In the first routing (on the first-cut comparator) the tracks of fn and fp were packed independently and a latch node ran beside fn only, with 2.25 fF from qb to fn against 0.5 fF to fp, and 2.1 fF from clk to outp against 0.7 fF to outn. At 5 mV overdrive and ss_hot the output never fell. The same happened later when the whole delay chain sat on one side of the rows. Mirrored nets now share one track where their spans allow, their spines are mirrored about the pair's centre line, devices right of the centre use their left stripe as drain, and the delay chain is split over both row ends. Both polarities are decided since.
- **Notches between via pads.** A 0.3 µm metal3 spine under 0.42 µm via2 pads left 0.18 µm notches between pads on adjacent tracks (met3.2). Spines and pads are both 0.34 µm wide now. A 0.14 µm metal2 track under 0.26 µm via1 pads gave the same fault in metal2 (met2.2), so tracks are 0.26 µm wide.
- **Tap cell in the wrong units.** The tie cells were painted before the script set internal units, so Magic read the coordinates as lambda and drew them twice the size over their neighbours (534 errors). The script sets `units internal` and `snap internal` before it paints anything.

- **Where the extracted slice loses its time.** Probing the slice under test in cmp_delay at ss_hot (5 mV about its own transition, nominal) puts the release of the precharge 0.84 ns after its clock leaf against 0.38 ns on the schematic, because the slow pull-down of the delay chain and the tap boost now drive 13 fF more on clki and 16 fF more on clkd. From the release, fn takes 1.74 ns to fall to 1.2 V against 1.0 ns (15 fF more on fn and fp, 8 fF more on each pair drain), the second stage 0.73 ns against 0.42 ns to switch, and the latch 0.33 ns against 0.24 ns. No single net holds the loss, so decision_delay stays open.

## Converter

- **Codes one to three low over the staircase (R2 in practice).** The first whole-converter run at tt read every code from 1 LSB low at the bottom to 3 LSB low at the top, with the slice figures all in order. A fifteen-slice fixture with DC taps (vin 1.125 V through 200 Ω) showed why. The fifteen 6 µm² pairs pulled vin down by 150 mV at the tail's turn-on, and vin was still 40 mV low when the precharge released 0.25 ns later. The slices that decide early then drop their pair's drain into triode, which draws a second charge from vin, so vin sat 40 to 50 mV low through the whole integration. The single-slice benches see one fifteenth of this. The pair is now 3/0.5 µm (a quarter of the gate area) and the precharge release is about twice as late, which leaves vin 9 to 17 mV low during integration (0.775 to 1.425 V, tt), and the second-stage tail is 2/0.15 µm to win back the delay. The cost is offset, listed under signoff/pending.
- **Top codes one low at ss_cold (open).** With the smaller pair every corner converts the staircase but ss_cold, where codes 12 to 15 read one low and one mismatch sample never reaches code 15. At 1.62 V and -40 C the top slices still see vin 15 to 20 mV low during integration, and the pair at the 1.45 V tap has little drain headroom, so the decision leans towards the tap. A standard-Vt pair of the same area fixed code 12 but stretched the decision at the 0.75 V tap to 3.6 ns (ss_hot) and 4.9 ns (ss_cold). The row stays in signoff/pending.
- **Sampling the inputs onto the pair's gates.** A transmission gate and a 200 fF MIM capacitor on each input, opened at the clock edge, kept vin clean but let the floating gates droop by 50 mV when the tail turned on. The decision took 3.45 ns at ss_hot and did not finish at ss_cold. Not used.
- **Encoder loads below the next stage (R16).** clk_logic carried 15 fF in the core against the encoder's 38 flip-flops. Until the routed encoder replaces the RTL, the core loads clk_logic with 83 fF (100 µm of wire and 38 CLK pins of sky130_fd_sc_hd__dfrtp_1 or dfrtn_1 at 1.79 fF, from the kit's tt Liberty) and each thermometer line with 9.5 fF (50 µm of wire and one D pin at 1.98 fF). With these loads and the lighter clock tree the converter draws 1.55 mW at tt on true time points (adc_dynamic), against 1.66 mW for the first cut.
- **Native switches for headroom at the top tap.** nfet_03v3_nvt series switches raised the offset sigma at 1.45 V and ss_hot to 6.4 mV (12 samples). Not used.

## Encoder

- **Ones count at the slow corner.** The ones count maps onto nine full-adder stages between the rising-edge copy of the thermometer code and the code register, and each sky130_fd_sc_hd__fa_1 takes 1.1 to 1.2 ns at ss, 100 C and 1.60 V. The path to code[2] had −0.071 ns of slack after clock tree synthesis and −0.085 ns on global-route parasitics. The stock repair upsized one cell and then two, and the routed encoder ends with 0.487 ns of setup slack at the slow corner on extracted parasitics. The code register's full cycle is what keeps this path inside 10 ns.
- **Corners renamed in the timer.** The report session first stopped on `invalid command name "sta::find_corner"`, because the OpenSTA inside OpenROAD 26Q2 calls corners scenes. flow/report.tcl asks sta::worst_slack_scene for each scene and prints it through sta::format_time, since the raw value is in seconds.
- **Physical cells missing from the flow's netlist.** The stock 6_final.v is written without physical-only cells, so it lacks the 50 taps and 355 fillers. flow/report.tcl writes its own netlist from 6_final.odb with power pins and every placed cell. The stock sky130hd flow places no decap cells, and the kit's tap and filler subcircuits hold no devices, so the leakage in the benches comes from the 114 logic cells.
- **Encoder power above the plan's share.** The plan gave the logic about 0.2 mW at tt. With the routed encoder adc_dynamic reads 2.79 mW against 2.52 mW with the RTL, so the encoder draws 0.28 mW. The encoder alone with its thermometer lines held still draws 0.13 mW from its clock tree and flip-flops (a scratch deck at tt, clk_logic through 50 Ω with 100 ps edges). The stock flow also puts a sky130_fd_sc_hd__clkdlybuf4s15_1 behind every port (16 inputs, 5 outputs). Its share of the rest was not measured. The power row was already missed and stays in signoff/pending.
- **Flip-flop loads counted twice.** gabrine_core still carries the estimated loads of the encoder's flip-flops, 68 fF on clk_logic and 2 fF on each thermometer line, beside the routed encoder, which now loads those lines itself. At tt the extra 68 fF costs about 0.02 mW (68 fF × (1.8 V)² × 100 MHz), under 1% of the power figure, and the thermometer lines' share is smaller still. The core is left as it is.
- **Power-down share and the Liberty.** adc_powerdown reads 9.92 µA at ff_hot with the routed encoder against 9.86 µA with the RTL. A scratch copy of the bench that feeds the encoder from a supply of its own gives the encoder 24.6 nA, and the rest of the rise (35 nA) is drawn by the core. Its latch states in power-down were not saved in the run with the RTL (therm14 was high and therm0 and therm7 low in this one), so the cause of that part is open. The encoder alone, with pd high and its inputs all low or all high, leaks 23 and 25 nA. The ff_100C_1v95 Liberty's cell_leakage_power adds up to 2.28 µW, about 1.2 µA, for the same cells, fifty times the transistors' figure. The kit's cell SPICE gives no junction areas, so drain-junction leakage is missing from the simulated figure, though that alone does not explain the gap. With the RTL and the encoder's 24.6 nA the row held with 0.08 µA to spare, so the latch's NAND pull-ups were lengthened (Revised comparator, minimum-length PMOS), and with them and the routed encoder the row reads 7.10 µA at ff_hot (`signoff sim signoff/gabrine.toml adc_powerdown --corner ff_hot`). The Liberty's 1.2 µA would still fit.
- **The flow under a parallel make.** In the clean-clone CI run, `make -j 4 all` handed its job server down to the stock flow, which then stopped at floorplan (no rule to make 2_1_floorplan.sdc). flow/run.sh clears MAKEFLAGS before it calls the flow, and `make -j 4 flow` then ran in 159 s.
- **Benches slower with the encoder on transistors.** adc_dynamic took 920 s of analysis at tt against 273 s with the RTL, and 1103 s at ss_cold. adc_powerdown at ff_hot took about 240 s against 76 s. adc_dynamic's time-out is now 45 minutes. At ss_cold the routed encoder's pins agreed with the RTL replay on all 64 conversions, as at tt, and kickback read 4.76 mV.

## Real-number model

The notes below compare the model's transitions with the whole core's at tt, no mismatch (model_match, or the same decks and model run by hand on its folder). The core's own transitions were 1.0, -0.1, 0.7, -0.4, -1.6, -2.7, -3.8, -7.0, -6.2, -5.3, -2.4, -1.6, 1.3, 4.1 and 7.0 mV from taps 1 to 15 (2 mV search).

- **The slices' currents add up on the bus.** The input currents of the fifteen independent slices, each measured with its input held through 10 Ω at the overdrive it sees in the core, were summed and passed through 200 Ω and the bus capacitance (45 fF of wire and 15 x 45 fF of inputs). The result followed the core's vin within a few mV at the levels of taps 1, 8 and 15, including the 33 to 49 mV dip 0.5 ns after the pin edge and the 20 mV rise at 2.2 ns at tap 15. A model that sums per-slice charge through the source is therefore sound, and its errors lie in how it places and weighs the charge.
- **A smooth charge law misses the slices near their own transition.** A tanh law with a linear term, fitted to each phase's charge against overdrive, left errors of 3.7 to 5.3 fC in the integrate phase, because a slice near its threshold draws 10 to 20 fC while it integrates and a far one 2 to 5 fC. The model now holds each phase's charge at the 18 measured overdrives and interpolates. With phase windows that ended at the fn/fp crossing the model's bus came 0.2 to 0.4 ns early against the core, since the compensation returns its charge just after the latch output moves. The decide phase now starts at the measured decision time at each overdrive, and the integrate charge is placed in the stretch before it.
- **The top slices read their input before the precharge release.** With each slice deciding on the bus averaged from its release (1.53 ns after the pin edge at taps 9 to 15) to the end of its integration, the model put tap 15 at -8.9 mV against the core's +7.0 mV. A search for the time at which a 5 mV step across the transition stops being read (apertures deck) puts the aperture at 1.28 to 1.47 ns at tt, before the release of the top slices, where the pair's drains are still clamped and the bus is still low after the clock-edge dip. With that aperture the model follows the core's sign at every tap. The largest difference was 0.209 LSB at tap 12 (model +8.9 mV, core -1.6 mV) with the aperture on a 62.5 ps grid and taken at the grid point below it. With a 31 ps grid, the aperture at the centre of its bin and each decision timed at the comparator outputs, it is 0.114 LSB (`signoff sim signoff/gabrine.toml model_match --corner tt`). The model still puts the top taps 5 mV higher than the core and tap 8 5 mV lower.
- **Decisions that the latch output does not show.** At ss_cold the slice decks read a ±4 mV input against its sign in some cycles right after a run of -50 mV cycles, so the latch output did not move and the decision could not be timed from it (the memory noted under Benches). Decisions are now timed at outp and outn, which rise on every decision, plus the slice's median delay to its latch output, and the regeneration law is fitted only to decisions with the overdrive's sign.
- **Aperture skew from the tap-dependent release.** The apertures spread over 1.28 to 1.47 ns at tt, against the 10 ps that the plan allowed, because the release follows the tap. At the near-Nyquist tone's 126 mV/ns that is up to 24 mV, about half an LSB, which is the main reason that model_tone reads 23.37 to 23.88 dB at tt against the 24 dB stretch row and 25.8 dB for an ideal 4-bit quantiser. This is a finding about the circuit, not the model, and it is not mended here.

## Benches

- **Ramp that stopped short of code 15 (R14).** The ramp ran from 0.675 to 1.525 V, so where the top transition lay above 1.525 V code 15 never came and code 14 held the rest of the record. The histogram still gave a DNL figure (0.48 LSB at ss_cold, sample 3). The ramp now runs from 0.6 to 1.6 V (2 LSB past each end, 400 conversions at 20 per LSB), a record without code 0 or code 15 gives no DNL and fails, and the resolution of the figure (one conversion per code, 0.05 LSB) is printed beside it as dnl_resolution_lsb. The known-answer test that expected a DNL from a record without code 15 now expects none, for either end code. post's one handler for MeasureError, OSError and ValueError became two, so that a MeasureError still prints the figures measured before it (missing_codes), and every error still fails the post. The ramp was later cut to 12 conversions per LSB inside the range (below).
- **Staircase blind to latency (R15).** The staircase check skipped two cycles after each source edge, so a code arriving one or two cycles later than the stated two cycles still read right on every checked conversion. Every conversion sampled after the source edge is now checked, and known-answer tests on synthetic records show that a latency of 1, 3 or 4 cycles, swapped code bits and a missing valid all give code errors.
- **Power-down current read as unmeasured.** At ss_cold the converter draws 1.6 nA in power-down, printed as 0.0016 µA, which the sign-off command reads as a figure that lacks its unit prefix. adc_powerdown lists pd_current_ua under as_printed.
- **Time reversal in the Icarus shim after the tree was lightened.** With clk_logic driven by a 10/3 µm leaf into its 83 fF, adc_dynamic stopped at ss_hot with 35 "time reversal" errors from the Icarus shim, each about 0.53 ns after a rising pin edge, where clk_logic crosses the bridge threshold (2 at ss_cold, none at tt and ff_hot). `.options interp` did not change this, and a 0.1 ns largest step made it worse (74). The clk_logic leaf is now 20/6 µm, as in the first cut, and adc_dynamic runs clean at ss_hot. Bridge and co-simulation delays of 1 ps instead of 10 ps also ran clean for the half of the record that was simulated.
- **Ramp run time (R20).** At tt with the first cut's clock tree, `.options klu` ran the 4 µs ramp in 1594 s of analysis time against 2258 s without it, and all 411 conversions of the record were unchanged, so adc_ramp keeps it. With the lightened tree and the half-size clk_logic leaf the same ramp took 2258 s with klu, so the lightened tree costs simulation time (its slow reset edges are the likely cause, not checked). The full-size clk_logic leaf cut adc_dynamic at tt from 519 s to 465 s, and the ramp has not been timed again with it.
- **Ramp without d_cosim.** The encoder in d_cosim forces trtol to 1, which doubled the ramp's run time. adc_ramp and adc_ramp_fine now print pd, clk_logic and the fifteen thermometer lines instead, and post replays them through the encoder RTL in Icarus, with each line read high above VDD/2 and checked at every falling clock edge, where the encoder takes it. Over a 740 ns part of the ramp (0.6 to 0.9 V over 600 ns, no mismatch), all 67 conversions read the same codes and valid in both versions, at tt in 216 s of analysis time against 468 s with d_cosim, and at ss_cold in 261 s against 529 s. With `.options interp` on a 0.1 ns grid the printed lines reached hundreds of volts next to the clock edges, so these decks print every accepted time point, about 15 MB of log for the 4 µs ramp.
- **Measures on the print grid (R13).** `.options interp` put every .meas of adc_dynamic on its 1 ns print grid, locked to the clock phase, and power read 18% low. adc_dynamic runs without it. The decks that only print codes for the post script keep it, because it keeps their logs small and no .meas reads from them.

- **Time reversal in d_cosim.** With `xtrtol=7` (trtol back to 7 for XSPICE devices) the converter benches ran about a third faster, but the Icarus shim then reported "time reversal" after rejected timepoints and ngspice flagged the runs as failed. The option is not used.
- **Local runs without the sign-off command's ngspice settings.** Runs without `ngbehavior=hsa` read 2.16 ns instead of 2.32 ns for the decision delay at ss_hot, and a lower offset at 1.45 V. Checking decks now use the same .spiceinit.
- **A small .tran step caps the time step.** A 20 ps print step also limited the internal step and cost 14 s for each offset run. The slice decks print at 100 ps with a 500 ps largest step.
- **Clock-pin energy from the positive part of the pin current.** Integrating only the inward current on 100 ps print points read 264 to 293 fJ per conversion for the two clock pins, because the pin current rings about zero. The net charge into each pin while it is high reads 80 fJ and is what cmp_energy prints.
- **Slice benches with real neighbours are slow.** Fifteen slices and a copy of the clock trunk and leaves make cmp_offset take 138 s of CPU for its 31 cycles at tt, against the 12 s aimed at, cmp_delay 170 to 200 s at the slow corners and adc_transitions 15 to 18 minutes for 134 cycles of the whole core.
- **Offset search window too narrow at the top tap.** Among its neighbours the slice at the 1.45 V tap switches 11 to 16 mV above its tap at ss_cold (cmp_offset, mismatch samples), close to the first search window of ±17.5 mV, so a sample just outside it would have voided the run. The coarse staircase now spans ±30 mV in 4 mV steps, and the fine one covers 4.5 mV in 0.25 mV steps, 39 cycles in all.
- **The offset search dominated CI.** With fourteen clocked neighbours the coarse and fine staircases took 45 cycles, 140 to 165 s a run, and the offset row's 360 runs would have taken about 16 CPU-hours on the extracted slice. cmp_offset now finds the transition by successive approximation in one run. Six trials halve a 64 mV window about the tap to 1 mV, and each trial's decision is held on a bench sample-and-hold that sets the next level. A run takes about 50 s at ss_hot on the extracted slice. At tt and 1.1 V the nominal slice read -11.25 mV (seven trials) against -10.4 mV from the staircase, within the staircase's step and the slice's decision history.
- **Schematic neighbours broke the offset bench.** To save time the neighbours in the slice benches were once made the slice's schematic, with only the slice under test extracted. At ss_hot and 0.75 V two mismatch samples moved by 0.5 and 1.0 mV, but at ss_cold the slice under test then read high at every trial down to 31 mV below its tap, at 1.1 V and 1.45 V, nominal and with mismatch, so every run gave no figure. The schematic neighbours decide about 1.7 ns earlier than the extracted slice and fire their compensation while it still integrates. All fifteen slices of the slice benches are the extracted slice again.
- **The sign-off settings double the analysis.** Under the command's ngspice settings one cmp_offset run (ss_cold, extracted) took 88 s of analysis, against 54 s with the same settings less the HSPICE compatibility mode and 43 s with none of them, while the expansion of the kit's subcircuits took 6 s against 45 s with none. Every bench time quoted here was taken under the command's settings.
- **The ramp and the other converter benches in CI's time.** On the revised comparator a 300 ns piece of the converter took 120 s of analysis with the encoder in d_cosim and 58 s without it, and ss_cold ran about a third slower than tt, so the sixteen ramps alone would have filled two hours of the machine. adc_ramp, adc_dynamic and adc_wakeup now print the encoder's inputs and replay them through the RTL in Icarus, with each line taken where it crosses vdd/2, as the d_cosim bridge takes it. adc_function and adc_powerdown keep the encoder in d_cosim, so the logic still acts inside one whole-converter run. The ramp runs 12 conversions per LSB (±0.08 LSB) between 1 LSB below tap 1 and 1 LSB above tap 15, and 4 per LSB over the 2 LSB past each end, and post refuses a record whose end transitions fall on the fast part. `make fine-ramp` runs 100 per LSB outside CI.
- **Replay that refused late decisions.** The first replay failed a run whenever a thermometer line was between levels, or moved in the same print step, at a fall of clk_logic. At the slow corners the extracted slices decide within about half a nanosecond of that fall near their thresholds, so such a run would have given no figure. The replay now takes each line where it crosses vdd/2, interpolated between printed points, in the order in which the lines cross, and the known-answer tests check a decision just before and just after the fall.
- **Staircase edges on a level's bound.** With six cycles a level, an edge that landed on a level's last bound was counted or not depending on rounding, so one level checked five conversions. Edges within rounding of a bound now count as inside.
- **The sign-off run does not fit CI's two hours.** In a clean-clone `bash .ci/run` on 8 cores, with eight runs at a time, adc_function took 1950 to 2270 s a corner with the encoder in d_cosim and adc_ramp 1310 to 1360 s a sample at tt. One cmp_offset run with fifteen extracted slices takes about 80 s alone at ss_cold and 120 s with the machine full. The offset row's 360 runs then need about 480 to 720 CPU-minutes and the ramp's sixteen about 400, against 960 CPU-minutes in two hours on 8 cores for everything. The run was stopped before its end. Cheaper slices (fewer devices, a smaller extraction) or a cheaper offset bench are needed before the extracted design can be signed off in CI. `.options klu` cut one cmp_offset run's analysis from about 62 to 40 s, but its codes were not compared, so it is not used.
- **Decisions near threshold lean on the cycles before them.** At ss_cold and 1.45 V a fine staircase that started one 0.25 mV step below the last low coarse level found the slice already high in one run, and starting it four steps lower moved the nominal transition from +11.4 to +11.9 mV. The fine staircase was then started 1 mV below the last low coarse level, before the search became a successive approximation, whose trials are as exposed to this history (R25 in the design review). The tail node is no longer reset to vdd, which is the likely path for this memory. The memory check of the first cut has not been run again.
- **Offset figures that depend on the search's history (open).** At ss_cold and 1.45 V, with the compensation at 2/0.5 µm and no mismatch, a search that started at the first clock edge read the slice 21 mV above its tap, where the search after one cycle at the tap read 2.5 mV below it. Ten mismatch samples read -3 to +29 mV with the first search and -8.5 to +24.5 mV with the second, different per sample by up to 25 mV, a sigma near 10 mV either way (`signoff sim signoff/gabrine.toml cmp_offset --corner ss_cold --at vcm=1.45 --samples 10`, before the fingers were merged). A 2 pF capacitor on the vin bus did not narrow the spread (13, 13, 31, -5, 19 and 5 mV for six samples), so it is not the vin waveform alone. The slice at the top tap keeps a memory of tens of millivolts at ss_cold, most likely through its tail node, which is not reset. cmp_offset keeps its cycle at the tap before the search, and the row offset_sigma stays open.
- **Fewer devices a slice.** The extracted slice carried 72 transistors, because every finger of the precharge, drain reset and compensation devices was one device. The precharge and drain resets are now single 4/0.35 µm fingers and each compensation device one finger (those on clkd and fnb beside one end of the pair, those on pbuf and clk beside the other, past the dummies), which leaves 64 and cuts the slice to 1115.7 µm². With the same neighbours the nominal transitions stayed within 8 mV of their taps at the four corners and 0.75 to 1.45 V (cmp_offset on a 4 mV search, no mismatch).
- **Solver and encoder settings that leave the codes alone.** `.options klu` left every code of adc_function, adc_wakeup (three inputs) and adc_dynamic unchanged at tt, gave the same delays in cmp_delay to the picosecond, and the same transitions in cmp_offset at all four corners and five taps (no mismatch), at 0.56 to 0.78 of the time. In adc_transitions at tt it moved the transition at tap 15 by one 2 mV step (+3.0 mV without it, +1.0 mV with it), so that bench runs without klu. It moved adc_powerdown's current at tt from 29.8 to 36.1 nA and the kickback of adc_dynamic by 0.1 mV, so adc_powerdown runs without it. adc_function now replays its encoder inputs through the RTL in Icarus like the ramp, and ran at tt in 551 s of analysis with klu against 1950 to 2270 s with d_cosim in the last CI run. adc_powerdown keeps the encoder in d_cosim at every corner.
- **The sign-off run back inside CI's time.** With adc_function replayed, klu in the slice and converter decks, the five-trial offset search and eight transistors fewer in each extracted slice, the clean-clone `bash .ci/run` of af88b40 took 4749 s on 8 cores, of which the spec check of signoff/gabrine.toml took 4531 s. adc_function took 424 to 495 s a corner, adc_ramp 860 to 1061 s of analysis a run, adc_transitions about 510 s, adc_wakeup 95 to 126 s, and cmp_offset 26 to 47 s a run with the machine full. It is still far over the 30-minute aim.
- **Power-down current near its limit (open).** The same CI run reads 9.86 µA at ff_hot against 10 µA, where the first cut read 3.9 µA. The split between the slices, the ladder and the clock block was not measured on this design.
- **Known outputs read as unknown by Icarus.** In Icarus 13, `$isunknown({code, valid})` returned 1 with code at 0000 and valid at 0, so the first reset test counted all 65 reads as unknown. `$isunknown` of one vector alone read correctly. The reset test now reduces the outputs with `^` and compares the result with 1'bx.
