"""Free-running ring frequency inside the pll, with the pump off and vp at vref."""

import re

from brefab.pins import PLL_PORTS, bits

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def pin_sources(levels, vdd_node="vdd"):
    """One voltage source a control pin, named v<pin>, at 0 or vdd."""
    lines = []
    for pin, level in levels.items():
        value = "{vdd}" if level else "0"
        lines.append(f"v{pin} {pin} 0 {value}")
    return "\n".join(lines)


def base_levels(band, code, trim=8, wtrim=1, ext=0, p=0):
    levels = {"en": 1, "oe": 0, "cp_en": 0, "reload": 0, "ext": ext}
    levels.update(bits("p", p, 4))
    levels.update(bits("band", band, 5))
    levels.update(bits("code", code, 8))
    levels.update(bits("trim", trim, 4))
    levels.update(bits("wtrim", wtrim, 2))
    return levels


def deck(includes, settings, vdd, tstop_ns=26, settle_ns=0, count=8, tmax_ps=20):
    """A deck that measures the osc frequency at each (band, code) in settings.

    The frequency is the mean over count periods from settle_ns on. The first setting sets the
    sources and later ones are reached by alter, so the models load once.
    """
    band, code = settings[0]
    levels = base_levels(band, code)
    ports = " ".join(PLL_PORTS)
    delay = f" td={settle_ns}n" if settle_ns else ""
    first = 1 if settle_ns else 3
    lines = [
        "brefab ring tuning inside the pll",
        *[f".include {path}" for path in includes],
        "vdd vdd 0 {vdd}",
        "vclk vdd_clk 0 {vdd}",
        "vref_in ref_in 0 0",
        pin_sources(levels),
        f"xpll {ports.replace('vss', '0')} pll",
        "cspine clk_out 0 1p",
        ".control",
        "set num_threads=1",
    ]
    for index, (band, code) in enumerate(settings):
        if index:
            for pin, level in base_levels(band, code).items():
                if pin.startswith(("band", "code")):
                    lines.append(f"alter v{pin} dc={vdd if level else 0}")
        lines += [
            f"tran 2p {tstop_ns}n 0 {tmax_ps}p",
            f"meas tran tstart when v(xpll.osc)={vdd / 2} rise={first}{delay}",
            f"meas tran tend when v(xpll.osc)={vdd / 2} rise={first + count}{delay}",
            f"let f_{index} = {count}/(tend - tstart)",
            f"echo f_{index} = $&f_{index}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def frequencies(log, count):
    """Frequencies (Hz) printed by a tuning deck, in settings order; None where the ring was too slow to count."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).startswith("f_"):
            found[int(match.group(1)[2:])] = float(match.group(2))
    return [found.get(index) for index in range(count)]
