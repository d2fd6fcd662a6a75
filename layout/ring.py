import argparse
import os
from pathlib import Path

import gdstk

# sizes shared with the ring's schematic
INVERTER_P_W = 16
INVERTER_N_W = 8
INVERTER_L = 0.15
STARVE_W = 5
STARVE_L = 0.5
STARVE_MULT = 9  # the control mirror's devices equal one starving finger
ENABLE_N_W = 16
ENABLE_P_W = 0.42
MIM_SIDE = 1.45
SWITCH_W = 0.42
SWITCH_L = 0.15

# drawing choices
FINGER_W = 4  # inverter and enable fingers
ORDER = [1, 5, 2, 4, 3]  # folded, so that no stage node spans more than two columns
MIM_PITCH = MIM_SIDE + 0.84
PLATE_SPACE = 1.2  # bottom plates side by side (capm.2b); above one another they leave room for a switch row
PLATES = [(1, 1), (2, 1), (4, 1), (4, 2), (4, 4)]  # unit columns and rows of bits 0 to 4

KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
BUFFER = "sky130_fd_sc_hd__inv_1"

NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET = {1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20)}
VIA = {1: (68, 44), 2: (69, 44), 3: (70, 44)}
CAPM, NSDM, PSDM, NPC, LVTN = (89, 44), (93, 44), (94, 20), (95, 20), (125, 44)

cell = None  # the top cell that build() draws into


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(text, level, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET[level][0], texttype=5))


def via(x, y, low, high):
    # pads hold each cut's enclosure and each metal's minimum area
    pads = {1: 0.32, 2: 0.37 if high > 2 else 0.32, 3: 0.5, 4: 0.5}
    cuts = {1: 0.15, 2: 0.2, 3: 0.2}
    for level in range(low, high + 1):
        half = 0.15 if level == 1 else pads[level] / 2  # a met1 pad no taller than the combs it lands on
        box(MET[level], x - pads[level] / 2, y - half, x + pads[level] / 2, y + half)
        if level < high:
            square(VIA[level], x, y, cuts[level])


def poly_contact(x, y, to_met2):
    square(POLY, x, y, 0.33)
    square(LICON, x, y, 0.17)
    square(NPC, x, y, 0.37)
    square(LI, x, y, 0.33)
    square(MCON, x, y, 0.17)
    square(MET[1], x, y, 0.32)
    if to_met2:
        via(x, y, 1, 2)


def stripe_contacts(x, y1, y2):
    count = int((y2 - y1 - 0.17) / 0.36) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.18
    for index in range(count):
        square(LICON, x, first + index * 0.36, 0.17)
        square(MCON, x, first + index * 0.36, 0.17)
    box(LI, x - 0.085, first - 0.165, x + 0.085, first + (count - 1) * 0.36 + 0.165)
    return first - 0.145, first + (count - 1) * 0.36 + 0.145


def mos(kind, x0, edge, w, l, fingers, flip=False, gate="left", drain_gap=0.0, drain_to=None, to_met2=True):
    """Fingers along x. edge is the diffusion's source side: sources join below it (above when flipped),
    gates and drains on the other side. Returns the gate contact and the combs' places."""
    side = -1 if flip else 1

    def at(offset):
        return edge + side * offset

    pitch = l + 0.28
    width = 0.58 + fingers * l + (fingers - 1) * 0.28
    box(DIFF, x0, at(0), x0 + width, at(w))
    box(PSDM if kind == "p" else NSDM, x0 - 0.125, at(-0.125), x0 + width + 0.125, at(w + 0.125))

    # gates and their bar
    bar = (w + 0.15, w + 0.48)
    for finger in range(fingers):
        left = x0 + 0.29 + finger * pitch
        box(POLY, left, at(-0.13), left + l, at(bar[1]))
    contact = (x0 - 0.35 if gate == "left" else x0 + width + 0.35, at(sum(bar) / 2))
    box(POLY, min(contact[0], x0 + 0.29), at(bar[0]), max(contact[0], x0 + width - 0.29), at(bar[1]))
    poly_contact(*contact, to_met2)

    # sources and drains
    stripes = [x0 + 0.15 + index * pitch for index in range(fingers + 1)]
    drain = (w + 0.58 + drain_gap, w + 0.88 + drain_gap)
    for index, x in enumerate(stripes):
        low, high = stripe_contacts(x, *sorted((at(0.06), at(w - 0.06))))
        near, far = (low, high) if not flip else (high, low)
        if index % 2 == 0:
            box(MET[1], x - 0.13, at(-0.5), x + 0.13, far)
        else:
            box(MET[1], x - 0.13, near, x + 0.13, at(drain[1]))
    sources, drains = stripes[0::2], stripes[1::2]
    box(MET[1], sources[0] - 0.13, at(-0.5), sources[-1] + 0.13, at(-0.2))
    span = (drains[0] - 0.13, drains[-1] + 0.13)
    if drain_to is not None:
        span = (min(span[0], drain_to - 0.2), max(span[1], drain_to + 0.2))
    box(MET[1], span[0], at(drain[0]), span[1], at(drain[1]))
    source = (sources[0] - 0.13, sources[-1] + 0.13)
    return {"gate": contact, "drain": span, "drain_y": at(sum(drain) / 2), "source": source}


