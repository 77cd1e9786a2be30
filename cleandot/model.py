"""CleanDot behavioural model."""

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.optimize import brentq

from cleandot import CLOCK_S

CHIP_DIODE_UNITS = 9
CHIP_FIXED_UNITS = 28
CHIP_BIT_UNITS = (1, 2, 4, 8)
MASTER_UNITS = 4
MAIN_UNITS = 109
TRIM_BIT_UNITS = (2, 4, 8, 16)
MID_CODE = 8
LED_V = 1.45
FORMAT = "cleandot-model-1"


@dataclass
class RangeParameters:
    iref0_a: float
    dac_gain: float
    main_gain: float
    trim_gain: float
    supply_per_v: float
    conductance_per_v: float
    knee_v: float
    knee_power: float
    switch_ohm: float
    vtoi_sigma_pct: float
    source_unit_sigma_pct: float
    dac_unit_sigma_pct: float


@dataclass
class Parameters:
    corner: str
    vdda_v: float
    headroom_v: float
    led_ohm: float
    edge_delay_s: float
    edge_charge_c: float
    high: RangeParameters
    low: RangeParameters

    def range(self, range_hi):
        return self.high if range_flag(range_hi) else self.low


# Units and the run each parameter comes from, for the parameter table
DESCRIPTIONS = {
    "vdda_v": ("V", "set by the corner", "VDDA at which the model is fitted"),
    "headroom_v": ("V", "reference", "VDDA minus V(ID) at which the gains are fitted"),
    "led_ohm": ("ohm", "set by the LED load", "series resistance of the LED load"),
    "edge_delay_s": ("s", "channel", "pulse lengthening from the two edges, in time"),
    "edge_charge_c": ("C", "channel", "pulse charge from the two edges that does not scale with current"),
    "iref0_a": ("A", "reference", "V-to-I output IREF0"),
    "dac_gain": ("", "reference", "IREF over IREF0 (28 + 8)/9 at chip code 8"),
    "main_gain": ("", "reference", "main source over 109/4 IREF, channel 0 at pixel code 0"),
    "trim_gain": ("", "reference", "trim unit over IREF/4, channel 1 at code 8 less channel 0 at code 0"),
    "supply_per_v": ("1/V", "reference", "relative change of the channel current per volt of VDDA at constant headroom"),
    "conductance_per_v": ("1/V", "channel", "relative change of the channel current per volt of headroom"),
    "knee_v": ("V", "channel", "headroom scale of the knee"),
    "knee_power": ("", "channel", "sharpness of the knee"),
    "switch_ohm": ("ohm", "channel", "steering switch resistance, ID to OUT"),
    "vtoi_sigma_pct": ("%", "chain, 100 samples", "random error of IREF0"),
    "source_unit_sigma_pct": ("%", "chain, 100 samples", "random error of one 20 uA PMOS source unit"),
    "dac_unit_sigma_pct": ("%", "chain, 100 samples", "random error of one chip DAC NMOS unit"),
}


@dataclass
class ChannelErrors:
    """Relative errors of the source groups that one channel's current passes through."""
    vtoi: float = 0.0
    dac_diode: float = 0.0
    dac_fixed: float = 0.0
    dac_bits: tuple = (0.0, 0.0, 0.0, 0.0)
    master: float = 0.0
    main: float = 0.0
    trim: tuple = (0.0, 0.0, 0.0, 0.0)


NO_ERRORS = ChannelErrors()


def range_flag(range_hi):
    if range_hi not in (0, 1):
        raise ValueError(f"range_hi must be 0 or 1, not {range_hi!r}")
    return int(range_hi)


