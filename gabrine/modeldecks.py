"""Block decks behind the model's parameters, and the whole core's transitions, typed out at run time."""

SLICES = 15

# offset search: window 2*SPAN about the tap, finest step SPAN*2**(1-BITS)
OFFSET_SPAN = 0.064
OFFSET_BITS = 7
OFFSET_SETTLE = 5

# aperture search: the input steps from APERTURE_STEP above to below the transition at trial
# times of 0 to 2*APERTURE_SPAN after the pin edge, finest step APERTURE_SPAN*2**(1-APERTURE_BITS);
# the step's 50 ps pole delays it by APERTURE_LAG
APERTURE_STEP = 0.005
APERTURE_SPAN = 2e-9
APERTURE_BITS = 7
APERTURE_LAG = 50e-12 * 0.6931

# drive of the fifteen independent slices; the model itself sums their charge through the source
DRIVE_OHMS = 10

# overdrives about each slice's own transition, alternating so that the latch toggles every cycle
OVERDRIVES = (0.004, -0.004, 0.008, -0.008, 0.015, -0.015, 0.03, -0.03, 0.06, -0.06, 0.12, -0.12,
              0.25, -0.25, 0.45, -0.45, 0.7, -0.7)
SLICE_SETTLE = 4
INPUT_RANGE = (0.55, 1.65)

# whole-core search: one tap after another, a settling cycle at the tap then the trials
CORE_SPAN = 0.016
CORE_BITS = 4
CORE_START = 4

PORTS_CLOCK = " ".join([f"clk{k}" for k in range(1, SLICES + 1)] + [f"clkb{k}" for k in range(1, SLICES + 1)])
TAPS = " ".join(f"tap{k}" for k in range(1, SLICES + 1))


def head(title, header, netlist, *more):
    includes = "".join(f".include {path}\n" for path in more)
    return f"""{title}
.include {header}
.include {netlist}
{includes}
.param period={{1/fclk}} lsb={{(vrefh-vrefl)/16}}

vsupply vdd 0 {{vdd}}
vrefh_source refh_source 0 {{vrefh}}
rrefh refh_source vrefh 20
vrefl_source refl_source 0 {{vrefl}}
rrefl refl_source vrefl 20
"""


def fixture(with_clock=True):
    """Ladder and clock block as in the core, released from power-down at 12 ns, pin edges at 5 ns + n periods."""
    lines = ["vpd_source pd_source 0 pwl(0 {vdd} 11.95n {vdd} 12.05n 0)",
             "rpd pd_source pd 50",
             f"xladder vrefh vrefl pd {TAPS} vdd 0 gabrine_ladder"]
    lines += [f"ctap{k} tap{k} 0 3f" for k in range(1, SLICES + 1)]
    if with_clock:
        lines += ["vclock_source clock_source 0 pulse(0 {vdd} {period/2-50p} 100p 100p {period/2-100p} {period})",
                  "rclock clock_source clk 50",
                  f"xclock clk pd {PORTS_CLOCK} clk_logic vdd 0 gabrine_clock",
                  "cclk_logic clk_logic 0 83f"]
        lines += [f"cclk{k} clk{k} 0 3f\ncclkb{k} clkb{k} 0 3f" for k in range(1, SLICES + 1)]
    return "\n".join(lines) + "\n"


def ladder_deck(header, netlist):
    """The ladder alone, released from power-down, taps read after 200 ns."""
    lines = [head("model ladder: static taps after power-down release", header, netlist), fixture(False)]
    lines.append(".tran 1n 200n")
    lines += [f".meas tran tap{k} avg v(tap{k}) from=190n to=200n" for k in range(1, SLICES + 1)]
    lines.append(".end\n")
    return "\n".join(lines)


def sample_switches(name, keep, bits, first):
    lines = []
    for k in range(bits):
        lines += [f"vgate_{name}_{k} gate_{name}_{k} 0 pulse(0 1 {{({first} + {k} + 1.25)*period - 100p}} 10p 10p 50p 1)",
                  f"shold_{name}_{k} held_{name}_{k} {keep} gate_{name}_{k} 0 sample",
                  f"chold_{name}_{k} held_{name}_{k} 0 100f",
                  f"rhold_{name}_{k} held_{name}_{k} 0 1e12"]
    return lines


