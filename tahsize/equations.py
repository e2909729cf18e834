import math
from typing import NamedTuple

# PHYSICAL CONSTANTS
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# First estimate of the weak inversion slope factor, taken for both kinds.
N_WEAK = 1.3


class TailCurrents(NamedTuple):
    i5a: float
    i5b: float
    i10a: float


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value:g}")
    return value


def _not_negative(value, name):
    value = _finite(value, name)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value:g}")
    return value


# THERMAL VOLTAGE
def thermal_voltage(temp_c):
    kelvin = _finite(temp_c, "temp_c") + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError(f"temp_c {temp_c:g} is at or below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


# MIRRORS
def aspect(device):
    return device.width / device.l


def mirror(i_in, s_in, s_out):
    i_in = _positive(i_in, "i_in")
    return i_in * _positive(s_out, "s_out") / _positive(s_in, "s_in")


def tail_currents(sizing, ibn_ua, ibp_ua):
    # W/L ratios hold for these mirrors only, as each pair shares L and region.
    # The detector M8 and the output devices are left to the device tables.
    ibn_ua = _positive(ibn_ua, "ibn_ua")
    ibp_ua = _positive(ibp_ua, "ibp_ua")
    reference_n = aspect(sizing.device("MBN"))
    reference_p = aspect(sizing.device("MBP"))
    return TailCurrents(
        i5a=mirror(ibn_ua, reference_n, aspect(sizing.device("M5a"))),
        i5b=mirror(ibp_ua, reference_p, aspect(sizing.device("M5b"))),
        i10a=mirror(ibn_ua, reference_n, aspect(sizing.device("M10a"))),
    )


# SUPPLY CURRENT AT REST
def static_supply_current(sizing, ibn_ua, ibp_ua):
    # Bias and tails only. The rest currents of the output stage and the detector
    # need the device tables, since W/L ratios miss them by up to 26 times.
    tails = tail_currents(sizing, ibn_ua, ibp_ua)
    return ibn_ua + ibp_ua + tails.i5a + tails.i5b + tails.i10a


# WEAK INVERSION
def weak_inversion_gm(i_ua, n, temp_c):
    i_ua = _positive(i_ua, "i_ua")
    n = _finite(n, "n")
    if n < 1:
        raise ValueError(f"slope factor n must be 1 or more, got {n:g}")
    return i_ua / (n * thermal_voltage(temp_c))


# HEADROOM OF THE INPUT PAIRS
def headroom_margin_upper(vsd4a, vgs1a, vin_max, vdd, temp_c):
    vsd4a = _positive(vsd4a, "vsd4a")
    vgs1a = _positive(vgs1a, "vgs1a")
    vin_max = _not_negative(vin_max, "vin_max")
    vdd = _positive(vdd, "vdd")
    return vdd - vsd4a - (vin_max - vgs1a + 4 * thermal_voltage(temp_c))


def headroom_margin_lower(vds4b, vsg1b, vin_min, temp_c):
    vds4b = _positive(vds4b, "vds4b")
    vsg1b = _positive(vsg1b, "vsg1b")
    vin_min = _not_negative(vin_min, "vin_min")
    return vsg1b + vin_min - vds4b - 4 * thermal_voltage(temp_c)
