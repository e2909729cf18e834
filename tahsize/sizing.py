import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BODY = {"nfet": "VSS", "pfet": "VDD"}
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("VDD", "VSS", "IN", "OUT", "IBN", "IBP")

# KIT LIMITS OF THE DEVICES
W_MIN = 0.42
L_MIN = 0.15
# Magic's generator draws a MIM unit from 2 to 30 um on a side.
CAPACITOR_MIN = 2.0
CAPACITOR_MAX = 30.0

# KEYS OF A SIZING FILE
DESIGN_KEYS = {"name", "spec", "spec_sha256", "origin", "load_upper", "load_lower", "split",
               "rising_path", "detectors", "about"}
DEVICE_KEYS = {"name", "kind", "d", "g", "s", "w", "l", "fingers", "units"}
CAPACITOR_KEYS = {"name", "top", "bottom", "w", "l", "units"}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    w: float
    l: float
    fingers: int
    units: int

    @property
    def model(self):
        return KINDS[self.kind]

    @property
    def b(self):
        return BODY[self.kind]

    @property
    def width(self):
        return self.w * self.fingers * self.units


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    units: int

    model = CAPACITOR


@dataclass(frozen=True)
class Sizing:
    name: str
    spec: str
    spec_sha256: str
    design: dict
    devices: tuple
    capacitors: tuple = ()

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SizingError(f"no device {name} in sizing {self.name}")

    def nets(self):
        found = []
        terminals = [(d.d, d.g, d.s, d.b) for d in self.devices]
        terminals += [(c.top, c.bottom) for c in self.capacitors]
        for nets in terminals:
            for net in nets:
                if net not in found:
                    found.append(net)
        return found


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: {key} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {key} must be positive and finite, got {value!r}")
    return float(value)


def _count(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{where}: {key} must be a whole number of 1 or more, got {value!r}")
    return value


def _unknown(entry, known, where):
    extra = sorted(set(entry) - known)
    if extra:
        raise SizingError(f"{where}: unknown key {', '.join(extra)}")


def _net(entry, key, where):
    net = entry.get(key)
    if not isinstance(net, str) or not net:
        raise SizingError(f"{where}: no net for terminal {key}")
    return net


def _entry(path, what, index, entry, keys, taken):
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: {what} {index} is not a table")
    where = f"{path}: {what} {entry.get('name', index)}"
    _unknown(entry, keys, where)
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise SizingError(f"{where}: no name")
    if name in taken:
        raise SizingError(f"{where}: named twice")
    taken.add(name)
    return where, name


def _capacitors(path, entries, taken):
    if entries is None:
        return ()
    if not isinstance(entries, list):
        raise SizingError(f"{path}: capacitor must be an array of tables")
    capacitors = []
    for index, entry in enumerate(entries):
        where, name = _entry(path, "capacitor", index, entry, CAPACITOR_KEYS, taken)
        capacitor = Capacitor(name, _net(entry, "top", where), _net(entry, "bottom", where),
                              _number(entry, "w", where), _number(entry, "l", where),
                              _count(entry, "units", where))
        for side in (capacitor.w, capacitor.l):
            if not CAPACITOR_MIN <= side <= CAPACITOR_MAX:
                raise SizingError(f"{where}: side {side:g} um outside {CAPACITOR_MIN:g} to {CAPACITOR_MAX:g} um")
        if capacitor.top == capacitor.bottom:
            raise SizingError(f"{where}: both plates on {capacitor.top}")
        capacitors.append(capacitor)
    return tuple(capacitors)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: cannot read sizing file: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML: {error}") from None
    _unknown(data, {"design", "device", "capacitor"}, str(path))
    design = data.get("design")
    if not isinstance(design, dict):
        raise SizingError(f"{path}: no [design] table")
    _unknown(design, DESIGN_KEYS, f"{path}: [design]")
    for key in ("name", "spec", "spec_sha256"):
        if not isinstance(design.get(key), str) or not design[key]:
            raise SizingError(f"{path}: [design] needs {key}")
    entries = data.get("device")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[device]] entries")
    devices = []
    taken = set()
    for index, entry in enumerate(entries):
        where, name = _entry(path, "device", index, entry, DEVICE_KEYS, taken)
        kind = entry.get("kind")
        if kind not in KINDS:
            raise SizingError(f"{where}: kind must be one of {sorted(KINDS)}, got {kind!r}")
        nets = [_net(entry, key, where) for key in ("d", "g", "s")]
        device = Device(name, kind, *nets, _number(entry, "w", where), _number(entry, "l", where),
                        _count(entry, "fingers", where), _count(entry, "units", where))
        if device.w < W_MIN or device.l < L_MIN:
            raise SizingError(f"{where}: w {device.w} or l {device.l} under the kit's minimum")
        devices.append(device)
    capacitors = _capacitors(path, data.get("capacitor"), taken)
    sizing = Sizing(design["name"], design["spec"], design["spec_sha256"], design, tuple(devices), capacitors)
    missing = [port for port in PORTS if port not in sizing.nets()]
    if missing:
        raise SizingError(f"{path}: ports {missing} reach no device")
    return sizing
