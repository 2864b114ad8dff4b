import json
import os
import re
import shutil
import struct
import subprocess
import tomllib
from pathlib import Path

import pytest

from spuds import netlist, sizes, tcl
from spuds.cli import main
from spuds.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PROBES = ("vbcm",)  # inner nets that ac.sp and noise.sp probe, labelled by layout/ota1.tcl
FAULT = ROOT / "tests" / "faults" / "half_input_pair.patch"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


SCRATCH = f"""kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[cell]]
name = "ota1"
layout = "build/gds/ota1.gds"
schematic = "cells/ota1.spice"
ports = "{' '.join(netlist.PORTS)}"
"""


# GDS
def gds_structures(path):
    """Each structure of a GDS file as {name: (names it references, label strings)}."""
    data = Path(path).read_bytes()
    structures = {}
    name = None
    position = 0
    while position + 4 <= len(data):
        length, record = struct.unpack(">HH", data[position:position + 4])
        if length < 4:
            break
        text = data[position + 4:position + length].rstrip(b"\0").decode("ascii", "replace")
        position += length
        if record == 0x0606:  # STRNAME
            name = text
            structures[name] = (set(), set())
        elif record == 0x1206:  # SNAME of an SREF or AREF
            structures[name][0].add(text)
        elif record == 0x1906:  # STRING of a TEXT
            structures[name][1].add(text)
        elif record == 0x0400:  # ENDLIB
            break
    return structures


