import math
import os
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import benchrun, bias, files, spec, tables
from . import sizes as sizing
from .errors import InputError, read_text, read_toml
from .model import (CORE_RESISTORS, DCM, PROCESSES, STACK, SATURATION_MARGIN, Model, Lookups, SizeError, _device, changed,
                    corner_of, evaluate, headroom_corners, least, load_tables, measure_passives, passive_folders, solve_side)

ROOT = bias.ROOT
INTEGRATORS = ROOT / "design" / "integrators.toml"
BASE = ROOT / "design" / "ota1" / "sizes.toml"
LIMITS = ROOT / "signoff" / "ota1.limits.toml"
OUT = ROOT / "build" / "size" / "ota1.toml"
RUNS = ROOT / "build" / "size" / "runs"
GENERATOR = "spuds size ota1"

# MARGINS
# Worst of 20 mismatch samples against nominal devices at the same corner and dcm, CI run at b9ac24a. The spread
# comes mostly from the bias branches. tt was not measured, so it takes the larger ss_cold figures. The crossings
# run nominal devices only and take none.
UGF_MISMATCH = {"tt": 0.18, "ss_cold": 0.18, "ff_hot": 0.10}  # fraction below nominal
GAIN_MISMATCH_DB = {"tt": 8.3, "ss_cold": 8.3, "ff_hot": 2.7}
SETTLING_MISMATCH = {"tt": 7.4, "ss_cold": 7.4, "ff_hot": 7.4}  # times nominal; ff_hot was not measured either
# Extracted wiring on each output beyond the schematic, about 65 fF a side (finding S2 of the plan's design review), about 9 % of ugf.
LAYOUT_WIRING_PF = 0.065
# The halved pair must read below the ugf limit by 5 % on nominal devices (finding R6 of the plan's design review).
HALVED_PAIR_ROOM = 0.05

# OPERATING CHOICES
# The pair sits in moderate inversion at tt, where halving its width costs about 20 % of gm and its gate
# capacitance stays small against Cs1. The cascodes and sinks are chosen for headroom and gain.
PAIR_GM_ID = 14.0  # S/A at tt
GM_ID = {"pcas": 14.0, "ncas": 20.0, "sink": 20.0}  # S/A at tt
LENGTHS = {"pair": (0.5, 0.7, 1.0, 1.5), "pcas": (1.0, 1.5, 2.0, 3.0, 4.0), "ncas": (0.5, 0.7, 1.0, 1.5, 2.0),
           "sink": (1.0, 1.5, 2.0, 3.0, 4.0)}
# Each half of the load is a cascode whose gain is about the product of two intrinsic gains, and the two halves
# in parallel halve it, so each device starts at the shortest length whose gm/gds reaches the square root of twice
# the gain target, read at tt and at about the least vds each device sees at an end of the output range.
INTRINSIC_VDS = {"pair": 0.2, "pcas": 0.4, "ncas": 0.25, "sink": 0.15}  # V
PAIR_STEP = 8  # fingers, so that the halved pair of the fault builds as a quad

# Devices and tables that keep the base file's values: the start-up branch, the CMFB switches and capacitors, and
# the finger widths at which the tables were swept. spuds size also copies the constant-gm core, the branch
# mirrors and the reference resistors from the base file (CORE), and spuds refine searches them.
FIXED_DEVICES = ("start_pull", "start_sense", "start_kick")
FIXED_RESISTORS = ()
FIXED_TABLES = ("finger", "switch", "capacitor")
CORE = ("ref_n", "ref_nk", "ref_p", "rep_sink", "ncas_src")

# INTEGRATOR FILE
# Fields of the first integrator that set what the sizing sizes for, and those it works out again and checks
SIZED_FOR = ("cs_pf", "ci_pf", "cin_pf", "wiring_pf", "load_integration_pf", "range_v", "step_v", "settle_time_ns")
CHECKED = ("beta_integration", "kick_ratio", "load_integration_high_pf", "fu_min_mhz", "fu_target_mhz", "gain_min",
           "gain_min_db", "current_linear_ua", "current_slewing_ua")
WORKED_FROM = {"beta_integration": "ci_pf, cs_pf, cdac_pf and cin_pf",
               "kick_ratio": "ci_pf, cs_pf, cdac_pf, cin_pf and load_integration_pf",
               "settle_time_ns": "loop.fs_hz and loop.nonoverlap_ns",
               "fu_min_mhz": "beta_integration, kick_ratio, settle_time_ns and the settling row",
               "fu_target_mhz": "fu_min_mhz and four times loop.fs_hz",
               "gain_min_db": "gain_min",
               "current_linear_ua": "load_integration_pf, step_v, kick_ratio and fu_target_mhz",
               "current_slewing_ua": "load_integration_pf, step_v, kick_ratio, fu_target_mhz, settle_time_ns and the settling row"}
