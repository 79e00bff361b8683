"""Block measurements at one corner, as the loop models read them."""

import math
from dataclasses import dataclass

import numpy as np

BANDS = 16


class BlocksError(ValueError):
    pass


def _number(value, name, positive=False, least=None):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BlocksError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise BlocksError(f"{name} is not finite: {value!r}")
    if positive and value <= 0:
        raise BlocksError(f"{name} must be positive, got {value!r}")
    if least is not None and value < least:
        raise BlocksError(f"{name} must be at least {least}, got {value!r}")
    return value


def _array(value, name, shape=None, positive=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise BlocksError(f"{name} is not an array of numbers") from None
    if shape is not None and array.shape != shape:
        raise BlocksError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise BlocksError(f"{name} holds non-finite values")
    if positive and np.any(array <= 0):
        raise BlocksError(f"{name} holds values that are not positive")
    return array


def _increasing(array, name):
    if array.ndim != 1 or len(array) < 2 or np.any(np.diff(array) <= 0):
        raise BlocksError(f"{name} must be at least two increasing values")
    return array


def _key(mapping, key, where="blocks"):
    if not isinstance(mapping, dict):
        raise BlocksError(f"{where} is not a dict")
    if key not in mapping:
        raise BlocksError(f"{where} has no {key!r}")
    return mapping[key]


@dataclass(frozen=True)
class Blocks:
    corner: str
    vdd: float
    rscale: float
    cscale: float
    voltages: np.ndarray        # vctrl points of the curves, V
    curves: np.ndarray          # output frequency, Hz, band by voltage
    codes: tuple
    pump_voltages: np.ndarray
    up: np.ndarray              # current into vctrl, A, code by voltage
    dn: np.ndarray              # current out of vctrl, A, code by voltage
    reset_delay: float
    offset: dict                # static phase offset, s, by code
    divider_delay: float
    r: float
    c1: float
    c2: float
    hold_resistance: float      # None in a preset without the hold run
    hold_voltage: float
    hold_settle: float
    table: tuple
    bands: tuple = tuple(range(BANDS))     # band of each row of curves
    swept: dict = None          # (rscale, band): (voltages, frequencies) of ring runs at that rscale
    swept_pump: dict = None     # rscale: (codes, voltages, up, dn) of pump runs at that rscale

    def row(self, band):
        """Row of curves that holds band."""
        try:
            return self.bands.index(band)
        except ValueError:
            raise BlocksError(f"band {band!r} has no measured curve") from None

    def frequency(self, band, vctrl):
        """Output frequency of band at vctrl, clamped at the curve's ends."""
        return np.interp(vctrl, self.voltages, self.curves[self.row(band)])

    def currents(self, code, vctrl, rscale=None):
        """Up and down currents of code at vctrl, clamped at the table's ends.

        With rscale other than the corner's own, from the pump run at that resistor scale.
        """
        codes, voltages, up, dn = self.codes, self.pump_voltages, self.up, self.dn
        if rscale is not None and not np.isclose(rscale, self.rscale, rtol=1e-9, atol=0):
            run = (self.swept_pump or {}).get(round(float(rscale), 9))
            if run is None:
                raise BlocksError(f"no pump run at rscale {rscale:g}")
            codes, voltages, up, dn = run
        if code not in codes:
            raise BlocksError(f"the pump run at rscale {rscale if rscale is not None else self.rscale:g} "
                              f"has no current for code {code}")
        row = codes.index(code)
        return (float(np.interp(vctrl, voltages, up[row])),
                float(np.interp(vctrl, voltages, dn[row])))


def _bands(value):
    if value is None:
        return tuple(range(BANDS))
    bands = _array(value, "bands")
    if bands.ndim != 1 or len(bands) == 0 or np.any(bands != np.round(bands)):
        raise BlocksError("bands must be a list of whole numbers")
    bands = tuple(int(band) for band in bands)
    if any(band < 0 or band >= BANDS for band in bands) or list(bands) != sorted(set(bands)):
        raise BlocksError(f"bands must increase from 0 to {BANDS - 1}, got {bands}")
    return bands


def _pump(pump, where):
    """Codes, voltages, up and down currents of one pump run, or BlocksError."""
    codes = _array(_key(pump, "codes", where), f"{where} codes")
    if codes.ndim != 1 or np.any(codes != np.round(codes)):
        raise BlocksError(f"{where} codes must be a list of whole numbers")
    codes = tuple(int(code) for code in codes)
    if len(set(codes)) != len(codes) or min(codes, default=0) < 1:
        raise BlocksError(f"{where} codes must be distinct and positive, got {codes}")
    voltages = _increasing(_array(_key(pump, "voltages", where), f"{where} voltages"),
                           f"{where} voltages")
    shape = (len(codes), len(voltages))
    up = _array(_key(pump, "up", where), f"{where} up", shape, positive=True)
    dn = _array(_key(pump, "dn", where), f"{where} dn", shape, positive=True)
    return codes, voltages, up, dn


def _swept_pump(value):
    """Pump runs at other resistor scales, keyed by rscale."""
    if value is None:
        return {}
    if not isinstance(value, list):
        raise BlocksError("swept_pump is not a list of pump runs")
    runs = {}
    for index, run in enumerate(value):
        where = f"swept pump run {index}"
        rscale = _number(_key(run, "rscale", where), f"{where} rscale", positive=True)
        key = round(rscale, 9)
        if key in runs:
            raise BlocksError(f"{where} repeats rscale {rscale}")
        runs[key] = _pump(run, where)
    return runs


def _swept(value):
    """Ring runs of single bands at other resistor scales, keyed by (rscale, band)."""
    if value is None:
        return {}
    if not isinstance(value, list):
        raise BlocksError("swept is not a list of ring runs")
    runs = {}
    for index, run in enumerate(value):
        where = f"swept run {index}"
        rscale = _number(_key(run, "rscale", where), f"{where} rscale", positive=True)
        band = _number(_key(run, "band", where), f"{where} band")
        if band != round(band) or not 0 <= band < BANDS:
            raise BlocksError(f"{where} has band {band!r}, not a whole number from 0 to {BANDS - 1}")
        voltages = _increasing(_array(_key(run, "voltages", where), f"{where} voltages"),
                               f"{where} voltages")
        frequencies = _array(_key(run, "frequencies", where), f"{where} frequencies",
                             voltages.shape, positive=True)
        key = (round(rscale, 9), int(band))
        if key in runs:
            raise BlocksError(f"{where} repeats band {int(band)} at rscale {rscale}")
        runs[key] = (voltages, frequencies)
    return runs


def check(blocks):
    """Blocks from the model bench's dict, or BlocksError naming what is wrong.

    A dict with a list of bands is a preset for one loop run. It holds curves for those
    bands only and may leave out the hold. Without the list every band and the hold are
    needed. swept, if given, holds ring runs of single bands at other resistor scales, and
    swept_pump the pump's currents at those scales.
    """
    if isinstance(blocks, Blocks):
        return blocks
    vdd = _number(_key(blocks, "vdd"), "vdd", positive=True)
    rscale = _number(_key(blocks, "rscale"), "rscale", positive=True)
    cscale = _number(_key(blocks, "cscale"), "cscale", positive=True)

    # tuning curves
    voltages = _increasing(_array(_key(blocks, "voltages"), "voltages"), "voltages")
    if voltages[0] > 0.2 or voltages[-1] < vdd - 0.2:
        raise BlocksError("voltages do not cover the tuning window 0.2 V to vdd - 0.2 V")
    bands = _bands(blocks.get("bands"))
    curves = _array(_key(blocks, "curves"), "curves", (len(bands), len(voltages)), positive=True)

    # pump
    pump = _key(blocks, "pump")
    codes, pump_voltages, up, dn = _pump(pump, "pump")

    # detector and divider
    detector = _key(blocks, "detector")
    reset_delay = _number(_key(detector, "reset_delay", "detector"), "reset_delay", least=0)
    offsets = _key(detector, "offset", "detector")
    if not isinstance(offsets, dict):
        raise BlocksError("detector offset is not a dict by code")
    offset = {int(code): _number(value, f"offset of code {code}")
              for code, value in offsets.items()}
    divider_delay = _number(_key(blocks, "divider_delay"), "divider_delay", least=0)

    # filter and hold
    passive = _key(blocks, "filter")
    r = _number(_key(passive, "r", "filter"), "filter r", positive=True)
    c1 = _number(_key(passive, "c1", "filter"), "filter c1", positive=True)
    c2 = _number(_key(passive, "c2", "filter"), "filter c2", positive=True)
    if "bands" in blocks and "hold" not in blocks:
        hold_resistance = hold_voltage = hold_settle = None
    else:
        hold = _key(blocks, "hold")
        hold_resistance = _number(_key(hold, "resistance", "hold"), "hold resistance",
                                  positive=True)
        hold_voltage = _number(_key(hold, "voltage", "hold"), "hold voltage")
        hold_settle = _number(_key(hold, "settle_s", "hold"), "hold settle_s", least=0)

    # pump table
    table = _key(blocks, "table")
    if len(table) != BANDS:
        raise BlocksError(f"table needs {BANDS} codes, got {len(table)}")
    table = tuple(_number(code, f"table code of band {band}") for band, code in enumerate(table))
    if any(code != round(code) for code in table):
        raise BlocksError(f"table codes must be whole numbers, got {table}")
    table = tuple(int(code) for code in table)
    for band in bands:
        code = table[band]
        if code not in codes:
            raise BlocksError(f"band {band} uses code {code}, which the pump has no current for")
        if code not in offset:
            raise BlocksError(f"band {band} uses code {code}, which has no detector offset")

    return Blocks(str(blocks.get("corner", "")), vdd, rscale, cscale, voltages, curves, codes,
                  pump_voltages, up, dn, reset_delay, offset, divider_delay, r, c1, c2,
                  hold_resistance, hold_voltage, hold_settle, table, bands,
                  _swept(blocks.get("swept")), _swept_pump(blocks.get("swept_pump")))
