import dataclasses
import hashlib
import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from spuds import bias, cardview, claim, files, loop, model, netlist, refine, rules, size, spec, tables
from spuds import sizes as sizing
from spuds.cli import main
from spuds.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
INTEGRATORS = ROOT / "design" / "integrators.toml"
SIZES = ROOT / "design" / "ota1" / "sizes.toml"
VALUES = ROOT / "benches" / "ota1_values.spice"
NETLIST = ROOT / "cells" / "ota1.spice"
MODULATOR = ROOT / "design" / "modulator.toml"
RUNS = CASES / "card_runs"
RUN = "ss_hot_lv_dcm_-0.05"


@pytest.fixture
def unwritable(tmp_path):
    """A folder in which no file can be made, even by root."""
    folder = tmp_path / "locked"
    folder.mkdir()
    folder.chmod(0o555)
    try:
        (folder / "probe").write_text("")
    except OSError:
        yield folder
        folder.chmod(0o755)
        return
    (folder / "probe").unlink()
    folder.chmod(0o755)
    # Root writes through the mode bits, but sysfs takes no new file from anyone.
    try:
        Path("/sys/kernel/spuds_probe").write_text("")
    except OSError:
        yield Path("/sys/kernel")
        return
    pytest.fail("no folder on this machine refuses a new file, so the unwritable cases cannot run")


def digest(folder):
    """Every file under a folder with a hash of its bytes."""
    return {path.relative_to(folder): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def refused(capsys, args, *words):
    """The command must exit 1 with one line naming the file, the field and the value."""
    assert main([str(arg) for arg in args]) == 1
    err = capsys.readouterr().err
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("spuds: "), err
    assert "Traceback" not in err
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def variant(tmp_path, source, edits, name=None):
    """A copy of source with each (old, new) replaced once, in tmp_path."""
    text = Path(source).read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / (name or Path(source).name)
    path.write_text(text)
    return path


def without(text, header):
    """The text with one table, from its header to the next, taken out."""
    start = text.index(header)
    end = text.find("\n[", start + len(header))
    return text[:start] + (text[end + 1:] if end >= 0 else "")


# SPEC

@pytest.mark.parametrize("case, words", [
    ("modulator_unstable.toml", ["loop: a = [1.0, 1.0] and b = [1.0, 1.0] put an NTF pole at |z| = 1",
                                 "integrator 2 reaches 280 V per side"]),
    ("modulator_swing_too_wide.toml", ["integrator 2: range_v: 1.37 V per side", "0.455 V per side"]),
    ("modulator_unknown_key.toml", ["clock.osr_typo: is not a known key (value 64)"]),
    ("modulator_osr_4.toml", ["clock.osr: integrator 1 meets the noise rise even at unity gain with clock.osr = 4"]),
    ("modulator_tone_bin_1.toml", ["levels.tone_hz: a tone of 15.2588 Hz is not an odd bin from 6 to 253"]),
    ("modulator_tone_bin_255.toml", ["levels.tone_hz: a tone of 3890.99 Hz is not an odd bin from 6 to 253"]),
])
def test_spec_refuses_the_loop(tmp_path, capsys, case, words):
    out = tmp_path / "integrators.toml"
    shutil.copy(INTEGRATORS, out)
    refused(capsys, ["spec", "--modulator", CASES / case, "--out", out], case, *words)
    assert out.read_bytes() == INTEGRATORS.read_bytes()
    assert digest(tmp_path) == {Path("integrators.toml"): hashlib.sha256(INTEGRATORS.read_bytes()).hexdigest()}


@pytest.mark.parametrize("place, words", [
    ("under_file", ["--out: cannot be written, because", "is a file"]),
    ("folder", ["--out: is a folder, not a file"]),
    ("unwritable", ["--out: cannot be written in"]),
])
def test_spec_refuses_an_output_it_cannot_write(tmp_path, capsys, unwritable, place, words):
    (tmp_path / "plain").write_text("kept\n")
    out = {"under_file": tmp_path / "plain" / "integrators.toml", "folder": tmp_path,
           "unwritable": unwritable / "integrators.toml"}[place]
    before = digest(tmp_path)
    refused(capsys, ["spec", "--out", out], *words)
    assert digest(tmp_path) == before


def test_spec_reads_its_own_file_back(tmp_path):
    summary, integrators = spec.write(out=tmp_path / "integrators.toml")
    assert tuple(summary) == spec.SUMMARY_FIELDS
    assert all(tuple(values) == spec.INTEGRATOR_FIELDS for values in integrators)
    spec.load(tmp_path / "integrators.toml")


def test_written_file_keeps_the_usual_mode(tmp_path):
    mask = os.umask(0)
    os.umask(mask)
    spec.write(out=tmp_path / "integrators.toml")
    assert (tmp_path / "integrators.toml").stat().st_mode & 0o777 == 0o666 & ~mask
    assert [path.name for path in tmp_path.iterdir()] == ["integrators.toml"]


@pytest.mark.parametrize("old, new, field", [
    ("sqnr_db = 85.2735", "sqnr_db = 85.2735\nsqnr_typo = 1.0", "loop.sqnr_typo"),
    ("kick_ratio = 2.69815", "kick_ratio = 2.69815\nkick = 2.7", "integrator 1: kick"),
    ("[loop]", "extra = 1\n[loop]", "extra"),
])
def test_integrator_file_refuses_an_unknown_key(tmp_path, old, new, field):
    path = variant(tmp_path, INTEGRATORS, [(old, new)])
    for reader in (spec.load, rules.read_integrator):
        with pytest.raises(InputError, match="is not a known key") as error:
            reader(path)
        assert error.value.field == field


# LOOP LIMITS, JUST INSIDE AND JUST PAST

def fake_run(*largest):
    return loop.Run(None, None, tuple(2 * value / 1.1 for value in largest), 80.0)


def test_range_just_inside_and_just_past_the_swing():
    modulator = spec.read(ROOT / "design" / "modulator.toml")
    spec.check_loop(modulator, 8.0, fake_run(0.2, 0.455))
    with pytest.raises(InputError, match=r"0\.46 V per side") as error:
        spec.check_loop(modulator, 8.0, fake_run(0.2, 0.4575))
    assert error.value.field == "integrator 2: range_v"


@pytest.mark.parametrize("ranges, named", [((0.6, 0.2), "integrator 1: range_v"), ((0.2, 0.6), "integrator 2: range_v")])
def test_range_names_the_integrator_in_either_order(ranges, named):
    modulator = spec.read(ROOT / "design" / "modulator.toml")
    with pytest.raises(InputError) as error:
        spec.check_loop(modulator, 8.0, fake_run(*ranges))
    assert error.value.field == named


@pytest.mark.parametrize("ranges, named", [((30.0, 2.0), "integrator 1 reaches 30"), ((2.0, 30.0), "integrator 2 reaches 30")])
def test_runaway_names_the_widest_integrator_in_either_order(ranges, named):
    modulator = spec.read(CASES / "modulator_unstable.toml")
    with pytest.raises(InputError, match=named):
        spec.check_loop(modulator, 2.0, fake_run(*ranges))


@pytest.mark.parametrize("gain, stable", [(2.65, True), (2.68, False)])
def test_ntf_pole_just_inside_and_just_past_the_unit_circle(gain, stable):
    # a = b = (0.5, 1) gives D - kP = 1 + (k - 2)/z + (2 - k)/(2 z^2), with a pole at z = -1 for k = 8/3
    modulator = dataclasses.replace(spec.read(ROOT / "design" / "modulator.toml"),
                                    loop=loop.Loop((0.5, 1.0), (0.5, 1.0), 1e6, 128, 0.6))
    if stable:
        spec.check_loop(modulator, gain, fake_run(0.3, 0.3))
    else:
        with pytest.raises(InputError, match=r"NTF pole at \|z\| = 1\.01"):
            spec.check_loop(modulator, gain, fake_run(0.3, 0.3))


@pytest.mark.parametrize("index, accepted", [(5, False), (7, True), (253, True), (255, False)])
def test_tone_bins_at_the_band_ends(index, accepted):
    default = loop.Loop((0.25, 0.5), (0.25, 0.25), 1e6, 128, 0.6)
    tone = index * 1e6 / 65536
    if accepted:
        assert loop.tone_bin(default, tone, 65536) == index
        assert loop.sqnr(loop.run(default, 0.3, tone, 65536, 1).bitstream, index, 128) > 40
    else:
        with pytest.raises(ValueError, match="odd bin from 6 to 253"):
            loop.tone_bin(default, tone, 65536)


# NETLIST AND TCL

def test_netlist_refuses_a_range_the_ota_cannot_swing(tmp_path, capsys):
    values = tmp_path / "values.spice"
    shutil.copy(VALUES, values)
    refused(capsys, ["netlist", "ota1", "--integrators", CASES / "integrators_wide_range.toml", "--values", values,
                     "--out", tmp_path / "ota1.spice"],
            "integrators_wide_range.toml: integrator 1: range_v: 11.385 V per side about vcm = 0.66 V")
    assert digest(tmp_path) == {Path("values.spice"): hashlib.sha256(VALUES.read_bytes()).hexdigest()}


@pytest.mark.parametrize("vcm, range_v, accepted", [
    (0.66, 0.26, True), (0.66, 0.265, False),  # lower end of the window, 0.4 V
    (1.0, 0.31, True), (1.0, 0.315, False),  # upper end, 1.31 V
])
def test_range_about_vcm_just_inside_and_just_past(tmp_path, vcm, range_v, accepted):
    integrators = tmp_path / "integrators.toml"
    integrators.write_text(INTEGRATORS.read_text().replace("range_v = 0.225", f"range_v = {range_v}", 1))
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("vcm = 0.66", f"vcm = {vcm}", 1))
    out = tmp_path / "values.spice"
    if accepted:
        assert f".param v1range = {range_v:g} $ per side" in netlist.write_values(integrators, sizes, out)
    else:
        with pytest.raises(InputError, match="outside the 0.4 V to 1.31 V") as error:
            netlist.write_values(integrators, sizes, out)
        assert error.value.field == "integrator 1: range_v"
        assert not out.exists()


