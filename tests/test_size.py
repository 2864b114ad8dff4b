import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spuds import benchrun, bias, model, netlist, size, tables
from spuds import sizes as sizing
from spuds.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HIGH_GAIN = CASES / "size_limits_high_gain.toml"
BASE = sizing.load(size.BASE)
LIMITS = size.read_limits()
FIRST = size.read_first()
TT = size.corner_of(size.conditions_by_name(("tt",))[0])


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    # About 10 s on two cores, most of the file's 15 s: 9 decks, the three devices at 1, 2 and 4 um, tt, 27 C. The
    # sizes file reads no other length at tt, the start-up pull-up at 4 um.
    folder = tmp_path_factory.mktemp("gmid")
    tables.build(lengths=(1.0, 2.0, 4.0), corners=("tt",), temperatures=(27.0,), out=folder, workers=2, progress=False)
    return folder


@pytest.fixture(scope="module")
def passives(tmp_path_factory):
    # tt at nominal passives only: one passive deck of the fifteen
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(model, "PROCESSES", ("tt",))
        patch.setattr(model, "PASSIVES", ("nom",))
        return model.measure_passives(BASE, tmp_path_factory.mktemp("passives"))


def context(small, passives, limits, log=lambda *a: None):
    lookups = model.Lookups(small, BASE["finger"])
    return size.Context(limits, model.Model(lookups, passives, FIRST), [TT], log=log)


def segment_ohms(sizes, passives, name):
    return float(model._resistors(sizes, passives, model.Points([TT]), name)[0])


def refusal(call, *arguments):
    """The message of the SizeError that a call raises, empty when it passes."""
    try:
        call(*arguments)
    except size.SizeError as error:
        return str(error)
    return ""


# LENGTHS AND FINGERS

def pair_limit(lookups):
    """The dc_gain row whose intrinsic gain the pair just reaches at the longest length of its list in the table."""
    table = lookups.table("pfet_01v8", "tt", 27.0)
    longest = max(l for l in size.LENGTHS["pair"] if l <= table.axes["l"][-1])
    reached = table.by_gm_id("gm/gds", size.PAIR_GM_ID, longest, size.INTRINSIC_VDS["pair"])
    return longest, 20 * math.log10(reached ** 2 / 2) - size.GAIN_MISMATCH_DB["tt"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="first_lengths starts a device that reaches no length of its list at its longest and logs "
                          "it, so the refusal of a gain past reach comes from choose_lengths (the next test)")
def test_intrinsic_gain_past_every_pair_length_is_refused(small, passives):
    message = refusal(size.first_lengths, context(small, passives, size.read_limits(HIGH_GAIN)))
    assert message.startswith("pair:") and "intrinsic gain" in message


def test_intrinsic_gain_just_inside_and_just_past_the_longest_pair_length(small, passives):
    logged = []
    past = context(small, passives, size.read_limits(HIGH_GAIN), logged.append)
    longest, limit = pair_limit(past.lookups)
    assert 0 < size.read_limits(HIGH_GAIN)["dc_gain"] - limit < 0.5
    size.first_lengths(past)
    assert any(line.startswith("pair: no length reaches") for line in logged)

    logged.clear()
    inside = context(small, passives, {**LIMITS, "dc_gain": limit - 0.01}, logged.append)
    assert size.first_lengths(inside)["pair"] == longest
    assert not any(line.startswith("pair:") for line in logged)


def test_gain_past_the_longest_lengths_is_refused_naming_device_and_figure(small, passives):
    # 16 tail fingers keep every device of the longest lengths inside its bounds.
    tail = 16
    longest = {name: lengths[-1] for name, lengths in size.LENGTHS.items()}
    probe = context(small, passives, LIMITS)
    placed = probe.model.place(size.trial(probe, BASE, longest, tail), [TT])
    _, _, _, reached, order = size.gain_shortfall(probe, placed)
    limit = reached - size.GAIN_MISMATCH_DB["tt"]

    past = context(small, passives, {**LIMITS, "dc_gain": limit + 0.05})
    with pytest.raises(size.SizeError, match=rf"^{order[0]}: DC gain {reached:.1f} dB at tt .* misses "):
        size.choose_lengths(past, BASE, longest, tail)
    inside = context(small, passives, {**LIMITS, "dc_gain": limit - 0.05})
    assert size.choose_lengths(inside, BASE, longest, tail)[0] == longest


