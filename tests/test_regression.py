import math
import os
import shutil
from pathlib import Path

import pytest

from tahsize import devices, equations, regression, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
SEEDS = (1, 2, 3)
# Seeds 1 to 3 of the committed run, as ngspice printed them.
SAMPLES = (
    (1, "-4.03023", "94.003", "96.5803", "-2.57724"),
    (2, "1.74114", "89.9703", "90.2543", "-0.283927"),
    (3, "-0.384797", "90.9216", "91.6895", "-0.767864"),
)
# The plan's figure for 1 nA into B, in mV.
PLAN_SLOPE_MV_PER_NA = 0.68
# The regression and the equation must agree within this factor either way, which catches a factor of 2.
FACTOR = 1.5
LONG_SEEDS = 480
# The injection and the equation must agree within this fraction.
INJECT_RELATIVE = 0.10


def sample_line(seed, offset, msa, msb, into_b):
    return f"control_sample seed={seed} offset_mv={offset} msa_na={msa} msb_na={msb} into_b_na={into_b}"


def log(samples=SAMPLES, extra=()):
    lines = ["Circuit: * offset at in = 0.2 v", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for sample in samples:
        lines += ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed", sample_line(*sample)]
    return "\n".join([*lines, *extra]) + "\n"


# READING THE LOG
def test_parse_reads_every_seed():
    found = regression.parse(log(), SEEDS)
    assert [sample.seed for sample in found] == [1, 2, 3]
    assert found[0] == regression.Sample(1, -4.03023, 94.003, 96.5803, -2.57724)


@pytest.mark.parametrize("text, message", [
    (log(extra=["control_sample seed=4 offset_mv=1.2 msa_na=90"]), "unparsed line 'control_sample seed=4"),
    (log(extra=["control_sample seed=4 offset_mv=1.2 msa_na=90 msb_na=90 into_b_na=0 more"]), "unparsed line"),
    (log(SAMPLES[:2]), "no sample of seed 3"),
    (log(SAMPLES[1:]), "no sample of seed 1"),
    (log(extra=[sample_line(*SAMPLES[0])]), "seed 1 printed twice"),
    (log(extra=[sample_line(4, "1.0", "90", "90", "0")]), "seed 4 is not one of the run's seeds"),
    (log(extra=[sample_line("x", "1.0", "90", "90", "0")]), "seed 'x' is not a whole number"),
    (log([SAMPLES[0], SAMPLES[1], (3, "nan", "90.9216", "91.6895", "-0.767864")]), "offset_mv 'nan' is not finite"),
    (log([SAMPLES[0], SAMPLES[1], (3, "-0.3", "-nan", "91.6895", "-0.767864")]), "msa_na '-nan' is not finite"),
    (log([SAMPLES[0], SAMPLES[1], (3, "-0.3", "90.9216", "inf", "-0.767864")]), "msb_na 'inf' is not finite"),
    (log([SAMPLES[0], SAMPLES[1], (3, "-0.3", "90.9216", "91.6895", "abc")]), "into_b_na 'abc' is not a number"),
    (log(extra=["Error: no such vector @m.x1.xmsa_1.msky130_fd_pr__pfet_01v8[id]"]), "ngspice: Error: no such vector"),
    ("Too many iterations without convergence\n" + log(), "ngspice: Too many iterations"),
    (log(extra=["doAnalyses: OP:  Timestep too small"]), "ngspice: .*Timestep too small"),
    ("Circuit: * offset\nNote: Simulation executed from .control section\n", "no sample of seed 1, 2, 3"),
])
def test_broken_log_fails(text, message):
    with pytest.raises(regression.RegressionError, match=message):
        regression.parse(text, SEEDS)


def test_equal_offsets_fail_and_the_least_printed_step_passes():
    # Two seeds with one offset mean that reset drew no new mismatch between them.
    same = [SAMPLES[0], (2, "-4.03023", "89.9703", "90.2543", "-0.283927"), SAMPLES[2]]
    with pytest.raises(regression.RegressionError, match="seeds 1 and 2 give the same offset -4.03023 mV"):
        regression.parse(log(same), SEEDS)
    close = [SAMPLES[0], (2, "-4.03024", "89.9703", "90.2543", "-0.283927"), SAMPLES[2]]
    assert len(regression.parse(log(close), SEEDS)) == 3


def test_a_current_at_zero_fails_and_a_small_one_passes():
    with pytest.raises(regression.RegressionError, match="seed 3: msb_na 0 is not positive"):
        regression.parse(log([*SAMPLES[:2], (3, "-0.3", "1e-3", "0", "1e-3")]), SEEDS)
    assert regression.parse(log([*SAMPLES[:2], (3, "-0.3", "1e-3", "1e-6", "0.000999")]), SEEDS)[2].msb_na == 1e-6


def test_a_difference_just_past_the_rounding_fails():
    # The limit is 1e-4 of 200 nA, 0.02 nA, from msa_na - msb_na = 0.
    assert regression.parse(log([*SAMPLES[:2], (3, "-0.3", "100", "100", "0.0199")]), SEEDS)
    assert regression.parse(log([*SAMPLES[:2], (3, "-0.3", "100", "100", "-0.0199")]), SEEDS)
    for into_b in ("0.0201", "-0.0201"):
        with pytest.raises(regression.RegressionError, match="seed 3: into_b_na .* is not msa_na - msb_na"):
            regression.parse(log([*SAMPLES[:2], (3, "-0.3", "100", "100", into_b)]), SEEDS)


# LEAST SQUARES
def test_fit_of_hand_made_points():
    # Sxy = -8.2 and Sxx = 10, so the slope is -0.82 mV/nA through the means (0, -0.2).
    found = regression.fit([-2, -1, 0, 1, 2], [1.5, 0.3, -0.1, -0.5, -2.2])
    assert found.samples == 5
    assert found.slope_mv_per_na == pytest.approx(-0.82)
    assert found.intercept_mv == pytest.approx(-0.2)
    assert found.into_b_sigma_na == pytest.approx(math.sqrt(2.5))
    assert found.term_sigma_mv == pytest.approx(0.82 * math.sqrt(2.5))
    # Syy = 7.24 and the residual 7.24 - 0.82 * 8.2 = 0.516 over 3 degrees and Sxx.
    assert found.offset_sigma_mv == pytest.approx(math.sqrt(7.24 / 4))
    assert found.slope_error_mv_per_na == pytest.approx(math.sqrt(0.516 / 3 / 10))
    assert found.share_pct == pytest.approx(100 * 0.82 * 8.2 / 7.24)


def test_fit_of_points_on_a_line():
    found = regression.fit([3.0, -1.0, 0.5], [-0.7 * x + 2 for x in (3.0, -1.0, 0.5)])
    assert found.slope_mv_per_na == pytest.approx(-0.7)
    assert found.intercept_mv == pytest.approx(2)
    assert found.slope_error_mv_per_na == pytest.approx(0, abs=1e-9)
    assert found.share_pct == pytest.approx(100)


@pytest.mark.parametrize("currents, offsets, message", [
    ([1.0, 2.0], [0.5, 0.1], "2 points are too few"),
    ([1.0, 1.0, 1.0], [0.5, 0.1, 0.2], "the current into B is the same at every point"),
    ([1.0, 2.0, 3.0], [0.5, 0.5, 0.5], "the offset is the same at every point"),
    ([1.0, 2.0, 3.0], [0.5, 0.1], "3 currents against 2 offsets"),
    ([1.0, math.nan, 3.0], [0.5, 0.1, 0.2], "a point is not finite"),
])
def test_fit_refuses(currents, offsets, message):
    with pytest.raises(regression.RegressionError, match=message):
        regression.fit(currents, offsets)


# RUNNING THE DECK
def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(regression.RegressionError, match="ngspice is missing"):
        regression.run(ROOT, tmp_path / "run")


def test_run_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(regression.RegressionError, match="PDK_ROOT is not set"):
        regression.run(ROOT, tmp_path / "run")


def copied_root(tmp_path, names=(regression.DECK, regression.SIZING)):
    for name in names:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def test_the_deck_reads_every_finger_of_the_sizing(tmp_path):
    root = copied_root(tmp_path)
    text = regression.deck_text(root, "/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice tt_mm" in text and "@" not in text.replace("@m.x1", "")
    # With MSB in two fingers the deck reads only the first.
    path = root / regression.SIZING
    source = path.read_text()
    block = source.index('name = "MSB"')
    path.write_text(source[:block] + source[block:].replace("fingers = 1", "fingers = 2", 1))
    with pytest.raises(regression.RegressionError, match=r"does not read @m\.x1\.xmsb_2\..*, a finger of MSB"):
        regression.deck_text(root, "/kit/sky130.lib.spice")


def test_a_placeholder_left_in_the_deck_fails(tmp_path):
    root = copied_root(tmp_path)
    deck = root / regression.DECK
    deck.write_text(deck.read_text().replace("CL out 0 50p", "CL out 0 @LOAD@"))
    with pytest.raises(regression.RegressionError, match="nothing fills in @LOAD@"):
        regression.deck_text(root, "/kit/sky130.lib.spice")


# THE COMMITTED RUN
@pytest.fixture(scope="module")
def committed():
    return regression.read(ROOT / regression.TABLE)


def test_committed_fit_follows_from_its_samples(committed):
    samples, stored = committed
    assert [sample.seed for sample in samples] == list(range(1, 121))
    again = regression.sample_fit(samples)
    for name, value in stored._asdict().items():
        assert value == pytest.approx(getattr(again, name), rel=1e-5), name


def test_a_garbled_table_fails(tmp_path, committed):
    text = (ROOT / regression.TABLE).read_text()
    missing = tmp_path / "missing.csv"
    missing.write_text(text.replace("offset_mv_seed_7,", "offset_mv_seed_700,"))
    with pytest.raises(regression.RegressionError, match="missing \\['offset_mv_seed_7'\\]"):
        regression.read(missing)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(text.replace("term_sigma_mv,", "term_sigma_mv,x"))
    with pytest.raises(regression.RegressionError, match="is not a number"):
        regression.read(garbled)


@pytest.fixture(scope="module")
def equation_term():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    table = devices.load(ROOT, "tt_27")
    slopes = equations.mismatch_slopes(pdk_root)
    return equations.control_offset_sigma(table, design, target, 0.2, slopes)


def ratio(first, second):
    return max(first / second, second / first)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss, since 120 samples cannot separate a factor of 2. "
                   "The equation gives 1.091 mV and the regression over seeds 1 to 120 0.549 mV, 1.99 times less, "
                   "with a slope of -0.381 mV/nA whose standard error is 0.202 mV/nA")
def test_control_term_against_the_regression(equation_term, committed):
    _, stored = committed
    found = ratio(equation_term * 1e3, stored.term_sigma_mv)
    assert found < FACTOR, (f"control term at tt_27 and 0.2 V: equation {equation_term * 1e3:.3f} mV, regression "
                            f"{stored.term_sigma_mv:.3f} mV, {found:.2f} times apart against {FACTOR}")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss, since 120 samples cannot separate a factor of 2. "
                   "The plan gives 0.68 mV/nA and the regression over seeds 1 to 120 -0.381 mV/nA, 1.79 times less, "
                   "with a standard error of 0.202 mV/nA")
