import io
import re
import shutil
import sys

import numpy as np
import pytest

from spuds import bias, cli, tables
from spuds.errors import InputError


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    tables.build(lengths=tables.SHORT["lengths"], corners=("tt",), temperatures=(27.0,), out=folder, workers=2, progress=False)
    return folder


def synthetic(path, curve, scale=1.0, lengths=(0.5, 1.0), corner="tt", width=1.0, temperature=27.0, kit="sky130A"):
    """A table whose gm/ID follows curve along VGS everywhere, with the current density scaled."""
    vgs = tables.grid(*tables.VGS)
    shape = (len(lengths), len(vgs), len(tables.grid(*tables.VDS)), len(tables.grid(*tables.VSB)))
    noise = (len(lengths), len(tables.noise_vgs()), len(tables.NOISE_VDS), len(tables.NOISE_VSB))
    current = scale * np.broadcast_to(1e-7 * np.exp(np.linspace(0, 6, len(vgs)))[None, :, None, None], shape)
    arrays = {name: np.ones(shape) for name in tables.QUANTITIES}
    arrays.update(id=current, gm=current * np.asarray(curve, float)[None, :, None, None], sth=np.ones(noise), sfl=np.ones(noise))
    return tables.Table(tables.save(path, "nfet_01v8", corner, temperature, width, lengths, arrays, kit))


def ramp(points):
    """A gm/ID curve through (VGS, value) points, linear between them."""
    vgs = tables.grid(*tables.VGS)
    return np.interp(vgs, [point[0] for point in points], [point[1] for point in points])


# SWEEP

def test_short_sweep_writes_one_table_per_device(short):
    for device in tables.DEVICES:
        table = tables.load(device, "tt", 27.0, short)
        assert list(table.axes["l"]) == [length for length in tables.SHORT["lengths"] if length >= 0.35 or "lvt" not in device]
        assert table.width == {"nfet_01v8": 2.0, "pfet_01v8": 0.5, "pfet_01v8_lvt": 0.5}[device]
        assert np.all(table.data["id"] > 0)
        assert np.all(table.data["cgg"] > 0)


def test_failed_deck_names_the_deck_and_its_log(tmp_path):
    # No bin of the kit's model holds a 0.05 um channel, so ngspice stops.
    with pytest.raises(bias.RunError, match=r"nfet_01v8-tt-27C-l0.05: ngspice stopped in .*ngspice.log"):
        tables.sweep(tables.Job("nfet_01v8", 0.05, 2.0, "tt", 27.0), tmp_path)


def test_truncated_raw_file_is_refused(tmp_path):
    bias.run(tables.deck(tables.Job("nfet_01v8", 1.0, 2.0, "tt", 27.0)), [], tmp_path)
    data = (tmp_path / "dc.raw").read_bytes()
    assert len(tables.read_raw(tmp_path / "dc.raw")) == len(tables.grid(*tables.VSB))
    (tmp_path / "cut.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(bias.RunError, match=r"cut.raw: plot \d+ (stops after|has no Binary)"):
        tables.read_raw(tmp_path / "cut.raw")
    with pytest.raises(bias.RunError, match="wrote no raw file"):
        tables.read_raw(tmp_path / "none.raw")


def test_wrong_kit_is_refused_before_any_deck(tmp_path):
    with pytest.raises(InputError, match="nokit is not installed"):
        tables.build(devices=("nfet_01v8",), lengths=(0.5, 1.0), corners=("tt",), temperatures=(27.0,), out=tmp_path,
                     kit="nokit", progress=False)
    assert not any(tmp_path.iterdir())


def test_command_refuses_the_wrong_kit(tmp_path, capsys):
    assert cli.main(["tables", "--short", "--kit", "nokit", "--out", str(tmp_path / "gmid")]) == 1
    assert "nokit is not installed" in capsys.readouterr().err
    assert not (tmp_path / "gmid").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--device", "nfet_03v3"], "--device: 'nfet_03v3' is not one of"),
    (["--corner", "tf"], "--corner: 'tf' is not one of"),
    (["--temperature", "150.1"], "--temperature: 150.1 C is outside"),
    (["--temperature", "-55.1"], "--temperature: -55.1 C is outside"),
    (["--length", "0.149", "--length", "1"], "--length: 0.149 um is outside"),
    (["--length", "1", "--length", "4.01"], "--length: 4.01 um is outside"),
    (["--length", "1", "--length", "0.5"], "must rise without a repeat"),
    (["--length", "0.5", "--length", "0.5"], "must rise without a repeat"),
    (["--device", "pfet_01v8_lvt", "--length", "0.25", "--length", "0.5"], "pfet_01v8_lvt needs two lengths from 0.35 um"),
])
def test_command_refuses_a_bad_request(tmp_path, capsys, arguments, message):
    assert cli.main(["tables", "--short", "--out", str(tmp_path / "gmid"), *arguments]) == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert not (tmp_path / "gmid").exists()


