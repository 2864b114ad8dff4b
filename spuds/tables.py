import math
import os
import re
import sys
import threading
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import bias, files, sizes
from .errors import InputError, shown

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "gmid"
SIZES = ROOT / "design" / "ota1" / "sizes.toml"

DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
POLARITY = {"nfet_01v8": 1, "pfet_01v8": -1, "pfet_01v8_lvt": -1}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 125.0)  # C
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)  # um, the kit's bin edges and points between
SHORT = {"lengths": (0.5, 0.7, 1.0, 1.5, 2.0), "corners": ("tt",), "temperatures": (27.0,)}

# Bias grid, magnitudes for both polarities
VGS = (0.0, 1.8, 0.025)  # V, start, stop, step
VDS = (0.05, 1.8, 0.05)
VSB = (0.0, 1.2, 0.1)

# Noise is a separate analysis at every point, some twenty times the cost of a DC point, so it runs at fewer VDS and VSB.
NOISE_VGS = VGS
NOISE_VDS = (0.1, 0.2, 0.4, 0.6, 0.9, 1.8)
NOISE_VSB = (0.0, 0.2, 0.4, 0.8, 1.2)

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
# The model's cgg, cgs, cgd and cdd leave out the overlap and junction capacitances, which it reports apart,
# and it gives cgs and cgd as -dQg/dVs and -dQg/dVd. The table keeps what the terminals see.
PARTS = ("cgso", "cgdo", "cgbo", "capbd")
CAPACITANCES = {"cgg": ((1, "cgg"), (1, "cgso"), (1, "cgdo"), (1, "cgbo")), "cgs": ((-1, "cgs"), (1, "cgso")),
                "cgd": ((-1, "cgd"), (1, "cgdo")), "cdd": ((1, "cdd"), (1, "cgdo"), (1, "capbd"))}
NOISE = ("sth", "sfl")  # A^2/Hz at 1 Hz, channel thermal and flicker
AXES = ("l", "vgs", "vds", "vsb")
UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V"}
RATIOS = ("id/w", "gm/id", "gm/gds", "ft", "cgg/w")
GENERATOR = "spuds tables"
RUN_FILES = (".spiceinit", "deck.sp", "ngspice.log")  # written in every run folder
RAW_FILES = ("dc.raw", "noise.raw")


def grid(start, stop, step):
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 6)


def noise_vgs():
    return grid(*NOISE_VGS)


def cell(device):
    return f"sky130_fd_pr__{device}"


def table_name(device, corner, temperature):
    return f"{device}-{corner}-{temperature:g}C.npz"


# DECKS

@dataclass(frozen=True)
class Job:
    device: str
    length: float  # um
    width: float  # um, one finger
    corner: str
    temperature: float  # C

    @property
    def name(self):
        return f"{self.device}-{self.corner}-{self.temperature:g}C-l{self.length:g}"


def _volts(value, polarity):
    return f"{polarity * value:.6g}"


