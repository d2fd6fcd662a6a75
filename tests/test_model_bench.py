import pytest

from brefab import bench, harness, logic_cases, logic_loop, model, model_bench, pump_bench


def partial(values, whole=()):
    """values with code 128 in every band and codes 0 and 255 only in the given bands."""
    table = [row if band in whole else [None, row[1], None] for band, row in enumerate(values["ring_hz"])]
    return {**values, "ring_hz": table}


def test_measured_asks_for_the_curves_of_every_ratio(monkeypatch, tmp_path):
    values = logic_loop.typical()
    calls = []

    def measure(ctx, divides, margin):
        calls.append((list(divides), margin))
        return {**partial(values, range(3, 12)), "report_dac_lsb_pct": 0.05}

    monkeypatch.setattr(model_bench.blocks, "measure", measure)
    params = model_bench.measured(tmp_path)
    assert calls == [(list(range(8, 17)), 3)]
    assert params.whole_bands() == list(range(3, 12))
    model_bench.measured(tmp_path, divides=(16,), margin=0)
    assert calls[-1] == ([16], 0)


def test_main_fails_on_an_unmeasured_entry(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "context", lambda *args: tmp_path)

    def run(ctx):
        raise model.Unmeasured("ring_hz of band 20 at code 129 was not measured")

    monkeypatch.setattr(model_bench, "run", run)
    assert model_bench.main(["--corner", "tt"]) == 1
    printed = capsys.readouterr()
    assert "model bench failed: ring_hz of band 20 at code 129" in printed.err
    assert "cpu_s = " in printed.out


@pytest.fixture(scope="module")
def build_folder(tmp_path_factory):
    return harness.build(tmp_path_factory.mktemp("sim"))


def test_cases_run_on_the_bands_they_need_and_fail_on_others(tmp_path, build_folder):
    values = logic_loop.typical()
    params = model.Parameters.from_dict(values)
    band = model.choose_band(params, 16)
    listed = [({"name": "trim_table", "script": "brefab.model_bench:trim_table"}, 100),
              ({"name": "settle_near", "script": "tests.test_model_bench:settles",
                "params": partial(values, [band])}, 100),
              ({"name": "settle_far", "script": "tests.test_model_bench:settles",
                "params": partial(values, [band + 1])}, 100)]
    outcomes = harness.simulate([case for case, _ in listed], tmp_path, partial(values), build_folder)
    # the trim table steps every band at code 128 only
    assert model_bench.result_of(outcomes, "trim_table")["trims"] == pump_bench.typical_trims()
    assert model_bench.result_of(outcomes, "settle_near")["held"] is not None
    with pytest.raises(model_bench.BenchFailed, match=f"Unmeasured: the curve of band {band} was not measured"):
        model_bench.result_of(outcomes, "settle_far")


async def settles(bench):
    return {"held": await logic_cases.settle(bench, 16)}


def test_proportional_figures_at_the_models_operating_points(monkeypatch, tmp_path):
    params = model.Parameters.from_dict(logic_loop.typical())
    trims = pump_bench.typical_trims()
    asked = []

    def proportional(ctx, points):
        asked.extend(points)
        return [0.30, 0.36]

    monkeypatch.setattr(model_bench.blocks, "proportional", proportional)
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    figures = {"icp_r_kp_n8": 0.33, "icp_r_kp_n16": 0.36}
    found, notes = model_bench.proportional_figures(ctx, params, trims, figures)
    band = model.choose_band(params, 16)
    assert asked[1] == ("n16", band, round(model.lock_code(params, band, 16)), trims[band], 800e6)
    assert found["proportional_gain_n8"] == 0.30 and found["gain_agreement_n8_pct"] == pytest.approx(10.0)
    assert found["gain_agreement_n16_pct"] == pytest.approx(0.0) and notes == []


def test_proportional_figures_note_an_unreachable_divide(monkeypatch, tmp_path):
    # every band 40% slow: no band reaches 800 MHz, so N = 16 is noted and only N = 8 is measured
    params = model.Parameters.from_dict(harness.scaled(logic_loop.typical(), 0.6))
    monkeypatch.setattr(model_bench.blocks, "proportional", lambda ctx, points: [0.3] * len(points))
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    found, notes = model_bench.proportional_figures(ctx, params, pump_bench.typical_trims(), {})
    assert "proportional_gain_n16" not in found and "gain_agreement_n8_pct" not in found
    assert len(notes) == 1 and "N = 16" in notes[0]