@pytest.mark.parametrize("locked", ["out", "values"])
def test_netlist_writes_both_files_or_neither(tmp_path, capsys, unwritable, locked):
    values, out = tmp_path / "values.spice", tmp_path / "ota1.spice"
    values.write_text("kept\n")
    out.write_text("kept\n")
    paths = {"out": out, "values": values}
    paths[locked] = unwritable / f"new_{locked}.spice"
    refused(capsys, ["netlist", "ota1", "--values", paths["values"], "--out", paths["out"]], f"--{locked}: cannot be written")
    assert digest(tmp_path) == {Path("values.spice"): hashlib.sha256(b"kept\n").hexdigest(),
                                Path("ota1.spice"): hashlib.sha256(b"kept\n").hexdigest()}


def test_netlist_refuses_one_file_for_both_outputs(tmp_path, capsys):
    refused(capsys, ["netlist", "ota1", "--values", tmp_path / "same.spice", "--out", tmp_path / "same.spice"],
            "same.spice: --values: is the same file as --out")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("command", ["netlist", "tcl"])
@pytest.mark.parametrize("case, words", [
    ("sizes_resistor_not_table.toml", ["resistor.ref_po: must be a table, not 5"]),
    ("sizes_unknown_key.toml", ["device.pair.w: is not a known key (value 5.0)"]),
])
def test_sizes_refused_by_both_writers(tmp_path, capsys, command, case, words):
    refused(capsys, [command, "ota1", "--sizes", CASES / case, "--out", tmp_path / "out"], case, *words)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("command", ["netlist", "tcl"])
def test_writers_refuse_an_unwritable_output(tmp_path, capsys, unwritable, command):
    refused(capsys, [command, "ota1", "--sizes", CASES / "sizes_fixed.toml", "--out", unwritable / "out"],
            "--out: cannot be written in")


def test_sizes_refuse_another_block(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace('block = "ota1"', 'block = "nokit"', 1))
    with pytest.raises(InputError, match="block: must be ota1, not 'nokit'"):
        netlist.write(path, tmp_path / "out")


# BIAS

@pytest.mark.parametrize("case, words", [
    ("corners_not_tables.toml", ["corner 1: must be a [[corner]] table, not 'tt'"]),
    ("corners_temp_nan.toml", ["corner tt: temp must be a number, not nan"]),
    ("corners_temp_cold.toml", ["corner tt: temp must lie between -55 C and 150 C, not -300"]),
    ("corners_temp_just_low.toml", ["corner cold: temp must lie between -55 C and 150 C, not -55.1"]),
    ("corners_temp_just_high.toml", ["corner hot: temp must lie between -55 C and 150 C, not 150.1"]),
    ("corners_unknown_key.toml", ["corner tt: tmp: is not a known key (value 150)"]),
])
def test_corner_file_refused(case, words):
    with pytest.raises(InputError) as error:
        bias.read_conditions([CASES / case])
    for word in [case, *words]:
        assert word in str(error.value)


def test_temperatures_at_either_bound_are_taken():
    assert [condition.temperature for condition in bias.read_conditions([CASES / "corners_temp_at_bounds.toml"])] == [-55, 150]


def test_bias_refuses_its_output_before_the_runs(tmp_path, unwritable):
    # A run would stop on the failing stand-in, so a refusal that came after the runs shows as a RunError.
    with pytest.raises(InputError, match="--out: cannot be written in"):
        bias.write(NETLIST, unwritable / "ota1_op.rst", tmp_path / "runs", workers=1, ngspice=("sh", str(CASES / "ngspice_fails.sh")))
    assert not (tmp_path / "runs").exists()