def kept_sum(name, span, bits, window=None):
    terms = " + ".join(f"u(v(held_{name}_{k})-0.5)*{span * 2 ** -k:.9g}" for k in range(bits))
    if window:
        terms = f"{window} ? {terms} : 0"
    return f"bkept_{name} kept_{name} 0 v={{{terms}}}"


def driven_slice(k, level, expression):
    """Slice k driven through DRIVE_OHMS from a level with a 50 ps edge, its output loaded as in the core."""
    return [f"b{level}_{k} {level}_{k} 0 v={{{expression}}}",
            f"r{level}_{k} {level}_{k} edge_{k} 1k",
            f"c{level}_{k} edge_{k} 0 50f",
            f"e{level}_{k} source_{k} 0 edge_{k} 0 1",
            f"rdrive_{k} source_{k} vin{k} {DRIVE_OHMS}",
            f"xslice{k} vin{k} tap{k} clk{k} clkb{k} q{k} vdd 0 gabrine_slice",
            f"cq{k} q{k} 0 9.5f"]


def offset_deck(header, netlist):
    """Fifteen slices at their own ladder taps, each with its own input and its own search.

    After settling at the tap, each trial adds its step to the kept ones, and a trial that reads
    low keeps its step, so the kept steps sum to the transition from below.
    """
    span, bits, settle = OFFSET_SPAN, OFFSET_BITS, OFFSET_SETTLE
    finest = span * 2 ** (1 - bits)
    stop = (settle + bits + 0.5)
    lines = [head("model offsets: fifteen independent slices at their own taps, successive approximation",
                  header, netlist), fixture()]
    lines += [".func cycle(t) {floor((t - period/4)/period)}",
              f".func trial(t) {{min({bits - 1}, max(0, cycle(t) - {settle}))}}",
              f".func weight(k) {{{span}*pwr(2, -k)}}",
              ".model sample sw vt=0.5 vh=0.1 ron=10 roff=1e12", ""]
    saves = []
    for k in range(1, SLICES + 1):
        centre = f"(vrefl+{k}*lsb)"
        lines += [f"* slice {k}",
                  f"bkeep_{k} keep_{k} 0 v={{1 - v(q{k})/vdd}}"]
        lines += sample_switches(k, f"keep_{k}", bits, settle)
        lines += [kept_sum(k, span, bits)]
        lines += driven_slice(k, "stair", f"cycle(time) < {settle} ? {centre} : "
                                          f"{centre} - {span} + v(kept_{k}) + weight(trial(time))")
        lines += [f"bguard_{k} guard_{k} 0 v={{time > {stop - 0.5}*period && v(kept_{k}) > {0.6 * finest:.9g} "
                  f"&& v(kept_{k}) < {(2 ** bits - 1.6) * finest:.9g} ? 1 : 0}}", ""]
        saves += [f"v(q{k})", f"v(kept_{k})", f"v(guard_{k})"]
    lines += [".options klu", ".save " + " ".join(saves), f".tran 100p {{{stop}*period}} 0 500p", ""]
    lines.append("* a window that never reads high or never reads low voids the run through its guard")
    for k in range(1, SLICES + 1):
        lines += [f".meas tran inside{k} when v(guard_{k})=0.5 rise=1",
                  f".meas tran steps{k} find par('v(kept_{k})/{finest:.9g}') at={{{stop}*period - 10p}}",
                  f".meas tran transition{k} param='vrefl + {k}*lsb - {span} + (steps{k} + 0.5)*{finest:.9g} + 0*inside{k}'"]
    lines.append(".end\n")
    return "\n".join(lines)


