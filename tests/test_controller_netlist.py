# ------------------------------------------------------------------------------
# test_controller_netlist.py   controller on kit cells for the power deck
# ------------------------------------------------------------------------------

import pytest

from lubin import controller_netlist as netlist

KIT = """\
.SUBCKT INVx1_ASAP7_75t_L A VDD VSS Y
MM0 Y A VSS VSS nmos_lvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_lvt w=81.0n l=20n nfin=3
.ENDS
.SUBCKT BUFx4_ASAP7_75t_L A VDD VSS Y
MM0 mid A VSS VSS nmos_lvt w=54.0n l=20n nfin=2
MM1 mid A VDD VDD pmos_lvt w=54.0n l=20n nfin=2
MM2 Y mid VSS VSS nmos_lvt w=108.0n l=20n nfin=4
MM3 Y mid VDD VDD pmos_lvt w=108.0n l=20n nfin=4
.ENDS
.SUBCKT BUFx8_ASAP7_75t_L A VDD VSS Y
MM0 mid A VSS VSS nmos_lvt w=54.0n l=20n nfin=2
MM1 mid A VDD VDD pmos_lvt w=54.0n l=20n nfin=2
MM2 Y mid VSS VSS nmos_lvt w=216.0n l=20n nfin=8
MM3 Y mid VDD VDD pmos_lvt w=216.0n l=20n nfin=8
.ENDS
.SUBCKT DFFHQNx1_ASAP7_75t_L CLK D QN VDD VSS
MM0 QN SH VSS VSS nmos_lvt w=81.0n l=20n nfin=3
MM1 QN SH VDD VDD pmos_lvt w=81.0n l=20n nfin=3
MM2 SS SH VSS VSS nmos_lvt w=27.0n l=20n nfin=1
MM3 SH D CLK VSS nmos_lvt w=27.0n l=20n nfin=1
.ENDS
"""


@pytest.fixture()
def cells(tmp_path):
    file = tmp_path / "kit.cdl"
    file.write_text(KIT)
    return netlist.kit_cells(file)


def test_kit_cells_take_upper_case_ports(cells):
    assert cells["DFFHQNx1_ASAP7_75t_L"].ports == ["CLK", "D", "QN", "VDD", "VSS"]
    assert "module INVx1_ASAP7_75t_L(A, VDD, VSS, Y);" in netlist.blackboxes(cells)


def test_device_line_gives_nfin_junctions_and_length():
    line = netlist.device_line("MM0 Y A VSS VSS nmos_lvt w=81.0n l=20n nfin=3")
    assert line.startswith("NMM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=3 asej={3*sd_area}")


def test_device_line_without_fins_fails():
    with pytest.raises(netlist.NetlistError, match="nfin"):
        netlist.device_line("MM0 Y A VSS VSS nmos_lvt w=81.0n l=20n")


def test_supplied_netlist_ties_every_instance():
    text = "module m(a, y);\n  INVx1_ASAP7_75t_L _1_ (\n    .A(a),\n    .Y(y)\n  );\nendmodule\n"
    assert "_1_ ( .VDD(1'b1), .VSS(1'b0)," in netlist.supplied_netlist(text)
    with pytest.raises(netlist.NetlistError):
        netlist.supplied_netlist("module m; endmodule\n")


@pytest.mark.parametrize("expression, node", [
    ("_0123_", "_0123_"),
    ("_0147_[3]", "_0147__3"),
    ("\\code_table.entry[0].entry_clk ", "code_table_entry_0__entry_clk"),
    ("\\u.field [2]", "u_field_2"),
])
def test_verilog_node(expression, node):
    assert netlist.verilog_node(expression) == node


def test_instances_merge_jumpers_toward_named_nets(cells):
    spice = "\n".join(["X0 a vdd_ctrl vss _5_ INVx1_ASAP7_75t_L",
                       "X1 _5_ vdd_ctrl vss y INVx1_ASAP7_75t_L",
                       "V0 _5_ mid.0 DC 0"])
    instances, merged = netlist.instances_of(spice, cells)
    assert instances[0].pins["Y"] == "mid_0"
    assert instances[1].pins["A"] == "mid_0"
    assert merged == {"_5_": "mid_0"}


def test_instances_fail_on_unknown_lines(cells):
    with pytest.raises(netlist.NetlistError, match="unexpected"):
        netlist.instances_of("R0 a b 1k", cells)


def test_slave_nodes_of_an_inverting_flop(cells):
    assert netlist.slave_nodes(cells["DFFHQNx1_ASAP7_75t_L"]) == ("SH", "SS", True)


def test_clock_tree_puts_sixteen_pins_on_a_leaf(cells):
    flops = [netlist.Instance(f"X{index}", "DFFHQNx1_ASAP7_75t_L",
                              {"CLK": "ctl_clk", "D": "d", "QN": f"q{index}", "VDD": "vdd_ctrl", "VSS": "vss"})
             for index in range(20)]
    controller = netlist.Controller(flops, set())
    lines = netlist.clock_tree(controller, cells)
    assert controller.leaves == {"ctl_clk_leaf0": 16, "ctl_clk_leaf1": 4}
    assert lines[0] == "xclk_root ctl_clk vdd_tree vss ctl_clk_trunk BUFx8_ASAP7_75t_L"
    assert flops[16].pins["CLK"] == "ctl_clk_leaf1"


def test_clock_tree_fails_when_the_clock_reaches_logic(cells):
    gate = netlist.Instance("X0", "INVx1_ASAP7_75t_L", {"A": "ctl_clk", "Y": "y", "VDD": "vdd_ctrl", "VSS": "vss"})
    with pytest.raises(netlist.NetlistError, match="other than clock pins"):
        netlist.clock_tree(netlist.Controller([gate], set()), cells)


def test_net_values_fail_on_two_levels_of_one_node(cells):
    gate = netlist.Instance("X0", "INVx1_ASAP7_75t_L", {"A": "a", "Y": "mid_0", "VDD": "vdd_ctrl", "VSS": "vss"})
    controller = netlist.Controller([gate], set())
    with pytest.raises(netlist.NetlistError, match="different values"):
        netlist.net_values(controller, {"_5_": 1, "mid[0]": 0}, {"_5_": "mid_0"})


def test_slave_levels_need_every_flop(cells):
    flops = [netlist.Instance(f"X{index}", "DFFHQNx1_ASAP7_75t_L",
                              {"CLK": "c", "D": "d", "QN": f"q{index}", "VDD": "vdd_ctrl", "VSS": "vss"})
             for index in range(2)]
    controller = netlist.Controller(flops, set())
    assert netlist.slave_levels(controller, cells, {"q0": 1, "q1": 0}, {}) == {"X0": 0, "X1": 1}
    with pytest.raises(netlist.NetlistError, match="no state"):
        netlist.slave_levels(controller, cells, {"q0": 1}, {})
