import hashlib
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import benchrun, bias, cardview, files, model, refine, size, spec, tables
from . import sizes as sizing
from .errors import InputError, Stopped, read_text, read_toml, shown

ROOT = bias.ROOT
CANDIDATES = refine.FOLDER / "candidates.toml"
FOLDER = ROOT / "build" / "claim" / "ota1"
CLAIMED = ROOT / "design" / "ota1" / "claimed.toml"
CONFIG = "signoff/ota1.toml"
CROSSINGS = "signoff/ota1_crossings.toml"
GENERATOR = "spuds claim ota1"

# CLAIM RULE
SIGMAS = 3  # a binding row holds at its mean this many standard deviations toward the limit
LEAST_SAMPLES = 30
NEAR = 0.02  # candidates within this fraction of the least claimed current are ranked by their halved pair
SAMPLED = ("ss_cold", "ff_hot", "ss_hot_lv", "ss_hot_lv_low", "fs_hot_lv")
CARD = ("ss_cold",)  # sampled in the model-card resistor view as well
DCM = (-0.05, 0.05)
EXTRACTED = size.PREDICTED  # nominal extracted figures, the prediction for sign-off
STARTUP_VDD = (1.71, 1.8)
STARTUP_CORNERS = size.PREDICTED
HALVED = "ss_cold"

# CONFIRMATION
CONFIRM = 100
WORST_POINTS = ("ss_cold", "ss_hot_lv")
CONFIRM_DCM = -0.05
NEAR_UGF = 0.10  # of the limit
NEAR_GAIN_DB = 6.0
NEAR_SETTLING = 0.5  # of the limit

ROUNDS = 3
# The scratch copy of the project that each candidate is built in
PROJECT = ("Makefile", "pyproject.toml", "benches", "cells", "design", "layout", "signoff", "spuds")
ROWS = refine.FIGURE  # row to figure
RUN_NAME = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)_dcm_(?P<dcm>-?\d+(?:\.\d+)?)(?:_sample_(?P<sample>\d+))?$")
STARTUP_NAME = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)_vdd_(?P<vdd>\d+(?:\.\d+)?)$")


class ClaimError(Exception):
    """A candidate that cannot be judged: a failed build or run, or a missing sample. It fails the candidate."""


# STATISTICS

@dataclass
class Statistic:
    row: str
    corner: str
    view: str
    dcm: float
    count: int
    mean: float  # the geometric mean for settling
    sigma: float  # of the natural log for settling
    point: float  # the figure the claim judges
    worst: float
    limit: float
    nominal: float = math.nan

    @property
    def margin(self):
        """How far the judged point lies inside the limit, in the limit's scale as the search stage uses it."""
        return -refine.shortfall(self.row, self.point, self.limit)

    @property
    def holds(self):
        return self.margin >= 0

    def where(self):
        return f"{self.corner} {self.view} dcm {self.dcm * 1e3:+.0f} mV"


def statistic(row, values, limit, corner="", view="kit", dcm=0.0, nominal=math.nan):
    """The claim's figures of one row over the samples of one corner, view and dcm. Gain, ugf and phase margin are
    judged at the mean less SIGMAS standard deviations, the settling error at the mean plus SIGMAS standard deviations
    of its log, and the supply current at its greatest sample."""
    where = f"{row} at {corner} {view} dcm {dcm * 1e3:+.0f} mV"
    if row not in ROWS:
        raise ClaimError(f"{where}: not a binding row")
    if len(values) < 2:
        raise ClaimError(f"{where}: {len(values)} samples give no standard deviation")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ClaimError(f"{where}: sample value {shown(value)} is not a finite number")
        if row in ("settling", "supply_current") and value <= 0:
            raise ClaimError(f"{where}: sample value {value:g} is not above 0")
    if row == "settling":
        logs = [math.log(value) for value in values]
        mean, sigma = statistics.fmean(logs), statistics.stdev(logs)
        return Statistic(row, corner, view, dcm, len(values), math.exp(mean), sigma, math.exp(mean + SIGMAS * sigma),
                         max(values), limit, nominal)
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    if row == "supply_current":
        point = worst = max(values)
    elif size.ROWS[row] == "min":
        point, worst = mean - SIGMAS * sigma, min(values)
    else:
        point, worst = mean + SIGMAS * sigma, max(values)
    return Statistic(row, corner, view, dcm, len(values), mean, sigma, point, worst, limit, nominal)


def limiting(found):
    """The statistic that misses by most, or else the one nearest its limit; ties go to the earlier one."""
    if not found:
        raise ClaimError("no statistic was computed")
    return min(found, key=lambda item: item.margin)


def described(item):
    unit = {"dc_gain": "dB", "ugf": "MHz", "phase_margin": "deg", "settling": "%", "supply_current": "uA"}[item.row]
    kind = "greatest sample" if item.row == "supply_current" else f"{SIGMAS}-sigma point"
    bound = "at least" if size.ROWS[item.row] == "min" else "at most"
    return (f"{item.row} at {item.where()}: {kind} {item.point:.4g} {unit} against {bound} {item.limit:g} {unit}, "
            f"margin {item.margin:+.3g}")


# RUNS

@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    dcm: float
    sample: int  # 0 for nominal devices
    view: str
    figures: dict


def parse_name(name, where):
    found = RUN_NAME.match(name)
    if not found:
        raise ClaimError(f"{where}: the run name {name!r} is not CORNER_dcm_VALUE[_sample_N]")
    return found.group("corner"), float(found.group("dcm")), int(found.group("sample") or 0)


