import csv
import dataclasses
import tomllib
from pathlib import Path

import pytest

from tahsize import corners, simulate, sizing as sizings, wiring

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "study/design/buffer_50p/results.csv"
HOLD = ROOT / "tests/cases/templates/hold_crossing.toml"
# The rest template's figures against the study's rest deck, both on the schematic.
REST = {"rising_rest_pct": "rest@0:rising_rest_pct", "mcn_vds_min_mv": "rest@0:mcn_vds_min_mv"}


def buffer_50p():
    return sizings.load(ROOT / "designs/buffer_50p/sizing.toml")


def study_figures():
    with open(STUDY) as handle:
        rows = list(csv.DictReader(handle))
    return {row["figure"]: row for row in rows if row["candidate"] == "buffer_50p"}


# RENDERING
def test_rest_template_sums_every_finger_of_mcn_and_the_rising_path():
    sizing = buffer_50p()
    design = corners.design(ROOT, "buffer_50p")
    deck = simulate.render(simulate.Job("rest", "tt_27"), sizing, design.corners["tt_27"], kit="kit.lib")
    for name in ("MCN", "MRP1", "MRP2"):
        device = sizing.device(name)
        for finger in range(1, device.fingers * device.units + 1):
            assert f"@m.x1.x{name.lower()}_{finger}.m{device.model}[id]" in deck


def test_rest_template_takes_four_thermal_voltages_at_the_corner_temperature():
    design = corners.design(ROOT, "buffer_50p")
    hot = simulate.render(simulate.Job("rest", "fs_85"), buffer_50p(), design.corners["fs_85"], kit="kit.lib")
    cold = simulate.render(simulate.Job("rest", "fs_m40"), buffer_50p(), design.corners["fs_m40"], kit="kit.lib")
    assert "-4000*0.030863" in hot
    assert "-4000*0.0200913" in cold


# ONE POINT AGAINST A SECOND SIMULATION
@pytest.mark.parametrize("corner", ["tt_27", "fs_85"])
def test_rest_template_matches_the_study_rest_deck(tmp_path, corner):
    design = corners.design(ROOT, "buffer_50p")
    (result,) = simulate.run_jobs([simulate.Job("rest", corner)], buffer_50p(), design.corners, tmp_path, workers=1)
    assert result.error is None, result.error
    study = study_figures()
    for figure, key in REST.items():
        expected = float(study[key][corner])
        assert result.figures[figure] == pytest.approx(expected, rel=0.03), (figure, corner)
    room = float(study["rest@0:load_room_min_mv"][corner])
    four_ut = 4000 * 1.380649e-23 * (design.corners[corner].temp + 273.15) / 1.602176634e-19
    assert result.figures["load_room_mv"] == pytest.approx(room - four_ut, abs=0.5)


def test_hold_template_with_the_allowance_reads_the_crossing_cycle(tmp_path):
    case = tomllib.loads(HOLD.read_text())
    design = corners.design(ROOT, "buffer_50p")
    corner = dataclasses.replace(design.corners[case["corner"]], name="crossing", vdd=case["vdd"])
    allowance = wiring.read(ROOT / "designs/buffer_50p/wiring.csv")
    (result,) = simulate.run_jobs([simulate.Job("hold", "crossing")], buffer_50p(), {"crossing": corner}, tmp_path,
                                  allowance, "designs/buffer_50p/wiring.csv", workers=1)
    assert result.error is None, result.error
    assert result.figures["ripple_mv"] == pytest.approx(case["ripple_mv"], rel=case["tolerance"])
    # A factor of 2 either way is outside the tolerance.
    for factor in (2.0, 0.5):
        assert result.figures["ripple_mv"] != pytest.approx(case["ripple_mv"] * factor, rel=case["tolerance"])
