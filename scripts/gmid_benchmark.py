#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spuds import tables  # noqa: E402

LOOKUPS = 10_000
SEED = 1
GROWTH = (2, 4, 8, 11)  # lengths from the start of the full list


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spuds", "scripts"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def sweep(out, workers, **request):
    timings = {}
    start = time.monotonic()
    tables.build(out=out, workers=workers, timings=timings, **request)
    return time.monotonic() - start, timings


def lookups(table, count=LOOKUPS, seed=SEED):
    """The same random points read by ours and by pygmid's Lookup, one call a point."""
    from pygmid import Lookup
    random = np.random.default_rng(seed)
    axes = table.axes
    points = np.column_stack([random.uniform(axes[axis][0], axes[axis][-1], count) for axis in tables.AXES])
    mat = Path(table.path).with_suffix(".mat")
    tables.export_mat(table, mat)
    theirs = Lookup(str(mat))

    start = time.monotonic()
    ours = [table.value("gm/id", *point) for point in points]
    ours_time = time.monotonic() - start
    start = time.monotonic()
    other = [float(theirs.look_up("GM_ID", L=l, VGS=vgs, VDS=vds, VSB=vsb)) for l, vgs, vds, vsb in points]
    theirs_time = time.monotonic() - start
    difference = np.abs(np.array(ours) / np.array(other) - 1)
    return {"count": count, "ours_s": ours_time, "pygmid_s": theirs_time,
            "median_difference": float(np.median(difference)), "largest_difference": float(np.max(difference))}


def main():
    parser = argparse.ArgumentParser(description="Wall time of the gm/ID sweep and of lookups")
    parser.add_argument("--out", default=str(ROOT / "build" / "bench"), help="folder for the tables and the result")
    parser.add_argument("--workers", type=int, nargs="+", default=sorted({1, 2, os.cpu_count()}), help="worker counts of the full sweep")
    parser.add_argument("--parts", nargs="+", choices=("full", "growth", "lookups"), default=("full", "growth", "lookups"),
                        help="parts to run (default: all)")
    args = parser.parse_args()
    out = Path(args.out)
    report = out / ("gmid_benchmark.json" if len(set(args.parts)) == 3 else f"gmid_benchmark-{'-'.join(args.parts)}.json")
    result = {"commit": commit(), "date": time.strftime("%Y-%m-%d %H:%M"), "cores": os.cpu_count(),
              "dc_points_per_deck": len(tables.grid(*tables.VGS)) * len(tables.grid(*tables.VDS)) * len(tables.grid(*tables.VSB)),
              "noise_points_per_deck": len(tables.noise_vgs()) * len(tables.NOISE_VDS) * len(tables.NOISE_VSB)}

    # FULL SWEEP
    result["full"] = {}
    for workers in args.workers if "full" in args.parts else ():
        wall, timings = sweep(out / f"full-{workers}", workers)
        result["full"][workers] = {"wall_s": wall, "decks": len(timings), "deck_s_sum": sum(timings.values()),
                                   "deck_s_least": min(timings.values()), "deck_s_greatest": max(timings.values())}
        print(f"full sweep, {workers} workers: {wall:.1f} s for {len(timings)} decks", flush=True)

    # GROWTH WITH LENGTHS
    result["growth"] = {}
    for count in GROWTH if "growth" in args.parts else ():
        wall, _ = sweep(out / f"growth-{count}", 1, devices=("nfet_01v8",), lengths=tables.LENGTHS[:count],
                        corners=("tt",), temperatures=(27.0,))
        result["growth"][count] = wall
        print(f"nfet_01v8 tt 27 C, {count} lengths, 1 worker: {wall:.1f} s", flush=True)

    # LOOKUPS
    if "lookups" not in args.parts:
        report.write_text(json.dumps(result, indent=1) + "\n")
        return
    tables.build(out=out / "short", workers=os.cpu_count(), progress=False, **{
        "lengths": tables.SHORT["lengths"], "corners": tables.SHORT["corners"], "temperatures": tables.SHORT["temperatures"]})
    result["lookups"] = lookups(tables.load("nfet_01v8", "tt", 27.0, out / "short"))
    print(f"{LOOKUPS} lookups of gm/ID: ours {result['lookups']['ours_s']:.2f} s, pygmid {result['lookups']['pygmid_s']:.2f} s")

    report.write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