def sim_runs(folder):
    """Every run of a `signoff sim --out FOLDER` with its figures. A run that stopped or printed none fails."""
    found = []
    try:
        saved = cardview.runs(folder)
        for bench, name, path in saved:
            corner, dcm, sample = parse_name(name, path)
            found.append(Run(bench, corner, dcm, sample, "kit", cardview.kit_figures(path)))
    except (InputError, bias.RunError) as error:
        raise ClaimError(str(error)) from None
    return found


def finished_cards(folder, out):
    """The card-view figures of an earlier claim that ran every rerun of these very kit runs to its end, or None."""
    found = {}
    for bench, name, run in cardview.runs(folder):
        rerun = Path(out) / bench / name
        log = rerun / "run.log"
        if not log.is_file() or not (rerun / "run.sp").is_file() or not (rerun / "cells.spice").is_file():
            return None
        deck = cardview.card_deck(read_text(run / "run.sp"), where=run / "run.sp")
        if (rerun / "run.sp").read_text() != deck or (rerun / "cells.spice").read_bytes() != (run / "cells.spice").read_bytes():
            return None
        text = log.read_text()
        if cardview.IGNORED not in text or any(cardview.FAILED.search(line) for line in text.splitlines()):
            return None
        values = cardview.figures(text, log)
        if not values:
            return None
        found[(bench, name)] = values
    return found


def card_runs(folder, out, workers, ngspice=("ngspice",)):
    """The runs of a kit-view signoff sim, rerun in the model-card resistor view. Reruns that an earlier claim ran to
    their end are read back."""
    try:
        figures = finished_cards(folder, out)
        if figures is None:
            figures = {}
            for bench, name, figure, _, card in cardview.compare(folder, out, workers, ngspice):
                figures.setdefault((bench, name), {})[figure] = card
    except (InputError, bias.RunError) as error:
        raise ClaimError(str(error)) from None
    return [Run(bench, *parse_name(name, Path(out) / bench / name), "card", values) for (bench, name), values in figures.items()]


def sampled(runs, limits, corners, dcms, samples, view):
    """The statistics of every binding row at each corner and dcm. Every sample of every bench must be there."""
    found = []
    for corner in corners:
        for dcm in dcms:
            nominal = {}
            for run in runs:
                if run.view == view and run.corner == corner and math.isclose(run.dcm, dcm) and run.sample == 0:
                    nominal.update(run.figures)
            for bench, figures in benchrun.FIGURES.items():
                chosen = {run.sample: run for run in runs if run.view == view and run.bench == bench and run.corner == corner
                          and math.isclose(run.dcm, dcm) and run.sample > 0}
                missing = [number for number in range(1, samples + 1) if number not in chosen]
                if missing:
                    raise ClaimError(f"{bench} at {corner} {view} dcm {dcm * 1e3:+.0f} mV: sample {missing[0]} of {samples} "
                                     f"is missing ({len(missing)} missing)")
                for figure in figures:
                    if figure not in nominal:
                        raise ClaimError(f"{bench} at {corner} {view} dcm {dcm * 1e3:+.0f} mV: no nominal run printed {figure}")
                    values = []
                    for number in range(1, samples + 1):
                        if figure not in chosen[number].figures:
                            raise ClaimError(f"{bench} at {corner} {view} dcm {dcm * 1e3:+.0f} mV, sample {number}: "
                                             f"printed no {figure}")
                        values.append(chosen[number].figures[figure])
                    row = refine.ROW[figure]
                    found.append(statistic(row, values, limits[row], corner, view, dcm, nominal[figure]))
    return found


def nominal_misses(runs, limits, where):
    """Every figure of nominal runs against its limit, as (where, row, value, limit)."""
    misses = []
    for run in runs:
        for figure in benchrun.FIGURES[run.bench]:
            if figure not in run.figures:
                raise ClaimError(f"{where}: {run.bench} at {run.corner} dcm {run.dcm * 1e3:+.0f} mV printed no {figure}")
            row = refine.ROW[figure]
            if refine.shortfall(row, run.figures[figure], limits[row]) > 0:
                misses.append((f"{run.corner} {run.view} dcm {run.dcm * 1e3:+.0f} mV", row, run.figures[figure], limits[row]))
    return misses


# COMMANDS