def code_bits(code):
    """The four bits of a trim code, least significant first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
        raise ValueError(f"trim code must be an integer from 0 to 15, not {code!r}")
    return [(int(code) >> bit) & 1 for bit in range(4)]


def nominal_parameters():
    """Design values of the ratios and currents, with shape and mismatch terms typical of tt."""
    # Shape terms are rounded from the model bench at tt. The sigmas come from 100 mismatch samples of the
    # chain bench at tt, recorded by make chain in the run record "CleanDot reference chain under mismatch".
    return Parameters(
        corner="nominal",
        vdda_v=3.3,
        headroom_v=1.3,
        led_ohm=200.0,
        edge_delay_s=0.15e-9,
        edge_charge_c=-0.3e-12,
        high=RangeParameters(iref0_a=20e-6, dac_gain=1.0, main_gain=1.0, trim_gain=1.0, supply_per_v=0.0022,
                             conductance_per_v=0.0038, knee_v=0.124, knee_power=1.32, switch_ohm=20.0,
                             vtoi_sigma_pct=0.264, source_unit_sigma_pct=0.954, dac_unit_sigma_pct=0.324),
        low=RangeParameters(iref0_a=10e-6, dac_gain=1.0, main_gain=1.0, trim_gain=1.0, supply_per_v=0.0022,
                            conductance_per_v=0.0040, knee_v=0.093, knee_power=1.34, switch_ohm=33.0,
                            vtoi_sigma_pct=0.317, source_unit_sigma_pct=1.307, dac_unit_sigma_pct=0.425),
    )


# Chip DAC and master

def reference_current(params, chip_code, range_hi, vdda, errors=NO_ERRORS):
    """IREF out of the chip DAC."""
    side = params.range(range_hi)
    iref0 = side.iref0_a * (1.0 + errors.vtoi)
    weight = CHIP_FIXED_UNITS * (1.0 + errors.dac_fixed)
    for bit, units, error in zip(code_bits(chip_code), CHIP_BIT_UNITS, errors.dac_bits):
        weight += bit * units * (1.0 + error)
    supply = 1.0 + side.supply_per_v * (vdda - params.vdda_v)
    return iref0 * side.dac_gain * weight / (CHIP_DIODE_UNITS * (1.0 + errors.dac_diode)) * supply


# Pixel DAC

def saturated_current(params, chip_code, pixel_code, range_hi, vdda, errors=NO_ERRORS):
    """Channel current at the fitted headroom."""
    side = params.range(range_hi)
    unit = reference_current(params, chip_code, range_hi, vdda, errors) / (MASTER_UNITS * (1.0 + errors.master))
    units = side.main_gain * MAIN_UNITS * (1.0 + errors.main)
    for bit, size, error in zip(code_bits(pixel_code), TRIM_BIT_UNITS, errors.trim):
        units += bit * side.trim_gain * size * (1.0 + error)
    return unit * units


# Output conductance and knee

def knee(headroom, knee_v, power):
    """Share of the saturated current left at a headroom, 0 at none and 1 well above the knee."""
    if headroom <= 0.0:
        return 0.0
    return 1.0 - math.exp(-((headroom / knee_v) ** power))


def headroom_factor(params, range_hi, headroom):
    side = params.range(range_hi)
    slope = max(0.0, 1.0 + side.conductance_per_v * (headroom - params.headroom_v))
    return slope * knee(headroom, side.knee_v, side.knee_power)


def channel_current(params, chip_code, pixel_code, range_hi, vdda, vled, errors=NO_ERRORS):
    """Channel current into an LED of led_ohm in series with a source of vled, in amperes."""
    side = params.range(range_hi)
    saturated = saturated_current(params, chip_code, pixel_code, range_hi, vdda, errors)
    ohms = params.led_ohm + side.switch_ohm
    open_headroom = vdda - vled
    if open_headroom <= 0.0:
        return 0.0

    # Solve I = Isat F(VDDA - VLED - I R); the right side falls as I rises, so the root is single
    def residual(current):
        return current - saturated * headroom_factor(params, range_hi, open_headroom - current * ohms)

    upper = saturated * headroom_factor(params, range_hi, open_headroom) * (1.0 + 1e-9) + 1e-18
    return brentq(residual, 0.0, upper, xtol=1e-16, rtol=1e-13)


def id_voltage(params, range_hi, current, vled):
    """Voltage on ID for a channel current into the LED load."""
    return vled + current * (params.led_ohm + params.range(range_hi).switch_ohm)


# Pulse charge

def pulse_charge(params, level, current):
    """LED charge of a pulse of level clock periods at a settled current, in coulombs."""
    if isinstance(level, bool) or not isinstance(level, (int, np.integer)) or not 1 <= level <= 16:
        raise ValueError(f"level must be an integer from 1 to 16, not {level!r}")
    return (level * CLOCK_S + params.edge_delay_s) * current + params.edge_charge_c


# Pixel law for the trim tool

def pixel_law(params=None, range_hi=1, vdda=None, vled=LED_V):
    """Channel current at pixel codes 0 to 15 relative to code 8."""
    if params is None:
        params = nominal_parameters()
    if vdda is None:
        vdda = params.vdda_v
    currents = np.array([channel_current(params, MID_CODE, code, range_hi, vdda, vled) for code in range(16)])
    return currents / currents[MID_CODE]


# Mismatch

def group_sigma(unit_sigma, units):
    """Relative sigma of a group of matched units, from the sigma of one."""
    if units <= 0:
        raise ValueError(f"a group holds at least one unit, not {units}")
    return unit_sigma / math.sqrt(units)


def draw_mismatch(params, range_hi, rng, chips=1, channels=8):
    """Random errors of every source group, one list of channels for each chip.

    The V-to-I converter, chip DAC and master are shared by the channels of a chip."""
    side = params.range(range_hi)
    source = side.source_unit_sigma_pct / 100.0
    dac = side.dac_unit_sigma_pct / 100.0
    result = []
    for _ in range(chips):
        shared = {
            "vtoi": rng.normal(0.0, side.vtoi_sigma_pct / 100.0),
            "dac_diode": rng.normal(0.0, group_sigma(dac, CHIP_DIODE_UNITS)),
            "dac_fixed": rng.normal(0.0, group_sigma(dac, CHIP_FIXED_UNITS)),
            "dac_bits": tuple(rng.normal(0.0, group_sigma(dac, units)) for units in CHIP_BIT_UNITS),
            "master": rng.normal(0.0, group_sigma(source, MASTER_UNITS)),
        }
        chip = []
        for _ in range(channels):
            chip.append(ChannelErrors(
                main=rng.normal(0.0, group_sigma(source, MAIN_UNITS)),
                trim=tuple(rng.normal(0.0, group_sigma(source, units)) for units in TRIM_BIT_UNITS),
                **shared))
        result.append(chip)
    return result


# Fits from block runs

def fit_gains(iref0, iref, code0_current, code8_current):
    """Chip DAC and pixel DAC gains from one operating point of the chain and both core channels."""
    if min(iref0, iref, code0_current) <= 0 or not code8_current > code0_current:
        raise ValueError(f"chain not biased: IREF0 {iref0}, IREF {iref}, channels {code0_current} {code8_current}")
    unit = iref / MASTER_UNITS
    return {
        "iref0_a": iref0,
        "dac_gain": iref / (iref0 * (CHIP_FIXED_UNITS + MID_CODE) / CHIP_DIODE_UNITS),
        "main_gain": code0_current / (unit * MAIN_UNITS),
        "trim_gain": (code8_current - code0_current) / (unit * TRIM_BIT_UNITS[3]),
    }


def fit_slope(low_x, low_y, high_x, high_y, reference_y):
    """Relative slope of y against x through two points."""
    if high_x == low_x or reference_y == 0:
        raise ValueError("two distinct points and a non-zero reference are needed")
    return (high_y - low_y) / (high_x - low_x) / reference_y


def fit_knee(points, reference_current, headroom_v, conductance_per_v):
    """Knee scale and power through two (headroom, current) points below the knee."""
    if len(points) != 2:
        raise ValueError(f"{len(points)} knee points, expected 2")
    (first_h, first_i), (second_h, second_i) = sorted(points)
    logs = []
    for headroom, current in ((first_h, first_i), (second_h, second_i)):
        share = current / (reference_current * (1.0 + conductance_per_v * (headroom - headroom_v)))
        if not 0.0 < share < 1.0 or headroom <= 0.0:
            raise ValueError(f"no knee at {headroom} V: {share:.6f} of the saturated current")
        logs.append(math.log(-math.log(1.0 - share)))
    power = (logs[1] - logs[0]) / (math.log(second_h) - math.log(first_h))
    if not power > 0.0:
        raise ValueError(f"knee points do not rise with headroom: power {power}")
    knee_v = first_h / math.exp(logs[0] / power)
    return {"knee_v": knee_v, "knee_power": power}


def fit_edge(pulses):
    """Edge delay and charge from level-1 pulses at two currents, as (current, charge) pairs."""
    if len(pulses) != 2:
        raise ValueError(f"{len(pulses)} pulses, expected 2")
    (low_i, low_q), (high_i, high_q) = sorted(pulses)
    if not high_i > low_i > 0:
        raise ValueError(f"pulse currents {low_i} and {high_i} must differ and be positive")
    low_error = low_q - CLOCK_S * low_i
    high_error = high_q - CLOCK_S * high_i
    delay = (high_error - low_error) / (high_i - low_i)
    return {"edge_delay_s": delay, "edge_charge_c": low_error - delay * low_i}


# Parameter files

def parameters_to_dict(params):
    return {"format": FORMAT, **asdict(params)}


def save_parameters(params, path):
    with open(path, "w") as handle:
        json.dump(parameters_to_dict(params), handle, indent=2)
        handle.write("\n")


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and not value > 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


POSITIVE = {"vdda_v", "headroom_v", "led_ohm", "iref0_a", "dac_gain", "main_gain", "trim_gain", "knee_v",
            "knee_power", "switch_ohm", "vtoi_sigma_pct", "source_unit_sigma_pct", "dac_unit_sigma_pct"}


def _exact_keys(data, names, where):
    if not isinstance(data, dict):
        raise ValueError(f"{where} must be an object")
    missing = set(names) - set(data)
    extra = set(data) - set(names)
    if missing or extra:
        raise ValueError(f"{where}: missing {sorted(missing)}, unknown {sorted(extra)}")


def parameters_from_dict(data):
    top = [field.name for field in fields(Parameters)]
    _exact_keys(data, ["format"] + top, "parameters")
    if data["format"] != FORMAT:
        raise ValueError(f"format {data['format']!r}, expected {FORMAT!r}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError(f"corner must be a name, not {data['corner']!r}")
    sides = {}
    for side in ("high", "low"):
        names = [field.name for field in fields(RangeParameters)]
        _exact_keys(data[side], names, side)
        sides[side] = RangeParameters(**{name: _number(data[side][name], f"{side}.{name}", name in POSITIVE) for name in names})
    scalars = {name: _number(data[name], name, name in POSITIVE) for name in top if name not in ("corner", "high", "low")}
    return Parameters(corner=data["corner"], high=sides["high"], low=sides["low"], **scalars)


def load_parameters(path):
    """Parameters from a JSON file; a missing, unknown or non-numeric entry raises ValueError."""
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON: {error}") from None
    return parameters_from_dict(data)
