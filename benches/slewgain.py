import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import ngspice_log

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slewgain.sp"
COPIES = ("M8ar", "M8af", "M8br", "M8bf")
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
SUFFIX = "_unboosted"
SLEWS = ("slew_rise_boosted", "slew_fall_boosted", "slew_rise_unboosted", "slew_fall_unboosted")
NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)"
VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")


class BenchError(Exception):
    pass


# SIZING
def on_side_copies(sizing_path):
    """The M8 copies of the sizing, each with its kind, nets, W, L and number of drawn fingers."""
    try:
        devices = {d["name"]: d for d in tomllib.loads(Path(sizing_path).read_text())["device"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the devices of {sizing_path}: {error}")
    copies = []
    for name in COPIES:
        if name not in devices:
            raise BenchError(f"{sizing_path} has no device {name}")
        device = devices[name]
        copies.append({"name": name, "kind": device["kind"], "d": device["d"], "g": device["g"], "s": device["s"],
                       "w": float(device["w"]), "l": float(device["l"]),
                       "fingers": int(device["fingers"]) * int(device["units"])})
    return copies


# EXTRACTED NETLIST
def base(net):
    """Extracted nets carry the label's name before '__', as xr__a_474_n6533t1 or VDD__label0xt4."""
    return net.split("__")[0].lower()


def statements(lines):
    """Lines grouped with their '+' continuations."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def same(a, b):
    return abs(a - b) <= 1e-6 * max(abs(a), abs(b))


def fingers(statement, device):
    """Fingers of the device in one extracted instance, 0 if it is another device.

    Extraction may swap drain and source, and an instance with m=N stands for N fingers.
    """
    fields = " ".join(x.lstrip("+") for x in statement).split()
    if not fields or fields[0][0].upper() != "X":
        return 0
    nodes = [x for x in fields[1:] if "=" not in x]
    values = dict(x.lower().split("=", 1) for x in fields[1:] if "=" in x)
    if len(nodes) != 5 or nodes[-1] != MODELS.get(device["kind"]):
        return 0
    try:
        w, l, count = float(values["w"]), float(values["l"]), int(values.get("m", "1"))
    except (KeyError, ValueError):
        return 0
    drain, gate, source = (base(x) for x in nodes[:3])
    found = (same(w, device["w"]) and same(l, device["l"]) and gate == device["g"].lower()
             and sorted((drain, source)) == sorted((device["d"].lower(), device["s"].lower())))
    return count if found else 0


def subcircuit(text):
    """Name of the first subcircuit of a netlist."""
    found = re.search(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if not found:
        raise BenchError("the extracted netlist has no .subckt")
    return found.group(1)


def strip_copies(text, cell, copies):
    """The cell renamed with SUFFIX and every finger of the copies deleted, and the count of each."""
    lines = text.splitlines()
    starts = [i for i, x in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", x, re.I)]
    ends = [i for i, x in enumerate(lines) if re.match(rf"\.ends(\s+{re.escape(cell)})?\s*$", x, re.I)]
    if len(starts) != 1:
        raise BenchError(f"the extracted netlist has {len(starts)} subcircuits named {cell}")
    start = starts[0]
    end = next((i for i in ends if i > start), None)
    if end is None:
        raise BenchError(f"the subcircuit {cell} has no .ends")
    counts = {device["name"]: 0 for device in copies}
    kept = [re.sub(rf"^(\.subckt\s+){re.escape(cell)}", rf"\g<1>{cell}{SUFFIX}", lines[start], flags=re.I)]
    for statement in statements(lines[start + 1:end]):
        found = {device["name"]: fingers(statement, device) for device in copies}
        found = {name: count for name, count in found.items() if count}
        if len(found) > 1:
            raise BenchError(f"{statement[0].split()[0]} matches {' and '.join(found)}")
        for name, count in found.items():
            counts[name] += count
        if not found:
            kept.extend(statement)
    kept.append(f".ends {cell}{SUFFIX}")
    for device in copies:
        if counts[device["name"]] != device["fingers"]:
            raise BenchError(f"found {counts[device['name']]} fingers of {device['name']} in the extracted netlist,"
                             f" the sizing has {device['fingers']}")
    return "\n".join(kept) + "\n", counts


# FIGURES
def read_figures(log, names):
    """One number a name from the ngspice log, printed as 'name = number'."""
    figures = {}
    for name in names:
        lines = [x.strip() for x in log.splitlines() if re.match(rf"\s*{name}\s*=", x)]
        if len(lines) != 1:
            raise BenchError(f"{name} is printed {len(lines)} times in the ngspice log, once expected")
        found = re.fullmatch(rf"{name}\s*=\s*({NUMBER})", lines[0], re.I)
        if not found:
            raise BenchError(f"cannot read the line '{lines[0]}'")
        figures[name] = float(found.group(1))
        if not math.isfinite(figures[name]) or figures[name] <= 0:
            raise BenchError(f"{name} is {figures[name]}, not a positive slew")
    return figures


def ratios(figures):
    return {"rise_ratio": figures["slew_rise_boosted"] / figures["slew_rise_unboosted"],
            "fall_ratio": figures["slew_fall_boosted"] / figures["slew_fall_unboosted"]}


# RUN
def settings(environ):
    """The run's folder, extracted netlist and header, from the variables signoff sets."""
    for name in VARIABLES:
        if not environ.get(name):
            raise BenchError(f"{name} is not set")
    return tuple(Path(environ[name]) for name in VARIABLES)


def prepare(folder, netlist, header):
    """The copy without boost and the deck in the run's folder, and the fingers removed of each copy."""
    # The copy is the extracted cell itself, renamed, with every finger of M8ar, M8af, M8br and M8bf
    # deleted. Every other device, resistor and capacitor stays as extracted, so the copy has the same
    # sizing, layout and parasitics. Nothing but leakage then flows into the comparators' diodes M6..,
    # the boost devices M7.. stay off and both tails keep their static current. Only the M8 copies' own
    # gate and junction capacitance on GA, GC, D, E and the diode nodes leaves with them.
    text = netlist.read_text()
    cell = subcircuit(text)
    copy, counts = strip_copies(text, cell, on_side_copies(ROOT / "designs" / cell / "sizing.toml"))
    unboosted = folder / f"{cell}{SUFFIX}.spice"
    unboosted.write_text(f"* {cell} without {', '.join(COPIES)}, made by benches/slewgain.py\n" + copy)

    # DECK
    deck = DECK.read_text()
    for placeholder, path in (("@HEADER@", header), ("@NETLIST@", netlist), ("@UNBOOSTED@", unboosted)):
        deck = deck.replace(placeholder, str(path))
    if re.search(r"@[A-Z]+@", deck):
        raise BenchError(f"a placeholder is left in {DECK.name}")
    (folder / "slewgain.sp").write_text(deck)
    return counts


def simulate(folder, ngspice):
    """The log of ngspice on the deck in the run's folder."""
    # ngspice reads signoff's .spiceinit through SPICE_USERINIT_DIR, so it runs in signoff's HSPICE mode.
    path = folder / "slewgain.log"
    with open(path, "w") as log:
        done = subprocess.run([ngspice, "-b", "slewgain.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = path.read_text(errors="replace")
    fatal = ngspice_log.failed_line(text)
    if fatal:
        raise BenchError(f"ngspice reports '{fatal}', see {path}")
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with code {done.returncode}, see {path}")
    return text


def main():
    folder, netlist, header = settings(os.environ)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice not found")
    counts = prepare(folder, netlist, header)

    # RATIOS
    figures = read_figures(simulate(folder, ngspice), SLEWS)
    for name, count in counts.items():
        print(f"removed_fingers_{name.lower()} = {count}")
    for name, value in {**figures, **ratios(figures)}.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"slewgain: {error}")