def test_bias_refuses_a_missing_netlist_before_the_runs(tmp_path):
    with pytest.raises(InputError, match="none.spice: \\(file\\): does not exist"):
        bias.write(tmp_path / "none.spice", tmp_path / "op.rst", tmp_path / "runs", workers=1,
                   ngspice=("sh", str(CASES / "ngspice_fails.sh")))
    assert not list(tmp_path.iterdir())


# RULES

def test_rules_refuse_a_missing_netlist_before_the_runs(tmp_path):
    with pytest.raises(InputError, match="none.spice: \\(file\\): does not exist"):
        rules.compare(tmp_path / "none.spice", INTEGRATORS, tmp_path / "rules")
    assert not list(tmp_path.iterdir())


def test_rules_name_a_missing_field(capsys):
    refused(capsys, ["rules", "ota1", "--integrators", CASES / "rules_integrators_no_kick.toml"],
            "rules_integrators_no_kick.toml: integrator 1: kick_ratio: is missing")


# CARD VIEW

@pytest.fixture
def saved(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    return tmp_path / "runs" / "spec" / "ac" / RUN


@pytest.mark.parametrize("case, name, words", [
    ("card_kit_log_error.txt", "run.log", ["run.log: (file): the kit run stopped (Error: measure ugf_mhz failed"]),
    ("card_kit_log_no_figure.txt", "run.log", ["run.log: (file): the kit run printed no figure"]),
    ("card_binary.bin", "run.log", ["run.log: (file): is not text"]),
    ("card_binary.bin", "run.sp", ["run.sp: (file): is not text"]),
    ("card_deck_no_title.sp", "run.sp", [f"{RUN}/run.sp: title: the deck does not start with a title line"]),
])
def test_card_view_refuses_a_saved_run(tmp_path, capsys, saved, case, name, words):
    shutil.copy(CASES / case, saved / name)
    out = tmp_path / "card"
    refused(capsys, ["card-view", tmp_path / "runs", "--out", out], *words)
    assert not out.exists()


def test_card_view_refuses_a_file_as_its_folder(tmp_path, capsys):
    (tmp_path / "card").write_text("kept\n")
    refused(capsys, ["card-view", RUNS, "--out", tmp_path / "card"], "card: --out: is a file, not a folder")
    assert (tmp_path / "card").read_text() == "kept\n"


def test_card_view_refuses_an_unwritable_table_before_the_runs(tmp_path, capsys, unwritable):
    refused(capsys, ["card-view", RUNS, "--out", unwritable / "card"], "--out: cannot be written in")


def test_card_view_refuses_a_folder_in_place_of_its_table(tmp_path, capsys):
    (tmp_path / "card" / "values.csv").mkdir(parents=True)
    refused(capsys, ["card-view", RUNS, "--out", tmp_path / "card"], "values.csv: --out: is a folder, not a file")
    assert [path.name for path in (tmp_path / "card").iterdir()] == ["values.csv"]


def test_card_view_writes_no_empty_table(tmp_path):
    with pytest.raises(cardview.RunError, match="no figure was compared"):
        cardview.write([], tmp_path / "values.csv")
    assert not (tmp_path / "values.csv").exists()


# OUTPUT CHECKS

def test_output_check_leaves_nothing_behind(tmp_path):
    files.check(tmp_path / "new" / "deeper" / "out.toml")
    files.check_folder(tmp_path / "runs")
    assert not list(tmp_path.iterdir())


def test_output_check_picks_each_overlap_in_either_order(tmp_path):
    folder, inside = tmp_path / "in", tmp_path / "in" / "a.toml"
    cases = [([(inside, "--out", "file")], [(inside, "--sizes")], "is an input of the same command (--sizes"),
             ([(inside, "--out", "file")], [(folder, "--tables")], "lies inside --tables"),
             ([(folder, "--runs", "folder")], [(inside, "--base")], "holds --base"),
             ([(folder / "runs", "--runs", "folder")], [(folder, "--tables")], "lies inside --tables")]
    for outputs, inputs, words in cases:
        with pytest.raises(InputError, match=re.escape(words)):
            files.check_apart(outputs, inputs)
    # An output file beside an input, or a run folder beside it, is not an overlap
    files.check_apart([(folder / "b.toml", "--out", "file"), (tmp_path / "runs", "--runs", "folder")],
                      [(inside, "--sizes"), (tmp_path / "tables", "--tables")])
    files.check_apart([(inside, "--out", "file")], [(folder / "a.tom", "--sizes")])
    with pytest.raises(ValueError):
        files.check_apart([(inside, "--out", "link")], [])
    assert not list(tmp_path.iterdir())


def test_output_check_sees_through_a_link(tmp_path):
    (tmp_path / "real").mkdir()
    (tmp_path / "real" / "a.toml").write_text("kept\n")
    (tmp_path / "link").symlink_to(tmp_path / "real")
    with pytest.raises(InputError, match="is an input of the same command"):
        files.check_apart([(tmp_path / "link" / "a.toml", "--out", "file")], [(tmp_path / "real" / "a.toml", "--sizes")])


# SIZE AND SIZE-CHECK
# Every case is refused before the first passive deck, so no run folder may appear.

SIZING_CASES = tomllib.loads((CASES / "sizing_commands.toml").read_text())["case"]


def sizing_tables(folder, **changes):
    """The three tables of tt at 27 C at the sizes' finger widths, the nfet_01v8 one changed or, given "left out",
    without that array."""
    finger = sizing.load(SIZES)["finger"]
    for device in tables.DEVICES:
        path = two_point_table(folder, device, width=finger[device])
        if device == "nfet_01v8" and changes:
            with np.load(path) as data:
                stored = {key: data[key] for key in data.files}
            for key, value in changes.items():
                stored[key] = value
            np.savez(path, **{key: value for key, value in stored.items() if not (isinstance(value, str) and value == "left out")})
    return folder


@pytest.mark.parametrize("case", SIZING_CASES, ids=[case["number"] for case in SIZING_CASES])
def test_sizing_command_case(tmp_path, capsys, monkeypatch, case):
    for name, source in case.get("copy", {}).items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / name)
    for name, text in case.get("write", {}).items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text + "\n")
    if "tables" in case:
        # The tables hold tt at 27 C only, so the sizing is told to read no other.
        monkeypatch.setattr(model, "PROCESSES", ("tt",))
        monkeypatch.setattr(model, "TEMPERATURES", (27.0,))
        sizing_tables(tmp_path / "T", **case["tables"])
    before = digest(tmp_path)
    args = [arg.format(tmp=tmp_path, cases=CASES, root=ROOT) for arg in case["args"]]
    refused(capsys, args, *case["words"])
    assert digest(tmp_path) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted({Path(name).parts[0] for name in
                                                                      [*case.get("copy", {}), *case.get("write", {})]}
                                                                     | ({"T"} if "tables" in case else set()))


