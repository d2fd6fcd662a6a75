import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ring.py"
FAULT = ROOT / "tests" / "faults" / "ring_open_top_plate.patch"


def load():
    spec = importlib.util.spec_from_file_location("ring_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_ports():
    text = (ROOT / "analog" / "ring.sp").read_text()
    return re.search(r"^\.subckt\s+ring\s+(.*)$", text, re.M | re.I)[1].split()


def top_cell(path):
    library = gdstk.read_gds(path)
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["ring"]
    return tops[0]


def via3_count(path):
    return sum(1 for polygon in top_cell(path).polygons if (polygon.layer, polygon.datatype) == (70, 44))


def test_top_cell_carries_every_port_of_the_schematic_on_metal(tmp_path):
    load().build(tmp_path / "ring.gds")
    cell = top_cell(tmp_path / "ring.gds")
    labels = {label.text: (label.layer, label.texttype) for label in cell.labels}
    assert sorted(labels) == sorted(schematic_ports())
    assert len(schematic_ports()) == 10
    assert all(layer in (68, 69, 70, 71) and texttype == 5 for layer, texttype in labels.values())
    assert [reference.cell_name for reference in cell.references].count("sky130_fd_sc_hd__inv_1") == 5


def test_bank_holds_31_units_a_stage():
    module = load()
    units = sum(columns * rows for columns, rows in module.PLATES)
    assert units == 31
    assert [columns * rows for columns, rows in module.PLATES] == [1, 2, 4, 8, 16]


def test_fault_patch_opens_one_unit_of_each_bit_4_plate(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "ring.py").write_text(SCRIPT.read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    for name, script in (("clean", SCRIPT), ("fault", tmp_path / "layout" / "ring.py")):
        subprocess.run([sys.executable, str(script), "--gds", str(tmp_path / f"{name}.gds")], cwd=ROOT, check=True)
    # four cuts on each of five stages' corner units
    assert via3_count(tmp_path / "clean.gds") - via3_count(tmp_path / "fault.gds") == 20


def test_a_missing_kit_library_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(OSError):
        load().build(tmp_path / "ring.gds")
