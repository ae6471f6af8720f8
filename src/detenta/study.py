"""detenta study: the retention model against Monte-Carlo at the study's sizings and corners."""

import argparse
import json
import math
import sys
import tempfile
import time
from pathlib import Path

from detenta import fit, kit, mc, mcstats, model, retain, spice, steps

# P1, N1, P2, N2 of the latch loop; "first" is the sizing dlp_1 was first drawn with
SIZINGS = {"A": "1.5,1,1,1.5", "B": "1.5,1,1.5,1", "C": "4.5,3,4.5,3", "first": "2.5,1,2.5,1"}
CORNERS = ("tt", "ss")
TOLERANCE = 0.020
HOLD_SIGMAS = 4.0
CELL = "dlp_1"
SPAN = (0.10, 0.40)
TRIALS = 2000
SEED = 1
BENCHMARK_TRIALS = 16
# where the model's unity-gain points are set beside the simulated VTCs
STEPS_SUPPLY = 0.20
MOMENTS = ("mean", "sigma", "fourth_moment")


class StudyError(mc.InputError):
    pass


def name(sizing: str, corner: str) -> str:
    return f"{sizing}/{corner}"


def stem(sizing: str, corner: str) -> str:
    return f"{CELL}_{sizing}_{corner}"


# model

def model_side(sizing: str, corner: str, build_dir: Path) -> dict:
    """The model's figures with the time they took, the latch without mismatch, and the model's steps
    against simulated VTCs."""
    fits = Path(tempfile.mkdtemp(prefix="fit-", dir=Path(build_dir, "study")))
    start = time.perf_counter()
    ports, transistors, loop = retain.latch(Path("cells"), CELL, SIZINGS[sizing])
    plain, clocked = retain.inverters(loop, corner, fits)
    vt = model.thermal_voltage()
    supplies = [round(SPAN[0] + 0.005 * i, 6) for i in range(round((SPAN[1] - SPAN[0]) / 0.005) + 1)]
    curve = retain.sweep(plain, clocked, supplies, vt)
    point = model.supply_at_yield(plain, clocked, retain.TARGET_YIELD, vt, SPAN[0], SPAN[1])
    seconds = time.perf_counter() - start

    edge = model.validity_edge(plain, clocked, vt, SPAN[0], SPAN[1])
    folder = Path(build_dir) / "study" / f"{stem(sizing, corner)}_nominal"
    nominal = mc.nominal_retention(CELL, ports, transistors, loop, corner, SPAN[0], SPAN[1], folder / "butterfly")
    compared = steps.compare(loop, corner, plain, clocked, SPAN[0] - 0.02, SPAN[1], STEPS_SUPPLY, folder / "vtc")
    return {"model_point": point, "model_curve": curve, "model_seconds": seconds, "model_edge": edge,
            "model_at_edge": point is not None and edge is not None and point - edge < 1e-4,
            "nominal": nominal, "steps": compared}


# Monte-Carlo

def monte_carlo(sizing: str, corner: str, trials: int, seed: int, workers: int, build_dir: Path):
    ports, transistors, loop = retain.latch(Path("cells"), CELL, SIZINGS[sizing])
    text = mc.deck(CELL, ports, transistors, loop, corner)
    folder = Path(build_dir) / "study" / stem(sizing, corner)
    done, summary = mc.run(text, folder, trials, seed, SPAN, workers, None, mc.RESOLUTION,
                           f"{CELL} {corner} {sizing}")
    return done, summary


def benchmark(workers: int, build_dir: Path):
    """Trials per second on one worker and on all of them, at a fixed dwell, model loads included."""
    ports, transistors, loop = retain.latch(Path("cells"), CELL)
    text = mc.deck(CELL, ports, transistors, loop, "tt")
    rates = {}
    for count in sorted({1, workers}):
        trials = BENCHMARK_TRIALS * count
        _, summary = mc.run(text, Path(build_dir) / "study" / f"benchmark_{count}", trials, SEED, SPAN, count,
                            0.008, mc.RESOLUTION, f"benchmark on {count}")
        rates[count] = {"trials": trials, "seconds": summary["seconds"], "rate": summary["rate"]}
    return rates


