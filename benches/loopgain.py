import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import ngspice_log

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loopgain.sp"
PROBE_PORT = "LOOP_FB"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
FETS = tuple(MODELS.values())
OTHER_FET = re.compile(r"sky130_fd_pr__[np]fet", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# BOUNDS
# The 75 runs of `signoff sim signoff/buffer_50p.toml loopgain` at the row's five levels start within
# 1.2 deg of 0 at 0.01 Hz, and a loop of the wrong sense starts at 180 deg, so 45 deg parts the two.
SENSE_LIMIT_DEG = 45.0
# A margin is 180 deg plus the phase at the crossing and lies within half a turn of 0, so a value
# outside this range comes from a misread loop.
MARGIN_RANGE_DEG = (-180.0, 180.0)
# The same runs hold OUT within 2.1 mV of IN. The bound is ten times the follower error of the
# specification, 5 mV, and a quarter of the 0.2 V from a rail to the nearest level of the row,
# where a loop that does not close leaves OUT.
OFFSET_LIMIT_V = 0.05


class BenchError(Exception):
    pass


def finite(*values):
    return all(math.isfinite(x) for x in values)


# SIZING
def gates_on_out(sizing_path):
    """The sizing's devices with their gate on OUT, as (name, fingers x units) under each model."""
    try:
        devices = tomllib.loads(Path(sizing_path).read_text())["device"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the devices of {sizing_path}: {error!r}")
    found = {model: [] for model in FETS}
    for device in devices:
        try:
            name, gate, kind = device["name"], device["g"], device["kind"]
            count = int(device["fingers"]) * int(device["units"])
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"cannot read device {device.get('name', '?')} of {sizing_path}: {error!r}")
        if str(gate).upper() != "OUT":
            continue
        if kind not in MODELS:
            raise BenchError(f"{name} has its gate on OUT and the kind {kind}, which the bench does not move")
        found[MODELS[kind]].append((name, count))
    return found


def check_fingers(moved, expected):
    """The fingers moved of each model against the sizing's fingers with their gate on OUT."""
    misses = []
    for model in FETS:
        want = sum(count for _, count in expected[model])
        if moved[model] != want:
            devices = ", ".join(f"{name} {count}" for name, count in expected[model]) or "no device"
            misses.append(f"{moved[model]} fingers of {model} moved to {PROBE_PORT}, the sizing has {want} ({devices})")
    if misses:
        raise BenchError("the opening differs from the sizing: " + " and ".join(misses))


# NETLIST
def on_out(net):
    """True for OUT and for the pieces of OUT that the RC extraction names OUT__*."""
    return net.upper() == "OUT" or net.upper().startswith("OUT__")


def top_cell(text):
    """The one subcircuit of the netlist that no other instantiates."""
    names = list(dict.fromkeys(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)))
    used = set()
    for line in text.splitlines():
        nodes = [x for x in line.split() if "=" not in x]
        if line[:1] in ("X", "x") and len(nodes) > 1:
            used.add(nodes[-1].lower())
    tops = [name for name in names if name.lower() not in used]
    if len(tops) != 1:
        raise BenchError(f"the netlist has {len(tops)} top subcircuits ({', '.join(tops) or 'none'}), one expected")
    return tops[0]


def fingers(fields):
    """Fingers of one instance, as an instance with m=N stands for N."""
    values = dict(x.lower().split("=", 1) for x in fields if "=" in x)
    try:
        count = int(values.get("m", "1"))
    except ValueError:
        raise BenchError(f"{fields[0]} has m={values['m']}, not a whole number")
    if count < 1:
        raise BenchError(f"{fields[0]} has m={count}")
    return count


def open_loop(text, cell):
    """The cell as {cell}_open with every transistor gate on OUT moved to PROBE_PORT, and the fingers moved."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} subcircuits named {cell}")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"subcircuit {cell} has no .ends")
    if any(line.startswith("+") for line in lines[start:end]):
        raise BenchError("continuation lines are not read")
    header = lines[start].split()
    if any(port.upper() == PROBE_PORT for port in header):
        raise BenchError(f"the cell already has a port {PROBE_PORT}")
    body, moved = [], {model: 0 for model in FETS}
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) >= 6 and on_out(fields[2]):
            if fields[5] in FETS:
                fields[2] = PROBE_PORT
                moved[fields[5]] += fingers(fields)
                line = " ".join(fields)
            elif OTHER_FET.match(fields[5]):
                raise BenchError(f"{fields[0]} has its gate on OUT and the model {fields[5]}, which the bench does not move")
        body.append(line)
    if not all(moved.values()):
        raise BenchError(f"gates on OUT found per model: {moved}, and both pairs must have some")
    opened = [f".subckt {cell}_open " + " ".join(header[2:] + [PROBE_PORT])] + body + [f".ends {cell}_open"]
    return "\n".join(opened) + "\n", moved


# OPERATING POINT
def read_operating_point(log):
    """OUT and IN of the operating point, from the deck's 'print v(out) v(in)'."""
    values = {}
    for net in ("out", "in"):
        lines = [x.strip() for x in log.splitlines() if re.match(rf"\s*v\({net}\)\s*=", x, re.I)]
        if len(lines) != 1:
            raise BenchError(f"v({net}) is printed {len(lines)} times in the ngspice log, once expected")
        found = re.fullmatch(rf"v\({net}\)\s*=\s*({NUMBER})", lines[0], re.I)
        if not found:
            raise BenchError(f"cannot read the line '{lines[0]}'")
        values[net] = float(found.group(1))
        if not finite(values[net]):
            raise BenchError(f"v({net}) is {values[net]}, not finite")
    return values["out"], values["in"]


