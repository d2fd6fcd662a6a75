import json

import pytest

from brefab import bench, harness, jitter, jitter_bench, logic_loop, model, pump_bench


def held_outcomes(changes):
    return {f"hold_seed_{seed}": ({"changes": changes[seed % len(changes)]}, None)
            for seed in jitter_bench.HOLD_SEEDS}


def test_hold_noise_takes_the_larger_of_estimate_and_budget():
    estimate = {f"jitter_{source}_ps": 1e12 * budget / 2 for source, budget in model.BUDGET.items()}
    estimate["jitter_ring_sources_ps"] = 75.0
    estimate["jitter_pump_ps"] = 1e12 * model.BUDGET["pump"] * 1.5
    noise = jitter_bench.hold_noise(estimate)
    assert noise["ring_sources"] == pytest.approx(75e-12)
    assert noise["pump"] == pytest.approx(1.5 * model.BUDGET["pump"])
    assert noise["ring_devices"] == model.BUDGET["ring_devices"]
    assert noise["reference"] == model.BUDGET["reference"]

    shapes = {source: model.flicker_shape(50e6) for source in model.ACCUMULATING}
    cases = jitter_bench.hold_cases(model.Parameters.from_dict(logic_loop.typical()), noise, shapes, 10)
    assert len(cases) == len(jitter_bench.HOLD_SEEDS)
    assert all(case["loop"]["ring_sources"] == pytest.approx(75e-12) for case, _ in cases)
    assert {case["loop"]["seed"] for case, _ in cases} == set(jitter_bench.HOLD_SEEDS)
    assert all(case["script"] == "brefab.jitter_bench:hold_run" for case, _ in cases)
    assert all(case["loop"]["noise_trim"] == 10 for case, _ in cases)
    assert cases[0][0]["loop"]["shapes"] == {source: list(shares) for source, shares in shapes.items()}
    # every case's loop is what the harness's reset hands the model
    model.Loop(model.Parameters.from_dict(cases[0][0]["params"]), **json.loads(json.dumps(cases[0][0]["loop"])))


def test_hold_shapes_follow_the_free_running_spectra():
    offsets = jitter.OFFSETS
    flicker = 1e-2 / offsets ** 3
    white = 1e-8 / offsets ** 2
    estimate = jitter.Estimate({}, [], offsets, {"ring_free": white, "ring_sources_free": flicker + white}, 800e6)
    shapes = jitter_bench.hold_shapes(estimate, 50e6)
    assert shapes["ring_devices"][-1] == pytest.approx(1.0)
    assert model.shape_error(shapes["ring_sources"], offsets, flicker + white, 50e6) < 0.2
    # a source scaled to its budget keeps its shape
    louder = jitter.Estimate({}, [], offsets, {"ring_free": 9 * white, "ring_sources_free": flicker + white}, 800e6)
    assert jitter_bench.hold_shapes(louder, 50e6)["ring_devices"] == pytest.approx(shapes["ring_devices"])


def test_hold_margin_takes_the_residual_at_the_largest_lsb_and_the_skew():
    values = {**logic_loop.typical(), "tau_early_s": 64e-12, "tau_late_s": 72e-12}
    params = model.Parameters.from_dict(values)
    band = model.choose_band(params, 16)
    figures, note = jitter_bench.hold_margin(params, 8, 10e-12)
    largest = max(params.lsb(band, code) for code in jitter_bench.HOLD_CODES)
    assert largest > params.lsb(band, model.lock_code(params, band, 16))
    residual = largest / (50e6 * params.icp(8) * params.r_ohm * params.kp(band))
    assert figures["hold_margin_ps"] == pytest.approx(1e12 * (model.TAU_W_MIN - residual - 8e-12), rel=1e-9)
    assert figures["hold_margin_sigma"] == pytest.approx(figures["hold_margin_ps"] / 10, rel=1e-9)
    assert "8.0 ps of window skew" in note and "at least 5 sigma" in note


def test_one_lsb_holds_its_residual_in_the_edge_model():
    params = model.Parameters.from_dict(logic_loop.typical())
    locked, band, code = model.locked_parameters(params, 16, fraction=1.0)
    loop = model.Loop(locked, noise=False)
    errors = [loop.step(band, code, 8, 16, True, False).phase_error_s for _ in range(400)]
    gain = model.linear_loop(locked, 16, 8, "hold").gain
    assert abs(errors[-1]) == pytest.approx(locked.lsb(band, code + 0.5) / (locked.fref * gain), rel=0.02)


