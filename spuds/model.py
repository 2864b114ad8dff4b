import math
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from . import bias, netlist, spec, tables
from . import sizes as sizing
from .errors import InputError

# CONDITIONS
PROCESSES = tables.CORNERS
TEMPERATURES = tables.TEMPERATURES
SUPPLIES = (1.71, 1.8, 1.89)  # V
PASSIVES = ("nom", "high", "low")
DCM = (-0.05, 0.0, 0.05)  # V, DAC common mode against the sensor's
# Least |vds| - |vdsat| of every device that must saturate, over every headroom condition
SATURATION_MARGIN = 0.05  # V

# PASSIVES
SEGMENT_CURRENT = 0.5e-6  # A, near the bias currents
# Start-up pull-up: no table reaches its length, so its current is the 4 um device's scaled by length
START_TABLE_LENGTH = 4.0

# SOLVER
SIDE_STEPS = 30
SIDE_TOLERANCE = 1e-4  # V, node change between steps
REFERENCE_TOLERANCE = 1e-6  # of the log of the reference current
STACK = ("tail", "pair", "pcas", "ncas", "sink")
CORE_DEVICES = ("ref_n", "ref_nk", "ref_p")
CORE_RESISTORS = ("ref_po", "ref_nd")
SHIFTS = {"tail": "shift_tail", "pair": "shift_pair", "sink": "shift_ncas"}  # device to the level shift that sets its margin


class SizeError(Exception):
    """A sizing that cannot meet a target or a headroom check, naming the device, corner and figure."""


class NoRoom(SizeError):
    """A sizing that placement cannot give its saturation margin, with the shortfall in V."""

    def __init__(self, message, shortfall):
        super().__init__(message)
        self.shortfall = shortfall


def changed(sizes, **changes):
    """A copy of the sizes with some devices, resistors or bench levels changed."""
    copy = {**sizes, "device": dict(sizes["device"]), "resistor": dict(sizes["resistor"]), "bench": dict(sizes["bench"])}
    for name, values in changes.items():
        if name == "bench":
            copy["bench"].update(values)
        else:
            group = "resistor" if name in sizing.RESISTOR_NAMES else "device"
            copy[group][name] = {**copy[group][name], **values}
    return copy


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    supply: float
    passives: str
    view: str = "kit"


def corner_of(condition, view="kit"):
    return Corner(condition.name, condition.process, condition.temperature, condition.supply, condition.passives, view)


def headroom_corners():
    """Every table corner at each supply and passive corner, in both resistor views."""
    return [Corner(f"{process}_{temperature:g}C_{supply:g}V_{passives}_{view}", process, temperature, supply, passives, view)
            for process in PROCESSES for temperature in TEMPERATURES for supply in SUPPLIES for passives in PASSIVES
            for view in ("kit", "card")]


SLOTS = {(process, float(temperature)): index for index, (process, temperature) in
         enumerate((process, temperature) for process in tables.CORNERS for temperature in tables.TEMPERATURES)}


class Points:
    """The corner of every point of a batch, with the slot of the table that each point reads."""

    def __init__(self, corners, table=None):
        self.corners = tuple(corners)
        self.table = np.array([SLOTS.get((corner.process, float(corner.temperature)), -1) for corner in self.corners], int) \
            if table is None else table
        self.supply = np.array([corner.supply for corner in self.corners], float)

    def __len__(self):
        return len(self.corners)

    def take(self, index):
        index = np.atleast_1d(index)
        return Points([self.corners[item] for item in index], self.table[index])


# TABLES

READ = ("id", "gm", "gds", "gmbs", "cgs", "cgd", "cdd", "vdsat")  # quantities of a bias point