AGREEMENT = 1e-4  # relative, the file holds six significant figures
MIM_HIGH_BOUND = 1.5  # the widest capacitor corner that spuds spec takes

# CONDITIONS
PREDICTED = ("tt", "ss_cold", "ff_hot", "ss_hot_lv", "ss_hot_lv_low", "fs_hot_lv")
SIZING_CORNER = "ss_cold"
ROWS = {"dc_gain": "min", "ugf": "min", "phase_margin": "min", "settling": "max", "supply_current": "max"}

class OverBound(SizeError):
    """A device that would need more fingers than its bound."""


# INPUTS

def read_limits(path=LIMITS):
    """The bound of each binding row of the specification."""
    data = read_toml(path)
    rows = data.get("spec")
    if not isinstance(rows, list):
        raise InputError(path, "spec", f"holds no [[spec]] rows, found {rows!r}")
    found = {}
    for row in rows:
        if isinstance(row, dict) and row.get("name") in ROWS:
            if row["name"] in found:
                raise InputError(path, f"spec {row['name']}", "is given twice")
            sense = ROWS[row["name"]]
            value = row.get(sense)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(path, f"spec {row['name']}: {sense}", f"must be a number, not {value!r}")
            found[row["name"]] = float(value)
    for name in ROWS:
        if name not in found:
            raise InputError(path, f"spec {name}", "is missing")
    return found


def read_first(path=INTEGRATORS, limits=None):
    """The first integrator's figures, refused when one is missing, not a number, or disagrees with what the sizing
    works out from the others."""
    summary, integrators = spec.load(path)
    first = integrators[0]
    for key in SIZED_FOR + CHECKED:
        value = first.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InputError(path, f"integrator 1: {key}", f"must be a number above 0, not {value!r}")
    second = integrators[1] if len(integrators) > 1 else {}
    value = second.get("cs_pf", 0.0)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise InputError(path, "integrator 2: cs_pf", f"must be a number of at least 0, not {value!r}")
    check_first(path, summary, first, read_limits() if limits is None else limits)
    return {**first, "next_cs_pf": float(value)}


def worked_out(summary, first, limits):
    """The checked fields of the first integrator as the sizing works them out from the fields it sizes for, with the
    settling row of the specification in place of the modulator file's settling error."""
    ci, cs, cin = first["ci_pf"], first["cs_pf"], first["cin_pf"]
    inputs = cs if first["dac"] == "shared" else cs + first["cdac_pf"]
    series = ci * (inputs + cin) / (ci + inputs + cin)
    # The load beside Ci (CMFB capacitors, wiring, a quantizer) is what the integration load holds beyond the series pair.
    beside = first["load_integration_pf"] - series
    beta = ci / (ci + inputs + cin)
    kick = spec.kick_ratio(ci, inputs, cin, beside)
    time = first["settle_time_ns"] * 1e-9
    error = limits["settling"] / 100
    fu_least = spec.fu_min(beta, time, error, kick)
    fu_target = max(fu_least, 4 * summary["fs_hz"])
    tau = spec.time_constant(beta, fu_target)
    load, step = first["load_integration_pf"] * 1e-12, first["step_v"]
    try:
        slewing = spec.slewing_current(load, step, tau, kick, time, error) * 1e6
    except ValueError:
        slewing = math.nan
    return {"beta_integration": beta, "kick_ratio": kick,
            "settle_time_ns": (1 / (2 * summary["fs_hz"])) * 1e9 - summary["nonoverlap_ns"],
            "fu_min_mhz": fu_least / 1e6, "fu_target_mhz": fu_target / 1e6, "gain_min_db": 20 * math.log10(first["gain_min"]),
            "current_linear_ua": spec.linear_current(load, step, tau, kick) * 1e6, "current_slewing_ua": slewing}, beside