@pytest.mark.parametrize("garbled", [None, float("nan")])
def test_hold_noise_needs_every_source(garbled):
    estimate = {f"jitter_{source}_ps": 1.0 for source in model.BUDGET}
    if garbled is None:
        del estimate["jitter_detector_ps"]
    else:
        estimate["jitter_detector_ps"] = garbled
    with pytest.raises(ValueError, match="detector"):
        jitter_bench.hold_noise(estimate)


@pytest.mark.parametrize("changes, worst", [((0, 2, 1), 2), ((3, 0, 1), 3)])
def test_hold_takes_the_worst_seed_in_either_order(changes, worst):
    notes = []
    figures = jitter_bench.hold_figures(held_outcomes(changes), notes)
    assert figures["hold_code_changes"] == worst
    assert changes[figures["hold_seed_worst"] % len(changes)] == worst
    assert notes == []


def test_hold_seeds_that_never_held_give_one_note():
    outcomes = held_outcomes((0, 1))
    for seed in (5, 3):
        outcomes[f"hold_seed_{seed}"] = ({"missed": "hold never entered"}, None)
    notes = []
    figures = jitter_bench.hold_figures(outcomes, notes)
    assert f"hold not measured in 2 of {len(jitter_bench.HOLD_SEEDS)} seeds (3, 5): hold never entered" in notes
    assert figures["hold_code_changes"] == 1


def test_no_seed_held_gives_no_figure_and_a_case_that_did_not_run_fails():
    outcomes = {name: ({"missed": "hold never entered"}, None) for name in held_outcomes((0,))}
    notes = []
    assert jitter_bench.hold_figures(outcomes, notes) == {}
    assert notes == [f"hold not measured in 20 of 20 seeds ({', '.join(map(str, jitter_bench.HOLD_SEEDS))}): "
                     "hold never entered"]
    outcomes["hold_seed_7"] = (None, "no result for hold_seed_7")
    with pytest.raises(jitter_bench.model_bench.BenchFailed, match="hold_seed_7"):
        jitter_bench.hold_figures(outcomes, [])


def test_chip_trims_are_the_rtl_table(tmp_path):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    params = model.Parameters.from_dict(logic_loop.typical())
    assert jitter_bench.chip_trims(ctx, params) == pump_bench.typical_trims()


@pytest.mark.parametrize("outcome, match", [((None, "no result for trim_table"), "no trim table"),
                                            (({"missed": "band 3 written, 2 applied"}, None), "no trim table"),
                                            (({"trims": [8] * 31}, None), "trim table of")])
def test_chip_trims_that_did_not_come_raise(tmp_path, monkeypatch, outcome, match):
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.8)
    params = model.Parameters.from_dict(logic_loop.typical())
    monkeypatch.setattr(jitter_bench.model_bench, "simulate", lambda *args: {"trim_table": outcome})
    with pytest.raises(harness.HarnessError, match=match):
        jitter_bench.chip_trims(ctx, params)


@pytest.mark.parametrize("trims, match", [([8] * 31, "31 entries"), ([8] * 31 + [16], "pump trim 16"),
                                          (True, "pump trim True")])
def test_estimate_refuses_a_garbled_trim(tmp_path, trims, match):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a b\nxs s1 s2 s3 s4 s5 nbias cell\n.ends ring\n")
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", netlist, "tt", 1.8)
    values = logic_loop.typical()
    params = model.Parameters.from_dict(values)
    if isinstance(trims, list) and len(trims) == 32:
        trims[model.choose_band(params, 16)] = 16
    with pytest.raises(jitter.JitterError, match=match):
        jitter.run(ctx, values, trims, "a test table")


@pytest.mark.parametrize("reverse", [False, True])
def test_estimate_takes_the_chosen_bands_trim_and_names_its_source(tmp_path, monkeypatch, reverse):
    from tests.test_jitter import quiet_ring

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a b\nxs s1 s2 s3 s4 s5 nbias cell\n.ends ring\n")
    ctx = bench.Context(tmp_path, tmp_path / "header.spice", netlist, "tt", 1.8)
    values = logic_loop.typical()
    band = model.choose_band(model.Parameters.from_dict(values), 16)
    trims = [index % 16 for index in range(32)]
    if reverse:
        trims.reverse()
    measured = []
    monkeypatch.setattr(jitter, "measure_ring", lambda ctx, params, band, code, trim: measured.append(trim)
                        or quiet_ring())
    result = jitter.run(ctx, values, trims, "a test table")
    assert measured == [trims[band]]
    assert result.figures["pump_trim"] == trims[band]
    assert result.notes[0] == f"pump trim {trims[band]}, band {band}'s entry at N = 16 in a test table"
