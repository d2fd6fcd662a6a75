import shutil
import subprocess
from pathlib import Path

from brefab import logic_bench

FAULTS = Path(__file__).resolve().parent / "faults"


def patched_sources(folder, fault):
    """A copy of rtl/ in folder with tests/faults/FAULT.patch applied; its sources."""
    folder = Path(folder)
    shutil.copytree(logic_bench.RTL, folder / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(FAULTS / f"{fault}.patch")],
                   check=True)
    return sorted((folder / "rtl").glob("*.sv"))
