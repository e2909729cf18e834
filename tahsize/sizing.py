import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BODY = {"nfet": "VSS", "pfet": "VDD"}
PORTS = ("VDD", "VSS", "IN", "OUT", "IBN", "IBP")

# KIT LIMITS OF THE TWO DEVICES
W_MIN = 0.42
L_MIN = 0.15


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
class Sizing:
    name: str
    spec: str
    spec_sha256: str
    design: dict
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SizingError(f"no device {name} in sizing {self.name}")

    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.d, device.g, device.s, device.b):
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


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML: {error}") from None
    design = data.get("design")
    if not isinstance(design, dict):
        raise SizingError(f"{path}: no [design] table")
    for key in ("name", "spec", "spec_sha256"):
        if not isinstance(design.get(key), str) or not design[key]:
            raise SizingError(f"{path}: [design] needs {key}")
    entries = data.get("device")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[device]] entries")
    devices = []
    for index, entry in enumerate(entries):
        where = f"{path}: device {entry.get('name', index)}"
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SizingError(f"{where}: no name")
        kind = entry.get("kind")
        if kind not in KINDS:
            raise SizingError(f"{where}: kind must be one of {sorted(KINDS)}, got {kind!r}")
        nets = []
        for key in ("d", "g", "s"):
            net = entry.get(key)
            if not isinstance(net, str) or not net:
                raise SizingError(f"{where}: no net for terminal {key}")
            nets.append(net)
        device = Device(name, kind, *nets, _number(entry, "w", where), _number(entry, "l", where),
                        _count(entry, "fingers", where), _count(entry, "units", where))
        if device.w < W_MIN or device.l < L_MIN:
            raise SizingError(f"{where}: w {device.w} or l {device.l} under the kit's minimum")
        if any(d.name == name for d in devices):
            raise SizingError(f"{where}: named twice")
        devices.append(device)
    sizing = Sizing(design["name"], design["spec"], design["spec_sha256"], design, tuple(devices))
    missing = [port for port in PORTS if port not in sizing.nets()]
    if missing:
        raise SizingError(f"{path}: ports {missing} reach no device")
    return sizing
