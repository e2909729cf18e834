import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "buffer_50p"
OPEN_CELL = "buffer_50p_open"
PROBE_PORT = "LOOP_FB"
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class BenchError(Exception):
    pass


# NETLIST
def on_out(net):
    """True for OUT and for the pieces of OUT that the RC extraction names OUT__*."""
    return net.upper() == "OUT" or net.upper().startswith("OUT__")


def open_loop(text):
    """The extracted cell under OPEN_CELL, with every transistor gate on OUT moved to PROBE_PORT."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL.lower()]]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} subcircuits named {CELL}")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"subcircuit {CELL} has no .ends")
    if any(line.startswith("+") for line in lines[start:end]):
        raise BenchError("continuation lines are not read")
    header = lines[start].split()
    if any(port.upper() == PROBE_PORT for port in header):
        raise BenchError(f"the cell already has a port {PROBE_PORT}")
    body, moved = [], {model: 0 for model in FETS}
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in FETS and on_out(fields[2]):
            fields[2] = PROBE_PORT
            moved[fields[5]] += 1
            line = " ".join(fields)
        body.append(line)
    if not all(moved.values()):
        raise BenchError(f"gates on OUT found per model: {moved}, and both pairs must have some")
    opened = [f".subckt {OPEN_CELL} " + " ".join(header[2:] + [PROBE_PORT])] + body + [f".ends {OPEN_CELL}"]
    return "\n".join(opened) + "\n", moved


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
        if len(values) != 4 or values[0] != values[2]:
            raise BenchError(f"unparsed line in the AC data: {line.strip()}")
        points.append((values[0], values[1], values[3]))
    if len(points) < 2:
        raise BenchError("the AC data holds fewer than two points")
    return points


def margin(points):
    """Least phase margin over the unity-gain crossings, and the frequency of that crossing."""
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
    return min(crossings)


# RUN
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    opened, moved = open_loop(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (folder / "opened.spice").write_text(opened)
    bench = (Path(__file__).resolve().parent / "loopgain.sp").read_text().splitlines()
    deck = [bench[0], f".include {os.environ['SIGNOFF_HEADER']}", ".include opened.spice"] + bench[1:]
    (folder / "loopgain.sp").write_text("\n".join(deck) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "loopgain.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed with exit {done.returncode}, see {folder / 'ngspice.log'}")
    if not (folder / "loop.txt").exists():
        raise BenchError("ngspice wrote no AC data")
    pm, ugf = margin(read_loop((folder / "loop.txt").read_text()))
    print(f"gates moved to {PROBE_PORT}: " + ", ".join(f"{n} {m}" for m, n in moved.items()))
    print(f"pm_deg = {pm:.4g}")
    print(f"ugf_hz = {ugf:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
