from pathlib import Path

import pytest

from gabrine.cellnetlist import NetlistError, main, write_subckt

CASES = Path(__file__).parent / "cases"
PORTS = ["clk", "d[0:1]", "q[0:1]", "VDD", "VSS"]


def netlist(verilog=None, cells=None, ports=PORTS):
    verilog = verilog if verilog is not None else (CASES / "routed_small.v").read_text()
    cells = cells if cells is not None else (CASES / "cells_small.spice").read_text()
    return write_subckt(verilog, cells, ports)


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_pins_follow_the_cells_order():
    text, count = netlist()
    lines = instance_lines(text)
    assert count == 5
    assert lines["x_2_"] == ["n_held_0_", "vss", "vdd", "q0", "cell_inv"]
    assert lines["x_3_"] == ["d1", "vss", "vdd", "n__1_", "cell_inv"]
    assert lines["x_4_"] == ["n__1_", "vss", "vdd", "q1", "cell_inv"]
    assert lines["xTAP_1"] == ["vss", "vdd", "cell_tap"]


def test_subckt_line_follows_the_listed_ports():
    text, _ = netlist(ports=["VSS", "VDD", "q[1:0]", "d[0:1]", "clk"])
    assert ".subckt small vss vdd q1 q0 d0 d1 clk" in text
    text, _ = netlist()
    assert ".subckt small clk d0 d1 q0 q1 vdd vss" in text


def test_open_pin_gets_its_own_node():
    text, _ = netlist()
    dff = instance_lines(text)["xheld_0___DFF_PP0_"]
    assert dff[:5] == ["clk", "d0", "vss", "vdd", "n_held_0_"]
    assert dff[5].startswith("n_") and dff[5] not in text.replace(dff[5], "", 1)


def test_used_cells_are_copied_once():
    text, _ = netlist()
    assert text.count(".subckt cell_inv ") == 1
    assert ".subckt cell_tap VGND VPWR" in text
    assert "cell_unused" not in text
    assert text.splitlines()[0].startswith("* small as routed")


def test_cell_missing_from_the_kit_fails():
    cells = (CASES / "cells_small.spice").read_text().replace(".subckt cell_tap", ".subckt cell_other")
    with pytest.raises(NetlistError, match="cell_tap"):
        netlist(cells=cells)


def test_pin_that_the_cell_lacks_fails():
    verilog = (CASES / "routed_small.v").read_text().replace(".A(_1_)", ".B(_1_)")
    with pytest.raises(NetlistError, match="B"):
        netlist(verilog=verilog)


@pytest.mark.parametrize("ports", [["clk", "d[0:1]", "q[0:1]", "VDD"],
                                   ["clk", "d[0:2]", "q[0:1]", "VDD", "VSS"],
                                   ["clk", "d", "q[0:1]", "VDD", "VSS"],
                                   ["clk", "d[0:1]", "q[0:1]", "VDD", "VSS", "extra"]])
def test_port_list_that_misses_the_module_fails(ports):
    with pytest.raises(NetlistError):
        netlist(ports=ports)


@pytest.mark.parametrize("change", [(".A(d[1])", ".A(1'b0)"),
                                    ("cell_tap TAP_1", "assign q[1] = d[1];\n cell_tap TAP_1"),
                                    ("endmodule", ""),
                                    (".Y(q[0]),", ".Y(q[0]"),
                                    ("module small", "module small2 (); endmodule\nmodule small")])
def test_garbled_netlist_fails(change):
    verilog = (CASES / "routed_small.v").read_text().replace(*change)
    with pytest.raises(NetlistError):
        netlist(verilog=verilog)


def test_command_writes_nothing_on_failure(tmp_path):
    output = tmp_path / "out.spice"
    assert main([str(CASES / "routed_small.v"), str(CASES / "cells_small.spice"), str(output),
                 "--ports", *PORTS]) == 0
    assert output.read_text().count("\nx") == 5
    output.unlink()
    assert main([str(tmp_path / "missing.v"), str(CASES / "cells_small.spice"), str(output),
                 "--ports", *PORTS]) == 1
    assert not output.exists()