def check_first(path, summary, first, limits):
    """Each field the sizing reads either sets what it sizes for or is worked out again and must agree."""
    expected, beside = worked_out(summary, first, limits)
    where = "integrator 1"
    if beside < first["wiring_pf"] * (1 - AGREEMENT):
        raise InputError(path, f"{where}: load_integration_pf",
                         f"{first['load_integration_pf']!r} pF leaves {beside:.6g} pF beside Ci in series with Cs + Cin, "
                         f"less than the wiring_pf = {first['wiring_pf']!r} pF it must hold")
    for key, value in expected.items():
        if not math.isfinite(value) or abs(first[key] - value) > AGREEMENT * abs(value):
            raise InputError(path, f"{where}: {key}", f"{first[key]!r} disagrees with the {value:.6g} that the sizing works "
                                                      f"out from {WORKED_FROM[key]}; spuds spec writes both")

    # The capacitor corner scales the MIM capacitors only, so the high load lies between the nominal one and the
    # load with every capacitor beside the wiring scaled by the kit's widest MIM corner.
    ci, cin = first["ci_pf"], first["cin_pf"]
    inputs = first["cs_pf"] if first["dac"] == "shared" else first["cs_pf"] + first["cdac_pf"]
    scaled = MIM_HIGH_BOUND * ci * (MIM_HIGH_BOUND * inputs + cin) / (MIM_HIGH_BOUND * (ci + inputs) + cin)
    greatest = scaled + MIM_HIGH_BOUND * (beside - first["wiring_pf"]) + first["wiring_pf"]
    value = first["load_integration_high_pf"]
    if not first["load_integration_pf"] * (1 - AGREEMENT) <= value <= greatest * (1 + AGREEMENT):
        raise InputError(path, f"{where}: load_integration_high_pf",
                         f"{value!r} pF lies outside the {first['load_integration_pf']:.6g} pF to {greatest:.6g} pF that the "
                         f"load at nominal capacitors and MIM capacitors {MIM_HIGH_BOUND:g} times larger give")

    # Rows of the specification that the sizing sizes for must cover what the integrator needs
    if first["fu_target_mhz"] > limits["ugf"] * (1 + AGREEMENT):
        raise InputError(path, f"{where}: fu_target_mhz", f"{first['fu_target_mhz']!r} MHz is above the ugf row's "
                                                          f"{limits['ugf']:g} MHz, for which the sizing sizes")
    if first["gain_min_db"] > limits["dc_gain"]:
        raise InputError(path, f"{where}: gain_min_db", f"{first['gain_min_db']!r} dB is above the dc_gain row's "
                                                        f"{limits['dc_gain']:g} dB, for which the sizing sizes")
    swing = (sizing.OUTPUT_WINDOW[1] - sizing.OUTPUT_WINDOW[0]) / 2
    if first["range_v"] > swing + 1e-9:
        raise InputError(path, f"{where}: range_v", f"{first['range_v']!r} V per side does not fit the {swing:.4g} V per side "
                                                    f"that an output can swing from {sizing.OUTPUT_WINDOW[0]:g} V to "
                                                    f"{sizing.OUTPUT_WINDOW[1]:g} V")


def conditions_by_name(names=PREDICTED):
    found = {condition.name: condition for condition in bias.read_conditions(bias.CORNER_FILES[:2])}
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError("signoff/ota1.toml", f"corner {missing[0]}", "is missing")
    return [found[name] for name in names]


# SIZING

def fingers_for(lookups, model, corner, l, gm_id, current, name, vds=0.3):
    """Whole fingers that carry the current at this gm/ID, at least one."""
    table = lookups.table(model, corner.process, corner.temperature)
    lookups.count += 2
    try:
        density = table.by_gm_id("id", gm_id, l, vds)
    except InputError as error:
        raise SizeError(f"{name}: gm/ID {gm_id:g} S/A cannot be reached at L = {l:g} um ({error.problem})") from None
    return max(1, round(current / density))


def signal_path(sizes, lookups, tt, half, lengths):
    """Cascodes and sinks at their gm/ID at tt for the half tail current."""
    changes = {}
    bounds = sizing.BOUNDS["device"]
    for name, model in (("pcas", "pfet_01v8_lvt"), ("ncas", "nfet_01v8"), ("sink", "nfet_01v8")):
        fingers = fingers_for(lookups, model, tt, lengths[name], GM_ID[name], half, name)
        if fingers > bounds[name]["fingers"][1]:
            raise OverBound(f"{name}: {fingers} fingers at L = {lengths[name]:g} um exceed the bound of "
                            f"{bounds[name]['fingers'][1]}")
        changes[name] = {"model": model, "l": lengths[name], "fingers": fingers}
    return changed(sizes, **changes)


def replicas(sizes, half, branch):
    """Replica and bias devices at the current density of the devices they copy."""
    def scaled(name):
        return max(1, round(sizes["device"][name]["fingers"] * branch / half))

    return changed(sizes,
                 rep_pair={"l": sizes["device"]["pair"]["l"], "fingers": scaled("pair")},
                 rep_pcas={"l": sizes["device"]["pcas"]["l"], "fingers": scaled("pcas")},
                 sink_bias={"l": sizes["device"]["sink"]["l"], "fingers": scaled("sink")})


@dataclass
class Context:
    limits: dict
    model: Model
    predicted: list  # corners
    log: object = print

    def __getattr__(self, name):
        # The tables, passives, integrator and references are the model's.
        if name in ("lookups", "passives", "first", "references"):
            return getattr(self.model, name)
        raise AttributeError(name)

    def corner(self, name):
        return next(corner for corner in self.predicted if corner.name == name)

    def bias(self, sizes, corner):
        return self.model.bias(sizes, corner)

    def figures(self, sizes, corner, dcm, wiring=0.0):
        return self.model.figures(sizes, corner, dcm, wiring)


def wanted_ugf(limits, corner_name):
    return limits["ugf"] * 1e6 / (1 - UGF_MISMATCH.get(corner_name, 0.0))


