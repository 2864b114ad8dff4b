import math
import re
from pathlib import Path

import pytest

from spuds import bias, netlist, sizes

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.8  # V
FREQUENCY = 1e6  # Hz, of the capacitor reading
UNBINNED = "could not find a valid modelname"

# A diode-connected device draws microamperes. gmin alone would draw about 2 pA, so a device that
# conducts nothing must not pass on it.
LEAST_CURRENT = 1e-9  # A


def fake(name):
    return ("sh", str(CASES / name))


# LEGAL ENDS

def transistor_ends():
    """(model, length, finger width, fingers) at the least and greatest length and width that any device or switch
    of each model may take."""
    lengths, widths, counts = {}, {}, {}

    def take(found, model, bounds, key):
        least, greatest = bounds
        found.setdefault(model, set()).update({max(least, sizes.KIT_LEAST[model][key]), greatest})

    for model in sizes.MODELS:
        take(widths, model, sizes.BOUNDS["finger"][model], "w")
        for bounds in sizes.BOUNDS["device"].values():
            take(lengths, model, bounds["l"], "l")
            counts.setdefault(model, set()).update(bounds["fingers"])
    for models in sizes.SWITCH_MODELS.values():
        for model in models:
            take(lengths, model, sizes.BOUNDS["switch"]["l"], "l")
            take(widths, model, sizes.BOUNDS["switch"]["w"], "w")
            counts.setdefault(model, set()).add(1)

    ends = []
    for model in lengths:
        for length in (min(lengths[model]), max(lengths[model])):
            ends += [(model, length, min(widths[model]), min(counts[model])),
                     (model, length, max(widths[model]), max(counts[model]))]
    return ends


def passive_ends():
    """(model, width, length) of each resistor and capacitor model at the ends of its width and length."""
    ends = []
    for group, models in (("resistor", sizes.RESISTORS), ("capacitor", sizes.CAPACITORS)):
        for model in models:
            bounds = sizes.BOUNDS[group][model]
            ends += [(model, width, length) for width in sorted(set(bounds["w"])) for length in bounds["l"]]
    return ends


# DECK

def deck(transistors, passives=()):
    """Every device in a circuit of its own: the transistors and resistors at an operating point, the capacitors at
    one AC frequency. Returns the deck and {reading: (device, least magnitude)}."""
    lines = ["* model bins at the ends of the legal sizes", *bias.model_lines("tt"), ""]
    readings = {}
    currents, capacitances = [], []

    for index, (model, length, width, fingers) in enumerate(transistors):
        node = f"m{index}"
        # Diode-connected, a pfet with its source on the supply
        drain, source = ("0", node) if model.startswith("pfet") else (node, "0")
        lines += [f"v{node} {node} 0 {SUPPLY:g}",
                  netlist.transistor_line(f"x{node}", (drain, drain, source, source), model, width * fingers, length, fingers)]
        currents.append(node)
        readings[f"i_{node}"] = (f"{model} L {length:g} um, {fingers} x {width:g} um", LEAST_CURRENT)

    for index, (model, width, length) in enumerate(passives):
        node = f"p{index}"
        if model in sizes.RESISTORS:
            lines += [f"v{node} {node} 0 1", netlist.resistor_line(f"x{node}", (node, "0", "0"), model, width, length)]
            currents.append(node)
            readings[f"i_{node}"] = (f"{model} W {width:g} um, L {length:g} um", LEAST_CURRENT)
        else:
            lines += [f"v{node} {node} 0 dc 0 ac 1", netlist.capacitor_line(f"x{node}", (node, "0"), model, width, length)]
            capacitances.append(node)
            readings[f"c_{node}"] = (f"{model} W {width:g} um, L {length:g} um", 0.0)

    lines += [".control", "op"]
    lines += [f"let i_{node} = abs(i(v{node}))" for node in currents]
    lines += [f"print i_{node}" for node in currents]
    if capacitances:
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        lines += [f"let c_{node} = abs(i(v{node}))/(2*pi*{FREQUENCY:g})" for node in capacitances]
        lines += [f"print c_{node}" for node in capacitances]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", readings


# JUDGE

