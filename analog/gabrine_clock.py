#!/usr/bin/env python3
"""Write analog/gabrine_clock.sch, the clock gate and tree of gabrine."""

import pathlib

import schematic

SLICES = 15
OUTPUT = pathlib.Path(__file__).with_name("gabrine_clock.sch")

PORTS = (["clk", "pd"]
         + [f"clk_slice{i}" for i in range(1, SLICES + 1)]
         + [f"clkb_slice{i}" for i in range(1, SLICES + 1)]
         + ["clk_logic", "vdd", "vss"])

# estimated trunk wire, 300 um along the slice column at 0.15 fF/um
TRUNK_WIRE = "45f"

# inverter stages as (width, fingers, copies) of the pmos and of the nmos. Only the
# sampling edge (clk rising, clkb falling) is sized for speed, each stage's other
# device is small, so the reset edges are slow and the tree's gate load is low.
STAGES = {
    "gated": ((5, 2, 1), (1.5, 2, 1)),
    "root": ((5, 2, 1), (2.5, 2, 2)),
    "root_inverted": ((8, 2, 1), (1.5, 2, 1)),
    "trunk_clk": ((8, 2, 1), (2.5, 2, 5)),
    "trunk_clkb": ((5, 2, 3), (1.5, 2, 1)),
    "leaf_clk": ((4, 2, 3), (1.5, 2, 1)),
    "leaf_clkb": ((2, 1, 1), (2.5, 2, 1)),
    # half this leaf gave clk_logic an edge slow enough that the benches' Icarus
    # shim reported time reversal at ss_hot
    "logic": ((5, 2, 4), (1.5, 2, 4)),
}
# pass gate nmos and pmos width and fingers; it sets clkb's sampling edge onto clk's
PASS = (2, 2, 1)

# kind, width and fingers run clean at tt, ss_hot, ss_cold and ff_hot
GEOMETRIES = {("n", 0.42, 1), ("n", 0.5, 1), ("n", 2, 1), ("n", 1.5, 2), ("n", 2, 2), ("n", 2.5, 2), ("n", 4, 2),
              ("p", 0.42, 1), ("p", 0.84, 1), ("p", 1.2, 1), ("p", 1.5, 1), ("p", 2, 1), ("p", 4, 2), ("p", 5, 2),
              ("p", 8, 2)}


class Sheet(schematic.Sheet):
    def __init__(self):
        super().__init__()
        self.devices = 0
        self.x = 400
        self.y = 0

    def column(self, title):
        self.x += 720
        self.y = 0
        self.text(title, self.x - 60, -140, 0.3)

    def fet(self, kind, drain, gate, source, width, fingers=1, reason=None):
        # some finger counts and widths land in model bins that give a tenth of the
        # current or fail at ff_hot, so only geometries checked at every corner are used
        assert (kind, width, fingers) in GEOMETRIES, (kind, width, fingers)
        self.devices += 1
        x, y = self.x, self.y
        self.y += 200
        bulk = "vss" if kind == "n" else "vdd"
        model = "nfet_01v8" if kind == "n" else "pfet_01v8_hvt"
        name = f"M{self.devices}"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} L=0.15 W={width:g} nf={fingers} mult=1 "
            f"model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(top, x + 20, y - 30, 1)
        self.label(gate, x - 20, y)
        self.label(bottom, x + 20, y + 30, 1)
        self.label(bulk, x + 20, y, 1)
        if reason:
            self.text(reason, x + 240, y - 20)

    def inverter(self, a, y, wp, wn, fingers=1, reason=None):
        self.fet("p", y, a, "vdd", wp, fingers, reason)
        self.fet("n", y, a, "vss", wn, fingers)

    def driver(self, a, y, sizes, reason=None):
        pmos, nmos = sizes
        for copy in range(max(pmos[2], nmos[2])):
            if copy < pmos[2]:
                self.fet("p", y, a, "vdd", pmos[0], pmos[1], reason if copy == 0 else None)
            if copy < nmos[2]:
                self.fet("n", y, a, "vss", nmos[0], nmos[1])

    def nor2(self, a, b, y, wp, wn, reason=None):
        # a sits next to the supply so that b holds the stack when it is high
        middle = f"{y}_stack"
        self.fet("p", middle, a, "vdd", wp, 1, reason)
        self.fet("p", y, b, middle, wp)
        self.fet("n", y, a, "vss", wn)
        self.fet("n", y, b, "vss", wn)

    def nand2(self, a, b, y, wp, wn, reason=None):
        middle = f"{y}_stack"
        self.fet("p", y, a, "vdd", wp, 1, reason)
        self.fet("p", y, b, "vdd", wp)
        self.fet("n", y, a, middle, wn)
        self.fet("n", middle, b, "vss", wn)

    def gate_pass(self, a, b, on, off, wn, wp, reason=None, fingers=1):
        self.fet("n", a, on, b, wn, fingers, reason)
        self.fet("p", b, off, a, wp, fingers)

    def capacitor(self, net, value, reason):
        self.devices += 1
        x, y = self.x, self.y
        self.y += 200
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 "
                          f"{{name=C{self.devices} m=1 value={value}}}")
        self.label(net, x, y - 30, 1)
        self.label("vss", x, y + 30, 1)
        self.text(reason, x + 240, y - 20)