def wanted_gain(limits, corner_name):
    return limits["dc_gain"] + GAIN_MISMATCH_DB.get(corner_name, 0.0)


def wanted_settling(limits, corner_name):
    return limits["settling"] / SETTLING_MISMATCH.get(corner_name, 1.0)


def trial(context, sizes, lengths, tail_fingers):
    """Sizes for one set of lengths and tail, the pair at its gm/ID at tt in a multiple of PAIR_STEP fingers."""
    tt = context.corner("tt")
    reference = context.references(sizes, tt)[0]
    _, ref_l, ref_f = _device(sizes, "ref_p")
    half = reference * tail_fingers / ref_f / 2
    pair_l = lengths["pair"]
    fingers = fingers_for(context.lookups, "pfet_01v8", tt, pair_l, PAIR_GM_ID, half, "pair")
    fingers = max(PAIR_STEP, PAIR_STEP * round(fingers / PAIR_STEP))
    if fingers > sizing.BOUNDS["device"]["pair"]["fingers"][1]:
        return None
    sized = changed(sizes, pair={"l": pair_l, "fingers": fingers}, tail={"l": ref_l, "fingers": tail_fingers})
    try:
        sized = signal_path(sized, context.lookups, tt, half, lengths)
    except OverBound:
        return None
    _, n_l, n_f = _device(sizes, "ref_n")
    _, s_l, s_f = _device(sizes, "rep_sink")
    return replicas(sized, half, reference * s_f / n_f)


def speed_holds(context, sizes):
    """ugf with the layout's wiring and settling at the sizing corner, with the DAC common mode at both ends."""
    worst = context.corner(SIZING_CORNER)
    for dcm in (DCM[0], DCM[-1]):
        figures = context.figures(sizes, worst, dcm, LAYOUT_WIRING_PF * 1e-12)
        if figures.ugf < wanted_ugf(context.limits, worst.name):
            return False
        if figures.settling > wanted_settling(context.limits, worst.name):
            return False
    return True


def first_lengths(context):
    """The shortest length of each device whose intrinsic gain at its gm/ID reaches what the gain target needs."""
    tt = context.corner("tt")
    target = max(wanted_gain(context.limits, corner.name) for corner in context.predicted)
    needed = math.sqrt(2 * 10 ** (target / 20))
    lengths = {}
    for name, model, gm_id in (("pair", "pfet_01v8", PAIR_GM_ID), ("pcas", "pfet_01v8_lvt", GM_ID["pcas"]),
                               ("ncas", "nfet_01v8", GM_ID["ncas"]), ("sink", "nfet_01v8", GM_ID["sink"])):
        table = context.lookups.table(model, tt.process, tt.temperature)
        reached = {}
        for l in LENGTHS[name]:
            if table.axes["l"][0] - 1e-9 <= l <= table.axes["l"][-1] + 1e-9:
                context.lookups.count += 2
                reached[l] = table.by_gm_id("gm/gds", gm_id, l, INTRINSIC_VDS[name])
                if reached[l] >= needed:
                    lengths[name] = l
                    break
        if name not in lengths:
            # A start only: the gain check at every corner decides once the stack is placed.
            lengths[name] = LENGTHS[name][-1]
            context.log(f"{name}: no length reaches the intrinsic gain, starting at {lengths[name]:g} um")
    context.log(f"intrinsic gain of at least {needed:.0f} for {target:.1f} dB: "
                f"{', '.join(f'{name} {value:g}' for name, value in lengths.items())} um")
    return lengths


def choose_current(context, sizes, lengths):
    """The least tail that holds the speed at the sizing corner with these lengths. The pair's fingers come in steps
    of PAIR_STEP, so the speed does not rise evenly with the tail, and every tail is tried from the least."""
    _, _, ref_f = _device(sizes, "ref_p")
    greatest = sizing.BOUNDS["device"]["tail"]["fingers"][1]
    for tail_fingers in range(ref_f, greatest + 1):
        sized = trial(context, sizes, lengths, tail_fingers)
        if sized is not None and speed_holds(context, sized):
            return tail_fingers, sized
    raise SizeError(f"tail: no tail of up to {greatest} fingers with the pair at L = {lengths['pair']:g} um gives ugf "
                    f"{wanted_ugf(context.limits, SIZING_CORNER) / 1e6:.3g} MHz with {LAYOUT_WIRING_PF * 1e3:g} fF of "
                    f"wiring and settling within {wanted_settling(context.limits, SIZING_CORNER):.3g} % at {SIZING_CORNER}")


