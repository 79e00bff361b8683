"""Block measurements of a made-up corner with straight tuning curves, for the loop model tests."""

import copy

import numpy as np

VDD = 0.7
KVCO = 4e9
UNIT = 8e-6
TABLE_CODE = 7


def centre(band):
    """Band frequency at vdd/2: 8.3 GHz at band 0, 0.25 GHz slower a band."""
    return 8.3e9 - 0.25e9 * band


def curve(band, voltages, gain=KVCO):
    return centre(band) + gain * (np.asarray(voltages) - VDD / 2)


def swept(follow=False, rscale=1.0):
    """Ring runs of every band at rscale 0.8 and 1.2, with slopes as 1/R if follow."""
    voltages = np.linspace(0.0, VDD, 15)
    runs = []
    for r in (0.8, 1.2):
        gain = KVCO * rscale / r if follow else KVCO
        runs += [{"rscale": r, "band": band, "voltages": voltages.tolist(),
                  "frequencies": curve(band, voltages, gain).tolist()} for band in range(16)]
    return runs


def pump(scale=1.0):
    """Every code's up and down currents, scale times the nominal, tilted across vctrl."""
    voltages = np.linspace(0.0, VDD, 8)
    codes = list(range(1, 16))
    tilt = 0.1 * (voltages - VDD / 2)
    return {"codes": codes, "voltages": voltages.tolist(),
            "up": [(scale * code * UNIT * (1 - tilt)).tolist() for code in codes],
            "dn": [(scale * code * UNIT * (1 + tilt)).tolist() for code in codes]}


def swept_pump(follow=1.0):
    """Pump runs at rscale 0.8 and 1.2 whose current moves as (1/R) ** follow."""
    return [dict(pump(r ** -follow), rscale=r) for r in (0.8, 1.2)]


def make():
    voltages = np.linspace(0.0, VDD, 15)
    codes = list(range(1, 16))
    return {
        "corner": "tt", "vdd": VDD, "rscale": 1.0, "cscale": 1.0,
        "voltages": voltages.tolist(),
        "curves": [curve(band, voltages).tolist() for band in range(16)],
        "pump": pump(),
        "detector": {"reset_delay": 30e-12, "offset": {str(code): 2e-12 for code in codes}},
        "divider_delay": 100e-12,
        "filter": {"r": 4.5e3, "c1": 30e-12, "c2": 1.2e-12},
        "hold": {"resistance": 10e3, "voltage": VDD / 2, "settle_s": 50e-9},
        "table": [TABLE_CODE] * 16,
        "swept": swept(),
        "swept_pump": swept_pump(),
    }


def changed(path, value):
    """A copy of make() with the entry at path (a tuple of keys) set to value, or removed if None."""
    blocks = copy.deepcopy(make())
    where = blocks
    for key in path[:-1]:
        where = where[key]
    if value is None:
        del where[path[-1]]
    else:
        where[path[-1]] = value
    return blocks