# BUILD IN A COPY
def build(sizes_path, folder, edit=None):
    """Write the Tcl sizes and the schematic from one sizes file, and run the layout in a copy of layout/."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    if edit:
        old, new = edit
        script = folder / "layout" / "ota1.tcl"
        text = script.read_text()
        assert text.count(old) == 1
        script.write_text(text.replace(old, new))
    tcl.write(sizes_path, folder / "build" / "layout" / "ota1_sizes.tcl")
    netlist.write(sizes_path, folder / "cells" / "ota1.spice")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/ota1.tcl"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def check_layout(done, folder):
    messages = "\n".join(line for line in (done.stdout + done.stderr).splitlines() if "ota1 layout" in line)
    assert done.returncode == 0, f"Magic exited {done.returncode}:\n{messages or done.stderr[-2000:]}"
    gds = folder / "build" / "gds" / "ota1.gds"
    assert gds.exists(), f"no GDS:\n{messages}"
    structures = gds_structures(gds)
    referenced = set().union(*(references for references, _ in structures.values()))
    assert set(structures) - referenced == {"ota1"}
    missing = (set(netlist.PORTS) | set(PROBES)) - structures["ota1"][1]
    assert not missing, f"ports or probed nets without a label: {sorted(missing)}"


def check_clean_and_matched(folder):
    """DRC and the match against the schematic, both by signoff on a scratch configuration."""
    assert shutil.which("signoff"), "signoff is not on the PATH, so the layout cannot be checked"
    (folder / "signoff").mkdir()
    (folder / "signoff" / "scratch.toml").write_text(SCRATCH)
    done = subprocess.run(["signoff", "run", "signoff/scratch.toml", "--only", "drc,lvs"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip()
    report = folder / "build" / "signoff" / "scratch" / "report.json"
    assert report.exists(), f"signoff wrote no report:\n{output[-3000:]}"
    checks = json.loads(report.read_text())["checks"]
    for name in ("drc", "lvs"):
        assert name in checks, f"signoff ran no {name}:\n{output[-3000:]}"
        items = "\n".join(item["text"] for item in checks[name]["items"] if item["status"] != "pass")
        assert checks[name]["status"] == "pass", f"{name} {checks[name]['status']}:\n{items}"
    assert done.returncode == 0 and output.splitlines()[-1].startswith("SIGNOFF PARTIAL"), output[-3000:]


# least and greatest: every size at one end of BOUNDS. short_many and long_odd: the ends mixed, with odd
# counts. start_pull_20: the draw that stopped the layout at 40 um, at the pull-up's greatest length, with
# two units that again need a row each. odd_width: cells that Magic saved in lambda. pcas_40: the cascode
# block that broke LU.3 while its only taps were in its ring. long_poly_short_diffused: the resistor row
# that broke LU.2 while the diffused segments shared it with much longer poly ones.
@pytest.mark.parametrize("case", ["least", "greatest", "short_many", "long_odd", "start_pull_20", "odd_width", "pcas_40",
                                  "long_poly_short_diffused"])
def test_layout_is_clean_and_matches(tmp_path, case):
    done = build(CASES / f"sizes_{case}.toml", tmp_path)
    check_layout(done, tmp_path)
    check_clean_and_matched(tmp_path)


# A net that the benches probe must be labelled on its trunk; one without a trunk stops the build.
def test_probed_net_without_a_trunk_stops_the_build(tmp_path):
    done = build(ROOT / "design/ota1/sizes.toml", tmp_path, edit=("set probes {vbcm}", "set probes {vbcm nonet}"))
    assert done.returncode != 0
    assert "inner net nonet, which the benches probe, has no trunk to label" in done.stdout + done.stderr
    assert not (tmp_path / "build" / "gds" / "ota1.gds").exists()


def test_width_of_five_digits_builds(tmp_path):
    done = build(CASES / "sizes_wide_odd_tail.toml", tmp_path)
    check_layout(done, tmp_path)
    check_clean_and_matched(tmp_path)


def block_lines(done):
    """Lines and tap strips of each block, from what the build prints."""
    found = re.findall(r"ota1 layout: block (\w+) .* (\d+) lines, (\d+) tap strips", done.stdout)
    return {name: (int(lines), int(strips)) for name, lines, strips in found}


def test_tall_block_gets_a_tap_strip(tmp_path):
    done = build(CASES / "sizes_pcas_40.toml", tmp_path)
    check_layout(done, tmp_path)
    blocks = block_lines(done)
    assert len(blocks) == 13, done.stdout
    assert blocks["cascodes_p"][1] >= 1
    # Resistors of the crossing repair's lengths keep one shared line
    assert blocks["resistors"] == (1, 0)


def test_short_diffused_resistors_get_their_own_line(tmp_path):
    done = build(CASES / "sizes_long_poly_short_diffused.toml", tmp_path)
    check_layout(done, tmp_path)
    assert block_lines(done)["resistors"][0] == 2, done.stdout


def test_longest_pull_up_takes_a_line_a_unit(tmp_path):
    done = build(CASES / "sizes_start_pull_20.toml", tmp_path)
    check_layout(done, tmp_path)
    assert block_lines(done)["start_p"] == (2, 0), done.stdout


def test_halved_pair_of_the_fault_builds(tmp_path):
    (tmp_path / "design" / "ota1").mkdir(parents=True)
    shutil.copy(ROOT / "design" / "ota1" / "sizes.toml", tmp_path / "design" / "ota1" / "sizes.toml")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    patched = tmp_path / "design" / "ota1" / "sizes.toml"
    assert sizes.load(patched)["device"]["pair"]["fingers"] == 4
    check_layout(build(patched, tmp_path), tmp_path)
    check_clean_and_matched(tmp_path)


# THE CASES SIT ON THE BOUNDS
def least_length(name, model):
    return max(sizes.BOUNDS["device"][name]["l"][0], sizes.KIT_LEAST[model]["l"])


@pytest.mark.parametrize("case, end", [("least", 0), ("greatest", 1)])
def test_cases_sit_on_the_bounds(case, end):
    data = sizes.load(CASES / f"sizes_{case}.toml")
    bounds = sizes.BOUNDS
    for model in sizes.MODELS:
        assert data["finger"][model] == bounds["finger"][model][end], f"finger.{model}"
    for name in sizes.DEVICES:
        entry = data["device"][name]
        length = least_length(name, entry["model"]) if end == 0 else bounds["device"][name]["l"][1]
        assert entry["l"] == length, f"device.{name}.l"
        assert entry["fingers"] == bounds["device"][name]["fingers"][end], f"device.{name}.fingers"
    for side in sizes.SWITCH_MODELS:
        model = data["switch"][f"{side}_model"]
        for key in ("w", "l"):
            least = max(bounds["switch"][key][0], sizes.KIT_LEAST[model][key])
            expected = least if end == 0 else bounds["switch"][key][1]
            assert data["switch"][f"{side}_{key}"] == expected, f"switch.{side}_{key}"
    for group, names, count in (("resistor", sizes.RESISTOR_NAMES, "segments"), ("capacitor", sizes.CAPACITOR_NAMES, "units")):
        for name in names:
            entry = data[group][name]
            for key in ("w", "l", count):
                assert entry[key] == bounds[group][entry["model"]][key][end], f"{group}.{name}.{key}"
    assert data["bench"]["vcm"] == bounds["bench"]["vcm"][end]


def test_committed_sizes_are_inside():
    sizes.load(ROOT / "design" / "ota1" / "sizes.toml")
    sizes.load(CASES / "sizes_fixed.toml")


def test_every_role_has_bounds():
    assert set(sizes.BOUNDS["device"]) == set(sizes.DEVICES)
    for name, bounds in sizes.BOUNDS["device"].items():
        least, greatest = bounds["l"]
        assert 0 < least < greatest, name
        least, greatest = bounds["fingers"]
        assert isinstance(least, int) and isinstance(greatest, int) and 1 <= least < greatest, name
    assert sizes.BOUNDS["device"]["pair"]["fingers"][0] == 4


# JUST PAST A BOUND
def dump(data):
    """TOML of a sizes table, enough for the sizes files."""
    def value(item):
        return f'"{item}"' if isinstance(item, str) else repr(item)

    lines = []
    for key, item in data.items():
        if not isinstance(item, dict):
            lines.append(f"{key} = {value(item)}")
    for key, item in data.items():
        if isinstance(item, dict):
            plain = {k: v for k, v in item.items() if not isinstance(v, dict)}
            if plain:
                lines += ["", f"[{key}]", *(f"{k} = {value(v)}" for k, v in plain.items())]
            for name, entry in item.items():
                if isinstance(entry, dict):
                    lines += ["", f"[{key}.{name}]", *(f"{k} = {value(v)}" for k, v in entry.items())]
    return "\n".join(lines) + "\n"


def past(tmp_path, case, field, new):
    data = tomllib.loads((CASES / f"sizes_{case}.toml").read_text())
    *parents, key = field.split(".")
    table = data
    for parent in parents:
        table = table[parent]
    assert key in table
    table[key] = new
    path = tmp_path / "sizes.toml"
    path.write_text(dump(data))
    return path


PAST = [
    # lengths
    ("greatest", "device.start_pull.l", 20.01),
    ("greatest", "device.tail.l", 4.01),
    ("least", "device.sink.l", 0.145),
    ("least", "device.pcas.l", 0.345),
    ("greatest", "resistor.ref_nd.l", 40.01),
    ("least", "resistor.ref_po.l", 0.545),
    ("least", "resistor.ref_nd.l", 2.095),
    ("greatest", "switch.nfet_l", 1.01),
    ("least", "switch.pfet_l", 0.145),
    # widths and MIM sides
    ("least", "finger.pfet_01v8", 0.415),
    ("greatest", "finger.nfet_01v8", 4.01),
    ("least", "switch.nfet_w", 0.415),
    ("greatest", "switch.pfet_w", 4.01),
    ("greatest", "resistor.shift_tail.w", 0.36),
    ("greatest", "capacitor.cc.w", 10.01),
    ("least", "capacitor.cr.l", 1.995),
    # fingers
    ("greatest", "device.tail.fingers", 65),
    ("greatest", "device.pair.fingers", 68),
    ("greatest", "device.ref_nk.fingers", 33),
    ("greatest", "device.start_pull.fingers", 5),
    ("least", "device.pair.fingers", 0),
    ("least", "device.ref_n.fingers", 0),
    # segments
    ("greatest", "resistor.shift_ncas.segments", 17),
    ("least", "resistor.ref_po.segments", 0),
    # units
    ("greatest", "capacitor.cr.units", 9),
    ("least", "capacitor.cc.units", 0),
    # bench levels
    ("least", "bench.vcm", 0.399),
    ("greatest", "bench.vcm", 1.311),
]


@pytest.mark.parametrize("case, field, new", PAST)
def test_past_a_bound_is_refused(tmp_path, case, field, new):
    path = past(tmp_path, case, field, new)
    for writer in (tcl.write, netlist.write):
        out = tmp_path / "out"
        with pytest.raises(InputError, match=rf": {re.escape(field)}: ") as refused:
            writer(path, out)
        assert refused.value.field == field
        assert not out.exists()


@pytest.mark.parametrize("command", ["tcl", "netlist"])
def test_cli_refuses_before_writing(tmp_path, capsys, command):
    path = past(tmp_path, "greatest", "device.start_pull.l", 20.5)
    out = tmp_path / "out"
    assert main([command, "ota1", "--sizes", str(path), "--out", str(out)]) == 1
    assert "device.start_pull.l: must be 0.15 to 20" in capsys.readouterr().err
    assert not out.exists()


def test_pull_up_past_the_model_bins_is_refused(tmp_path):
    path = CASES / "sizes_start_pull_40.toml"
    with pytest.raises(InputError, match=r"device\.start_pull\.l: must be 0\.15 to 20, not 40\.0") as refused:
        sizes.load(path)
    assert refused.value.field == "device.start_pull.l"
    for writer in (tcl.write, netlist.write):
        out = tmp_path / "out"
        with pytest.raises(InputError, match=r"device\.start_pull\.l"):
            writer(path, out)
        assert not out.exists()


def test_lvt_length_is_refused_below_the_kit_least(tmp_path):
    path = past(tmp_path, "least", "device.pcas.l", 0.15)
    with pytest.raises(InputError, match=r"device\.pcas\.l: must be 0\.35 to 4, not 0\.15"):
        sizes.load(path)
    # A role whose least is 0.15 um takes the kit's 0.35 um once it is pfet_01v8_lvt
    path = past(tmp_path, "least", "device.tail.model", "pfet_01v8_lvt")
    with pytest.raises(InputError, match=r"device\.tail\.l: must be 0\.35 to 4 for pfet_01v8_lvt"):
        sizes.load(path)
