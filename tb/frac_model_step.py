"""make model MODE=frac: the edge model on the whole fractional run's own N[k], against that run."""

import argparse
import json
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import loop as bench  # noqa: E402
from model import measure  # noqa: E402
from model.blocks import BlocksError, check  # noqa: E402
from model.edge import Loop, ModelError, lock_error, start_count  # noqa: E402
from tb import rows  # noqa: E402
from tb.closed_loop import STRETCH_PERIODS  # noqa: E402

# The bench imports ngspice from its own folder, so its errors are that module's class.
SimulationError = bench.ngspice.SimulationError
REFERENCE = bench.REFERENCE
PERIOD = 1 / REFERENCE
WINDOW = bench.FRACTIONAL_WINDOW
RECORD_KEYS = ["corner", "n", "fraction", "band", "code", "vctrl", "first_s", "edges_s",
               "errors_s", "fb_edges_s", "counts", "figures"]
WINDOW_KEYS = ["window_edges_s", "counts", "predicted_s", "residual_s", "offset_s",
               "offset_periods"]
# The model's count of a fb period, from the oscillator frequency at its edges alone, may
# miss by a share of a cycle while vctrl moves, but never by half of one.
COUNT_SLACK = 0.5
# The record keeps its residual at full precision, so a recomputed one off it is another run's.
RESIDUAL_MATCH = 1e-14


class RecordError(ValueError):
    pass


