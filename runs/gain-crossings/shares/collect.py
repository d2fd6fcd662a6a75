"""The ring's gain to its current at every N's operating point at one corner:

    python3 runs/gain-crossings/shares/collect.py NAME PROCESS VDD TEMP RC

into build/ring-gain/NAME/result.json: the band table and k_p of params --divide-gains, with the ring's control
current (a zero-volt source in its ictl line) averaged over the k_p run's first level at vp = vref, the pump's
currents, and the vtoi's Gm and tail current at vref from a dc sweep with ictl held at 0.9 V.
"""

import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from brefab import bench, corners, params, raw  # noqa: E402

name, process, vdd, temp, rc = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]), sys.argv[5]
out = ROOT / "build" / "ring-gain" / name
corners.CORNERS[name] = dict(process=process, vdd=vdd, temp=temp, res=rc, cap=rc)
ctx = bench.context("params", name, False, out, True)

# sense the ring's control current
params.OSCILLATOR = params.OSCILLATOR.replace("xring ictl band0", "vsense ictl ictl_ring 0\nxring ictl_ring band0")
plain_deck = params.oscillator_deck


def deck(ctx, title, runs, options=()):
    text = plain_deck(ctx, title, runs, options)
    return text.replace("save v(osc)", "save v(osc) i(vsense)").replace(".raw v(osc)", ".raw v(osc) i(vsense)")


params.oscillator_deck = deck
sub = bench.subfolder(ctx, "params")
guess = params.RingGuess(params.estimate_ring(sub))
divides = tuple(range(8, 17))
table = params.tune_bands(sub, guess, divides)
points, kp, supply, _ = params.gains(sub, table, divides)
iring = []
for divide, band, _ in points:
    plot = raw.read_last(sub.folder / f"kp_n{divide}_b{band}.raw")
    time, current = np.asarray(plot["time"]), np.asarray(plot["i(vsense)"])
    start, stop = params.vp_steps()[1][0]
    inside = (time >= start) & (time <= stop)
    iring.append(float(abs(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))))
pump = params.pump(sub)

dc = f"""vtoi at vref
.include {ctx.header}
.include {corners.STDCELLS}
.include {ctx.netlist}
vdd vdd 0 {vdd}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 bias
evp vp_follow 0 vref 0 1
vdv vp vp_follow 0
xvtoi vp vref ip ngm vdd 0 vtoi
vip ictl ip 0
vctl ictl 0 0.9
.control
set num_threads=1
dc vdv -0.01 0.01 0.01
print i(vip)
.endc
.end
"""
(out / "dc.sp").write_text(dc)
log = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=out, capture_output=True, text=True).stdout
ip = [float(row.split()[2]) for row in log.splitlines() if re.match(r"^\d+\s", row)]
if len(ip) != 3:
    sys.exit(f"vtoi sweep gave {len(ip)} points")
result = dict(name=name, process=process, vdd=vdd, temp=temp, rc=rc, r_ohm=pump["r_ohm"],
              icp=[0.5 * (up + down) for up, down in zip(pump["icp_up_a"], pump["icp_dn_a"])],
              gm=(ip[2] - ip[0]) / 0.02, itail=ip[1], supply=supply,
              points=[dict(n=d, band=b, code=c, kp=k, iring=i) for (d, b, c), k, i in zip(points, kp, iring)],
              table=table)
(out / "result.json").write_text(json.dumps(result, indent=1))
used = resource.getrusage(resource.RUSAGE_CHILDREN)
print(name, "cpu", used.ru_utime + used.ru_stime)