def test_default_lengths_sweep_each_device_from_its_least():
    widths = {device: 1.0 for device in tables.DEVICES}
    swept = {device: [job.length for job in tables.jobs((device,), tables.LENGTHS, ("tt",), (27.0,), widths)]
             for device in tables.DEVICES}
    assert swept["pfet_01v8_lvt"] == [length for length in tables.LENGTHS if length >= 0.35]
    assert swept["nfet_01v8"] == swept["pfet_01v8"] == list(tables.LENGTHS)
    tables.check_request(tables.DEVICES, tables.LENGTHS, ("tt",), (27.0,), given=False)
    with pytest.raises(InputError, match="--length: 0.15 um is below 0.35 um, the least length of pfet_01v8_lvt"):
        tables.check_request(tables.DEVICES, tables.LENGTHS, ("tt",), (27.0,))


def test_sweep_without_lengths_passes_the_request(tmp_path):
    # The kit is checked after the request, so its refusal shows that the default list went through.
    with pytest.raises(InputError, match="nokit is not installed"):
        tables.build(devices=("pfet_01v8_lvt",), corners=("tt",), temperatures=(27.0,), out=tmp_path, kit="nokit",
                     progress=False)
    with pytest.raises(InputError, match="--length: 0.15 um is below 0.35 um"):
        tables.build(devices=("pfet_01v8_lvt",), lengths=tables.LENGTHS, corners=("tt",), temperatures=(27.0,), out=tmp_path,
                     kit="nokit", progress=False)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("devices", [("nfet_01v8", "pfet_01v8_lvt"), ("pfet_01v8_lvt", "nfet_01v8")])
def test_given_length_just_below_the_least_is_refused(devices):
    tables.check_request(devices, (0.35, 0.5), ("tt",), (27.0,))
    with pytest.raises(InputError, match="--length: 0.349 um is below 0.35 um, the least length of pfet_01v8_lvt"):
        tables.check_request(devices, (0.349, 0.5, 0.7), ("tt",), (27.0,))


@pytest.mark.parametrize("temperatures", [(27.0, 27.0001), (27.0001, 27.0), (-40.0, 27.0, 125.0)])
def test_temperatures_with_their_own_table_names_are_taken(temperatures):
    tables.check_request(("nfet_01v8",), (0.5, 1.0), ("tt",), temperatures)


@pytest.mark.parametrize("temperatures, words", [
    ((27.0, 27.000001), "27 C and 27.000001 C both give the table name pfet_01v8-ss-27C.npz"),
    ((27.000001, 27.0), "27.000001 C and 27 C both give the table name pfet_01v8-ss-27C.npz"),
    ((27.0, -40.0, 27.0), "27 C is given twice"),
])
def test_temperatures_of_one_table_name_are_refused(temperatures, words):
    with pytest.raises(InputError, match=re.escape(f"--temperature: {words}")):
        tables.check_request(("pfet_01v8",), (0.5, 1.0), ("ss",), temperatures)


@pytest.mark.parametrize("field, values", [("--device", ("nfet_01v8", "pfet_01v8", "nfet_01v8")), ("--corner", ("tt", "ss", "tt"))])
def test_device_or_corner_given_twice_is_refused(field, values):
    request = {"--device": values if field == "--device" else ("nfet_01v8",),
               "--corner": values if field == "--corner" else ("tt",)}
    with pytest.raises(InputError, match=f"{field}: '{values[0]}' is given twice"):
        tables.check_request(request["--device"], (0.5, 1.0), request["--corner"], (27.0,))