@pytest.mark.parametrize("device, name", [("pfet_01v8", "pair"), ("pfet_01v8_lvt", "pcas"), ("nfet_01v8", "sink")])
def test_gm_id_past_the_greatest_peak_is_refused_naming_the_device(small, device, name):
    lookups = model.Lookups(small, BASE["finger"])
    table = lookups.table(device, "tt", 27.0)
    # fingers_for reads at vds = 0.3 V
    peaks = {float(l): table.peak_gm_id(l, 0.3)[0] for l in table.axes["l"]}
    top = max(peaks, key=peaks.get)
    past = peaks[top] * 1.001
    for l in (*peaks, 1.5):
        with pytest.raises(size.SizeError, match=rf"^{name}: gm/ID {re.escape(f'{past:g}')} S/A cannot be reached at L = {l:g} um"):
            size.fingers_for(lookups, device, TT, l, past, 1e-6, name)
    fingers = size.fingers_for(lookups, device, TT, top, peaks[top] * 0.999, 1e-6, name)
    assert isinstance(fingers, int) and fingers >= 1


# WORST PICKS

def margin(value, device="pair"):
    return model.Headroom(TT, -0.05, 0.9, device, value)


def test_least_picks_the_smaller_margin_in_either_order():
    small_margin, large_margin = margin(0.07, "pcas"), margin(0.12, "sink")
    assert model.least([small_margin, large_margin]) is small_margin
    assert model.least([large_margin, small_margin]) is small_margin


def test_least_of_nothing_is_refused():
    with pytest.raises(size.SizeError, match="headroom: no margin was computed"):
        model.least([])


def test_least_refuses_a_margin_that_is_not_a_number():
    unknown, known = margin(math.nan, "tail"), margin(0.12)
    assert refusal(model.least, [unknown, known])
    assert refusal(model.least, [known, unknown])


# TARGETS

# Each row's bound at tt with its margins, and the side a figure must keep: 1 at or above, -1 at or below
TARGETS = {"ugf": (size.wanted_ugf(LIMITS, "tt"), 1), "gain_db": (size.wanted_gain(LIMITS, "tt"), 1),
           "phase_margin": (LIMITS["phase_margin"], 1), "settling": (size.wanted_settling(LIMITS, "tt"), -1),
           "supply": (LIMITS["supply_current"] * 1e-6, -1)}


def figures(**values):
    """Figures at tt with dcm = -50 mV, every one just inside its target unless given."""
    inside = {name: bound * (1 + sense * 1e-6) for name, (bound, sense) in TARGETS.items()}
    return model.Figures(corner=TT, dcm=-0.05, gm=25e-6, id=1.9e-6, tail=3.8e-6, pole=90e6, vicm=0.57, margins={},
                        halved_ugf=5e6, **{**inside, **values})


def test_figures_just_inside_every_target_pass():
    assert size.check_figures(LIMITS, figures(), figures()) is None


@pytest.mark.parametrize("name, device, figure, word", [
    ("ugf", "pair", "ugf", "below"), ("gain_db", "pcas", "DC gain", "below"), ("phase_margin", "pcas", "phase margin", "below"),
    ("settling", "tail", "settling error", "above"), ("supply", "tail", "supply current", "above")])
def test_figure_just_past_its_target_is_refused_naming_device_and_figure(name, device, figure, word):
    bound, sense = TARGETS[name]
    past = figures(**{name: bound * (1 - sense * 1e-6)})
    # The ugf is checked with the layout's wiring, the other rows on the bare schematic.
    item, wired = (figures(), past) if name == "ugf" else (past, figures())
    with pytest.raises(size.SizeError, match=rf"^{device}: {figure} [-0-9.e+]+ \S+ at tt with dcm = -50 mV is {word} its target of "):
        size.check_figures(LIMITS, item, wired)


def test_figure_that_is_not_a_number_is_refused():
    for name in TARGETS:
        item, wired = (figures(), figures(ugf=math.nan)) if name == "ugf" else (figures(**{name: math.nan}), figures())
        assert refusal(size.check_figures, LIMITS, item, wired), name


# COMPARISON

@pytest.mark.parametrize("figure", size.TOLERANCE)
def test_each_tolerance_just_inside_holds_and_just_past_misses(figure):
    kind, bound = size.TOLERANCE[figure]
    simulated = 4.0
    step = bound * (simulated if kind == "relative" else 1.0)
    for sign in (1, -1):
        inside = simulated + sign * step * (1 - 1e-6)
        past = simulated + sign * step * (1 + 1e-6)
        assert size.Match("tt", 0.0, figure, inside, simulated, size.error_of(figure, inside, simulated)).held
        assert not size.Match("tt", 0.0, figure, past, simulated, size.error_of(figure, past, simulated)).held
    if kind == "relative":
        assert not size.within(figure, size.error_of(figure, 4.0, 0.0))


TYPICAL = {"dc_gain_db": 74.0, "ugf_mhz": 6.7, "phase_margin_deg": 80.0, "settling_error_pct": 0.01, "supply_current_ua": 5.6}