def check_operating_point(out, vin):
    if abs(out - vin) > OFFSET_LIMIT_V:
        raise BenchError(f"OUT is {1000 * (out - vin):+.1f} mV from IN at the operating point ({out:.4f} V against "
                         f"{vin:.4f} V), more than {1000 * OFFSET_LIMIT_V:g} mV, so the loop does not hold OUT at IN")


# MARGIN
def read_loop(text):
    """Frequency, gain in dB and phase in degrees from ngspice's wrdata of gain_db and phase_deg."""
    points = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise BenchError(f"unparsed line in the AC data: {line.strip()}")
        if len(values) != 4:
            raise BenchError(f"unparsed line in the AC data: {line.strip()}")
        if not finite(*values):
            raise BenchError(f"a value that is not finite in the AC data: {line.strip()}")
        if values[0] != values[2]:
            raise BenchError(f"unparsed line in the AC data: {line.strip()}")
        if values[0] <= 0:
            raise BenchError(f"a frequency that is not positive in the AC data: {line.strip()}")
        points.append((values[0], values[1], values[3]))
    if len(points) < 2:
        raise BenchError("the AC data holds fewer than two points")
    return points


def check_sense(points):
    """The loop gain at the bottom of the sweep is near 0 deg, as a follower's negative feedback is."""
    frequency, gain, phase = points[0]
    turned = (phase + 180) % 360 - 180
    if not finite(turned) or abs(turned) > SENSE_LIMIT_DEG:
        raise BenchError(f"the loop gain's phase is {phase:.1f} deg at {frequency:g} Hz, more than "
                         f"{SENSE_LIMIT_DEG:g} deg from 0, so the loop is not negative feedback")


def margin(points):
    """Least phase margin over the unity-gain crossings, and the frequency of that crossing."""
    if not all(finite(*point) for point in points):
        raise BenchError("a value that is not finite in the loop gain")
    if points[0][1] <= 0:
        raise BenchError(f"the loop gain is {points[0][1]:.1f} dB at {points[0][0]:g} Hz, below unity from the start")
    crossings = []
    for (f1, g1, p1), (f2, g2, p2) in zip(points, points[1:]):
        if (g1 > 0) != (g2 > 0):
            # Interpolated in log frequency, as the sweep is spaced.
            share = g1 / (g1 - g2)
            frequency = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            crossings.append((180 + p1 + share * (p2 - p1), frequency))
    if not crossings:
        raise BenchError(f"the loop gain stays above unity up to {points[-1][0]:g} Hz")
    pm, ugf = min(crossings)
    if not finite(pm, ugf):
        raise BenchError(f"the margin {pm} deg at {ugf} Hz is not finite")
    low, high = MARGIN_RANGE_DEG
    if not low <= pm <= high:
        raise BenchError(f"the margin {pm:.1f} deg at {ugf:.5g} Hz is outside {low:g} to {high:g} deg")
    return pm, ugf


# LOG
def check_log(log, code, path):
    """Fails on a line of the ngspice log that reports a failure, then on a non-zero exit."""
    failed = ngspice_log.failed_line(log)
    if failed:
        raise BenchError(f"ngspice reports '{failed}', see {path}")
    if code != 0:
        raise BenchError(f"ngspice failed with exit {code}, see {path}")


# RUN
def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set")

    # OPENED CELL
    text = netlist.read_text()
    cell = top_cell(text)
    expected = gates_on_out(ROOT / "designs" / cell / "sizing.toml")
    opened, moved = open_loop(text, cell)
    check_fingers(moved, expected)
    (folder / "opened.spice").write_text(opened)

    # DECK
    bench = DECK.read_text().replace("@CELL@", cell).splitlines()
    if any(re.search(r"@[A-Z]+@", line) for line in bench):
        raise BenchError(f"a placeholder is left in {DECK.name}")
    deck = [bench[0], f".include {header}", ".include opened.spice"] + bench[1:]
    (folder / "loopgain.sp").write_text("\n".join(deck) + "\n")

    # SIMULATION
    # AC data left in the folder by an earlier run must not stand for this one.
    (folder / "loop.txt").unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "loopgain.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    check_log(log, done.returncode, folder / "ngspice.log")

    # CHECKS
    out, vin = read_operating_point(log)
    check_operating_point(out, vin)
    if not (folder / "loop.txt").exists():
        raise BenchError("ngspice wrote no AC data")
    points = read_loop((folder / "loop.txt").read_text())
    check_sense(points)
    pm, ugf = margin(points)
    print(f"fingers moved to {PROBE_PORT}: " + ", ".join(f"{n} {m}" for m, n in moved.items()) + ", as in the sizing")
    print(f"operating point: OUT {1000 * (out - vin):+.2f} mV from IN at {vin:g} V")
    print(f"phase at {points[0][0]:g} Hz: {points[0][2]:.3f} deg")
    print(f"pm_deg = {pm:.4g}")
    print(f"ugf_hz = {ugf:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