def test_every_case_of_the_review_is_listed():
    numbers = [case["number"] for case in SIZING_CASES]
    assert len(numbers) == len(set(numbers))
    assert {number.rstrip("abcd") for number in numbers} >= {str(number) for number in range(1, 15)}


@pytest.mark.parametrize("key, factor, held", [
    ("beta_integration", 1 + 0.9e-4, True), ("beta_integration", 1 + 1.1e-4, False), ("beta_integration", 1 - 1.1e-4, False),
    ("fu_min_mhz", 1 - 0.9e-4, True), ("fu_min_mhz", 1 - 1.1e-4, False),
    ("current_slewing_ua", 1 + 1.1e-4, False), ("current_linear_ua", 1 + 1.1e-4, False), ("kick_ratio", 1.0 - 1.1e-4, False),
    ("settle_time_ns", 1 + 1.1e-4, False), ("gain_min_db", 1 + 1.1e-4, False)])
def test_each_worked_out_field_just_inside_and_just_past_its_agreement(tmp_path, key, factor, held):
    summary, integrators = spec.load(INTEGRATORS)
    first = dict(integrators[0])
    expected, _ = size.worked_out(summary, first, size.read_limits())
    first[key] = expected[key] * factor
    call = lambda: size.check_first(tmp_path / "i.toml", summary, first, size.read_limits())
    if held:
        call()
    else:
        with pytest.raises(InputError, match=rf"integrator 1: {key}: .* disagrees with the"):
            call()


@pytest.mark.parametrize("edit, field", [
    ({"load_integration_high_pf": 0.581373 * (1 - 1.1e-4)}, "load_integration_high_pf"),
    ({"load_integration_high_pf": "greatest+"}, "load_integration_high_pf"),
    ({"load_integration_pf": 0.431373 + 0.05 * (1 - 2e-4)}, "load_integration_pf"),
    ({"fu_target_mhz": 4.0 * (1 + 2e-4)}, "fu_target_mhz"),
    ({"gain_min_db": 60.01}, "gain_min_db"),
    ({"range_v": 0.4551}, "range_v")])
def test_bounds_of_the_integrator_fields_just_past(tmp_path, edit, field):
    summary, integrators = spec.load(INTEGRATORS)
    first = dict(integrators[0])
    limits = {**size.read_limits()}
    if edit.get("load_integration_high_pf") == "greatest+":
        # The load with every MIM capacitor 1.5 times larger, worked out here from the file's own capacitors
        ci, inputs, cin, wiring = 1.5 * 2.0, 1.5 * 0.5, 0.05, 0.05
        beside = first["load_integration_pf"] - 2.0 * 0.55 / 2.55
        greatest = ci * (inputs + cin) / (ci + inputs + cin) + 1.5 * (beside - wiring) + wiring
        edit = {"load_integration_high_pf": greatest * (1 + 2e-4)}
    if field in ("fu_target_mhz", "gain_min_db"):
        # Only the check against the row is wanted, so the figures it was worked out from move too
        limits = {**limits}
        first.update(edit)
        expected, _ = size.worked_out(summary, first, limits)
        if field == "fu_target_mhz":
            limits["ugf"] = 4.0 * (1 - 1e-4) / (1 + 1e-4)
            first["fu_target_mhz"] = 4.0
        else:
            first["gain_min"] = 10 ** (60.01 / 20)
    else:
        first.update(edit)
    with pytest.raises(InputError, match=rf"integrator 1: {field}: "):
        size.check_first(tmp_path / "i.toml", summary, first, limits)


def test_default_integrator_file_passes_every_check():
    summary, integrators = spec.load(INTEGRATORS)
    size.check_first(INTEGRATORS, summary, integrators[0], size.read_limits())


def test_size_check_says_what_it_checks_before_the_first_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PROCESSES", ("tt",))
    monkeypatch.setattr(model, "TEMPERATURES", (27.0,))
    sizing_tables(tmp_path / "gmid")
    said = []
    with pytest.raises(bias.RunError, match="passives deck tt nom"):
        size.second_simulation(SIZES, tmp_path / "runs", table_folder=tmp_path / "gmid", ngspice=("sh", str(CASES / "ngspice_fails.sh")),
                               log=said.append)
    assert said == [f"checking {SIZES}, which spuds size did not write (its first line is 'block = \"ota1\"'): the sizing model "
                    "predicts these sizes as they stand"]


def test_size_check_names_the_sizing_it_checks(tmp_path):
    path = tmp_path / "ota1.toml"
    path.write_text("# Written by spuds size ota1 from design/integrators.toml, the gm/ID tables in build/gmid and the fixed "
                    "sizes of design/ota1/sizes.toml. Do not edit.\n" + SIZES.read_text())
    assert size.origin(path) == (f"checking {path}, written by spuds size ota1 from design/integrators.toml, the gm/ID tables "
                                 "in build/gmid and the fixed sizes of design/ota1/sizes.toml")
    (tmp_path / "empty.toml").write_text("")
    assert "which spuds size did not write (its first line is '')" in size.origin(tmp_path / "empty.toml")
    with pytest.raises(InputError, match="does not exist"):
        size.origin(tmp_path / "none.toml")


# FOUND BY A SECOND PROBE
# Faults tried after the mend, each one edit of a committed input.


def test_first_order_loop_is_written(tmp_path, capsys):
    path = variant(tmp_path, MODULATOR, [("a = [0.25, 0.5]", "a = [0.25]"), ("b = [0.25, 0.25]", "b = [0.25]"),
                                          ('[[integrator]]\ncs_pf = 0.25\ndac = "separate"\n', "")])
    assert main(["spec", "--modulator", str(path), "--out", str(tmp_path / "out.toml")]) == 0
    assert "textbook" not in capsys.readouterr().out
    assert spec.load(tmp_path / "out.toml")[0]["order"] == 1


@pytest.mark.parametrize("edits, words", [
    ([("a = [0.25, 0.5]", 'a = "0.25, 0.5"')], "loop.a: must be a list of coefficients, one for each integrator, not '0.25, 0.5'"),
    ([("a = [0.25, 0.5]", "a = []")], "loop.a: must be a list of coefficients, one for each integrator, not []"),
    ([("[clock]", "[[clock]]")], "clock: must be a table, not [{"),
    ([("input_amplitude = 0.5", "input_amplitude = 1")], "at levels.input_amplitude = 1 does not fit"),
])
def test_modulator_refusal_gives_the_value(tmp_path, capsys, edits, words):
    path = variant(tmp_path, MODULATOR, edits)
    refused(capsys, ["spec", "--modulator", path, "--out", tmp_path / "out.toml"], words)
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("header, top, words", [
    ("[estimate]", 'estimate = "x"', "estimate: must be a table, not 'x'"),
    ("[[integrator]]", "integrator = [1, 2]", "integrator 1: must be a table, not 1"),
])
def test_modulator_table_in_the_wrong_form(tmp_path, capsys, header, top, words):
    text = MODULATOR.read_text()
    while header in text:
        text = without(text, header)
    path = tmp_path / "modulator.toml"
    path.write_text(top + "\n" + text)
    refused(capsys, ["spec", "--modulator", path, "--out", tmp_path / "out.toml"], words)


