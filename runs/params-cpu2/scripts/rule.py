# python3 rule.py PARAMS_OUT FOLDER MARGIN...: the model bench's cases on a params table read from a params run's
# printed figures, whole and with only the bands of curve_bands at each margin; figures side by side
import json, os, re, sys
from pathlib import Path
os.environ["SIGNOFF_DIR"] = "one simulation at a time"
sys.path.insert(0, "/work/main")
from brefab import logic_cases, model, model_bench, params as blocks

def read(path):
    values = {}
    for line in open(path):
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = value.strip()
    table = [[float(values[f"ring_hz_b{band}_c{code}"]) for code in blocks.RING_CODES] for band in range(32)]
    kp_bands = sorted(int(name.split("_b")[1]) for name in values if name.startswith("kp_per_v_b"))
    result = {"corner": values["corner"], "vdd": float(values["vdd"]), "fref": float(values["fref"]),
              "vref": float(values["vref"]), "ring_codes": list(blocks.RING_CODES), "ring_hz": table,
              "kp_bands": kp_bands, "kp_per_v": [float(values[f"kp_per_v_b{band}"]) for band in kp_bands],
              "icp_up_a": [float(values[f"icp_up_a_t{trim}"]) for trim in range(16)],
              "icp_dn_a": [float(values[f"icp_dn_a_t{trim}"]) for trim in range(16)]}
    for name in ("supply_per_v", "t_reset_s", "r_ohm", "c2_f", "tau_early_s", "tau_late_s", "offset_s", "t_div_s"):
        result[name] = float(values[name])
    return result

def partial(values, margin):
    column = [row[1] for row in values["ring_hz"]]
    whole = blocks.curve_bands(column, logic_cases.DIVIDES, margin)
    # the bands before the first needed one in its group come measured too
    first = whole[0] - whole[0] % blocks.GROUP
    copy = dict(values)
    copy["ring_hz"] = [row if first <= band <= whole[-1] else [None, row[1], None]
                       for band, row in enumerate(values["ring_hz"])]
    return copy, (first, whole[-1])

def figures(values, folder):
    parameters = model.Parameters.from_dict(values)
    listed_values, listed = model_bench.cases(parameters, values["vdd"])
    outcomes = model_bench.simulate(listed_values, listed, folder)
    found, notes, failures = model_bench.figures_from(parameters, outcomes)
    return found, notes, failures

def main():
    values = read(sys.argv[1])
    folder = Path(sys.argv[2])
    full = figures(values, folder / "whole")
    report = {"whole": full}
    for margin in sys.argv[3:]:
        copy, span = partial(values, int(margin))
        try:
            report[f"margin {margin} bands {span[0]} to {span[1]}"] = figures(copy, folder / f"margin{margin}")
        except Exception as error:
            report[f"margin {margin} bands {span[0]} to {span[1]}"] = ({}, [], [f"{type(error).__name__}: {error}"])
    for name, (found, notes, failures) in report.items():
        same = "same" if found == full[0] and notes == full[1] else "DIFFERENT"
        print(f"# {name}: {same} figures; failures {failures}")
        if same != "same" or name == "whole":
            for key, value in found.items():
                print(f"  {key} = {value}")
            for note in notes:
                print(f"  note: {note}")

if __name__ == "__main__":
    main()