class Grid:
    """One device at one length over the tables of every process and temperature, each filled when a point first
    reads it. Each quantity is interpolated in the log of L once, so that a batch of points reads it trilinearly in
    VGS, VDS and VSB, as the tables' own interpolator reads it in all four axes."""

    def __init__(self, device, l, lookups):
        self.device, self.l, self.lookups = device, l, lookups
        self.tables = [None] * len(SLOTS)
        self.values = None  # slot, VGS, VDS, VSB, quantity
        self.axes = None

    def fill(self, slots):
        for slot in np.unique(slots):
            if slot < 0:
                raise InputError(self.lookups.folder, "(tables)", "hold no table at a temperature or process that spuds "
                                                                  "tables does not sweep")
            if self.tables[slot] is None:
                self._plane(slot)

    def _plane(self, slot):
        process, temperature = next(key for key, index in SLOTS.items() if index == slot)
        table = self.lookups.table(self.device, process, temperature)
        first = next((item for item in self.tables if item is not None), None)
        if first is None:
            table.check_point("id", l=self.l, vgs=table.axes["vgs"][0], vds=table.axes["vds"][0], vsb=table.axes["vsb"][0])
            self.axes = {axis: table.axes[axis] for axis in ("vgs", "vds", "vsb")}
            self.lengths = table.axes["l"]
        else:
            for axis in tables.AXES:
                if not np.array_equal(table.axes[axis], first.axes[axis]):
                    raise InputError(table.path, axis, f"differs from the {axis} axis of the {first} table, so the two "
                                                       "cannot be read in one batch")
        logarithmic = np.array([bool(np.all(table.data[name] > 0)) for name in READ])
        if not logarithmic[0]:
            raise InputError(table.path, "id", "holds a current at or below zero, so its curves cannot be read in logs")
        lengths = np.log(self.lengths)
        x = math.log(min(max(self.l, self.lengths[0]), self.lengths[-1]))
        index = int(np.clip(np.searchsorted(lengths, x) - 1, 0, len(lengths) - 2))
        weight = (x - lengths[index]) / (lengths[index + 1] - lengths[index])
        stacked = []
        for name, log in zip(READ, logarithmic):
            low, high = table.data[name][index], table.data[name][index + 1]
            if log:
                low, high = np.log(low), np.log(high)
            stacked.append(low * (1 - weight) + high * weight)
        if self.values is None:
            self.values = np.full((len(SLOTS), *stacked[0].shape, len(READ)), np.nan)
            self.logarithmic = np.zeros((len(SLOTS), len(READ)), bool)
        self.values[slot] = np.stack(stacked, -1)
        self.logarithmic[slot] = logarithmic
        self.tables[slot] = table

    def _cell(self, axis, values):
        grid = self.axes[axis]
        values = np.clip(values, grid[0], grid[-1])
        index = np.clip(np.searchsorted(grid, values) - 1, 0, len(grid) - 2)
        return index, (values - grid[index]) / (grid[index + 1] - grid[index])

    def check(self, points, axis, values):
        """Refuses a point outside an axis, as the table itself refuses it."""
        grid = self.axes[axis]
        bad = ~((values >= grid[0] - 1e-9) & (values <= grid[-1] + 1e-9))
        if bad.any():
            first = int(np.argmax(bad))
            table = self.tables[points.table[first]]
            raise InputError(table.path, axis, f"{values[first]:g} {tables.UNITS[axis]} is outside the swept {grid[0]:g} to "
                                               f"{grid[-1]:g} {tables.UNITS[axis]} of the {table} table")

    def curves(self, points, vds, vsb):
        """The log of the drain current of one finger along the whole VGS axis at each point."""
        i, t = self._cell("vds", vds)
        j, u = self._cell("vsb", vsb)
        values = self.values[..., 0]
        table = points.table
        return ((values[table, :, i, j].T * (1 - t) * (1 - u) + values[table, :, i, j + 1].T * (1 - t) * u
                 + values[table, :, i + 1, j].T * t * (1 - u) + values[table, :, i + 1, j + 1].T * t * u).T)

    def read(self, points, vgs, vds, vsb):
        """Every quantity of one finger at each point."""
        cells = [self._cell(axis, values) for axis, values in (("vgs", vgs), ("vds", vds), ("vsb", vsb))]
        table = points.table
        total = 0.0
        for corner in range(8):
            steps = [(corner >> shift) & 1 for shift in (2, 1, 0)]
            weight = 1.0
            for (index, fraction), step in zip(cells, steps):
                weight = weight * (fraction if step else 1 - fraction)
            total = total + self.values[table, cells[0][0] + steps[0], cells[1][0] + steps[1], cells[2][0] + steps[2]] * weight[:, None]
        logarithmic = self.logarithmic[table]
        with np.errstate(over="ignore"):
            return {name: np.where(logarithmic[:, column], np.exp(total[:, column]), total[:, column])
                    for column, name in enumerate(READ)}


class Lookups:
    """The tables of every process and temperature, loaded once, with a count of the points read."""

    GRIDS = 16  # grids kept at once, about 33 MB each, because a search asks for new lengths at every trial

    def __init__(self, folder=tables.FOLDER, widths=None, kit="sky130A"):
        self.folder = Path(folder)
        self.widths = widths or {}
        self.kit = kit
        self.loaded = {}
        self.grids = {}
        self.count = 0

    def table(self, device, process, temperature):
        key = (device, process, float(temperature))
        if key not in self.loaded:
            table = tables.load(device, process, float(temperature), self.folder, kit=self.kit)
            wanted = self.widths.get(device)
            if wanted is not None and abs(table.width - wanted) > 1e-9:
                raise InputError(table.path, "width", f"is {table.width:g} um, but the sizes give {device} fingers of {wanted:g} um")
            self.loaded[key] = table
        return self.loaded[key]

    def grid(self, device, l, points):
        key = (device, float(l))
        if key not in self.grids:
            if len(self.grids) >= self.GRIDS:
                del self.grids[next(iter(self.grids))]
            self.grids[key] = Grid(device, l, self)
        self.grids[key].fill(points.table)
        return self.grids[key]

    def states(self, device, l, fingers, points, current, vds, vsb=0.0, name=""):
        """The bias point of a device of whole fingers carrying a current at each point: VGS found on the table's
        current curve."""
        grid = self.grid(device, l, points)
        current, vds, vsb = (np.broadcast_to(np.asarray(value, float), (len(points),)) for value in (current, vds, vsb))
        read_vds = np.clip(vds, grid.axes["vds"][0], grid.axes["vds"][-1])
        read_vsb = np.clip(vsb, grid.axes["vsb"][0], grid.axes["vsb"][-1])
        self.count += 2 * len(points)
        logs = grid.curves(points, read_vds, read_vsb)
        wanted = current / fingers
        with np.errstate(divide="ignore", invalid="ignore"):
            target = np.log(wanted)
        outside = ~((logs[:, 0] < target) & (target < logs[:, -1]))
        if outside.any():
            first = int(np.argmax(outside))
            table = grid.tables[points.table[first]]
            raise SizeError(f"{name or device}: {wanted[first] * 1e6:.4g} uA a finger lies outside the "
                            f"{math.exp(logs[first, 0]) * 1e6:.3g} to {math.exp(logs[first, -1]) * 1e6:.3g} uA that the "
                            f"{table} table gives at L = {l:g} um")
        axis = grid.axes["vgs"]
        below = np.clip((logs < target[:, None]).sum(axis=1) - 1, 0, len(axis) - 2)
        rows = np.arange(len(points))
        low, high = logs[rows, below], logs[rows, below + 1]
        vgs = axis[below] + (target - low) / (high - low) * (axis[below + 1] - axis[below])
        read = grid.read(points, vgs, read_vds, read_vsb)
        return Device(name or device, device, l, fingers, current.copy(), vgs, vds.copy(), vsb.copy(),
                      *(fingers * read[key] for key in ("gm", "gds", "gmbs", "cgs", "cgd", "cdd")), read["vdsat"])

    def currents(self, device, l, fingers, points, vgs, vds, vsb=0.0):
        """The drain current of whole fingers at each point."""
        grid = self.grid(device, l, points)
        vgs, vds, vsb = (np.broadcast_to(np.asarray(value, float), (len(points),)) for value in (vgs, vds, vsb))
        grid.check(points, "vgs", vgs)
        grid.check(points, "vsb", vsb)
        read_vds = np.clip(vds, grid.axes["vds"][0], grid.axes["vds"][-1])
        self.count += len(points)
        return fingers * grid.read(points, vgs, read_vds, vsb)["id"]

    def state(self, device, process, temperature, l, fingers, current, vds, vsb=0.0, name=""):
        points = Points([Corner("", process, temperature, 0.0, "nom")])
        return self.states(device, l, fingers, points, current, vds, vsb, name).at(0)

    def current(self, device, process, temperature, l, fingers, vgs, vds, vsb=0.0):
        points = Points([Corner("", process, temperature, 0.0, "nom")])
        return float(self.currents(device, l, fingers, points, vgs, vds, vsb)[0])