@pytest.mark.parametrize("args, words", [
    (["spec", "--modulator", "{tmp}/m.toml", "--out", "{tmp}/m.toml"], "m.toml: --out: is an input of the same command"),
    (["netlist", "ota1", "--integrators", "{tmp}/i.toml", "--values", "{tmp}/i.toml", "--out", "{tmp}/n.spice"],
     "i.toml: --values: is an input of the same command"),
    (["tcl", "ota1", "--sizes", "{tmp}/s.toml", "--out", "{tmp}/s.toml"], "s.toml: --out: is an input of the same command"),
])
def test_output_over_an_input_is_refused(tmp_path, capsys, args, words):
    shutil.copy(MODULATOR, tmp_path / "m.toml")
    shutil.copy(INTEGRATORS, tmp_path / "i.toml")
    shutil.copy(SIZES, tmp_path / "s.toml")
    before = digest(tmp_path)
    refused(capsys, [arg.format(tmp=tmp_path) for arg in args], words)
    assert digest(tmp_path) == before


@pytest.mark.parametrize("old, new, words", [
    ("fullscale_v = 0.6", "fullscale_v = 0", "loop.fullscale_v: must lie between 0.01 and 2, not 0"),
    ("cs_pf = 0.5", "cs_pf = 0", "integrator 1: cs_pf: must lie between 0.01 and 100, not 0"),
    ("osr = 128", "osr = 128.5", "loop.osr: must be a whole number, not 128.5"),
    ("osr = 128", "osr = 1e300", "loop.osr: must be a whole number, not 1e+300"),
    ("order = 2", 'order = "two"', "loop.order: must be a number, not 'two'"),
    ("order = 2", "order = 3", "loop.order: is 3, but the file holds 2 [[integrator]] tables"),
    ("index = 1", "index = true", "integrator 1: index: must be 1, not True"),
    ('dac = "shared"', "dac = 5", "integrator 1: dac: must be shared or separate, not 5"),
    ('dac = "shared"', 'dac = "nokit"', "integrator 1: dac: must be shared or separate, not 'nokit'"),
    ("[loop]", "[[loop]]", "loop: must be a table, not [{"),
])
def test_integrator_file_refusal(tmp_path, capsys, old, new, words):
    path = variant(tmp_path, INTEGRATORS, [(old, new)])
    refused(capsys, ["netlist", "ota1", "--integrators", path, "--values", tmp_path / "v.spice", "--out", tmp_path / "n.spice"],
            words)
    assert not (tmp_path / "v.spice").exists() and not (tmp_path / "n.spice").exists()


@pytest.mark.parametrize("old, new, words", [
    ("index = 1", "index = 1.0", "integrator 1: must appear exactly once, found 0 times"),
    ("beta_integration = 0.784314", "beta_integration = 5", "must be a feedback factor of at most 1, not 5"),
])
def test_rules_integrator_refusal(tmp_path, old, new, words):
    with pytest.raises(InputError, match=re.escape(words)):
        rules.read_integrator(variant(tmp_path, INTEGRATORS, [(old, new)]))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the integrator file bounds no load from above, so a load of 1e308 pF reaches the rules")
def test_load_beyond_any_integrator_is_refused(tmp_path):
    path = variant(tmp_path, INTEGRATORS, [("load_integration_pf = 0.581373", "load_integration_pf = 1e308")])
    try:
        rules.read_integrator(path)
    except InputError:
        return
    raise AssertionError("a load of 1e308 pF was taken")


@pytest.mark.parametrize("option", ["--sizes", "--out"])
def test_empty_path_never_falls_back_to_the_block_file(tmp_path, capsys, option):
    before = hashlib.sha256(NETLIST.read_bytes()).hexdigest()
    args = {"--sizes": ["--sizes", "", "--out", str(tmp_path / "n.spice")], "--out": ["--sizes", str(SIZES), "--out", ""]}[option]
    with pytest.raises(SystemExit) as stop:
        main(["netlist", "ota1", *args])
    assert stop.value.code == 2
    line = capsys.readouterr().err.strip()
    assert line == f"spuds: (command line): spuds netlist: argument {option}: must name a file or folder, not ''"
    assert hashlib.sha256(NETLIST.read_bytes()).hexdigest() == before


@pytest.mark.parametrize("value, words", [("0", "must be between 1 and"), ("abc", "must be a whole number, not 'abc'")])
def test_bad_worker_count_in_one_line(tmp_path, capsys, value, words):
    with pytest.raises(SystemExit) as stop:
        main(["card-view", str(RUNS), "--out", str(tmp_path / "card"), "--workers", value])
    assert stop.value.code == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("spuds: (command line): spuds card-view: argument --workers: ")
    assert words in lines[0]


def test_pair_refusal_gives_the_count(tmp_path):
    path = variant(tmp_path, CASES / "sizes_fixed.toml", [("fingers = 8\nl = 1.0", "fingers = 6\nl = 1.0")])
    with pytest.raises(InputError, match="quad, not 6"):
        netlist.write(path, tmp_path / "out")


@pytest.mark.parametrize("old, new, words", [
    ("params = {fclk = 1e6}", 'params = "x"', "params must be a table, not 'x'"),
    ("vdd = 1.71", "vdd = 1.71\nvdd = 1.8", "is not TOML: Cannot overwrite a value"),
])
def test_corner_refusal(tmp_path, old, new, words):
    with pytest.raises(InputError, match=re.escape(words)) as error:
        bias.read_conditions([variant(tmp_path, CASES / "corners_good.toml", [(old, new)])])
    if "TOML" in words:
        assert "'vdd = 1.8'" in str(error.value)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8 w=11", "sky130_fd_pr__nokit w=11", 1),
     "xtail: must be one of sky130_fd_pr__nfet_01v8"),
    (lambda text: text.replace("\nxtail ", "\n" + next(line for line in text.splitlines() if line.startswith("xtail ")) + "\nxtail ", 1),
     "xtail: is given twice"),
    (lambda text: text + ".subckt ota1 a b\n.ends ota1\n", ".subckt ota1: is defined 2 times"),
    (lambda text: text.replace("xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=", "xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=nan w0=", 1),
     "xtail w: must be a number above 0, not 'nan'"),
])
def test_schematic_refusal(tmp_path, edit, words):
    path = tmp_path / "ota1.spice"
    text = netlist.render(CASES / "sizes_fixed.toml")
    changed = edit(text)
    assert changed != text
    path.write_text(changed)
    with pytest.raises(InputError, match=re.escape(words)):
        bias.transistors(path)


