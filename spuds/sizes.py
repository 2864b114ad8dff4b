import math
import tomllib
from pathlib import Path

from .errors import InputError

MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
RESISTORS = ("res_xhigh_po", "res_generic_nd")
CAPACITORS = ("cap_mim_m3_1",)

DEVICES = ("pair", "tail", "pcas", "ncas", "sink", "ref_n", "ref_nk", "ref_p", "start_pull", "start_sense",
           "start_kick", "rep_pair", "rep_pcas", "rep_sink", "ncas_src", "sink_bias")
RESISTOR_NAMES = ("ref_po", "ref_nd", "shift_tail", "shift_pair", "shift_ncas")
CAPACITOR_NAMES = ("cc", "cr")

# Smallest drawable sizes in um
LEAST = {"l": 0.15, "w": 0.35}


def _number(path, field, value, least=0.0, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, field, f"must be a number, not {value!r}")
    if whole and (not isinstance(value, int) or value < 1):
        raise InputError(path, field, f"must be a whole number of at least 1, not {value!r}")
    if value <= least:
        raise InputError(path, field, f"must be above {least:g}, not {value!r}")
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
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(path, "(file)", "does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, "(file)", f"is not TOML: {error}") from None

    finger = _table(path, data, "finger")
    for model in MODELS:
        if model not in finger:
            raise InputError(path, f"finger.{model}", "is missing")
        _number(path, f"finger.{model}", finger[model], LEAST["w"] - 1e-9)

    devices = _table(path, data, "device")
    for name in DEVICES:
        entry = _table(path, devices, name) if name in devices else None
        if entry is None:
            raise InputError(path, f"device.{name}", "is missing")
        for key in ("model", "fingers", "l"):
            if key not in entry:
                raise InputError(path, f"device.{name}.{key}", "is missing")
        _model(path, f"device.{name}.model", entry["model"], MODELS)
        _number(path, f"device.{name}.fingers", entry["fingers"], whole=True)
        _number(path, f"device.{name}.l", entry["l"], LEAST["l"] - 1e-9)
    if devices["pair"]["fingers"] % 4:
        raise InputError(path, "device.pair.fingers", "must be a multiple of 4, so that the pair builds as a common-centroid quad")

    switch = _table(path, data, "switch")
    for key in ("nfet_w", "pfet_w", "l"):
        if key not in switch:
            raise InputError(path, f"switch.{key}", "is missing")
        _number(path, f"switch.{key}", switch[key], 0.0)

    resistors = _table(path, data, "resistor")
    for name in RESISTOR_NAMES:
        if name not in resistors:
            raise InputError(path, f"resistor.{name}", "is missing")
        entry = resistors[name]
        for key in ("model", "w", "l", "segments"):
            if key not in entry:
                raise InputError(path, f"resistor.{name}.{key}", "is missing")
        _model(path, f"resistor.{name}.model", entry["model"], RESISTORS)
        _number(path, f"resistor.{name}.w", entry["w"], 0.0)
        _number(path, f"resistor.{name}.l", entry["l"], 0.0)
        _number(path, f"resistor.{name}.segments", entry["segments"], whole=True)

    capacitors = _table(path, data, "capacitor")
    for name in CAPACITOR_NAMES:
        if name not in capacitors:
            raise InputError(path, f"capacitor.{name}", "is missing")
        entry = capacitors[name]
        for key in ("model", "w", "l", "units"):
            if key not in entry:
                raise InputError(path, f"capacitor.{name}.{key}", "is missing")
        _model(path, f"capacitor.{name}.model", entry["model"], CAPACITORS)
        _number(path, f"capacitor.{name}.w", entry["w"], 2.0 - 1e-9)
        _number(path, f"capacitor.{name}.l", entry["l"], 2.0 - 1e-9)
        _number(path, f"capacitor.{name}.units", entry["units"], whole=True)
    return data


def width(sizes, name):
    """Total gate width of a device in um."""
    entry = sizes["device"][name]
    return entry["fingers"] * sizes["finger"][entry["model"]]
