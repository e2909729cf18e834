import json
import math
import types
from pathlib import Path

import numpy as np
import pytest
from pymoo.core.population import Population

from tahsize import cli, corners, devices, optimise, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/optimise"
SPEC = "specs/buffer_50p.toml"
BASE = ROOT / "designs/buffer_50p/sizing.toml"
START = ROOT / "designs/buffer_50p/start.toml"
VARIABLES = ROOT / "designs/buffer_50p/variables.toml"
SCREEN = {screen.figure: screen for screen in optimise.SCREENS}


@pytest.fixture(scope="module")
def base():
    return sizing.load(BASE)


@pytest.fixture(scope="module")
def variables(base):
    return optimise.load_variables(VARIABLES, base)


def named(variables, name):
    return next(variable for variable in variables if variable.name == name)


def make_run(folder, seed=1, population=6, generations=1, finalists=2):
    # The run reads the tables and writes its cache and rc-low libraries, and runs no equation.
    return optimise.Run(ROOT, SPEC, optimise.Settings(seed, population, generations, finalists, 1), folder=folder)


# VARIABLE TABLE
def test_committed_table_loads(base):
    found = optimise.load_variables(VARIABLES, base)
    assert len(found) == 19
    assert named(found, "compensation_side").bounds == (16.0, 30.0)
    assert named(found, "sink_length").choices == (8.0, 12.0, 16.0, 20.0)
    assert named(found, "sink_length").bounds == (0.0, 3.0)


def test_committed_table_loads_with_the_run_lengths(base):
    lengths = optimise.Run.lengths(types.SimpleNamespace(root=ROOT))
    assert optimise.load_variables(VARIABLES, base, lengths) == optimise.load_variables(VARIABLES, base)


@pytest.mark.parametrize(("case", "bounds"), [
    ("side_edges", (2.0, 30.0)),
    ("fingers_one", (1.0, 4.0)),
])
def test_bounds_at_their_limits_load(base, case, bounds):
    (variable,) = optimise.load_variables(CASES / f"{case}.toml", base)
    assert variable.bounds == bounds


@pytest.mark.parametrize(("case", "message"), [
    ("side_high", "side 14 to 30.01 um outside the generator's 2 to 30 um"),
    ("side_low", "side 1.99 to 30 um outside the generator's 2 to 30 um"),
    ("fingers_zero", "low 0 is below one"),
    ("length_untabled", "no device table of nfet w=4 at l=24"),
    ("length_bounds", "a length has choices, not low and high"),
    ("low_equal_high", "low 2 is not below high 2"),
    ("low_above_high", "low 3 is not below high 2"),
    ("no_reason", "no reason for its bounds"),
    ("unknown_key", "unknown key step"),
    ("unknown_kind", "kind must be one of fingers, length, side, capacitor_units, got 'width'"),
    ("unknown_device", "no device M99 in buffer_50p"),
    ("fingers_twice", "variable upper_left_fingers: M1a is also set by another variable of kind fingers"),
    ("garbled", "not valid TOML"),
    ("missing", "no variable table"),
])
def test_broken_table_fails(base, case, message):
    path = CASES / f"{case}.toml"
    assert path.exists() == (case != "missing")
    with pytest.raises(optimise.OptimiseError) as error:
        optimise.load_variables(path, base)
    assert str(error.value).startswith(f"{path}: ")
    assert message in str(error.value)


# ENCODING
def test_base_encodes_and_decodes_to_itself(variables, base):
    vector = optimise.encode(variables, base, base)
    decoded = optimise.decode(variables, base, vector)
    assert decoded.devices == base.devices
    assert decoded.capacitors == base.capacitors
    assert decoded == base


def test_start_encodes_within_bounds(variables, base):
    start = sizing.load(START)
    vector = optimise.encode(variables, base, start)
    assert len(vector) == len(variables)
    for variable, value in zip(variables, vector):
        low, high = variable.bounds
        assert low <= value <= high, variable.name
    decoded = optimise.decode(variables, base, vector)
    assert {d.name: (d.l, d.fingers) for d in decoded.devices} == {d.name: (d.l, d.fingers) for d in start.devices}


@pytest.mark.parametrize("side", ["high", "low"])
def test_value_just_past_a_bound_is_refused(variables, base, side):
    vector = optimise.encode(variables, base, base)
    for index, variable in enumerate(variables):
        low, high = variable.bounds
        past = list(vector)
        past[index] = high + 0.01 if side == "high" else low - 0.01
        with pytest.raises(optimise.OptimiseError, match=f"variable {variable.name}: .* outside"):
            optimise.values(variables, past)
        edge = list(vector)
        edge[index] = high if side == "high" else low
        optimise.values(variables, edge)