@pytest.mark.parametrize("value, accepted", [
    ("0.4", True), ("1.31", True), ("0.399", False), ("1.311", False), ("0", False), ("-0.66", False), ("1e308", False),
    ("nan", False), ("inf", False),
])
def test_bench_vcm_just_inside_and_just_past(tmp_path, value, accepted):
    path = tmp_path / "values.spice"
    path.write_text(VALUES.read_text().replace(".param vcm = 0.66", f".param vcm = {value}", 1))
    if accepted:
        assert bias.bench_level("vcm", path, bias.sizing.OUTPUT_WINDOW) == float(value)
    else:
        with pytest.raises(InputError, match=f"vcm: must (lie between 0.4 V and 1.31 V|be a finite number), not '{value}'"):
            bias.bench_level("vcm", path, bias.sizing.OUTPUT_WINDOW)


@pytest.mark.parametrize("figure, words", [
    ("dc_gain_db = nan", "dc_gain_db = nan is not a finite figure"),
    ("dc_gain_db = inf", "dc_gain_db = inf is not a finite figure"),
    ("dc_gain_db = abc", "dc_gain_db is not a number (abc) in"),
])
def test_card_view_refuses_a_kit_figure_that_is_not_finite(tmp_path, capsys, saved, figure, words):
    log = saved / "run.log"
    log.write_text(log.read_text().replace("dc_gain_db = 5.9612400000e+01", figure, 1))
    line = refused(capsys, ["card-view", tmp_path / "runs", "--out", tmp_path / "card"], words)
    assert "run.log" in line
    assert not (tmp_path / "card").exists()


@pytest.mark.parametrize("inside, words", [
    ("runs", "--out: is an input of the same command (the saved runs"),
    ("runs/spec", "--out: lies inside the saved runs"),
    (f"runs/spec/ac/{RUN}", "--out: lies inside the saved runs")])
def test_card_view_refuses_an_output_inside_the_saved_runs(tmp_path, capsys, saved, inside, words):
    before = digest(tmp_path / "runs")
    refused(capsys, ["card-view", tmp_path / "runs", "--out", tmp_path / inside], words)
    assert digest(tmp_path / "runs") == before


@pytest.mark.parametrize("make, words", [
    (lambda runs: runs.write_text(""), "(folder): is not a folder"),
    (lambda runs: (runs.mkdir(), (runs / "spec").write_text("")), "spec: is not a folder"),
    (lambda runs: (shutil.copytree(RUNS, runs), (runs / "spec" / "ac" / RUN / "cells.spice").unlink(),
                   (runs / "spec" / "ac" / RUN / "cells.spice").mkdir()), "cells.spice: is not a file"),
])
def test_card_view_names_what_stands_in_place_of_the_runs(tmp_path, capsys, make, words):
    make(tmp_path / "runs")
    refused(capsys, ["card-view", tmp_path / "runs", "--out", tmp_path / "card"], words)


# TABLES AND TABLES-CHECK
# Every case is refused before the first deck: no table is replaced and no run folder is made.

TABLE_SOURCE = CASES / "tables_tiny.toml"
JOB = "nfet_01v8-tt-27C-l0.5"


def two_point_table(folder, device="nfet_01v8", **changes):
    """The table of tables_tiny.toml for one device, with fields changed or, given None, left out."""
    import tomllib
    source = {**tomllib.loads(TABLE_SOURCE.read_text()), "device": device, **changes}
    shape = tuple(len(source[axis]) for axis in tables.AXES)
    noise = (shape[0], *(len(source[f"noise_{axis}"]) for axis in tables.AXES[1:]))
    arrays = {**{name: np.ones(shape) for name in tables.QUANTITIES}, **{name: np.full(noise, 1e-20) for name in tables.NOISE}}
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / tables.table_name(device, "tt", 27.0)
    np.savez(path, **{key: value for key, value in source.items() if value is not None}, **arrays)
    return path


def three_tables(folder, **changes):
    """The three tables of tt at 27 C, the nfet_01v8 one changed."""
    for device in tables.DEVICES:
        two_point_table(folder, device, **(changes if device == "nfet_01v8" else {}))
    return folder


@pytest.mark.parametrize("option, value", [("--device", "nfet_01v8"), ("--corner", "tt")])
def test_tables_refuse_a_device_or_corner_given_twice(tmp_path, capsys, option, value):
    two_point_table(tmp_path / "gmid")
    before = digest(tmp_path)
    refused(capsys, ["tables", "--short", option, value, option, value, "--out", tmp_path / "gmid"],
            f"spuds: (command line): {option}: '{value}' is given twice")
    assert digest(tmp_path) == before


@pytest.mark.parametrize("first, second, words", [
    ("27", "27.0000001", "27 C and 27.0000001 C both give the table name nfet_01v8-tt-27C.npz"),
    ("27.0000001", "27", "27.0000001 C and 27 C both give the table name nfet_01v8-tt-27C.npz"),
    ("27", "27.0", "27 C is given twice"),
])
def test_tables_refuse_two_temperatures_of_one_table_name(tmp_path, capsys, first, second, words):
    refused(capsys, ["tables", "--short", "--device", "nfet_01v8", "--temperature", first, "--temperature", second,
                     "--out", tmp_path / "gmid"], f"(command line): --temperature: {words}")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("devices, lengths, words", [
    (["pfet_01v8_lvt"], ["0.25", "0.5", "0.7"], "0.25 um is below 0.35 um, the least length of pfet_01v8_lvt"),
    (["nfet_01v8", "pfet_01v8_lvt"], ["0.349", "0.5", "0.7"], "0.349 um is below 0.35 um, the least length of pfet_01v8_lvt"),
    (["pfet_01v8_lvt", "nfet_01v8"], ["0.15", "0.5", "0.7"], "0.15 um is below 0.35 um, the least length of pfet_01v8_lvt"),
    (["pfet_01v8_lvt"], ["0.25", "0.5"], "pfet_01v8_lvt needs two lengths from 0.35 um"),
])
def test_tables_refuse_a_given_length_below_the_least_of_a_device(tmp_path, capsys, devices, lengths, words):
    args = [word for device in devices for word in ("--device", device)] + [word for length in lengths for word in ("--length", length)]
    refused(capsys, ["tables", *args, "--corner", "tt", "--temperature", "27", "--out", tmp_path / "gmid"],
            f"(command line): --length: {words}")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("changes, words", [
    ({"width": float("nan")}, "width: must be a finite number above 0, not nan um"),
    ({"width": 0.0}, "width: must be a finite number above 0, not 0 um"),
    ({"width": -1.0}, "width: must be a finite number above 0, not -1 um"),
    ({"width": float("inf")}, "width: must be a finite number above 0, not inf um"),
    ({"temperature": float("nan")}, "temperature: must be a finite number, not nan C"),
    ({"temperature": float("inf")}, "temperature: must be a finite number, not inf C"),
    ({"kit": "nokit"}, "kit: holds 'nokit', not the kit 'sky130A' that the command runs with"),
    ({"kit": None}, "kit: is missing"),
])
def test_tables_check_refuses_a_table_field(tmp_path, capsys, changes, words):
    folder = three_tables(tmp_path / "gmid", **changes)
    before = digest(tmp_path)
    refused(capsys, ["tables-check", "--tables", folder, "--out", tmp_path / "check"], f"nfet_01v8-tt-27C.npz: {words}")
    assert digest(tmp_path) == before