def make_project(sizes_text, folder, python=sys.executable, source=ROOT, make=("make",), integrators_text=None):
    """A scratch copy of the project with these sizes, and these integrator specifications when given, its netlist
    and layout built."""
    folder = Path(folder)
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for name in PROJECT:
            if (Path(source) / name).is_dir():
                shutil.copytree(Path(source) / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
            else:
                shutil.copy2(Path(source) / name, folder / name)
        (folder / "design" / "ota1" / "sizes.toml").write_text(sizes_text)
        if integrators_text is not None:
            (folder / "design" / "integrators.toml").write_text(integrators_text)
    except OSError as error:
        raise ClaimError(f"{folder}: the project cannot be copied ({error.strerror}: {error.filename})") from None
    # The copied netlist is removed, so that make builds it from these sizes whatever the files' times.
    for generated in ("cells/ota1.spice", "benches/ota1_values.spice"):
        (folder / generated).unlink(missing_ok=True)
    try:
        done = subprocess.run([*make, "netlist", "layout", f"PYTHON={python}"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ClaimError(f"make ({make[0]}) is not installed") from None
    (folder / "build").mkdir(exist_ok=True)
    (folder / "build" / "make.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ClaimError(f"{folder}: make netlist layout failed with exit status {done.returncode}, see {folder / 'build' / 'make.out'}")
    return folder


CLOSING = "Not a sign-off."


def run_key(project, arguments):
    """What a finished run must share with a new one to be read back: its arguments, less the core count, and every
    source file of the project copy (sizes, schematic, benches, signoff files, layout scripts) with its sizes' Tcl."""
    digest = hashlib.sha256()
    sources = [path for name in PROJECT for path in sorted((Path(project) / name).rglob("*"))
               if path.is_file() and "__pycache__" not in path.parts]
    for path in [*sources, Path(project) / "build" / "layout" / "ota1_sizes.tcl"]:
        name = path.relative_to(project).as_posix()
        digest.update(name.encode() + b"\0" + (path.read_bytes() if path.is_file() else b"(missing)") + b"\0")
    kept = [value for index, value in enumerate(arguments) if value != "-j" and (index == 0 or arguments[index - 1] != "-j")]
    return f"{' '.join(kept)}\nproject {digest.hexdigest()}\n"


def signoff_sim(project, config, benches, out, workers, corners=(), samples=None, at=(), signoff=("signoff",)):
    """signoff sim in the command's design mode, on the extracted layout. The run must reach its closing line."""
    arguments = [*signoff, "sim", config, *benches, "-j", str(workers), "--out", str(out)]
    if corners:
        arguments += ["--corner", ",".join(corners)]
    if samples is not None:
        arguments += ["--samples", str(samples)]
    for name, values in at:
        arguments += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    log = Path(f"{out}.out")
    key = run_key(project, arguments)
    # A run that an earlier claim finished on the same project with the same arguments is read back, so that a
    # stopped claim goes on.
    if log.is_file() and Path(out).is_dir():
        lines = log.read_text().split("\n", 3)
        if "\n".join(lines[:2]) + "\n" == key and len(lines) > 3 and lines[2] in ("exit status 0", "exit status 1") \
                and any(line.startswith(CLOSING) for line in lines[3].splitlines()):
            return out
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run(arguments, cwd=project, capture_output=True, text=True)
    except FileNotFoundError:
        raise ClaimError(f"signoff ({signoff[0]}) is not installed") from None
    # stderr is kept apart, so that only signoff's own closing line on stdout counts as finished.
    log.write_text(f"{key}exit status {done.returncode}\n{done.stdout}")
    Path(f"{out}.err").write_text(done.stderr)
    closed = any(line.startswith(CLOSING) for line in done.stdout.splitlines())
    if done.returncode not in (0, 1) or not closed:
        problem = f"exit status {done.returncode}" if closed else f"exit status {done.returncode} before its closing line"
        raise ClaimError(f"{out}: signoff sim stopped with {problem}, see {log}")
    return out


# ONE CANDIDATE

@dataclass
class Assessment:
    trial: int
    search_current: float  # uA, worst nominal corner of the search stage
    holds: bool = False
    current: float = math.nan  # uA, the greatest sampled supply current
    stage: str = ""
    reason: str = ""  # the row, corner and margin that stopped it, or the failed run
    statistics: list = field(default_factory=list)
    misses: list = field(default_factory=list)  # nominal crossings and start-up
    startup: dict = field(default_factory=dict)  # (corner, vdd) to uA
    saturation: object = None  # model.Headroom of the least margin
    halved: list = field(default_factory=list)  # statistics of the halved pair's ugf at ss_cold
    halved_nominal: dict = field(default_factory=dict)  # dcm to MHz
    extracted: list = field(default_factory=list)  # nominal runs at EXTRACTED, both views
    sizes: str = ""
    folder: str = ""

    @property
    def halved_reading(self):
        """The halved pair's sampled mean ugf, the lower of both dcm values."""
        return min(item.mean for item in self.halved) if self.halved else math.inf


@dataclass
class Settings:
    samples: int = LEAST_SAMPLES
    workers: int = 1
    tables: Path = tables.FOLDER
    signoff: tuple = ("signoff",)
    ngspice: tuple = ("ngspice",)
    python: str = sys.executable
    source: Path = ROOT
    make: tuple = ("make",)
    limits: dict = None
    saturation: bool = True
    integrators: Path = size.INTEGRATORS
    lookups: object = None  # the gm/ID tables, read once before the first build
    place: dict = field(default_factory=dict)  # round, trial and stage of the run, for a stop


def assess(candidate, folder, settings, log=print):
    """Runs one candidate through every stage of the claim and stops at the first stage it misses."""
    folder = Path(folder)
    outcome = Assessment(candidate.trial, candidate.current, sizes=candidate.text, folder=str(folder))
    limits, samples, workers = settings.limits, settings.samples, settings.workers

    def stage(name):
        outcome.stage = settings.place["stage"] = name
        log(f"{time.strftime('%H:%M:%S')} trial {candidate.trial}: {name}")

    def judged(found):
        outcome.statistics += found
        misses = [item for item in found if not item.holds]
        if misses:
            outcome.reason = described(limiting(misses))
            return False
        return True

    try:
        stage("build")
        integrators_text = read_text(settings.integrators)
        project = make_project(candidate.text, folder / "project", settings.python, settings.source, settings.make,
                               integrators_text)

        # The table check is cheap and runs first, so a candidate out of saturation costs no sampled run.
        if settings.saturation:
            stage("saturation at every headroom corner")
            outcome.saturation = saturation(project / "design" / "ota1" / "sizes.toml", folder / "passives", settings)
            if outcome.saturation.margin < model.SATURATION_MARGIN:
                item = outcome.saturation
                outcome.reason = (f"saturation of {item.device} at {item.corner.name}: {item.margin * 1e3:.0f} mV against "
                                  f"at least {model.SATURATION_MARGIN * 1e3:.0f} mV")
                return outcome

        stage(f"{SAMPLED[0]} kit, {samples} samples")
        runs = sim_runs(signoff_sim(project, CONFIG, ("ac", "settle"), folder / "sampled-cold", workers, CARD, samples,
                                    [("dcm", DCM)], settings.signoff))
        if not judged(sampled(runs, limits, CARD, DCM, samples, "kit")):
            return outcome

        stage(f"{SAMPLED[0]} card, {samples} samples")
        cards = card_runs(folder / "sampled-cold", folder / "sampled-cold-card", workers, settings.ngspice)
        if not judged(sampled(cards, limits, CARD, DCM, samples, "card")):
            return outcome

        rest = tuple(corner for corner in SAMPLED if corner not in CARD)
        stage(f"{', '.join(rest)} kit, {samples} samples")
        runs = sim_runs(signoff_sim(project, CONFIG, ("ac", "settle"), folder / "sampled-hot", workers, rest, samples,
                                    [("dcm", DCM)], settings.signoff))
        if not judged(sampled(runs, limits, rest, DCM, samples, "kit")):
            return outcome
        outcome.current = max(item.point for item in outcome.statistics if item.row == "supply_current")

        stage("every crossing, nominal, kit and card")
        crossing = folder / "crossings"
        kit = sim_runs(signoff_sim(project, CROSSINGS, ("ac", "settle"), crossing, workers, (), 0,
                                   [("dcm", (DCM[0], 0.0, DCM[-1]))], settings.signoff))
        card = card_runs(crossing, folder / "crossings-card", workers, settings.ngspice)
        outcome.extracted = [run for run in kit + card if run.corner in EXTRACTED]
        outcome.misses = nominal_misses(kit + card, limits, crossing)
        if outcome.misses:
            where, row, value, limit = outcome.misses[0]
            outcome.reason = f"{row} at {where}: {value:.4g} against {limit:g} on nominal devices ({len(outcome.misses)} misses)"
            return outcome

        stage(f"start-up at {', '.join(f'{vdd:g} V' for vdd in STARTUP_VDD)}")
        outcome.startup = startup(signoff_sim(project, CONFIG, ("startup",), folder / "startup", workers, STARTUP_CORNERS,
                                              None, [("vdd", STARTUP_VDD)], settings.signoff), limits)
        low = min(outcome.startup, key=outcome.startup.get)
        if outcome.startup[low] < limits["startup_current"]:
            outcome.reason = (f"startup_current at {low[0]} {low[1]:g} V: {outcome.startup[low]:.4g} uA against at least "
                              f"{limits['startup_current']:g} uA")
            return outcome

        stage(f"halved pair at {HALVED}, {samples} samples")
        halved_project = make_project(refine.halved_text(candidate.text), folder / "halved-project", settings.python,
                                      settings.source, settings.make, integrators_text)
        runs = sim_runs(signoff_sim(halved_project, CONFIG, ("ac",), folder / "halved", workers, (HALVED,), samples,
                                    [("dcm", DCM)], settings.signoff))
        outcome.halved, outcome.halved_nominal = halved(runs, limits, samples)
        outcome.holds, outcome.stage = True, "claimable"
    except (ClaimError, model.SizeError, InputError, bias.RunError) as error:
        outcome.reason = f"failed run: {error}"
    return outcome


def startup(out, limits):
    """The start-up current of every corner and supply, each run to its end."""
    found = {}
    try:
        for bench, name, path in cardview.runs(out):
            named = STARTUP_NAME.match(name)
            if bench != "startup" or not named:
                raise ClaimError(f"{path}: the run name {name!r} is not CORNER_vdd_VALUE")
            values = cardview.kit_figures(path)
            if "supply_current_ua" not in values:
                raise ClaimError(f"{path}: printed no supply_current_ua")
            found[(named.group("corner"), float(named.group("vdd")))] = values["supply_current_ua"]
    except (InputError, bias.RunError) as error:
        raise ClaimError(str(error)) from None
    wanted = [(corner, vdd) for corner in STARTUP_CORNERS for vdd in STARTUP_VDD]
    missing = [key for key in wanted if not any(key[0] == corner and math.isclose(key[1], vdd) for corner, vdd in found)]
    if missing:
        raise ClaimError(f"{out}: no start-up run at {missing[0][0]} {missing[0][1]:g} V")
    return found


def halved(runs, limits, samples):
    """The halved pair's ugf over the samples at each dcm, and its nominal ugf."""
    found, nominal = [], {}
    for dcm in DCM:
        values = {run.sample: run.figures.get("ugf_mhz") for run in runs if run.corner == HALVED and math.isclose(run.dcm, dcm)}
        if values.get(0) is None:
            raise ClaimError(f"halved pair at {HALVED} dcm {dcm * 1e3:+.0f} mV: no nominal ugf")
        nominal[dcm] = values[0]
        missing = [number for number in range(1, samples + 1) if values.get(number) is None]
        if missing:
            raise ClaimError(f"halved pair at {HALVED} dcm {dcm * 1e3:+.0f} mV: sample {missing[0]} has no ugf")
        found.append(statistic("ugf", [values[number] for number in range(1, samples + 1)], limits["ugf"], HALVED, "kit",
                               dcm, values[0]))
    return found, nominal


def saturation(sizes_path, folder, settings):
    """The least saturation margin of the candidate at every headroom corner, its own core solved from the tables."""
    sizes = sizing.load(sizes_path)
    return refine.Saturation(settings.tables, sizes, folder, settings.workers, ngspice=settings.ngspice,
                             integrators=settings.integrators, lookups=settings.lookups)(sizes)


# CANDIDATES FILE

@dataclass
class Candidate:
    trial: int
    current: float
    text: str  # the sizes file
    halved: dict


CANDIDATE_KEYS = {"trial", "current_ua", "folder", "sizes", "halved_ugf_mhz", "halved_folder", "saturation_mv", "run"}
RUN_KEYS = {"bench", "condition", "view", "dcm", "figures"}
TOP_KEYS = {"start", "trials", "feasible", "headroom_refused", "bounds_refused", "runs", "candidate"}


def read_start(path):
    """The sizes that the search of a candidates file started from, which a later round starts from again."""
    value = read_toml(path).get("start")
    if not isinstance(value, str) or not value:
        raise InputError(path, "start", f"must be the path of the sizes the search started from, not {shown(value)}")
    start = Path(path).parent / value
    try:
        refine.read_start(start)
    except InputError as error:
        raise InputError(path, "start", str(error)) from None
    return start


def read_candidates(path):
    """The candidates of the search stage in order of current, each sizes file read and checked."""
    data = read_toml(path)
    first = read_text(path).splitlines()[0] if read_text(path) else ""
    if not first.startswith(f"# Written by {refine.GENERATOR}"):
        raise InputError(path, "(first line)", f"is {first[:60]!r}, not the line that spuds refine writes")
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise InputError(path, unknown[0], "is not a key of a candidates file")
    entries = data.get("candidate")
    if not isinstance(entries, list) or not entries:
        raise InputError(path, "candidate", "holds no candidate, so there is nothing to claim")
    found = []
    for index, entry in enumerate(entries):
        where = f"candidate[{index}]"
        if not isinstance(entry, dict):
            raise InputError(path, where, f"must be a table, not {shown(entry)}")
        unknown = sorted(set(entry) - CANDIDATE_KEYS)
        if unknown:
            raise InputError(path, f"{where}.{unknown[0]}", "is not a key of a candidate")
        trial, current, sizes_path = entry.get("trial"), entry.get("current_ua"), entry.get("sizes")
        if isinstance(trial, bool) or not isinstance(trial, int) or trial < 0:
            raise InputError(path, f"{where}.trial", f"must be a whole number from 0, not {shown(trial)}")
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
            raise InputError(path, f"{where}.current_ua", f"must be a current above 0 uA, not {shown(current)}")
        if not isinstance(sizes_path, str):
            raise InputError(path, f"{where}.sizes", f"must be the path of a sizes file, not {shown(sizes_path)}")
        # A relative path is taken from the candidates file's folder.
        sizes_path = Path(path).parent / sizes_path
        try:
            sizing.load(sizes_path)
            text = read_text(sizes_path)
        except InputError as error:
            raise InputError(path, f"{where}.sizes", str(error)) from None
        halved_values = entry.get("halved_ugf_mhz", {})
        if not isinstance(halved_values, dict):
            raise InputError(path, f"{where}.halved_ugf_mhz", f"must be a table, not {shown(halved_values)}")
        for dcm, value in halved_values.items():
            try:
                float(dcm)
            except ValueError:
                raise InputError(path, f"{where}.halved_ugf_mhz", f"key {dcm!r} is not a dcm in volts") from None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise InputError(path, f"{where}.halved_ugf_mhz.{dcm}", f"must be a ugf above 0 MHz, not {shown(value)}")
        for key in ("folder", "halved_folder"):
            if key in entry and not isinstance(entry[key], str):
                raise InputError(path, f"{where}.{key}", f"must be the path of a folder, not {shown(entry[key])}")
        value = entry.get("saturation_mv", 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(path, f"{where}.saturation_mv", f"must be a margin in mV, not {shown(value)}")
        runs = entry.get("run", [])
        if not isinstance(runs, list) or not all(isinstance(run, dict) and set(run) <= RUN_KEYS for run in runs):
            raise InputError(path, f"{where}.run", f"must be tables with the keys {', '.join(sorted(RUN_KEYS))}, not {shown(runs)}")
        found.append(Candidate(trial, float(current), text, halved_values))
    trials = [candidate.trial for candidate in found]
    repeated = [trial for index, trial in enumerate(trials) if trial in trials[:index]]
    if repeated:
        raise InputError(path, "candidate.trial", f"{repeated[0]} is given twice")
    return sorted(found, key=lambda candidate: (candidate.current, candidate.trial))


# THE CLAIM

def choose(assessments, near=NEAR):
    """The claimed assessment: the least sampled current among those that hold every stage, and among those within
    near of it the lowest halved pair, the lower current on a tie. None when no candidate holds."""
    holding = [item for item in assessments if item.holds]
    if not holding:
        return None
    least = min(item.current for item in holding)
    close = [item for item in holding if item.current <= least * (1 + near)]
    return min(close, key=lambda item: (item.halved_reading, item.current, item.trial))


def worst_point(assessment):
    """The corner of WORST_POINTS whose statistics at CONFIRM_DCM lie nearest a limit."""
    def nearest(corner):
        found = [item for item in assessment.statistics if item.corner == corner and item.view == "kit"
                 and math.isclose(item.dcm, CONFIRM_DCM)]
        if not found:
            raise ClaimError(f"trial {assessment.trial}: no statistic at {corner} dcm {CONFIRM_DCM * 1e3:+.0f} mV")
        return limiting(found).margin
    return min(WORST_POINTS, key=lambda corner: (nearest(corner), WORST_POINTS.index(corner)))


@dataclass
class Confirmation:
    corner: str
    samples: int
    misses: list  # (sample, row, value)
    near: dict  # count of samples near each limit
    worst: dict  # row to worst sample value


def confirmation(runs, limits, corner, samples):
    """Every sample of the confirmation run against every row, with the samples near the limits counted."""
    chosen = {}
    for run in runs:
        if run.corner == corner and math.isclose(run.dcm, CONFIRM_DCM) and run.sample > 0:
            chosen.setdefault(run.sample, {}).update(run.figures)
    missing = [number for number in range(1, samples + 1) if number not in chosen]
    if missing:
        raise ClaimError(f"confirmation at {corner}: sample {missing[0]} of {samples} is missing")
    misses, worst = [], {}
    near = {"ugf": 0, "dc_gain": 0, "settling": 0}
    for number in range(1, samples + 1):
        for row, figure in ROWS.items():
            if figure not in chosen[number]:
                raise ClaimError(f"confirmation at {corner}, sample {number}: printed no {figure}")
            value = chosen[number][figure]
            if refine.shortfall(row, value, limits[row]) > 0:
                misses.append((number, row, value))
            pick = min if size.ROWS[row] == "min" else max
            worst[row] = pick(worst.get(row, value), value)
        values = chosen[number]
        near["ugf"] += values["ugf_mhz"] < limits["ugf"] * (1 + NEAR_UGF)
        near["dc_gain"] += values["dc_gain_db"] < limits["dc_gain"] + NEAR_GAIN_DB
        near["settling"] += values["settling_error_pct"] > limits["settling"] * NEAR_SETTLING
    return Confirmation(corner, samples, misses, near, worst)


# LIMITS

def read_limits(limits_path=size.LIMITS, config=ROOT / CONFIG):
    """The binding rows' limits and the start-up row's, which the project's own configuration gives."""
    limits = size.read_limits(limits_path)
    rows = [row for row in read_toml(config).get("spec", []) if isinstance(row, dict) and row.get("name") == "startup_current"]
    value = rows[0].get("min") if len(rows) == 1 else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(config, "spec startup_current: min", f"must be given once as a number, not {shown(value)}")
    return {**limits, "startup_current": float(value)}


# FEEDBACK

OFFSETS = refine.OFFSETS


def margins(assessments):
    """The spread that each row showed from its nominal run to its judged point, the worst over every sampled corner,
    view and dcm of every candidate, as the search stage's nominal margin."""
    found = {row: 0.0 if row in OFFSETS else 1.0 for row in ROWS}
    for item in (item for assessment in assessments for item in assessment.statistics):
        if not math.isfinite(item.nominal) or item.nominal <= 0:
            continue
        if item.row in OFFSETS:
            amount = item.nominal - item.point
        elif item.point <= 0:
            raise ClaimError(f"{described(item)}: a point at or below 0 gives no factor to feed back")
        elif item.row == "ugf":
            amount = item.nominal / item.point
        else:
            amount = item.point / item.nominal
        found[item.row] = max(found[item.row], amount)
    return found


def render_margins(found, round_, source):
    lines = [f"# Written by {GENERATOR} from the samples of round {round_ - 1} ({source}). Do not edit.",
             f"round = {round_}", "", "[margin]"]
    units = {"dc_gain": "dB below nominal", "phase_margin": "deg below nominal", "ugf": "nominal over the point",
             "settling": "point over nominal", "supply_current": "greatest sample over nominal"}
    lines += [f"{row} = {found[row]:.6g}  # {units[row]}" for row in ROWS]
    return "\n".join(lines) + "\n"


# REPORTS

def _number(value):
    return f"{value:.6g}" if math.isfinite(value) else '"nan"'


def _dcm(value):
    return f'"{value:g}"'


def sizes_tables(text):
    """A sizes file as the [sizes] tables of claimed.toml, its comments kept."""
    lines, opened = [], False
    for line in text.splitlines():
        if line.startswith("# Written by"):
            continue
        found = re.match(r"^\[([A-Za-z0-9_.]+)\](.*)$", line)
        if found:
            lines.append(f"[sizes.{found.group(1)}]{found.group(2)}")
            opened = True
        elif not opened and line.strip() and not line.startswith("#"):
            if not lines or lines[-1] != "[sizes]":
                lines.append("[sizes]")
            lines.append(line)
        else:
            lines.append(line)
    return lines


def sizes_text(claimed_text, head):
    """The sizes file held in claimed.toml, with a first line of its own."""
    lines, inside = [head], False
    for line in claimed_text.splitlines():
        if line == "[sizes]":
            inside = True
            continue
        found = re.match(r"^\[sizes\.([A-Za-z0-9_.]+)\](.*)$", line)
        if found:
            inside = True
            lines.append(f"[{found.group(1)}]{found.group(2)}")
        elif re.match(r"^\[", line):
            inside = False
        elif inside:
            lines.append(line)
    return "\n".join(lines).rstrip("\n") + "\n"


def render_claimed(chosen, round_, samples, origin, bare, confirmed):
    figures = lambda values: ", ".join(f"{name} = {_number(value)}" for name, value in sorted(values.items()))
    lines = [f"# Written by {GENERATOR} from {origin}, round {round_}, {samples} samples a corner. Do not edit.",
             'block = "ota1"', f"trial = {chosen.trial}", f"round = {round_}", f"samples = {samples}", f"sigmas = {SIGMAS}",
             f"current_ua = {_number(chosen.current)}  # the greatest sampled supply current, extracted",
             f"search_current_ua = {_number(chosen.search_current)}  # worst nominal corner of the search stage", ""]
    item = chosen.saturation
    if item is not None:
        lines += ["[saturation]", f'device = "{item.device}"', f'corner = "{item.corner.name}"', f"dcm = {_number(item.dcm)}",
                  f"margin_mv = {_number(item.margin * 1e3)}", ""]
    lines += ["[halved]", f'corner = "{HALVED}"',
              "nominal_ugf_mhz = {" + ", ".join(f"{_dcm(dcm)} = {_number(value)}" for dcm, value in chosen.halved_nominal.items()) + "}"]
    for stat in chosen.halved:
        lines += ["[[halved.sampled]]", f"dcm = {_number(stat.dcm)}", f"mean_mhz = {_number(stat.mean)}",
                  f"sigma_mhz = {_number(stat.sigma)}", f"point_mhz = {_number(stat.point)}", f"least_mhz = {_number(stat.worst)}"]
    lines += ["", "[confirmation]", f'corner = "{confirmed.corner}"', f"dcm = {_number(CONFIRM_DCM)}",
              f"samples = {confirmed.samples}", f"misses = {len(confirmed.misses)}",
              f"near_ugf = {confirmed.near['ugf']}  # within {NEAR_UGF:.0%} of the limit",
              f"near_gain = {confirmed.near['dc_gain']}  # within {NEAR_GAIN_DB:g} dB of the limit",
              f"beyond_half_settling = {confirmed.near['settling']}",
              "worst = {" + ", ".join(f"{ROWS[row]} = {_number(value)}" for row, value in confirmed.worst.items()) + "}", ""]
    for record in bare:
        lines += ["[[schematic]]", f'corner = "{record.condition}"', f"dcm = {_number(record.dcm)}", f'bench = "{record.bench}"',
                  f"figures = {{{figures(record.figures)}}}"]
    lines.append("")
    for run in sorted(chosen.extracted, key=lambda run: (EXTRACTED.index(run.corner), run.view, run.dcm, run.bench)):
        lines += ["[[extracted]]", f'corner = "{run.corner}"', f'view = "{run.view}"', f"dcm = {_number(run.dcm)}",
                  f'bench = "{run.bench}"', f"figures = {{{figures({name: run.figures[name] for name in benchrun.FIGURES[run.bench]})}}}"]
    lines.append("")
    for (corner, vdd), value in sorted(chosen.startup.items()):
        lines += ["[[startup]]", f'corner = "{corner}"', f"vdd = {_number(vdd)}", f"supply_current_ua = {_number(value)}"]
    lines.append("")
    for stat in chosen.statistics:
        lines += ["[[statistic]]", f'row = "{stat.row}"', f'corner = "{stat.corner}"', f'view = "{stat.view}"',
                  f"dcm = {_number(stat.dcm)}", f"count = {stat.count}", f"nominal = {_number(stat.nominal)}",
                  f"mean = {_number(stat.mean)}", f"sigma = {_number(stat.sigma)}", f"point = {_number(stat.point)}",
                  f"worst = {_number(stat.worst)}", f"limit = {_number(stat.limit)}"]
    lines += ["", *sizes_tables(chosen.sizes)]
    return "\n".join(lines).rstrip("\n") + "\n"


def render_record(rounds, chosen):
    """The claim table of every round: each candidate, the stage it reached, what stopped it and its current."""
    header = ["round", "trial", "search current (uA)", "sampled current (uA)", "reached", "limiting row, corner and margin"]
    rows = []
    for round_, assessments in rounds:
        if not assessments:
            rows.append([str(round_), "-", "-", "-", "search", "no trial of the search held with the margins of the round before"])
        for item in assessments:
            reached = "claimed" if item is chosen else ("holds" if item.holds else item.stage)
            rows.append([str(round_), str(item.trial), f"{item.search_current:.3f}",
                         f"{item.current:.3f}" if math.isfinite(item.current) else "-", reached,
                         item.reason or (described(limiting(item.statistics)) if item.statistics else "-")])
    return f".. Written by {GENERATOR}. Do not edit.\n\n" + "\n".join(bias._table(header, rows))


# COMMAND

def described_origin(candidates_path):
    """The candidates file with the command line, seed and trial count that its first line names."""
    first = read_text(candidates_path).splitlines()[0]
    return f"{candidates_path} ({first[len('# Written by '):].split('. Do not edit')[0]})"


@dataclass
class Result:
    chosen: Assessment
    rounds: list  # (round, assessments)
    claimed: Path
    record: Path
    confirmation: Confirmation = None


def check_request(samples, workers, confirm, rounds, trials, seed, where="(command line)"):
    for name, value, least in (("--samples", samples, LEAST_SAMPLES), ("--workers", workers, 1), ("--confirm", confirm, 1),
                               ("--rounds", rounds, 1), ("--trials", trials, 1), ("--seed", seed, 0)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise InputError(where, name, f"must be a whole number from {least}, not {shown(value)}")
    if rounds > ROUNDS:
        raise InputError(where, "--rounds", f"must be at most {ROUNDS}, not {rounds}")
    if seed > refine.SEED_MOST:
        raise InputError(where, "--seed", f"must be a whole number from 0 to {refine.SEED_MOST}, not {seed}")


def read_tables(table_folder, candidates, path="(candidates)"):
    """Every gm/ID table that the saturation stage reads, at the candidates' finger widths, which they all share."""
    folder = Path(table_folder)
    if not folder.is_dir():
        raise InputError(folder, "--tables", "is a file, not a folder of gm/ID tables" if folder.exists() else "does not exist")
    fingers = [tomllib.loads(candidate.text)["finger"] for candidate in candidates]
    for candidate, finger in zip(candidates, fingers):
        if finger != fingers[0]:
            raise InputError(path, f"trial {candidate.trial}: finger", f"{finger} differs from the {fingers[0]} of trial "
                                                                       f"{candidates[0].trial}, and a table holds one width")
    lookups = model.Lookups(folder, fingers[0])
    model.load_tables(lookups)
    return lookups


def claim(candidates_path=CANDIDATES, out=FOLDER, claimed=CLAIMED, samples=LEAST_SAMPLES, workers=1, confirm=CONFIRM,
          rounds=ROUNDS, trials=40, seed=1, table_folder=tables.FOLDER, signoff=("signoff",), ngspice=("ngspice",),
          log=print, saturation_check=True, search=None, make=("make",), integrators=size.INTEGRATORS):
    """The claim stage: the candidates built, extracted and sampled in order of current, the claimed one confirmed and
    written to claimed.toml. When none holds, the spread is fed back to the search stage for another round."""
    check_request(samples, workers, confirm, rounds, trials, seed)
    out, claimed = Path(out), Path(claimed)
    files.check_built(out, "--out", ROOT)
    files.check_folder(out, "--out")
    files.check(claimed, "--claimed")
    files.check(out / "record.rst", "--out")
    if claimed.resolve() == out.resolve() or out.resolve() in claimed.resolve().parents:
        raise InputError(claimed, "--claimed", f"lies inside --out {out}, where the claim writes its runs and records")
    files.check_apart([(out, "--out", "folder"), (claimed, "--claimed", "file")],
                      [(candidates_path, "--candidates"), (size.LIMITS, "limits"), (ROOT / CONFIG, "configuration"),
                       (table_folder, "--tables"), (integrators, "--integrators")])
    limits = read_limits()
    spec.load(integrators)
    candidates = read_candidates(candidates_path)
    start = read_start(candidates_path) if rounds > 1 else None
    origin = described_origin(candidates_path)
    lookups = read_tables(table_folder, candidates, candidates_path) if saturation_check else None
    settings = Settings(samples, workers, Path(table_folder), tuple(signoff), tuple(ngspice), make=tuple(make),
                        limits=limits, saturation=saturation_check, integrators=Path(integrators), lookups=lookups)
    search = search or refine.refine

    with files.Lock(out / "claim.lock", "--out", f"spuds claim ota1 into {out}") as lock:
        lock.hold()
        try:
            return rounds_of(candidates, candidates_path, origin, start, out, claimed, confirm, rounds, trials, seed,
                             table_folder, settings, search, log)
        except Stopped as error:
            raise Stopped(f"claim ota1: stopped in the search of round {settings.place.get('round')} ({error}); the same "
                          f"claim command goes on from {out}") from None
        except KeyboardInterrupt:
            place = settings.place
            where = (f"in round {place['round']}" + (f", trial {place['trial']}" if "trial" in place else "")
                     + (f", at the stage {place['stage']}" if "stage" in place else "")) if place else "before the first build"
            raise Stopped(f"claim ota1: stopped by Ctrl-C {where}; the same command goes on from {out}, reading back the "
                          "signoff runs that finished") from None


def rounds_of(candidates, candidates_path, origin, start, out, claimed, confirm, rounds, trials, seed, table_folder, settings,
              search, log):
    workers, samples, limits, place = settings.workers, settings.samples, settings.limits, settings.place
    record, chosen = [], None
    for round_ in range(1, rounds + 1):
        folder = out / f"round-{round_}"
        assessments, holding = [], []
        for candidate in candidates:
            if holding and candidate.current > min(item.search_current for item in holding) * (1 + NEAR):
                log(f"trial {candidate.trial}: not assessed, its search current lies more than {NEAR:.0%} above a "
                    "candidate that holds")
                continue
            place.clear()
            place.update({"round": round_, "trial": candidate.trial})
            assessment = assess(candidate, folder / f"trial-{candidate.trial:04d}", settings, log)
            assessments.append(assessment)
            log(f"trial {candidate.trial}: " + (f"holds, {assessment.current:.3f} uA" if assessment.holds else
                                                f"stopped at {assessment.stage}: {assessment.reason}"))
            if assessment.holds:
                holding.append(assessment)
        record.append((round_, assessments))
        chosen = choose(assessments)
        # Each round's table is kept at once, so that a later search that stops leaves it behind.
        files.write_all([(folder / "record.rst", render_record(record[-1:], chosen), "--out")])
        if chosen is not None or round_ == rounds:
            break
        found = margins(assessments)
        margins_path = folder / "margins.toml"
        files.write_all([(margins_path, render_margins(found, round_ + 1, candidates_path), "--out")])
        log(f"round {round_}: no candidate holds; searching again from {start} with the margins of {margins_path}")
        place.clear()
        place.update({"round": round_ + 1, "stage": "search"})
        result = search(trials, seed, workers, out=out / f"round-{round_ + 1}" / "search", margins=margins_path,
                        table_folder=table_folder, start=start, integrators=settings.integrators)
        candidates_path = result.candidates
        if not read_toml(candidates_path).get("candidate"):
            log(f"round {round_ + 1}: the search found no trial that holds with these margins, so there is nothing to claim")
            record.append((round_ + 1, []))
            break
        candidates = read_candidates(candidates_path)
        origin = described_origin(candidates_path)

    record_path = out / "record.rst"
    if chosen is None:
        files.write_all([(record_path, render_record(record, None), "--out")])
        return Result(None, record, None, record_path)

    # CLAIMED: THE BARE SCHEMATIC AND THE CONFIRMATION
    place.update({"stage": "bare schematic of the claimed trial"})
    folder = out / "claimed"
    sizes_path = Path(chosen.folder) / "project" / "design" / "ota1" / "sizes.toml"
    bare = benchrun.run(sizes_path, size.conditions_by_name(), model.DCM, folder / "schematic", workers, settings.integrators,
                        ngspice=settings.ngspice, command=GENERATOR)
    failed = [record for record in bare if record.error]
    if failed:
        raise ClaimError(f"bare schematic, {failed[0].bench} at {failed[0].condition}: {failed[0].error}")
    corner = worst_point(chosen)
    log(f"trial {chosen.trial}: confirming with {confirm} samples at {corner} dcm {CONFIRM_DCM * 1e3:+.0f} mV")
    place.update({"stage": f"confirmation at {corner}"})
    runs = sim_runs(signoff_sim(Path(chosen.folder) / "project", CONFIG, ("ac", "settle"), folder / "confirm", workers,
                                (corner,), confirm, [("dcm", (CONFIRM_DCM,))], settings.signoff))
    confirmed = confirmation(runs, limits, corner, confirm)
    text = render_claimed(chosen, record[-1][0], samples, origin, bare, confirmed)
    files.write_all([(claimed, text, "--claimed"), (record_path, render_record(record, chosen), "--out")],
                    inputs=[candidates_path])
    return Result(chosen, record, claimed, record_path, confirmed)