def gain_shortfall(context, sizes):
    """The worst gain against its target over the predicted corners and dcm, and the device that limits it."""
    worst = None
    for corner in context.predicted:
        state = context.bias(sizes, corner)
        for dcm in DCM:
            figures = evaluate(sizes, context.lookups, context.passives, context.first, corner, dcm, state)
            short = wanted_gain(context.limits, corner.name) - figures.gain_db
            if worst is None or short > worst[0]:
                vcm = sizes["bench"]["vcm"]
                sides = [solve_side(sizes, context.lookups, state, dcm, vcm + sign * context.first["range_v"]) for sign in (-1, 1)]
                weak = min(sides, key=lambda side: side.resistance)
                upper = (weak.pcas.gm + weak.pcas.gmbs) / weak.pcas.gds / weak.pair.gds
                lower = (weak.ncas.gm + weak.ncas.gmbs) / weak.ncas.gds / weak.sink.gds
                pair = ("pair", "pcas") if upper < lower else ("sink", "ncas")
                # The device of the weaker half with the lower intrinsic gain is lengthened first.
                order = sorted(pair, key=lambda name: getattr(weak, name).gm / getattr(weak, name).gds)
                worst = (short, corner.name, dcm, figures.gain_db, order)
    return worst


def choose_lengths(context, sizes, lengths, tail_fingers):
    """Lengthens the devices of the weaker half of the load until the gain holds at every corner."""
    lengths = dict(lengths)
    while True:
        sized = trial(context, sizes, lengths, tail_fingers)
        if sized is None:
            raise SizeError(f"tail: {tail_fingers} fingers need a device beyond its bound of fingers at lengths "
                            f"{', '.join(f'{name} {value:g}' for name, value in lengths.items())} um")
        sized = context.model.place(sized, context.predicted)
        short, corner, dcm, gain, order = gain_shortfall(context, sized)
        if short <= 0:
            return lengths, sized
        grown = False
        for name in order:
            index = LENGTHS[name].index(lengths[name])
            if index + 1 < len(LENGTHS[name]):
                longer = {**lengths, name: LENGTHS[name][index + 1]}
                if trial(context, sizes, longer, tail_fingers) is not None:
                    lengths, grown = longer, True
                    break
        if not grown:
            raise SizeError(f"{order[0]}: DC gain {gain:.1f} dB at {corner} with dcm = {dcm * 1e3:+.0f} mV misses "
                            f"{wanted_gain(context.limits, corner):.1f} dB with every length of {' and '.join(order)} "
                            f"that the bounds and tables allow")
        context.log(f"gain {gain:.1f} dB at {corner} with dcm {dcm * 1e3:+.0f} mV, {order[0]} longer: {shown(sized)}")


def shown(sizes):
    """The signal path as fingers x length."""
    return ", ".join(f"{name} {sizes['device'][name]['fingers']}x{sizes['device'][name]['l']:g}" for name in STACK)


# RUN

def final_headroom(context, sizes, corners):
    """Every device that must saturate, at every headroom corner, refused below the margin with the worst named."""
    found = context.model.headroom(sizes, corners)
    worst = least(found)
    if worst.margin < SATURATION_MARGIN:
        where = "" if math.isnan(worst.out) else f" with dcm = {worst.dcm * 1e3:+.0f} mV and the output at {worst.out:.3f} V"
        raise SizeError(f"{worst.device}: saturation margin {worst.margin * 1e3:.0f} mV at {worst.corner.name}{where}, "
                        f"below {SATURATION_MARGIN * 1e3:.0f} mV")
    return found


def predictions(context, sizes):
    """Figures of the bare schematic at every predicted corner and dcm."""
    return [context.figures(sizes, corner, dcm) for corner in context.predicted for dcm in DCM]


def check_figures(limits, item, wired):
    """The rows of one corner and dcm against their targets with margins, the ugf read with the layout's wiring."""
    name = item.corner.name
    where = f"at {name} with dcm = {item.dcm * 1e3:+.0f} mV"
    checks = [("pair", "ugf", wired.ugf / 1e6, wanted_ugf(limits, name) / 1e6, "MHz", 1),
              ("pcas", "DC gain", item.gain_db, wanted_gain(limits, name), "dB", 1),
              ("pcas", "phase margin", item.phase_margin, limits["phase_margin"], "deg", 1),
              ("tail", "settling error", item.settling, wanted_settling(limits, name), "%", -1),
              ("tail", "supply current", item.supply * 1e6, limits["supply_current"], "uA", -1)]
    for device, figure, value, bound, unit, sense in checks:
        if not math.isfinite(value):
            raise SizeError(f"{device}: {figure} {where} is {value}, not a number")
        if sense * (value - bound) < 0:
            word = "below" if sense > 0 else "above"
            raise SizeError(f"{device}: {figure} {value:.6g} {unit} {where} is {word} its target of {bound:.6g} {unit}")


def check_targets(context, sizes, figures):
    """Every row holds with its margins at every predicted corner, or the first miss is named."""
    for item in figures:
        wired = context.figures(sizes, item.corner, item.dcm, LAYOUT_WIRING_PF * 1e-12)
        check_figures(context.limits, item, wired)


