import math
from pathlib import Path

from .errors import InputError, known_keys, read_toml

MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
RESISTORS = ("res_xhigh_po", "res_generic_nd")
CAPACITORS = ("cap_mim_m3_1",)

DEVICES = ("pair", "tail", "pcas", "ncas", "sink", "ref_n", "ref_nk", "ref_p", "start_pull", "start_sense",
           "start_kick", "rep_pair", "rep_pcas", "rep_sink", "ncas_src", "sink_bias")
RESISTOR_NAMES = ("ref_po", "ref_nd", "shift_tail", "shift_pair", "shift_ncas")
CAPACITOR_NAMES = ("cc", "cr")

# BOUNDS
# The least and greatest value of every size that sizing and refinement may produce, as
# (least, greatest), lengths and widths in um. The layout (layout/ota1.tcl) must build,
# match and pass DRC for every size inside them, which tests/test_layout_bounds.py tries
# at the bounds, and load refuses any size outside. Every size also lies inside a bin of
# the kit's models, which tests/test_model_bins.py simulates at the ends of each model's
# lengths and widths, because ngspice stops on a device that no bin holds. No bound is
# narrowed for DRC: a block too tall for its ring to meet the latch-up rules LU.2 and LU.3
# gets tap strips between its lines, and diffused resistor segments much shorter than the
# poly ones get a line of their own.
#
# - Lengths run from the kit's least (KIT_LEAST) to 4 um, the end of the gm/ID tables, for
#   the signal path, mirrors and replicas. The start-up pull-up is a weak long device that
#   no table covers, and goes to 20 um, inside the kit's longest model bin, which holds
#   lengths below 20.2 um. A longer pull, if ever needed, is a series of devices.
# - Fingers run to 64 in the signal path, twice the cascodes' 32, and to 32 in the
#   reference, replica and bias branches, which carry a fraction of its current. The
#   start-up devices only switch and need at most 8, and the pull-up at most 4, because
#   every finger of it adds a unit as wide as its gate is long. The pair takes a multiple
#   of 4 from 4, the halved pair of the half_input_pair fault, so that it builds as a quad.
# - A finger wider than 4 um would only make its rows taller; more width is more fingers.
# - Resistors keep to the lengths their generators draw, up to 40 um a segment, and to 16
#   segments each: the five groups share one row, which does not fold, and at 16 segments
#   each it is about 110 um wide. res_xhigh_po is the 0.35 um cell only, from 0.55 um: its
#   generator draws 0.5 um, but Magic's DRC finds P+poly.1a in every such segment.
# - A MIM unit is 2 um (the generator's least) to 10 um a side, and a capacitor at most 8
#   units: a larger capacitor is better drawn as more units, which keep the array's common
#   centroid, and 32 units of 10 um fill about 8 rows at the target width of 55 um.
# - The output common mode vcm and both ends of the first integrator's output range keep
#   0.4 V from either rail of the least supply, 1.71 V, so that both cascode stacks can
#   saturate (OUTPUT_WINDOW).
KIT_LEAST = {"nfet_01v8": {"l": 0.15, "w": 0.42}, "pfet_01v8": {"l": 0.15, "w": 0.42},
             "nfet_01v8_lvt": {"l": 0.15, "w": 0.42}, "pfet_01v8_lvt": {"l": 0.35, "w": 0.42}}

# CMFB transmission gates, one finger a side
SWITCH_MODELS = {"nfet": ("nfet_01v8", "nfet_01v8_lvt"), "pfet": ("pfet_01v8", "pfet_01v8_lvt")}

OUTPUT_WINDOW = (0.4, 1.31)  # V, each output of OTA1

_SIGNAL = {"l": (0.15, 4.0), "fingers": (1, 64)}
_BIAS = {"l": (0.15, 4.0), "fingers": (1, 32)}
_LVT = {"l": (0.35, 4.0)}
_START = {"l": (0.15, 4.0), "fingers": (1, 8)}

BOUNDS = {
    "finger": {model: (KIT_LEAST[model]["w"], 4.0) for model in MODELS},
    "device": {
        "pair": {**_SIGNAL, "fingers": (4, 64)},
        "tail": _SIGNAL,
        "pcas": {**_SIGNAL, **_LVT},
        "ncas": _SIGNAL,
        "sink": _SIGNAL,
        "ref_n": _BIAS,
        "ref_nk": _BIAS,
        "ref_p": _BIAS,
        "start_pull": {"l": (0.15, 20.0), "fingers": (1, 4)},
        "start_sense": _START,
        "start_kick": _START,
        "rep_pair": _BIAS,
        "rep_pcas": {**_BIAS, **_LVT},
        "rep_sink": _BIAS,
        "ncas_src": _BIAS,
        "sink_bias": _BIAS,
    },
    "switch": {"w": (0.42, 4.0), "l": (0.15, 1.0)},
    "resistor": {
        "res_xhigh_po": {"w": (0.35, 0.35), "l": (0.55, 40.0), "segments": (1, 16)},
        "res_generic_nd": {"w": (0.42, 2.0), "l": (2.1, 40.0), "segments": (1, 16)},
    },
    "capacitor": {
        "cap_mim_m3_1": {"w": (2.0, 10.0), "l": (2.0, 10.0), "units": (1, 8)},
    },
    "bench": {"vcm": OUTPUT_WINDOW},
}