def test_integer_variable_rounds(variables, base):
    vector = optimise.encode(variables, base, base)
    index = [variable.name for variable in variables].index("output_pfet_fingers")
    for value, expected in ((14.6, 15), (15.4, 15), (10.0, 10), (19.7, 20)):
        vector[index] = value
        found = optimise.values(variables, vector)["output_pfet_fingers"]
        assert found == expected and isinstance(found, int)


def test_length_index_maps_to_its_choice(variables, base):
    vector = optimise.encode(variables, base, base)
    index = [variable.name for variable in variables].index("sink_length")
    assert vector[index] == 1.0
    for value, expected in ((0.0, 8.0), (1.4, 12.0), (2.0, 16.0), (2.6, 20.0), (3.0, 20.0)):
        vector[index] = value
        assert optimise.values(variables, vector)["sink_length"] == expected
        decoded = optimise.decode(variables, base, vector)
        assert {d.name: d.l for d in decoded.devices if d.name in ("M10a", "M10c")} == {"M10a": expected,
                                                                                         "M10c": expected}


# SCREEN OF THE EQUATIONS
# Each screen's edge is its limit moved by its error, and the scale its limit or 0.1 V at a limit of 0.
@pytest.mark.parametrize(("screen", "edge", "scale"), [
    (SCREEN["slew_rise"], 2.0 / 1.07, 2.0),
    (SCREEN["phase_margin"], 45.0 - 19.0, 45.0),
    (SCREEN["upper_pair_v"], -0.01, 0.1),
    (SCREEN["iq_ua"], 10.0 * 1.03, 10.0),
    (optimise.Screen("drift_mv", "max", 5.0, 1.0, False, "absolute maximum for the test"), 6.0, 5.0),
], ids=["min_relative", "min_absolute", "min_at_zero", "max_relative", "max_absolute"])
def test_screen_edge(screen, edge, scale):
    inward = 1 if screen.bound == "min" else -1
    assert screen.excess(edge + inward * 1e-6) == 0.0
    assert screen.excess(edge) == 0.0
    assert screen.excess(edge - inward * 1e-6) == pytest.approx(1e-6 / scale, rel=1e-3)
    assert screen.excess(edge - inward * 1e-6) > 0


def passing():
    return {"iq_ua": 6.0, "slew_rise": 3.0, "slew_fall": 3.0, "phase_margin": 60.0, "offset_sigma_mv": 2.0,
            "follower_error_mv": 2.0, "upper_pair_v": 0.1, "lower_pair_v": 0.1, "loads_v": 0.1, "control_v": 0.1,
            "rising_share_pct": 0.5, "holding_ratio": 2.0}


def two_corners(first, second, reverse):
    pairs = [("tt_27", first), ("ff_85", second)]
    return dict(reversed(pairs) if reverse else pairs)


@pytest.mark.parametrize("reverse", [False, True])
def test_judge_screen_picks_worst_in_either_order(reverse):
    typical, fast = passing(), passing()
    typical.update(slew_rise=2.5, iq_ua=7.0, phase_margin=50.0, offset_sigma_mv=3.0)
    fast.update(slew_rise=2.8, iq_ua=10.4, phase_margin=55.0, offset_sigma_mv=2.5)
    worst, rejected, margins = optimise.judge_screen(two_corners(typical, fast, reverse), 8000.0)
    assert worst["slew_rise"] == (2.5, "tt_27")
    assert worst["phase_margin"] == (50.0, "tt_27")
    assert worst["iq_ua"] == (10.4, "ff_85")
    assert worst["offset_sigma_mv"] == (3.0, "tt_27")
    assert worst["area_um2"] == (8000.0, "")
    assert rejected == {"iq_ua": pytest.approx(0.01)}
    assert margins["slew_rise"] == pytest.approx(0.25)
    assert margins["iq_ua"] == pytest.approx(-0.04)


@pytest.mark.parametrize("reverse", [False, True])
def test_judge_screen_rejects_an_area_past_its_edge(reverse):
    _, rejected, _ = optimise.judge_screen(two_corners(passing(), passing(), reverse), 10100.5)
    assert rejected == {"area_um2": pytest.approx(0.00005)}
    _, rejected, _ = optimise.judge_screen(two_corners(passing(), passing(), reverse), 10099.5)
    assert rejected == {}


