import cmath
import math

import pytest

from benches import trim_leverage as trim
from measure.leverage import LeverageError

TONE = 0.038


def pair(im2, g=0.0, offset=0.0, gain=9.5):
    return {"im2": [im2.real, im2.imag], "rf_vpk": TONE, "g": g, "offset_v": offset, "gain_db": gain}


def polar(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


def run(angle_a=90.0, a_uv=20.0):
    """A base of 30 uV, knob 1 moving it 10 uV at 0 degrees, (a) a_uv at angle_a, a floor of 0.5 uV."""
    base = polar(30e-6, 45)
    return {"base": pair(base), "null": pair(base + 0.5e-6, g=1e-6),
            "leg5": pair(base + 10e-6, g=0.05, offset=0.015, gain=9.3),
            "a": pair(base + polar(a_uv * 1e-6, angle_a))}


def test_levers_known_answer():
    found = trim.run_levers("tt", "matched", "f5", run())
    knob1, cap = found["1"], found["a"]
    # 10 uV over (38 mV)^2 per load change of 0.05 / 1.05
    assert abs(knob1.per_unit) == pytest.approx(10e-6 / TONE**2 / (0.05 / 1.05))
    assert knob1.offset_mv == pytest.approx(15.0)
    assert knob1.gain_db == pytest.approx(-0.2)
    assert abs(cap.per_unit) == pytest.approx(20e-6 / TONE**2 / 2e-12)
    assert cap.angle == pytest.approx(90.0)
    assert cap.floor_uv == pytest.approx(0.5)
    assert cap.change_uv == pytest.approx(20.0)
    # per pF as uV at the run's tones
    per, microvolts = trim.display(cap)
    assert microvolts == pytest.approx(10.0)
    per, microvolts = trim.display(knob1)
    assert microvolts == pytest.approx(10.0 / (100 * 0.05 / 1.05))


def test_angle_folds_to_the_axis():
    found = trim.run_levers("tt", "matched", "f5", run(angle_a=160.0))
    assert found["a"].angle == pytest.approx(20.0)


def plan_for(*labels):
    return {"runs": {f"ss_cold/{label}": [{"name": "f5", "steps": {"base": {}, "null": {}, "leg5": {}, "a": {}}}]
                     for label in labels}}


def results_for(label, entry):
    return {("ss_cold", label): {"corner": "ss_cold", "label": label, "conditions": {"f5": entry}}}


def test_collect_measures_a_good_run():
    failures = []
    levers, bases = trim.collect(plan_for("matched"), results_for("matched", {"pairs": run()}), failures)
    assert failures == []
    assert set(levers[("ss_cold", "matched", "f5")]) == {"1", "a"}
    assert abs(bases[("ss_cold", "matched")]["f5"]) == pytest.approx(30e-6 / TONE**2)


@pytest.mark.parametrize("results, message", [
    ({}, "no result"),
    (results_for("matched", {"error": "timestep too small", "pairs": {}}), "timestep too small"),
    (results_for("matched", {"pairs": {"base": run()["base"]}}), "steps differ"),
    ({("ss_cold", "matched"): {"conditions": {}}}, "not run"),
])
def test_collect_lists_what_failed(results, message):
    failures = []
    levers, _ = trim.collect(plan_for("matched"), results, failures)
    assert levers == {}
    assert len(failures) == 1 and message in failures[0]


def test_collect_lists_a_garbled_pair():
    garbled = run()
    garbled["a"]["rf_vpk"] = 0.0
    failures = []
    levers, _ = trim.collect(plan_for("matched"), results_for("matched", {"pairs": garbled}), failures)
    assert levers == {} and "input tone" in failures[0]


# judging

def levers_with(angles):
    """Candidate (a) at the given angles in runs named by their labels."""
    found = {}
    for label, angle in angles.items():
        for frequency in ("f5", "f10"):
            found[("ss_cold", label, frequency)] = trim.run_levers("ss_cold", label, frequency, run(angle))
    return found


def test_worst_angle_in_both_orders():
    angles = {"matched": 85.0, "seed6": 40.0}
    for order in (angles, dict(reversed(list(angles.items())))):
        where, angle = trim.worst_angle(levers_with(order), "a", "f5")
        assert where == "ss_cold, seed6"
        assert angle == pytest.approx(40.0)


def test_below_floor():
    found = {("tt", "matched", "f5"): trim.run_levers("tt", "matched", "f5", run(a_uv=2.0))}
    assert [lever.knob for lever in trim.below_floor(found, "a")] == ["a"]
    found = {("tt", "matched", "f5"): trim.run_levers("tt", "matched", "f5", run(a_uv=20.0))}
    assert trim.below_floor(found, "a") == []


def test_choose_the_widest_qualifying_in_both_orders():
    levers = levers_with({"matched": 80.0})
    for key, angle in (("b", 70.0), ("c", 88.0)):
        for found in levers.values():
            lever = found["a"]
            found[key] = trim.Lever(key, lever.corner, lever.label, lever.frequency, lever.per_unit,
                                    TONE, 1.0, 20.0, 0.5, 0.0, 0.0, angle)
    verdicts = {"a": [], "b": [], "c": ["too costly"], "d": ["too close"]}
    assert trim.choose(levers, verdicts) == "a"
    assert trim.choose(levers, dict(reversed(list(verdicts.items())))) == "a"
    assert trim.choose(levers, {"a": ["x"], "b": [], "c": [], "d": ["y"]}) == "c"
    assert trim.choose(levers, {key: ["no"] for key in "abcd"}) is None


def test_full_scale_plan_skips_what_is_out_of_range():
    plan, skipped = trim.full_scale_plan({"knob1": 0.12, "a": 5e-12, "b": 0.9, "c": 0.05})
    steps = plan["runs"]["tt/matched"][0]["steps"]
    assert steps["knob1"] == {"g": 0.12}
    assert steps["a"] == {"cknob": 5e-12}
    assert steps["c"] == {"stepgm": 0.05}
    assert "b" not in steps and "b" in skipped
    assert "d" in skipped and "no finite range" in skipped["d"]
    assert set(plan["runs"]) == {"tt/matched", "ss_cold/matched", "ss_hot/matched"}


def test_draws_that_differ_are_listed():
    results = {("ss_cold", "seed6"): {"draws": {"m1_delvto": 1e-3, "m3_delvto": 2e-3, "m7_delvto": -1e-3}},
               ("ss_hot", "seed5"): {"draws": {"m1_delvto": 1e-3, "m3_delvto": 2e-3, "m7_delvto": -1e-3}}}
    reference = {"ss_cold": {6: {"m1_delvto": 1e-3, "m3_delvto": 2e-3, "m7_delvto": -1e-3}},
                 "ss_hot": {5: {"m1_delvto": 1e-3, "m3_delvto": 2.1e-3, "m7_delvto": -1e-3}}}
    failures = []
    trim.check_draws(results, reference, {"ss_cold": [6], "ss_hot": [5]}, failures)
    assert len(failures) == 1 and "ss_hot, seed 5" in failures[0]
    failures = []
    trim.check_draws(results, {"ss_cold": {}, "ss_hot": reference["ss_hot"]}, {"ss_cold": [6], "ss_hot": []},
                     failures)
    assert "not read back" in failures[0]


def test_plan_puts_the_linearity_steps_on_the_matched_runs():
    plan = trim.build_plan({"ss_cold": [14, 36], "ss_hot": [5, 6]})
    assert set(plan["runs"]) == {"tt/matched", "ss_cold/matched", "ss_hot/matched", "ss_cold/seed14",
                                 "ss_cold/seed36", "ss_hot/seed5", "ss_hot/seed6"}
    for corner in trim.CORNERS:
        low, high = plan["runs"][f"{corner}/matched"]
        assert {"a_half", "d_half", "leg2", "leg5", "null"} <= set(low["steps"])
        assert "null" in high["steps"] and "leg2" not in high["steps"]
        assert (low["second"], high["second"]) == (2.465e9, 2.470e9)
    low, high = plan["runs"]["ss_hot/seed6"]
    assert set(low["steps"]) == {"base", "null", "leg5", "a", "b", "c", "d"}
    assert set(high["steps"]) == {"base", "leg5", "a", "b", "c", "d"}
    assert low["steps"]["b"] == {"step3": 0.02, "step4": 0.02}
    assert low["steps"]["leg5"] == {"g": 0.05}


RECORD = """Seeds at ss_cold, extracted
---------------------------

.. list-table::
   :header-rows: 1

   * - Seed
     - IIP2 (dBm)
     - IM2 (uV)
     - IM2 (deg)
     - Gain (dB)
     - Offset (mV)
     - Note
   * - 1
     - 52.00
     - 4.0
     - 10.0
     - 9.6
     - 1.0
     -
   * - 2
     - 48.00
     - 6.0
     - -170.0
     - 9.6
     - 1.0
     -

Seeds at ss_hot, extracted
--------------------------
"""


def test_record_table_reads_one_corner():
    found = trim.record_table(RECORD, "ss_cold")
    assert sorted(found) == [1, 2]
    with pytest.raises(LeverageError, match="no table 'Seeds at tt, extracted'"):
        trim.record_table(RECORD, "tt")
    with pytest.raises(LeverageError, match="garbled"):
        trim.record_table(RECORD.replace("-170.0", "north"), "ss_cold")
