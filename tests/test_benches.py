import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import assert_recorded
from tahsize import devices, equations, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/buffer_50p.toml"
BENCHES = sorted(p.relative_to(ROOT).as_posix() for p in (ROOT / "benches").glob("*.sp"))
LOAD_F = 50e-12
# Figures of a whole run, for the checks of benches that signoff runs anyway (tests/fixtures/benches).
RUN = ROOT / "tests/fixtures/benches"


def run_value(row, where, folder=RUN):
    """The value of one row at one place in the run's values.csv, which must hold it once."""
    with (folder / "values.csv").open() as handle:
        found = [float(line["value"]) for line in csv.DictReader(handle) if (line["row"], line["where"]) == (row, where)]
    assert len(found) == 1, f"{row} at {where} is in {folder / 'values.csv'} {len(found)} times"
    return found[0]


def simulate(bench, out, corner="tt_27", netlist="--schematic", vdd=None):
    """Figures of one bench at one corner on the schematic, or on the extracted netlist with netlist=None."""
    # Each run writes into a folder of its own, since signoff sim empties its output folder first.
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    command += [netlist] if netlist else []
    command += ["--at", f"vdd={vdd}"] if vdd else []
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    where = f"{corner} vdd={vdd}" if vdd else corner
    line = next((x for x in done.stdout.splitlines() if x.startswith(f"{bench} {where}: ")), None)
    assert line, f"signoff sim printed no figures of {bench} at {corner}:\n{done.stdout[-2000:]}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line.split(": ", 1)[1])}


# THE CELL IN EVERY BENCH
def test_benches_instantiate_the_cell_with_its_ports():
    # signoff takes no bench that reaches the cell through a wrapper, so each deck names the cell.
    configuration = tomllib.loads((ROOT / CONFIG).read_text())
    top = configuration["vars"]["top"]
    decks = [bench["deck"] for bench in configuration["bench"] if "deck" in bench]
    commands = [bench for bench in configuration["bench"] if "command" in bench]
    assert sorted(decks + [f"benches/{bench['name']}.sp" for bench in commands]) == BENCHES
    for bench in decks:
        lines = [x.split() for x in (ROOT / bench).read_text().splitlines() if x.upper().startswith("X")]
        assert [x[-1] for x in lines] == [top], bench
        assert len(lines[0]) == 1 + len(sizing.PORTS) + 1, bench


# BIAS OF EVERY BENCH
# The datasheet says that the benches feed the specification's bias, scaled only by ibscale.
BIAS_SOURCE = re.compile(r"^(IB[NP])\w*\s+\S+\s+\S+\s+(?:(\d*\.?\d+)u|\{(\d*\.?\d+)u\*ibscale\})$")


def bias_sources(text):
    """The current of each IBN and IBP source of a deck in uA, by pin, and whether ibscale scales it."""
    found = {"IBN": [], "IBP": []}
    for line in text.splitlines():
        if not line.upper().startswith("IB"):
            continue
        matched = BIAS_SOURCE.match(line.strip())
        assert matched, f"cannot read the bias source '{line}'"
        found[matched.group(1)].append((float(matched.group(2) or matched.group(3)), matched.group(3) is not None))
    return found


@pytest.mark.parametrize("bench", BENCHES)
def test_benches_feed_the_specification_s_bias(bench):
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    text = (ROOT / bench).read_text()
    found = bias_sources(text)
    assert found["IBN"] and found["IBP"], bench
    assert {value for value, _ in found["IBN"]} == {target.ibn_ua}, bench
    assert {value for value, _ in found["IBP"]} == {target.ibp_ua}, bench
    if any(scaled for sources in found.values() for _, scaled in sources):
        assert ".param ibscale=1\n" in text, bench


@pytest.mark.parametrize("line", ["IBN vdd ibn 0.5", "IBN vdd ibn {0.5u*scale}", "IBP ibp 0 0.5m"])
def test_an_unread_bias_source_fails(line):
    with pytest.raises(AssertionError, match="cannot read the bias source"):
        bias_sources(line + "\n")


def test_a_bias_other_than_the_specification_s_is_seen():
    assert bias_sources("IBN vdd ibn 0.4u\nIBP ibp 0 {0.5u*ibscale}\n") == {"IBN": [(0.4, False)], "IBP": [(0.5, True)]}


