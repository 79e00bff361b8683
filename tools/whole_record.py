"""Adds the figures that a whole transistor run printed to its phase-error record."""

import argparse
import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tools.datasheet import WHOLE_FIGURES, DatasheetError, read_figures, read_json, read_text  # noqa: E402

RUN_LINE = re.compile(r"^# whole (?:fractional )?run at (\w+) ")
VERDICT_LINE = re.compile(r"^# whole run: (locked|not locked) at N = (\d+)(?: \+ (\d+)/2\^24)?$")


def merge(log, record):
    """The record with the log's figures, once the log is shown to be of the same run."""
    text = read_text(log)
    corners = [found[1] for found in map(RUN_LINE.match, text.splitlines()) if found]
    verdicts = [found for found in map(VERDICT_LINE.match, text.splitlines()) if found]
    if len(corners) != 1 or len(verdicts) != 1:
        raise DatasheetError(f"{log} does not hold exactly one whole run")
    locked, n = verdicts[0][1] == "locked", int(verdicts[0][2])
    fraction = None if verdicts[0][3] is None else int(verdicts[0][3])
    if (corners[0], n, fraction, locked) != (record.get("corner"), record.get("n"),
                                             record.get("fraction"), record.get("locked")):
        raise DatasheetError(f"{log} is the run at {corners[0]}, N = {n}, fraction {fraction}, "
                             f"locked {locked}, not the record's")

    figures = read_figures(log)
    missing = [name for name in WHOLE_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{log} lacks {', '.join(missing)}")
    return dict(record, figures=figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the run's command.log, or the printed output of make loop")
    parser.add_argument("record", help="the run's whole.json")
    parser.add_argument("out", help="the record to write, doc/runs/whole_CORNER_nN.json or "
                                    "frac_whole_CORNER.json")
    options = parser.parse_args(argv)
    try:
        merged = merge(options.log, read_json(options.record))
    except DatasheetError as error:
        print(f"whole_record: {error}", file=sys.stderr)
        return 1
    pathlib.Path(options.out).write_text(json.dumps(merged, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