def _vector(record, key, path):
    try:
        values = np.asarray(record[key], dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{path}: {key} is not a list of numbers") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise RecordError(f"{path}: {key} must be a list of finite numbers")
    return values


def _whole(record, key, path, low, high):
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise RecordError(f"{path}: {key} {value!r} must be a whole number from {low} to {high}")
    return value


def read_record(path):
    """The whole fractional run's record, checked, with its lists as arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RecordError(f"there is no record {path}; make loop MODE=frac writes it")
    try:
        record = rows.read_result(path, RECORD_KEYS)
    except rows.RowError as error:
        raise RecordError(str(error)) from None

    # numbers
    n = _whole(record, "n", path, 1, 47)
    fraction = _whole(record, "fraction", path, 0, 2**24 - 1)
    band = _whole(record, "band", path, 0, 15)
    code = _whole(record, "code", path, 0, 15)
    try:
        vctrl, first = float(record["vctrl"]), float(record["first_s"])
        figures = record["figures"]
        lock_vctrl = float(figures["vctrl_v"])
        lock_frequency = 1e9 * float(figures["fout_ghz"])
    except (TypeError, ValueError, KeyError) as error:
        raise RecordError(f"{path}: {error!r}") from None
    if not all(map(math.isfinite, (vctrl, first, lock_vctrl, lock_frequency))):
        raise RecordError(f"{path} holds non-finite values")

    # edges and the logic's launches
    edges = _vector(record, "edges_s", path)
    errors = _vector(record, "errors_s", path)
    launches = _vector(record, "fb_edges_s", path)
    counts = _vector(record, "counts", path)
    if edges.shape != errors.shape or len(edges) < WINDOW + 2:
        raise RecordError(f"{path}: edges_s and errors_s must be two lists of one length, "
                          f"at least {WINDOW + 2}")
    if np.any(np.abs(np.diff(edges) - PERIOD) > 1e-3 * PERIOD):
        raise RecordError(f"{path}: the reference edges are not one period apart")
    if abs(edges[0] - first) > 0.25 * PERIOD:
        raise RecordError(f"{path}: the first edge is not the step's")
    if np.any(np.abs(errors) >= PERIOD / 2):
        raise RecordError(f"{path}: a phase error is half a reference period or more")
    if launches.shape != counts.shape or len(launches) == 0 or np.any(np.diff(launches) <= 0):
        raise RecordError(f"{path}: fb_edges_s must increase and pair with counts")
    if np.any(counts != np.round(counts)) or np.any(counts < 1):
        raise RecordError(f"{path}: counts must be whole numbers of output periods")

    window = record.get("window")
    if window is not None:
        if not isinstance(window, dict):
            raise RecordError(f"{path}: window is not an object")
        missing = [key for key in WINDOW_KEYS if key not in window]
        if missing:
            raise RecordError(f"{path}: window has no {', '.join(missing)}")
        window = dict(window, **{key: _vector(window, key, path) for key in
                                 ("window_edges_s", "counts", "predicted_s", "residual_s")})

    return dict(record, n=n, fraction=fraction, ratio=n + fraction / 2**24, band=band,
                code=code, vctrl=vctrl, first=first, lock_vctrl=lock_vctrl,
                lock_frequency=lock_frequency, edges=edges, errors=errors,
                launches=(launches, counts.astype(int)), window=window)


def design(record):
    """Sampler and DN stretch: on for a record with its lock window, off for one before them."""
    if record["window"] is None:
        return dict(sampling=False, stretch=0)
    return dict(sampling=True, stretch=STRETCH_PERIODS)


def driven(record):
    """N[k] of the fb period that starts at each compared fb edge but the last."""
    compared = record["edges"] + record["errors"]
    try:
        return bench.driven_counts(compared[:-1], record["launches"])
    except SimulationError as error:
        raise RecordError(f"the record's N[k]: {error}") from None


def run_model(blocks, record, counts, sampling, stretch):
    """The model from the record's start, each fb period held to its recorded N[k].

    Returns the model's reference and fb edges, the modulus of the fb period starting at
    each fb edge, the output cycles counted between fb edges from the oscillator's frequency,
    the ring's share off its curve and the CPU seconds.
    """
    began = time.process_time()
    blocks = check(blocks)
    step = float(record["errors"][0])
    share = lock_error(blocks, record["band"], record["lock_vctrl"], record["lock_frequency"])
    frequency = (1 + share) * float(blocks.frequency(record["band"], record["vctrl"]))

    # The first fb edge comes a reference period in, which N[0] output periods may not
    # span when N[0] is below the ratio. The count before that edge is made long enough,
    # and N[0] is loaded at its end.
    opening = max(int(counts[0]), math.floor(frequency * PERIOD) + 1)
    counted = start_count(blocks, opening, record["band"], record["code"], record["vctrl"],
                          step, REFERENCE, error=share)
    loop = Loop(blocks, opening, record["band"], record["code"], record["vctrl"],
                cycles=counted, reference=REFERENCE, first_reference=PERIOD - step,
                error=share, sampling=sampling, stretch=stretch)
    loop.set_next_n(counts[0])

    # The divider reloads at its crossing, a divider delay ahead of the fb edge, so by the
    # time fb edge m comes out the count of the period it starts is already loaded. The N
    # set there is the next period's.
    stop = PERIOD - step + (len(record["edges"]) - 0.5) * PERIOD
    references, feedbacks, moduli = [], [], []
    samples = [(loop.time, loop.frequency())]
    while True:
        edge = loop.next_edge(stop)
        if edge is None:
            break
        at, kind = edge
        samples.append((at, loop.frequency()))
        if kind == "ref":
            references.append(at)
            continue
        feedbacks.append(at)
        moduli.append(loop.n)
        if len(feedbacks) < len(counts):
            loop.set_next_n(counts[len(feedbacks)])

    times, frequencies = (np.array(column) for column in zip(*samples))
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * np.diff(times)
                                              * (frequencies[1:] + frequencies[:-1]))))
    at_fb = cycles[np.searchsorted(times, feedbacks)]
    return dict(references=np.array(references), feedbacks=np.array(feedbacks),
                moduli=np.array(moduli), cycles=np.diff(at_fb), share=share, step=step,
                cpu=time.process_time() - began)


def check_counts(model, counts):
    """Stop unless every compared fb period of the model held its recorded N[k]."""
    counts = np.asarray(counts)
    if len(model["feedbacks"]) < len(counts) + 1:
        raise ModelError(f"the model gave {len(model['feedbacks'])} fb edges, "
                         f"{len(counts) + 1} compared")
    held = model["moduli"][:len(counts)]
    wrong = np.flatnonzero(held != counts)
    if len(wrong):
        k = wrong[0]
        raise ModelError(f"the model's fb period {k} counted to {held[k]}, "
                         f"the record's N[k] is {counts[k]}")
    miss = np.abs(model["cycles"][:len(counts)] - counts)
    if np.max(miss) >= COUNT_SLACK:
        k = int(np.argmax(miss))
        raise ModelError(f"the model's fb period {k} holds {model['cycles'][k]:.3f} output "
                         f"periods by its frequency, the record's N[k] is {counts[k]}")
    return float(np.max(miss))


def model_errors(model, record):
    """The model's phase errors at the record's reference edges, each with its own fb edge."""
    edges, errors = measure.phase_errors(model["references"], model["feedbacks"])
    wanted = len(record["edges"])
    if len(edges) != wanted or not np.array_equal(edges, model["references"][:wanted]):
        raise ModelError(f"the model compared {len(edges)} reference edges, the record {wanted}")
    if not np.allclose(edges + errors, model["feedbacks"][:wanted], rtol=0, atol=1e-15):
        raise ModelError("a model reference edge is paired with another than its own fb edge")
    if np.max(np.abs((edges - edges[0]) - (record["edges"] - record["edges"][0]))) > 1e-12:
        raise ModelError("the model's reference edges do not fall on the record's")
    return edges, errors


def compare(record, errors, counts):
    """The lock test of the whole run on the record's and on the model's last WINDOW errors."""
    window_counts = list(counts[-(WINDOW - 1):])
    saved = record["window"]
    if saved is not None:
        if (len(saved["counts"]) != WINDOW - 1
                or not np.array_equal(saved["counts"], window_counts)
                or not np.allclose(saved["window_edges_s"], record["edges"][-WINDOW:],
                                   rtol=0, atol=1e-15)):
            raise RecordError("the record's window is not its last edges with their N[k]")
    try:
        whole = bench.fractional_lock(record["errors"][-WINDOW:], window_counts, record["ratio"])
        model = bench.fractional_lock(np.asarray(errors)[-WINDOW:], window_counts,
                                      record["ratio"])
    except SimulationError as error:
        raise ModelError(str(error)) from None
    if saved is not None:
        if np.max(np.abs(whole["residual"] - saved["residual_s"])) > RESIDUAL_MATCH:
            raise RecordError("the record's residual is not the one its errors and N[k] give")
    difference = model["residual"] - whole["residual"]
    return dict(whole=whole, model=model,
                difference_rms_ps=1e12 * float(np.sqrt(np.mean(difference**2))),
                counts=window_counts)


def plot(path, record, model_edges, model_errors, found, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    edges, errors = record["edges"], record["errors"]
    date = record.get("date", "date not kept")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5))
    upper.plot(1e9 * (edges - edges[0]), 1e12 * errors, ".-", ms=3, lw=0.8,
               label=f"whole transistor run (schematic), {date}")
    upper.plot(1e9 * (model_edges - model_edges[0]), 1e12 * model_errors, lw=1.0,
               label=label)
    upper.set_xlabel("time after the step (ns)")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"make model MODE=frac, {record['corner']}, N = {record['n']} + "
                    f"{record['fraction']}/2^24: {1e12 * abs(errors[0]):.0f} ps phase step, "
                    f"band {record['band']}", fontsize=9)

    window = 1e9 * (edges[-WINDOW:] - edges[0])
    lower.plot(window, 1e12 * found["whole"]["residual"], ".-", ms=3, lw=0.8,
               label=f"transistor run, {found['whole']['residual_ps']:.1f} ps largest")
    lower.plot(window, 1e12 * found["model"]["residual"], lw=1.0,
               label=f"model, {found['model']['residual_ps']:.1f} ps largest")
    lower.set_xlabel("time after the step (ns)")
    lower.set_ylabel("residual (ps)")
    lower.set_title(f"last {WINDOW} edges less the wander of their N[k] and less the offset",
                    fontsize=9)
    for axes in (upper, lower):
        # headroom for the legend, which would otherwise sit on the traces
        low, high = axes.get_ylim()
        axes.set_ylim(low, high + 0.5 * (high - low))
        axes.axhline(0, color="grey", lw=0.5)
        axes.legend(fontsize=7, loc="upper left")
        axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    corner = options.corner
    record_path = ROOT / "doc" / "runs" / f"frac_whole_{corner}.json"
    blocks_path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
    try:
        record = read_record(record_path)
        if record["corner"] != corner:
            raise RecordError(f"{record_path.name} holds a run at {record['corner']}")
        blocks = check(json.loads(blocks_path.read_text()))
        counts = driven(record)
        chosen = design(record)
        model = run_model(blocks, record, counts, **chosen)
        slack = check_counts(model, counts)
        edges, errors = model_errors(model, record)
        found = compare(record, errors, counts)
    except (OSError, ValueError, RecordError, BlocksError, ModelError) as error:
        print(f"make model: {error}", file=sys.stderr)
        return 1

    if chosen["sampling"]:
        design_text = f"sampler on, DN stretch {STRETCH_PERIODS} periods"
        why = "the record has its lock window, so it is of the design with both"
    else:
        design_text = "no sampler, no DN stretch"
        why = "the record has no lock window, so it is from before the sampler and the stretch"
    whole, alone = found["whole"], found["model"]
    folder = ROOT / "build" / f"model_frac_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    result = dict(
        corner=corner, record=str(record_path.relative_to(ROOT)), record_date=record.get("date"),
        blocks=str(blocks_path.relative_to(ROOT)), ratio=record["ratio"],
        sampling=chosen["sampling"], stretch=chosen["stretch"], ring_error=model["share"],
        step_s=model["step"], edges_s=(edges - edges[0]).tolist(), model_errors_s=errors.tolist(),
        whole_errors_s=record["errors"].tolist(), counts=[int(value) for value in counts],
        window_counts=found["counts"],
        model_residual_s=alone["residual"].tolist(), whole_residual_s=whole["residual"].tolist(),
        model_residual_ps=alone["residual_ps"], model_residual_rms_ps=alone["residual_rms_ps"],
        whole_residual_ps=whole["residual_ps"], whole_residual_rms_ps=whole["residual_rms_ps"],
        difference_rms_ps=found["difference_rms_ps"],
        model_offset_ps=alone["offset_ps"], model_offset_periods=alone["offset_periods"],
        whole_offset_ps=whole["offset_ps"], whole_offset_periods=whole["offset_periods"],
        count_slack=slack, model_cpu_s=model["cpu"])
    (folder / "compare.json").write_text(json.dumps(result, indent=1) + "\n")

    # doc/plots/model_frac_CORNER.png is generated: make model MODE=frac CORNER=... draws it
    plot_path = ROOT / "doc" / "plots" / f"model_frac_{corner}.png"
    plot(plot_path, record, edges, errors, found,
         f"edge model ({blocks_path.name}) on the run's N[k], {design_text}")

    print(f"# make model MODE=frac at {corner}: the edge model on "
          f"{blocks_path.relative_to(ROOT)} driven by the N[k] of the whole fractional "
          f"transistor run (schematic) of {record.get('date', 'an unknown date')}, "
          f"N = {record['n']} + {record['fraction']}/2^24")
    print(f"# design: {design_text} ({why})")
    print(f"# ring {100 * model['share']:+.4f}% off the test inputs' curve, as the run's lock "
          f"point gives it; {len(counts)} fb periods each held their N[k], the count from the "
          f"frequency within {slack:.3f} output periods")
    print(f"# first edge: model {1e12 * errors[0]:.2f} ps, run {1e12 * record['errors'][0]:.2f} ps")
    print(f"whole_residual_ps = {whole['residual_ps']:.3f}")
    print(f"whole_residual_rms_ps = {whole['residual_rms_ps']:.3f}")
    print(f"model_residual_ps = {alone['residual_ps']:.3f}")
    print(f"model_residual_rms_ps = {alone['residual_rms_ps']:.3f}")
    print(f"difference_rms_ps = {found['difference_rms_ps']:.3f}")
    print(f"whole_offset_ps = {whole['offset_ps']:.3f}")
    print(f"whole_offset_periods = {whole['offset_periods']:.4f}")
    print(f"model_offset_ps = {alone['offset_ps']:.3f}")
    print(f"model_offset_periods = {alone['offset_periods']:.4f}")
    print(f"model_cpu_s = {model['cpu']:.2f}")
    print(f"# over the last {WINDOW} edges; {folder.relative_to(ROOT)}/compare.json, plot in "
          f"{plot_path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