def judge(text, readings, folder, ngspice=("ngspice",)):
    """The readings of a bins deck. Raises RunError on an error, a device that no model bin holds, or a reading that is
    missing, not finite or not above its least."""
    folder = Path(folder)
    log = folder / "ngspice.log"

    def unbinned():
        if not log.is_file():
            return None
        output = log.read_text()
        if UNBINNED not in output:
            return None
        # ngspice names the instance on the line before, as m.x<node>.<cell>
        found = re.findall(rf"m\.x(\w+)\.\S+[^\n]*\n\s*{re.escape(UNBINNED)}", output)
        devices = [readings.get(f"i_{node}", (node,))[0] for node in found] or ["a device"]
        return bias.RunError(f"{folder}: no bin of the kit's models holds {', '.join(devices)} ({UNBINNED}), see {log}")

    try:
        values = bias.run(text, list(readings), folder, ngspice)
    except bias.RunError:
        error = unbinned()
        if error:
            raise error from None
        raise
    error = unbinned()
    if error:
        raise error

    low = [f"{device} gave {values[name]:g}" for name, (device, least) in readings.items()
           if not math.isfinite(values[name]) or abs(values[name]) <= least]
    if low:
        raise bias.RunError(f"{folder}: {len(low)} readings are not above their least, {low[0]}")
    return values


# LEGAL ENDS SIMULATE

def test_every_legal_end_simulates(tmp_path):
    transistors = transistor_ends()
    passives = passive_ends()
    assert {model for model, *_ in transistors} == set(sizes.MODELS) | set(sum(sizes.SWITCH_MODELS.values(), ()))
    assert {model for model, *_ in passives} == set(sizes.RESISTORS) | set(sizes.CAPACITORS)

    text, readings = deck(transistors, passives)
    assert len(readings) == len(transistors) + len(passives)
    judge(text, readings, tmp_path)


def test_ends_follow_the_bounds():
    ends = transistor_ends()
    pfet = [length for model, length, *_ in ends if model == "pfet_01v8"]
    assert (min(pfet), max(pfet)) == (0.15, sizes.BOUNDS["device"]["start_pull"]["l"][1])
    lvt = [length for model, length, *_ in ends if model == "pfet_01v8_lvt"]
    assert min(lvt) == sizes.KIT_LEAST["pfet_01v8_lvt"]["l"]
    switch = [(length, width, fingers) for model, length, width, fingers in ends if model == "nfet_01v8_lvt"]
    assert {(length, width) for length, width, _ in switch} == {(0.15, 0.42), (0.15, 4.0), (1.0, 0.42), (1.0, 4.0)}
    assert {fingers for *_, fingers in switch} == {1}
    assert max(fingers for *_, fingers in ends) == 64


# CONTROLS

def test_just_past_the_longest_bin_fails(tmp_path):
    text, readings = deck([("pfet_01v8", 20.0, 0.42, 1), ("pfet_01v8", 20.21, 0.42, 1)])
    with pytest.raises(bias.RunError, match=r"no bin of the kit's models holds pfet_01v8 L 20\.21 um"):
        judge(text, readings, tmp_path)


@pytest.mark.parametrize("script, message", [
    ("model_bins_ngspice_garbled.sh", "not a number"),
    ("model_bins_ngspice_short.sh", "printed no i_m0"),
    ("model_bins_ngspice_zero.sh", "not above their least"),
    ("model_bins_ngspice_leak.sh", "not above their least"),
    ("model_bins_ngspice_unbinned.sh", "no bin of the kit's models holds"),
])
def test_output_that_cannot_be_judged_fails(tmp_path, script, message):
    text, readings = deck([("nfet_01v8", 1.0, 1.0, 1)], [("cap_mim_m3_1", 2.0, 2.0)])
    with pytest.raises(bias.RunError, match=message):
        judge(text, readings, tmp_path, ngspice=fake(script))


def test_missing_ngspice_fails(tmp_path):
    text, readings = deck([("nfet_01v8", 1.0, 1.0, 1)])
    with pytest.raises(bias.RunError, match="not installed"):
        judge(text, readings, tmp_path, ngspice=(str(tmp_path / "nongspice"),))
