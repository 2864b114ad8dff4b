from pathlib import Path

from . import files
from . import sizes as sizing
from . import spec
from .errors import InputError

PORTS = "vdd vss inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc".split()
PREFIX = "sky130_fd_pr__"
RESISTOR_CELLS = {"res_xhigh_po": "res_xhigh_po_0p35", "res_generic_nd": "res_generic_nd"}

# (instance, role, drain, gate, source, bulk)
TRANSISTORS = [
    # CONSTANT-GM REFERENCE
    ("xrefn", "ref_n", "nb", "nb", "vss", "vss"),
    ("xrefk", "ref_nk", "pb", "nb", "rs", "vss"),
    ("xrefp1", "ref_p", "pb", "pb", "vdd", "vdd"),
    ("xrefp2", "ref_p", "nb", "pb", "vdd", "vdd"),
    # START-UP
    ("xsup1", "start_pull", "su", "nb", "sm", "vdd"),
    ("xsup2", "start_pull", "sm", "nb", "vdd", "vdd"),
    ("xsus", "start_sense", "su", "nb", "vss", "vss"),
    ("xsuk", "start_kick", "pb", "su", "nb", "vss"),
    # SIGNAL PATH
    ("xtail", "tail", "tail", "pb", "vdd", "vdd"),
    ("xinp", "pair", "dn", "inp", "tail", "tail"),
    ("xinn", "pair", "dp", "inn", "tail", "tail"),
    ("xpcn", "pcas", "outn", "vbpc", "dn", "vdd"),
    ("xpcp", "pcas", "outp", "vbpc", "dp", "vdd"),
    ("xncn", "ncas", "outn", "vbnc", "sn", "vss"),
    ("xncp", "ncas", "outp", "vbnc", "sp", "vss"),
    ("xskn", "sink", "sn", "cmc", "vss", "vss"),
    ("xskp", "sink", "sp", "cmc", "vss", "vss"),
    # REPLICA FOR VICM AND VBPC
    ("xrpair", "rep_pair", "vicm", "vicm", "sr", "sr"),
    ("xrsk1", "rep_sink", "vicm", "nb", "vss", "vss"),
    ("xrpcas", "rep_pcas", "vbpc", "vbpc", "pr", "vdd"),
    ("xrsk2", "rep_sink", "vbpc", "nb", "vss", "vss"),
    # NMOS CASCODE AND SINK BIAS
    ("xncsrc", "ncas_src", "vbnc", "pb", "vdd", "vdd"),
    ("xsinkb", "sink_bias", "vbcm", "vbcm", "vss", "vss"),
]

# (name, first end, last end)
RESISTORS = [
    ("ref_po", "rs", "rm"),
    ("ref_nd", "rm", "vss"),
    ("shift_tail", "vdd", "sr"),
    ("shift_pair", "sr", "pr"),
    ("shift_ncas", "vbnc", "vbcm"),
]

# (instance, role, top plate, bottom plate)
CAPACITORS = [
    ("xccp", "cc", "cmc", "outp"),
    ("xccn", "cc", "cmc", "outn"),
    ("xcrp", "cr", "rbp", "rap"),
    ("xcrn", "cr", "rbn", "ran"),
]

# (instance, plate, phase, other end)
SWITCHES = [
    ("xs1p", "rap", "phi1", "vcm"),
    ("xs1n", "ran", "phi1", "vcm"),
    ("xs2p", "rbp", "phi1", "vbcm"),
    ("xs2n", "rbn", "phi1", "vbcm"),
    ("xs3p", "rap", "phi2", "outp"),
    ("xs3n", "ran", "phi2", "outn"),
    ("xs4p", "rbp", "phi2", "cmc"),
    ("xs4n", "rbn", "phi2", "cmc"),
]


def _um(value):
    return f"{value:.6g}"


# ONE DEVICE

def transistor_line(instance, nodes, model, width, length, fingers=None):
    """One kit transistor on drain, gate, source and bulk, width the total of its fingers."""
    size = f"w={_um(width)} l={_um(length)}" + ("" if fingers is None else f" nf={fingers}")
    return f"{instance} {' '.join(nodes)} {PREFIX}{model} {size}"


def resistor_line(instance, nodes, model, width, length):
    """One resistor segment, both ends and the body. The res_xhigh_po cell fixes its own width."""
    size = f"l={_um(length)}" if model == "res_xhigh_po" else f"w={_um(width)} l={_um(length)}"
    return f"{instance} {' '.join(nodes)} {PREFIX}{RESISTOR_CELLS[model]} {size}"


def capacitor_line(instance, nodes, model, width, length):
    return f"{instance} {' '.join(nodes)} {PREFIX}{model} w={_um(width)} l={_um(length)}"


# BLOCK