def run_all(trials: int, seed: int, workers: int, build_dir: Path, command: str):
    results = {"command": command, "cell": CELL, "span": list(SPAN), "trials": trials, "seed": seed,
               "workers": workers, "runs": {}}
    for corner in CORNERS:
        for sizing in SIZINGS:
            done, summary = monte_carlo(sizing, corner, trials, seed, workers, build_dir)
            mc.write_trials(Path(build_dir) / "study" / f"{stem(sizing, corner)}.tsv", done, SPAN, command)
            summary.update(model_side(sizing, corner, build_dir), sizing=SIZINGS[sizing],
                           worse=[max(t.vdd) for t in done if not t.error])
            results["runs"][name(sizing, corner)] = summary
            Path(build_dir, "study", "results.json").write_text(json.dumps(results, indent=1) + "\n")
    results["benchmark"] = benchmark(workers, build_dir)
    Path(build_dir, "study", "results.json").write_text(json.dumps(results, indent=1) + "\n")
    return results


# the committed figures that CI holds its short run against

def reference(results: dict) -> dict:
    entries = {}
    for key, run in results["runs"].items():
        entry = {"sizing": run["sizing"], "trials": run["trials_run"] - len(run["trials_failed"]),
                 "span": results["span"],
                 "resolution": run.get("resolution", mc.RESOLUTION), "dwell": run["dwell"],
                 "model_point": run["model_point"], "point": run.get("point"),
                 "empirical_point": run.get("empirical_point"), "check": run.get("check")}
        for value in (0, 1):
            found = run.get(f"q{value}", {})
            entry[f"q{value}"] = {k: found[k] for k in ("mean", "sigma", "fourth_moment") if k in found}
        entries[key] = entry
    generator = results["command"]
    if "model_command" in results:
        generator += f", model figures from {results['model_command']}"
    return {"generator": generator, "cell": results["cell"], "runs": entries}


def usable(study: dict, key: str) -> dict:
    """The study's run at key with the figures a hold needs, as numbers."""
    try:
        found = study["runs"][key]
        entry = {"trials": int(found["trials"]), "span": [float(v) for v in found["span"]],
                 "resolution": float(found["resolution"])}
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"the study has no usable entry {key}: {error!r}") from None
    if not (entry["trials"] > 0 and len(entry["span"]) == 2 and all(map(math.isfinite, entry["span"]))
            and math.isfinite(entry["resolution"]) and entry["resolution"] > 0):
        raise StudyError(f"the study's {key} has {found['trials']} trials, span {found['span']} and resolution "
                         f"{found['resolution']}")
    for value in (0, 1):
        given = found.get(f"q{value}")
        if not isinstance(given, dict) or not all(k in given for k in MOMENTS):
            raise StudyError(f"{key}, Q={value}: the study has no mean, sigma and fourth moment")
        entry[f"q{value}"] = {}
        for what in MOMENTS:
            try:
                figure = float(given[what])
            except (TypeError, ValueError):
                figure = math.nan
            # sigma divides the sigma bound, and neither moment of a spread sample is zero
            if not math.isfinite(figure) or (what != "mean" and figure <= 0):
                raise StudyError(f"{key}, Q={value}: the study's {what.replace('_', ' ')} {given[what]!r} is not "
                                 + ("a number" if what == "mean" else "a positive number"))
            entry[f"q{value}"][what] = figure
    return entry


def mismatch(entry: dict, span, resolution) -> str | None:
    """Why a run over span at resolution can't be held against the study's entry, or None."""
    if list(span) != entry["span"] or resolution != entry["resolution"]:
        return (f"the run's span {list(span)} and resolution {resolution} are not the study's {entry['span']} "
                f"and {entry['resolution']}")
    return None


