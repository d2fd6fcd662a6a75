"""Simulation corners and the ngspice header that loads the kit for one of them."""

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
STDCELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical"),
    "slow": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high"),
    "fast": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
    # crossings, run outside CI
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "ss_low_rc": dict(process="ss", vdd=1.71, temp=125, res="low", cap="low"),
    "ff_high_rc": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
    # the other end of the temperature range from each signoff corner's (ss_cold is slow's), for the ring's
    # drift after calibration, run outside CI
    "tt_cold": dict(process="tt", vdd=1.8, temp=-40, res="typical", cap="typical"),
    "tt_hot": dict(process="tt", vdd=1.8, temp=125, res="typical", cap="typical"),
    "fast_hot": dict(process="ff", vdd=1.89, temp=125, res="low", cap="low"),
    # the other crossings of supply and temperature, for the loop gain, run outside CI
    "tt_cold_low": dict(process="tt", vdd=1.71, temp=-40, res="typical", cap="typical"),
    "tt_cold_high": dict(process="tt", vdd=1.89, temp=-40, res="typical", cap="typical"),
    "tt_hot_low": dict(process="tt", vdd=1.71, temp=125, res="typical", cap="typical"),
    "tt_hot_high": dict(process="tt", vdd=1.89, temp=125, res="typical", cap="typical"),
    "ss_cold_high": dict(process="ss", vdd=1.89, temp=-40, res="high", cap="high"),
    "ss_hot_high": dict(process="ss", vdd=1.89, temp=125, res="high", cap="high"),
    "ff_cold_low": dict(process="ff", vdd=1.71, temp=-40, res="low", cap="low"),
}

CROSSINGS = ["ss_cold", "ff_hot", "ss_low_rc", "ff_high_rc"]


def header(name, vdd=None, temp=None, seed=1):
    """Model library lines for a corner, in the same form as the signoff header."""
    corner = CORNERS[name]
    process = corner["process"]
    res = corner["res"]
    cap = corner["cap"]
    res_param = {"typical": "nom"}.get(res, res)
    cap_param = {"typical": "nom"}.get(cap, cap)
    continuous = COMBINED / "continuous"
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res_param}.spice",
        f".include {continuous}/parameters_cap_{cap_param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"