def check_fixed(base, sizes, devices=FIXED_DEVICES, resistors=FIXED_RESISTORS):
    """The fixed devices, resistors and tables must leave the sizing as they came in."""
    pairs = [(f"device.{name}", base["device"][name], sizes["device"][name]) for name in devices]
    pairs += [(f"resistor.{name}", base["resistor"][name], sizes["resistor"][name]) for name in resistors]
    pairs += [(name, base[name], sizes[name]) for name in FIXED_TABLES]
    for field_name, before, after in pairs:
        if before != after:
            raise SizeError(f"{field_name}: is fixed, but the sizing changed it from {before} to {after}")


def size(integrators=INTEGRATORS, table_folder=tables.FOLDER, base_path=BASE, out=OUT, limits_path=LIMITS, runs=RUNS,
         workers=1, kit="sky130A", pdk_root=None, ngspice=("ngspice",), log=print):
    """The sizes of OTA1 from the integrator specification and the gm/ID tables, written only when every check passes."""
    started = time.perf_counter()
    bias.model_lines("tt", "nom", kit, pdk_root)
    files.check(out)
    files.check_apart([(out, "--out", "file"), (runs, "--runs", "folder")],
                      [(integrators, "--integrators"), (table_folder, "--tables"), (base_path, "--base"),
                       (limits_path, "limits")])
    files.check_runs(runs, passive_folders(), "--runs")
    limits = read_limits(limits_path)
    first = read_first(integrators, limits)
    base = sizing.load(base_path)
    predicted = [corner_of(condition) for condition in conditions_by_name()]
    lookups = Lookups(table_folder, base["finger"], kit)
    load_tables(lookups)
    passives = measure_passives(base, runs, workers, kit, pdk_root, ngspice)
    context = Context(limits, Model(lookups, passives, first), predicted, log)

    # CURRENT, THEN LENGTHS FOR GAIN, THEN THE CURRENT AGAIN FOR THOSE LENGTHS
    lengths = first_lengths(context)
    tail_fingers, sized = choose_current(context, base, lengths)
    for _ in range(3):
        lengths, sized = choose_lengths(context, base, lengths, tail_fingers)
        again, sized = choose_current(context, base, lengths)
        if again == tail_fingers:
            break
        tail_fingers = again
    lengths, sized = choose_lengths(context, base, lengths, tail_fingers)
    log(f"tail {tail_fingers} fingers: {shown(sized)}")

    # HEADROOM OVER EVERY TABLE CORNER
    corners = headroom_corners()
    for _ in range(2):
        sized = context.model.place(sized, corners)
    found = final_headroom(context, sized, corners)
    stepped = context.model.headroom(sized, corners, swing=first["range_v"] + first["step_v"] / 2)
    figures = predictions(context, sized)
    check_targets(context, sized, figures)

    check_fixed(base, sized, FIXED_DEVICES + CORE, CORE_RESISTORS)

    # The file is read back as every other command reads it, so a size outside the bounds is refused here.
    text = render(sized, integrators, table_folder, base_path)
    Path(runs).mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(dir=runs, prefix="staged-", suffix=".toml")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    try:
        sizing.load(name)
    except InputError as error:
        raise SizeError(f"{error.field}: {error.problem}") from None
    finally:
        Path(name).unlink()
    files.write_all([(out, text, "--out")], inputs=[integrators, base_path, limits_path])
    halved = next(item for item in figures if item.corner.name == SIZING_CORNER and item.dcm == DCM[0])
    bound = limits["ugf"] * (1 - HALVED_PAIR_ROOM)
    worst = least(stepped)
    notes = [f"halved pair at {SIZING_CORNER} with dcm = {DCM[0] * 1e3:+.0f} mV: {halved.halved_ugf / 1e6:.2f} MHz on nominal "
             f"devices, {'below' if halved.halved_ugf / 1e6 < bound else 'not below'} {bound:.2f} MHz; not a check of this step",
             f"with half the largest step beyond the output range the least margin is {worst.margin * 1e3:.0f} mV "
             f"({worst.device}, {worst.corner.name}, dcm {worst.dcm * 1e3:+.0f} mV, output {worst.out:.3f} V); not a check"]
    return Result(sized, figures, found, lookups.count, time.perf_counter() - started, describe(lookups), notes)


def describe(lookups):
    devices = sorted({key[0] for key in lookups.loaded})
    processes = sorted({key[1] for key in lookups.loaded}, key=PROCESSES.index)
    temperatures = sorted({key[2] for key in lookups.loaded})
    return (f"{len(lookups.loaded)} tables in {lookups.folder}: {', '.join(devices)} at {', '.join(processes)}, "
            f"{', '.join(f'{value:g}' for value in temperatures)} C")


@dataclass
class Result:
    sizes: dict
    figures: list
    headroom: list
    lookups: int
    seconds: float
    tables: str
    notes: list


# WRITER

