import resource, sys
sys.path.insert(0, "/work/main")
from brefab import bench, loop, tuning

corner, out = sys.argv[1], sys.argv[2]
ctx = bench.context("loop", corner, False, out, extracted=True)
column, band = tuning.band_column(bench.subfolder(ctx, "bands"), loop.FREF * loop.DIVIDE)
for index in sorted(column):
    print(f"band{index}_mhz = {column[index] * 1e-6:.6g}")
print(f"band = {band}")
used = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
