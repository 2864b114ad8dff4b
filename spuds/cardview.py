import csv
import io
import math
import os
import re
import shutil
from pathlib import Path

from . import bias, files
from .errors import InputError, read_text

ROOT = Path(__file__).resolve().parent.parent

# ngspice keeps the first definition of a subcircuit and says so for the later one. This line in a
# rerun's log shows that the card came ahead of the kit's models and took effect.
IGNORED = "redefinition of .subckt sky130_fd_pr__res_xhigh_po, ignored"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
FAILED = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted", re.IGNORECASE)


# A rerun that stopped, printed an error or left the card out
RunError = bias.RunError


def figures(text, where=""):
    """The "name = number" lines of an ngspice log, the last value of each name, every one finite."""
    values = bias.printed(text, FIGURE, where=f" in {where}" if where else "")
    for name, value in values.items():
        if not math.isfinite(value):
            raise RunError(f"{where or 'the log'}: {name} = {value:g} is not a finite figure")
    return values


def runs(folder):
    """Every saved run of a `signoff sim --out FOLDER`, as (bench, run, path) in name order."""
    folder = Path(folder)
    spec = folder / "spec"
    if not folder.is_dir():
        raise InputError(folder, "(folder)", "is not a folder, so this is not the output of signoff sim")
    if not spec.is_dir():
        raise InputError(folder, "spec", f"is {'not a folder' if spec.exists() else 'missing'}, so this is not the output of signoff sim")
    found = []
    for deck in sorted(spec.glob("*/*/run.sp")):
        run = deck.parent
        for name in ("cells.spice", "run.log"):
            if not (run / name).is_file():
                raise InputError(run, name, "is not a file" if (run / name).exists() else "is missing")
        found.append((run.parent.name, run.name, run))
    if not found:
        raise InputError(spec, "run.sp", "no saved run")
    return found


def card_deck(text, card=bias.CARD_MODEL, where="run.sp"):
    """The same deck with the card view included ahead of the kit's models."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise InputError(where, "title", "the deck does not start with a title line")
    if any(Path(card).name in line for line in lines):
        raise InputError(where, Path(card).name, "is already in the deck")
    if not any(line.lower().startswith(".include") and "combined" in line for line in lines):
        raise InputError(where, ".include", "the deck includes none of the kit's models")
    return "\n".join([lines[0], f'.include "{Path(card).resolve()}"', *lines[1:]]) + "\n"


def kit_figures(run):
    """The figures of a saved kit run, which must have run to its end and printed at least one."""
    log = read_text(run / "run.log")
    if IGNORED in log:
        raise InputError(run / "run.log", "(file)", "already ran in the card view")
    stopped = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if stopped:
        raise InputError(run / "run.log", "(file)", f"the kit run stopped ({stopped[0]}), so there is nothing to compare")
    values = figures(log, run / "run.log")
    if not values:
        raise InputError(run / "run.log", "(file)", "the kit run printed no figure, so there is nothing to compare")
    return values


def rerun(run, folder, ngspice=("ngspice",), card=bias.CARD_MODEL, deck=None):
    """Runs a saved deck in the card view in its own folder and returns its figures."""
    run, folder = Path(run), Path(folder)
    if not Path(card).is_file():
        raise InputError(card, "(file)", "does not exist")
    if deck is None:
        deck = card_deck(read_text(run / "run.sp"), card, run / "run.sp")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copyfile(run / "cells.spice", folder / "cells.spice")
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = bias.call([*ngspice, "-b", "run.sp"], folder, environment)
    except FileNotFoundError:
        raise RunError(f"ngspice ({ngspice[0]}) is not installed") from None
    output = done.stdout + done.stderr
    log = folder / "run.log"
    log.write_text(output)

    failed = [line.strip() for line in output.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failed:
        raise RunError(f"{folder}: ngspice stopped ({failed[0] if failed else f'exit status {done.returncode}'}), see {log}")
    if IGNORED not in output:
        raise RunError(f"{folder}: ngspice did not report the kit's res_xhigh_po as redefined, so the card did not act, see {log}")
    values = figures(done.stdout, log)
    if not values:
        raise RunError(f"{folder}: ngspice printed no figure, see {log}")
    return values


def compare(folder, out, workers=1, ngspice=("ngspice",), card=bias.CARD_MODEL):
    """Reruns every saved run of a kit-view `signoff sim` in the card view. Rows of (bench, run, figure, kit, card)."""
    saved = runs(folder)
    files.check_folder(out, "--out")
    files.check_apart([(out, "--out", "folder")], [(folder, "the saved runs"), (card, "card model")])
    if not Path(card).is_file():
        raise InputError(card, "(file)", "does not exist")

    # Every saved run is read before the first folder is made.
    kit, decks = {}, {}
    for bench, name, run in saved:
        kit[(bench, name)] = kit_figures(run)
        decks[(bench, name)] = card_deck(read_text(run / "run.sp"), card, run / "run.sp")
        read_text(run / "cells.spice")
    jobs = [(rerun, (run, Path(out) / bench / name, ngspice, card, decks[(bench, name)])) for bench, name, run in saved]
    card_values = bias.parallel(jobs, workers)

    rows = []
    for (bench, name, _), values in zip(saved, card_values):
        for figure in sorted(kit[(bench, name)]):
            if figure not in values:
                raise RunError(f"{Path(out) / bench / name}: the card view printed no {figure}")
            rows.append((bench, name, figure, kit[(bench, name)][figure], values[figure]))
    return rows


def write(rows, path):
    if not rows:
        raise RunError(f"{path}: no figure was compared, so nothing is written")
    text = io.StringIO(newline="")
    table = csv.writer(text)
    table.writerow(["bench", "run", "figure", "kit", "card"])
    for row in rows:
        table.writerow([*row[:3], f"{row[3]:.6g}", f"{row[4]:.6g}"])
    files.write_all([(path, text.getvalue(), "--out")])
