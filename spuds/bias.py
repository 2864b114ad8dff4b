import concurrent.futures
import math
import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from . import files
from . import netlist as schematic
from . import sizes as sizing
from .errors import InputError, known_keys, read_text, read_toml

ROOT = Path(__file__).resolve().parent.parent
CARD_MODEL = ROOT / "benches" / "res_xhigh_po_card.spice"
BENCH_VALUES = ROOT / "benches" / "ota1_values.spice"
LIBRARY = "libs.tech/combined/sky130.lib.spice"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "params")
SUPPLIES = (1.5, 2.0)  # V
TEMPERATURES = (-55.0, 150.0)  # C
PASSIVES = ("nom", "high", "low")
VIEWS = ("kit", "card")
FETS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
QUANTITIES = ("id", "gm", "gds", "vds", "vdsat", "vgs", "vth")

# res_xhigh_po body on the model card
CARD_TC1 = (-1.47e-3, -5e-7)  # tc1 = a + b * sheet resistance
CARD_TC2 = 2.7e-6
CARD_TNOM = 25.0

SERVO_GAIN = 1e4
PROBE_LENGTH = 10.0  # um, res_xhigh_po_0p35
PROBE_CURRENT = 1e-6
RAIL_SLACK = 0.1  # V beyond either rail that marks a false operating point

# Devices behind the headroom checks, the worse side counts
HEADROOM = {"tail": ("xtail",), "pair": ("xinp", "xinn"), "pcas": ("xpcn", "xpcp"), "ncas": ("xncn", "xncp")}
REFERENCE = "xrefp1"

# The start-up branch is off or in triode once the reference runs.
UNSATURATED_ROLES = ("start_pull", "start_sense", "start_kick")


