import resource
import sys

sys.path.insert(0, "/work/main")
sys.path.insert(0, "/work/main/build/loop/cpu2/tools")
from brefab import bench, loop, tuning
import tuning_head  # git show a80658c:brefab/tuning.py

# bandab.py CORNER OUT head|work: the loop bench's band search alone, as HEAD or the working tree runs it
corner, out, which = sys.argv[1:4]
ctx = bench.context("loop", corner, False, out, extracted=True)
module = tuning_head if which == "head" else tuning
start = resource.getrusage(resource.RUSAGE_CHILDREN)
column, band = module.band_column(bench.subfolder(ctx, "bands"), loop.FREF * loop.DIVIDE)
end = resource.getrusage(resource.RUSAGE_CHILDREN)
for index in sorted(column):
    print(f"band{index}_mhz = {column[index] * 1e-6:.6g}")
print(f"band = {band}")
print(f"cpu_s = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.1f}")