def test_command_benches_run_their_script_on_the_cell():
    # Each command bench edits or redraws the extracted cell in its script, beside a deck of its name.
    configuration = tomllib.loads((ROOT / CONFIG).read_text())
    for bench in (x for x in configuration["bench"] if "command" in x):
        assert bench["command"] == f"python3 benches/{bench['name']}.py", bench["name"]
        assert bench["cell"] == configuration["vars"]["top"], bench["name"]
        assert (ROOT / f"benches/{bench['name']}.py").is_file(), bench["name"]


# STEP AGAINST ITS OWN LOAD CURRENT
def logged(log, names):
    """The last value that the run's ngspice log prints under each name, with its full digits."""
    text = log.read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$", text, re.M)
        assert found, f"{log} prints no {name}"
        figures[name] = float(found[-1])
    return figures


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    # signoff sim prints five digits, which leave the 0.42 us between two edge times 0.2 % coarse,
    # so the figures come from the run's log.
    out = tmp_path_factory.mktemp("step")
    printed = simulate("step", out)
    return logged(out / "spec/step/tt_27/run.log", printed)


def test_slew_against_the_load_current_halfway(step):
    # Halfway up the edge the load draws CL dV/dt, positive into it on the rise and out of it on the fall.
    assert step["load_rise_ua"] * 1e-6 == pytest.approx(LOAD_F * step["slew_rise"] * 1e6, rel=0.10)
    assert -step["load_fall_ua"] * 1e-6 == pytest.approx(LOAD_F * step["slew_fall"] * 1e6, rel=0.10)


def test_edges_are_in_their_order(step):
    assert step["rise10"] < step["rise50"] < step["rise90"] < step["fall90"] < step["fall50"] < step["fall10"]
    assert step["slew_rise"] == pytest.approx(1.12e-6 / (step["rise90"] - step["rise10"]), rel=1e-3)


def test_the_log_is_read_to_its_full_digits(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rise10              =  2.040375e-05\nvss_peak            =  1.443338e+02 at=  2.323313e-05\n"
                   "slew_rise = 2.6382738151e+00\n")
    assert logged(log, ["rise10", "vss_peak", "slew_rise"]) == {"rise10": 2.040375e-05, "vss_peak": 144.3338,
                                                                 "slew_rise": 2.6382738151}
    with pytest.raises(AssertionError, match="prints no rise90"):
        logged(log, ["rise90"])
    log.write_text("rise90 = 2.08e-\n")
    with pytest.raises(ValueError):
        logged(log, ["rise90"])


def test_step_levels_follow_the_supply(tmp_path):
    # At 1.98 V the top of the step is 1.78 V, and the slew is read over 80 % of the 1.58 V swing.
    # The edges' times print to 1 ns in about 0.5 us, so the quotient holds to 0.5 %, and the
    # 1.4 V swing of 1.8 V would be 13 % off.
    high = simulate("step", tmp_path, vdd=1.98)
    assert high["end_high"] == pytest.approx(1.78, abs=5e-3)
    assert high["slew_rise"] == pytest.approx(0.8 * 1.58e-6 / (high["rise90"] - high["rise10"]), rel=5e-3)
    assert high["slew_fall"] == pytest.approx(0.8 * 1.58e-6 / (high["fall10"] - high["fall90"]), rel=5e-3)


# QUIESCENT CURRENT AGAINST THE EQUATIONS
def test_quiescent_against_the_equations(tmp_path):
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    equation = equations.quiescent(devices.load(ROOT, "tt_27"), design, target)
    bench = simulate("quiescent", tmp_path)["iq_ua"]
    print(f"quiescent at tt_27: equation {equation:.3f} uA, bench {bench:.3f} uA")
    assert equation == pytest.approx(bench, rel=0.10)


