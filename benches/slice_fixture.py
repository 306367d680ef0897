"""Types out benches/slice_fixture.spice, the fixture that the slice benches share.

    python3 benches/slice_fixture.py > benches/slice_fixture.spice

The fixture is regular: one clock trunk, fifteen clock leaves and fifteen taps, and
the slice under test among fourteen clocked neighbours on one vin bus. Its trunk is a
copy of the first cut's clock block (root, inverted root, six trunk drivers, the pass
pair, four inverted-trunk drivers and the cross-coupled tie pair).
"""

NEIGHBOURS = [f"n{index}" for index in range(1, 15)]

P_HVT = "sky130_fd_pr__pfet_01v8_hvt"
N = "sky130_fd_pr__nfet_01v8"


def device(name, drain, gate, source, bulk, model, width, fingers=2, length=0.15):
    """One transistor with the junction areas and perimeters of its fingers."""
    finger = width / fingers
    drain_area = finger * 0.29 * ((fingers + 1) // 2)
    source_area = finger * 0.29 * ((fingers + 2) // 2)
    drain_perimeter = 2 * (finger + 0.29) * ((fingers + 1) // 2)
    source_perimeter = 2 * (finger + 0.29) * ((fingers + 2) // 2)
    return (f"{name} {drain} {gate} {source} {bulk} {model} l={length:g} w={width:g} nf={fingers} "
            f"ad={drain_area:.6g} as={source_area:.6g} pd={drain_perimeter:.6g} ps={source_perimeter:.6g}")


def inverter(name, out, into, pwidth, nwidth):
    return [device(f"{name}p", out, into, "vdd", "vdd", P_HVT, pwidth),
            device(f"{name}n", out, into, "vss", "vss", N, nwidth)]


def trunk():
    lines = []
    for index in range(2):
        lines += inverter(f"xroot{index}", "root", "gated", 8, 2.5)
    for index in range(2):
        lines += inverter(f"xrootinv{index}", "root_inverted", "root", 8, 2.5)
    for index in range(6):
        lines += inverter(f"xtrunk{index}", "trunk_clk", "root_inverted", 8, 2.5)
    lines.append(device("xpassn", "root", "vdd", "root_passed", "vss", N, 4))
    lines.append(device("xpassp", "root_passed", "vss", "root", "vdd", P_HVT, 8))
    for index in range(4):
        lines += inverter(f"xtrunkb{index}", "trunk_clkb", "root_passed", 8, 2.5)
    lines += inverter("xtie0", "trunk_clkb", "trunk_clk", 8, 2.5)
    lines += inverter("xtie1", "trunk_clk", "trunk_clkb", 8, 2.5)
    lines += ["ctrunk_clk trunk_clk vss 45f", "ctrunk_clkb trunk_clkb vss 45f"]
    return lines


def logic_leaf():
    # the encoder's clock leaf, which loads the trunk as in the clock block
    lines = []
    for index in range(4):
        lines += inverter(f"xleaf_logic{index}", "clk_logic", "trunk_clk", 5, 1.5)
    return lines + ["cclk_logic clk_logic vss 65f"]


def leaves(slice_name):
    lines = []
    for index in range(2):
        lines += inverter(f"xleaf_{slice_name}_{index}", f"clk_{slice_name}", "trunk_clk", 5, 1.5)
    lines += inverter(f"xleafb_{slice_name}", f"clkb_{slice_name}", "trunk_clkb", 8, 2)
    lines += [f"cclk_{slice_name} clk_{slice_name} vss 3f", f"cclkb_{slice_name} clkb_{slice_name} vss 3f"]
    return lines


def tap(name, source):
    # the tap's Thevenin resistance on a ladder of 200 ohm units, and its share of the
    # ladder's decoupling, scaled down by kickcharge as in the ladder block
    return [f"vtap_{name} tapsource_{name} 0 {source}",
            f"rtap_{name} tapsource_{name} tap_{name} {{20+12.5*k_{name}*(16-k_{name})}}",
            f"ctap_{name} tap_{name} vss {{max(10f+20f*(k_{name}-1)/14, 10f+20f*(15-k_{name})/14)/kickcharge"
            f"+(k_{name}<8?0.6p:0)}}"]


def fixture():
    lines = ["* supplies, clock leaves, taps and fourteen clocked neighbours shared by the slice benches",
             "* typed out by benches/slice_fixture.py; edit that script, not this file",
             "",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             "",
             "* clock pin, then a copy of the clock block's root, trunks and leaves",
             "vclock clocksource 0 pulse(0 {vdd} {tfirst} 100p 100p {period/2-100p} {period})",
             "rclock clocksource gated 50"]
    lines += trunk()
    for name in ["dut", *NEIGHBOURS]:
        lines += leaves(name)
    lines += logic_leaf()
    lines += ["",
              "* taps through their thevenin resistance and capacitance on the ladder, 200 ohm units",
              ".param lsb={(vrefh-vrefl)/16} kdut={floor((vcm-vrefl)/lsb+0.5)}",
              ".param kickcharge=6m",
              ".param k_dut={kdut}"]
    lines += tap("dut", "{vcm}")
    for index, name in enumerate(NEIGHBOURS, start=1):
        # the neighbours take the fourteen taps that the slice under test leaves
        lines.append(f".param k_{name}={{{index}+({index}>=kdut?1:0)}}")
        lines += tap(name, f"{{vrefl+lsb*k_{name}}}")
    lines += ["",
              "* input through the source and the vin bus",
              "rsource vinsource vin {rsource}",
              "cvin vin vss 45f",
              "",
              "* the slice under test and its fourteen neighbours, each q loaded by an encoder flip-flop input and its wire",
              "xdut vin tap_dut pin_clk_dut pin_clkb_dut q_dut supply_dut vss gabrine_slice",
              "cload_dut q_dut vss 9f"]
    for name in NEIGHBOURS:
        lines += [f"xslice_{name} vin tap_{name} clk_{name} clkb_{name} q_{name} vdd vss gabrine_slice",
                  f"cload_{name} q_{name} vss 9f"]
    lines += ["",
              "* current meters for the energy of the slice under test",
              "vmeter_supply vdd supply_dut 0",
              "vmeter_clk clk_dut pin_clk_dut 0",
              "vmeter_clkb clkb_dut pin_clkb_dut 0"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(fixture(), end="")
