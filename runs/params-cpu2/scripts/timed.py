# python3 timed.py ROOT MODULE ARGS...: run brefab.MODULE's main from ROOT, logging each ngspice deck's CPU
import importlib, resource, sys, time
root = sys.argv[1]
sys.path.insert(0, root)
from brefab import deck
original = deck.run_ngspice
log = open(sys.argv[3 + sys.argv[3:].index("--out") + 1] + ".decks", "w") if "--out" in sys.argv else sys.stderr

def timed(name, folder, timeout=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    result = original(name, folder, timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write(f"deck {folder}/{name} cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f} "
              f"wall_s = {time.time() - wall:.2f}\n")
    log.flush()
    return result

deck.run_ngspice = timed
module = importlib.import_module(f"brefab.{sys.argv[2]}")
print("module", module.__file__, file=sys.stderr)
sys.exit(module.main(sys.argv[3:]))