def deck(job, kit="sky130A", pdk_root=None):
    """One batch deck: nested DC sweeps of VGS and VDS at each VSB, then noise on the coarser grid."""
    polarity = POLARITY[job.device]
    model = f"@m.xm.m{cell(job.device)}"
    vgs, vds = grid(*VGS), grid(*VDS)
    lines = [f"* {job.device} gm/ID table, L = {job.length:g} um, W = {job.width:g} um, {job.corner}, {job.temperature:g} C",
             *bias.model_lines(job.corner, "nom", kit, pdk_root),
             f".temp {job.temperature:g}",
             "",
             "* DEVICE, SOURCE AT GROUND",
             f"xm d g 0 b {cell(job.device)} w={job.width:g} l={job.length:g} nf=1",
             "vd dd 0 0",
             "vsense dd d 0",
             "vg g 0 0 ac 1",
             "vb b 0 0",
             "* drain current noise as a voltage across 1 Ohm",
             "hnoise out 0 vsense 1",
             "",
             ".control",
             "set filetype=binary",
             "set sqrnoise",
             "set appendwrite",
             "save " + " ".join(f"{model}[{name}]" for name in (*QUANTITIES, *PARTS)),
             ""]
    step_vgs, step_vds = polarity * VGS[2], polarity * VDS[2]
    for value in grid(*VSB):
        lines += [f"alter vb dc = {_volts(-value, polarity)}",
                  f"dc vg {_volts(vgs[0], polarity)} {_volts(vgs[-1], polarity)} {step_vgs:g} "
                  f"vd {_volts(vds[0], polarity)} {_volts(vds[-1], polarity)} {step_vds:g}",
                  "write dc.raw",
                  "destroy dc1"]

    count = len(noise_vgs()) * len(NOISE_VDS) * len(NOISE_VSB)
    lines += ["",
              "* NOISE",
              "unset appendwrite",
              "delete all",
              "setplot new",
              "set table = $curplot",
              f"let sth = vector({count})",
              f"let sfl = vector({count})",
              "let k = 0",
              "foreach vsb " + " ".join(_volts(-value, polarity) for value in NOISE_VSB),
              "  alter vb dc = $vsb",
              "  foreach vds " + " ".join(_volts(value, polarity) for value in NOISE_VDS),
              "    alter vd dc = $vds",
              "    foreach vgs " + " ".join(_volts(value, polarity) for value in noise_vgs()),
              "      alter vg dc = $vgs",
              "      noise v(out) vg lin 1 1 1 1",
              "      setplot noise1",
              f"      let thermal = onoise.m.xm.m{cell(job.device)}.id",
              f"      let flicker = onoise.m.xm.m{cell(job.device)}.1overf",
              "      setplot $table",
              "      let sth[k] = noise1.thermal",
              "      let sfl[k] = noise1.flicker",
              "      destroy noise1",
              "      let k = k + 1",
              "    end",
              "  end",
              "end",
              "write noise.raw sth sfl",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# RAW FILES

def read_raw(path):
    """Every plot of an ngspice binary raw file, as {vector name: values}."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise bias.RunError(f"{path}: ngspice wrote no raw file") from None
    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise bias.RunError(f"{path}: plot {len(plots) + 1} has no Binary: section, so the file is truncated")
        header = data[position:marker].decode(errors="replace")
        fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", header, re.MULTILINE))
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise bias.RunError(f"{path}: plot {len(plots) + 1} has no variable or point count") from None
        if fields.get("Flags", "").strip() != "real":
            raise bias.RunError(f"{path}: plot {len(plots) + 1} is {fields.get('Flags', 'unflagged')!r}, not real")
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1], re.MULTILINE)
        if len(names) != count:
            raise bias.RunError(f"{path}: plot {len(plots) + 1} lists {len(names)} variables, not {count}")
        start = marker + len(b"Binary:\n")
        end = start + 8 * count * points
        if end > len(data):
            raise bias.RunError(f"{path}: plot {len(plots) + 1} stops after {len(data) - start} of {end - start} bytes")
        values = np.frombuffer(data, "<f8", count * points, start).reshape(points, count)
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        position = end
    return plots


def _vector(plot, name, where):
    found = [values for key, values in plot.items() if key.endswith(f"[{name}]") or key.endswith(f"[{name}])")]
    if len(found) != 1:
        raise bias.RunError(f"{where}: the plot holds {len(found)} vectors of {name}")
    return found[0]


# SWEEP

def sweep(job, folder, ngspice=("ngspice",), kit="sky130A", pdk_root=None):
    """Runs one deck and returns its arrays, shaped (VGS, VDS, VSB) and (noise VGS, VDS, VSB)."""
    folder = Path(folder)
    for stale in RAW_FILES:
        (folder / stale).unlink(missing_ok=True)
    text = deck(job, kit, pdk_root)
    bias.run(text, [], folder, ngspice, source=job.name)

    vgs, vds, vsb = grid(*VGS), grid(*VDS), grid(*VSB)
    plots = read_raw(folder / "dc.raw")
    if len(plots) != len(vsb):
        raise bias.RunError(f"{folder / 'dc.raw'}: {len(plots)} DC sweeps, not one for each of the {len(vsb)} VSB values")
    values = {name: np.empty((len(vgs), len(vds), len(vsb))) for name in QUANTITIES}
    for index, plot in enumerate(plots):
        where = f"{folder / 'dc.raw'} (VSB = {vsb[index]:g} V)"
        scale = plot.get("v(v-sweep)")
        expected = np.tile(POLARITY[job.device] * vgs, len(vds))
        if scale is None or len(scale) != len(expected) or not np.allclose(scale, expected, atol=1e-9):
            raise bias.RunError(f"{where}: the VGS sweep is not the {len(vgs)} by {len(vds)} grid of the deck")
        read = {name: _vector(plot, name, where).reshape(len(vds), len(vgs)).T for name in (*QUANTITIES, *PARTS)}
        for name in QUANTITIES:
            parts = CAPACITANCES.get(name, ((1, name),))
            values[name][:, :, index] = sum(sign * read[part] for sign, part in parts)

    noise = read_raw(folder / "noise.raw")
    shape = (len(NOISE_VSB), len(NOISE_VDS), len(noise_vgs()))
    if len(noise) != 1 or any(len(noise[0].get(name, ())) != math.prod(shape) for name in NOISE):
        raise bias.RunError(f"{folder / 'noise.raw'}: the noise plot does not hold {math.prod(shape)} points of sth and sfl")
    for name in NOISE:
        values[name] = noise[0][name].reshape(shape).transpose(2, 1, 0)

    for name, data in values.items():
        if not np.all(np.isfinite(data)):
            raise bias.RunError(f"{job.name}: {name} is not finite at {np.count_nonzero(~np.isfinite(data))} points, see {folder}")
    if np.any(values["id"] <= 0):
        raise bias.RunError(f"{job.name}: the drain current is not positive at {np.count_nonzero(values['id'] <= 0)} points, "
                            f"see {folder}")
    for stale in RAW_FILES:
        (folder / stale).unlink()
    return values


def jobs(devices, lengths, corners, temperatures, widths):
    """Every deck of a sweep, the lengths below a device's least left out."""
    found = []
    for device in devices:
        least = sizes.KIT_LEAST[device]["l"]
        for corner in corners:
            for temperature in temperatures:
                found += [Job(device, length, widths[device], corner, temperature) for length in lengths if length >= least - 1e-9]
    return found


def widths(path=SIZES):
    """The finger width of each device class, from the sizes file."""
    return {device: float(sizes.load(path)["finger"][device]) for device in DEVICES}


def check_choices(devices, corners, temperatures, where="(command line)"):
    for field, values, known in (("--device", devices, DEVICES), ("--corner", corners, CORNERS)):
        for index, value in enumerate(values):
            if value not in known:
                raise InputError(where, field, f"{value!r} is not one of {', '.join(known)}")
            if value in values[:index]:
                raise InputError(where, field, f"{value!r} is given twice")
    for index, temperature in enumerate(temperatures):
        if not math.isfinite(temperature) or not bias.TEMPERATURES[0] <= temperature <= bias.TEMPERATURES[1]:
            raise InputError(where, "--temperature", f"{temperature:g} C is outside {bias.TEMPERATURES[0]:g} C to "
                                                     f"{bias.TEMPERATURES[1]:g} C")
        # Table names give the temperature to six digits, so two close values would race for one file.
        for earlier in temperatures[:index]:
            if earlier == temperature:
                raise InputError(where, "--temperature", f"{temperature:g} C is given twice")
            if f"{earlier:g}" == f"{temperature:g}":
                name = table_name(devices[0] if devices else DEVICES[0], corners[0] if corners else CORNERS[0], temperature)
                raise InputError(where, "--temperature", f"{earlier:.15g} C and {temperature:.15g} C both give the table "
                                                         f"name {name}, so one table would overwrite the other")


def check_request(devices, lengths, corners, temperatures, where="(command line)", given=True):
    """Refuses a bad sweep. Lengths that were given must all suit every device; the default list
    leaves each device's short ones out instead."""
    check_choices(devices, corners, temperatures, where)
    if len(set(lengths)) != len(lengths) or list(lengths) != sorted(lengths):
        raise InputError(where, "--length", f"{', '.join(f'{length:g}' for length in lengths)} must rise without a repeat")
    for length in lengths:
        if not math.isfinite(length) or not min(LENGTHS) <= length <= max(LENGTHS):
            raise InputError(where, "--length", f"{length:g} um is outside {min(LENGTHS):g} um to {max(LENGTHS):g} um")
    for device in devices:
        if len([length for length in lengths if length >= sizes.KIT_LEAST[device]["l"] - 1e-9]) < 2:
            raise InputError(where, "--length", f"{device} needs two lengths from {sizes.KIT_LEAST[device]['l']:g} um, "
                                                "so that a lookup can interpolate")
    for device in devices if given else ():
        least = sizes.KIT_LEAST[device]["l"]
        for length in lengths:
            if length < least - 1e-9:
                raise InputError(where, "--length", f"{length:g} um is below {least:g} um, the least length of {device}")


def check_run_files(folders, names=RUN_FILES, field="--out"):
    """Refuses a folder in place of a file that a run writes or clears."""
    for folder in folders:
        for name in names:
            path = Path(folder) / name
            if path.is_dir():
                raise InputError(path, field, "is a folder, not a file, so the run cannot write it")


class Progress:
    """A bar of the decks done, on stderr."""

    def __init__(self, total, stream=None, width=40):
        self.total, self.done, self.width = total, 0, width
        self.stream = stream or sys.stderr
        self.start = time.monotonic()
        self.lock = threading.Lock()
        self.show()

    def step(self):
        with self.lock:
            self.done += 1
            self.show()

    def show(self):
        filled = self.width * self.done // max(self.total, 1)
        elapsed = time.monotonic() - self.start
        end = "\n" if self.done == self.total else ""
        self.stream.write(f"\rtables [{'#' * filled}{'.' * (self.width - filled)}] {self.done}/{self.total} decks, "
                          f"{elapsed:.0f} s{end}")
        self.stream.flush()

    def end(self):
        """Closes the line of a bar that stopped short, so that whatever follows starts on a line of its own."""
        with self.lock:
            if self.done != self.total:
                self.stream.write("\n")
                self.stream.flush()


def build(devices=DEVICES, lengths=None, corners=CORNERS, temperatures=TEMPERATURES, out=FOLDER, workers=None,
          sizes_path=SIZES, kit="sky130A", pdk_root=None, ngspice=("ngspice",), progress=True, timings=None):
    """Sweeps every deck and writes one table for each device, corner and temperature. Without lengths the
    whole of LENGTHS is swept, each device from its own least length."""
    check_request(devices, LENGTHS if lengths is None else lengths, corners, temperatures, given=lengths is not None)
    lengths = LENGTHS if lengths is None else tuple(lengths)
    out = Path(out)
    runs = out / "runs"
    finger = widths(sizes_path)
    for corner in corners:
        bias.model_lines(corner, "nom", kit, pdk_root)
    todo = jobs(devices, lengths, corners, temperatures, finger)
    names = sorted({table_name(job.device, job.corner, job.temperature) for job in todo})

    # Outputs, all before the first deck
    files.check_apart([*((out / name, "--out", "file") for name in names), (runs, "--out", "folder")],
                      [(sizes_path, "--sizes")])
    files.check_folder(out, "--out")
    for name in names:
        files.check(out / name, "--out")
    files.check_runs(runs, [job.name for job in todo], "--out")
    check_run_files((runs / job.name for job in todo), (*RUN_FILES, *RAW_FILES))

    bar = Progress(len(todo)) if progress else None

    def one(job):
        began = time.monotonic()
        values = sweep(job, runs / job.name, ngspice, kit, pdk_root)
        if timings is not None:
            timings[job.name] = time.monotonic() - began
        if bar:
            bar.step()
        return values

    # A failed deck leaves the bar part drawn, and its refusal would be printed on the same line.
    try:
        results = dict(zip(todo, bias.parallel([(one, (job,)) for job in todo], workers)))
    except BaseException:
        if bar:
            bar.end()
        raise

    written = []
    for name in names:
        group = [job for job in todo if table_name(job.device, job.corner, job.temperature) == name]
        first = group[0]
        arrays = {key: np.stack([results[job][key] for job in group]) for key in (*QUANTITIES, *NOISE)}
        written.append(save(out / name, first.device, first.corner, first.temperature, first.width,
                            [job.length for job in group], arrays, kit))
    return written


def save(path, device, corner, temperature, width, lengths, arrays, kit="sky130A"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f".{path.name}.part")
    with open(part, "wb") as stream:
        np.savez_compressed(stream, generator=GENERATOR, device=device, corner=corner, kit=kit,
                            temperature=temperature, width=width, l=np.array(lengths, float),
                            vgs=grid(*VGS), vds=grid(*VDS), vsb=grid(*VSB),
                            noise_vgs=noise_vgs(), noise_vds=np.array(NOISE_VDS), noise_vsb=np.array(NOISE_VSB),
                            **arrays)
    os.replace(part, path)
    return path


# LOOKUP

class Table:
    """One device at one corner and temperature, read by bias point or by gm/ID."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as data:
                stored = {key: data[key] for key in data.files}
        except FileNotFoundError:
            raise InputError(self.path, "(file)", "does not exist; spuds tables writes it") from None
        except IsADirectoryError:
            raise InputError(self.path, "(file)", "is a folder, not a table") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise InputError(self.path, "(file)", f"is truncated or not a table ({error})") from None
        wanted = ("device", "corner", "kit", "temperature", "width", *AXES, "noise_vgs", "noise_vds", "noise_vsb",
                  *QUANTITIES, *NOISE)
        for key in wanted:
            if key not in stored:
                raise InputError(self.path, key, "is missing, so the table is not complete")
        self.device, self.corner, self.kit = (str(stored[key]) for key in ("device", "corner", "kit"))
        self.temperature = self._number(stored, "temperature", "C", math.isfinite, "a finite number")
        self.width = self._number(stored, "width", "um", lambda value: math.isfinite(value) and value > 0,
                                  "a finite number above 0")
        self.axes = {axis: self._floats(stored, axis) for axis in AXES}
        self.noise_axes = {"l": self.axes["l"], **{axis: self._floats(stored, f"noise_{axis}") for axis in AXES[1:]}}
        for axes in (self.axes, self.noise_axes):
            for axis, values in axes.items():
                if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or not np.all(np.diff(values) > 0):
                    raise InputError(self.path, axis, "is not a rising axis of two or more finite points")
        shape = tuple(len(self.axes[axis]) for axis in AXES)
        noise_shape = tuple(len(self.noise_axes[axis]) for axis in AXES)
        self.data = {}
        for name in (*QUANTITIES, *NOISE):
            values = self._floats(stored, name)
            expected = noise_shape if name in NOISE else shape
            if values.shape != expected:
                raise InputError(self.path, name, f"has the shape {values.shape}, not {expected} of its axes")
            if not np.all(np.isfinite(values)):
                raise InputError(self.path, name, "holds a value that is not finite")
            self.data[name] = values
        self._interpolators = {}

    def _floats(self, stored, key):
        try:
            return np.asarray(stored[key], float)
        except (TypeError, ValueError):
            raise InputError(self.path, key, f"holds {shown(stored[key].tolist())}, not numbers") from None

    def _number(self, stored, key, unit, good, wanted):
        try:
            value = float(self._floats(stored, key))
        except TypeError:
            raise InputError(self.path, key, f"must be one number, not {shown(stored[key].tolist())}") from None
        if not good(value):
            raise InputError(self.path, key, f"must be {wanted}, not {value:g} {unit}")
        return value

    def __repr__(self):
        return f"{self.device} {self.corner} {self.temperature:g} C"

    def _interpolator(self, noise):
        """One interpolator over every quantity of a grid, which reads them all in one call."""
        if noise not in self._interpolators:
            names = NOISE if noise else QUANTITIES
            axes = self.noise_axes if noise else self.axes
            # Currents, conductances, capacitances and noise are read in logs, which follow the exponential of
            # weak inversion and the 1/L of strong inversion between grid points.
            logarithmic = np.array([bool(np.all(self.data[name] > 0)) for name in names])
            stacked = np.stack([np.log(self.data[name]) if log else self.data[name] for name, log in zip(names, logarithmic)], -1)
            points = (np.log(axes["l"]), axes["vgs"], axes["vds"], axes["vsb"])
            self._interpolators[noise] = (RegularGridInterpolator(points, stacked, bounds_error=True), names, logarithmic)
        return self._interpolators[noise]

    def check_point(self, name, **point):
        axes = self.noise_axes if name in NOISE else self.axes
        for axis in AXES:
            value = point[axis]
            values = np.atleast_1d(np.asarray(value, float))
            least, greatest = axes[axis][0], axes[axis][-1]
            bad = values[~((values >= least - 1e-9) & (values <= greatest + 1e-9))]
            if bad.size:
                raise InputError(self.path, axis, f"{bad[0]:g} {UNITS[axis]} is outside the swept {least:g} to "
                                                  f"{greatest:g} {UNITS[axis]} of the {self} table"
                                                  + (" (noise grid)" if name in NOISE else ""))

    def value(self, name, l, vgs, vds, vsb=0.0):
        """A quantity or ratio at a bias point; vgs may be an array."""
        if name not in (*QUANTITIES, *NOISE, *RATIOS):
            raise InputError(self.path, "quantity", f"{name!r} is not one of {', '.join((*QUANTITIES, *NOISE, *RATIOS))}")
        noise = name in NOISE
        self.check_point(name, l=l, vgs=vgs, vds=vds, vsb=vsb)
        interpolator, names, logarithmic = self._interpolator(noise)
        axes = self.noise_axes if noise else self.axes
        vgs_values = np.atleast_1d(np.asarray(vgs, float))
        columns = []
        for axis, values in zip(AXES, (l, vgs_values, vds, vsb)):
            # Points within 1e-9 of an end were let through above, so they are pulled onto it.
            values = np.clip(np.broadcast_to(np.asarray(values, float), vgs_values.shape), axes[axis][0], axes[axis][-1])
            columns.append(np.log(values) if axis == "l" else values)
        raw = interpolator(np.column_stack(columns))
        read = dict(zip(names, np.where(logarithmic, np.exp(raw), raw).T))

        if name == "id/w":
            result = read["id"] / self.width
        elif name == "gm/id":
            result = read["gm"] / read["id"]
        elif name == "gm/gds":
            result = read["gm"] / read["gds"]
        elif name == "ft":
            result = read["gm"] / (2 * math.pi * read["cgg"])
        elif name == "cgg/w":
            result = read["cgg"] / self.width
        else:
            result = read[name]
        return result if np.ndim(vgs) else float(result[0])

    def currents(self, l, vds, vsb=0.0):
        """The drain current of one finger along the whole VGS axis, from an interpolator of the current alone."""
        self.check_point("id", l=l, vgs=self.axes["vgs"][0], vds=vds, vsb=vsb)
        if "id" not in self._interpolators:
            points = (np.log(self.axes["l"]), self.axes["vgs"], self.axes["vds"], self.axes["vsb"])
            self._interpolators["id"] = RegularGridInterpolator(points, np.log(self.data["id"]), bounds_error=True)
        vgs = self.axes["vgs"]
        columns = [np.full(vgs.shape, math.log(np.clip(l, self.axes["l"][0], self.axes["l"][-1]))), vgs,
                   np.full(vgs.shape, np.clip(vds, self.axes["vds"][0], self.axes["vds"][-1])),
                   np.full(vgs.shape, np.clip(vsb, self.axes["vsb"][0], self.axes["vsb"][-1]))]
        return np.exp(self._interpolators["id"](np.column_stack(columns)))

    def point(self, l, vgs, vds, vsb=0.0):
        """Every quantity of one finger at one bias point, read in one call."""
        self.check_point("id", l=l, vgs=vgs, vds=vds, vsb=vsb)
        interpolator, names, logarithmic = self._interpolator(False)
        columns = [np.clip(value, self.axes[axis][0], self.axes[axis][-1]) for axis, value in zip(AXES, (l, vgs, vds, vsb))]
        columns[0] = np.log(columns[0])
        raw = interpolator(np.array([columns]))[0]
        return {name: float(math.exp(value) if log else value) for name, value, log in zip(names, raw, logarithmic)}

    def peak_gm_id(self, l, vds, vsb=0.0):
        """The greatest gm/ID along the VGS axis, and the VGS where it lies."""
        curve = self.value("gm/id", l, self.axes["vgs"], vds, vsb)
        index = int(np.argmax(curve))
        return float(curve[index]), float(self.axes["vgs"][index])

    def vgs_at(self, gm_id, l, vds, vsb=0.0):
        """The VGS that gives this gm/ID on the strong-inversion side of the peak."""
        vgs = self.axes["vgs"]
        curve = self.value("gm/id", l, vgs, vds, vsb)
        peak = int(np.argmax(curve))
        if not math.isfinite(gm_id) or gm_id > curve[peak]:
            raise InputError(self.path, "gm/id", f"{gm_id:g} S/A is above the greatest, {curve[peak]:.4g} S/A at VGS = "
                                                 f"{vgs[peak]:g} V, of the {self} table at L = {l:g} um")
        if gm_id < curve[-1]:
            raise InputError(self.path, "gm/id", f"{gm_id:g} S/A is below {curve[-1]:.4g} S/A, the least at the top of the "
                                                 f"swept VGS ({vgs[-1]:g} V), of the {self} table at L = {l:g} um")
        # The curve can fall and rise again in strong inversion, so the last crossing is taken.
        above = np.nonzero(curve[peak:] >= gm_id)[0]
        index = peak + int(above[-1])
        if index == len(vgs) - 1 or curve[index] == gm_id:
            return float(vgs[index])
        return brentq(lambda value: self.value("gm/id", l, value, vds, vsb) - gm_id, vgs[index], vgs[index + 1], xtol=1e-7)

    def by_gm_id(self, name, gm_id, l, vds, vsb=0.0):
        """A quantity or ratio at the bias point of a given gm/ID."""
        return self.value(name, l, self.vgs_at(gm_id, l, vds, vsb), vds, vsb)


def load(device, corner, temperature, folder=FOLDER, kit="sky130A"):
    """The table of one device, corner and temperature, refused when its contents are another's or another kit's."""
    table = Table(Path(folder) / table_name(device, corner, temperature))
    for field, stored, wanted in (("device", table.device, device), ("corner", table.corner, corner),
                                  ("temperature", table.temperature, temperature)):
        if stored != wanted:
            raise InputError(table.path, field, f"holds {stored!r}, not the {wanted!r} that its name gives")
    if table.kit != kit:
        raise InputError(table.path, "kit", f"holds {table.kit!r}, not the kit {kit!r} that the command runs with")
    return table


def worst(tables, name, sense, **point):
    """The least or greatest of a quantity over several tables, with the table it came from."""
    if sense not in ("least", "greatest"):
        raise ValueError(f"sense must be least or greatest, not {sense!r}")
    if not tables:
        raise ValueError("no table to pick from")
    reading = "gm_id" in point
    values = [(table.by_gm_id(name, **point) if reading else table.value(name, **point), table) for table in tables]
    pick = min if sense == "least" else max
    return pick(values, key=lambda item: item[0])


# PYGMID EXPORT

def export_mat(table, path):
    """The table in the layout of pygmid's Lookup, one struct named after the device, noise left out."""
    from scipy.io import savemat
    fields = {"L": table.axes["l"], "VGS": table.axes["vgs"], "VDS": table.axes["vds"], "VSB": table.axes["vsb"],
              "W": np.array(table.width), "NFING": np.array(1.0), "TEMP": np.array(table.temperature + 273.15),
              "ID": table.data["id"], "GM": table.data["gm"], "GDS": table.data["gds"], "GMB": table.data["gmbs"],
              "CGG": table.data["cgg"], "CGS": table.data["cgs"], "CGD": table.data["cgd"], "CDD": table.data["cdd"],
              "VT": table.data["vth"]}
    savemat(path, {table.device: fields}, oned_as="column")
    return Path(path)


# SECOND SIMULATION

CHECKED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "sth", "sfl")
ON_GRID = 0.01  # relative, table against a separate operating point at a grid point
OFF_GRID = 0.03  # relative, between grid points
STEP = 1e-3  # V, central differences
FREQUENCY = 1e6  # Hz, admittances for the capacitances