@pytest.mark.parametrize("figure", size.TOLERANCE)
def test_a_factor_of_two_is_a_miss(figure):
    simulated = TYPICAL[figure]
    for predicted in (2 * simulated, simulated / 2):
        assert not size.within(figure, size.error_of(figure, predicted, simulated)), predicted


def test_failed_run_is_a_miss_with_its_reason():
    reason = "ac.sp: ngspice stopped: timestep too small"
    records = [benchrun.Record("tt", -0.05, "ac", {}, reason),
               benchrun.Record("tt", -0.05, "settle", {"settling_error_pct": TARGETS["settling"][0]})]
    matches = size.compare([figures()], records)
    assert [(match.figure, match.held) for match in matches] == [
        ("dc_gain_db", False), ("ugf_mhz", False), ("phase_margin_deg", False), ("settling_error_pct", True),
        ("supply_current_ua", False)]
    for match in matches[:3]:
        assert match.reason == reason and math.isnan(match.simulated) and math.isnan(match.error)
    assert matches[4].reason == "supply_current_ua not printed" and math.isnan(matches[4].simulated)

    lines = size.comparison_lines(matches)
    assert sum(" failed " in line and line.endswith("MISS") for line in lines) == 4
    assert lines[-1] == "1 of 5 figures within their tolerance"


def test_prediction_without_a_record_is_a_miss():
    matches = size.compare([figures()], [])
    assert len(matches) == 5 and not any(match.held for match in matches)


# INPUTS