@pytest.mark.parametrize("option, value, words", [
    ("--corner", "xx", "--corner: 'xx' is not one of tt, ss, ff, sf, fs"),
    ("--temperature", "nan", "--temperature: nan C is outside -55 C to 150 C"),
    ("--temperature", "150.1", "--temperature: 150.1 C is outside -55 C to 150 C"),
    ("--temperature", "-55.1", "--temperature: -55.1 C is outside -55 C to 150 C"),
])
def test_tables_check_names_its_option_before_looking_for_a_table(tmp_path, capsys, option, value, words):
    line = refused(capsys, ["tables-check", "--tables", tmp_path / "gmid", option, value, "--out", tmp_path / "check"],
                   f"spuds: (command line): {words}")
    assert "spuds tables" not in line
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("command, place, kind, words", [
    ("tables", "runs", "file", "is a file, not a folder"),
    ("tables", f"runs/{JOB}", "file", "is a file, not a folder, so the run cannot be made in it"),
    ("tables", f"runs/{JOB}/dc.raw", "folder", "is a folder, not a file, so the run cannot write it"),
    ("tables", f"runs/{JOB}/deck.sp", "folder", "is a folder, not a file, so the run cannot write it"),
    ("tables-check", "nfet_01v8-0", "file", "is a file, not a folder, so the run cannot be made in it"),
    ("tables-check", "pfet_01v8_lvt-3", "file", "is a file, not a folder, so the run cannot be made in it"),
    ("tables-check", "pfet_01v8-2/ngspice.log", "folder", "is a folder, not a file, so the run cannot write it"),
    ("tables-check", "pfet_01v8.mat", "folder", "is a folder, not a file"),
])
def test_tables_refuse_a_run_folder_in_the_way(tmp_path, capsys, command, place, kind, words):
    out = tmp_path / "out"
    path = out / place
    if kind == "file":
        path.parent.mkdir(parents=True)
        path.write_text("kept\n")
    else:
        path.mkdir(parents=True)
    three_tables(tmp_path / "gmid")
    before = digest(tmp_path)
    args = ["tables", "--short"] if command == "tables" else ["tables-check", "--tables", tmp_path / "gmid"]
    refused(capsys, [*args, "--out", out], f"out/{place}: --out: {words}")
    assert digest(tmp_path) == before


@pytest.mark.parametrize("sizes, out, words", [
    ("gmid/runs/s.toml", "gmid/runs/..", "gmid/runs/../runs: --out: holds --sizes"),
    (f"gmid/runs/{JOB}/s.toml", "gmid", "gmid/runs: --out: holds --sizes"),
    ("gmid/nfet_01v8-tt-27C.npz", "gmid", "gmid/nfet_01v8-tt-27C.npz: --out: is an input of the same command (--sizes"),
])
def test_tables_refuse_a_sweep_over_its_sizes(tmp_path, capsys, sizes, out, words):
    path = tmp_path / sizes
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / "sizes_fixed.toml", path)
    before = digest(tmp_path)
    refused(capsys, ["tables", "--short", "--sizes", path, "--out", tmp_path / out], words)
    assert digest(tmp_path) == before


@pytest.mark.parametrize("out, words", [
    ("gmid", "gmid: --out: is an input of the same command (--tables"),
    ("gmid/check", "gmid/check: --out: lies inside --tables"),
    ("gmid/..", "gmid/..: --out: holds --tables"),
])
def test_tables_check_refuses_an_output_over_its_tables(tmp_path, capsys, out, words):
    three_tables(tmp_path / "gmid")
    before = digest(tmp_path)
    refused(capsys, ["tables-check", "--tables", tmp_path / "gmid", "--out", tmp_path / out], words)
    assert digest(tmp_path) == before


def test_tables_end_the_bar_before_a_failed_deck(tmp_path, capsys, monkeypatch):
    import io
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f'#!/bin/sh\nexec sh "{CASES / "ngspice_fails.sh"}" "$@"\n')
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    stream, progress = io.StringIO(), tables.Progress
    monkeypatch.setattr(tables, "Progress", lambda total: progress(total, stream))
    out = tmp_path / "gmid"
    two_point_table(out)
    before = digest(out)

    run = out / "runs" / JOB
    refused(capsys, ["tables", "--device", "nfet_01v8", "--corner", "tt", "--temperature", "27", "--length", "0.5",
                     "--length", "1", "--workers", "1", "--out", out],
            f"{JOB}: ngspice stopped in {run} (Error: too few nodes: rbias pb), see {run / 'ngspice.log'}")
    assert re.fullmatch(r"(\rtables \[\.+\] 0/2 decks, \d+ s)+\n", stream.getvalue()), stream.getvalue()

    # The failed run stays for its log, and no table is written.
    assert "too few nodes" in (run / "ngspice.log").read_text()
    assert {path: value for path, value in digest(out).items() if path.parts[0] != "runs"} == before


# REFINE AND CLAIM
# Every case of the table runs one by one. The search and the claim need the full gm/ID tables for their headroom
# check, which CI lacks, so tests/cases/spuds_planted_headroom.py plants it, and stand-ins take the place of ngspice,
# make and signoff.

REFINE_CASES = tomllib.loads((CASES / "refine_commands.toml").read_text())["case"]
PLANTED = CASES / "spuds_planted_headroom.py"
STUDY = "ota1-tpe-seed1-span1.3"


