import os
import subprocess

import numpy as np
import pytest

from brefab.raw import RawFileError, read, read_last
from cases import rc


def simulate(folder, ascii):
    deck = folder / "rc.sp"
    deck.write_text(rc.deck(ascii))
    raw = folder / "rc.raw"
    subprocess.run(
        ["ngspice", "-b", "-r", str(raw), str(deck)], cwd=folder, check=True,
        capture_output=True, env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    return raw


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raw_file(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return simulate(folder, request.param == "ascii"), request.param


def plot_named(plots, name):
    found = [plot for plot in plots if plot.name.lower().startswith(name)]
    assert len(found) == 1
    return found[0]


def test_format_is_the_one_asked_for(raw_file):
    path, kind = raw_file
    assert (b"\nBinary:\n" in path.read_bytes()) == (kind == "binary")


def test_plots_and_variables(raw_file):
    path, _ = raw_file
    plots = read(path)
    assert sorted(plot.name for plot in plots) == ["AC Analysis", "Operating Point", "Transient Analysis"]
    transient = plot_named(plots, "transient")
    assert transient.title == "rc known answers"
    assert transient.variables == ["time", "v(in)", "v(out)", "i(v1)"]
    assert transient.units == ["time", "voltage", "voltage", "current"]
    assert transient.flags == ("real",)
    assert transient.points == transient["time"].size > 100
    assert plot_named(plots, "ac").flags == ("complex",)


def test_transient_against_analytic(raw_file):
    path, _ = raw_file
    transient = plot_named(read(path), "transient")
    times = transient.scale
    assert times[0] == 0 and times[-1] == pytest.approx(5e-6)
    assert np.all(np.diff(times) > 0)
    later = times > 1e-9
    assert np.max(np.abs(transient["v(out)"] - rc.step_response(times))) < 2e-3
    assert np.max(np.abs(transient["i(v1)"][later] - rc.source_current(times[later]))) < 2e-6
    assert transient["V(OUT)"] is transient["v(out)"]


def test_ac_against_analytic(raw_file):
    path, _ = raw_file
    ac = plot_named(read(path), "ac")
    frequencies = ac.scale
    assert frequencies.dtype == float
    assert frequencies[0] == pytest.approx(1e3) and frequencies[-1] == pytest.approx(1e6)
    ratio = ac["v(out)"] / ac["v(in)"]
    assert np.allclose(ratio, rc.transfer(frequencies), rtol=1e-9, atol=0)
    assert np.all(ratio.imag < 0)


def test_operating_point(raw_file):
    path, _ = raw_file
    point = plot_named(read(path), "operating")
    assert point.points == 1
    for name, value in rc.OPERATING_POINT.items():
        assert point[name][0] == pytest.approx(value, rel=1e-9)


def test_read_last(raw_file):
    path, _ = raw_file
    plots = read(path)
    assert read_last(path).name == plots[-1].name
    assert read_last(path, "ac").name == "AC Analysis"
    with pytest.raises(RawFileError):
        read_last(path, "noise")


def test_binary_and_ascii_agree(tmp_path):
    (tmp_path / "binary").mkdir()
    (tmp_path / "ascii").mkdir()
    binary = read(simulate(tmp_path / "binary", False))
    ascii = read(simulate(tmp_path / "ascii", True))
    assert [plot.name for plot in binary] == [plot.name for plot in ascii]
    for first, second in zip(binary, ascii):
        assert first.variables == second.variables
        for name in first.variables:
            assert np.allclose(first[name], second[name], rtol=1e-14, atol=1e-300)


# damaged copies

def damaged(tmp_path, path, content):
    copy = tmp_path / ("damaged_" + path.name)
    copy.write_bytes(content)
    return copy


def test_truncated_copies_fail(raw_file, tmp_path):
    path, kind = raw_file
    content = path.read_bytes()
    if kind == "binary":
        last = read(path)[-1]
        point = len(last.variables) * (16 if last.complex else 8)
        cuts = [content[:-8], content[:-point], content[:-point - 3], content[: len(content) // 2]]
    else:
        lines = content.splitlines(keepends=True)
        count = len(read(path)[-1].variables)
        cuts = [
            b"".join(lines[:-1]),
            b"".join(lines[:-count]),
            content[:-1],
            content[:-5],
            content[: len(content) // 2],
        ]
    for cut in cuts:
        with pytest.raises(RawFileError):
            read(damaged(tmp_path, path, cut))


def test_declared_points_above_data_fail(raw_file, tmp_path):
    path, _ = raw_file
    content = path.read_bytes()
    start = content.rindex(b"No. Points:")
    end = content.index(b"\n", start)
    declared = int(content[start:end].split(b":")[1])
    changed = content[:start] + b"No. Points: %d" % (declared + 1) + content[end:]
    with pytest.raises(RawFileError, match="truncated"):
        read(damaged(tmp_path, path, changed))


def test_declared_points_below_data_fail(raw_file, tmp_path):
    path, _ = raw_file
    content = path.read_bytes()
    start = content.rindex(b"No. Points:")
    end = content.index(b"\n", start)
    declared = int(content[start:end].split(b":")[1])
    changed = content[:start] + b"No. Points: %d" % (declared - 1) + content[end:]
    with pytest.raises(RawFileError):
        read(damaged(tmp_path, path, changed))


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pts:"),
    (b"Flags: real", b"Flags: real complex"),
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(out)"),
    (b"Plotname: Transient Analysis", b"Plotname Transient Analysis"),
    (b"Variables:\n", b"Variables:\n\x00\x00\x00\n"),
])
def test_garbled_headers_fail(raw_file, tmp_path, old, new):
    path, _ = raw_file
    content = path.read_bytes()
    assert old in content
    with pytest.raises(RawFileError):
        read(damaged(tmp_path, path, content.replace(old, new)))


def test_garbled_ascii_value_fails(tmp_path):
    path = simulate(tmp_path, True)
    content = path.read_bytes()
    start = content.rindex(b"\t9.9")
    with pytest.raises(RawFileError, match="garbled value"):
        read(damaged(tmp_path, path, content[:start] + b"\t9.x" + content[start + 4:]))


def test_unknown_formats_fail(raw_file, tmp_path):
    path, _ = raw_file
    content = path.read_bytes()
    cases = [
        b"",
        b"\x00" * 64,
        content.decode("latin-1").encode("utf-16-le"),
        content.replace(b"Flags: real", b"Flags: double"),
    ]
    for number, case in enumerate(cases):
        copy = tmp_path / f"unknown{number}.raw"
        copy.write_bytes(case)
        with pytest.raises(RawFileError):
            read(copy)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        read(tmp_path / "absent.raw")
    with pytest.raises(RawFileError):
        read(tmp_path)
