import re
from pathlib import Path

import pytest

from brefab import loop, netlist
from brefab.pins import CHIP_INPUTS, CONTROL_PINS, LOGIC_INPUTS, PLL_PORTS, fb_tap

ROOT = Path(__file__).resolve().parent.parent


def pll_text():
    return (ROOT / "analog" / "pll.sp").read_text()


def logic_inputs(sv_text):
    header = re.search(r"module\s+brefab_ctrl\s*\((.*?)\);", sv_text, re.S)
    if header is None:
        raise ValueError("no module brefab_ctrl")
    return re.findall(r"\binput\s+logic\s+(?:\[[^\]]*\]\s*)?(\w+)", header[1])


def unsourced_inputs(sv_text, spice_text):
    """Inputs of brefab_ctrl that neither the chip nor a pin of pll drives."""
    ports = netlist.subcircuit(spice_text, "pll").ports
    missing = []
    for name in logic_inputs(sv_text):
        if name in CHIP_INPUTS:
            continue
        pin = LOGIC_INPUTS.get(name)
        if pin is None or pin not in ports or pin in CONTROL_PINS:
            missing.append(name)
    return missing


def test_every_logic_input_from_the_analog_top_has_a_pll_pin():
    sv_text = (ROOT / "rtl" / "brefab_ctrl.sv").read_text()
    assert unsourced_inputs(sv_text, pll_text()) == []


def test_the_input_list_is_read_whole():
    sv_text = (ROOT / "rtl" / "brefab_ctrl.sv").read_text()
    assert logic_inputs(sv_text) == ["ref_clk", "rst_n", "bb_late", "win_early", "win_late", "fb_clk",
                                     "addr", "wdata", "we"]


def test_a_pll_without_fb_leaves_fb_clk_unsourced():
    sv_text = (ROOT / "rtl" / "brefab_ctrl.sv").read_text()
    ports = netlist.subcircuit(pll_text(), "pll").ports
    without = ".subckt pll " + " ".join(port for port in ports if port != "fb") + "\n.ends\n"
    assert unsourced_inputs(sv_text, without) == ["fb_clk"]


def test_an_input_that_nothing_drives_is_reported():
    sv_text = "module brefab_ctrl (\n  input  logic        spare,\n  output logic oe\n);\nendmodule\n"
    assert unsourced_inputs(sv_text, pll_text()) == ["spare"]


def test_a_logic_without_its_module_fails():
    with pytest.raises(ValueError):
        logic_inputs("module other (input logic a);\nendmodule\n")


def test_bench_pin_order_is_the_subcircuit_order():
    assert list(PLL_PORTS) == netlist.subcircuit(pll_text(), "pll").ports


def test_loop_bench_takes_the_logic_inputs_from_pll_pins():
    ports = netlist.subcircuit(pll_text(), "pll").ports
    nodes = loop.logic_inputs()
    assert nodes == [LOGIC_INPUTS[name] for name in ("ref_clk", "bb_late", "win_early", "win_late", "fb_clk")]
    assert all(node in ports for node in nodes)


def test_block_benches_load_the_fb_net_with_the_pll_buffer():
    top = netlist.subcircuit(pll_text(), "pll")
    drivers = [(nets, cell) for _, _, nets, cell in top.instances() if "fb" in nets]
    assert len(drivers) == 1
    nets, cell = drivers[0]
    pfd_nets = netlist.instance_of(top, "pfd")[1]
    assert nets[0] == pfd_nets[1]
    tap = next(line.split() for line in fb_tap("net").splitlines() if line.startswith("x"))
    assert tap[1] == "net" and tap[-1] == cell
