import re
import shutil
from pathlib import Path

import pytest

from spuds import netlist, sizes, tcl
from spuds.errors import InputError

CASES = Path(__file__).parent / "cases"
FIXED = CASES / "sizes_fixed.toml"


def edited(tmp_path, old, new):
    text = FIXED.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# FIXED CASE
def test_netlist_of_fixed_case(tmp_path):
    out = tmp_path / "ota1.spice"
    text = netlist.write(FIXED, out)
    lines = text.splitlines()
    assert lines[0].startswith("* Written by spuds netlist ota1")
    assert lines[1] == ".subckt ota1 vdd vss inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc"
    assert lines[-1] == ".ends ota1"
    assert "xinp dn inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=8" in lines
    assert "xinn dp inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=8" in lines
    assert "xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=22" in lines
    assert "xpcp outp vbpc dp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=32" in lines
    assert "xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85" in lines


def test_resistor_segments_form_one_chain(tmp_path):
    text = netlist.write(FIXED, tmp_path / "ota1.spice")
    chain = [line.split() for line in text.splitlines() if line.startswith("xrshift_tail")]
    assert len(chain) == 6
    assert chain[0][1] == "vdd" and chain[-1][2] == "sr"
    for first, second in zip(chain, chain[1:]):
        assert first[2] == second[1]


def test_no_multiplier_on_own_subcircuits(tmp_path):
    text = netlist.write(FIXED, tmp_path / "ota1.spice")
    assert not re.search(r"(?im)^x\S*\s.*\bm\s*=", text)


def test_each_instance_once(tmp_path):
    text = netlist.write(FIXED, tmp_path / "ota1.spice")
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert len(names) == len(set(names))


def test_halved_pair_keeps_the_rest(tmp_path):
    halved = netlist.write(edited(tmp_path, "fingers = 8\nl = 1.0", "fingers = 4\nl = 1.0"), tmp_path / "half.spice")
    whole = netlist.write(FIXED, tmp_path / "whole.spice")
    changed = set(halved.splitlines()[1:]) ^ set(whole.splitlines()[1:])
    assert sorted(line.split()[0] for line in changed) == ["xinn", "xinn", "xinp", "xinp"]


def test_tcl_of_fixed_case(tmp_path):
    text = tcl.write(FIXED, tmp_path / "ota1_sizes.tcl")
    lines = text.splitlines()
    assert lines[0].startswith("# Written by spuds tcl ota1")
    assert "set device(pair) {model pfet_01v8 fingers 8 l 1 w 0.5}" in lines
    assert "set resistor(ref_nd) {model res_generic_nd w 0.42 l 27 segments 8}" in lines
    assert "set capacitor(cr) {model cap_mim_m3_1 w 4.85 l 4.85 units 1}" in lines
    assert "set finger(nfet_01v8) 2" in lines


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("writer", [netlist.write, tcl.write])
def test_missing_file(tmp_path, writer):
    out = tmp_path / "out"
    with pytest.raises(InputError, match=r"nothere\.toml: \(file\): does not exist"):
        writer(tmp_path / "nothere.toml", out)
    assert not out.exists()


@pytest.mark.parametrize("writer", [netlist.write, tcl.write])
@pytest.mark.parametrize("old, new, message", [
    ('[device.tail]\nmodel = "pfet_01v8"\nfingers = 22\n', '[device.tail]\nmodel = "pfet_01v8"\n',
     r"sizes\.toml: device\.tail\.fingers: is missing"),
    ('[device.sink]\nmodel = "nfet_01v8"\nfingers = 4', '[device.sink]\nmodel = "nfet_01v8"\nfingers = "four"',
     r"sizes\.toml: device\.sink\.fingers: must be a number"),
])
def test_missing_or_garbled_field(tmp_path, writer, old, new, message):
    out = tmp_path / "out"
    with pytest.raises(InputError, match=message):
        writer(edited(tmp_path, old, new), out)
    assert not out.exists()


@pytest.mark.parametrize("old, new, field", [
    ('[device.pair]\nmodel = "pfet_01v8"', '[device.pair]\nmodel = "pfet_nokit"', "device.pair.model"),
    ("fingers = 8\nl = 1.0", "fingers = 6\nl = 1.0", "device.pair.fingers"),
    ("fingers = 8\nl = 1.0", "fingers = 8\nl = 0.149", "device.pair.l"),
    ("[resistor.ref_nd]\nmodel = \"res_generic_nd\"\nw = 0.42\nl = 27.0\nsegments = 8", "[resistor.ref_nd]\nmodel = \"res_generic_nd\"\nw = 0.42\nl = 27.0\nsegments = 0", "resistor.ref_nd.segments"),
    ("[capacitor.cc]\nmodel = \"cap_mim_m3_1\"\nw = 4.85", "[capacitor.cc]\nmodel = \"cap_mim_m3_1\"\nw = 1.99", "capacitor.cc.w"),
    ("nfet_01v8 = 2.0", "nfet_01v8 = nan", "finger.nfet_01v8"),
])
def test_refused_values(tmp_path, old, new, field):
    path = edited(tmp_path, old, new)
    with pytest.raises(InputError, match=re.escape(field)):
        netlist.write(path, tmp_path / "out")


def test_just_inside_the_limits(tmp_path):
    path = edited(tmp_path, "fingers = 8\nl = 1.0", "fingers = 8\nl = 0.15")
    assert "l=0.15 nf=8" in netlist.write(path, tmp_path / "out")
    path = edited(tmp_path, "[capacitor.cc]\nmodel = \"cap_mim_m3_1\"\nw = 4.85", "[capacitor.cc]\nmodel = \"cap_mim_m3_1\"\nw = 2.0")
    assert "w=2 l=4.85" in netlist.write(path, tmp_path / "out")


def test_not_toml(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[finger\nnfet_01v8 = 2\n")
    with pytest.raises(InputError, match=r"\(file\): is not TOML"):
        sizes.load(path)


def test_cli_names_file_and_field(tmp_path, capsys):
    from spuds.cli import main

    path = edited(tmp_path, "nfet_w = 0.42", "nfet_w = -1")
    assert main(["netlist", "ota1", "--sizes", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "switch.nfet_w" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# CMFB SWITCHES
def test_switch_models_reach_the_netlist(tmp_path):
    path = edited(tmp_path, 'nfet_model = "nfet_01v8"', 'nfet_model = "nfet_01v8_lvt"')
    text = netlist.write(path, tmp_path / "ota1.spice")
    assert "xs3pn rap phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" in text.splitlines()
    assert "xs3pp rap phi2b outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in text.splitlines()


@pytest.mark.parametrize("old, new, field", [
    ('nfet_model = "nfet_01v8"', 'nfet_model = "pfet_01v8"', "switch.nfet_model"),
    ('pfet_model = "pfet_01v8"', 'pfet_model = "nokit_pfet"', "switch.pfet_model"),
    ('pfet_model = "pfet_01v8"\npfet_w = 0.42\npfet_l = 0.15', 'pfet_model = "pfet_01v8_lvt"\npfet_w = 0.42\npfet_l = 0.15', "switch.pfet_l"),
    ("pfet_l = 0.15\n", "", "switch.pfet_l"),
])
def test_switch_refused(tmp_path, old, new, field):
    path = edited(tmp_path, old, new)
    with pytest.raises(InputError) as refused:
        netlist.write(path, tmp_path / "ota1.spice")
    assert refused.value.field == field
    assert not (tmp_path / "ota1.spice").exists()
