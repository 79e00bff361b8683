"""Divider bench with threshold mismatch on the prescaler and the converter, one seed a run."""

import concurrent.futures
import dataclasses
import datetime
import json
import multiprocessing
import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import divider, ngspice  # noqa: E402
from model import mismatch  # noqa: E402

BLOCKS = {"xprescaler": "prescaler", "xconverter": "cml2cmos"}
SEEDS = 8
# One feedback period of each N instead of the divider bench's two, which halves a seed's run.
# A static offset fails every period of its ratio, so the repeat adds little here.
MEASURED = 1

# pairs whose offset works against a small swing
LATCH_PAIRS = [("nsp", "nsn"), ("nhp", "nhn")]
PAIRS = ([(f"xprescaler.{latch}", first, second)
          for latch in ("xm1", "xs1", "xs2") for first, second in LATCH_PAIRS]
         + [("xprescaler.xm2", first, second)
            for first, second in LATCH_PAIRS + [("nqp", "nqn"), ("ntailm", "ntails")]]
         + [("xconverter", "nip", "nin"), ("xconverter", "npa", "npo")])


def whole_number(name, default):
    text = os.environ.get(name, str(default))
    try:
        count = int(text)
    except ValueError as error:
        raise SystemExit(f"{name} must be a whole number, got {text!r}") from error
    if count < 1:
        raise SystemExit(f"{name} must be at least 1, got {count}")
    return count


def seed_count():
    return whole_number("DIVIDER_SEEDS", SEEDS)


def job_count():
    """Seeds run at once, each one ngspice process at a time."""
    return whole_number("DIVIDER_JOBS", 1)


def cells(where):
    """The corner's leaf cells with the prescaler, which the deck includes by file."""
    return where.netlist.read_text() + "\n" + (ngspice.ROOT / "blocks" / "prescaler.spice").read_text()


def seeded_cells(cells, copies, names):
    """The seed's cells.spice: its copies first, the top ones under their blocks' own names.

    ngspice keeps the first definition of a subcircuit, so the decks take these copies in place
    of blocks/prescaler.spice and the corner's cml2cmos.
    """
    for instance, block in BLOCKS.items():
        name = names.get(instance)
        if not name:
            raise mismatch.MismatchError(f"no copy for {instance}")
        copies, found = re.subn(rf"\b{re.escape(name)}\b", block, copies)
        if found != 2:
            raise mismatch.MismatchError(f"{name} is named {found} times, not on one .subckt "
                                         f"and its .ends")
    return copies + "\n" + cells


def child_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_seed(where, frequency, seed):
    folder = where.folder / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    copies, names, devices = mismatch.drawn(cells(where), BLOCKS, seed, where.params["vt_sigma"])
    path = folder / "cells.spice"
    path.write_text(f"* threshold mismatch, seed {seed}, written by model/mismatch.py\n"
                    + seeded_cells(where.netlist.read_text(), copies, names))
    at_seed = dataclasses.replace(where, folder=folder, netlist=path)

    begin = child_cpu()
    print(f"# seed {seed}", flush=True)
    found = divider.divisions(at_seed, frequency, MEASURED, seeded=True)
    correct = divider.correct_ratios(found, MEASURED)
    margin, device, state = divider.least_headroom(at_seed, frequency, seeded=True)
    pairs = mismatch.pair_offsets(devices, PAIRS)
    largest = max(pairs, key=lambda key: abs(pairs[key]))
    return dict(seed=seed, ratios_correct=correct,
                ratios={str(n): kept for n, kept in found.items()},
                headroom_mv=margin, headroom_device=device, headroom_state=state,
                cpu_s=child_cpu() - begin,
                largest_pair=largest, largest_pair_mv=1e3 * pairs[largest],
                pair_offsets_mv={key: 1e3 * value for key, value in pairs.items()})


def worst(results):
    """The seed with the fewest correct ratios, then the least headroom."""
    if not results:
        raise ValueError("no seed to judge")
    return min(results, key=lambda result: (result["ratios_correct"], result["headroom_mv"]))


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if changed else "")


def main(arguments):
    if arguments:
        raise SystemExit("usage: divider_mismatch.py (seeds from DIVIDER_SEEDS)")
    where = ngspice.corner()
    frequency = divider.FAST.get(where.name, divider.INPUT)
    ratios_name = "ratios_correct_fast" if frequency > divider.INPUT else "ratios_correct"
    count = seed_count()
    source = commit()
    print(f"# divider mismatch at {where.name}, {frequency / 1e9:g} GHz, seeds 1 to {count}, "
          f"vt_sigma {1e3 * where.params['vt_sigma']:g} mV for one fin", flush=True)

    results, errors = [], []
    jobs = min(job_count(), count)
    # Workers are forked so that they inherit the corner; a worker's ngspice time reaches
    # child_cpu() here once the pool has joined it.
    with concurrent.futures.ProcessPoolExecutor(
            max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        runs = {seed: pool.submit(run_seed, where, frequency, seed) for seed in range(1, count + 1)}
        outcomes = {}
        for seed, run in runs.items():
            try:
                outcomes[seed] = run.result()
            except (ngspice.SimulationError, mismatch.MismatchError) as error:
                outcomes[seed] = error

    for seed, result in outcomes.items():
        if isinstance(result, Exception):
            print(f"# seed {seed} did not run: {result}", flush=True)
            errors.append(dict(seed=seed, error=str(result)))
            continue
        results.append(result)
        print(f"# seed {seed}: {result['ratios_correct']} of 13 ratios, headroom "
              f"{result['headroom_mv']:.1f} mV ({result['headroom_device']} in held state "
              f"{result['headroom_state']}), largest pair offset {result['largest_pair_mv']:.1f} mV "
              f"({result['largest_pair']}), {result['cpu_s']:.0f} s of CPU", flush=True)
        ngspice.figure(f"{ratios_name}_seed{seed}", result["ratios_correct"])
        ngspice.figure(f"headroom_mv_seed{seed}", result["headroom_mv"])
        ngspice.figure(f"cpu_s_seed{seed}", result["cpu_s"])

    record = dict(
        generator="benches/divider_mismatch.py (make divider-mismatch)",
        source="schematic with threshold mismatch on every FinFET of the prescaler and cml2cmos",
        date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        commit=source, corner=where.name, vdd=where.vdd, temp=where.temp,
        input_ghz=frequency / 1e9, vt_sigma_v=where.params["vt_sigma"],
        periods_per_ratio=MEASURED, seeds=list(range(1, count + 1)), jobs=jobs,
        results=results, errors=errors, cpu_s=child_cpu())
    if results:
        chosen = worst(results)
        record["worst_seed"] = chosen["seed"]
        ngspice.figure("worst_seed", chosen["seed"])
        ngspice.figure(ratios_name, chosen["ratios_correct"])
        ngspice.figure("headroom_mv", chosen["headroom_mv"])
    ngspice.figure("seeds_run", len(results))
    ngspice.figure("divider_mismatch_cpu_s", record["cpu_s"])
    (where.folder / "divider_mismatch.json").write_text(json.dumps(record, indent=1) + "\n")
    if errors:
        print(f"# divider mismatch: {len(errors)} of {count} seeds did not run", flush=True)
        raise SystemExit(1)
    print(f"# divider mismatch: all {count} seeds ran", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