def test_judge_screen_fails_on_a_non_finite_area():
    with pytest.raises(optimise.OptimiseError, match="area_um2 is nan"):
        optimise.judge_screen(two_corners(passing(), passing(), False), math.nan)


def test_judge_screen_fails_without_a_corner():
    with pytest.raises(optimise.OptimiseError, match="no corner to screen at"):
        optimise.judge_screen({}, 8000.0)


@pytest.mark.parametrize(("figure", "value", "reverse"), [
    ("iq_ua", math.nan, False),
    ("iq_ua", math.nan, True),
    ("slew_rise", math.nan, False),
    ("slew_rise", math.nan, True),
    ("phase_margin", math.inf, False),
    ("phase_margin", -math.inf, False),
    ("iq_ua", -math.inf, False),
], ids=["nan_max_first", "nan_max_second", "nan_min_first", "nan_min_second", "inf_min_above", "inf_min_below",
        "inf_max_below"])
def test_judge_screen_fails_on_a_non_finite_value(figure, value, reverse):
    broken = passing()
    broken[figure] = value
    with pytest.raises(optimise.OptimiseError, match=f"{figure} at tt_27 is"):
        optimise.judge_screen(two_corners(broken, passing(), reverse), 8000.0)


# SHORTFALL
def test_met_margin_maps_to_its_negative():
    assert optimise.shortfall(0.3) == -0.3
    assert optimise.shortfall(0.0) == 0.0


def test_miss_maps_to_log1p():
    assert optimise.shortfall(-0.5) == pytest.approx(math.log1p(0.5))
    assert optimise.shortfall(-100.0) == pytest.approx(math.log1p(100.0))


def test_shortfall_keeps_order():
    margins = [2.0, 0.3, 1e-9, 0.0, -1e-9, -0.5, -2.0, -100.0]
    found = [optimise.shortfall(margin) for margin in margins]
    assert all(a < b for a, b in zip(found, found[1:]))


# FIRST POPULATION
def test_first_population_is_seeded_and_starts_from_base_and_start(tmp_path, variables, base):
    run = make_run(tmp_path / "run")
    first = run.first_population()
    assert np.array_equal(first, run.first_population())
    assert first.shape == (6, len(variables))
    assert list(first[0]) == optimise.encode(variables, base, base)
    assert list(first[1]) == optimise.encode(variables, base, sizing.load(START))
    bounds = np.array([variable.bounds for variable in variables])
    assert np.all(first >= bounds[:, 0]) and np.all(first <= bounds[:, 1])
    other = make_run(tmp_path / "other", seed=2).first_population()
    assert np.array_equal(other[:2], first[:2])
    assert not np.array_equal(other[2:], first[2:])


# NSGA-II RANKING
NAMES = ["iq", "area"]


def population(rows):
    """A population of (vector, objectives, constraints) rows."""
    return Population.new("X", np.array([r[0] for r in rows], dtype=float), "F", np.array([r[1] for r in rows]),
                          "G", np.array([r[2] for r in rows], dtype=float))


def vectors(variables, base, count):
    """Distinct vectors of the base with the lower pair's fingers from 1 up."""
    index = [variable.name for variable in variables].index("lower_pair_fingers")
    found = []
    for fingers in range(1, count + 1):
        vector = optimise.encode(variables, base, base)
        vector[index] = float(fingers)
        found.append(vector)
    return found


def keys(rows):
    return [row["key"] for row in rows]


@pytest.mark.parametrize("reverse", [False, True])
def test_front_leaves_out_a_hair_violation(variables, base, reverse):
    x = vectors(variables, base, 3)
    rows = [(x[0], [1000.0, 5.0, -0.5], [0.0, 1e-9]),
            (x[1], [3000.0, 6.0, -0.2], [-0.1, -0.2]),
            (x[2], [2000.0, 7.0, -0.1], [-0.3, 0.0])]
    stub = types.SimpleNamespace(variables=variables)
    front = optimise.front_rows(stub, population(rows[::-1] if reverse else rows), NAMES)
    assert keys(front) == [optimise.key_of(variables, x[1]), optimise.key_of(variables, x[2])]
    assert [row["feasible"] for row in front] == [True, True]
    assert front[0]["margin_area"] == 0.2 and front[1]["least_margin"] == 0.1