def bench_level(name, path=BENCH_VALUES, bounds=None):
    """A plain numeric .param of the bench values, so that the operating point sits where the benches put it."""
    text = read_text(path, name)
    found = re.findall(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise InputError(path, name, f"must be set exactly once, found {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise InputError(path, name, f"must be a plain number, not {found[0]!r}") from None
    if not math.isfinite(value):
        raise InputError(path, name, f"must be a finite number, not {found[0]!r}")
    if bounds and not bounds[0] <= value <= bounds[1]:
        raise InputError(path, name, f"must lie between {bounds[0]:g} V and {bounds[1]:g} V, not {found[0]!r}")
    return value


def vcm():
    return bench_level("vcm", bounds=sizing.OUTPUT_WINDOW)


class RunError(Exception):
    """An ngspice run that stopped, or whose output lacks a value."""


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    passives: str
    temperature: float
    supply: float


# The specification's corners, then the crossings of its ranges
CORNER_FILES = tuple(ROOT / "signoff" / name for name in ("ota1.limits.toml", "ota1.toml", "ota1_crossings.toml"))


def read_conditions(paths=CORNER_FILES):
    """Every [[corner]] of the given signoff files, in file order."""
    found = []
    for path in paths:
        table = read_toml(path)
        corners = table.get("corner", [])
        if not isinstance(corners, list) or not corners:
            raise InputError(path, "corner", f"holds no [[corner]] table, found {corners!r}")
        for index, corner in enumerate(corners):
            if not isinstance(corner, dict):
                raise InputError(path, f"corner {index + 1}", f"must be a [[corner]] table, not {corner!r}")
            name = corner.get("name")
            where = f"corner {name or index + 1}"
            if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
                raise InputError(path, where, f"name must be a lower-case word, not {name!r}")
            known_keys(path, corner, CORNER_KEYS, f"{where}: ")
            for key in ("process", "vdd", "temp"):
                if key not in corner:
                    raise InputError(path, where, f"{key} is missing")
            if corner["process"] not in PROCESSES:
                raise InputError(path, where, f"process must be one of {', '.join(PROCESSES)}, not {corner['process']!r}")
            if not isinstance(corner.get("params", {}), dict):
                raise InputError(path, where, f"params must be a table, not {corner['params']!r}")
            for key in ("vdd", "temp"):
                value = corner[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise InputError(path, where, f"{key} must be a number, not {value!r}")
            passives = corner.get("res", "nom")
            if passives not in PASSIVES or corner.get("cap", "nom") != passives:
                raise InputError(path, where, f"res and cap must be both high, both low or both absent, "
                                              f"not {corner.get('res')!r} and {corner.get('cap')!r}")
            if not SUPPLIES[0] <= corner["vdd"] <= SUPPLIES[1]:
                raise InputError(path, where, f"vdd must lie between {SUPPLIES[0]:g} V and {SUPPLIES[1]:g} V, not {corner['vdd']!r}")
            if not TEMPERATURES[0] <= corner["temp"] <= TEMPERATURES[1]:
                raise InputError(path, where, f"temp must lie between {TEMPERATURES[0]:g} C and {TEMPERATURES[1]:g} C, "
                                              f"not {corner['temp']!r}")
            if any(condition.name == name for condition in found):
                raise InputError(path, where, "is named twice")
            found.append(Condition(name, corner["process"], passives, float(corner["temp"]), float(corner["vdd"])))
    return tuple(found)


@dataclass(frozen=True)
class Transistor:
    instance: str
    cell: str
    role: str
    nodes: tuple  # drain, gate, source, bulk


# MODEL LINES

def model_lines(process, passives="nom", kit="sky130A", pdk_root=None):
    """The kit's process section with whole paths, its resistors and capacitors moved to a passive corner."""
    if process not in PROCESSES:
        raise InputError(f"corner {process}", "process", f"must be one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise InputError(f"corner {process}", "passives", f"must be one of {', '.join(PASSIVES)}, not {passives!r}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("$PDK_ROOT", "(environment)", "is not set")
    library = Path(root) / kit / LIBRARY
    if not library.is_file():
        raise InputError(library, "(file)", f"does not exist, so kit {kit} is not installed")

    section, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:2] == [".endl", process]:
            break
        if inside:
            section.append(line)
    else:
        raise InputError(library, f".lib {process}", "has no such section")

    # The kit pairs its passive corners with typical transistors only, so we swap them in ourselves.
    swaps = []
    if passives != "nom":
        swaps = [("parameters_res_nom", f"parameters_res_{passives}"),
                 ("parameters_cap_nom", f"parameters_cap_{passives}"),
                 ("res_typical__cap_typical", f"res_{passives}__cap_{passives}")]
    out = []
    for line in section:
        words = line.split()
        if words and words[0].lower() in (".include", ".lib"):
            target = words[1].strip("\"'")
            for old, new in swaps:
                target = target.replace(old, new)
            path = (library.parent / target).resolve()
            if not path.is_file():
                raise InputError(library, f".lib {process}", f"includes {path}, which does not exist")
            line = " ".join([words[0], f'"{path}"', *words[2:]])
        out.append(line)
    for old, new in swaps:
        if not any(new in line for line in out):
            raise InputError(library, f".lib {process}", f"has no {old} include to move to {passives}")
    return out


# NETLIST

def transistors(path, name="ota1"):
    """Every transistor of the block, in netlist order."""
    path = Path(path)
    text = read_text(path)

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    heads = [line.split() for line in lines if line.lower().startswith(".subckt ")]
    heads = [words for words in heads if len(words) > 1 and words[1] == name]
    if not heads:
        raise InputError(path, f".subckt {name}", "is missing")
    if len(heads) > 1:
        raise InputError(path, f".subckt {name}", f"is defined {len(heads)} times")
    head = heads[0]
    ports = [word for word in head[2:] if "=" not in word]
    if ports != schematic.PORTS:
        raise InputError(path, f".subckt {name}", f"ports must be {' '.join(schematic.PORTS)}, not {' '.join(ports)}")
    if not any(line.split()[:2] == [".ends", name] for line in lines if line.strip()):
        raise InputError(path, f".ends {name}", "is missing")

    roles = {entry[0]: entry[1] for entry in schematic.TRANSISTORS}
    cells = [schematic.PREFIX + fet for fet in FETS]
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        instance = words[0].lower()
        if instance in roles and (len(words) < 6 or words[5] not in cells):
            raise InputError(path, instance, f"must be one of {', '.join(cells)}, not {' '.join(words[5:6]) or 'nothing'}")
        if len(words) > 5 and words[5] in cells:
            if any(device.instance == instance for device in found):
                raise InputError(path, instance, "is given twice")
            for word in words[6:]:
                key, _, value = word.partition("=")
                if key.lower() in ("w", "l", "nf"):
                    try:
                        number = float(value)
                    except ValueError:
                        number = math.nan
                    if not math.isfinite(number) or number <= 0:
                        raise InputError(path, f"{instance} {key}", f"must be a number above 0, not {value!r}")
            found.append(Transistor(instance, words[5], roles.get(instance, "switch"), tuple(node.lower() for node in words[1:5])))
    names = {device.instance for device in found}
    for instance in [REFERENCE, *sum(HEADROOM.values(), ())]:
        if instance not in names:
            raise InputError(path, instance, "is missing")
    return found


# DECKS

def probe_lines(length=PROBE_LENGTH):
    return [f"iprobe 0 probe {PROBE_CURRENT:g}",
            f"xprobe probe 0 0 {schematic.PREFIX}res_xhigh_po_0p35 l={length:g}",
            "vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}"]


def view_lines(view, condition, kit, pdk_root):
    if view not in VIEWS:
        raise InputError(f"view {view}", "view", f"must be one of {', '.join(VIEWS)}")
    lines = []
    if view == "card":
        if not CARD_MODEL.is_file():
            raise InputError(CARD_MODEL, "(file)", "does not exist")
        lines.append(f'.include "{CARD_MODEL}"')
    return lines + model_lines(condition.process, condition.passives, kit, pdk_root)


def deck(netlist_path, devices, condition, view, kit="sky130A", pdk_root=None, seed=None):
    """An operating-point deck of OTA1 and the list of values it prints, started from seed node voltages if given."""
    supply = f"{condition.supply:g}"
    lines = [f"* OTA1 operating point, {condition.name}, {view} view, {supply} V",
             *view_lines(view, condition, kit, pdk_root),
             f'.include "{Path(netlist_path).resolve()}"',
             f".temp {condition.temperature:g}",
             "* Newton from zero lands the kit's behavioural res_xhigh_po chains near 1e14 V at tt,",
             "* so the operating point starts from gmin stepping.",
             ".option noopiter",
             *[f".nodeset v({name})={value:.6g}" for name, value in sorted((seed or {}).items())],
             "",
             "* SUPPLY, LEVELS AND PHASE 2",
             f"vdd vdd 0 {supply}",
             "vss vss 0 0",
             f"vvcm vcm 0 {vcm():g}",
             "einp inp 0 vicm 0 1",
             "einn inn 0 vicm 0 1",
             "vphi1 phi1 0 0",
             f"vphi1b phi1b 0 {supply}",
             f"vphi2 phi2 0 {supply}",
             "vphi2b phi2b 0 0",
             "",
             "* OUTPUT COMMON-MODE SERVO",
             "* It holds the outputs where the switched-capacitor CMFB rests, their mean less cmc at vcm less vbcm.",
             "* Bounded by the rails, because an unbounded servo let the search rest with cmc near 1 kV at -40 C.",
             f"bcmc cmc 0 v = {supply}/2*(1+tanh({2 * SERVO_GAIN / condition.supply:.6g}"
             "*((v(outp)+v(outn))/2-v(cmc)-v(vcm)+v(xota.vbcm))))",
             "",
             "xota " + " ".join(schematic.PORTS) + " ota1",
             "",
             "* RESISTOR PROBE",
             *probe_lines(),
             "",
             ".control",
             "op"]

    names = ["i_supply", "vprobe", "vsheet"]
    lines += ["let i_supply = -i(vdd)", "let vprobe = v(probe)", "let vsheet = v(sheet)"]
    nodes = ["vicm", "outp", "outn", "cmc"]
    internal = sorted({node for device in devices for node in device.nodes} - set(schematic.PORTS))
    for node in nodes + internal:
        vector = f"v({node})" if node in nodes else f"v(xota.{node})"
        lines.append(f"let v_{node} = {vector}")
        names.append(f"v_{node}")
    for device in devices:
        model = f"@m.xota.{device.instance}.m{device.cell}"
        for quantity in QUANTITIES:
            lines.append(f"let {device.instance}_{quantity} = {model}[{quantity}]")
            names.append(f"{device.instance}_{quantity}")
        # Off devices carry next to no current, so the ratio is guarded against a zero.
        lines.append(f"let {device.instance}_gmid = {device.instance}_gm/(abs({device.instance}_id)+1e-30)")
        names.append(f"{device.instance}_gmid")
    lines += ["print all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# RUNS

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VALUE = re.compile(r"^(\S+) = (\S+)\s*$")


def printed(text, pattern=VALUE, blame="", where=""):
    """The values that ngspice printed as "name = number", the last of each name."""
    values = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{blame}{match.group(1)} is not a number ({match.group(2)}){where}") from None
    return values


def run(text, names, folder, ngspice=("ngspice",), source=None):
    """Runs one deck in its own folder and returns the printed values by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    log = folder / "ngspice.log"
    blame = f"{source}: " if source else ""
    try:
        done = call([*ngspice, "-b", "deck.sp"], folder)
    except FileNotFoundError:
        raise RunError(f"{blame}ngspice ({ngspice[0]}) is not installed") from None
    output = done.stdout + done.stderr
    log.write_text(output)

    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {done.returncode}"
        raise RunError(f"{blame}ngspice stopped in {folder} ({first}), see {log}")

    values = printed(done.stdout, VALUE, blame, f" in {log}")
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{blame}ngspice printed no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''} in {log}")
    if not all(math.isfinite(values[name]) for name in names):
        raise RunError(f"{blame}ngspice printed a value that is not finite in {log}")
    return values


def seeds(values):
    """The block's own nets of a solved operating point, as node voltages to start another search from."""
    return {name: value for name, value in values.items() if name.startswith("xota.") and name.count(".") == 1}


def check_rails(values, supply, folder, slack=RAIL_SLACK):
    """Every node of the block must sit between the rails, else the solver found a false operating point."""
    nodes = {name: value for name, value in values.items()
             if "#" not in name and (name.startswith("xota.") or name in schematic.PORTS)}
    if not nodes:
        raise RunError(f"{folder}: ngspice printed no node voltages of the block")
    outside = {name: value for name, value in nodes.items() if not -slack <= value <= supply + slack}
    if outside:
        name = max(outside, key=lambda name: abs(outside[name]))
        raise RunError(f"{folder}: {len(outside)} nodes lie outside the rails, {name} at {outside[name]:.4g} V, "
                       "so the operating point is false")


_RUNNING = set()  # programs started by call() that have not ended
_RUNNING_LOCK = threading.Lock()


def call(arguments, folder, environment=None):
    """A program run to its end in a folder, its output captured. It is killed when the run is stopped, because
    ngspice in batch mode ignores the Ctrl-C that reaches it with the rest of its process group."""
    with subprocess.Popen(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          env=environment) as process:
        with _RUNNING_LOCK:
            _RUNNING.add(process)
        try:
            stdout, stderr = process.communicate()
        except BaseException:
            process.kill()
            raise
        finally:
            with _RUNNING_LOCK:
                _RUNNING.discard(process)
    return subprocess.CompletedProcess(arguments, process.returncode, stdout, stderr)


def stop_running():
    with _RUNNING_LOCK:
        for process in _RUNNING:
            process.kill()


def parallel(jobs, workers):
    """Runs (function, arguments) jobs over threads, results in job order."""
    workers = max(1, min(workers or 1, os.cpu_count() or 1, len(jobs) or 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException as error:
            # The jobs not yet started are dropped, so a failed run is reported without waiting for the rest.
            for future in futures:
                future.cancel()
            if isinstance(error, KeyboardInterrupt):
                stop_running()
            raise


# RESISTOR CHECK

def card_factor(sheet, temperature):
    """R(T)/R(tnom) of the res_xhigh_po body on the model card."""
    delta = temperature - CARD_TNOM
    tc1 = CARD_TC1[0] + CARD_TC1[1] * sheet
    return 1 + tc1 * delta + CARD_TC2 * delta * delta


def resistor(view, temperatures, folder, length=PROBE_LENGTH, process="tt", passives="nom", kit="sky130A", pdk_root=None,
             ngspice=("ngspice",)):
    """Resistance of one res_xhigh_po_0p35 at each temperature, in ohm."""
    condition = Condition("probe", process, passives, temperatures[0], 1.8)
    lines = [f"* res_xhigh_po probe, {view} view", *view_lines(view, condition, kit, pdk_root), *probe_lines(length),
             ".control"]
    names = []
    for index, temperature in enumerate(temperatures):
        lines += [f"option temp={temperature:g}", "op", f"let r{index} = v(probe)/{PROBE_CURRENT:g}", f"print r{index}"]
        names.append(f"r{index}")
    lines += ["quit", ".endc", ".end"]
    values = run("\n".join(lines) + "\n", names, folder, ngspice)
    return [values[name] for name in names]


def check_card(kit_values, card_values, condition, folder):
    """The card view's probe must move from the kit's by the card's coefficient, else the override did not act."""
    expected = card_factor(card_values["vsheet"], condition.temperature)
    ratio = card_values["vprobe"] / kit_values["vprobe"]
    # The heads keep their own coefficient in both views and make up about 0.3 % of the probe.
    if abs(ratio - expected) > 0.01 * abs(expected - 1) + 2e-4:
        raise RunError(f"{folder}: the card model did not take effect, probe ratio {ratio:.5f} "
                       f"against {expected:.5f} from the card at {condition.temperature:g} C")


# OPERATING POINT

@dataclass
class Point:
    condition: Condition
    view: str
    values: dict
    devices: list

    def device(self, instance, quantity):
        return self.values[f"{instance}_{quantity}"]

    def margin(self, instance):
        return abs(self.device(instance, "vds")) - abs(self.device(instance, "vdsat"))

    def headroom(self, check):
        return min(self.margin(instance) for instance in HEADROOM[check])

    @property
    def reference(self):
        return abs(self.device(REFERENCE, "id"))

    @property
    def tail(self):
        return abs(self.device("xtail", "id"))

    @property
    def supply(self):
        return self.values["i_supply"]

    @property
    def vicm(self):
        return self.values["v_vicm"]

    @property
    def output_cm(self):
        return (self.values["v_outp"] + self.values["v_outn"]) / 2

    def saturated(self):
        return [device for device in self.devices if device.role != "switch" and device.role not in UNSATURATED_ROLES]

    def least(self):
        """The device that must saturate with the smallest margin."""
        return least({device.instance: self.margin(device.instance) for device in self.saturated()})


def least(margins):
    """Name of the smallest margin. Raises on an empty set, which is never a pass."""
    if not margins:
        raise ValueError("no margins to compare")
    return min(margins, key=lambda name: margins[name])


def operating_points(netlist_path, folder="build/bias", conditions=None, views=VIEWS, workers=None,
                     kit="sky130A", pdk_root=None, ngspice=("ngspice",)):
    if "card" in views and "kit" not in views:
        raise ValueError("the card view is checked against the kit view, so both must run")
    devices = transistors(netlist_path)
    conditions = read_conditions() if conditions is None else tuple(conditions)
    if not conditions:
        raise ValueError("no condition to solve")

    # The card view has plain resistor bodies and solves first. Its block nets then seed the kit view, whose
    # res_xhigh_po bodies turn negative far beyond the rails, where an unseeded search can come to rest.
    solved = {}
    keys = []
    for stage in [view for view in ("card", "kit") if view in views]:
        jobs, staged = [], []
        for condition in conditions:
            seed = seeds(solved[(condition.name, "card")]) if stage == "kit" and "card" in views else None
            text, names = deck(netlist_path, devices, condition, stage, kit, pdk_root, seed)
            run_folder = Path(folder) / f"{condition.name}-{stage}"
            jobs.append((run, (text, names, run_folder, ngspice, Path(netlist_path))))
            staged.append((condition, stage, run_folder))
        for (condition, view, run_folder), values in zip(staged, parallel(jobs, workers or os.cpu_count())):
            check_rails(values, condition.supply, f"{netlist_path}: {run_folder}")
            solved[(condition.name, view)] = values
        keys += staged
    keys.sort(key=lambda key: (conditions.index(key[0]), views.index(key[1])))
    points = [Point(condition, view, solved[(condition.name, view)], devices) for condition, view, _ in keys]

    by_key = {(point.condition.name, point.view): point for point in points}
    for condition, view, run_folder in keys:
        if view == "card":
            check_card(by_key[(condition.name, "kit")].values, by_key[(condition.name, "card")].values, condition,
                       f"{netlist_path}: {run_folder}")
    return points


# REPORT

def _table(header, rows):
    cells = [header, *rows]
    widths = [max(len(str(row[column])) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return text + [rule, ""]


def _label(condition):
    return f"{condition.name} ({condition.process}, {condition.temperature:g} C, res/cap {condition.passives}, {condition.supply:g} V)"


def _device_rows(views, order):
    marked = {view: views[view].least() for view in order}
    rows = []
    for device in views[order[0]].devices:
        if device.role == "switch":
            continue
        row = [device.instance, device.role]
        row += [f"{abs(views[view].device(device.instance, 'id')) * 1e6:.3f}" for view in order]
        row += [f"{views[view].device(device.instance, 'gmid'):.1f}" for view in order]
        for view in order:
            gds = views[view].device(device.instance, "gds")
            row.append(f"{views[view].device(device.instance, 'gm') / gds:.0f}" if gds > 0 else "-")
        for view in order:
            cell = f"{views[view].margin(device.instance) * 1e3:.0f}"
            row.append(f"**{cell}**" if device.instance == marked[view] else cell)
        rows.append(row)
    return rows


def report(points, command="spuds bias ota1", netlist_path="cells/ota1.spice"):
    lowest = min(points, key=lambda point: point.supply)
    highest = max(points, key=lambda point: point.supply)
    tightest = min(points, key=lambda point: point.margin(point.least()))
    lines = [f".. Written by {command} from {Path(netlist_path).as_posix()}", "",
             "OTA1 operating point", "====================", "",
             "We hold OTA1 at its DC operating point with both inputs at vicm (a unity-gain VCVS from vicm), "
             f"the CMFB switches in phase 2 and cmc driven by a servo of gain {SERVO_GAIN:g}, bounded by the rails, that holds the outputs "
             f"where the switched-capacitor CMFB rests: their mean less cmc equals vcm less vbcm (vcm = {vcm():g} V), the charge "
             "balance of Cr and Cc. The charge that the CMFB switches inject is not counted.", "",
             "The reference resistor is res_xhigh_po in series with res_generic_nd, and the level shifts are "
             "res_xhigh_po segments. ngspice drops the temperature coefficient of the res_xhigh_po body, so every "
             "figure is given in two views:", "",
             "- kit: the kit as ngspice simulates it.",
             "- card: the res_xhigh_po body replaced by a plain resistor with the model card's tc1 and tc2 about 25 C.", "",
             f"Every deck also carries a lone res_xhigh_po_0p35 ({PROBE_LENGTH:g} um) as a probe. A card run fails "
             "unless its probe reads the kit's value times the card's R(T)/R(25 C) within 1 % of the change, "
             "so the override is seen to act in each deck. The operating point starts from gmin stepping, the kit view from the card view's node voltages, and a run "
             f"with any node of the block more than {RAIL_SLACK * 1e3:.0f} mV beyond a rail fails.", "",
             f"The supply current runs from {lowest.supply * 1e6:.2f} uA ({lowest.condition.name}, {lowest.view}) "
             f"to {highest.supply * 1e6:.2f} uA ({highest.condition.name}, {highest.view}). The least saturation margin "
             f"is {tightest.margin(tightest.least()) * 1e3:.0f} mV ({tightest.least()}, {tightest.condition.name}, "
             f"{tightest.view}).", "",
             "The conditions are the specification's corners, then the crossings of its ranges: those that CI runs "
             "(signoff/ota1.toml) and those of the crossing study (signoff/ota1_crossings.toml).", "",
             "Currents", "--------", "",
             "The outputs column gives their common mode, where the switched-capacitor CMFB rests.", ""]

    rows = [[point.condition.name, f"{point.condition.supply:g}", point.view, f"{point.reference * 1e6:.3f}",
             f"{point.tail * 1e6:.3f}", f"{point.supply * 1e6:.3f}", f"{point.vicm:.3f}",
             f"{point.output_cm:.3f}", f"{point.values['vprobe'] / PROBE_CURRENT / 1e3:.2f}"] for point in points]
    lines += _table(["condition", "vdd (V)", "view", "ref (uA)", "tail (uA)", "supply (uA)", "vicm (V)", "outputs (V)",
                     "probe (kOhm)"], rows)

    lines += ["Headroom", "--------", "",
              "Margins are \\|vds\\| - \\|vdsat\\| in mV, for a pair the worse side. The least column names the "
              "device with the smallest margin among those that must saturate, which is every device except the "
              "start-up branch and the CMFB switches.", ""]
    rows = [[point.condition.name, f"{point.condition.supply:g}", point.view,
             *[f"{point.headroom(check) * 1e3:.0f}" for check in HEADROOM],
             f"{point.least()} ({point.margin(point.least()) * 1e3:.0f})"] for point in points]
    lines += _table(["condition", "vdd (V)", "view", "tail", "pair", "pcas", "ncas", "least"], rows)

    lines += ["Devices", "-------", "",
              "Each table gives id in uA, gm/id in 1/V, gm/gds and the saturation margin in mV in both views, "
              "with the least margin of each view in bold. The CMFB switches carry no DC current and are left out. "
              "The deck logs hold every quantity of every transistor.", ""]
    conditions = []
    for point in points:
        if point.condition not in conditions:
            conditions.append(point.condition)
    for condition in conditions:
        views = {point.view: point for point in points if point.condition == condition}
        order = [view for view in VIEWS if view in views]
        header = ["device", "role"]
        for quantity in ("id", "gm/id", "gm/gds", "margin"):
            header += [f"{quantity} {view}" for view in order]
        lines += [_label(condition), "~" * len(_label(condition)), ""]
        lines += _table(header, _device_rows(views, order))
    return "\n".join(lines).rstrip() + "\n"


def write(netlist_path, out_path, folder="build/bias", workers=None, command="spuds bias ota1", kit="sky130A",
          conditions=None, ngspice=("ngspice",)):
    # Every input and the output are checked before the first of the runs.
    inputs = [netlist_path, BENCH_VALUES, *CORNER_FILES]
    files.check(out_path)
    files.check_apart([(out_path, "--out", "file"), (folder, "run folder", "folder")],
                      [(netlist_path, "--netlist"), (BENCH_VALUES, "bench values"), *[(path, "corners") for path in CORNER_FILES]])
    files.check_folder(folder, "run folder")
    transistors(netlist_path)
    conditions = read_conditions() if conditions is None else conditions
    vcm()
    points = operating_points(netlist_path, folder, conditions, workers=workers, kit=kit, ngspice=ngspice)
    files.write_all([(out_path, report(points, command, netlist_path), "--out")], inputs=inputs)
    return points