def load_tables(lookups):
    """Every table the sizing reads, so that a missing or broken one is refused before any work."""
    for process in PROCESSES:
        for temperature in TEMPERATURES:
            for device in tables.DEVICES:
                lookups.table(device, process, temperature)


@dataclass
class Device:
    name: str
    model: str
    l: float
    fingers: int
    id: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    gmbs: float
    cgs: float
    cgd: float
    cdd: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat

    def at(self, index):
        """The device at one point, its figures as plain numbers."""
        return replace(self, **{item.name: float(getattr(self, item.name)[index]) for item in fields(self)[4:]})

    def take(self, index):
        return replace(self, **{item.name: getattr(self, item.name)[index] for item in fields(self)[4:]})

    @classmethod
    def stack(cls, devices):
        first = devices[0]
        return replace(first, **{item.name: np.array([getattr(device, item.name) for device in devices], float)
                                 for item in fields(first)[4:]})


# PASSIVES

def passives_deck(segments, process, passives, kit="sky130A", pdk_root=None):
    """Resistance of one segment of each resistor at each table temperature, and the MIM area capacitance."""
    lines = [f"* resistor segments and MIM capacitance, {process}, res/cap {passives}",
             *bias.model_lines(process, passives, kit, pdk_root)]
    for name, (model, width, length) in segments.items():
        lines += [f"i{name} 0 n{name} {SEGMENT_CURRENT:g}", netlist.resistor_line(f"x{name}", (f"n{name}", "0", "0"), model, width, length)]
    lines += ["vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}", "vmimarea mimarea 0 {sw_cap_mim_ca}",
              "vmimgrow mimgrow 0 {sw_cap_mim_dw*1e6}", ".control"]
    names = ["sheet", "mimarea", "mimgrow"]
    for index, temperature in enumerate(TEMPERATURES):
        lines += [f"option temp={temperature:g}", "op"]
        for name in segments:
            lines += [f"let r_{name}_{index} = v(n{name})/{SEGMENT_CURRENT:g}", f"print r_{name}_{index}"]
            names.append(f"r_{name}_{index}")
    lines += ["let sheet = v(sheet)", "let mimarea = v(mimarea)", "let mimgrow = v(mimgrow)", "print sheet mimarea mimgrow",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


@dataclass
class Passives:
    resistance: dict  # (process, passives, view, temperature, resistor) to ohm a segment
    mim: dict  # (process, passives) to (F/um^2, um added to each side)
    segments: dict = field(default_factory=dict)  # resistor to the (model, w, l) of the segment measured

    def covers(self, sizes):
        return all(self.segments.get(name) == (entry["model"], entry["w"], entry["l"])
                   for name, entry in sizes["resistor"].items())

    def check(self, name, entry):
        """A segment of another geometry than the one measured must be measured again, never read from these."""
        measured = self.segments.get(name)
        if measured is not None and measured != (entry["model"], entry["w"], entry["l"]):
            raise SizeError(f"{name}: the passive decks measured a {measured[0]} segment of {measured[1]:g} by {measured[2]:g} um, "
                            f"not the {entry['w']:g} by {entry['l']:g} um of these sizes, so they must run again")

    def segment(self, corner, name):
        return self.resistance[(corner.process, corner.passives, corner.view, float(corner.temperature), name)]

    def segments_at(self, points, name):
        return np.array([self.segment(corner, name) for corner in points.corners], float)

    def capacitance(self, corner, side):
        area, grow = self.mim[(corner.process, corner.passives)]
        return area * (side + grow) ** 2


def passive_folders():
    return [f"passives-{process}-{passives}" for process in PROCESSES for passives in PASSIVES]


def measure_passives(base, folder, workers=1, kit="sky130A", pdk_root=None, ngspice=("ngspice",)):
    """Runs the passive decks, one for each process and passive corner, and gives both resistor views. The process
    matters, because the kit's diffusion resistors follow the transistors' corner."""
    segments = {name: (entry["model"], entry["w"], entry["l"]) for name, entry in base["resistor"].items()}
    jobs, keys = [], []
    for process in PROCESSES:
        for passives in PASSIVES:
            text, names = passives_deck(segments, process, passives, kit, pdk_root)
            jobs.append((bias.run, (text, names, Path(folder) / f"passives-{process}-{passives}", ngspice,
                                    f"passives deck {process} {passives}")))
            keys.append((process, passives))
    resistance, mim = {}, {}
    for (process, passives), values in zip(keys, bias.parallel(jobs, workers)):
        mim[(process, passives)] = (values["mimarea"], values["mimgrow"])
        for index, temperature in enumerate(TEMPERATURES):
            for name, (model, _, _) in segments.items():
                ohms = values[f"r_{name}_{index}"]
                if not ohms > 0:
                    raise bias.RunError(f"passives deck: {name} reads {ohms:g} ohm at {temperature:g} C, {process}, "
                                        f"res/cap {passives}")
                resistance[(process, passives, "kit", temperature, name)] = ohms
                factor = bias.card_factor(values["sheet"], temperature) if model == "res_xhigh_po" else 1.0
                resistance[(process, passives, "card", temperature, name)] = ohms * factor
    return Passives(resistance, mim, dict(segments))


# ROOTS

def roots(function, low, high, xtol, rtol=4 * np.finfo(float).eps, steps=100):
    """Brent's method on many brackets at once, each stepped as scipy's brentq steps it. function(x, index) gives the
    values at x of the brackets in index."""
    xpre, xcur = np.array(low, float), np.array(high, float)
    everything = np.arange(len(xpre))
    fpre, fcur = function(xpre, everything), function(xcur, everything)
    xblk, fblk, spre, scur = (np.zeros_like(xpre) for _ in range(4))
    found = np.where(fpre == 0, xpre, np.where(fcur == 0, xcur, np.nan))
    active = (fpre != 0) & (fcur != 0)
    for _ in range(steps):
        if not active.any():
            return found
        fresh = active & (fpre != 0) & (fcur != 0) & (np.signbit(fpre) != np.signbit(fcur))
        xblk, fblk = np.where(fresh, xpre, xblk), np.where(fresh, fpre, fblk)
        spre, scur = np.where(fresh, xcur - xpre, spre), np.where(fresh, xcur - xpre, scur)
        swap = active & (np.abs(fblk) < np.abs(fcur))
        xpre, xcur, xblk = np.where(swap, xcur, xpre), np.where(swap, xblk, xcur), np.where(swap, xcur, xblk)
        fpre, fcur, fblk = np.where(swap, fcur, fpre), np.where(swap, fblk, fcur), np.where(swap, fcur, fblk)

        delta = (xtol + rtol * np.abs(xcur)) / 2
        bisect = (xblk - xcur) / 2
        done = active & ((fcur == 0) | (np.abs(bisect) < delta))
        found = np.where(done, xcur, found)
        active = active & ~done
        if not active.any():
            return found

        with np.errstate(all="ignore"):
            interpolated = -fcur * (xcur - xpre) / (fcur - fpre)
            dpre, dblk = (fpre - fcur) / (xpre - xcur), (fblk - fcur) / (xblk - xcur)
            extrapolated = -fcur * (fblk * dblk - fpre * dpre) / (dblk * dpre * (fblk - fpre))
        tried = (np.abs(spre) > delta) & (np.abs(fcur) < np.abs(fpre))
        trial = np.where(xpre == xblk, interpolated, extrapolated)
        good = tried & (2 * np.abs(trial) < np.minimum(np.abs(spre), 3 * np.abs(bisect) - delta))
        spre, scur = np.where(active, np.where(good, scur, bisect), spre), np.where(active, np.where(good, trial, bisect), scur)
        xpre, fpre = np.where(active, xcur, xpre), np.where(active, fcur, fpre)
        step = np.where(np.abs(scur) > delta, scur, np.where(bisect > 0, delta, -delta))
        xcur = np.where(active, xcur + step, xcur)
        index = np.flatnonzero(active)
        fcur = fcur.copy()
        fcur[index] = function(xcur[index], index)
    if active.any():
        raise SizeError(f"ref_nk: the reference did not converge in {steps} steps")
    return found


# OPERATING POINT

def _device(sizes, name):
    entry = sizes["device"][name]
    return entry["model"], entry["l"], entry["fingers"]


def _resistors(sizes, passives, points, name):
    entry = sizes["resistor"][name]
    passives.check(name, entry)
    return entry["segments"] * passives.segments_at(points, name)


def _diodes(lookups, points, model, l, fingers, current, name, vsb=0.0):
    """A device whose gate is tied to its drain, found by updating vds to the vgs it gives."""
    vgs = np.full(len(points), 0.6)
    for _ in range(3):
        state = lookups.states(model, l, fingers, points, current, vgs, vsb, name)
        vgs = state.vgs
    return state


def solve_references(sizes, lookups, passives, points):
    """Current of the constant-gm reference at each corner: ref_n's VGS equals ref_nk's plus the drop across the
    resistor."""
    n_model, n_l, n_f = _device(sizes, "ref_n")
    k_model, k_l, k_f = _device(sizes, "ref_nk")
    p_model, p_l, p_f = _device(sizes, "ref_p")
    resistance = _resistors(sizes, passives, points, "ref_po") + _resistors(sizes, passives, points, "ref_nd")

    def states(current, index):
        some = points.take(index)
        ref_n = _diodes(lookups, some, n_model, n_l, n_f, current, "ref_n")
        ref_p = _diodes(lookups, some, p_model, p_l, p_f, current, "ref_p")
        drop = current * resistance[index]
        ref_nk = lookups.states(k_model, k_l, k_f, some, current, some.supply - ref_p.vgs - drop, drop, "ref_nk")
        return ref_n, ref_nk, ref_p, drop

    def balance(log_current, index):
        ref_n, ref_nk, _, drop = states(np.exp(log_current), index)
        return ref_n.vgs - ref_nk.vgs - drop

    everything = np.arange(len(points))
    low, high = np.full(len(points), math.log(2e-9)), np.log(np.minimum(20e-6, 0.6 / resistance))
    bracketed = (balance(low, everything) > 0) & (0 > balance(high, everything))
    if not bracketed.all():
        first = int(np.argmin(bracketed))
        raise SizeError(f"ref_nk: the reference has no operating point between {math.exp(low[first]) * 1e6:.3g} and "
                        f"{math.exp(high[first]) * 1e6:.3g} uA at {points.corners[first].name}")
    reference = np.exp(roots(balance, low, high, REFERENCE_TOLERANCE))
    ref_n, ref_nk, ref_p, _ = states(reference, everything)
    return reference, ref_n, ref_nk, ref_p


class References:
    """The constant-gm core at a set of corners, solved once for each core that a sizing gives it."""

    def __init__(self, lookups, passives):
        self.lookups, self.passives = lookups, passives
        self.solved = {}

    def many(self, sizes, points):
        core = (points.corners, *(repr(sizes["device"][name]) for name in CORE_DEVICES),
                *(repr(sizes["resistor"][name]) for name in CORE_RESISTORS))
        if core not in self.solved:
            self.solved[core] = solve_references(sizes, self.lookups, self.passives, points)
        return self.solved[core]

    def __call__(self, sizes, corner):
        reference, ref_n, ref_nk, ref_p = self.many(sizes, Points([corner]))
        return float(reference[0]), ref_n.at(0), ref_nk.at(0), ref_p.at(0)


@dataclass
class Bias:
    points: Points
    reference: np.ndarray
    nb: np.ndarray
    pb: np.ndarray  # VSG of the reference mirror
    branch_vicm: np.ndarray  # replica sinks
    branch_vbpc: np.ndarray
    ncas_source: np.ndarray
    start: np.ndarray
    vbcm: np.ndarray
    vbnc: np.ndarray
    vicm: np.ndarray
    vbpc: np.ndarray
    devices: dict = field(default_factory=dict)

    LEVELS = ("reference", "nb", "pb", "branch_vicm", "branch_vbpc", "ncas_source", "start", "vbcm", "vbnc", "vicm", "vbpc")

    @property
    def bias_current(self):
        return 2 * self.reference + self.branch_vicm + self.branch_vbpc + self.ncas_source + self.start

    @property
    def corner(self):
        return self.points.corners[0]

    def take(self, index):
        """The bias of every point, each point at its corner's index."""
        return Bias(self.points.take(index), *(getattr(self, name)[index] for name in self.LEVELS),
                    {name: device.take(index) for name, device in self.devices.items()})

    def at(self, index):
        """The bias of one corner, its levels as plain numbers, for the figures of that corner."""
        return Bias(self.points.take([index]), *(float(getattr(self, name)[index]) for name in self.LEVELS),
                    {name: device.at(index) for name, device in self.devices.items()})

    @classmethod
    def stack(cls, states):
        return Bias(Points([state.corner for state in states]),
                    *(np.array([getattr(state, name) for state in states], float) for name in cls.LEVELS),
                    {name: Device.stack([state.devices[name] for state in states]) for name in states[0].devices})


def solve_biases(sizes, lookups, passives, points, references=None):
    """The constant-gm reference, its mirrors and the replica levels at every corner of a batch."""
    if references:
        reference, ref_n, ref_nk, ref_p = references.many(sizes, points)
    else:
        reference, ref_n, ref_nk, ref_p = solve_references(sizes, lookups, passives, points)
    nb, pb, vdd = ref_n.vgs, ref_p.vgs, points.supply

    # START-UP PULL-UP
    s_model, s_l, s_f = _device(sizes, "start_pull")
    start = lookups.currents(s_model, START_TABLE_LENGTH, s_f, points, np.minimum(vdd - nb, 1.8), vdd / 2) * \
        START_TABLE_LENGTH / (2 * s_l)

    # MIRRORS AND REPLICAS
    rs_model, rs_l, rs_f = _device(sizes, "rep_sink")
    cs_model, cs_l, cs_f = _device(sizes, "ncas_src")
    sb_model, sb_l, sb_f = _device(sizes, "sink_bias")
    rp_model, rp_l, rp_f = _device(sizes, "rep_pair")
    rc_model, rc_l, rc_f = _device(sizes, "rep_pcas")
    shift_tail = _resistors(sizes, passives, points, "shift_tail")
    shift_pair = _resistors(sizes, passives, points, "shift_pair")
    shift_ncas = _resistors(sizes, passives, points, "shift_ncas")
    vicm, vbpc, vbnc = vdd / 3, vdd / 3, vdd / 3
    for _ in range(4):
        branch_one = lookups.currents(rs_model, rs_l, rs_f, points, nb, vicm)
        branch_two = lookups.currents(rs_model, rs_l, rs_f, points, nb, vbpc)
        ncas_source = lookups.currents(cs_model, cs_l, cs_f, points, pb, vdd - vbnc)
        sink_bias = _diodes(lookups, points, sb_model, sb_l, sb_f, ncas_source, "sink_bias")
        vbcm = sink_bias.vgs
        vbnc = vbcm + ncas_source * shift_ncas
        source_replica = vdd - (branch_one + branch_two) * shift_tail
        rep_pair = _diodes(lookups, points, rp_model, rp_l, rp_f, branch_one, "rep_pair")
        vicm = source_replica - rep_pair.vgs
        pcas_source = source_replica - branch_two * shift_pair
        rep_pcas = _diodes(lookups, points, rc_model, rc_l, rc_f, branch_two, "rep_pcas", vdd - pcas_source)
        vbpc = pcas_source - rep_pcas.vgs
    rep_sink_one = lookups.states(rs_model, rs_l, rs_f, points, branch_one, vicm, 0.0, "rep_sink")
    rep_sink_two = lookups.states(rs_model, rs_l, rs_f, points, branch_two, vbpc, 0.0, "rep_sink")
    ncas_src = lookups.states(cs_model, cs_l, cs_f, points, ncas_source, vdd - vbnc, 0.0, "ncas_src")
    devices = {"ref_n": ref_n, "ref_nk": ref_nk, "ref_p": ref_p, "rep_sink_vicm": rep_sink_one, "rep_sink_vbpc": rep_sink_two,
               "ncas_src": ncas_src, "sink_bias": sink_bias, "rep_pair": rep_pair, "rep_pcas": rep_pcas}
    return Bias(points, reference, nb, pb, branch_one, branch_two, ncas_source, start, vbcm, vbnc, vicm, vbpc, devices)


def solve_bias(sizes, lookups, passives, corner, references=None):
    """The bias of one corner, its levels as plain numbers."""
    return solve_biases(sizes, lookups, passives, Points([corner]), references).at(0)


@dataclass
class Side:
    out: float
    tail: Device
    pair: Device
    pcas: Device
    ncas: Device
    sink: Device
    tail_node: float
    dn: float
    sn: float

    @property
    def resistance(self):
        pcas, pair, ncas, sink = self.pcas, self.pair, self.ncas, self.sink
        up = 1 / pcas.gds + (1 / pair.gds) * (1 + (pcas.gm + pcas.gmbs) / pcas.gds)
        down = 1 / ncas.gds + (1 / sink.gds) * (1 + (ncas.gm + ncas.gmbs) / ncas.gds)
        return up * down / (up + down)

    def at(self, index):
        return Side(float(self.out[index]), *(getattr(self, name).at(index) for name in STACK), float(self.tail_node[index]),
                    float(self.dn[index]), float(self.sn[index]))


def solve_sides(sizes, lookups, state, dcm, out):
    """Sides of the signal path, one a point of a bias batch, with the output held at out and the inputs at
    vicm + dcm. Each point stops stepping once its nodes settle, as a lone point would."""
    points, vdd = state.points, state.points.supply
    dcm, out = (np.broadcast_to(np.asarray(value, float), (len(points),)) for value in (dcm, out))
    t_model, t_l, t_f = _device(sizes, "tail")
    p_model, p_l, p_f = _device(sizes, "pair")
    c_model, c_l, c_f = _device(sizes, "pcas")
    n_model, n_l, n_f = _device(sizes, "ncas")
    s_model, s_l, s_f = _device(sizes, "sink")
    # The replicas stand in for the pair and the PMOS cascode, so their levels start the search.
    tail_node = state.vicm + dcm + state.devices["rep_pair"].vgs
    dn = state.vbpc + state.devices["rep_pcas"].vgs
    sn = state.vbnc - state.devices["sink_bias"].vgs
    tail_current = np.zeros(len(points))
    active = np.ones(len(points), bool)
    for _ in range(SIDE_STEPS):
        index = np.flatnonzero(active)
        if not index.size:
            break
        some = points.take(index)
        node, drain, source = tail_node[index], dn[index], sn[index]
        tail_current[index] = lookups.currents(t_model, t_l, t_f, some, state.pb[index], vdd[index] - node)
        half = tail_current[index] / 2
        pair = lookups.states(p_model, p_l, p_f, some, half, node - drain, 0.0, "pair")
        tail_node[index] = state.vicm[index] + dcm[index] + pair.vgs
        # Near triode each cascode's source swings back by nearly as much as it moved, so those steps are halved.
        pcas = lookups.states(c_model, c_l, c_f, some, half, drain - out[index], vdd[index] - drain, "pcas")
        dn[index] = (drain + state.vbpc[index] + pcas.vgs) / 2
        ncas = lookups.states(n_model, n_l, n_f, some, half, out[index] - source, source, "ncas")
        sn[index] = (source + state.vbnc[index] - ncas.vgs) / 2
        moved = np.maximum.reduce([np.abs(tail_node[index] - node), np.abs(dn[index] - drain), np.abs(sn[index] - source)])
        active[index[moved < SIDE_TOLERANCE]] = False
    if active.any():
        first = int(np.argmax(active))
        raise SizeError(f"pair: the signal path at {points.corners[first].name} with the output at {out[first]:.3f} V did "
                        f"not settle in {SIDE_STEPS} steps")
    half = tail_current / 2
    pair = lookups.states(p_model, p_l, p_f, points, half, tail_node - dn, 0.0, "pair")
    pcas = lookups.states(c_model, c_l, c_f, points, half, dn - out, vdd - dn, "pcas")
    ncas = lookups.states(n_model, n_l, n_f, points, half, out - sn, sn, "ncas")
    tail = lookups.states(t_model, t_l, t_f, points, tail_current, vdd - tail_node, 0.0, "tail")
    sink = lookups.states(s_model, s_l, s_f, points, half, sn, 0.0, "sink")
    return Side(out.copy(), tail, pair, pcas, ncas, sink, tail_node, dn, sn)


def solve_side(sizes, lookups, state, dcm, out):
    """One side of the signal path at one corner, with its output held at out and the inputs at vicm + dcm."""
    return solve_sides(sizes, lookups, Bias.stack([state]), dcm, out).at(0)


# FIGURES

@dataclass
class Figures:
    corner: Corner
    dcm: float
    gm: float
    id: float
    tail: float
    supply: float
    gain_db: float
    ugf: float
    pole: float
    phase_margin: float
    settling: float
    vicm: float
    margins: dict
    halved_ugf: float


def loads(first, sizes, passives, corner):
    """Both bench loads of one side, every capacitor a MIM of the bench's size, in F."""
    def mim(pf):
        return passives.capacitance(corner, math.sqrt(pf * 1e-12 / 2e-15) - 0.15)

    def own(name):
        entry = sizes["capacitor"][name]
        area, grow = passives.mim[(corner.process, corner.passives)]
        return entry["units"] * area * (entry["w"] + grow) * (entry["l"] + grow)

    ci, cs, cin, cw, cs2 = (mim(first[key]) for key in ("ci_pf", "cs_pf", "cin_pf", "wiring_pf", "next_cs_pf"))
    integration = ci * (cs + cin) / (ci + cs + cin) + cw + own("cc") + own("cr")
    sampling = ci * cin / (ci + cin) + cw + own("cc") + cs2
    return integration, sampling


def settling_error(slew, tau, kick, duration):
    """Error against the step at the end of phase 2, the output slewing while far from its final value."""
    distance = 1 + kick
    if distance <= slew * tau:
        return distance * math.exp(-duration / tau)
    slewing = (distance - slew * tau) / slew
    if slewing >= duration:
        return distance - slew * duration
    return slew * tau * math.exp(-(duration - slewing) / tau)


def phase_margin(side, ugf):
    """90 deg less the phase of the two cascode nodes at ugf."""
    pcas, pair, ncas, sink = side.pcas, side.pair, side.ncas, side.sink
    # The source junction of each cascode is taken equal to its drain junction.
    upper = (pcas.gm + pcas.gmbs) / (2 * math.pi * (pair.cdd + pcas.cgs + pcas.cdd - pcas.cgd))
    lower = (ncas.gm + ncas.gmbs) / (2 * math.pi * (sink.cdd + ncas.cgs + ncas.cdd - ncas.cgd))
    return 90 - math.degrees(math.atan(ugf / upper)) - math.degrees(math.atan(ugf / lower)), min(upper, lower)


def evaluate(sizes, lookups, passives, first, corner, dcm, state=None, wiring=0.0):
    """Predicted figures of one corner and dcm, as the ac and settling benches measure them."""
    state = state or solve_bias(sizes, lookups, passives, corner)
    vcm = sizes["bench"]["vcm"]
    swing = first["range_v"]
    sides = solve_sides(sizes, lookups, Bias.stack([state] * 3), dcm, np.array([vcm, vcm + swing, vcm - swing]))
    middle, high, low = (sides.at(index) for index in range(3))
    gm = middle.pair.gm
    gains = [gm * middle.resistance, gm * (high.resistance + low.resistance) / 2]
    integration, sampling = loads(first, sizes, passives, corner)
    own = middle.pcas.cdd + middle.ncas.cdd
    ugf = gm / (2 * math.pi * (integration + own + wiring))
    ugf_sampling = gm / (2 * math.pi * (sampling + own + wiring))
    margin_integration, pole = phase_margin(middle, ugf)
    margin_sampling, _ = phase_margin(middle, ugf_sampling)
    tail = middle.tail.id
    slew = tail / ((integration + own + wiring) * first["step_v"])
    tau = spec.time_constant(first["beta_integration"], ugf)
    error = settling_error(slew, tau, first["kick_ratio"], first["settle_time_ns"] * 1e-9)
    halved = lookups.state(middle.pair.model, corner.process, corner.temperature, middle.pair.l, middle.pair.fingers // 2,
                           middle.pair.id, middle.pair.vds, 0.0, "halved pair")
    margins = {name: min(getattr(side, name).margin for side in (middle, high, low)) for name in STACK}
    return Figures(corner, dcm, gm, middle.pair.id, tail, tail + state.bias_current, 20 * math.log10(min(gains)), ugf, pole,
                   min(margin_integration, margin_sampling), 100 * error, state.vicm, margins,
                   halved.gm / (2 * math.pi * (integration + own + wiring)))


# HEADROOM

@dataclass
class Headroom:
    corner: Corner
    dcm: float
    out: float
    device: str
    margin: float


def output_shift(state, side):
    """Output common mode above vcm where the switched-capacitor loop rests: the sink gate level less vbcm."""
    return side.sink.vgs - state.vbcm


def ends(sizes, lookups, state, swing):
    """Each corner of a bias batch at both ends of the DAC common mode, first with the output at vcm, then at both
    ends of the swing about where the loop rests. Points run corner by corner, dcm by dcm."""
    count, vcm = len(state.points), sizes["bench"]["vcm"]
    corner = np.repeat(np.arange(count), 2)
    dcm = np.tile([DCM[0], DCM[-1]], count)
    at = state.take(corner)
    middle = solve_sides(sizes, lookups, at, dcm, vcm)
    shift = output_shift(at, middle)
    twice = np.repeat(np.arange(2 * count), 2)
    outs = np.column_stack([vcm + shift - swing, vcm + shift + swing]).ravel()
    swung = solve_sides(sizes, lookups, at.take(twice), dcm[twice], outs)
    return corner, dcm, middle, shift, twice, swung


def headroom(sizes, lookups, passives, first, corners, references=None, swing=None, bias=None):
    """The least saturation margin of each device at each corner, dcm and end of the output swing."""
    swing = first["range_v"] if swing is None else swing
    points = Points(corners)
    state = bias(sizes, points) if bias else solve_biases(sizes, lookups, passives, points, references)
    corner, dcm, _, _, twice, swung = ends(sizes, lookups, state, swing)
    margins = {name: getattr(swung, name).margin for name in STACK}
    found = []
    for index, where in enumerate(points.corners):
        for name, device in state.devices.items():
            found.append(Headroom(where, 0.0, math.nan, name, float(device.margin[index])))
        for point in np.flatnonzero(corner[twice] == index):
            found += [Headroom(where, float(dcm[twice[point]]), float(swung.out[point]), name, float(margins[name][point]))
                      for name in STACK]
    return found


def least(found):
    """The headroom check with the smallest margin. An empty list is never a pass."""
    if not found:
        raise SizeError("headroom: no margin was computed")
    for item in found:
        if not math.isfinite(item.margin):
            raise SizeError(f"{item.device}: saturation margin {item.margin} at {item.corner.name} is not a number")
    return min(found, key=lambda item: item.margin)


# PLACEMENT

def place(sizes, lookups, passives, first, corners, bias):
    """Shift segments for the tail, pair and sink margins, then vcm in the middle of the output window. bias gives the
    bias batch of a sizing at a set of corners."""
    swing = first["range_v"]
    least_count, greatest = sizing.BOUNDS["resistor"]["res_xhigh_po"]["segments"]
    points = Points(corners)
    for _ in range(6):
        state = bias(sizes, points)
        currents = {"shift_tail": state.branch_vicm + state.branch_vbpc, "shift_pair": state.branch_vbpc,
                    "shift_ncas": state.ncas_source}
        corner = np.repeat(np.arange(len(points)), 2)
        dcm = np.tile([DCM[0], DCM[-1]], len(points))
        side = solve_sides(sizes, lookups, state.take(corner), dcm, sizes["bench"]["vcm"])
        changes = {}
        for device, resistor in SHIFTS.items():
            step = (currents[resistor] * passives.segments_at(points, resistor))[corner]
            margin = getattr(side, device).margin
            count = sizes["resistor"][resistor]["segments"] + (SATURATION_MARGIN - margin) / step
            # The first point of the greatest count names the case, as a walk over the corners in order would.
            worst = int(np.argmax(count))
            whole = max(least_count, math.ceil(max(float(count[worst]), least_count) - 1e-6))
            if whole > greatest:
                raise NoRoom(f"{device}: saturation margin {margin[worst] * 1e3:.0f} mV at {points.corners[corner[worst]].name} "
                             f"with dcm = {dcm[worst] * 1e3:+.0f} mV needs {whole} segments of {resistor}, more than {greatest}",
                             float((count[worst] - greatest) * step[worst]))
            changes[resistor] = {"segments": whole}
        unchanged = all(sizes["resistor"][name]["segments"] == change["segments"] for name, change in changes.items())
        sizes = changed(sizes, **changes)
        if unchanged:
            break

    found = window(sizes, lookups, first, points, bias)
    if found.lowest > found.highest:
        raise NoRoom(f"vcm: the output swing of {swing * 1e3:.0f} mV a side leaves no room: {found.bottom} needs vcm of at "
                     f"least {found.floor:.3f} V and {found.top} at most {found.ceiling:.3f} V, margin "
                     f"{SATURATION_MARGIN * 1e3:.0f} mV", found.lowest - found.highest)
    return changed(sizes, bench={"vcm": round((found.lowest + found.highest) / 2 / 0.005) * 0.005})


@dataclass
class Window:
    lowest: float  # V, the least vcm that every corner and the output bounds allow
    highest: float
    floor: float  # V, the least vcm that saturation allows, at the point named by bottom
    ceiling: float
    bottom: str
    top: str


def window(sizes, lookups, first, points, bias):
    """The vcm that keeps both cascodes saturated at every corner and both ends of the output swing about where the
    loop rests, inside the output bounds."""
    swing = first["range_v"]
    state = bias(sizes, points)
    corner, dcm, _, shift, twice, swung = ends(sizes, lookups, state, swing)
    low, high = np.arange(0, len(twice), 2), np.arange(1, len(twice), 2)
    ceiling = swung.dn[high] - swung.pcas.vdsat[high] - SATURATION_MARGIN - shift - swing
    floor = swung.sn[low] + swung.ncas.vdsat[low] + SATURATION_MARGIN - shift + swing
    top, bottom = int(np.argmin(ceiling)), int(np.argmax(floor))
    where = lambda device, point: f"{device} at {points.corners[corner[point]].name} with dcm = {dcm[point] * 1e3:+.0f} mV"
    low_bound, high_bound = sizing.OUTPUT_WINDOW
    return Window(max(float(floor[bottom]), low_bound + swing), min(float(ceiling[top]), high_bound - swing),
                  float(floor[bottom]), float(ceiling[top]), where("ncas", bottom), where("pcas", top))


# MODEL

class Model:
    """The tables, passives and integrator of one sizing run, with the bias of each sizing and set of corners solved
    once."""

    def __init__(self, lookups, passives, first):
        self.lookups, self.passives, self.first = lookups, passives, first
        self.references = References(lookups, passives)
        self.solved = {}

    KEPT = 32  # bias batches kept, because a search asks for new sizes at every trial

    def biases(self, sizes, points):
        key = (points.corners, repr(sizes["device"]), repr(sizes["resistor"]))
        if key not in self.solved:
            if len(self.solved) >= self.KEPT:
                del self.solved[next(iter(self.solved))]
            self.solved[key] = solve_biases(sizes, self.lookups, self.passives, points, self.references)
        return self.solved[key]

    def bias(self, sizes, corner):
        return self.biases(sizes, Points([corner])).at(0)

    def figures(self, sizes, corner, dcm, wiring=0.0):
        return evaluate(sizes, self.lookups, self.passives, self.first, corner, dcm, self.bias(sizes, corner), wiring)

    def headroom(self, sizes, corners, swing=None):
        return headroom(sizes, self.lookups, self.passives, self.first, corners, swing=swing, bias=self.biases)

    def place(self, sizes, corners):
        return place(sizes, self.lookups, self.passives, self.first, corners, self.biases)

    def window(self, sizes, corners):
        return window(sizes, self.lookups, self.first, Points(corners), self.biases)