def test_front_of_an_infeasible_population_keeps_every_member(variables, base):
    x = vectors(variables, base, 2)
    rows = [(x[0], [1000.0, 5.0, -0.5], [0.0, 1e-9]), (x[1], [500.0, 6.0, -0.2], [0.5, -0.2])]
    front = optimise.front_rows(types.SimpleNamespace(variables=variables), population(rows), NAMES)
    assert keys(front) == [optimise.key_of(variables, x[0]), optimise.key_of(variables, x[1])]
    assert [row["feasible"] for row in front] == [False, False]


def reached_stub(variables, rows, finalists, left_out=()):
    """A run whose stage 2 saw every row but those left out."""
    reached = {optimise.key_of(variables, vector) for vector, _, _ in rows} - set(left_out)
    return types.SimpleNamespace(variables=variables, settings=types.SimpleNamespace(finalists=finalists),
                                 reached=lambda: reached)


@pytest.mark.parametrize("reverse", [False, True])
def test_finalists_rank_the_same_in_either_order(variables, base, reverse):
    x = vectors(variables, base, 4)
    rows = [(x[0], [1000.0, 5.0, -0.5], [0.0, 1e-9]),
            (x[1], [3000.0, 6.0, -0.2], [-0.1, -0.2]),
            (x[2], [2000.0, 7.0, -0.1], [-0.3, 0.0]),
            (x[3], [1500.0, 7.0, -0.2], [0.0, 0.2])]
    stub = reached_stub(variables, rows, 3)
    chosen = optimise.Run.finalists(stub, population(rows[::-1] if reverse else rows), NAMES)
    assert [(optimise.key_of(variables, v), feasible) for v, feasible in chosen] == [
        (optimise.key_of(variables, x[1]), True), (optimise.key_of(variables, x[2]), True),
        (optimise.key_of(variables, x[0]), False)]


@pytest.mark.parametrize("reverse", [False, True])
def test_single_finalist_of_a_tie_is_the_lower_current(variables, base, reverse):
    x = vectors(variables, base, 2)
    rows = [(x[0], [1000.0, 5.0, -0.2], [-0.1, -0.2]), (x[1], [1000.0, 6.0, -0.2], [-0.1, -0.2])]
    stub = reached_stub(variables, rows, 1)
    ((vector, feasible),) = optimise.Run.finalists(stub, population(rows[::-1] if reverse else rows), NAMES)
    assert (optimise.key_of(variables, vector), feasible) == (optimise.key_of(variables, x[0]), True)


@pytest.mark.parametrize("reverse", [False, True])
def test_finalists_are_only_candidates_that_stage_2_simulated(variables, base, reverse):
    x = vectors(variables, base, 3)
    rows = [(x[0], [1000.0, 5.0, -0.5], [-0.1, -0.2]),
            (x[1], [3000.0, 6.0, -0.2], [-0.1, -0.2]),
            (x[2], [2000.0, 7.0, 0.5], [0.0, 2.0])]
    stub = reached_stub(variables, rows, 3, left_out=[optimise.key_of(variables, x[0])])
    chosen = optimise.Run.finalists(stub, population(rows[::-1] if reverse else rows), NAMES)
    assert [optimise.key_of(variables, v) for v, _ in chosen] == [optimise.key_of(variables, x[1]),
                                                                  optimise.key_of(variables, x[2])]


# OPTIMISER LOOP WITH FAKE SCORES
def fake_loop(run, monkeypatch, hair=None):
    """Replaces the stages with scores computed from each vector, with a hair's violation at the vector hair."""
    def refuse(*arguments, **options):
        raise AssertionError("a stage ran in a test of the loop")

    def scores(vectors, screens, simulated, constraint_names):
        X = np.asarray(vectors, dtype=float)
        F = np.column_stack([1.0 + X.sum(axis=1), 1.0 + (X[:, 0] - X[:, 1]) ** 2, 1.0 + X[:, 17] / 10.0])
        G = np.zeros((len(X), len(constraint_names)))
        if hair is not None:
            for index, vector in enumerate(X):
                if np.array_equal(vector, hair):
                    F[index] = [0.0, 0.0, -1e3]
                    G[index, 0] = 1e-9
        return F, G

    for name in ("stage1", "simulate", "stage3", "second_seeds"):
        monkeypatch.setattr(run, name, refuse)
    monkeypatch.setattr(run, "evaluate", lambda vectors: ({}, {}))
    monkeypatch.setattr(run, "scores", scores)