# Slack for sizes written in decimal, far below the 5 nm grid
_SLACK = 1e-9


def _within(path, field, value, bounds, whole=False, why=""):
    """A number inside (least, greatest) of BOUNDS."""
    least, greatest = bounds
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, field, f"must be a number, not {value!r}")
    if whole and (not isinstance(value, int) or value < 1):
        raise InputError(path, field, f"must be a whole number of at least 1, not {value!r}")
    if value < least - _SLACK or value > greatest + _SLACK:
        span = f"{least:g}" if least == greatest else f"{least:g} to {greatest:g}"
        raise InputError(path, field, f"must be {span}{why}, not {value!r}")
    return value


def _table(path, data, field, keys, prefix=""):
    """A sub-table that must be present, holding no key outside keys."""
    if field not in data:
        raise InputError(path, f"{prefix}{field}", "is missing")
    table = data[field]
    if not isinstance(table, dict):
        raise InputError(path, f"{prefix}{field}", f"must be a table, not {table!r}")
    known_keys(path, table, keys, f"{prefix}{field}.")
    for key in keys:
        if key not in table:
            raise InputError(path, f"{prefix}{field}.{key}", "is missing")
    return table


def _model(path, field, value, allowed):
    if value not in allowed:
        raise InputError(path, field, f"must be one of {', '.join(allowed)}, not {value!r}")
    return value


SWITCH_KEYS = tuple(f"{side}_{key}" for side in SWITCH_MODELS for key in ("model", "w", "l"))


def load(path):
    """The sizes of one OTA, checked field by field."""
    path = Path(path)
    data = read_toml(path)
    known_keys(path, data, ("block", "finger", "device", "switch", "resistor", "capacitor", "bench"))
    if data.get("block") != "ota1":
        raise InputError(path, "block", f"must be ota1, not {data.get('block')!r}")

    finger = _table(path, data, "finger", MODELS)
    for model in MODELS:
        _within(path, f"finger.{model}", finger[model], BOUNDS["finger"][model])

    devices = _table(path, data, "device", DEVICES)
    for name in DEVICES:
        entry = _table(path, devices, name, ("model", "fingers", "l"), "device.")
        model = _model(path, f"device.{name}.model", entry["model"], MODELS)
        bounds = BOUNDS["device"][name]
        _within(path, f"device.{name}.fingers", entry["fingers"], bounds["fingers"], whole=True)
        least, greatest = bounds["l"]
        if KIT_LEAST[model]["l"] > least:
            _within(path, f"device.{name}.l", entry["l"], (KIT_LEAST[model]["l"], greatest), why=f" for {model}")
        else:
            _within(path, f"device.{name}.l", entry["l"], (least, greatest))
    if devices["pair"]["fingers"] % 4:
        raise InputError(path, "device.pair.fingers", f"must be a multiple of 4, so that the pair builds as a common-centroid "
                                                      f"quad, not {devices['pair']['fingers']}")

    switch = _table(path, data, "switch", SWITCH_KEYS)
    for side, models in SWITCH_MODELS.items():
        model = _model(path, f"switch.{side}_model", switch[f"{side}_model"], models)
        least, greatest = BOUNDS["switch"]["w"]
        _within(path, f"switch.{side}_w", switch[f"{side}_w"], (max(least, KIT_LEAST[model]["w"]), greatest), why=f" for {model}")
        least, greatest = BOUNDS["switch"]["l"]
        _within(path, f"switch.{side}_l", switch[f"{side}_l"], (max(least, KIT_LEAST[model]["l"]), greatest), why=f" for {model}")

    resistors = _table(path, data, "resistor", RESISTOR_NAMES)
    for name in RESISTOR_NAMES:
        entry = _table(path, resistors, name, ("model", "w", "l", "segments"), "resistor.")
        bounds = BOUNDS["resistor"][_model(path, f"resistor.{name}.model", entry["model"], RESISTORS)]
        why = f" for {entry['model']}"
        _within(path, f"resistor.{name}.w", entry["w"], bounds["w"], why=why)
        _within(path, f"resistor.{name}.l", entry["l"], bounds["l"], why=why)
        _within(path, f"resistor.{name}.segments", entry["segments"], bounds["segments"], whole=True)

    capacitors = _table(path, data, "capacitor", CAPACITOR_NAMES)
    for name in CAPACITOR_NAMES:
        entry = _table(path, capacitors, name, ("model", "w", "l", "units"), "capacitor.")
        bounds = BOUNDS["capacitor"][_model(path, f"capacitor.{name}.model", entry["model"], CAPACITORS)]
        _within(path, f"capacitor.{name}.w", entry["w"], bounds["w"])
        _within(path, f"capacitor.{name}.l", entry["l"], bounds["l"])
        _within(path, f"capacitor.{name}.units", entry["units"], bounds["units"], whole=True)

    bench = _table(path, data, "bench", ("vcm",))
    _within(path, "bench.vcm", bench["vcm"], BOUNDS["bench"]["vcm"])
    return data


def width(sizes, name):
    """Total gate width of a device in um."""
    entry = sizes["device"][name]
    return entry["fingers"] * sizes["finger"][entry["model"]]
