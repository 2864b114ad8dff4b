from pathlib import Path

import pytest

from spuds import bias
from spuds.errors import InputError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = Path(__file__).resolve().parent.parent / "cells" / "ota1.spice"
CORNERS = {condition.name: condition for condition in bias.read_conditions()}
TT = CORNERS["tt"]


def fake(name):
    return ("sh", str(CASES / name))


# MODEL-CARD CHECK

def test_card_view_follows_the_card_and_kit_view_stays_flat(tmp_path):
    # 0.35 um by 10 um res_xhigh_po at tt, from the kit's subcircuit equations
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    nominal = 2000 * (10 - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    tc1 = -1.47e-3 - 5e-7 * 2000
    delta = 125 - 25
    hot = nominal * (1 + tc1 * delta + 2.7e-6 * delta ** 2)

    card, kit = bias.parallel([(bias.resistor, ("card", [125.0], tmp_path / "card", 10.0)),
                               (bias.resistor, ("kit", [27.0, 125.0], tmp_path / "kit", 10.0))], 2)

    assert card[0] == pytest.approx(hot, rel=0.01)
    assert kit[0] == pytest.approx(nominal, rel=0.01)
    assert kit[1] == pytest.approx(kit[0], rel=0.005)


def test_card_factor_matches_the_card():
    assert bias.card_factor(2000, 125) == pytest.approx(1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2)
    assert bias.card_factor(2000, 25) == 1


def test_card_override_just_inside_and_just_past():
    condition = CORNERS["ff_hot"]
    expected = bias.card_factor(1700, condition.temperature)
    tolerance = 0.01 * abs(expected - 1) + 2e-4
    kit = {"vprobe": 0.0625, "vsheet": 1700}
    bias.check_card(kit, {"vprobe": 0.0625 * (expected + 0.99 * tolerance), "vsheet": 1700}, condition, "run")
    with pytest.raises(bias.RunError, match="did not take effect"):
        bias.check_card(kit, {"vprobe": 0.0625 * (expected + 1.01 * tolerance), "vsheet": 1700}, condition, "run")
    with pytest.raises(bias.RunError, match="did not take effect"):
        bias.check_card(kit, {"vprobe": 0.0625 * (expected - 1.01 * tolerance), "vsheet": 1700}, condition, "run")


def test_card_override_absent_at_27_c_is_caught():
    kit = {"vprobe": 0.07355, "vsheet": 2000}
    with pytest.raises(bias.RunError, match="did not take effect"):
        bias.check_card(kit, dict(kit), TT, "run")


# CORNERS

def test_passive_corner_swaps_resistors_and_capacitors():
    lines = bias.model_lines("ss", "high")
    text = "\n".join(lines)
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text and "res_high__cap_high__lin.spice" in text
    assert "_nom" not in text and "res_typical" not in text
    assert "parameters_fet_ss.spice" in text
    for line in lines:
        if line.startswith(".include"):
            path = Path(line.split()[1].strip('"'))
            assert path.is_absolute() and path.is_file()


def test_unknown_kit_is_refused():
    with pytest.raises(InputError, match="nokit"):
        bias.model_lines("tt", kit="nokit")


@pytest.mark.parametrize("process, passives", [("nocorner", "nom"), ("hh", "nom"), ("tt", "typical")])
def test_unknown_corner_is_refused(process, passives):
    with pytest.raises(InputError):
        bias.model_lines(process, passives)


def test_missing_passive_include_is_refused():
    with pytest.raises(InputError, match="parameters_res_nom"):
        bias.model_lines("ss", "low", pdk_root=CASES / "kit_without_passives")


# NETLIST

def test_missing_netlist_names_the_file(tmp_path):
    missing = tmp_path / "ota1.spice"
    with pytest.raises(InputError, match=str(missing)):
        bias.operating_points(missing, tmp_path / "bias", [TT], ("kit",))


def test_wrong_ports_name_the_file(tmp_path):
    path = CASES / "ota1_wrong_ports.spice"
    with pytest.raises(InputError, match=f"{path}.*ports"):
        bias.operating_points(path, tmp_path / "bias", [TT], ("kit",))


def test_missing_device_names_the_file(tmp_path):
    path = CASES / "ota1_no_tail.spice"
    with pytest.raises(InputError, match=f"{path}: xtail"):
        bias.operating_points(path, tmp_path / "bias", [TT], ("kit",))


def test_line_ngspice_cannot_read_names_the_file(tmp_path):
    path = CASES / "ota1_garbled.spice"
    with pytest.raises(bias.RunError, match=f"{path}.*too few nodes"):
        bias.operating_points(path, tmp_path / "bias", [TT], ("kit",))


# FAILED RUNS

@pytest.mark.parametrize("script, words", [("ngspice_fails.sh", "too few nodes"),
                                           ("ngspice_partial.sh", "printed no"),
                                           ("ngspice_error_line.sh", "no such vector")])
def test_failed_run_is_an_error(tmp_path, script, words):
    with pytest.raises(bias.RunError, match=words):
        bias.operating_points(NETLIST, tmp_path / "bias", [TT], ("kit",), ngspice=fake(script))


def test_failed_card_run_stops_before_the_kit_view(tmp_path):
    with pytest.raises(bias.RunError, match="too few nodes"):
        bias.operating_points(NETLIST, tmp_path / "bias", [TT], ("kit", "card"), ngspice=fake("ngspice_fails.sh"))
    assert (tmp_path / "bias" / "tt-card").is_dir()
    assert not (tmp_path / "bias" / "tt-kit").exists()


# SEEDS

def test_seeds_keep_the_block_nets_only():
    values = {"xota.tail": 1.53, "xota.xrshift_ncas1.x0.t2": 0.41, "outp": 0.7, "i_supply": 5.6e-6, "xtail_id": -3.8e-6}
    assert bias.seeds(values) == {"xota.tail": 1.53}


def test_seeded_deck_sets_nodes_and_plain_deck_does_not():
    devices = bias.transistors(NETLIST)
    seeded, _ = bias.deck(NETLIST, devices, TT, "kit", seed={"xota.tail": 1.53, "xota.vbpc": 0.58})
    plain, _ = bias.deck(NETLIST, devices, TT, "kit")
    assert ".nodeset v(xota.tail)=1.53" in seeded.splitlines()
    assert ".nodeset v(xota.vbpc)=0.58" in seeded.splitlines()
    assert ".nodeset" not in plain


def test_servo_holds_the_outputs_where_the_cmfb_rests():
    devices = bias.transistors(NETLIST)
    text, _ = bias.deck(NETLIST, devices, TT, "kit")
    servo = [line for line in text.splitlines() if line.startswith("bcmc cmc 0 v = ")]
    assert len(servo) == 1
    assert "*((v(outp)+v(outn))/2-v(cmc)-v(vcm)+v(xota.vbcm))))" in servo[0]


def test_output_common_mode_is_the_mean_of_the_outputs():
    values = {"v_outp": 0.885, "v_outn": 0.445}
    assert bias.Point(TT, "kit", values, []).output_cm == pytest.approx(0.665)


def test_empty_condition_list_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no condition"):
        bias.operating_points(NETLIST, tmp_path / "bias", [], ("kit",))


def test_card_view_alone_is_refused(tmp_path):
    with pytest.raises(ValueError, match="both"):
        bias.operating_points(NETLIST, tmp_path / "bias", [TT], ("card",))


def test_missing_ngspice_is_an_error(tmp_path):
    with pytest.raises(bias.RunError, match="not installed"):
        bias.run("* empty\n.end\n", ["x"], tmp_path, ngspice=(str(tmp_path / "nongspice"),))


def test_value_that_is_not_a_number_is_an_error(tmp_path):
    script = tmp_path / "ngspice.sh"
    script.write_text("echo 'x = nan'\n")
    with pytest.raises(bias.RunError, match="not finite"):
        bias.run("* x\n.end\n", ["x"], tmp_path / "run", ngspice=("sh", str(script)))


def test_node_just_past_a_rail_is_a_false_point():
    slack = bias.RAIL_SLACK
    bias.check_rails({"xota.vbnc": 1.8 + slack - 1e-3, "xota.nb": -slack + 1e-3, "sheet": 2000.0}, 1.8, "run")
    with pytest.raises(bias.RunError, match="xota.vbnc"):
        bias.check_rails({"xota.vbnc": 1.8 + slack + 1e-3, "xota.nb": 0.5}, 1.8, "run")
    with pytest.raises(bias.RunError, match="xota.nb"):
        bias.check_rails({"xota.vbnc": 0.8, "xota.nb": -slack - 1e-3}, 1.8, "run")
    with pytest.raises(bias.RunError, match="no node"):
        bias.check_rails({"sheet": 2000.0}, 1.8, "run")


# LEAST MARGIN

def point(margins, roles):
    devices = [bias.Transistor(name, "sky130_fd_pr__pfet_01v8", roles[name], ("d", "g", "s", "b")) for name in margins]
    values = {}
    for name, margin in margins.items():
        values[f"{name}_vdsat"] = -0.1
        values[f"{name}_vds"] = -(0.1 + margin)
    return bias.Point(TT, "kit", values, devices)


def test_least_picks_the_smaller_in_both_orders():
    assert bias.least({"xinp": 0.083, "xtail": 0.196}) == "xinp"
    assert bias.least({"xinp": 0.196, "xtail": 0.083}) == "xtail"
    with pytest.raises(ValueError):
        bias.least({})


def test_least_device_in_both_orders_skips_start_up():
    roles = {"xtail": "tail", "xinp": "pair", "xsus": "start_sense", "xs1pn": "switch"}
    assert point({"xtail": 0.20, "xinp": 0.08, "xsus": -0.05, "xs1pn": -0.5}, roles).least() == "xinp"
    assert point({"xtail": 0.08, "xinp": 0.20, "xsus": -0.05, "xs1pn": -0.5}, roles).least() == "xtail"


def test_headroom_takes_the_worse_side_in_both_orders():
    roles = {"xinp": "pair", "xinn": "pair"}
    assert point({"xinp": 0.06, "xinn": 0.09}, roles).headroom("pair") == pytest.approx(0.06)
    assert point({"xinp": 0.09, "xinn": 0.06}, roles).headroom("pair") == pytest.approx(0.06)


# BENCH LEVELS
def test_bench_level_reads_the_values_file(tmp_path):
    path = tmp_path / "values.spice"
    path.write_text("* LEVELS\n.param vcm = 0.7\n.param vdac = {fullscale}\n")
    assert bias.bench_level("vcm", path) == 0.7


@pytest.mark.parametrize("text, problem", [
    ("* LEVELS\n", "found 0 times"),
    (".param vcm = 0.7\n.param vcm = 0.75\n", "found 2 times"),
    (".param vcm = {fullscale}\n", "plain number"),
])
def test_bench_level_refuses(tmp_path, text, problem):
    path = tmp_path / "values.spice"
    path.write_text(text)
    with pytest.raises(InputError, match=problem):
        bias.bench_level("vcm", path)


def test_bench_level_missing_file(tmp_path):
    with pytest.raises(InputError, match="does not exist"):
        bias.bench_level("vcm", tmp_path / "none.spice")


# CONDITIONS

def test_conditions_come_from_the_corner_files_in_order():
    conditions = bias.read_conditions([CASES / "corners_good.toml"])
    assert conditions == (bias.Condition("tt", "tt", "nom", 27.0, 1.8), bias.Condition("fs_hot_lv", "fs", "low", 125.0, 1.71))


def test_supply_at_either_bound_is_taken():
    supplies = [condition.supply for condition in bias.read_conditions([CASES / "corners_supply_at_bounds.toml"])]
    assert supplies == [2.0, 1.5]


def test_project_conditions_hold_the_corners_and_the_crossings():
    names = [condition.name for condition in bias.read_conditions()]
    assert names[:3] == ["tt", "ss_cold", "ff_hot"]
    assert {"ss_hot_lv", "fs_hot_lv", "ss_cold_lv", "ff_cold_hv"} <= set(names)


@pytest.mark.parametrize("case, problem", [
    ("corners_missing_vdd.toml", "vdd is missing"),
    ("corners_garbled_temp.toml", "temp must be a number"),
    ("corners_unknown_process.toml", "process must be one of"),
    ("corners_split_passives.toml", "res and cap must be both"),
    ("corners_twice.toml", "named twice"),
    ("corners_none.toml", "no \\[\\[corner\\]\\]"),
    ("corners_not_toml.toml", "is not TOML"),
    ("corners_supply_in_mv.toml", "vdd must lie between"),
    ("corners_supply_just_high.toml", "vdd must lie between"),
    ("corners_supply_just_low.toml", "vdd must lie between"),
    ("corners_absent.toml", "does not exist"),
])
def test_bad_corner_file_is_refused(case, problem):
    with pytest.raises(InputError, match=f"{CASES / case}.*{problem}"):
        bias.read_conditions([CASES / "corners_good.toml", CASES / case])
