import math
from pathlib import Path

from .errors import InputError, read_toml

MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
RESISTORS = ("res_xhigh_po", "res_generic_nd")
CAPACITORS = ("cap_mim_m3_1",)

DEVICES = ("pair", "tail", "pcas", "ncas", "sink", "ref_n", "ref_nk", "ref_p", "start_pull", "start_sense",
           "start_kick", "rep_pair", "rep_pcas", "rep_sink", "ncas_src", "sink_bias")
RESISTOR_NAMES = ("ref_po", "ref_nd", "shift_tail", "shift_pair", "shift_ncas")
CAPACITOR_NAMES = ("cc", "cr")

# BOUNDS
# The least and greatest value of every size that sizing and refinement may produce, as
# (least, greatest), lengths and widths in um. The layout (layout/ota1.tcl) must build for
# every size inside them (tests/test_layout_bounds.py), and load refuses any size outside.
# Built is not DRC-clean: a block taller than about 30 um, such as the PMOS cascodes at 40
# fingers, breaks the latch-up rules LU.2 and LU.3, because its only taps are in its ring.
#
# - Lengths run from the kit's least (KIT_LEAST) to 4 um, the end of the gm/ID tables, for
#   the signal path, mirrors and replicas. The start-up pull-up is a weak long device that
#   no table covers, and goes to 40 um, twice its first sizing.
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
# - The output common mode vcm keeps 0.4 V from either rail of the least supply, 1.71 V,
#   so that both cascode stacks can saturate.
KIT_LEAST = {"nfet_01v8": {"l": 0.15, "w": 0.42}, "pfet_01v8": {"l": 0.15, "w": 0.42},
             "nfet_01v8_lvt": {"l": 0.15, "w": 0.42}, "pfet_01v8_lvt": {"l": 0.35, "w": 0.42}}

# CMFB transmission gates, one finger a side
SWITCH_MODELS = {"nfet": ("nfet_01v8", "nfet_01v8_lvt"), "pfet": ("pfet_01v8", "pfet_01v8_lvt")}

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
        "start_pull": {"l": (0.15, 40.0), "fingers": (1, 4)},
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
    "bench": {"vcm": (0.4, 1.31)},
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


def _table(path, data, field):
    if field not in data:
        raise InputError(path, field, "is missing")
    if not isinstance(data[field], dict):
        raise InputError(path, field, "must be a table")
    return data[field]


def _model(path, field, value, allowed):
    if value not in allowed:
        raise InputError(path, field, f"must be one of {', '.join(allowed)}, not {value!r}")
    return value


def load(path):
    """The sizes of one OTA, checked field by field."""
    path = Path(path)
    data = read_toml(path)

    finger = _table(path, data, "finger")
    for model in MODELS:
        if model not in finger:
            raise InputError(path, f"finger.{model}", "is missing")
        _within(path, f"finger.{model}", finger[model], BOUNDS["finger"][model])

    devices = _table(path, data, "device")
    for name in DEVICES:
        entry = _table(path, devices, name) if name in devices else None
        if entry is None:
            raise InputError(path, f"device.{name}", "is missing")
        for key in ("model", "fingers", "l"):
            if key not in entry:
                raise InputError(path, f"device.{name}.{key}", "is missing")
        model = _model(path, f"device.{name}.model", entry["model"], MODELS)
        bounds = BOUNDS["device"][name]
        _within(path, f"device.{name}.fingers", entry["fingers"], bounds["fingers"], whole=True)
        least, greatest = bounds["l"]
        if KIT_LEAST[model]["l"] > least:
            _within(path, f"device.{name}.l", entry["l"], (KIT_LEAST[model]["l"], greatest), why=f" for {model}")
        else:
            _within(path, f"device.{name}.l", entry["l"], (least, greatest))
    if devices["pair"]["fingers"] % 4:
        raise InputError(path, "device.pair.fingers", "must be a multiple of 4, so that the pair builds as a common-centroid quad")

    switch = _table(path, data, "switch")
    for side, models in SWITCH_MODELS.items():
        for key in ("model", "w", "l"):
            if f"{side}_{key}" not in switch:
                raise InputError(path, f"switch.{side}_{key}", "is missing")
        model = _model(path, f"switch.{side}_model", switch[f"{side}_model"], models)
        least, greatest = BOUNDS["switch"]["w"]
        _within(path, f"switch.{side}_w", switch[f"{side}_w"], (max(least, KIT_LEAST[model]["w"]), greatest), why=f" for {model}")
        least, greatest = BOUNDS["switch"]["l"]
        _within(path, f"switch.{side}_l", switch[f"{side}_l"], (max(least, KIT_LEAST[model]["l"]), greatest), why=f" for {model}")

    resistors = _table(path, data, "resistor")
    for name in RESISTOR_NAMES:
        if name not in resistors:
            raise InputError(path, f"resistor.{name}", "is missing")
        entry = resistors[name]
        for key in ("model", "w", "l", "segments"):
            if key not in entry:
                raise InputError(path, f"resistor.{name}.{key}", "is missing")
        bounds = BOUNDS["resistor"][_model(path, f"resistor.{name}.model", entry["model"], RESISTORS)]
        why = f" for {entry['model']}"
        _within(path, f"resistor.{name}.w", entry["w"], bounds["w"], why=why)
        _within(path, f"resistor.{name}.l", entry["l"], bounds["l"], why=why)
        _within(path, f"resistor.{name}.segments", entry["segments"], bounds["segments"], whole=True)

    capacitors = _table(path, data, "capacitor")
    for name in CAPACITOR_NAMES:
        if name not in capacitors:
            raise InputError(path, f"capacitor.{name}", "is missing")
        entry = capacitors[name]
        for key in ("model", "w", "l", "units"):
            if key not in entry:
                raise InputError(path, f"capacitor.{name}.{key}", "is missing")
        bounds = BOUNDS["capacitor"][_model(path, f"capacitor.{name}.model", entry["model"], CAPACITORS)]
        _within(path, f"capacitor.{name}.w", entry["w"], bounds["w"])
        _within(path, f"capacitor.{name}.l", entry["l"], bounds["l"])
        _within(path, f"capacitor.{name}.units", entry["units"], bounds["units"], whole=True)

    bench = _table(path, data, "bench")
    if "vcm" not in bench:
        raise InputError(path, "bench.vcm", "is missing")
    _within(path, "bench.vcm", bench["vcm"], BOUNDS["bench"]["vcm"])
    return data


def width(sizes, name):
    """Total gate width of a device in um."""
    entry = sizes["device"][name]
    return entry["fingers"] * sizes["finger"][entry["model"]]