def test_one_nanoamp_into_b_against_the_plan(committed):
    _, stored = committed
    found = ratio(abs(stored.slope_mv_per_na), PLAN_SLOPE_MV_PER_NA)
    assert found < FACTOR, (f"1 nA into B: regression {stored.slope_mv_per_na:.3f} mV, plan "
                            f"{PLAN_SLOPE_MV_PER_NA} mV, {found:.2f} times apart against {FACTOR}")


def test_offset_sigma_adds_the_control_term(equation_term, monkeypatch):
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    table = devices.load(ROOT, "tt_27")
    slopes = equations.mismatch_slopes(os.environ["PDK_ROOT"])
    whole = equations.offset_sigma(table, design, target, 0.2, slopes)
    monkeypatch.setattr(equations, "CONTROL_PATH", ())
    assert equations.control_offset_sigma(table, design, target, 0.2, slopes) == 0
    signal = equations.offset_sigma(table, design, target, 0.2, slopes)
    assert whole ** 2 == pytest.approx(signal ** 2 + equation_term ** 2, rel=1e-12)
    assert 0 < equation_term < whole


# SEED COUNT
def test_seed_count_names_its_outputs():
    assert regression.outputs(120) == (regression.TABLE, regression.NOTE, regression.FOLDER, regression.COMMAND)
    assert regression.outputs(480) == ("study/offset/control_480.csv", "study/offset/control_480.md",
                                       "build/offset/control_480_tt_27", f"{regression.COMMAND} --seeds 480")
    assert regression.seeds_of(3) == (1, 2, 3)
    for count in (2, 0, -5, 3.0, "480", True):
        with pytest.raises(regression.RegressionError, match="is not a whole number of 3 or more"):
            regression.seeds_of(count)


