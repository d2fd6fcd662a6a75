"""The bias's shares at each corner of corners.txt, one device unit (w=2 l=1 nfet) of each line into 0.9 V:

    python3 runs/gain-crossings/shares/shares.py > runs/gain-crossings/shares/bias_shares.txt

flat (nflat), beta (ngm, the beta multiplier), sup (the supply share's diode, (vdd - vgs)/r) and ptatp (a copy
of the beta multiplier's pfet), in uA.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from brefab import corners  # noqa: E402

folder = Path(tempfile.mkdtemp(prefix="bias-shares-"))
bias = (ROOT / "analog" / "bias.sp").read_text()
bias = bias.replace(".subckt bias en ngm nflat pflat ncas pcas vref vdd vss",
                    ".subckt bias_shares en ngm nflat pflat ncas pcas vref vdd vss supply_diode beta_gate")
(folder / "bias_shares.sp").write_text(bias.replace(".ends bias", ".ends bias_shares"))
for name, process, vdd, temp, rc in (line.split() for line in (HERE / "corners.txt").read_text().splitlines()):
    corners.CORNERS[name] = dict(process=process, vdd=float(vdd), temp=float(temp), res=rc, cap=rc)
    deck = f"""bias shares
{corners.header(name)}
.include {corners.STDCELLS}
.include {folder / 'bias_shares.sp'}
vdd vdd 0 {vdd}
xbias vdd ngm nflat pflat ncas pcas vref vdd 0 supply_diode beta_gate bias_shares
xf df nflat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xb db ngm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xs ds supply_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xp dp beta_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
vf df 0 0.9
vb db 0 0.9
vs ds 0 0.9
vp dp 0 0.9
.control
op
print i(vf) i(vb) i(vs) i(vp)
.endc
.end
"""
    (folder / f"{name}.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = {match[1]: float(match[2]) for match in re.finditer(r"i\((v\w)\) = (\S+)", log)}
    if len(found) != 4:
        sys.exit(f"{name}: {len(found)} of 4 currents printed")
    print(f"{name} flat={-found['vf'] * 1e6:.2f} beta={-found['vb'] * 1e6:.2f} sup={-found['vs'] * 1e6:.2f} "
          f"ptatp={found['vp'] * 1e6:.2f}")