def test_progress_counts_the_decks():
    stream = io.StringIO()
    bar = tables.Progress(3, stream, width=6)
    for _ in range(3):
        bar.step()
    text = stream.getvalue()
    assert "0/3 decks" in text and "[##....] 1/3 decks" in text and text.endswith("3/3 decks, 0 s\n")


def test_progress_ends_a_bar_that_stopped_short():
    stream = io.StringIO()
    bar = tables.Progress(3, stream, width=6)
    bar.step()
    bar.end()
    assert stream.getvalue().endswith("1/3 decks, 0 s\n") and stream.getvalue().count("\n") == 1

    stream = io.StringIO()
    bar = tables.Progress(1, stream, width=6)
    bar.step()
    bar.end()
    assert stream.getvalue().endswith("1/1 decks, 0 s\n") and stream.getvalue().count("\n") == 1


# READING A TABLE

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(InputError, match=r"nfet_01v8-tt-27C.npz: \(file\): does not exist; spuds tables writes it"):
        tables.load("nfet_01v8", "tt", 27.0, tmp_path)


def test_truncated_table_is_refused(tmp_path, short):
    data = (short / "nfet_01v8-tt-27C.npz").read_bytes()
    cut = tmp_path / "nfet_01v8-tt-27C.npz"
    cut.write_bytes(data[:len(data) // 2])
    with pytest.raises(InputError, match=r"nfet_01v8-tt-27C.npz: \(file\): is truncated or not a table"):
        tables.Table(cut)


@pytest.mark.parametrize("device, corner, temperature, field", [
    ("pfet_01v8", "tt", 27.0, "device"), ("nfet_01v8", "ss", 27.0, "corner"), ("nfet_01v8", "tt", -40.0, "temperature")])
def test_table_under_another_name_is_refused(tmp_path, short, device, corner, temperature, field):
    name = tables.table_name(device, corner, temperature)
    shutil.copy(short / "nfet_01v8-tt-27C.npz", tmp_path / name)
    with pytest.raises(InputError, match=rf"{name}: {field}: holds .*, not the .* that its name gives"):
        tables.load(device, corner, temperature, tmp_path)


def test_table_of_another_kit_is_refused(tmp_path):
    synthetic(tmp_path / "nfet_01v8-tt-27C.npz", ramp([(0, 10), (1.8, 4)]), kit="sky130A")
    assert tables.load("nfet_01v8", "tt", 27.0, tmp_path, kit="sky130A").kit == "sky130A"
    with pytest.raises(InputError, match="nfet_01v8-tt-27C.npz: kit: holds 'sky130A', not the kit 'nokit' that the command runs with"):
        tables.load("nfet_01v8", "tt", 27.0, tmp_path, kit="nokit")


def test_table_without_a_kit_is_refused(tmp_path):
    synthetic(tmp_path / "kit.npz", ramp([(0, 10), (1.8, 4)]))
    with np.load(tmp_path / "kit.npz") as data:
        stored = {key: data[key] for key in data.files if key != "kit"}
    np.savez(tmp_path / "nfet_01v8-tt-27C.npz", **stored)
    with pytest.raises(InputError, match="nfet_01v8-tt-27C.npz: kit: is missing"):
        tables.load("nfet_01v8", "tt", 27.0, tmp_path)


@pytest.mark.parametrize("field, value", [("width", 1e-9), ("temperature", -40.0)])
def test_table_width_just_above_zero_is_taken(tmp_path, field, value):
    table = synthetic(tmp_path / "edge.npz", ramp([(0, 10), (1.8, 4)]), **{field: value})
    assert getattr(table, field) == value


@pytest.mark.parametrize("field, value, words", [
    ("width", 0.0, "width: must be a finite number above 0, not 0 um"),
    ("width", -1e-9, "width: must be a finite number above 0, not -1e-09 um"),
    ("width", float("nan"), "width: must be a finite number above 0, not nan um"),
    ("width", float("inf"), "width: must be a finite number above 0, not inf um"),
    ("width", "wide", "width: holds 'wide', not numbers"),
    ("width", [1.0, 2.0], "width: must be one number, not [1.0, 2.0]"),
    ("temperature", float("nan"), "temperature: must be a finite number, not nan C"),
    ("temperature", float("-inf"), "temperature: must be a finite number, not -inf C"),
])
def test_table_width_or_temperature_that_is_no_finite_number_is_refused(tmp_path, field, value, words):
    with pytest.raises(InputError, match=re.escape(f"bad.npz: {words}")):
        synthetic(tmp_path / "bad.npz", ramp([(0, 10), (1.8, 4)]), **{field: value})


def test_table_without_an_array_is_refused(tmp_path, short):
    with np.load(short / "nfet_01v8-tt-27C.npz") as data:
        stored = {key: data[key] for key in data.files if key != "sfl"}
    np.savez(tmp_path / "part.npz", **stored)
    with pytest.raises(InputError, match="part.npz: sfl: is missing"):
        tables.Table(tmp_path / "part.npz")


def test_table_with_a_wrong_shape_is_refused(tmp_path, short):
    with np.load(short / "nfet_01v8-tt-27C.npz") as data:
        stored = {key: data[key] for key in data.files}
    stored["gm"] = stored["gm"][:, :-1]
    np.savez(tmp_path / "shape.npz", **stored)
    with pytest.raises(InputError, match=r"shape.npz: gm: has the shape \(5, 72, 36, 13\), not \(5, 73, 36, 13\)"):
        tables.Table(tmp_path / "shape.npz")


@pytest.mark.parametrize("axis, value, message", [
    ("l", 2.001, "l: 2.001 um is outside the swept 0.5 to 2 um"),
    ("l", 0.499, "l: 0.499 um is outside the swept 0.5 to 2 um"),
    ("vgs", 1.8001, "vgs: 1.8001 V is outside the swept 0 to 1.8 V"),
    ("vgs", -0.0001, "vgs: -0.0001 V is outside"),
    ("vds", 0.0499, "vds: 0.0499 V is outside the swept 0.05 to 1.8 V"),
    ("vsb", 1.2001, "vsb: 1.2001 V is outside the swept 0 to 1.2 V"),
])
def test_point_outside_the_grid_is_refused(short, axis, value, message):
    table = tables.load("nfet_01v8", "tt", 27.0, short)
    point = {"l": 1.0, "vgs": 0.7, "vds": 0.9, "vsb": 0.0, axis: value}
    with pytest.raises(InputError, match=message):
        table.value("id", **point)


def test_ends_of_the_grid_are_read(short):
    table = tables.load("nfet_01v8", "tt", 27.0, short)
    assert table.value("id", 2.0, 1.8, 1.8, 1.2) == pytest.approx(table.data["id"][-1, -1, -1, -1], rel=1e-9)
    assert table.value("id", 0.5, 0.0, 0.05, 0.0) == pytest.approx(table.data["id"][0, 0, 0, 0], rel=1e-9)


def test_noise_is_refused_outside_its_own_grid(short):
    table = tables.load("nfet_01v8", "tt", 27.0, short)
    assert table.value("sth", 1.0, 0.7, 1.8, 0.0) > 0
    with pytest.raises(InputError, match=r"vds: 0.05 V is outside the swept 0.1 to 1.8 V .*\(noise grid\)"):
        table.value("sth", 1.0, 0.7, 0.05, 0.0)


def test_unknown_quantity_is_refused(short):
    with pytest.raises(InputError, match="quantity: 'beta' is not one of"):
        tables.load("nfet_01v8", "tt", 27.0, short).value("beta", 1.0, 0.7, 0.9)


def test_ratios_follow_their_parts(short):
    table = tables.load("pfet_01v8", "tt", 27.0, short)
    point = (1.0, 1.0, 0.9, 0.0)
    gm, current, cgg = (table.value(name, *point) for name in ("gm", "id", "cgg"))
    assert table.value("id/w", *point) == pytest.approx(current / 0.5)
    assert table.value("ft", *point) == pytest.approx(gm / (2 * np.pi * cgg))
    assert table.value("cgg/w", *point) == pytest.approx(cgg / 0.5)
    assert table.value("gm/gds", *point) == pytest.approx(gm / table.value("gds", *point))


# GM/ID PICKS

def test_peak_is_the_greatest_in_both_orders(tmp_path):
    early = synthetic(tmp_path / "early.npz", ramp([(0, 10), (0.25, 25), (0.5, 12), (1.0, 28), (1.8, 2)]))
    late = synthetic(tmp_path / "late.npz", ramp([(0, 10), (0.25, 28), (0.5, 12), (1.0, 25), (1.8, 2)]))
    assert early.peak_gm_id(1.0, 0.9) == pytest.approx((28, 1.0))
    assert late.peak_gm_id(1.0, 0.9) == pytest.approx((28, 0.25))


def test_gm_id_is_read_on_the_strong_inversion_side(tmp_path):
    table = synthetic(tmp_path / "hill.npz", ramp([(0, 10), (0.5, 30), (1.8, 4)]))
    assert table.vgs_at(20.0, 1.0, 0.9) == pytest.approx(0.5 + 1.3 * 10 / 26, abs=2e-3)


def test_gm_id_takes_the_last_crossing_after_a_dip(tmp_path):
    # After the peak the curve falls through 16, rises to 20 and falls through 16 again.
    table = synthetic(tmp_path / "dip.npz", ramp([(0, 10), (0.3, 30), (0.6, 12), (0.9, 20), (1.8, 2)]))
    assert table.vgs_at(16.0, 1.0, 0.9) == pytest.approx(0.9 + 0.9 * 4 / 18, abs=2e-3)
    table = synthetic(tmp_path / "plain.npz", ramp([(0, 10), (0.3, 30), (0.6, 20), (0.9, 12), (1.8, 2)]))
    assert table.vgs_at(16.0, 1.0, 0.9) == pytest.approx(0.75, abs=2e-3)


def test_gm_id_outside_the_curve_is_refused(tmp_path):
    table = synthetic(tmp_path / "hill.npz", ramp([(0, 10), (0.5, 30), (1.8, 4)]))
    with pytest.raises(InputError, match=r"gm/id: 30.1 S/A is above the greatest, 30 S/A at VGS = 0.5 V"):
        table.vgs_at(30.1, 1.0, 0.9)
    with pytest.raises(InputError, match=r"gm/id: 3.9 S/A is below 4 S/A"):
        table.vgs_at(3.9, 1.0, 0.9)
    assert table.vgs_at(table.peak_gm_id(1.0, 0.9)[0], 1.0, 0.9) == pytest.approx(0.5)
    assert table.vgs_at(4.0 * (1 + 1e-9), 1.0, 0.9) == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("sense, expected", [("least", "low"), ("greatest", "high")])
def test_worst_table_in_both_orders(tmp_path, sense, expected):
    curve = ramp([(0, 10), (0.5, 30), (1.8, 4)])
    low = synthetic(tmp_path / "low.npz", curve, scale=1.0, corner="ss")
    high = synthetic(tmp_path / "high.npz", curve, scale=1.5, corner="ff")
    for order in ([low, high], [high, low]):
        value, table = tables.worst(order, "id/w", sense, gm_id=20.0, l=1.0, vds=0.9, vsb=0.0)
        assert table.path.stem == expected
        value, table = tables.worst(order, "id", sense, l=1.0, vgs=0.7, vds=0.9, vsb=0.0)
        assert table.path.stem == expected


# SECOND SIMULATION

# Rows of the check beyond their stated tolerance on the short sweep (spuds tables-check, tt, 27 C).
# Each stays in as a listed miss.
SECOND_MISSES = {
    ("nfet_01v8", 1, "sfl"): "flicker noise 4.0 % low between L = 0.7 and 1 um, 25 mV below threshold",
    ("nfet_01v8", 3, "sth"): "thermal noise 3.8 % low between steps of every axis, near threshold",
    ("nfet_01v8", 3, "sfl"): "flicker noise 5.2 % low between steps of every axis, near threshold",
    ("pfet_01v8", 3, "gds"): "gds 3.3 % high between steps of every axis",
    ("pfet_01v8_lvt", 0, "cgd"): "cgd 1.7 % below the AC admittance on the grid, 0.18 aF of 10.5 aF, cause not found",
    ("pfet_01v8_lvt", 2, "cgd"): "cgd 2.5 % below the AC admittance on the grid with VSB = 0.3 V",
}


@pytest.fixture(scope="module")
def checked(short, tmp_path_factory):
    folder = tmp_path_factory.mktemp("check")
    rows = {}
    for device in tables.DEVICES:
        table = tables.load(device, "tt", 27.0, short)
        points = tables.check_points(device)
        for point, name, looked, deck_value, difference, tolerance in tables.second_simulation(table, folder):
            rows[(device, points.index(point), name)] = (looked, deck_value, difference, tolerance)
    return rows


def _second_cases():
    for device in tables.DEVICES:
        for index in range(4):
            for name in tables.CHECKED:
                reason = SECOND_MISSES.get((device, index, name))
                marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
                yield pytest.param(device, index, name, marks=marks, id=f"{device}-{index}-{name}")


@pytest.mark.parametrize("device, index, name", list(_second_cases()))
def test_table_agrees_with_a_single_point_deck(checked, device, index, name):
    looked, deck_value, difference, tolerance = checked[(device, index, name)]
    assert not tables.beyond(difference, tolerance), f"table {looked:.5g}, deck {deck_value:.5g}, {difference:+.2%}"


def test_check_points_cover_the_grid_and_between(short):
    for device in tables.DEVICES:
        table = tables.load(device, "tt", 27.0, short)
        points = tables.check_points(device)
        assert tables.on_grid(table, points[0], "id")
        assert not tables.on_grid(table, points[1], "id")
        assert points[1].l not in table.axes["l"] and round(points[1].vgs, 6) not in table.axes["vgs"]
        assert points[2].vsb > 0


def test_tolerance_is_met_just_inside_and_missed_just_past():
    assert not tables.beyond(0.0299, tables.OFF_GRID) and tables.beyond(0.0301, tables.OFF_GRID)
    assert not tables.beyond(-0.0099, tables.ON_GRID) and tables.beyond(-0.0101, tables.ON_GRID)
    assert tables.beyond(float("nan"), tables.OFF_GRID)


def test_relative_difference_sees_a_factor_of_two_and_a_sign():
    assert tables.relative(2.0, 1.0) == pytest.approx(1.0)
    assert tables.relative(0.5, 1.0) == pytest.approx(-0.5)
    assert tables.relative(-1.0, 1.0) == pytest.approx(-2.0)
    assert tables.relative(1.0, -1.0) == pytest.approx(2.0)
    assert tables.relative(1.0, 0.0) == float("inf") and tables.relative(0.0, 0.0) == 0.0


def test_second_simulation_catches_a_doubled_and_a_negated_array(tmp_path, short):
    with np.load(short / "nfet_01v8-tt-27C.npz") as data:
        stored = {key: data[key] for key in data.files}
    stored["gm"] = 2 * stored["gm"]
    stored["cgs"] = -stored["cgs"]
    np.savez(tmp_path / "nfet_01v8-tt-27C.npz", **stored)
    table = tables.Table(tmp_path / "nfet_01v8-tt-27C.npz")
    rows = tables.second_simulation(table, tmp_path / "runs", points=tables.check_points("nfet_01v8")[:1])
    missed = {name for _, name, _, _, difference, tolerance in rows if tables.beyond(difference, tolerance)}
    assert missed == {"gm", "cgs"}


# SECOND LOOKUP

# pygmid interpolates current density linearly in L and VGS and inverts gm/ID with pchip, where ours reads
# logs and inverts the linear curve, so the two part between grid points. Each such row stays in as a listed miss.
PYGMID_MISSES = {
    ("nfet_01v8", "bias", 2, "id/w"): "2.6 % apart between L and VGS steps",
    ("nfet_01v8", "bias", 3, "id/w"): "5.0 % apart between steps of every axis",
    ("pfet_01v8", "bias", 2, "id/w"): "7.3 % apart between L and VGS steps",
    ("pfet_01v8", "bias", 2, "gm/gds"): "1.06 % apart between L and VGS steps",
    ("pfet_01v8", "bias", 3, "id/w"): "8.8 % apart between steps of every axis",
    ("pfet_01v8", "gm/id", 2, "id/w"): "1.75 % apart at gm/ID 18, where pfet_01v8's curve is flat",
    ("pfet_01v8_lvt", "bias", 2, "id/w"): "5.4 % apart between L and VGS steps",
    ("pfet_01v8_lvt", "bias", 2, "gm/gds"): "2.2 % apart between L and VGS steps",
    ("pfet_01v8_lvt", "bias", 3, "id/w"): "5.2 % apart between steps of every axis",
}


@pytest.fixture(scope="module")
def compared(short, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pygmid")
    rows = {}
    for device in tables.DEVICES:
        table = tables.load(device, "tt", 27.0, short)
        bias_points, gm_id_points = tables.pygmid_points(table)
        for how, point, name, ours, other, difference in tables.pygmid_compare(table, folder / f"{device}.mat"):
            points = bias_points if how == "bias" else gm_id_points
            rows[(device, how, points.index(point), name)] = (ours, other, difference)
    return rows


def _pygmid_cases():
    for device in tables.DEVICES:
        for how, count, names in (("bias", 4, ("gm/id", "id/w", "gm/gds")), ("gm/id", 3, ("id/w", "gm/gds"))):
            for index in range(count):
                for name in names:
                    reason = PYGMID_MISSES.get((device, how, index, name))
                    marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
                    yield pytest.param(device, how, index, name, marks=marks, id=f"{device}-{how}-{index}-{name}")


@pytest.mark.parametrize("device, how, index, name", list(_pygmid_cases()))
def test_lookup_agrees_with_pygmid(compared, device, how, index, name):
    ours, other, difference = compared[(device, how, index, name)]
    assert not tables.beyond(difference, tables.PYGMID_TOLERANCE), f"ours {ours:.5g}, pygmid {other:.5g}, {difference:+.2%}"


def test_lookups_agree_exactly_on_the_grid(compared):
    for (device, how, index, name), (ours, other, difference) in compared.items():
        if how == "bias" and index < 2:
            assert ours == pytest.approx(other, rel=1e-9), (device, index, name)


def test_exported_table_keeps_its_axes(tmp_path, short):
    from scipy.io import loadmat
    table = tables.load("pfet_01v8", "tt", 27.0, short)
    data = loadmat(tables.export_mat(table, tmp_path / "pfet.mat"))["pfet_01v8"][0][0]
    assert np.array_equal(np.squeeze(data["VGS"]), table.axes["vgs"])
    assert np.array_equal(np.squeeze(data["L"]), table.axes["l"])
    assert np.array_equal(data["GM"], table.data["gm"])
    assert float(np.squeeze(data["W"])) == 0.5


def test_check_command_prints_both_comparisons(short, tmp_path, capsys):
    folder = tmp_path / "short"
    shutil.copytree(short, folder, ignore=shutil.ignore_patterns("runs"))
    status = cli.main(["tables-check", "--tables", str(folder), "--out", str(tmp_path / "check")])
    output = capsys.readouterr().out
    assert "second simulation" in output and "second lookup" in output
    misses = len(SECOND_MISSES) + len(PYGMID_MISSES)
    assert output.rstrip().endswith(f"{misses} rows beyond their tolerance")
    assert status == (1 if misses else 0)


def test_second_lookup_fails_without_pygmid(tmp_path, short, monkeypatch):
    monkeypatch.setitem(sys.modules, "pygmid", None)
    with pytest.raises(InputError, match=r"pygmid: \(package\): is not installed, so the second lookup cannot run"):
        tables.pygmid_compare(tables.load("nfet_01v8", "tt", 27.0, short), tmp_path / "nfet.mat")