def aperture_deck(header, netlist, centres):
    """Fifteen slices at their own transitions, each searching the time at which its input
    can step from above to below the transition and still be read high.

    The input sits APERTURE_STEP above the transition from a quarter period before each edge and
    steps below it at the trial time; a trial that reads high has seen mostly the first level, so
    the aperture lies before the trial time. The kept steps sum to the aperture from below.
    """
    span, bits, settle = APERTURE_SPAN, APERTURE_BITS, OFFSET_SETTLE
    stop = settle + bits + 0.5
    lines = [head("model apertures: fifteen independent slices, successive approximation on the input step's time",
                  header, netlist), fixture()]
    lines += [".func cycle(t) {floor((t - period/4)/period)}",
              ".func since(t) {t - (cycle(t) + 0.5)*period}",
              f".func trial(t) {{min({bits - 1}, max(0, cycle(t) - {settle}))}}",
              f".func weight(k) {{{span}*pwr(2, -k)}}",
              ".model sample sw vt=0.5 vh=0.1 ron=10 roff=1e12", ""]
    saves = []
    for k in range(1, SLICES + 1):
        centre = f"{centres[k - 1]:.6f}"
        lines += [f"* slice {k}",
                  f"bkeep_{k} keep_{k} 0 v={{1 - v(q{k})/vdd}}"]
        lines += sample_switches(k, f"keep_{k}", bits, settle)
        lines += [kept_sum(k, span, bits)]
        lines += driven_slice(k, "step", f"cycle(time) < {settle} ? {centre} : (since(time) < v(kept_{k}) + "
                                         f"weight(trial(time)) ? {centre} + {APERTURE_STEP} : {centre} - {APERTURE_STEP})")
        lines += [""]
        saves += [f"v(kept_{k})"]
    lines += [".options klu", ".save " + " ".join(saves), f".tran 100p {{{stop}*period}} 0 500p", ""]
    for k in range(1, SLICES + 1):
        lines.append(f".meas tran aperture{k} find v(kept_{k}) at={{{stop}*period - 10p}}")
    lines.append(".end\n")
    return "\n".join(lines)


def slice_levels(centre):
    """Input levels of one slice, a cycle each from cycle 0, and the overdrives about its transition."""
    low, high = INPUT_RANGE
    levels = [min(high, max(low, centre - 0.05))] * SLICE_SETTLE
    for overdrive in OVERDRIVES:
        levels.append(min(high, max(low, centre + overdrive)))
    return levels


def pwl(levels, edge=100e-12, period=10e-9):
    """Levels that step a quarter period before each rising pin edge (pin edges at period/2 + n periods)."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        start = cycle * period + period / 4
        points += [(start, levels[cycle - 1]), (start + edge, levels[cycle])]
    return " ".join(f"{time * 1e9:.4f}n {level:.6f}" for time, level in points)


def slice_deck(header, netlist, centres, raw):
    """Fifteen slices stepped through overdrives about their own transitions; writes a binary raw file."""
    cycles = SLICE_SETTLE + len(OVERDRIVES)
    lines = [head("model slices: charge, timing and delay against overdrive, fifteen independent slices",
                  header, netlist), fixture()]
    saves = ["v(clk)"]
    for k in range(1, SLICES + 1):
        lines += [f"vlevel_{k} level_{k} 0 pwl({pwl(slice_levels(centres[k - 1]))})",
                  f"rdrive_{k} level_{k} meter_{k} {DRIVE_OHMS}",
                  f"vmeter_{k} meter_{k} vin{k} 0",
                  f"xslice{k} vin{k} tap{k} clk{k} clkb{k} q{k} vdd 0 gabrine_slice",
                  f"cq{k} q{k} 0 9.5f"]
        saves += [f"i(vmeter_{k})", f"v(q{k})", f"v(xslice{k}.outp)", f"v(xslice{k}.outn)",
                  f"v(xslice{k}.xcomparator_clkd)", f"v(xslice{k}.xcomparator_fn)", f"v(xslice{k}.xcomparator_fp)"]
    lines += ["", ".options klu", ".save " + " ".join(saves), f".tran 100p {{{cycles + 0.5}*period}} 0 200p", "",
              ".control", "set filetype=binary", "run", f"write {raw}", "quit", ".endc", ".end\n"]
    return "\n".join(lines)


def core_deck(header, netlist, core):
    """The whole core on transistors, searched tap after tap with CORE_BITS trials each."""
    span, bits, start = CORE_SPAN, CORE_BITS, CORE_START
    finest = span * 2 ** (1 - bits)
    per_tap = bits + 1
    stop = start + SLICES * per_tap + 0.5
    ticks = " ".join(f"{(cycle + 0.25) * 10:.2f}n 0 {(cycle + 0.25) * 10 + 0.1:.2f}n 0"
                     for cycle in range(1, int(stop) + 1))
    lines = [head("model transitions: the whole core on transistors, successive approximation at every tap",
                  header, netlist, core) + f"""vclock_source clock_source 0 pulse(0 {{vdd}} {{period/2-50p}} 100p 100p {{period/2-100p}} {{period}})
