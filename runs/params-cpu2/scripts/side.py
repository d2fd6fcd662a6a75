# python3 side.py BEFORE AFTER: "name = value" lines of two bench outputs side by side
import sys
def read(path):
    found = {}
    for line in open(path):
        if line.startswith("note:"):
            continue
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = value.strip()
    return found
before, after = read(sys.argv[1]), read(sys.argv[2])
names = list(before) + [name for name in after if name not in before]
width = max(len(name) for name in names)
print(f"{'figure':{width}}  {'before':>14}  {'after':>14}")
for name in names:
    mark = "" if before.get(name) == after.get(name) or name.endswith("cpu_s") else "  differs"
    print(f"{name:{width}}  {before.get(name, '-'):>14}  {after.get(name, '-'):>14}{mark}")
