import json

import pytest

from brefab import harness, logic_cases, logic_loop, model, model_bench, pump_bench
from brefab.harness import HarnessError
from tests.rtl_copy import patched_sources


async def locks_from_preset(bench, divide=16, offset=2.0, cycles=400):
    """Preset two codes above the exact lock code, hold disabled: the loop must walk down and lock."""
    band = model.choose_band(bench.params, divide)
    exact = model.lock_code(bench.params, band, divide)
    bench.preset(band, exact + offset, divide, hold=False)
    locked = await bench.until(lambda b: b.out["locked"] == 1, cycles)
    errors = []
    edges = 0
    for _ in range(40):
        await bench.step()
        errors.append(bench.cycle.phase_error_s)
        edges += len(bench.cycle.fb_edges)
    return {"locked": locked, "exact": exact, "code": bench.out["code"], "band": bench.out["band"],
            "band_chosen": band, "errors": errors, "fb_edges": edges}


async def raises(bench):
    raise RuntimeError("planted")


@pytest.fixture(scope="module")
def build_folder(tmp_path_factory):
    return harness.build(tmp_path_factory.mktemp("sim"))


def write(folder, name, payload):
    (folder / f"{name}.json").write_text(payload if isinstance(payload, str) else json.dumps(payload))


def test_missing_result_fails(tmp_path):
    with pytest.raises(HarnessError, match="no result"):
        harness.read_result(tmp_path, "hold")
    result, reason = harness.outcome(tmp_path, "hold")
    assert result is None and "no result" in reason


@pytest.mark.parametrize("payload", [
    "{not json",
    "",
    json.dumps(["hold", "done"]),
    json.dumps({"case": "other", "status": "done", "cycles": 5, "result": {"misses": []}}),
    json.dumps({"case": "hold", "status": "done", "cycles": 5}),
    json.dumps({"case": "hold", "status": "done", "cycles": "5", "result": {"misses": []}}),
    json.dumps({"case": "hold", "status": "running", "cycles": 5, "result": {"misses": []}}),
    json.dumps({"case": "hold", "status": "error", "cycles": 5, "error": "RuntimeError: x"}),
])
def test_garbled_result_fails(tmp_path, payload):
    write(tmp_path, "hold", payload)
    with pytest.raises(HarnessError):
        harness.read_result(tmp_path, "hold")


def test_result_is_read(tmp_path):
    write(tmp_path, "hold", {"case": "hold", "status": "done", "cycles": 5, "result": {"misses": ["x"]}})
    assert harness.read_result(tmp_path, "hold") == {"misses": ["x"]}


def test_cases_without_result_or_with_misses_fail():
    outcomes = {
        "ran": ({"misses": []}, None),
        "missed": ({"misses": ["code changed 3 times"]}, None),
        "silent": ({"code": 5}, None),
        "lost": (None, "no result for lost"),
    }
    assert logic_loop.misses(outcomes) == {
        "missed": "code changed 3 times", "silent": "result lists no misses", "lost": "no result for lost",
    }