def lines(sizes, name="ota1"):
    out = [f".subckt {name} " + " ".join(PORTS)]

    for instance, role, *nodes in TRANSISTORS:
        entry = sizes["device"][role]
        out.append(transistor_line(instance, nodes, entry["model"], sizing.width(sizes, role), entry["l"], entry["fingers"]))

    for role, first, last in RESISTORS:
        entry = sizes["resistor"][role]
        count = entry["segments"]
        nodes = [first] + [f"{role}_{index}" for index in range(1, count)] + [last]
        for index in range(count):
            out.append(resistor_line(f"xr{role}{index + 1}", (nodes[index], nodes[index + 1], "vss"), entry["model"],
                                     entry["w"], entry["l"]))

    for instance, role, top, bottom in CAPACITORS:
        entry = sizes["capacitor"][role]
        for unit in range(entry["units"]):
            suffix = "" if entry["units"] == 1 else f"_{unit + 1}"
            out.append(capacitor_line(f"{instance}{suffix}", (top, bottom), entry["model"], entry["w"], entry["l"]))

    switch = sizes["switch"]
    for instance, plate, phase, other in SWITCHES:
        out.append(transistor_line(f"{instance}n", (plate, phase, other, "vss"), switch["nfet_model"], switch["nfet_w"],
                                   switch["nfet_l"]))
        out.append(transistor_line(f"{instance}p", (plate, f"{phase}b", other, "vdd"), switch["pfet_model"], switch["pfet_w"],
                                   switch["pfet_l"]))

    out.append(f".ends {name}")
    return out


def render(sizes_path, command="spuds netlist ota1"):
    sizes = sizing.load(sizes_path)
    return "\n".join([f"* Written by {command} from {Path(sizes_path).as_posix()}", *lines(sizes)]) + "\n"


def write(sizes_path, out_path, command="spuds netlist ota1"):
    text = render(sizes_path, command)
    files.write_all([(out_path, text, "--out")], inputs=[sizes_path])
    return text


# BENCH VALUES

def _pf(value):
    return f"{value:.6g}p"


def values_lines(summary, integrators, vcm):
    first = integrators[0]
    out = ["* CLOCK",
           ".param fs = {fclk}",
           f".param osr = {summary['osr']}",
           f".param tnov = {summary['nonoverlap_ns']:.6g}n $ non-overlap of the two phases",
           f".param tedge = {summary['edge_ns']:.6g}n",
           "",
           "* LEVELS",
           f".param fullscale = {summary['fullscale_v']:.6g} $ differential",
           f".param vdac = {summary['fullscale_v']:.6g} $ DAC level, differential",
           f".param vpeak = {summary['amplitude_v']:.6g} $ sensor peak, differential",
           f".param vcm = {vcm:.6g}",
           "",
           "* FIRST INTEGRATOR",
           f".param a1 = {first['a']:.6g}",
           f".param b1 = {first['b']:.6g}",
           f".param cs1 = {_pf(first['cs_pf'])} $ per side, as every capacitor here",
           f".param ci1 = {_pf(first['ci_pf'])}",
           f".param cin = {_pf(first['cin_pf'])} $ OTA1 input, estimate",
           f".param cw = {_pf(first['wiring_pf'])} $ wiring, estimate",
           f".param v1range = {first['range_v']:.6g} $ per side",
           f".param v1step = {first['step_v']:.6g} $ largest step, differential"]
    if len(integrators) > 1:
        second = integrators[1]
        out += ["",
                "* SECOND INTEGRATOR",
                f".param cs2 = {_pf(second['cs_pf'])}",
                f".param cdac2 = {_pf(second['cdac_pf'])}",
                f".param ci2 = {_pf(second['ci_pf'])}"]
    return out


def check_range(integrators_path, first, vcm):
    """The first integrator's output range about vcm must stay inside the window where OTA1's output stacks saturate."""
    low, high = sizing.OUTPUT_WINDOW
    value = first["range_v"]
    if vcm - value < low - 1e-9 or vcm + value > high + 1e-9:
        raise InputError(integrators_path, "integrator 1: range_v",
                         f"{value:g} V per side about vcm = {vcm:g} V swings from {vcm - value:.4g} V to {vcm + value:.4g} V, "
                         f"outside the {low:g} V to {high:g} V that OTA1's outputs can reach on the least supply")


def render_values(integrators_path, sizes_path, command="spuds netlist ota1"):
    summary, integrators = spec.load(integrators_path)
    vcm = sizing.load(sizes_path)["bench"]["vcm"]
    check_range(integrators_path, integrators[0], vcm)
    head = (f"* Written by {command} from {Path(integrators_path).as_posix()} and {Path(sizes_path).as_posix()}. "
            "Do not edit.")
    return "\n".join([head, "", *values_lines(summary, integrators, vcm)]) + "\n"


def write_values(integrators_path, sizes_path, out_path, command="spuds netlist ota1"):
    """Bench values from the integrator specifications and the block's sizes. Nothing is written on an error."""
    text = render_values(integrators_path, sizes_path, command)
    files.write_all([(out_path, text, "--values")], inputs=[integrators_path, sizes_path])
    return text
