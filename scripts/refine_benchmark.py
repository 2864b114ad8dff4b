#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spuds import refine  # noqa: E402

PLOT = ROOT / "doc" / "ota1_refine_history.png"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spuds", "scripts"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def history(outcomes):
    """For each trial in order: the ngspice runs so far and the least feasible current so far (None before one)."""
    runs, best, points = 0, None, []
    for outcome in outcomes:
        runs += outcome.runs
        if outcome.feasible and (best is None or outcome.current < best):
            best = outcome.current
        points.append((outcome.number, runs, best))
    return points


def first(outcomes, test):
    """The ngspice runs up to and including the first trial that passes test, and that trial's number."""
    runs = 0
    for outcome in outcomes:
        runs += outcome.runs
        if test(outcome):
            return runs, outcome.number
    return None, None


def summary(outcomes, cpu_seconds):
    start = outcomes[0]
    drawn_runs, drawn = first(outcomes[1:], lambda outcome: outcome.feasible)
    better_runs, better = first(outcomes, lambda outcome: outcome.feasible and outcome.current < start.current)
    if drawn_runs is not None:
        drawn_runs += start.runs
    feasible = [outcome for outcome in outcomes if outcome.feasible]
    return {"trials": len(outcomes), "feasible": len(feasible), "failed": sum(bool(outcome.failure) for outcome in outcomes),
            "headroom_refused": refine.refusals(outcomes, "window", "saturation"),
            "window_refused": refine.refusals(outcomes, "window"), "bounds_refused": refine.refusals(outcomes, "bounds"),
            "runs": sum(outcome.runs for outcome in outcomes), "cpu_seconds": cpu_seconds, "start_current": start.current,
            "runs_to_first_drawn_feasible": drawn_runs, "first_drawn_feasible": drawn,
            "runs_to_first_better": better_runs, "first_better": better,
            "best_current": min((outcome.current for outcome in feasible), default=None)}


def ratio(random, tpe):
    return None if random is None or tpe is None else random / tpe


def plot(histories, path, trials, seed, span):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, points in histories.items():
        shown = [(runs, best) for _, runs, best in points if best is not None]
        axes.step([runs for runs, _ in shown], [best for _, best in shown], where="post", label=name)
    axes.set_xlabel("ngspice runs")
    axes.set_ylabel("least feasible worst-corner supply (uA)")
    axes.set_title(f"OTA1 search stage, {trials} trials, seed {seed}, signal path and ratios within {span:g} times the start's",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"Written by scripts/refine_benchmark.py --trials {trials} --seed {seed} "
                                                  f"--span {span:g}"})


def main():
    parser = argparse.ArgumentParser(description="TPE against random search on the same trial count and seed")
    parser.add_argument("--trials", type=int, default=50)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs of each sampler at a time")
    parser.add_argument("--span", type=float, default=refine.SPAN, help="as spuds refine --span")
    parser.add_argument("--out", default=str(ROOT / "build" / "refine" / "benchmark"))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args()

    # Both samplers run side by side, each in its own process, so that each counts the CPU time of its own runs.
    commands = {name: [sys.executable, "-m", "spuds", "refine", "ota1", "--trials", str(args.trials), "--seed", str(args.seed),
                       "--workers", str(args.workers), "--sampler", name, "--span", f"{args.span:g}",
                       "--out", str(Path(args.out) / name)]
                for name in refine.SAMPLERS}
    running = {name: subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
               for name, command in commands.items()}
    cpu = {}
    for name, process in running.items():
        output, _ = process.communicate()
        found = re.search(r"([0-9.]+) s of ngspice CPU time", output)
        if process.returncode != 0 or not found:
            sys.exit(f"refine_benchmark: {' '.join(commands[name])} failed:\n{output}")
        cpu[name] = float(found.group(1))

    # Called again with the same count, the search runs nothing and reads every trial back from its storage.
    results = {name: refine.refine(args.trials, args.seed, args.workers, name, out=Path(args.out) / name, progress=False,
                                   span=args.span)
               for name in refine.SAMPLERS}
    report = {name: summary(result.outcomes, cpu[name]) for name, result in results.items()}
    report["ratio"] = {"runs_to_first_drawn_feasible": ratio(report["random"]["runs_to_first_drawn_feasible"],
                                                              report["tpe"]["runs_to_first_drawn_feasible"]),
                       "runs_to_first_better": ratio(report["random"]["runs_to_first_better"], report["tpe"]["runs_to_first_better"]),
                       "best_current": ratio(report["random"]["best_current"], report["tpe"]["best_current"])}
    report["commit"], report["trials"], report["seed"], report["span"] = commit(), args.trials, args.seed, args.span
    print(json.dumps(report, indent=2))
    (Path(args.out) / "benchmark.json").write_text(json.dumps(report, indent=2) + "\n")
    plot({name: history(result.outcomes) for name, result in results.items()}, args.plot, args.trials, args.seed, args.span)


if __name__ == "__main__":
    main()
