"""Blocks dict for the logic bench, with the tuning curves from 0 V to vdd (make cases)."""

import json
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import model, ngspice  # noqa: E402

POINTS = 11


def voltages(vdd):
    return np.linspace(0.0, vdd, POINTS)


def generated_by(where):
    date = time.strftime("%Y-%m-%d", time.gmtime())
    return (f"benches/cases.py (make cases CORNER={where.name}), corner {where.name}, {date}, "
            f"schematic")


def write(blocks, path):
    """blocks as JSON with generated_by on the first line, after a check."""
    text = json.dumps(model.checked(blocks), indent=1)
    pathlib.Path(path).write_text(text.replace("{\n ", "{", 1) + "\n")


def main():
    where = ngspice.corner()
    ledger = model.Ledger()
    failed = None
    try:
        # The loss-of-reference cases need the curves down to vctrl = 0, where the ring runs
        # at its floor, so the model bench's measurement is run over the whole supply.
        # the logic drives the fractional table's codes while the modulator runs
        fractional = model.piece("model.pump_table", "fractional_codes")()
        blocks = model.measure_blocks(where, ledger, voltages(where.vdd), more_codes=fractional)
        blocks = {"generated_by": generated_by(where), **blocks}
        write(blocks, where.folder / "blocks.json")
        curves = np.asarray(blocks["curves"])
        print(f"# {blocks['generated_by']}: {len(blocks['voltages'])} points from 0 to "
              f"{where.vdd} V in every band", flush=True)
        ngspice.figure("floor_ghz", 1e-9 * curves[:, 0].min())
        ngspice.figure("ceiling_ghz", 1e-9 * curves[:, -1].max())
        ngspice.figure("divider_delay_ps", 1e12 * blocks["divider_delay"])
        ngspice.figure("reset_delay_ps", 1e12 * blocks["detector"]["reset_delay"])
    except Exception as error:  # noqa: BLE001
        failed = error

    for name, value in ledger.cpu.items():
        ngspice.figure(f"cpu_s_{name}", value)
    ngspice.figure("cases_cpu_s", ledger.total())
    if failed is not None:
        print(f"cases bench at {where.name}: {type(failed).__name__}: {failed}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