@pytest.mark.parametrize("broken", ["empty", "truncated", "garbled"])
def test_missing_or_broken_table_is_refused_and_nothing_is_written(small, tmp_path, monkeypatch, broken):
    folder = tmp_path / "gmid"
    folder.mkdir()
    if broken == "empty":
        bad, problem = folder / tables.table_name(tables.DEVICES[0], model.PROCESSES[0], model.TEMPERATURES[0]), "does not exist"
    else:
        # The small tables hold tt at 27 C only, so the sizing is told to read no other.
        monkeypatch.setattr(model, "PROCESSES", ("tt",))
        monkeypatch.setattr(model, "TEMPERATURES", (27.0,))
        for path in small.glob("*.npz"):
            shutil.copy(path, folder)
        bad, problem = folder / "pfet_01v8-tt-27C.npz", "is truncated or not a table"
        data = bad.read_bytes()
        bad.write_bytes(data[:len(data) // 2] if broken == "truncated" else b"not a table\n")
    out, runs = tmp_path / "ota1.toml", tmp_path / "runs"
    with pytest.raises(InputError, match=re.escape(f"{bad}: (file): {problem}")) as caught:
        size.size(table_folder=folder, out=out, runs=runs, log=lambda *a: None)
    assert caught.value.path == str(bad)
    assert not out.exists() and not runs.exists()


@pytest.mark.parametrize("name, problem", [
    ("size_integrators_garbled.toml", r"\(file\): is not TOML: .*'ci_pf = 2.0 pF'"),
    ("size_integrators_truncated.toml", r"loop.order: is 2, but the file holds 1 \[\[integrator\]\] tables"),
    ("none.toml", r"\(file\): does not exist")])
def test_missing_or_garbled_integrators_file_is_refused_and_nothing_is_written(small, tmp_path, name, problem):
    integrators = CASES / name if (CASES / name).exists() else tmp_path / name
    out, runs = tmp_path / "ota1.toml", tmp_path / "runs"
    with pytest.raises(InputError, match=rf"^{re.escape(str(integrators))}: {problem}") as caught:
        size.size(integrators, small, out=out, runs=runs, log=lambda *a: None)
    assert caught.value.path == str(integrators)
    assert not out.exists() and not runs.exists()


def test_made_up_kit_is_refused_in_one_line(tmp_path):
    out, runs = tmp_path / "x.toml", tmp_path / "runs"
    done = subprocess.run([sys.executable, "-m", "spuds", "size", "ota1", "--kit", "nokit", "--out", str(out), "--runs", str(runs)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1 and "kit nokit is not installed" in done.stderr, done.stderr
    assert done.stdout == ""
    assert not out.exists() and not runs.exists()


def test_passive_decks_refuse_the_made_up_kit(tmp_path):
    with pytest.raises(InputError, match="kit nokit is not installed"):
        model.measure_passives(BASE, tmp_path / "runs", kit="nokit")
    assert not (tmp_path / "runs").exists()


# HAND CHECK

def test_ugf_at_tt_by_hand(small, passives):
    lookups = model.Lookups(small, BASE["finger"])
    predicted = size.evaluate(BASE, lookups, passives, FIRST, TT, 0.0)
    state = model.solve_bias(BASE, lookups, passives, TT)
    middle = size.solve_side(BASE, lookups, state, 0.0, BASE["bench"]["vcm"])

    # gm from the table at the pair's bias point
    pair = middle.pair
    table = tables.load("pfet_01v8", "tt", 27.0, small)
    gm = table.value("gm/id", pair.l, pair.vgs, pair.vds, pair.vsb) * pair.id

    # Integration-phase load, every capacitor a MIM
    area, grow = passives.mim[("tt", "nom")]

    def bench_mim(pf):
        side = math.sqrt(pf * 1e-12 / 2e-15) - 0.15
        return area * (side + grow) ** 2

    def sized_mim(name):
        entry = BASE["capacitor"][name]
        return entry["units"] * area * (entry["w"] + grow) * (entry["l"] + grow)

    ci, cs, cin, cw = (bench_mim(FIRST[key]) for key in ("ci_pf", "cs_pf", "cin_pf", "wiring_pf"))
    load = ci * (cs + cin) / (ci + cs + cin) + cw + sized_mim("cc") + sized_mim("cr")
    ugf = gm / (2 * math.pi * (load + middle.pcas.cdd + middle.ncas.cdd))

    assert predicted.id == pytest.approx(pair.id, rel=1e-9)
    assert predicted.gm == pytest.approx(gm, rel=1e-6)
    assert predicted.ugf == pytest.approx(ugf, rel=1e-6)
    assert load == pytest.approx(0.58e-12, rel=0.10)
    assert ugf == pytest.approx(6.7e6, rel=0.15)


# REFERENCE OF THE TRIAL'S OWN CORE

@pytest.mark.parametrize("fingers", [2, 4])
def test_reference_follows_the_core_and_matches_an_operating_point(small, passives, tmp_path, fingers):
    # ref_n at 4 fingers halves K = ref_nk/ref_n from 16 to 8, and the reference falls by about a quarter
    sizes = model.changed(BASE, ref_n={"fingers": fingers})
    lookups = model.Lookups(small, BASE["finger"])
    solved = model.References(lookups, passives)(sizes, TT)[0]

    path = tmp_path / "sizes.toml"
    path.write_text(size.render(sizes, size.INTEGRATORS, small, size.BASE))
    netlist.write(path, tmp_path / "ota1.spice")
    condition = size.conditions_by_name(("tt",))[0]
    point = bias.operating_points(tmp_path / "ota1.spice", tmp_path / "runs", (condition,), ("kit",), workers=1)[0]
    assert solved == pytest.approx(point.reference, rel=0.03)


def test_reference_of_a_smaller_k_is_lower(small, passives):
    lookups = model.Lookups(small, BASE["finger"])
    references = model.References(lookups, passives)
    base = references(BASE, TT)[0]
    halved = references(model.changed(BASE, ref_n={"fingers": 4}), TT)[0]
    assert 0.65 < halved / base < 0.85
    assert references(BASE, TT)[0] == base


def test_passives_of_another_segment_are_refused(passives):
    longer = model.changed(BASE, ref_nd={"l": BASE["resistor"]["ref_nd"]["l"] + 1.0})
    assert passives.covers(BASE) and not passives.covers(longer)
    with pytest.raises(size.SizeError, match="ref_nd: the passive decks measured a res_generic_nd segment of 0.42 by 27 um"):
        segment_ohms(longer, passives, "ref_nd")
    assert segment_ohms(model.changed(BASE, ref_nd={"segments": 8}), passives, "ref_nd") == pytest.approx(
        segment_ohms(BASE, passives, "ref_nd") / 2)


def test_fixed_devices_are_the_start_up_branch_only():
    assert size.FIXED_DEVICES == ("start_pull", "start_sense", "start_kick") and size.FIXED_RESISTORS == ()
    size.check_fixed(BASE, model.changed(BASE, ref_n={"fingers": 4}, ref_nd={"segments": 8}))
    with pytest.raises(size.SizeError, match="device.start_kick: is fixed"):
        size.check_fixed(BASE, model.changed(BASE, start_kick={"fingers": 2}))
    with pytest.raises(size.SizeError, match="device.ref_n: is fixed"):
        size.check_fixed(BASE, model.changed(BASE, ref_n={"fingers": 4}), size.FIXED_DEVICES + size.CORE, size.CORE_RESISTORS)


# WRITER

def test_render_names_the_generator_and_loads_back(tmp_path):
    sized = model.changed(BASE, pair={"fingers": 24, "l": 1.5}, shift_pair={"segments": 9}, bench={"vcm": 0.735})
    text = size.render(sized, size.INTEGRATORS, tables.FOLDER, size.BASE)
    assert text.splitlines()[0] == ("# Written by spuds size ota1 from design/integrators.toml, the gm/ID tables in build/gmid "
                                    "and the fixed sizes of design/ota1/sizes.toml. Do not edit.")
    path = tmp_path / "ota1.toml"
    path.write_text(text)
    assert sizing.load(path) == sized