def planted_module():
    import importlib.util
    found = importlib.util.spec_from_file_location("spuds_planted_headroom", PLANTED)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def stand_ins(folder, ngspice="refine_ngspice_figures.sh", signoff="claim_signoff_interrupt.sh"):
    """A folder of stand-in programs to put first on PATH."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, script in (("ngspice", ngspice), ("make", "claim_make_ok.sh"), ("signoff", signoff)):
        (folder / name).write_text(f'#!/bin/sh\nexec sh "{CASES / script}" "$@"\n')
        (folder / name).chmod(0o755)
    return folder


def prepare(tmp_path, case, monkeypatch):
    """The case's files and study in tmp_path, and its arguments."""
    for name, source in case.get("copy", {}).items():
        text = (ROOT / source).read_text()
        for old, new in case.get("edits", {}).get(name, []):
            assert old in text, old
            text = text.replace(old, new, 1)
        (tmp_path / name).write_text(text)
    for name, text in case.get("write", {}).items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    if "candidates" in case:
        shutil.copy(CASES / "refine_start.toml", tmp_path / "sizes.toml")
        text = (CASES / "claim_candidates.toml").read_text()
        for old, new in case["candidates"]:
            assert old in text, old
            text = text.replace(old, new, 1)
        (tmp_path / "candidates.toml").write_text(text.replace("@SIZES@", str(tmp_path / "sizes.toml"))
                                                  .replace("@FOLDER@", str(tmp_path / "refine"))
                                                  .replace("@START@", str(tmp_path / "sizes.toml")))
    if case.get("study"):
        monkeypatch.setenv("PATH", f"{stand_ins(tmp_path / 'bin')}{os.pathsep}{os.environ['PATH']}")
        assert main(["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", str(tmp_path / "start.toml"),
                     "--trials", "2", "--out", str(tmp_path / "R")]) == 0
        shutil.rmtree(tmp_path / "bin")
        journal = tmp_path / "R" / STUDY / "study.log"
        lines = journal.read_bytes().splitlines(keepends=True)
        last = {"cut": lines[-1][:-9], "garbled": b"{op_code: 4}\n", "foreign": b'{"trial": 2, "value": 3.1}\n'}
        if case.get("journal") == "binary":
            journal.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
        elif "journal" in case:
            journal.write_bytes(b"".join(lines[:-1]) + last[case["journal"]])
    return [arg.format(tmp=tmp_path, cases=CASES, root=ROOT) for arg in case["args"]]


def run_planted(tmp_path, args, ngspice, **environment):
    """The command line with the planted headroom check, in a process group of its own as a terminal would start it."""
    import subprocess
    import sys
    env = dict(os.environ, PATH=f"{stand_ins(tmp_path / 'bin', ngspice)}{os.pathsep}{os.environ['PATH']}", **environment)
    return subprocess.run([sys.executable, str(PLANTED), *args], cwd=tmp_path, env=env, capture_output=True, text=True,
                          start_new_session=True)


def one_line(done, status, words):
    lines = done.stderr.splitlines()
    assert done.returncode == status, (done.returncode, done.stdout[-2000:], done.stderr[-3000:])
    assert "Traceback" not in done.stderr and len(lines) == 1 and lines[0].startswith("spuds: "), done.stderr[-3000:]
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


@pytest.mark.parametrize("case", REFINE_CASES, ids=[case["letter"] for case in REFINE_CASES])
def test_refine_and_claim_case(tmp_path, capsys, monkeypatch, case):
    kind = case.get("kind", "refused")
    monkeypatch.setattr(refine, "Saturation", planted_module().Planted)
    if not case.get("real_tables"):
        monkeypatch.setattr(claim, "read_tables", lambda *arguments, **options: None)
    args = prepare(tmp_path, case, monkeypatch)
    if kind == "refused":
        before = digest(tmp_path)
        refused(capsys, args, *case["words"])
        assert digest(tmp_path) == before
    elif kind == "relative":
        monkeypatch.setenv("PATH", f"{stand_ins(tmp_path / 'bin')}{os.pathsep}{os.environ['PATH']}")
        monkeypatch.chdir(tmp_path)
        assert main(args) == 0
        path = tmp_path / "build" / "rel" / "candidates.toml"
        data = tomllib.loads(path.read_text())
        assert data["start"] == "../../start.toml"
        numbers = [entry["trial"] for entry in data["candidate"]]
        assert 0 in numbers and [entry["sizes"] for entry in data["candidate"]] == [f"{STUDY}/trial-{number:04d}/sizes.toml"
                                                                                    for number in numbers]
        found = {item.trial: item.text for item in claim.read_candidates(path)}
        assert found == {number: (path.parent / STUDY / f"trial-{number:04d}" / "sizes.toml").read_text() for number in numbers}
        assert claim.read_start(path).resolve() == (tmp_path / "start.toml").resolve()
    elif kind == "interrupt":
        environment = {"PLANTED_HEADROOM_INTERRUPT": "1"} if case.get("headroom_interrupt") else {}
        done = run_planted(tmp_path, args, "refine_ngspice_interrupt.sh", **environment)
        one_line(done, 130, case["words"])
    elif kind == "restart":
        one_line(run_planted(tmp_path, args, "refine_ngspice_interrupt.sh"), 130, case["words"])
        done = run_planted(tmp_path, args, "refine_ngspice_figures.sh")
        assert done.returncode == 0 and done.stderr == "", done.stderr
        assert done.stdout.startswith("2 trials, ") and " 0 failed;" in done.stdout, done.stdout
        import optuna
        study = optuna.load_study(study_name=STUDY, storage=refine.storage(tmp_path / "R" / STUDY))
        assert study.user_attrs["requeued"] == [0]
        rerun = study.trials[1]
        assert rerun.user_attrs["rerun_of"] == 0 and rerun.user_attrs["feasible"]
        start = refine.read_start(tmp_path / "start.toml")
        assert rerun.params == pytest.approx(refine.start_params(start))
        picked = tomllib.loads((tmp_path / "R" / "candidates.toml").read_text())
        assert picked["trials"] == 2 and 1 in [entry["trial"] for entry in picked["candidate"]]
    elif kind == "twice":
        import sys
        second = tmp_path / "second"
        done = run_planted(tmp_path, args, "refine_ngspice_second_run.sh", SECOND_RESULT=str(second),
                           SECOND_COMMAND=" ".join([sys.executable, str(PLANTED), *args]))
        assert done.returncode == 0, done.stderr
        assert second.read_text().strip() == "1"
        line = Path(f"{second}.err").read_text().strip()
        assert len(line.splitlines()) == 1 and line.startswith("spuds: ") and "Traceback" not in line, line
        for word in case["words"]:
            assert word in line, line
        holder = int(re.search(r"is in use by process (\d+)", line).group(1))
        lock = (tmp_path / "R" / STUDY / "study.lock").read_text()
        assert lock.startswith(f"process {holder} ")
        assert done.stdout.startswith("2 trials, ") and " 0 failed;" in done.stdout, done.stdout


def test_every_case_of_the_probe_is_listed():
    letters = [case["letter"] for case in REFINE_CASES]
    assert len(letters) == len(set(letters))
    assert {letter.rstrip("0123456789") for letter in letters} >= set("ABCDEFGHIJK")


def test_a_second_claim_into_a_held_folder_is_refused(tmp_path, capsys, monkeypatch):
    args = prepare(tmp_path, {"candidates": [], "args": ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out",
                                                          "{tmp}/C", "--claimed", "{tmp}/claimed.toml"]}, monkeypatch)
    monkeypatch.setattr(claim, "read_tables", lambda *arguments, **options: None)
    with files.Lock(tmp_path / "C" / "claim.lock", "--out", "a claim").hold():
        before = digest(tmp_path)
        line = refused(capsys, args, f"C: --out: is in use by process {os.getpid()} (a claim)")
        assert digest(tmp_path) == before
    assert "a second run into it would corrupt it" in line