def hold(summary: dict, study: dict, key: str, sigmas: float = HOLD_SIGMAS) -> list[str]:
    """Faults of a short run's mean and sigma per stored value against the study's."""
    try:
        entry = usable(study, key)
    except StudyError as error:
        return [str(error)]
    faults = []
    differs = mismatch(entry, summary.get("span", []), summary.get("resolution"))
    if differs:
        faults.append(differs)
    trials = summary.get("trials_run", 0) - len(summary.get("trials_failed", []))
    for value in (0, 1):
        theirs, ours = entry[f"q{value}"], summary.get(f"q{value}", {})
        if not all(k in ours for k in ("mean", "sigma")):
            faults.append(f"Q={value}: the run has no mean and sigma (trials above the range)")
            continue
        sigma, moment = theirs["sigma"], theirs["fourth_moment"]
        scale = math.sqrt(1 / trials + 1 / entry["trials"])
        mean_bound = sigmas * sigma * scale
        # the spread of a sample sigma from the fourth moment, which a censored sample needs
        sigma_bound = sigmas * math.sqrt(max(moment - sigma ** 4, 0.0)) / (2 * sigma) * scale
        for what, got, want, bound in (("mean", ours["mean"], theirs["mean"], mean_bound),
                                       ("sigma", ours["sigma"], theirs["sigma"], sigma_bound)):
            verdict = "within" if abs(got - want) <= bound else "outside"
            line = (f"Q={value} {what}: {got * 1e3:.2f} mV against the study's {want * 1e3:.2f} mV, "
                    f"{verdict} {bound * 1e3:.2f} mV")
            print(line)
            if verdict == "outside":
                faults.append(line)
    return faults


def key_for(study: dict, sizing: str, corner: str) -> str:
    """The study's run at these widths (P1,N1,P2,N2) and corner, whatever its label."""
    try:
        wanted = retain.parse_sizing(sizing)
        found = [key for key, entry in study["runs"].items()
                 if key.endswith(f"/{corner}") and retain.parse_sizing(str(entry["sizing"])) == wanted]
    except (retain.RetainError, KeyError, TypeError) as error:
        raise StudyError(f"the study's runs don't all state a sizing: {error}") from None
    if len(found) != 1:
        raise StudyError(f"the study has {len(found)} runs at sizing {sizing} and {corner}, not one")
    return found[0]


def read_study(path: Path) -> dict:
    try:
        study = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"can't read the study {path}: {error}") from None
    if not isinstance(study, dict) or not isinstance(study.get("runs"), dict):
        raise StudyError(f"{path} holds no study runs")
    return study


# report

def each_run(results: dict):
    """(sizing, corner, run) of every run made, corner by corner."""
    for corner in CORNERS:
        for sizing in SIZINGS:
            run = results["runs"].get(name(sizing, corner))
            if run is not None:
                yield sizing, corner, run


def ordering(points: dict) -> str:
    known = sorted((value, key) for key, value in points.items() if value is not None)
    return " < ".join(key for _, key in known) or "none"