@dataclass(frozen=True)
class Point:
    l: float
    vgs: float
    vds: float
    vsb: float
    label: str


def check_points(device):
    """One point on the short grid, one between its lengths and VGS steps, one with VSB above zero."""
    vgs = 0.7 if POLARITY[device] > 0 or device.endswith("lvt") else 1.0
    return (Point(1.0, vgs, 0.9, 0.0, "on the grid"),
            Point(0.85, vgs - 0.0375, 0.9, 0.0, "between L and VGS steps"),
            Point(1.0, vgs + 0.1, 0.6, 0.3, "VSB above zero"),
            Point(1.25, vgs + 0.0125, 0.625, 0.25, "between steps of every axis"))


def on_grid(table, point, name):
    axes = table.noise_axes if name in NOISE else table.axes
    return all(np.min(np.abs(axes[axis] - getattr(point, axis))) < 1e-9 for axis in AXES)


def point_deck(device, point, width, corner, temperature, kit="sky130A", pdk_root=None):
    """A single-point deck: currents from the drain source, conductances by central differences,
    capacitances from AC admittances, noise from one noise analysis."""
    polarity = POLARITY[device]
    model = f"@m.xm.m{cell(device)}"
    omega = 2 * math.pi * FREQUENCY
    current = f"{polarity}*i(vsense)"

    def level(value):
        return f"{polarity * value:.6g}"

    def keep(analysis, plot, values):
        # Each analysis makes a new plot, so its figures are copied into the results plot and the plot
        # is dropped, which keeps the next one under the same name.
        return [analysis, *[f"let {name} = {expression}" for name, expression in values],
                "setplot $results", *[f"let {name} = {plot}.{name}" for name, _ in values], f"destroy {plot}"]

    lines = [f"* {device} single point, L = {point.l:g} um, {point.label}, {corner}, {temperature:g} C",
             *bias.model_lines(corner, "nom", kit, pdk_root),
             f".temp {temperature:g}",
             f"xm d g s b {cell(device)} w={width:g} l={point.l:g} nf=1",
             f"vd dd 0 {level(point.vds)}",
             "vsense dd d 0",
             f"vg g 0 {level(point.vgs)}",
             "vs s 0 0",
             f"vb b 0 {level(-point.vsb)}",
             "hnoise out 0 vsense 1",
             ".control",
             "set sqrnoise",
             "setplot new",
             "set results = $curplot",
             *keep("op", "op1", [("id", current), ("vth", f"{model}[vth]"), ("vdsat", f"{model}[vdsat]")])]
    for source, name, value in (("vg", "gm", point.vgs), ("vd", "gds", point.vds), ("vb", "gmbs", -point.vsb)):
        lines += [f"alter {source} dc = {level(value + STEP)}", *keep("op", "op1", [(f"{name}_high", current)]),
                  f"alter {source} dc = {level(value - STEP)}", *keep("op", "op1", [(f"{name}_low", current)]),
                  f"alter {source} dc = {level(value)}",
                  f"let {name} = ({name}_high - {name}_low)/{2 * STEP:g}"]
    analysis = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    lines += ["alter vg ac = 1",
              *keep(analysis, "ac1", [("cgg", f"imag(-i(vg))/{omega:.8g}")]),
              "alter vg ac = 0", "alter vd ac = 1",
              *keep(analysis, "ac1", [("cgd", f"imag(i(vg))/{omega:.8g}"), ("cdd", f"imag(i(vsense))/{omega:.8g}")]),
              "alter vd ac = 0", "alter vs ac = 1",
              *keep(analysis, "ac1", [("cgs", f"imag(i(vg))/{omega:.8g}")]),
              "alter vs ac = 0", "alter vg ac = 1",
              *keep("noise v(out) vg lin 1 1 1 1", "noise1", [("sth", f"onoise.m.xm.m{cell(device)}.id"),
                                                             ("sfl", f"onoise.m.xm.m{cell(device)}.1overf")]),
              "print " + " ".join(CHECKED) + " vdsat",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def relative(table_value, deck_value):
    """The relative difference of a table value from the deck's, signed."""
    if deck_value == 0:
        return math.inf if table_value != 0 else 0.0
    return (table_value - deck_value) / abs(deck_value)


def beyond(difference, tolerance):
    return not abs(difference) <= tolerance


def second_simulation(table, folder, points=None, ngspice=("ngspice",), kit="sky130A", pdk_root=None):
    """Each checked quantity of the table against a separate single-point deck, as
    (point, quantity, table value, deck value, difference, tolerance)."""
    rows = []
    for number, point in enumerate(points or check_points(table.device)):
        text = point_deck(table.device, point, table.width, table.corner, table.temperature, kit, pdk_root)
        values = bias.run(text, CHECKED, Path(folder) / f"{table.device}-{number}", ngspice, source=f"{table} {point.label}")
        for name in CHECKED:
            looked = table.value(name, point.l, point.vgs, point.vds, point.vsb)
            tolerance = ON_GRID if on_grid(table, point, name) else OFF_GRID
            rows.append((point, name, looked, values[name], relative(looked, values[name]), tolerance))
    return rows


# PYGMID COMPARISON

PYGMID_TOLERANCE = 0.01  # relative


def pygmid_points(table):
    """A handful of bias points, two on the grid and two between, and gm/ID values in moderate inversion."""
    vgs = 0.7 if table.device != "pfet_01v8" else 1.0
    return ([(1.0, vgs, 0.9, 0.0), (2.0, vgs + 0.1, 0.6, 0.3), (0.85, vgs - 0.0375, 0.9, 0.0), (1.25, vgs + 0.0125, 0.625, 0.25)],
            [(1.0, 10.0, 0.9, 0.0), (1.0, 14.0, 0.9, 0.0), (2.0, 18.0, 0.6, 0.3)])


def pygmid_compare(table, mat_path):
    """Ours against pygmid's Lookup on the same table, as (how, point, quantity, ours, pygmid, difference)."""
    try:
        from pygmid import Lookup
    except ImportError:
        raise InputError("pygmid", "(package)", "is not installed, so the second lookup cannot run (pip install pygmid==1.2.12)") from None
    export_mat(table, mat_path)
    theirs = Lookup(str(mat_path))
    rows = []
    bias_points, gm_id_points = pygmid_points(table)
    for l, vgs, vds, vsb in bias_points:
        for name, key in (("gm/id", "GM_ID"), ("id/w", "ID_W"), ("gm/gds", "GM_GDS")):
            ours = table.value(name, l, vgs, vds, vsb)
            other = float(theirs.look_up(key, L=l, VGS=vgs, VDS=vds, VSB=vsb))
            rows.append(("bias", (l, vgs, vds, vsb), name, ours, other, relative(ours, other)))
    for l, gm_id, vds, vsb in gm_id_points:
        for name, key in (("id/w", "ID_W"), ("gm/gds", "GM_GDS")):
            ours = table.by_gm_id(name, gm_id, l, vds, vsb)
            other = float(theirs.look_up(key, GM_ID=gm_id, L=l, VDS=vds, VSB=vsb))
            rows.append(("gm/id", (l, gm_id, vds, vsb), name, ours, other, relative(ours, other)))
    return rows



# REPORT

def check_report(folder, corner="tt", temperature=27.0, out=FOLDER / "check", kit="sky130A", pdk_root=None):
    """Both comparisons for every device, as printed lines and the count of rows beyond their tolerance."""
    check_choices(DEVICES, (corner,), (temperature,))
    bias.model_lines(corner, "nom", kit, pdk_root)
    loaded = [load(device, corner, temperature, folder, kit) for device in DEVICES]

    # Outputs, all before the first deck
    out = Path(out)
    files.check_apart([(out, "--out", "folder")], [(folder, "--tables"), *((table.path, "--tables") for table in loaded)])
    runs = [f"{table.device}-{number}" for table in loaded for number in range(len(check_points(table.device)))]
    files.check_runs(out, runs, "--out")
    check_run_files(out / name for name in runs)
    for table in loaded:
        files.check(out / f"{table.device}.mat", "--out")

    lines = [f"second simulation: table against a single-point deck, {ON_GRID:.0%} on the grid and {OFF_GRID:.0%} between",
             f"{'device':14} {'point':28} {'quantity':8} {'table':>11} {'deck':>11} {'difference':>10}"]
    misses = 0
    for table in loaded:
        for point, name, looked, deck_value, difference, tolerance in second_simulation(table, out, kit=kit, pdk_root=pdk_root):
            missed = beyond(difference, tolerance)
            misses += missed
            lines.append(f"{table.device:14} {point.label:28} {name:8} {looked:11.4e} {deck_value:11.4e} {difference:+10.2%}"
                         + ("  beyond" if missed else ""))
    lines += ["", f"second lookup: ours against pygmid's Lookup on the same table, {PYGMID_TOLERANCE:.0%}",
              f"{'device':14} {'by':5} {'L, VGS or gm/ID, VDS, VSB':28} {'ratio':8} {'ours':>11} {'pygmid':>11} {'difference':>10}"]
    for table in loaded:
        for how, point, name, ours, other, difference in pygmid_compare(table, out / f"{table.device}.mat"):
            missed = beyond(difference, PYGMID_TOLERANCE)
            misses += missed
            lines.append(f"{table.device:14} {how:5} {', '.join(f'{value:g}' for value in point):28} {name:8} {ours:11.4e} "
                         f"{other:11.4e} {difference:+10.2%}" + ("  beyond" if missed else ""))
    lines.append(f"{misses} rows beyond their tolerance")
    return lines, misses
