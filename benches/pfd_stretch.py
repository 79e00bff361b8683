"""Runs benches/pfd_stretch.cir over bands and the vctrl window and prints the table."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pfd_stretch.cir"
MARGIN = 0.2            # the tuning window runs from 0.2 V to vdd - 0.2 V
TIMEOUT = 1800

# ngspice can abort and still exit 0, so its log is read for these
FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|singular matrix|aborted|failed!|"
    r"no such (vector|file|variable)|could not find|unknown (model|subckt|parameter)|"
    r"not available or has zero length",
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.MULTILINE)

TOFF_FIGURES = ["fout_ghz", "period_ps", "t_off_ps", "t_off_periods", "reset_ps",
                "stretch_on_ua", "stretch_off_na"]
CEILING_FIGURES = ["dn_end_ns", "ref_fall_ns", "dn_margin_ps", "slip_drive_pct",
                   "slip_estimate_pct"]


class BenchError(RuntimeError):
    pass


def read_header(text):
    """Corner name and vdd from a corner header that signoff sim wrote."""
    name = re.match(r"\*\s*(\w+)\s*$", text.splitlines()[0]) if text.strip() else None
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if not name or not vdd:
        raise BenchError("not a corner header: no '* corner' title or no .param vdd line")
    return name.group(1), float(vdd.group(1))


def window(vdd, points):
    if points < 2:
        raise BenchError("the vctrl window needs at least two points")
    low, high = MARGIN, vdd - MARGIN
    return [round(low + (high - low) * index / (points - 1), 4) for index in range(points)]


def figures(text, names):
    """The named 'name = number' lines of one run's log; a failed or missing one raises."""
    bad = FATAL.search(text)
    if bad:
        raise BenchError(f"'{bad.group(0).strip()}' in the log")
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(missing) + " in the log")
    result = {name: found[name] for name in names}
    if not all(math.isfinite(value) for value in result.values()):
        raise BenchError("a figure is not finite")
    return result


def extremes(rows, key):
    """(least row, greatest row) by key."""
    if not rows:
        raise BenchError("no rows")
    return min(rows, key=lambda row: row[key]), max(rows, key=lambda row: row[key])


def spiceinit(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    osdi = pathlib.Path(kit) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise BenchError(f"{osdi} is missing")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n"
        f"setcs sourcepath = ( $sourcepath {ROOT} )\n")


def run(folder, header, band, vctrl, quick):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, folder / "header.spice")
    spiceinit(folder)
    command = ["ngspice", "-b", "-D", f"band={band}", "-D", f"vctrl={vctrl}"]
    command += ["-D", "quick"] if quick else []
    try:
        result = subprocess.run(command + [str(DECK)], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"band {band}, vctrl {vctrl}: ngspice ran past {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    (folder / "pfd_stretch.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"band {band}, vctrl {vctrl}: ngspice exit code {result.returncode}")
    try:
        found = figures(text, TOFF_FIGURES + ([] if quick else CEILING_FIGURES))
    except BenchError as error:
        raise BenchError(f"band {band}, vctrl {vctrl}: {error}, see {folder}") from None
    return dict(band=band, vctrl=vctrl, **found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True, type=pathlib.Path,
                        help="header.spice from a signoff sim run folder")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--bands", type=int, nargs="+", default=[0, 7, 15])
    parser.add_argument("--points", type=int, default=3, help="vctrl points across the window")
    parser.add_argument("--vctrl", type=float, nargs="+", help="vctrl values in place of the window")
    parser.add_argument("--ceilings", action="store_true",
                        help="also run the two ceiling runs at every point")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args(argv)

    corner, vdd = read_header(args.header.read_text())
    voltages = args.vctrl or window(vdd, args.points)
    plan = [(band, vctrl) for band in args.bands for vctrl in voltages]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, args.out / f"band{band}_v{vctrl:g}", args.header, band, vctrl,
                            not args.ceilings) for band, vctrl in plan]
        rows = [job.result() for job in jobs]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    columns = ["band", "vctrl"] + TOFF_FIGURES + (CEILING_FIGURES if args.ceilings else [])
    print(f"corner {corner}, vdd {vdd:g} V")
    print(" ".join(f"{name:>14}" for name in columns))
    for row in rows:
        print(" ".join(f"{row[name]:>14.4g}" for name in columns))
    least, most = extremes(rows, "t_off_periods")
    print(f"t_off_periods_min = {least['t_off_periods']:.4g}")
    print(f"t_off_periods_max = {most['t_off_periods']:.4g}")
    if args.ceilings:
        print(f"dn_margin_ps_min = {extremes(rows, 'dn_margin_ps')[0]['dn_margin_ps']:.4g}")
        print(f"slip_drive_pct_min = {extremes(rows, 'slip_drive_pct')[0]['slip_drive_pct']:.4g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"pfd_stretch: {error}")