def test_garbled_typical_parameters_fail(tmp_path):
    path = tmp_path / "typical.json"
    values = logic_loop.typical()
    del values["r_ohm"]
    path.write_text(json.dumps(values))
    with pytest.raises(ValueError):
        logic_loop.typical(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        logic_loop.typical(path)
    with pytest.raises(ValueError):
        logic_loop.typical(tmp_path / "none.json")


def test_share_balances_and_keeps_every_case():
    listed = [({"name": name}, cycles) for name, cycles in [("a", 10), ("b", 7), ("c", 5), ("d", 4), ("e", 1)]]
    groups = logic_loop.share(listed, 2)
    assert sorted(case["name"] for group in groups for case in group) == ["a", "b", "c", "d", "e"]
    assert [[case["name"] for case in group] for group in groups] == [["a", "d"], ["b", "c", "e"]]


def test_preset_locks_around_the_model(tmp_path, build_folder):
    values = logic_loop.typical()
    cases = [
        {"name": "lock", "script": "tests.test_harness:locks_from_preset"},
        {"name": "lock_from_below", "script": "tests.test_harness:locks_from_preset", "args": {"offset": -2.0}},
        {"name": "raises", "script": "tests.test_harness:raises"},
        {"name": "unknown", "script": "tests.test_harness:no_such_script"},
    ]
    outcomes = harness.simulate(cases, tmp_path, values, build_folder)

    # from either side of the exact code, so a swapped decision would run the code away
    for name in ("lock", "lock_from_below"):
        result, reason = outcomes[name]
        assert reason is None
        assert result["locked"] is not None and result["locked"] < 400
        assert result["band"] == result["band_chosen"]
        assert abs(result["code"] - result["exact"]) <= 1
        assert max(abs(error) for error in result["errors"]) < 100e-12
        # an fb edge at the reference edge may fall in either cycle, so the count is taken over 40
        assert abs(result["fb_edges"] - 40) <= 1

    for name in ("raises", "unknown"):
        result, reason = outcomes[name]
        assert result is None and "stopped" in reason


def test_relative_run_folder(tmp_path, build_folder, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cases = [{"name": "lock", "script": "tests.test_harness:locks_from_preset", "args": {"cycles": 100}}]
    outcomes = harness.simulate(cases, "run", logic_loop.typical(), build_folder)
    result, reason = outcomes["lock"]
    assert reason is None and (tmp_path / "run" / "lock.json").exists()


def test_simulation_that_cannot_run_fails_every_case(tmp_path):
    cases = [{"name": "lock", "script": "tests.test_harness:locks_from_preset"}]
    outcomes = harness.simulate(cases, tmp_path / "run", logic_loop.typical(), tmp_path / "no_build")
    result, reason = outcomes["lock"]
    assert result is None and "no result" in reason


def test_slow_strand_catches_the_gear_first_rule(tmp_path, build_folder):
    values = logic_loop.typical()
    cases = [{"name": "slow_strand", "script": "brefab.logic_cases:strand",
              "params": logic_loop.strand_params(values)}]
    design, reason = harness.simulate(cases, tmp_path / "design", values, build_folder)["slow_strand"]
    assert reason is None and design["misses"] == []
    assert design["lock_cycle"] < design["hold_cycle"] < 250

    sources = patched_sources(tmp_path / "fault", "gear_first_rule")
    fault_build = harness.build(tmp_path / "fault" / "sim", sources)
    fault, reason = harness.simulate(cases, tmp_path / "fault" / "run", values, fault_build)["slow_strand"]
    assert reason is None and len(fault["misses"]) == 1
    assert fault["misses"][0].startswith("no lock within 250 cycles")


@pytest.mark.parametrize("inside, start", [
    ([False, False, True, True, False, True, True, True], 5),
    ([True, True, True], 0),
    ([True, True, False], None),
    ([False, False], None),
    ([], None),
])
def test_relock_settles_after_the_last_excursion(inside, start):
    assert logic_cases.settled_from(inside) == start


def model_table(params):
    """TABLE as calibration should leave it, from the model's own bands and lock codes."""
    table = {}
    for divide in logic_cases.DIVIDES:
        near = model.choose_band(params, divide)
        pair = logic_cases.bracket(params, divide)
        other = pair[1] if near == pair[0] else pair[0]
        entries = []
        for band in (near, other):
            try:
                entries.append({"valid": 1, "band": band, "code": round(model.lock_code(params, band, divide))})
            except ValueError:
                entries.append({"valid": 0, "band": band, "code": 0})
        table[divide] = entries
    return table


def test_table_of_the_model_has_no_misses():
    params = model.Parameters.from_dict(logic_loop.typical())
    assert logic_cases.table_misses(model, params, model_table(params)) == []


@pytest.mark.parametrize("word, change, message", [
    (0, lambda entry: entry.update(code=entry["code"] + 3), "against lock code"),
    (0, lambda entry: entry.update(band=entry["band"] + 2), "nearer"),
    (0, lambda entry: entry.update(valid=0), "no entry"),
    (1, lambda entry: entry.update(valid=0), "not locked"),
    (1, lambda entry: entry.update(code=entry["code"] - 3), "other code"),
])
def test_table_misses_catch_a_wrong_entry(word, change, message):
    params = model.Parameters.from_dict(logic_loop.typical())
    table = model_table(params)
    change(table[12][word])
    misses = logic_cases.table_misses(model, params, table)
    assert len(misses) >= 1 and message in misses[0] and misses[0].startswith("N = 12")


def test_other_band_outside_the_bracket_is_a_miss():
    params = model.Parameters.from_dict(logic_loop.typical())
    table = model_table(params)

    # an N whose bracketing bands both lie more than two counts off, so neither may read on the far side
    divide = next(divide for divide in logic_cases.DIVIDES
                  if logic_cases.bracket(params, divide) is not None
                  and all(abs(logic_cases.search_errors(params, divide)[band]) > 2 * logic_cases.COUNT_SHARE
                          for band in logic_cases.bracket(params, divide)))
    near, other = table[divide]
    table[divide][1] = {"valid": 0, "band": 2 * near["band"] - other["band"], "code": 0}
    misses = logic_cases.table_misses(model, params, table)
    assert misses == [f"N = {divide}: other band {table[divide][1]['band']}, the bracket is "
                      f"{min(near['band'], other['band'])} and {max(near['band'], other['band'])}"]


def test_expected_calibration_follows_the_band_table():
    values = logic_loop.typical()
    params = model.Parameters.from_dict(values)
    assert logic_cases.expected_calibration(params) == (True, False)

    # band 0 at 5% short of 800 MHz at code 128: N = 16 is out of reach
    factor = 16 * params.fref / 1.05 / params.table[0][128]
    assert logic_cases.expected_calibration(model.Parameters.from_dict(harness.scaled(values, factor)))[0] is False


def outcomes_for(ups=(2e-6, 3e-6), downs=(4e-6, None), ramps=None):
    ramps = ramps or [(True, False, 80e-12)] * 4
    outcomes = {"trim_table": ({"trims": [8] * 32}, None)}
    for name, up, down in zip(("relock_from_low", "relock_from_high"), ups, downs):
        outcomes[name] = ({"up": {"time_s": up, "peak_pct": 1.0}, "down": {"time_s": down, "peak_pct": 3.0},
                           "held_before": True}, None)
    names = ["ramp_up", "ramp_down", *(f"ramp_guard_{guard}" for guard in model_bench.GUARD_CODES)]
    for name, (reengaged, lost, error) in zip(names, ramps):
        outcomes[name] = ({"reengaged": reengaged, "loss_of_lock": lost, "phase_error_s": error, "code": 30,
                           "band": 4, "end_band": 4}, None)
    return outcomes


def test_model_figures_take_the_worst_in_either_order():
    params = model.Parameters.from_dict(logic_loop.typical())
    for ups in ((2e-6, 3e-6), (3e-6, 2e-6)):
        outcomes = outcomes_for(ups=ups)
        outcomes["trim_table"] = ({"trims": pump_bench.typical_trims()}, None)
        figures, notes, failures = model_bench.figures_from(params, outcomes)
        assert failures == []
        assert figures["relock_up_us"] == pytest.approx(3.0)
        assert figures["relock_down_us"] == pytest.approx(logic_cases.RELOCK_WINDOW / params.fref * 1e6)
        assert figures["relock_peak_pct"] == pytest.approx(3.0)
        assert "hold_code_changes" not in figures
        assert figures["ramp_reengaged"] == 1
        assert figures["ramp_phase_error_ps"] == pytest.approx(80.0)
        assert len(notes) == 1 and "did not settle" in notes[0] and "relock_from_high" in notes[0]
    assert 3 < figures["bw_n8_mhz"] < 5 and 3 < figures["bw_n16_mhz"] < 5
    assert figures["pm_n8_deg"] > 55


@pytest.mark.parametrize("ramps", [
    [(True, False, 80e-12), (True, True, 90e-12), (True, False, 80e-12), (True, False, 80e-12)],
    [(True, False, 80e-12), (True, False, 90e-12), (False, False, 80e-12), (True, False, 80e-12)],
])
def test_ramp_counts_only_reengagement_without_loss(ramps):
    params = model.Parameters.from_dict(logic_loop.typical())
    figures, notes, failures = model_bench.figures_from(params, outcomes_for(ramps=ramps))
    assert failures == []
    assert figures["ramp_reengaged"] == 0
    assert figures["ramp_phase_error_ps"] == pytest.approx(90.0 if ramps[1][2] == 90e-12 else 80.0)
    assert any("loss of lock" in note for note in notes) == any(lost for _, lost, _ in ramps)


def test_model_figures_fail_only_on_a_case_that_did_not_run():
    params = model.Parameters.from_dict(logic_loop.typical())
    outcomes = outcomes_for()
    outcomes["relock_from_high"] = (None, "no result for relock_from_high")
    outcomes["ramp_up"] = ({"missed": "hold never entered"}, None)
    figures, notes, failures = model_bench.figures_from(params, outcomes)
    assert failures == ["no result for relock_from_high"]
    assert "ramp not measured in ramp_up: hold never entered" in notes
    assert "relock_up_us" not in figures
    assert figures["ramp_phase_error_ps"] == pytest.approx(80.0)
    assert "bw_n16_mhz" in figures


def test_calibration_failure_is_a_note_with_its_cause():
    values = logic_loop.typical()
    params = model.Parameters.from_dict(values)

    # band 31 4.7% above 400 MHz at code 128, as at the fast corner
    factor = 1.047 * 8 * params.fref / params.table[31][128]
    fast = model.Parameters.from_dict(harness.scaled(values, factor))
    outcomes = outcomes_for()
    for name in ("relock_from_low", "relock_from_high", "ramp_guard_33", "ramp_guard_223"):
        outcomes[name] = ({"missed": "calibration failed (cal_fail)", "calibration_failed": True}, None)
    figures, notes, failures = model_bench.figures_from(fast, outcomes)
    assert failures == []
    assert "relock_up_us" not in figures and "ramp_guard_33_code" not in figures
    assert figures["ramp_reengaged"] == 1
    assert "relock not measured in relock_from_low: calibration failed (cal_fail)" in notes
    refused = [note for note in notes if "refused" in note]
    assert refused == [f"calibration of N = 8 refused at {fast.corner} because band 31 at code 128 is "
                       "4.7% above 400 MHz"]