def test_command_line_takes_the_seed_count():
    assert regression.arguments([]).seeds == 120
    assert regression.arguments(["--seeds", "480"]).seeds == 480
    assert regression.arguments(["--seeds", "3"]).seeds == 3
    assert regression.arguments(["--inject"]).inject


@pytest.mark.parametrize("argv", [["--seeds", "2"], ["--seeds", "abc"], ["--seeds"], ["--inject", "--seeds", "120"],
                                  ["--sample", "480"]])
def test_command_line_refuses(argv):
    with pytest.raises(SystemExit) as raised:
        regression.arguments(argv)
    assert raised.value.code == 2


def test_the_deck_draws_the_seed_count(tmp_path):
    root = copied_root(tmp_path)
    assert "while seed <= 120\n" in regression.deck_text(root, "/kit/sky130.lib.spice")
    assert "while seed <= 480\n" in regression.deck_text(root, "/kit/sky130.lib.spice", regression.seeds_of(480))
    with pytest.raises(regression.RegressionError, match="seeds 1 to a last seed, not 2 to 4"):
        regression.deck_text(root, "/kit/sky130.lib.spice", (2, 3, 4))


# THE RUN OVER 480 SEEDS
@pytest.fixture(scope="module")
def committed_long():
    table, *_ = regression.outputs(LONG_SEEDS)
    return regression.read(ROOT / table, regression.seeds_of(LONG_SEEDS))