def tie(kind, x1, y1, x2, y2):
    """a substrate or well tie with contacts along its length, under met1"""
    box(TAP, x1, y1, x2, y2)
    box(PSDM if kind == "p" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    along = x2 - x1 > y2 - y1
    length = (x2 - x1) if along else (y2 - y1)
    count = int((length - 0.41) / 0.36) + 1
    for index in range(count):
        step = 0.205 + index * 0.36
        x, y = (x1 + step, (y1 + y2) / 2) if along else ((x1 + x2) / 2, y1 + step)
        square(LICON, x, y, 0.17)
        square(MCON, x, y, 0.17)
    reach = 0.205 + (count - 1) * 0.36 + 0.165
    if along:
        box(LI, x1 + 0.04, (y1 + y2) / 2 - 0.085, x1 + reach, (y1 + y2) / 2 + 0.085)
    else:
        box(LI, (x1 + x2) / 2 - 0.085, y1 + 0.04, (x1 + x2) / 2 + 0.085, y1 + reach)


def tap_row(kind, x1, x2, y1, y2, tap_low, tap_high):
    box(MET[1], x1, y1, x2, y2)
    tie(kind, x1 + 0.1, tap_low, x2 - 0.1, tap_high)


def mim_plate(x, top, columns, rows):
    """bottom plate on met3 with its units; returns the unit centres"""
    width, height = plate_size(columns, rows)
    # a lone unit gets room beside it for the switch's via, which must not sit under capm
    box(MET[3], x, top - height, x + max(width, MIM_SIDE + 0.86), top)
    units = []
    for column in range(columns):
        for row in range(rows):
            ux, uy = x + 0.14 + MIM_SIDE / 2 + column * MIM_PITCH, top - 0.14 - MIM_SIDE / 2 - row * MIM_PITCH
            square(CAPM, ux, uy, MIM_SIDE)
            for dx in (-0.2, 0.2):
                for dy in (-0.2, 0.2):
                    square(VIA[3], ux + dx, uy + dy, 0.2)
            units.append((ux, uy))
    return units


def fingers(width):
    return max(1, round(width / FINGER_W))


def device_width(l, count):
    return 0.58 + count * l + (count - 1) * 0.28


def plate_size(columns, rows):
    return columns * MIM_SIDE + (columns - 1) * 0.84 + 0.28, rows * MIM_SIDE + (rows - 1) * 0.84 + 0.28


def draw():
    n_fingers, p_fingers, enable_fingers = fingers(INVERTER_N_W), fingers(INVERTER_P_W), fingers(ENABLE_N_W)
    n_finger, p_finger, enable_finger = INVERTER_N_W / n_fingers, INVERTER_P_W / p_fingers, ENABLE_N_W / enable_fingers
    starve = device_width(STARVE_L, STARVE_MULT)
    inverter = device_width(INVERTER_L, p_fingers)
    strap = max(starve + 0.3, inverter + 3.79 + device_width(INVERTER_L, 1))  # clear of the enable pfet's gate
    plate = max(plate_size(*PLATES[-1])[0], MIM_SIDE + 0.86)
    column = max(plate + PLATE_SPACE, strap + 1.55, device_width(SWITCH_L, 2 ** (len(PLATES) - 1)) + 1.25)
    right = len(ORDER) * column

    # rows, from the stage node's comb at 0.58 to 0.88; six met3 tracks run over the inverter's pfet
    tracks = {name: 1.55 + 0.8 * index for index, name in enumerate(["s1", "s2", "s3", "s4", "s5", "osc"])}
    mni_edge = -n_finger
    mpi_edge = max(1.46 + p_finger, tracks["osc"] - 0.29)
    mps_edge = mpi_edge + 1.08 + STARVE_W
    mnen_edge = mni_edge - 1.08 - enable_finger
    mns_edge = mnen_edge - 1.08 - STARVE_W
    node_y = 0.73
    well_y = 0.83
    buffer_y = well_y - 1.305  # the kit cell's well starts 1.305 above its origin
    ictl_y = mps_edge - STARVE_W - 0.315
    nbias_y = mns_edge + STARVE_W + 0.315
    en_y = mnen_edge + enable_finger + 0.315
    control = right + 0.4
    end = control + 0.9 + 2 * device_width(STARVE_L, 1) + 1.72

    # supply bars, wells and implants across the array
    tap_row("n", -0.9, end, mps_edge + 0.2, mps_edge + 0.7, mps_edge + 0.31, mps_edge + 0.65)
    tap_row("p", -0.9, end, mns_edge - 0.7, mns_edge - 0.2, mns_edge - 0.65, mns_edge - 0.31)
    box(NWELL, -1.1, well_y, end + 0.3, mps_edge + 0.9)
    box(LVTN, 0.72, mps_edge - STARVE_W - 0.18, end - 0.3, mps_edge + 0.18)
    label("vdd", 1, -0.6, mps_edge + 0.45)
    label("vss", 1, -0.6, mns_edge - 0.45)

    # control buses on met2
    box(MET[2], -1.0, ictl_y - 0.15, end - 0.3, ictl_y + 0.15)
    label("ictl", 2, -0.8, ictl_y)
    box(MET[2], 0.4, nbias_y - 0.15, end - 0.3, nbias_y + 0.15)

    # bank: plates from bit 4 down; each switch row sits in the gap below its plate, so that no band
    # line or supply bar runs under a bottom plate, and reaches up into the plate's edge for its via
    plate_top, plate_rows = mns_edge - 1.3, []
    for bit in reversed(range(len(PLATES))):
        bottom = plate_top - plate_size(*PLATES[bit])[1]
        edge = bottom + 0.4 - SWITCH_W - 0.95
        plate_rows.append((bit, plate_top, bottom, edge))
        plate_top = edge - 0.75
    for bit, top, bottom, edge in plate_rows:
        tap_row("p", -0.9, right + 0.3, edge - 0.7, edge - 0.2, edge - 0.65, edge - 0.31)
        box(MET[2], -1.0, edge + SWITCH_W - 0.3, right - 0.4, edge + SWITCH_W)
        label(f"band{bit}", 2, -0.8, edge + SWITCH_W - 0.15)
    box(MET[1], -0.9, edge - 0.7, -0.4, mns_edge - 0.6)
    box(MET[1], right - 0.2, edge - 0.7, right + 0.3, mns_edge - 0.6)

    for position, stage in enumerate(ORDER):
        cx = position * column
        x0 = cx + 0.9
        stack = x0 + inverter + 0.5
        buffer_x = x0 + inverter + 0.98
        strap_x = x0 + strap

        # starving pair, inverter and the stage node
        mos("p", x0, mps_edge, STARVE_W, STARVE_L, STARVE_MULT, flip=True)
        mpi = mos("p", x0, mpi_edge, p_finger, INVERTER_L, p_fingers, flip=True,
                  drain_gap=mpi_edge - p_finger - 1.46, to_met2=False)
        mni = mos("n", x0, mni_edge, n_finger, INVERTER_L, n_fingers, to_met2=False)
        mns = mos("n", x0, mns_edge, STARVE_W, STARVE_L, STARVE_MULT)
        box(MET[1], mpi["gate"][0] - 0.16, mni["gate"][1], mpi["gate"][0] + 0.16, mpi["gate"][1])
        box(MET[1], mpi["drain"][0], 0.58, buffer_x + 0.645, 0.88)
        via(stack, node_y, 1, 4)
        if stage == 1:
            mos("n", x0, mnen_edge, enable_finger, INVERTER_L, enable_fingers)
        else:
            box(MET[1], mns["drain"][0], mns_edge + STARVE_W + 0.58, mni["source"][1], mni_edge - 0.2)

        # substrate tie within reach of the inverter's n-diffusion
        tie("p", buffer_x + 2.0, mnen_edge, buffer_x + 2.34, buffer_y - 0.5)
        box(MET[1], buffer_x + 1.97, mnen_edge - 0.05, buffer_x + 2.37, buffer_y)

        # buffer, its rails to the supply bars
        cell.add(gdstk.Reference(BUFFER, (buffer_x, buffer_y)))
        square(MCON, buffer_x + 0.485, buffer_y + 1.205, 0.17)
        box(MET[1], buffer_x + 1.38, buffer_y + 2.48, strap_x + 0.3, buffer_y + 2.96)
        box(MET[1], buffer_x + 1.38, buffer_y - 0.24, strap_x + 0.3, buffer_y + 0.24)
        box(MET[1], strap_x, buffer_y + 2.48, strap_x + 0.3, mps_edge + 0.5)
        box(MET[1], strap_x, mns_edge - 0.5, strap_x + 0.3, buffer_y + 0.24)
        if stage == 1:
            mpen = mos("p", buffer_x + 2.0, buffer_y + 3.16, ENABLE_P_W, INVERTER_L, 1, gate="right", drain_to=stack)
            box(MET[1], stack - 0.13, 0.58, stack + 0.13, mpen["drain_y"] + 0.15)
            box(MET[2], -1.0, en_y - 0.15, mpen["gate"][0] + 0.16, en_y + 0.15)
            box(MET[2], mpen["gate"][0] - 0.16, en_y, mpen["gate"][0] + 0.16, mpen["gate"][1])
            label("en", 2, -0.8, en_y)
        if stage == len(ORDER):
            tap = (buffer_x + 0.885, buffer_y + 2.0)
            square(MCON, *tap, 0.17)
            via(*tap, 1, 2)
            box(MET[2], tap[0] - 0.16, tap[1], tap[0] + 0.16, tracks["osc"])
            via(tap[0], tracks["osc"], 2, 3)
            box(MET[3], tap[0], tracks["osc"] - 0.15, end, tracks["osc"] + 0.15)
            label("osc", 3, end - 0.3, tracks["osc"])

        # stage node to the next stage's gates
        target = ORDER.index(stage % len(ORDER) + 1) * column + 0.9 - 0.35
        track = tracks[f"s{stage}"]
        box(MET[4], stack - 0.25, node_y, stack + 0.25, track)
        via(stack, track, 3, 4)
        via(target, track, 1, 3)
        box(MET[3], min(stack, target), track - 0.15, max(stack, target), track + 0.15)
        box(MET[1], target - 0.16, mpi["gate"][1], target + 0.16, track)

        # band bank under its stage, top plates joined on met4
        px = cx + 0.6
        landing = px + 0.14 + MIM_SIDE + 0.42
        units = []
        for bit, top, bottom, edge in plate_rows:
            units += mim_plate(px, top, *PLATES[bit])
            switch = mos("n", x0, edge, SWITCH_W, SWITCH_L, 2 ** bit, drain_gap=0.22, drain_to=landing)
            via(landing, bottom + 0.4, 1, 3)
            gate_x, gate_y = switch["gate"]
            box(MET[2], gate_x - 0.16, edge + SWITCH_W - 0.15, gate_x + 0.16, gate_y)
        # one met4 spine crosses the gaps between plates, which keeps the stage node off the switch rows
        rows = {}
        for ux, uy in units:
            rows.setdefault(uy, []).append(ux)
        for uy, xs in rows.items():
            box(MET[4], min(xs) - 0.365, uy - 0.365, max(max(xs) + 0.365, landing + 0.25), uy + 0.365)
        bank_top = plate_rows[0][1]
        box(MET[4], landing - 0.25, min(rows) - 0.365, landing + 0.25, bank_top)
        box(MET[4], landing - 0.25, max(rows) - 0.365, stack + 0.25, bank_top)
        box(MET[4], stack - 0.25, bank_top - 0.5, stack + 0.25, node_y)

    # control mirror: ictl diode and copy in the starving row, nbias diode below
    x0 = control + 0.9
    diode = mos("p", x0, mps_edge, STARVE_W, STARVE_L, 1, flip=True)
    copy = mos("p", x0 + device_width(STARVE_L, 1) + 1.12, mps_edge, STARVE_W, STARVE_L, 1, flip=True)
    sink = mos("n", x0, mns_edge, STARVE_W, STARVE_L, 1)
    x = sum(diode["drain"]) / 2
    via(x, diode["drain_y"], 1, 2)
    box(MET[2], x - 0.16, diode["drain_y"], x + 0.16, ictl_y)
    for device in (copy, sink):
        x = sum(device["drain"]) / 2
        down = device["drain_y"] - (0.6 if device is copy else 0)
        box(MET[1], x - 0.16, down, x + 0.16, device["drain_y"])
        via(x, down, 1, 2)
        box(MET[2], x - 0.16, down, x + 0.16, nbias_y)


def build(path):
    global cell
    cell = gdstk.Cell("ring")
    library = gdstk.Library("ring")
    kit = gdstk.read_rawcells(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GDS)
    library.add(kit[BUFFER])
    draw()
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return library


def picture(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    layout = gdstk.read_gds(gds)
    top = [item for item in layout.top_level() if item.name == "ring"][0]
    flat = top.copy("flat").flatten()
    colours = {NWELL: "#d8e8d0", DIFF: "#3a9e3a", POLY: "#d03030", LI: "#9a6ad0", MET[1]: "#3060d0",
               MET[2]: "#d0a020", MET[3]: "#30a0a0", CAPM: "#e070a0", MET[4]: "#806040"}
    figure, axes = plt.subplots(figsize=(6, 6), dpi=110)
    for layer, colour in colours.items():
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    (x1, y1), (x2, y2) = flat.bounding_box()
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ring: five starved stages over their band banks")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="draw the ring and its band bank")
    parser.add_argument("--gds", default="build/gds/ring.gds")
    parser.add_argument("--png", help="also draw the layout to this file")
    arguments = parser.parse_args()
    build(Path(arguments.gds))
    if arguments.png:
        picture(arguments.gds, arguments.png)