SECTIONS = (("SIGNAL PATH", ("pair", "tail", "pcas", "ncas", "sink")),
            ("CONSTANT-GM REFERENCE, FIXED", ("ref_n", "ref_nk", "ref_p")),
            ("START-UP, FIXED", ("start_pull", "start_sense", "start_kick")),
            ("REPLICA AND CASCODE BIAS", ("rep_pair", "rep_pcas", "rep_sink", "ncas_src", "sink_bias")))


def _number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def _shown_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def render(sizes, integrators, table_folder, base_path, head=None):
    head = head or (f"# Written by {GENERATOR} from {_shown_path(integrators)}, the gm/ID tables in {_shown_path(table_folder)} "
                    f"and the fixed sizes of {_shown_path(base_path)}. Do not edit.")
    lines = [head, f'block = "{sizes["block"]}"', "", "[finger]"]
    lines += [f"{model} = {_number(float(width))}" for model, width in sizes["finger"].items()]
    for title, names in SECTIONS:
        lines += ["", f"# {title}"]
        for name in names:
            entry = sizes["device"][name]
            lines += [f"[device.{name}]", f'model = "{entry["model"]}"', f"fingers = {entry['fingers']}",
                      f"l = {_number(float(entry['l']))}", ""]
        lines.pop()
    lines += ["", "# CMFB SWITCHES, FIXED", "[switch]"]
    lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {_number(float(value))}"
              for key, value in sizes["switch"].items()]
    lines += ["", "# RESISTORS, SEGMENTS IN SERIES; THE REFERENCE PAIR IS FIXED"]
    for name in sizing.RESISTOR_NAMES:
        entry = sizes["resistor"][name]
        lines += [f"[resistor.{name}]", f'model = "{entry["model"]}"', f"w = {_number(float(entry['w']))}",
                  f"l = {_number(float(entry['l']))}", f"segments = {entry['segments']}", ""]
    lines += ["# CMFB CAPACITORS, FIXED"]
    for name in sizing.CAPACITOR_NAMES:
        entry = sizes["capacitor"][name]
        lines += [f"[capacitor.{name}]", f'model = "{entry["model"]}"', f"w = {_number(float(entry['w']))}",
                  f"l = {_number(float(entry['l']))}", f"units = {entry['units']}", ""]
    lines += ["# BENCH LEVELS", "[bench]", f"vcm = {sizes['bench']['vcm']:.3f} # the middle of the output window left over every headroom corner"]
    return "\n".join(lines) + "\n"


# REPORT

def _rst(header, rows):
    return bias._table(header, rows)[:-1]


def prediction_lines(figures):
    """The predicted figures at dcm = 0 of each corner, and the saturation margins of the stack."""
    rows, margins = [], []
    for item in figures:
        if item.dcm != 0.0:
            continue
        rows.append([item.corner.name, f"{item.gm * 1e6:.2f}", f"{item.id * 1e6:.3f}", f"{item.gain_db:.1f}", f"{item.ugf / 1e6:.2f}",
                     f"{item.pole / 1e6:.1f}", f"{item.phase_margin:.1f}", f"{item.settling:.2g}", f"{item.tail * 1e6:.3f}",
                     f"{item.supply * 1e6:.3f}", f"{item.halved_ugf / 1e6:.2f}"])
        margins.append([item.corner.name, *(f"{item.margins[name] * 1e3:.0f}" for name in STACK)])
    lines = _rst(["corner", "gm (uS)", "ID (uA)", "gain (dB)", "ugf (MHz)", "pole (MHz)", "PM (deg)", "settling (%)",
                  "tail (uA)", "supply (uA)", "halved ugf (MHz)"], rows)
    return lines + [""] + _rst(["corner", *(f"{name} (mV)" for name in STACK)], margins)


def headroom_lines(found):
    worst = least(found)
    stack = [item for item in found if item.device in STACK]
    return [f"least saturation margin {worst.margin * 1e3:.0f} mV ({worst.device}, {worst.corner.name}"
            + ("" if math.isnan(worst.out) else f", dcm {worst.dcm * 1e3:+.0f} mV, output {worst.out:.3f} V") + f") over "
            f"{len({item.corner for item in found})} corners, {len(stack)} stack checks"]


# SECOND SIMULATION

# Predicted against simulated: each must catch a factor of 2
TOLERANCE = {"dc_gain_db": ("dB", 3.0), "ugf_mhz": ("relative", 0.15), "phase_margin_deg": ("deg", 5.0),
             "settling_error_pct": ("relative", 0.4), "supply_current_ua": ("relative", 0.10)}


def predicted_value(item, figure):
    return {"dc_gain_db": item.gain_db, "ugf_mhz": item.ugf / 1e6, "phase_margin_deg": item.phase_margin,
            "settling_error_pct": item.settling, "supply_current_ua": item.supply * 1e6}[figure]


def error_of(figure, predicted, simulated):
    """The prediction's error in the tolerance's own terms: a difference, or relative to the simulated figure."""
    kind, _ = TOLERANCE[figure]
    if kind == "relative":
        return (predicted - simulated) / simulated if simulated else math.inf
    return predicted - simulated


