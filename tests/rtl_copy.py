import shutil
import subprocess
from pathlib import Path

from brefab import logic_bench

FAULTS = Path(__file__).resolve().parent / "faults"
COPIES = logic_bench.ROOT / "build" / "rtl"


def patched_sources(folder, fault):
    """A copy of rtl/ in folder with tests/faults/FAULT.patch applied; its sources."""
    folder = Path(folder)
    shutil.copytree(logic_bench.RTL, folder / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(FAULTS / f"{fault}.patch")],
                   check=True)
    return sorted((folder / "rtl").glob("*.sv"))


def rtl_at(revision, folder=None):
    """rtl/ of a git revision written into folder (build/rtl/REVISION by default); its sources."""
    root = logic_bench.ROOT
    listed = subprocess.run(["git", "-C", str(root), "ls-tree", "--name-only", revision, "rtl/"],
                            capture_output=True, text=True)
    names = [name for name in listed.stdout.split() if name.endswith(".sv")]
    if listed.returncode != 0 or not names:
        raise logic_bench.BenchError(f"no rtl/ at {revision}: {listed.stderr.strip()}")
    folder = Path(folder) if folder else COPIES / revision
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in names:
        shown = subprocess.run(["git", "-C", str(root), "show", f"{revision}:{name}"],
                               capture_output=True, text=True, check=True)
        (folder / name.split("/")[-1]).write_text(shown.stdout)
    return sorted(folder.glob("*.sv"))