# FOLLOWER ERROR AGAINST THE EQUATIONS
def test_follower_error_against_the_single_pair_equation():
    # On the extracted netlist at sf_85, the bench's worst corner. The largest error of the sweep
    # lies at one end of the input range, where one pair conducts alone.
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    table = devices.load(ROOT, "sf_85")
    ends = [equations.single_pair_error(table, design, target, vin) * 1e3 for vin in (0.15, 1.65)]
    assert_recorded(["benches/follower.sp", "designs/buffer_50p/sizing.toml", CONFIG])
    bench = run_value("follower_error", "sf_85")
    print(f"follower error at sf_85: equation {ends[0]:.3f} mV at 0.15 V and {ends[1]:.3f} mV at 1.65 V, "
          f"bench {bench:.3f} mV")
    assert max(abs(x) for x in ends) == pytest.approx(bench, rel=0.25)


# SUPPLY REJECTION AGAINST A HAND ESTIMATE
def test_supply_rejection_against_a_hand_estimate(tmp_path):
    # The loop holds MP's gate, so ripple on VDD drives gm_MP v_dd into OUT, whose closed-loop
    # impedance at 10 kHz is 1 / (gm_MP + gm_MN) over |1 + T|, with T = f_ugf / j f.
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    table = devices.load(ROOT, "tt_27")
    at = equations.rest(table, design, target, 0.9, both=False)
    amps = at.currents["MN"]
    gm_n = equations.point(table, design.device("MN"), amps, 0.9).gm_id * amps
    gm_p = equations.point(table, design.device("MP"), amps, target.vdd_v - 0.9).gm_id * amps
    # signoff runs the loopgain bench at other input levels, so its crossover at 0.9 V is simulated here.
    done = subprocess.run(["signoff", "sim", CONFIG, "loopgain", "--corner", "tt_27", "--at", "vin=0.9", "-j", "1",
                           "--out", str(tmp_path / "loopgain")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"^loopgain tt_27 vin=0\.9: pm_deg=\S+, ugf_hz=(\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    ugf = float(found.group(1))
    assert_recorded(["benches/psrr.sp", "designs/buffer_50p/sizing.toml", CONFIG])
    hand = 20 * math.log10((gm_p + gm_n) / gm_p * math.hypot(1, ugf / 10e3))
    bench = run_value("psrr", "tt_27")
    print(f"psrr at tt_27: hand {hand:.1f} dB from gm_MP share {gm_p / (gm_p + gm_n):.3f} and "
          f"crossover {ugf:.4g} Hz, bench {bench:.1f} dB")
    assert hand == pytest.approx(bench, abs=3)


# OFFSET AGAINST THE EQUATIONS
def test_offset_sigma_against_the_equations():
    # On the extracted netlist at tt_27, from the mismatch bench's 40 samples in the whole run. Its seeds
    # draw the samples that signoff's offset bench draws, and the equations give the Pelgrom estimate.
    assert_recorded(["benches/mismatch.py", "benches/mismatch.sp", "benches/ngspice_log.py", "designs/buffer_50p/sizing.toml",
                     CONFIG])
    sys.path.insert(0, str(ROOT / "benches"))
    import mismatch
    samples = mismatch.parse((ROOT / "tests/fixtures/mismatch/tt_27.txt").read_text())
    mismatch.check(samples)
    bench = mismatch.statistics_of(samples)["vos_0v2_mv"][1] * 1e-3
    design = sizing.load(ROOT / "designs/buffer_50p/sizing.toml")
    target = spec.load(ROOT / "specs/buffer_50p.toml")
    equation = equations.offset_sigma(devices.load(ROOT, "tt_27"), design, target, 0.2,
                                      equations.mismatch_slopes(os.environ["PDK_ROOT"]))
    print(f"offset sigma at 0.2 V and tt_27: equation {equation * 1e3:.2f} mV, bench {bench * 1e3:.2f} mV")
    assert equation == pytest.approx(bench, rel=0.25)


# COPIES OF A DECK
def simulate_copy(tmp_path, bench, deck):
    """signoff sim of a bench on the schematic at tt_27 with its deck replaced by a copy."""
    configuration = (ROOT / CONFIG).read_text()
    entry = f'deck = "benches/{bench}.sp"'
    assert configuration.count(entry) == 1
    (tmp_path / f"{bench}.sp").write_text(deck)
    path = tmp_path / f"{bench}_copy.toml"
    path.write_text(configuration.replace(entry, f'deck = "{tmp_path / bench}.sp"'))
    command = ["signoff", "sim", str(path), bench, "--corner", "tt_27", "--samples", "0", "--schematic", "--out",
               str(tmp_path / "out")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    rows = dict(re.findall(r"^row (\w+), (.*)$", done.stdout, re.M))
    return done, rows


# A STEP THAT DOES NOT SETTLE
def test_a_step_that_does_not_settle_voids_only_the_settling_rows(tmp_path):
    # The copy narrows the settling band to 1 nV, which no step reaches, and changes nothing else.
    deck = (ROOT / "benches/step.sp").read_text()
    assert deck.count("let band = 0.002*swing\n") == 1
    done, rows = simulate_copy(tmp_path, "step", deck.replace("let band = 0.002*swing\n", "let band = 1e-9\n"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    for name in ("settle_rise", "settle_fall"):
        assert rows[name].startswith("not measured"), rows
    for name in ("slew_rise", "slew_fall", "boost_rise", "boost_fall", "step_final_error"):
        assert rows[name].startswith("met on the schematic"), rows


def test_the_settling_figures_of_a_step_that_settles(step):
    # The schematic settles within the 30 us holds at tt_27.
    assert 0 < step["settle_rise"] < 30
    assert 0 < step["settle_fall"] < 30


# THE HOLD BENCH
def hold_with_wobble(tmp_path, amplitude, gate):
    """The hold bench with a sine of 40 kHz on IN while the gate holds, two periods in each window of 50 us."""
    deck = (ROOT / "benches/hold.sp").read_text()
    line = next(x for x in deck.splitlines() if x.startswith("VIN in 0 "))
    wobble = line.replace("VIN in 0 ", "VIN steps 0 ") + f"\nBWOBBLE in steps V = {amplitude}*sin(2*pi*40k*time)*({gate})"
    done, rows = simulate_copy(tmp_path, "hold", deck.replace(line, wobble))
    line = next((x for x in done.stdout.splitlines() if x.startswith("hold tt_27: ")), None)
    assert line, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line.split(": ", 1)[1])}
    return figures, rows["hold_ripple"], done.returncode


@pytest.mark.parametrize("gate, amplitude, hold, verdict, code", [
    ("time<120u", 0.6e-3, "high", "missed", 1),
    ("time>220u", 0.4e-3, "mid", "met", 0),
])
def test_hold_ripple_reads_a_sine_in_one_hold(tmp_path, gate, amplitude, hold, verdict, code):
    # The loop crosses unity near 135 kHz, so OUT follows 40 kHz within a few percent and the hold
    # with the sine reads twice its amplitude, 1.2 mV just past the row's 1 mV or 0.8 mV within it.
    # The sine sits in the first hold in one case and the last in the other, so the largest is
    # picked in both orders.
    figures, row, returncode = hold_with_wobble(tmp_path, amplitude, gate)
    ripples = {name: figures[f"ripple_{name}_mv"] for name in ("high", "low", "mid")}
    assert ripples[hold] == pytest.approx(2e3 * amplitude, rel=0.1), ripples
    assert all(value < 0.2 for name, value in ripples.items() if name != hold), ripples
    assert figures["ripple_mv"] == ripples[hold]
    assert row.startswith(verdict), row
    assert returncode == code


# THE RUN'S FIXTURE
def test_an_input_changed_since_the_run_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/follower.sp").write_text((ROOT / "benches/follower.sp").read_text() + "\n")
    assert_recorded(["benches/follower.sp"])
    with pytest.raises(AssertionError, match="benches/follower.sp changed since the run"):
        assert_recorded(["benches/follower.sp"], root=tmp_path)


def test_an_input_that_the_run_did_not_record_fails():
    with pytest.raises(AssertionError, match="benches/unrecorded.sp changed since the run"):
        assert_recorded(["benches/unrecorded.sp"])


@pytest.mark.parametrize("lines, error", [
    (["follower_error,sf_85,2.44,mV,layout", "follower_error,sf_85,2.45,mV,layout"], "2 times"),
    (["follower_error,sf_27,2.44,mV,layout"], "0 times"),
    (["follower_error,sf_85,fast,mV,layout"], "fast"),
])
def test_a_row_not_once_in_the_run_fails(tmp_path, lines, error):
    (tmp_path / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")
    with pytest.raises((AssertionError, ValueError), match=error):
        run_value("follower_error", "sf_85", tmp_path)