def within(figure, error):
    return math.isfinite(error) and abs(error) <= TOLERANCE[figure][1]


@dataclass
class Match:
    corner: str
    dcm: float
    figure: str
    predicted: float
    simulated: float  # nan when the run failed
    error: float
    reason: str = ""

    @property
    def held(self):
        return not self.reason and within(self.figure, self.error)


def compare(figures, records):
    """Every predicted figure beside its simulated one; a failed run or a missing figure is a miss with its reason."""
    predicted = {(item.corner.name, item.dcm): item for item in figures}
    matches = []
    answered = {(record.condition, record.dcm, record.bench) for record in records}
    for item in figures:
        for bench, names in benchrun.FIGURES.items():
            if (item.corner.name, item.dcm, bench) not in answered:
                matches += [Match(item.corner.name, item.dcm, figure, predicted_value(item, figure), math.nan, math.nan,
                                  f"no {bench} run") for figure in names]
    for record in records:
        item = predicted.get((record.condition, record.dcm))
        if item is None:
            raise ValueError(f"no prediction for {record.condition} at dcm = {record.dcm:g}")
        for figure in benchrun.FIGURES[record.bench]:
            value = predicted_value(item, figure)
            if record.error or figure not in record.figures:
                matches.append(Match(record.condition, record.dcm, figure, value, math.nan, math.nan,
                                     record.error or f"{figure} not printed"))
            else:
                simulated = record.figures[figure]
                matches.append(Match(record.condition, record.dcm, figure, value, simulated, error_of(figure, value, simulated)))
    return matches


def comparison_lines(matches):
    rows = []
    for match in matches:
        kind, bound = TOLERANCE[match.figure]
        error = "" if math.isnan(match.error) else (f"{match.error:+.1%}" if kind == "relative" else f"{match.error:+.2f}")
        simulated = "failed" if math.isnan(match.simulated) else f"{match.simulated:.4g}"
        rows.append([match.corner, f"{match.dcm * 1e3:+.0f}", match.figure, f"{match.predicted:.4g}", simulated, error,
                     f"{bound:.0%}" if kind == "relative" else f"{bound:g} {kind}", "yes" if match.held else "MISS"])
    held = sum(match.held for match in matches)
    return _rst(["corner", "dcm (mV)", "figure", "predicted", "simulated", "error", "tolerance", "within"], rows) + \
        ["", f"{held} of {len(matches)} figures within their tolerance"]


def origin(sizes_path):
    """What size-check compares: the sizing's own file, or another sizes file run through the same model."""
    first = first_line(sizes_path)
    if first.startswith(f"# Written by {GENERATOR} from "):
        return f"checking {sizes_path}, {first[2:].split('. Do not edit')[0].replace('Written', 'written')}"
    return (f"checking {sizes_path}, which spuds size did not write (its first line is {first[:60]!r}): the sizing model "
            "predicts these sizes as they stand")


def first_line(path):
    text = read_text(path)
    return text.splitlines()[0] if text else ""


def second_simulation(sizes_path, folder, integrators=INTEGRATORS, table_folder=tables.FOLDER, limits_path=LIMITS,
                      workers=1, kit="sky130A", pdk_root=None, ngspice=("ngspice",), log=print):
    """The sized schematic through ac.sp and settle.sp at every predicted corner and dcm, against the prediction."""
    folder = Path(folder)
    files.check_folder(folder, "--out")
    files.check(folder / "comparison.rst", "--out")
    files.check_apart([(folder, "--out", "folder")],
                      [(sizes_path, "--sizes"), (integrators, "--integrators"), (table_folder, "--tables"),
                       (limits_path, "limits"), *[(benchrun.BENCHES / f"{bench}.sp", "bench") for bench in benchrun.FIGURES]])
    conditions = conditions_by_name()
    files.check_runs(folder, passive_folders() + [benchrun.run_folder(folder, bench, condition, dcm).name
                                                  for condition in conditions for dcm in DCM for bench in benchrun.FIGURES],
                     "--out")
    limits = read_limits(limits_path)
    first = read_first(integrators, limits)
    sizes = sizing.load(sizes_path)
    lookups = Lookups(table_folder, sizes["finger"], kit)
    load_tables(lookups)
    log(origin(sizes_path))
    passives = measure_passives(sizes, folder, workers, kit, pdk_root, ngspice)
    predicted = [corner_of(condition) for condition in conditions]
    context = Context(limits, Model(lookups, passives, first), predicted, log)
    figures = predictions(context, sizes)
    records = benchrun.run(sizes_path, conditions, DCM, folder, workers, integrators, kit=kit, ngspice=ngspice)
    matches = compare(figures, records)
    text = "\n".join(comparison_lines(matches)) + "\n"
    files.write_all([(folder / "comparison.rst", text, "--out")])
    return figures, matches