rclock clock_source clk 50
vpd_source pd_source 0 pwl(0 {{vdd}} 11.95n {{vdd}} 12.05n 0)
rpd pd_source pd 50

xcore vin vrefh vrefl clk pd {" ".join(f"therm{k}" for k in range(SLICES))} clk_logic vdd 0 gabrine_core

.func cycle(t) {{floor((t - period/4)/period)}}
.func weight(k) {{{span}*pwr(2, -k)}}
.model sample sw vt=0.5 vh=0.1 ron=10 roff=1e12

* the tap under search and the cycle within its search, as node voltages to keep expressions short
bsearched searched 0 v={{min({SLICES}, max(1, 1 + floor((cycle(time) - {start})/{per_tap})))}}
bphase phase 0 v={{cycle(time) - {start} - {per_tap}*(v(searched) - 1)}}
rsearched searched 0 1meg
rphase phase 0 1meg

* the levels step a quarter period before each edge, assumed at 100 MS/s; this source only
* puts the solver's breakpoints there
vticks ticks 0 pwl(0 0 {ticks})
rticks ticks 0 1meg
"""]
    kept_terms = []
    saves = []
    for k in range(1, SLICES + 1):
        first = start + (k - 1) * per_tap + 1
        lines.append(f"bkeep_{k} keep_{k} 0 v={{1 - v(therm{k - 1})/vdd}}")
        lines += sample_switches(k, f"keep_{k}", bits, first)
        lines += [kept_sum(k, span, bits),
                  f"bwindow_{k} window_{k} 0 v={{abs(v(searched) - {k}) < 0.5 ? v(kept_{k}) : 0}}",
                  f"rwindow_{k} window_{k} 0 1meg"]
        kept_terms.append(f"v(window_{k})")
        saves += [f"v(kept_{k})", f"v(xcore.tap{k})"]
    lines += ["",
              "* each tap's kept steps count only in its own cycles; the first cycle of each tap sits",
              "* on the tap, then each trial adds its step to the kept ones",
              f"bkept kept 0 v={{{' + '.join(kept_terms)}}}",
              f"bstair stair 0 v={{cycle(time) < {start} ? vrefl + lsb : vrefl + v(searched)*lsb"
              f" + (v(phase) < 0.5 ? 0 : v(kept) - {span} + weight(min({bits - 1}, v(phase) - 1)))}}",
              "rstair stair edge 1k",
              "cstair edge 0 50f",
              "estair source 0 edge 0 1",
              "rin source vin {rsource}", "",
              "* klu moved single transitions of the whole core by one 2 mV step against the default",
              "* solver, less than this search resolves, at 0.6 to 0.8 of the time",
              ".options klu",
              ".save " + " ".join(saves + ["v(vin)", "v(source)"]),
              f".tran 100p {{{stop}*period}} 0 500p", ""]
    for k in range(1, SLICES + 1):
        first = start + (k - 1) * per_tap
        lines += [f".meas tran steps{k} find par('v(kept_{k})/{finest:.9g}') at={{{stop}*period - 10p}}",
                  f".meas tran transition{k} param='vrefl + {k}*lsb - {span} + (steps{k} + 0.5)*{finest:.9g}'",
                  f".meas tran tap{k} avg v(xcore.tap{k}) from={{{first + 0.5}*period}} to={{{first + per_tap + 0.5}*period}}"]
    lines.append(".end\n")
    return "\n".join(lines)
