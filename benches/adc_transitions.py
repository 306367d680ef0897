"""Types out benches/adc_transitions.spice, the whole core's transitions on a fine staircase.

    python3 benches/adc_transitions.py > benches/adc_transitions.spice
"""

STEP = 2e-3
HOLD = 3
FIRST_EDGE = 112.5

# window start and stop (V), and the taps whose transitions lie in it with their thermometer lines
WINDOWS = [(0.726, 0.826, [(1, 0), (2, 1)]), (1.076, 1.126, [(8, 7)]), (1.376, 1.476, [(14, 13), (15, 14)])]

HEAD = """\
adc_transitions: transitions of taps 1, 2, 8, 14 and 15 against their own taps, fine staircase on the whole core
* typed out by benches/adc_transitions.py; edit that script, not this file
.include $ROOT/analog/gabrine_core.spice

.param tclock0=5n trelease=20n tstart=100n period={1/fclk} step=2m

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh 20
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl 20
vclk_src clk_src 0 pulse(0 {vdd} {tclock0-50p} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
vpd_src pd_src 0 pwl(0 {vdd} {trelease-50p} {vdd} {trelease+50p} 0)
rpd pd_src pd 50

xcore vin vrefh vrefl clk pd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 clk_logic vdd 0 gabrine_core

* 2 mV steps, one a cycle, across 0.726 to 0.826, 1.076 to 1.126 and 1.376 to 1.476 V;
* each window opens with its first level held for 3 cycles"""

MIDDLE = """\
rin vin_src vin {rsource}

vperiod periodnode 0 {period}
vhalf halfnode 0 {vdd/2}
rperiod periodnode 0 1meg
rhalf halfnode 0 1meg

* no klu here: at tt it moved the transition at tap 15 by one 2 mV step

.save v(vin_src) v(periodnode) v(halfnode) v(therm0) v(xcore.tap1) v(therm1) v(xcore.tap2) v(therm7) v(xcore.tap8) v(therm13) v(xcore.tap14) v(therm14) v(xcore.tap15)
.tran 100p 1445n 0 500p

* Each thermometer line rises once on the staircase. The rise must come after the first level of its
* window, or the transition lies outside the window and the run fails. The tap is averaged over the
* cycle before the deciding edge, so its error includes what the slices left on it.
.control
run
let period = v(periodnode)[0]
let half = v(halfnode)[0]
let tstart = 1e-07
let tclock0 = 5e-09
let step = 2e-3
let worst = 0
let missed = 0"""


def levels():
    found = []
    for start, stop, _ in WINDOWS:
        count = round((stop - start) / STEP)
        found += [start] * HOLD + [start + STEP * (index + 1) for index in range(count)]
    return found


def staircase():
    steps = levels()
    lines = ["vin_src vin_src 0 pwl(", f"+ 0.0000n {steps[0]:.4f}"]
    for index in range(len(steps) - 1):
        edge = FIRST_EDGE + 10 * index
        lines += [f"+ {edge:.4f}n {steps[index]:.4f}", f"+ {edge + 0.1:.4f}n {steps[index + 1]:.4f}"]
    return lines + ["+ )"]


def search(tap, line, low, high):
    return [f"meas tran tcross{tap} when v(therm{line})=$&half rise=1 td=$&tstart",
            f"let edge{tap} = tclock0 + floor((tcross{tap} - tclock0)/period)*period",
            f"let at{tap} = edge{tap} - period/10",
            f"let from{tap} = edge{tap} - period",
            f"meas tran level{tap} find v(vin_src) at=$&at{tap}",
            f"meas tran tap{tap} avg v(xcore.tap{tap}) from=$&from{tap} to=$&edge{tap}",
            f"let error{tap} = 1e3*(level{tap} - step/2 - tap{tap})",
            f"if level{tap} < {low + 0.001:.3f}",
            "  let missed = missed + 1",
            "end",
            f"if level{tap} > {high + 0.001:.3f}",
            "  let missed = missed + 1",
            "end",
            f"if abs(error{tap}) > worst",
            f"  let worst = abs(error{tap})",
            "end"]


def deck():
    taps = [(tap, line, low, high) for low, high, found in WINDOWS for tap, line in found]
    lines = [HEAD, *staircase(), MIDDLE]
    for tap, line, low, high in taps:
        lines += search(tap, line, low, high)
    lines.append("if missed = 0")
    lines += [f'  echo "transition_error_mv_{tap} = $&error{tap}"' for tap, *_ in taps]
    lines += ['  echo "transition_error_mv = $&worst"', "else", '  echo "transition outside its window at $&missed taps"',
              "end", ".endc", "", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    print(deck(), end="")