def report(results: dict) -> str:
    rows, nominal_rows, point_rows, margin_rows, chord_rows, shift_rows, pending = [], [], [], [], [], [], []
    for corner in CORNERS:
        for sizing in SIZINGS:
            run = results["runs"].get(name(sizing, corner))
            if run is None:
                rows.append(f"| {sizing} | {corner} | not run | | | | |")
                continue
            model_value, probit = run["model_point"], run.get("point")
            difference = None if model_value is None or probit is None else model_value - probit
            within = "n/a" if difference is None else ("yes" if abs(difference) <= TOLERANCE else "no")
            label = " (extrapolated)" if run.get("point_extrapolated") else ""
            edge = " (validity edge)" if run.get("model_at_edge") else ""
            rows.append(f"| {sizing} | {corner} | {fmt(model_value)}{edge} | "
                        f"{fmt(probit)}{label} | {fmt(run['empirical_point'])} | {fmt(difference, signed=True)} | "
                        f"{within} |")
            if within != "yes":
                pending.append((name(sizing, corner), model_value, probit))
            nominal, compared = run.get("nominal"), run.get("steps", {})
            spread = None if nominal is None or probit is None else probit - nominal
            below = "yes" if model_value is not None and nominal is not None and \
                model_value < nominal - mc.RESOLUTION else "no"
            def lowest(key):
                value = compared.get(key)
                return f"<= {fmt(value)}" if value is not None and value == compared.get("low") else fmt(value)

            nominal_rows.append(
                f"| {sizing} | {corner} | {fmt(nominal)} | {lowest('loop_alone')} | {lowest('eq18_simulated')} | "
                f"{lowest('eq18_model')} | {lowest('edge_simulated')} | {lowest('edge_model')} | "
                f"{fmt(spread, signed=True)} | {below} |")
            if compared:
                for index, (simulated, modelled) in enumerate(zip(compared["simulated"], compared["model"]), 1):
                    point_rows.append(
                        f"| {sizing} | {corner} | {index} | "
                        + " | ".join(f"{fmt(simulated[k])} / {fmt(modelled[k])}" for k in ("v_il", "v_ih", "v_ol"))
                        + f" | {simulated['alpha0']:.2e} / {modelled['alpha0']:.2e} |")
                chords = " | ".join(" / ".join("n/a" if c is None else f"{c:.3f}" for c in pair)
                                    for pair in compared["x_simulated"])
                chord_rows.append(f"| {sizing} | {corner} | {compared['x_model']:.3f} | "
                                  f"{compared['x_from_simulated_alpha']:.3f} | {chords} |")
                shifts = [compared.get("shifts_simulated"), compared.get("shifts_model")]
                shift_rows.append(f"| {sizing} | {corner} | " + " | ".join(
                    " / ".join("n/a" if m is None or m.get(k) is None else f"{m[k] * 1e3:+.1f}" for m in shifts)
                    for k in ("1+", "1-", "2+", "2-")) + " |")
                found = [compared.get("margins_simulated"), compared.get("margins_model")]
                margin_rows.append(f"| {sizing} | {corner} | " + " | ".join(
                    " / ".join("n/a" if m is None else f"{m[k] * 1e3:+.1f}" for m in found)
                    for k in ("h", "l2", "h2", "l")) + " |")
    lines = [
        "# Retention study: model against Monte-Carlo",
        "",
        f"The Monte-Carlo comes from `{results['command']}` (src/detenta/study.py), {results['trials']} trials "
        f"per sizing and corner, seed {results['seed']}, {results['workers']} workers, VDD {results['span'][0]:g} "
        f"to {results['span'][1]:g} V."
        + (f" The model's figures, the latch without mismatch and the steps are from `{results['model_command']}`."
           if "model_command" in results else "")
        + (f" The report was written again by `{results['report']}` from that run's tables of trials."
           if "report" in results else ""),
        "",
        f"Sizings are P1, N1, P2, N2 in multiples of {retain.UNIT_WIDTH} um: "
        + ", ".join(f"{key} = ({value})" for key, value in SIZINGS.items())
        + ". The first is the sizing dlp_1 was first drawn with.",
        "",
        "## VDD at 99.9 %",
        "",
        "The model's devices are fitted in the latch's bias over the retention range, and the model says nothing "
        "where a unity-gain point leaves 0 to VDD, so its point can sit at that edge.",
        "",
        "| sizing | corner | model (V) | Monte-Carlo, probit (V) | Monte-Carlo, empirical (V) | "
        "model - probit (mV) | within 20 mV |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## Stability ordering (lowest VDD at 99.9 % first)",
        "",
        "| corner | model | Monte-Carlo (probit) |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        runs = {s: results["runs"].get(name(s, corner), {}) for s in SIZINGS}
        lines.append(f"| {corner} | {ordering({s: r.get('model_point') for s, r in runs.items()})} | "
                     f"{ordering({s: r.get('point') for s, r in runs.items()})} |")
    lines += [
        "",
        "## Where the model loses its accuracy",
        "",
        "Each column is the lowest VDD, to 1 mV, at which a step holds without mismatch. The butterfly is "
        "that of the whole latch in ngspice, GATE low and D at the worse value, so the input stack leaks "
        "against one state. The loop alone is the storage inverter and the clocked inverter with its clock "
        "devices fully on, closed on each other with nothing else on x, from their simulated VTCs. The "
        "Eq. (18) columns feed the parallelogram test with the unity-gain points and gradients at 0 of those "
        "VTCs, or with the model's. The next two give the supply from which both inverters' unity-gain "
        "points lie inside 0 to VDD. The spread is the Monte-Carlo point less the butterfly's VDD.",
        "",
        "| sizing | corner | butterfly (V) | loop alone (V) | Eq. (18), simulated points (V) | "
        "Eq. (18), model's points (V) | simulated points inside (V) | model's points inside (V) | spread (mV) | "
        "model below butterfly |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *nominal_rows,
        "",
        f"Unity-gain points at {STEPS_SUPPLY:g} V, simulated / model (V), and minus the gradient at Vin = 0. "
        "Inverter 1 is the storage inverter, inverter 2 the clocked one.",
        "",
        "| sizing | corner | inverter | V_IL | V_IH | V_OL | alpha0 |",
        "|---|---|---|---|---|---|---|",
        *point_rows,
        "",
        f"x_alpha at {STEPS_SUPPLY:g} V: Eq. (14) with the model's alpha and with the simulated VTCs' alpha, "
        "and the slopes of the simulated VTCs from each unity-gain point to the alpha-gain point beyond it "
        "(V_IL side / V_IH side).",
        "",
        "| sizing | corner | Eq. (14), model | Eq. (14), simulated alpha | inverter 1 | inverter 2 |",
        "|---|---|---|---|---|---|",
        *chord_rows,
        "",
        f"The constants of Eq. (19) at {STEPS_SUPPLY:g} V, from the simulated points / the model's (mV). "
        "Both eyes are open without mismatch where L' < 0 < H and L < 0 < H'.",
        "",
        "| sizing | corner | H | L' | H' | L |",
        "|---|---|---|---|---|---|",
        *margin_rows,
        "",
        f"The threshold shift of one inverter alone that leaves the loop with one state at {STEPS_SUPPLY:g} V, "
        "from the simulated VTCs / from Eq. (19) (mV). A positive shift moves that inverter's V_IL and V_IH "
        "down, as in Eq. (20).",
        "",
        "| sizing | corner | inverter 1, + | inverter 1, - | inverter 2, + | inverter 2, - |",
        "|---|---|---|---|---|---|",
        *shift_rows,
    ]
    lines += ["", "## Per stored value", "",
              "| sizing | corner | dwell (ms) | Q | mean (V) | sigma (mV) | at 0.10 V | above 0.40 V | "
              "tail mean (V) | tail sigma (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for sizing, corner, run in each_run(results):
        for value in (0, 1):
            found = run.get(f"q{value}", {})
            lines.append(f"| {sizing} | {corner} | {run['dwell'] * 1e3:g} | {value} | {fmt(found.get('mean'))} | "
                         f"{fmt(found.get('sigma'), scale=1e3, digits=2)} | {found.get('below_range', '')} | "
                         f"{found.get('above_range', '')} | {fmt(found.get('tail_mean'))} | "
                         f"{fmt(found.get('tail_sigma'), scale=1e3, digits=2)} |")
    lines += ["", "## Checks", "",
              "| sizing | corner | fits against the count | DC bistability against the worse value | "
              "trials failed in simulation |",
              "|---|---|---|---|---|"]
    for sizing, corner, run in each_run(results):
        check = run.get("check")
        counted = (f"at {check['vdd']:.4f} V: yield {check['fitted_yield']:.4f} from the fits, "
                   f"{check['counted_yield']:.4f} counted" if check else "no fit")
        disagree = run["dc_disagreements"]
        worst = max((abs(t - d) for _, t, d in disagree if math.isfinite(t - d)), default=0.0)
        dc = (f"{run['dc_compared'] - len(disagree)} of {run['dc_compared']} agree within one step"
              + (f", largest difference {worst * 1e3:.1f} mV" if disagree else ""))
        lines.append(f"| {sizing} | {corner} | {counted} | {dc} | {len(run['trials_failed'])} |")
    lines += ["", "Each disagreement by trial, as the trial's retention VDD minus its DC bistable VDD in mV:", ""]
    for sizing, corner, run in each_run(results):
        if run["dc_disagreements"]:
            listed = ", ".join(f"{index} ({fmt(transient - held, signed=True)})"
                               for index, transient, held in run["dc_disagreements"])
            lines.append(f"- {sizing}/{corner}: {listed}")
    lines.append("")
    bench = results.get("benchmark")
    if bench:
        lines += ["## Run time", "", "| workers | trials | seconds | trials/s |", "|---|---|---|---|"]
        for count, entry in sorted(bench.items(), key=lambda item: int(item[0])):
            lines.append(f"| {count} | {entry['trials']} | {entry['seconds']:.1f} | {entry['rate']:.2f} |")
        lines += ["", "| sizing | corner | model (s) | Monte-Carlo (s) | ratio |", "|---|---|---|---|---|"]
        for sizing, corner, run in each_run(results):
            lines.append(f"| {sizing} | {corner} | {run['model_seconds']:.2f} | {run['seconds']:.0f} | "
                         f"{run['seconds'] / run['model_seconds']:.0f} |")
        lines.append("")
        lines.append("The model's time includes its four device fits in one ngspice process from an empty cache. "
                     "The Monte-Carlo's includes its dwell search and model loads.")
        lines.append("")
    lines += ["## Misses", ""]
    if pending:
        lines += [f"- `release:study:model_vs_mc:{key}`: model {fmt(m)} V, Monte-Carlo {fmt(p)} V"
                  for key, m, p in pending]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


def fmt(value, signed=False, scale=None, digits=4):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "n/a" if value is None else "above range"
    if signed:
        return f"{value * 1e3:+.1f}"
    if scale:
        return f"{value * scale:.{digits}f}"
    return f"{value:.{digits}f}"


def plot(results: dict, corner: str, path: Path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=100, sharex=True, sharey=True)
    for axis, sizing in zip(axes.flat, SIZINGS):
        run = results["runs"].get(name(sizing, corner))
        if run is None:
            continue
        worse = np.sort(np.array(run["worse"], dtype=float))
        supplies = np.unique(worse[np.isfinite(worse)])
        counted = np.array([np.mean(worse <= u) for u in supplies])
        keep = (counted > 0) & (counted < 1)
        axis.plot(supplies[keep], [retain.probit(y) for y in counted[keep]], ".", markersize=2, label="Monte-Carlo")
        fits = [mcstats.TailFit(run[f"q{v}"]["tail_mean"], run[f"q{v}"]["tail_sigma"], 0, 0)
                for v in (0, 1) if "tail_mean" in run.get(f"q{v}", {})]
        if len(fits) == 2:
            grid = np.linspace(supplies.min(), supplies.max() + 0.05, 200)
            fitted = [mcstats.yield_at(fits, u) for u in grid]
            # the fits describe the failing tails only, so the line starts at 50 %
            axis.plot(grid, [retain.probit(y) if 0.5 <= y < 1 else np.nan for y in fitted], "-", label="probit fits")
        curve = [(v, y) for v, y in run["model_curve"] if y is not None and 0 < y < 1]
        axis.plot([v for v, _ in curve], [retain.probit(y) for _, y in curve], "--", label="model")
        axis.axhline(retain.probit(retain.TARGET_YIELD), color="grey", linewidth=0.8)
        axis.set_title(f"{sizing} ({SIZINGS[sizing]}), {corner}", fontsize=9)
        axis.grid(True, linewidth=0.3)
    ticks = [0.01, 0.1, 0.5, 0.9, 0.99, 0.999, 0.9999]
    for axis in axes.flat:
        axis.set_yticks([retain.probit(t) for t in ticks])
        axis.set_yticklabels([f"{100 * t:g} %" for t in ticks])
        axis.set_ylim(retain.probit(0.005), retain.probit(0.99995))
    for axis in axes[1]:
        axis.set_xlabel("VDD (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("yield")
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def refresh(results: dict, build_dir: Path):
    """Each run's figures again from its table of trials."""
    for key, run in results["runs"].items():
        sizing, corner = key.split("/")
        trials = mc.read_trials(Path(build_dir) / "study" / f"{stem(sizing, corner)}.tsv")
        run.update(mc.summarize(trials, tuple(results["span"]), run["resolution"]))
        run["worse"] = [max(t.vdd) for t in trials if not t.error]


def write_report(results: dict, reports: Path):
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "retention_study.md").write_text(report(results))
    (reports / "retention_study.json").write_text(json.dumps(reference(results), indent=1) + "\n")
    for corner in CORNERS:
        plot(results, corner, reports / f"retention_study_{corner}.png")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = fit.Parser(prog="detenta study", description=__doc__)
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--workers", type=int, default=mc.workers_here())
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("--reports", default="reports")
    parser.add_argument("--report-only", action="store_true", help="write the report from the last run's results")
    parser.add_argument("--model-only", action="store_true",
                        help="the model's side again, beside the last run's Monte-Carlo")
    try:
        args = parser.parse_args(argv)
        if args.trials < 2 * mcstats.MIN_TAIL or args.workers <= 0:
            raise mc.InputError(f"--trials must be at least {2 * mcstats.MIN_TAIL} and --workers at least 1")
    except mc.InputError as error:
        print(f"detenta study: {error}", file=sys.stderr)
        return 2
    results_path = Path(args.build_dir, "study", "results.json")
    try:
        if args.report_only or args.model_only:
            results = json.loads(results_path.read_text())
            refresh(results, Path(args.build_dir))
            results["report"] = "detenta study " + " ".join(argv)
        if args.model_only:
            for key, run in results["runs"].items():
                sizing, corner = key.split("/")
                if sizing not in SIZINGS or SIZINGS[sizing] != run.get("sizing"):
                    raise ValueError(f"the last run's {key} is not at the sizing of the study's {sizing}")
                run.update(model_side(sizing, corner, Path(args.build_dir)))
            results["model_command"] = results.pop("report")
            results_path.write_text(json.dumps(results, indent=1) + "\n")
        if not (args.report_only or args.model_only):
            Path(args.build_dir, "study").mkdir(parents=True, exist_ok=True)
            results = run_all(args.trials, args.seed, args.workers, Path(args.build_dir),
                              "detenta study " + " ".join(argv))
    except (OSError, ValueError) as error:
        print(f"detenta study: {error}", file=sys.stderr)
        return 1
    except (spice.SpiceError, fit.FitError, kit.KitError, retain.RetainError) as error:
        print(f"detenta study: {error}", file=sys.stderr)
        return 1
    write_report(results, Path(args.reports))
    print((Path(args.reports) / "retention_study.md").read_text())
    return 0
