import pytest

from brefab import corners, gain_sweep


def test_every_condition_is_a_known_corner():
    assert set(gain_sweep.GAIN_CORNERS) <= set(corners.CORNERS)
    assert len(set(gain_sweep.GAIN_CORNERS)) == 15


def test_crossings_of_supply_and_temperature_for_each_process():
    found = {(setting["process"], setting["vdd"], setting["temp"])
             for setting in (corners.CORNERS[name] for name in gain_sweep.GAIN_CORNERS)}
    for process in ("tt", "ss", "ff"):
        for vdd in (1.71, 1.89):
            for temp in (-40, 125):
                assert (process, vdd, temp) in found


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        gain_sweep.main(["gains", "tt_warm"])
