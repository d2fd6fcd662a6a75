"""Pin order of the pll top and of its digital control bus."""

PLL_PORTS = (
    "ref_in clk_out en oe cp_en reload ext p0 p1 p2 p3 band0 band1 band2 band3 band4 "
    "code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 wtrim0 wtrim1 "
    "ref bb_late win_early win_late vdd vdd_clk vss"
).split()

# control pins that the logic drives, each through one kit inverter
CONTROL_PINS = (
    "oe cp_en reload ext p0 p1 p2 p3 band0 band1 band2 band3 band4 "
    "code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 wtrim0 wtrim1"
).split()

LEAF_CELLS = ["bias", "refbuf", "pfd", "cp", "lpf", "vtoi", "idac", "ring", "outbuf",
              "div23_tspc", "div23", "sampler"]
PARENT_CELLS = ["divider", "bbpd", "pll"]


def bits(name, value, width):
    """{name0: b0, name1: b1, ...} for an unsigned value."""
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}
