import math
import numbers
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import bias, cardview, files, netlist, rules, spec
from . import sizes as sizing
from .errors import InputError, shown

FIGURES = {"ac": ("dc_gain_db", "ugf_mhz", "phase_margin_deg"), "settle": ("settling_error_pct", "supply_current_ua")}
BENCHES = bias.ROOT / "benches"
DCM_RANGE = (-0.1, 0.1)  # V, input common mode above vicm
NETLIST = "ota1.spice"
VALUES = "ota1_values.spice"


VIEWS = ("kit", "card")
WIRING_RANGE = (0.0, 1e-12)  # F a side, an estimate of the layout's wiring


@dataclass(frozen=True)
class Record:
    condition: str
    dcm: float
    bench: str
    figures: dict
    error: str = None
    view: str = "kit"


def run_folder(folder, bench, condition, dcm, view="kit"):
    return Path(folder) / f"{bench}-{condition.name}-dcm{dcm:g}{'' if view == 'kit' else '-' + view}"


# INPUTS

def _arguments(conditions, dcms, benches, workers, ngspice, command, wiring=0.0, view="kit"):
    """Every argument of a run, refused in one line naming the command, the argument and its value."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise InputError(command, "workers", f"must be a whole number from 1, not {shown(workers)}")
    if isinstance(wiring, bool) or not isinstance(wiring, numbers.Real) or not WIRING_RANGE[0] <= wiring <= WIRING_RANGE[1]:
        raise InputError(command, "wiring", f"must be a capacitance from {WIRING_RANGE[0]:g} F to {WIRING_RANGE[1]:g} F, "
                                            f"not {shown(wiring)}")
    if view not in VIEWS:
        raise InputError(command, "view", f"must be one of {', '.join(VIEWS)}, not {shown(view)}")
    if not isinstance(ngspice, (tuple, list)) or not ngspice or not shutil.which(str(ngspice[0])):
        raise InputError(command, "ngspice", f"{shown(ngspice)} is not a program on this machine")

    benches = tuple(benches)
    if not benches:
        raise InputError(command, "benches", "names no bench")
    for bench in benches:
        if bench not in FIGURES:
            raise InputError(command, "benches", f"must be among {', '.join(FIGURES)}, not {shown(bench)}")
    if len(set(benches)) != len(benches):
        raise InputError(command, "benches", f"names a bench twice: {shown(benches)}")

    found = []
    for value in dcms:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise InputError(command, "dcm", f"must be a number in volts, not {shown(value)}")
        if not DCM_RANGE[0] <= value <= DCM_RANGE[1]:
            raise InputError(command, "dcm", f"must lie between {DCM_RANGE[0]:g} V and {DCM_RANGE[1]:g} V, not {shown(value)}")
        # Adding zero turns -0.0 into 0.0, so that both name the same run folder.
        found.append(float(value) + 0.0)
    if not found:
        raise InputError(command, "dcm", "names no value")
    texts = [f"{value:g}" for value in found]
    for text in texts:
        if texts.count(text) > 1:
            raise InputError(command, "dcm", f"names {text} V twice, and each run needs its own folder")

    conditions = tuple(conditions)
    if not conditions:
        raise InputError(command, "conditions", "names no condition")
    names = []
    for condition in conditions:
        if not isinstance(condition, bias.Condition):
            raise InputError(command, "conditions", f"must hold spuds.bias.Condition objects, not {shown(condition)}")
        if condition.name in names:
            raise InputError(command, "conditions", f"names {condition.name} twice, and each run needs its own folder")
        names.append(condition.name)
    return conditions, tuple(found), benches


# RUNS

def _one(text, bench, condition, dcm, folder, ngspice, view="kit"):
    """One bench run as a record. A failed run keeps its reason and is never dropped."""
    try:
        values = bias.run(text, FIGURES[bench], folder, ngspice, f"{bench}.sp")
        if view == "card" and cardview.IGNORED not in (Path(folder) / "ngspice.log").read_text():
            raise bias.RunError(f"{bench}.sp: ngspice did not report the kit's res_xhigh_po as redefined, so the card did not "
                                f"act, see {Path(folder) / 'ngspice.log'}")
    except bias.RunError as error:
        return Record(condition.name, dcm, bench, {}, " ".join(str(error).split()), view)
    return Record(condition.name, dcm, bench, {name: values[name] for name in FIGURES[bench]}, view=view)


def wiring_cards(wiring):
    """The layout's wiring as a capacitor on each output, which the bare schematic leaves out."""
    return [f"cwiringp outp 0 {wiring:.6g}", f"cwiringn outn 0 {wiring:.6g}"] if wiring else []


def run(sizes_path, conditions, dcms, folder, workers=1, integrators_path="design/integrators.toml", benches=("ac", "settle"),
        kit="sky130A", ngspice=("ngspice",), command="spuds size ota1", wiring=0.0, view="kit"):
    """OTA1's benches on the schematic of a sizing, one record for each condition, dcm and bench in that order, in the
    kit's or the model card's resistor view. wiring adds that capacitance on each output."""
    # Every input is checked and every deck built before anything is written.
    conditions, dcms, benches = _arguments(conditions, dcms, benches, workers, ngspice, command, wiring, view)
    sizing.load(sizes_path)
    spec.load(integrators_path)
    folder = Path(folder)
    files.check_folder(folder, "run folder")
    netlist_path, values_path = folder / NETLIST, folder / VALUES

    jobs = []
    for condition in conditions:
        for dcm in dcms:
            for bench in benches:
                text = rules.bench_deck(BENCHES / f"{bench}.sp", netlist_path, condition,
                                        cards=[f".param dcm = {dcm:g}", *wiring_cards(wiring)], values=values_path, kit=kit,
                                        view=view)
                jobs.append((_one, (text, bench, condition, dcm, run_folder(folder, bench, condition, dcm, view), tuple(ngspice),
                                    view)))
    outputs = [(netlist_path, netlist.render(sizes_path, command), "netlist"),
               (values_path, netlist.render_values(integrators_path, sizes_path, command), "bench values")]
    files.write_all(outputs, inputs=[sizes_path, integrators_path])

    return bias.parallel(jobs, workers)


# REPORT

def table(records):
    """An rst simple table with a row for each condition and dcm and a column for each figure."""
    benches = [bench for bench in FIGURES if any(record.bench == bench for record in records)]
    header = ["condition", "dcm (V)", *sum((FIGURES[bench] for bench in benches), ())]
    rows, keys = {}, []
    for record in records:
        key = (record.condition, record.dcm)
        if key not in rows:
            rows[key] = {}
            keys.append(key)
        if record.error:
            cells = [f"failed: {record.error}"] + [""] * (len(FIGURES[record.bench]) - 1)
        else:
            cells = [f"{record.figures[name]:.4g}" for name in FIGURES[record.bench]]
        rows[key].update(zip(FIGURES[record.bench], cells))

    # A bench that is absent from a row leaves its cells empty, never zero.
    cells = [[condition, f"{dcm:g}", *[rows[(condition, dcm)].get(name, "") for name in header[2:]]] for condition, dcm in keys]
    return bias._table(header, cells)[:-1]