@pytest.fixture(scope="module")
def equation_slope():
    # control_offset_sigma divides each source's term by gm1, so its slope is 1 nA over gm1, in mV.
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    _, _, gm1 = equations._offset_gains(devices.load(ROOT, "tt_27"), design, target, 0.2)
    return 1e-9 / gm1 * 1e3


def test_long_fit_follows_from_its_samples_and_repeats_the_first_120(committed_long, committed):
    samples, stored = committed_long
    assert [sample.seed for sample in samples] == list(range(1, LONG_SEEDS + 1))
    again = regression.sample_fit(samples)
    for name, value in stored._asdict().items():
        assert value == pytest.approx(getattr(again, name), rel=1e-5), name
    # One deck draws each seed alike whatever the count.
    assert samples[:120] == committed[0]


def test_limit_of_a_factor_either_way():
    for first, second in ((1.4999, 1.0), (1.0, 1.4999)):
        assert ratio(first, second) < FACTOR
    for first, second in ((1.5001, 1.0), (1.0, 1.5001), (2.0, 1.0), (1.0, 2.0)):
        assert not ratio(first, second) < FACTOR


def test_long_control_term_against_the_equation(equation_term, committed_long):
    _, stored = committed_long
    equation = equation_term * 1e3
    found = ratio(equation, stored.term_sigma_mv)
    assert found < FACTOR, (f"control term at tt_27 and 0.2 V: equation {equation:.3f} mV, regression over "
                            f"{LONG_SEEDS} seeds {stored.term_sigma_mv:.3f} mV, {found:.2f} times apart against {FACTOR}")
    for factor in (2.0, 0.5):
        assert not ratio(equation * factor, stored.term_sigma_mv) < FACTOR, factor


def test_long_slope_against_the_equation(equation_slope, committed_long):
    _, stored = committed_long
    # Current into B lowers OUT, as the injection deck shows.
    assert stored.slope_mv_per_na < 0
    found = ratio(abs(stored.slope_mv_per_na), equation_slope)
    assert found < FACTOR, (f"1 nA into B: equation {equation_slope:.3f} mV, regression over {LONG_SEEDS} seeds "
                            f"{stored.slope_mv_per_na:.3f} mV, {found:.2f} times apart against {FACTOR}")
    for factor in (2.0, 0.5):
        assert not ratio(abs(stored.slope_mv_per_na), equation_slope * factor) < FACTOR, factor


# INJECTION INTO B
INJECT_LOG = ("Circuit: * out shift for 1 na into and out of b\nNo. of Data Rows : 1\n"
              "inject_shift rest_mv=-1.90754 into_b_mv_per_na=-0.680277 out_of_b_mv_per_na=0.680103\n"
              "Note: Simulation executed from .control section\n")
INJECT_LINE = "inject_shift rest_mv=-1.90754 into_b_mv_per_na=-0.680277 out_of_b_mv_per_na=0.680103"


def test_parse_inject_reads_its_line():
    assert regression.parse_inject(INJECT_LOG) == regression.Injection(-1.90754, -0.680277, 0.680103)