def flip_flop(sheet, data, q, name):
    """Static master-slave flip-flop, rising edge, set by pd."""
    master, master_out, master_back = f"{name}_master", f"{name}_master_out", f"{name}_master_back"
    slave, slave_back = f"{name}_slave", f"{name}_slave_back"
    sheet.column(f"synchroniser flip-flop {name}")
    sheet.gate_pass(data, master, "ckb", "ck", 0.42, 0.42, "minimum, static data")
    sheet.nor2(master, "pd", master_out, 1.2, 0.42, "minimum, set path")
    sheet.inverter(master_out, master_back, 0.42, 0.42, 1, "minimum keeper")
    sheet.gate_pass(master_back, master, "ck", "ckb", 0.42, 0.42, "minimum, keeper path")
    sheet.gate_pass(master_out, slave, "ck", "ckb", 0.42, 0.42, "minimum, slow data")
    sheet.nand2(slave, "pdb", q, 0.84, 0.42, "drives one gate pair")
    sheet.inverter(q, slave_back, 0.42, 0.42, 1, "minimum keeper")
    sheet.gate_pass(slave_back, slave, "ckb", "ck", 0.42, 0.42, "minimum, keeper path")


def build():
    sheet = Sheet()

    for index, port in enumerate(PORTS):
        sheet.lines.append(f"C {{iopin.sym}} 0 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    sheet.text("generated by gabrine_clock.py, edit the script and rerun it", 0, -200, 0.3)
    sheet.text("every pmos is hvt because pfet_01v8 at l 0.15 leaks", 0, -160, 0.3)
    sheet.text("about 50 na/um at ff and 85 c, held off in power-down", 0, -130, 0.3)

    sheet.column("input stage")
    sheet.inverter("pd", "pdb", 1.2, 0.42, 1, "four gates, static")
    sheet.nor2("clk", "pd", "ckb", 1.5, 0.5, "clocks ten gate pairs")
    sheet.inverter("ckb", "ck", 1.5, 0.5, 1, "clocks ten gate pairs")

    flip_flop(sheet, "vss", "hold_early", "first")
    flip_flop(sheet, "hold_early", "hold", "second")

    sheet.column("clock gate")
    sheet.gate_pass("hold", "gate_latch", "ckb", "ck", 0.42, 0.42, "minimum, slow data")
    sheet.nor2("gate_latch", "pd", "enable", 1.2, 0.42, "minimum, clear path")
    sheet.inverter("enable", "gate_back", 0.42, 0.42, 1, "minimum keeper")
    sheet.gate_pass("gate_back", "gate_latch", "ck", "ckb", 0.42, 0.42, "minimum, keeper path")
    # pdb sits next to the output and clk next to ground, so that no stack node
    # follows the pin clock in power-down
    for gate in ("pdb", "enable", "clk"):
        sheet.fet("p", "gated_n", gate, "vdd", 2, 1, "light, two buffers follow" if gate == "pdb" else None)
    sheet.fet("n", "gated_n", "pdb", "gated_stack1", 2, 1, "three in series, fast fall")
    sheet.fet("n", "gated_stack1", "enable", "gated_stack2", 2)
    sheet.fet("n", "gated_stack2", "clk", "vss", 2)
    sheet.driver("gated_n", "gated", STAGES["gated"], "fanout of three")
    sheet.driver("gated", "root", STAGES["root"], "fast fall into both trunks")

    sheet.column("trunk drivers")
    sheet.driver("root", "root_inverted", STAGES["root_inverted"], "matches the pass gate")
    sheet.driver("root_inverted", "trunk_clk", STAGES["trunk_clk"], "sixteen leaves and wire, fast fall")
    sheet.gate_pass("root", "root_passed", "vdd", "vss", PASS[0], PASS[1], "stands in for one inverter", PASS[2])
    sheet.driver("root_passed", "trunk_clkb", STAGES["trunk_clkb"], "fifteen leaves and wire, fast rise")
    sheet.capacitor("trunk_clk", TRUNK_WIRE, "trunk wire estimate, 300 um")
    sheet.capacitor("trunk_clkb", TRUNK_WIRE, "trunk wire estimate, 300 um")

    sheet.column("leaf drivers")
    sheet.text("clk leaves: 40 fF slice and 3 fF wire each, rise 120 ps at ss", sheet.x - 60, -100)
    for i in range(1, SLICES + 1):
        sheet.driver("trunk_clk", f"clk_slice{i}", STAGES["leaf_clk"])
    sheet.driver("trunk_clk", "clk_logic", STAGES["logic"], "38 encoder flip-flops and wire, 83 fF")

    sheet.column("leaf drivers")
    sheet.text("clkb leaves: 20 fF slice and 3 fF wire each, fall 100 ps at ss", sheet.x - 60, -100)
    for i in range(1, SLICES + 1):
        sheet.driver("trunk_clkb", f"clkb_slice{i}", STAGES["leaf_clkb"])

    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    OUTPUT.write_text("\n".join(header + sheet.lines) + "\n")


if __name__ == "__main__":
    build()
