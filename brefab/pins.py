"""Pin order of the pll top and of its digital control bus."""

PLL_PORTS = (
    "ref_in clk_out en oe cp_en reload ext p0 p1 p2 p3 band0 band1 band2 band3 band4 "
    "code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 wtrim0 wtrim1 "
    "ref bb_late win_early win_late fb vdd vdd_clk vss"
).split()

# control pins that the logic drives, each through one kit inverter
CONTROL_PINS = (
    "oe cp_en reload ext p0 p1 p2 p3 band0 band1 band2 band3 band4 "
    "code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 wtrim0 wtrim1"
).split()

# inputs of brefab_ctrl and the pll pins that drive them; reset and the register port come from the chip
LOGIC_INPUTS = {"ref_clk": "ref", "bb_late": "bb_late", "win_early": "win_early", "win_late": "win_late",
                "fb_clk": "fb"}
CHIP_INPUTS = ("rst_n", "addr", "wdata", "we")

# the most load the fb pin is rated for, its route to the logic and the fb_clk input
FB_PIN_LOAD = "100f"

LEAF_CELLS = ["bias", "refbuf", "pfd", "cp", "lpf", "vtoi", "idac", "ring", "outbuf",
              "div23_tspc", "div23", "sampler"]
PARENT_CELLS = ["divider", "bbpd", "pll"]


def bits(name, value, width):
    """{name0: b0, name1: b1, ...} for an unsigned value."""
    return {f"{name}{index}": (value >> index) & 1 for index in range(width)}


def fb_pin_load(pin="fb"):
    return f"c{pin}_load {pin} 0 {FB_PIN_LOAD}"


def fb_tap(net):
    """The pll's buffer toward the fb pin, with the pin's rated load, as a load on net in a block bench."""
    return (f"* the pll's buffer toward its fb pin\n"
            f"x{net}_tap {net} 0 0 vdd vdd {net}_pin sky130_fd_sc_hd__clkbuf_4\n{fb_pin_load(f'{net}_pin')}\n")