def test_loop_front_leaves_out_a_hair_violation(tmp_path, monkeypatch, variables, base):
    run = make_run(tmp_path / "run", generations=1)
    hair = np.array(optimise.encode(variables, base, base))
    fake_loop(run, monkeypatch, hair)
    final, names, history = run.optimise()
    hair_key = optimise.key_of(variables, hair)
    assert hair_key in [optimise.key_of(variables, x) for x in final.get("X")]
    front = optimise.front_rows(run, final, names)
    assert front and hair_key not in keys(front)
    assert all(row["feasible"] for row in front)
    assert len(history) == 1 and history[0][0] == hair_key


def test_loop_with_a_fixed_seed_repeats(tmp_path, monkeypatch):
    histories = {}
    for label, seed in (("first", 3), ("again", 3), ("other", 4)):
        run = make_run(tmp_path / label, seed=seed, population=6, generations=2)
        fake_loop(run, monkeypatch)
        _, _, histories[label] = run.optimise()
    assert [len(generation) for generation in histories["first"]] == [6, 6]
    assert histories["again"] == histories["first"]
    assert histories["other"][1] != histories["first"][1]


# RESUMING FROM THE CACHE
def counted_stages(run, monkeypatch, calls):
    """Runs the real stage 1 and stage 2 bookkeeping on fake equations and fake template runs."""
    from concurrent.futures import ThreadPoolExecutor

    def equations_task(root, corner_names, candidate, target, slopes):
        calls["equations"] += 1
        return {name: passing() for name in corner_names}, None, 0.0

    def evaluate_batch(batch, items, label):
        calls["templates"] += len(items)
        return {ident: {} for ident, _, _ in items}, {}, {ident: 0.0 for ident, _, _ in items}

    def scores(vectors, screens, simulated, constraint_names):
        X = np.asarray(vectors, dtype=float)
        F = np.column_stack([1.0 + X.sum(axis=1), 1.0 + (X[:, 0] - X[:, 1]) ** 2, 1.0 + X[:, 17] / 10.0])
        return F, np.zeros((len(X), len(constraint_names)))

    monkeypatch.setattr(optimise, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(optimise, "equations_task", equations_task)
    monkeypatch.setattr(optimise, "evaluate_batch", evaluate_batch)
    monkeypatch.setattr(run, "areas", lambda candidate: 8000.0)
    monkeypatch.setattr(run, "scores", scores)


def test_a_run_started_again_resumes_without_evaluating_twice(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    calls = {"equations": 0, "templates": 0}
    first = make_run(folder, seed=2, population=6, generations=2)
    counted_stages(first, monkeypatch, calls)
    _, _, history = first.optimise()
    made = dict(calls)
    assert made["equations"] > 0 and made["templates"] == made["equations"]
    again = make_run(folder, seed=2, population=6, generations=2)
    counted_stages(again, monkeypatch, calls)
    assert again.optimise()[2] == history
    assert calls == made
    longer = make_run(folder, seed=2, population=6, generations=3)
    counted_stages(longer, monkeypatch, calls)
    assert longer.optimise()[2][:2] == history
    assert made["equations"] < calls["equations"] <= made["equations"] + 6


# CACHE
HEADER = {"design": "buffer_50p", "seed": 1, "population": 6, "files": {"a.toml": "0" * 64}}


def test_cache_reads_back_its_entries(tmp_path):
    path = tmp_path / "run/evaluations.jsonl"
    cache = optimise.Cache(path, HEADER)
    entries = [{"stage": "stage1", "key": '{"a": 1}', "area_um2": 7000.5},
               {"stage": "stage2", "key": '{"a": 1}', "error": "no crossing"}]
    for entry in entries:
        cache.put(entry)
    again = optimise.Cache(path, HEADER)
    assert again.get("stage1", '{"a": 1}') == entries[0]
    assert again.get("stage2", '{"a": 1}') == entries[1]
    assert again.get("stage3", '{"a": 1}') is None
    assert json.loads(path.read_text().splitlines()[0]) == HEADER


@pytest.mark.parametrize(("key", "value"), [("seed", 2), ("population", 8), ("files", {"a.toml": "1" * 64})])
def test_cache_of_another_run_is_refused(tmp_path, key, value):
    path = tmp_path / "evaluations.jsonl"
    optimise.Cache(path, HEADER).put({"stage": "stage1", "key": "k", "cpu_s": 1.0})
    with pytest.raises(optimise.OptimiseError, match=rf"made by another run \({key} differ\)"):
        optimise.Cache(path, {**HEADER, key: value})


@pytest.mark.parametrize(("text", "message"), [
    ('{"stage": "stage1", "key": "k"}\n{"stage": "stage1", "key": "j", "cpu\n', ":3: not a JSON line"),
    ("\n", ":2: not a JSON line"),
    ('{"stage": "stage1", "cpu_s": 1.0}\n', ":2: an evaluation without its stage and key"),
    ('[1, 2]\n', ":2: an evaluation without its stage and key"),
])
def test_cache_with_a_garbled_line_is_refused(tmp_path, text, message):
    path = tmp_path / "evaluations.jsonl"
    optimise.Cache(path, HEADER)
    with open(path, "a") as handle:
        handle.write(text)
    with pytest.raises(optimise.OptimiseError, match=message):
        optimise.Cache(path, HEADER)


@pytest.mark.parametrize(("text", "message"), [("", "empty"), ('{"design": \n', ":1: not a JSON line")])
def test_cache_with_a_garbled_header_is_refused(tmp_path, text, message):
    path = tmp_path / "evaluations.jsonl"
    path.write_text(text)
    with pytest.raises(optimise.OptimiseError, match=message):
        optimise.Cache(path, HEADER)


# SCREENING CORNERS
@pytest.fixture(scope="module")
def corner_names():
    return list(corners.design(ROOT, "buffer_50p").corners)


def record(tmp_path, text):
    path = tmp_path / "designs/buffer_50p/evaluation.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_screening_corners_of_the_committed_record(corner_names):
    import tomllib
    rows = tomllib.loads((ROOT / "designs/buffer_50p/evaluation.toml").read_text())["row"]
    worst = {row["corner"] for row in rows if "corner" in row} | {"tt_27"}
    found, source = optimise.screening_corners(ROOT, "buffer_50p", corner_names)
    assert found == [name for name in corner_names if name in worst]
    assert "tt_27" in found and len(found) < len(corner_names)
    assert source.endswith("designs/buffer_50p/evaluation.toml")
    reverse, _ = optimise.screening_corners(ROOT, "buffer_50p", corner_names[::-1])
    assert reverse == found[::-1]


def test_screening_corners_keep_the_configuration_order(tmp_path):
    root = record(tmp_path, '[[row]]\nname = "a"\ncorner = "ss_m40"\n\n[[row]]\nname = "b"\ncorner = "ff_85"\n'
                            '\n[[row]]\nname = "c"\n')
    names = ["ff_85", "tt_27", "ss_m40", "sf_m40"]
    assert optimise.screening_corners(root, "buffer_50p", names)[0] == ["ff_85", "tt_27", "ss_m40"]


@pytest.mark.parametrize(("text", "message"), [
    ('[[row]]\nname = "iq"\ncorner = "nokit_27"\n', "corners nokit_27 are not in the configuration"),
    ('[[row]]\nname = "iq"\ncorner = "tt_27\n', "not valid TOML"),
    ('[[row]]\nname = "iq"\nverdict = "met"\n', "no row with a worst corner"),
    ('[[row]]\nname = "iq"\ncorner = 27\n', "a row's corner is not a name"),
    ('row = [1, 2]\n', "its rows are not tables"),
], ids=["unknown_corner", "garbled", "no_corner", "corner_not_text", "rows_not_tables"])
def test_broken_record_fails(tmp_path, corner_names, text, message):
    root = record(tmp_path, text)
    with pytest.raises(optimise.OptimiseError, match=message):
        optimise.screening_corners(root, "buffer_50p", corner_names)


def test_missing_record_screens_every_corner(tmp_path, corner_names):
    found, reason = optimise.screening_corners(tmp_path, "buffer_50p", corner_names)
    assert found == corner_names
    assert reason.startswith("no evaluation record") and reason.endswith("so every corner screens")


# PASSIVE LIBRARY
def test_passive_library_of_the_kit(tmp_path):
    kit = devices.library()
    path = optimise.passive_library(kit, "ss", "low", tmp_path / "kit")
    assert path == tmp_path / "kit/ss_rc_low.lib"
    lines = path.read_text().splitlines()
    assert lines[0] == ".lib ss" and lines[-1] == ".endl ss"
    text = "\n".join(lines)
    for name in ("parameters_res_low.spice", "parameters_cap_low.spice", "rescap/res_low__cap_low.spice"):
        assert name in text
    assert "_nom" not in text and "typical" not in text
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include ")]
    section = kit.read_text().split(".lib ss\n", 1)[1].split(".endl ss", 1)[0]
    assert len(includes) == section.count(".include ") > 0
    assert all(Path(name).is_absolute() and Path(name).is_file() for name in includes)


def fake_kit(tmp_path, section):
    (tmp_path / "continuous").mkdir(exist_ok=True)
    for name in ("parameters_res_low.spice", "parameters_cap_low.spice"):
        (tmp_path / "continuous" / name).write_text("* fake\n")
    path = tmp_path / "fake.lib.spice"
    path.write_text(f"* fake kit\n{section}")
    return path


def test_passive_library_of_an_unknown_section_fails(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="no section nokit"):
        optimise.passive_library(devices.library(), "nokit", "low", tmp_path)
    kit = fake_kit(tmp_path, ".lib ff\n.include continuous/parameters_res_nom.spice\n.endl ff\n")
    with pytest.raises(optimise.OptimiseError, match="no section tt"):
        optimise.passive_library(kit, "tt", "low", tmp_path)
    assert not list(tmp_path.glob("*.lib"))


def test_passive_library_without_the_capacitor_parameters_fails(tmp_path):
    kit = fake_kit(tmp_path, ".lib tt\n.include continuous/parameters_res_nom.spice\n"
                             ".include rescap/res_typical__cap_typical.spice\n.endl tt\n")
    with pytest.raises(optimise.OptimiseError, match="section tt has no parameters_cap_nom.spice"):
        optimise.passive_library(kit, "tt", "low", tmp_path)
    assert not list(tmp_path.glob("*.lib"))


def test_passive_library_with_a_missing_kit_file_fails(tmp_path):
    kit = fake_kit(tmp_path, ".lib tt\n.include continuous/parameters_res_nom.spice\n"
                             ".include continuous/parameters_cap_nom.spice\n"
                             ".include rescap/res_typical__cap_typical.spice\n.endl tt\n")
    with pytest.raises(optimise.OptimiseError, match="no kit file .*rescap/res_low__cap_low.spice"):
        optimise.passive_library(kit, "tt", "low", tmp_path)


# COMMAND LINE
@pytest.mark.parametrize(("arguments", "message"), [
    ([SPEC, "--population", "1"], "--population 1: NSGA-II needs two members at least"),
    ([SPEC, "--generations", "0"], "--generations 0 is not a count"),
    (["specs/nokit.toml"], "specs/nokit.toml: no such spec file"),
    (["tests/cases/optimise/garbled_spec.toml"], "tests/cases/optimise/garbled_spec.toml: not valid TOML"),
], ids=["population_one", "generations_zero", "missing_spec", "garbled_spec"])
def test_size_with_a_bad_argument_fails(tmp_path, monkeypatch, capsys, arguments, message):
    def refuse(self):
        raise AssertionError("the optimiser ran")

    monkeypatch.setattr(optimise.Run, "optimise", refuse)
    monkeypatch.chdir(ROOT)
    output = tmp_path / "size"
    assert cli.main(["size", *arguments, "--output", str(output), "--no-views"]) == 1
    captured = capsys.readouterr()
    error = captured.err.strip()
    assert "\n" not in error and error.startswith("tahsize: ") and message in error
    assert captured.out == ""
    assert not output.exists()


# UNSIMULATED CANDIDATES
def test_an_unsimulated_candidate_ranks_below_any_simulated_one(tmp_path, monkeypatch, variables, base):
    run = make_run(tmp_path / "run")
    names = run.constraint_names()
    screened, simulated, failed = (optimise.key_of(variables, v) for v in vectors(variables, base, 3))
    worst = {"iq_ua": [6.0, "tt_27"]}
    screens = {screened: {"rejected": {"loads_v": 1e-3}, "area_um2": 7000.0, "worst": worst, "margins": {"loads_v": -0.1}},
               simulated: {"rejected": {}, "area_um2": 7000.0, "worst": worst, "margins": {}, "ratios": {}},
               failed: {"rejected": {}, "area_um2": 7000.0, "worst": worst, "margins": {}, "ratios": {}}}
    entries = {simulated: {"corners": ["tt_27"], "figures": {}}, failed: {"corners": ["tt_27"], "error": "a run failed"}}
    # Every row and condition missed ten thousandfold.
    misses = [optimise.Margin(name, 1e4, "tt_27", 1.0, -1e4, -1e4) for name in names if name != "screen"]

    def judged(screen, entry, corner_names):
        return (None, entry["error"]) if "error" in entry else (misses, None)

    monkeypatch.setattr(run, "judged", judged)
    order = [screened, simulated, failed]
    vectors_by_key = {optimise.key_of(variables, v): v for v in vectors(variables, base, 3)}
    _, G = run.scores([vectors_by_key[key] for key in order], screens, entries, names)
    violation = dict(zip(order, np.maximum(G, 0).sum(axis=1)))
    assert violation[simulated] < violation[failed] <= violation[screened]


def test_stage_3_reduces_the_crossings_apart_from_the_corners(tmp_path, monkeypatch):
    run = make_run(tmp_path / "run")
    seen = {}

    def margins(design, figures, corner_names, area, ratios):
        seen.update(figures=sorted(figures), corners=corner_names)
        return []

    def crossing_margins(figures):
        seen["crossings"] = sorted(figures)
        return []

    monkeypatch.setattr(optimise, "margins", margins)
    monkeypatch.setattr(run, "crossing_margins", crossing_margins)
    entry = {"figures": {"tt_27": {}, "ss_m40": {}, "ss_m40_1v62": {}, "ff_85_rc_low": {}}}
    names = run.corner_names + list(run.crossings)
    assert run.judged({"area_um2": 7000.0, "ratios": {}}, entry, names) == ([], None)
    assert seen == {"figures": ["ss_m40", "tt_27"], "corners": ["tt_27", "ss_m40"],
                    "crossings": ["ff_85_rc_low", "ss_m40_1v62"]}


# RUN RECORD
def test_record_tables_read_back_with_paths_as_keys():
    import tomllib
    lines = optimise._table("run.files_sha256", {"specs/buffer_50p.toml": "0" * 64, "seed_count": 40})
    lines += optimise._table("chosen", {"reason": 'it "meets" every row', "corners": ["tt_27", "ss_m40"], "met": False})
    found = tomllib.loads("\n".join(lines))
    assert found["run"]["files_sha256"] == {"specs/buffer_50p.toml": "0" * 64, "seed_count": 40}
    assert found["chosen"] == {"reason": 'it "meets" every row', "corners": ["tt_27", "ss_m40"], "met": False}


def test_record_refuses_a_value_it_cannot_write():
    with pytest.raises(optimise.OptimiseError, match="cannot write"):
        optimise._toml({"a": 1})


@pytest.mark.parametrize("reverse", [False, True])
def test_front_without_a_feasible_member_leaves_out_the_unsimulated(variables, base, reverse):
    x = vectors(variables, base, 3)
    rows = [(x[0], [1000.0, 5.0, -0.5], [0.0, optimise.UNSIMULATED]),
            (x[1], [3000.0, 6.0, 0.2], [0.2, 0.0]),
            (x[2], [2000.0, 7.0, 0.1], [0.0, 0.3])]
    found = optimise.front_rows(types.SimpleNamespace(variables=variables), population(rows[::-1] if reverse else rows),
                                NAMES)
    assert keys(found) == [optimise.key_of(variables, x[2]), optimise.key_of(variables, x[1])]


@pytest.mark.parametrize("margin", [2.0, 0.0, -1e-9, -0.5, -400.0])
def test_margin_of_undoes_shortfall(margin):
    assert optimise.margin_of(optimise.shortfall(margin)) == pytest.approx(margin, rel=1e-12, abs=1e-15)


# COMMITTED RUN
def test_committed_run_record_names_its_chosen_sizing(variables, base):
    import hashlib
    import tomllib
    folder = ROOT / "designs/buffer_50p/sized"
    record = tomllib.loads((folder / "record.toml").read_text())
    for path, digest in record["run"]["files_sha256"].items():
        assert hashlib.sha256((ROOT / path).read_bytes()).hexdigest() == digest, f"{path} changed since the run"
    chosen = json.loads(record["chosen"]["key"])
    vector = [variable.choices.index(chosen[variable.name]) if variable.kind == "length" else chosen[variable.name]
              for variable in variables]
    decoded = optimise.decode(variables, base, vector)
    committed = sizing.load(folder / record["chosen"]["sizing"])
    assert committed.devices == decoded.devices
    assert committed.capacitors == decoded.capacitors
    assert record["stage3"]["candidates"] == record["run"]["finalists"]
    assert record["run"]["constraints"][-1] == "screen"
