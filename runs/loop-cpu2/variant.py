import shutil
import sys
from pathlib import Path

# variant.py NAME TSTOP_NS TMAX_PS [control line ...] [OLD=>NEW ...]: a copy of the settling deck in base/
# with another stop, step limit, control lines or text, run with rusage all
base = Path("/work/main/build/loop/cpu2/base")
name, tstop, tmax = sys.argv[1:4]
extra, subs = [], []
for arg in sys.argv[4:]:
    if "=>" in arg:
        subs.append(arg.split("=>", 1))
    else:
        extra.append(arg)
folder = base.parent / name
folder.mkdir(exist_ok=True)
text = (base / "settling.sp").read_text()
text = text.replace("tran 5p 9000n 0 100p", f"tran 5p {tstop}n 0 {tmax}p")
text = text.replace("set num_threads=1\n", "set num_threads=1\n" + "".join(l + "\n" for l in extra))
text = text.replace("write loop.raw\nrusage\n", "write loop.raw\nrusage all\n")
for old, new in subs:
    assert old in text, old
    text = text.replace(old, new)
(folder / "settling.sp").write_text(text)
shutil.copy(base / "loop_top.vvp", folder / "loop_top.vvp")