@pytest.mark.parametrize("text, message", [
    (INJECT_LOG.replace(" out_of_b_mv_per_na=0.680103", ""), "unparsed line 'inject_shift"),
    (INJECT_LOG.replace("0.680103", "0.680103 more"), "unparsed line"),
    (INJECT_LOG + INJECT_LINE + "\n", "inject_shift printed twice"),
    (INJECT_LOG.replace(INJECT_LINE, ""), "no line inject_shift"),
    ("", "no line inject_shift"),
    (INJECT_LOG.replace("=-0.680277", "=nan"), "into_b_mv_per_na 'nan' is not finite"),
    (INJECT_LOG.replace("=0.680103", "=-inf"), "out_of_b_mv_per_na '-inf' is not finite"),
    (INJECT_LOG.replace("=-1.90754", "=abc"), "rest_mv 'abc' is not a number"),
    (INJECT_LOG + "Error: unknown parameter (dc)\n", "ngspice: Error: unknown parameter"),
    ("Too many iterations without convergence\n" + INJECT_LOG, "ngspice: Too many iterations"),
])
def test_broken_inject_log_fails(text, message):
    with pytest.raises(regression.RegressionError, match=message):
        regression.parse_inject(text)


def inject_root(tmp_path):
    return copied_root(tmp_path, (regression.INJECT_DECK, regression.NETLIST))


def test_inject_deck_needs_node_b_and_every_placeholder(tmp_path):
    root = inject_root(tmp_path)
    text = regression.inject_text(root, "/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice tt\n" in text and "IINJ 0 x1.b 0" in text and "@" not in text
    netlist = root / regression.NETLIST
    source = netlist.read_text()
    netlist.write_text(source.replace(" B ", " BX "))
    with pytest.raises(regression.RegressionError, match="has no node B for study/offset/inject.sp"):
        regression.inject_text(root, "/kit/sky130.lib.spice")
    netlist.write_text(source)
    deck = root / regression.INJECT_DECK
    deck.write_text(deck.read_text().replace("CL out 0 50p", "CL out 0 @LOAD@"))
    with pytest.raises(regression.RegressionError, match="nothing fills in @LOAD@"):
        regression.inject_text(root, "/kit/sky130.lib.spice")
    netlist.unlink()
    with pytest.raises(regression.RegressionError, match="cannot read the netlist"):
        regression.inject_text(root, "/kit/sky130.lib.spice")


def test_run_inject_fails_without_ngspice_or_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(regression.RegressionError, match="ngspice is missing"):
        regression.run_inject(ROOT, tmp_path / "run")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(regression.RegressionError, match="PDK_ROOT is not set"):
        regression.run_inject(ROOT, tmp_path / "run")


def test_a_garbled_inject_table_fails(tmp_path):
    text = (ROOT / regression.INJECT_TABLE).read_text()
    for name, changed, message in (
            ("missing.csv", text.replace("rest_mv,", "rest_volts,"), r"missing \['rest_mv'\], extra \['rest_volts'\]"),
            ("garbled.csv", text.replace("into_b_mv_per_na,", "into_b_mv_per_na,x"), "is not a number"),
            ("corner.csv", text.replace("figure,tt_27", "figure,ss_m40"), "no column tt_27")):
        (tmp_path / name).write_text(changed)
        with pytest.raises(regression.RegressionError, match=message):
            regression.read_inject(tmp_path / name)
    with pytest.raises(regression.RegressionError, match="cannot read"):
        regression.read_inject(tmp_path / "absent.csv")


def near(found, expected, relative=INJECT_RELATIVE):
    return abs(found / expected - 1) <= relative


def test_limit_of_a_tenth():
    assert near(1.0999, 1.0) and near(0.9001, 1.0) and near(-1.0999, -1.0)
    for found in (1.1001, 0.8999, 2.0, 0.5, -1.0):
        assert not near(found, 1.0), found


@pytest.fixture(scope="module")
def equation_injection():
    # 1 nA into B moves OUT by 1 nA over the lower pair's gm and copy sum, as single_pair_error takes an excess.
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    table = devices.load(ROOT, "tt_27")
    at = equations.rest(table, design, target, 0.2, both=False)
    (half,) = equations.pair_drives(table, design, target, at)
    assert half.pair == "lower"
    return 1e-9 / (half.gm * half.copies) * 1e3


def test_injection_against_the_equation(equation_injection):
    found = regression.read_inject(ROOT / regression.INJECT_TABLE)
    assert found.into_b_mv_per_na < 0 < found.out_of_b_mv_per_na
    for name, value, expected in (("into B", found.into_b_mv_per_na, -equation_injection),
                                  ("out of B", found.out_of_b_mv_per_na, equation_injection)):
        assert near(value, expected), (f"1 nA {name} at tt_27 and 0.2 V: injection {value:.4f} mV, equation "
                                       f"{expected:.4f} mV, {INJECT_RELATIVE:.0%} allowed")
        for factor in (2.0, 0.5):
            assert not near(value, expected * factor), factor
