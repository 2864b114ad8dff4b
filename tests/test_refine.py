import math
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import optuna
import pytest

from spuds import benchrun, bias, model, netlist, refine, size
from spuds import sizes as sizing
from spuds.cli import main
from spuds.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
START = CASES / "refine_start.toml"
LIMITS = size.read_limits()


def fake(name):
    return ("sh", str(CASES / name))


def record(bench, condition="ss_cold", dcm=0.0, view="kit", error=None, **figures):
    return benchrun.Record(condition, dcm, bench, figures, error, view)


GOOD = {"ac": {"dc_gain_db": 70.0, "ugf_mhz": 5.0, "phase_margin_deg": 70.0},
        "settle": {"settling_error_pct": 0.01, "supply_current_ua": 5.0}}


def good(**changes):
    return [record("ac", **{**GOOD["ac"], **changes.get("ac", {})}),
            record("settle", **{**GOOD["settle"], **changes.get("settle", {})})]


# JUDGING

@pytest.mark.parametrize("row, bench, figure, inside, past", [
    ("dc_gain", "ac", "dc_gain_db", 60.0, 59.999),
    ("ugf", "ac", "ugf_mhz", 4.0, 3.9999),
    ("phase_margin", "ac", "phase_margin_deg", 60.0, 59.999),
    ("settling", "settle", "settling_error_pct", 0.1, 0.10001),
    ("supply_current", "settle", "supply_current_ua", 10.0, 10.0001)])
def test_a_figure_just_past_its_limit_makes_a_trial_infeasible(row, bench, figure, inside, past):
    held = refine.judge(good(**{bench: {figure: inside}}), LIMITS)
    assert not held.misses and not held.failures and held.violations[row] <= 0
    missed = refine.judge(good(**{bench: {figure: past}}), LIMITS)
    assert [miss[0] for miss in missed.misses] == [row] and missed.violations[row] > 0


def test_worst_current_is_the_greatest_in_either_order():
    runs = [good(settle={"supply_current_ua": 5.5}), good(settle={"supply_current_ua": 6.5})]
    for order in (runs, runs[::-1]):
        assert refine.judge(order[0] + order[1], LIMITS).current == 6.5


@pytest.mark.parametrize("records, words", [
    ([record("ac", error="ngspice stopped in run (Error: singular matrix)")], "singular matrix"),
    ([record("ac", dc_gain_db=70.0, ugf_mhz=math.nan, phase_margin_deg=70.0)], "ugf_mhz is nan"),
    ([record("settle", settling_error_pct=0.01)], "supply_current_ua is None")])
def test_a_run_without_figures_is_a_failure_never_a_pass(records, words):
    verdict = refine.judge(records, LIMITS)
    assert verdict.failures and words in verdict.failures[0]


def outcome(number, current, feasible=True):
    return refine.Outcome(number, feasible, current, 1)


@pytest.mark.parametrize("currents", [(5.2, 4.9), (4.9, 5.2)])
def test_best_pick_takes_the_least_current_in_either_order(currents):
    outcomes = [outcome(1, currents[0]), outcome(2, currents[1]), outcome(3, 1.0, feasible=False)]
    assert refine.best(outcomes).current == 4.9
    assert [item.current for item in refine.candidates(outcomes)] == [4.9, 5.2]
    assert refine.best([outcome(3, 1.0, feasible=False)]) is None


def test_candidates_keep_the_five_least_and_the_earlier_on_a_tie():
    outcomes = [outcome(number, current) for number, current in enumerate((6.0, 5.0, 5.0, 7.0, 4.0, 8.0, 4.5))]
    assert [item.number for item in refine.candidates(outcomes)] == [4, 6, 1, 2, 0]


# HALVED PAIR

def test_halved_pair_generator_halves_only_the_pair(tmp_path):
    text = START.read_text()
    halved = refine.halved_text(text)
    path = tmp_path / "halved.toml"
    path.write_text(halved)
    before, after = sizing.load(START), sizing.load(path)
    assert after["device"]["pair"]["fingers"] * 2 == before["device"]["pair"]["fingers"]
    after["device"]["pair"]["fingers"] = before["device"]["pair"]["fingers"]
    assert after == before
    with pytest.raises(InputError, match="must be a multiple of 8 to halve into a quad, not 12"):
        refine.halved_text(text.replace("[device.pair]\nmodel = \"pfet_01v8\"\nfingers = 16", "[device.pair]\nmodel = \"pfet_01v8\"\nfingers = 12"))


# SAMPLING

def first_trials(seed, count=4, name="tpe"):
    """The parameters of the first trials of a study, and the sizes of those whose ratios keep every branch inside
    its bounds."""
    start = refine.read_start(START)
    study = optuna.create_study(sampler=refine.sampler(name, seed))
    study.enqueue_trial(refine.start_params(start))
    drawn = []

    def objective(trial):
        try:
            sizes = refine.suggest(trial, start)
        except refine.OutOfBounds:
            sizes = None
        trial.set_user_attr("constraints", [0.0 if sizes else 1.0])
        drawn.append((dict(trial.params), sizes))
        return sizes["device"]["tail"]["fingers"] if sizes else 99

    optuna.logging.set_verbosity(optuna.logging.ERROR)
    study.optimize(objective, n_trials=count)
    return drawn


def test_the_same_seed_gives_the_same_first_trials():
    first, again, other = first_trials(3), first_trials(3), first_trials(4)
    assert first == again
    assert first[0] == other[0] and first[0][1] == refine.read_start(START)
    assert [params for params, _ in first[1:]] != [params for params, _ in other[1:]]


def test_drawn_sizes_lie_inside_the_bounds_with_the_pair_in_eights(tmp_path):
    built = [sizes for _, sizes in first_trials(5, count=40, name="random") if sizes]
    assert len(built) > 3
    for index, sizes in enumerate(built):
        assert sizes["device"]["pair"]["fingers"] % 8 == 0
        path = tmp_path / f"{index}.toml"
        path.write_text(size.render(sizes, size.INTEGRATORS, None, START, head="# a drawn trial"))
        sizing.load(path)
        size.check_fixed(sizing.load(START), sizes)


@pytest.mark.parametrize("value, bounds, span, step, expected", [
    (16, (4, 64), 2.0, 8, (8, 32)),
    (31, (1, 64), 2.0, 1, (16, 62)),
    (47, (1, 64), 2.0, 1, (24, 64)),
    (1, (1, 16), 2.0, 1, (1, 2)),
    (16, (1, 16), 2.0, 1, (8, 16)),
    (16, (4, 64), 0, 8, (8, 64)),
    (40, (3, 80), 0, 1, (3, 80))])
def test_the_drawn_range_spans_half_to_twice_inside_the_bounds(value, bounds, span, step, expected):
    assert refine.around(value, bounds, span, step) == expected


def test_every_drawn_size_lies_within_the_span_of_the_start_and_the_core_within_the_bounds():
    start = refine.read_start(START)
    for params, sizes in first_trials(6, count=12, name="random"):
        for name in refine.SIGNAL:
            for key in ("fingers", "l"):
                ratio = params[f"{name}.{key}"] / start["device"][name][key]
                assert 1 / refine.SPAN - 1e-9 <= ratio <= refine.SPAN + 1e-9, (name, key, ratio)
        for name in refine.CORE:
            bounds = sizing.BOUNDS["device"][name]
            assert bounds["fingers"][0] <= params[f"{name}.fingers"] <= bounds["fingers"][1]
            assert bounds["l"][0] - 1e-9 <= params[f"{name}.l"] <= bounds["l"][1] + 1e-9
        for branch, partner in refine.BRANCHES.items():
            ratio = params[f"{branch}.ratio"] / (start["device"][branch]["fingers"] / start["device"][partner]["fingers"])
            assert 1 / refine.SPAN - 1e-9 <= ratio <= refine.SPAN + 1e-9, (branch, ratio)
            if sizes:
                assert sizes["device"][branch]["l"] == sizes["device"][partner]["l"]
                assert sizes["device"][branch]["fingers"] == round(params[f"{branch}.ratio"] * sizes["device"][partner]["fingers"])


# RATIOS

def test_the_start_maps_to_its_draws_and_back():
    start = refine.read_start(START)
    params = refine.start_params(start)
    assert params["tail.ratio"] == 31 / 4 and params["rep_pcas.ratio"] == 6 / 47 and "tail.fingers" not in params
    assert refine.sizes_of(params, start) == start


def test_twice_the_reference_keeps_every_branch_ratio():
    start = refine.read_start(START)
    params = {**refine.start_params(start), "ref_p.fingers": 8, "ref_n.fingers": 4}
    sizes = refine.sizes_of(params, start)
    for branch, partner in (("tail", "ref_p"), ("ncas_src", "ref_p"), ("rep_sink", "ref_n")):
        assert sizes["device"][branch]["fingers"] == 2 * start["device"][branch]["fingers"]
        assert sizes["device"][branch]["l"] == sizes["device"][partner]["l"]
    assert refine.start_params(sizes)["tail.ratio"] == params["tail.ratio"]


@pytest.mark.parametrize("ref_p, refused", [(8, False), (9, True)])
def test_a_ratio_just_past_a_branch_bound_is_refused_with_its_excess(ref_p, refused):
    # tail = 7.75 ref_p: 62 fingers at 8, 69.75 (70) at 9 against the bound of 64
    start = refine.read_start(START)
    params = {**refine.start_params(start), "ref_p.fingers": ref_p}
    if not refused:
        assert refine.sizes_of(params, start)["device"]["tail"]["fingers"] == 62
        return
    with pytest.raises(refine.OutOfBounds, match="tail: 7.75 times the 9 fingers of ref_p gives 70, outside the 1 to 64") as error:
        refine.sizes_of(params, start)
    assert error.value.excess == pytest.approx(6 / 64)


def test_a_start_whose_branch_has_another_length_than_its_partner_is_refused(tmp_path):
    path = tmp_path / "start.toml"
    path.write_text(START.read_text().replace("[device.sink_bias]\nmodel = \"nfet_01v8\"\nfingers = 1\nl = 4",
                                              "[device.sink_bias]\nmodel = \"nfet_01v8\"\nfingers = 1\nl = 2"))
    with pytest.raises(InputError, match="device.sink_bias.l: 2 um differs from the 4 um of sink, the device it mirrors"):
        refine.read_start(path)


# INPUTS

@pytest.mark.parametrize("make, words", [
    ("missing", "start.toml: (file): does not exist"),
    ("garbled", "start.toml: (file): is not TOML"),
    ("off grid", "start.toml: device.tail.l: 2.02 um is off the 0.05 um grid of the search"),
    ("odd pair", "start.toml: device.pair.fingers: must be a multiple of 8 for the search, not 12")])
def test_a_bad_start_file_is_refused_and_nothing_is_written(tmp_path, capsys, make, words):
    start = tmp_path / "start.toml"
    text = START.read_text()
    if make == "garbled":
        start.write_text(text.replace("[finger]", "[finger"))
    elif make == "off grid":
        start.write_text(text.replace("[device.tail]\nmodel = \"pfet_01v8\"\nfingers = 31\nl = 2", "[device.tail]\nmodel = \"pfet_01v8\"\nfingers = 31\nl = 2.02"))
    elif make == "odd pair":
        start.write_text(text.replace("[device.pair]\nmodel = \"pfet_01v8\"\nfingers = 16", "[device.pair]\nmodel = \"pfet_01v8\"\nfingers = 12"))
    before = sorted(tmp_path.iterdir())
    assert main(["refine", "ota1", "--trials", "2", "--start", str(start), "--out", str(tmp_path / "refine")]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and words in error, error
    assert sorted(tmp_path.iterdir()) == before


@pytest.mark.parametrize("args, words", [
    (["--trials", "0"], "--trials: must be a whole number from 1, not 0"),
    (["--trials", "2", "--corner", "ss_hot"], "--corner: 'ss_hot' is not one of"),
    (["--trials", "2", "--corner", "tt", "--corner", "tt"], "--corner: 'tt' is given twice"),
    (["--trials", "2", "--span", "1"], "--span: must be 0 for the whole bounds or a factor above 1 and at most 64, not 1.0")])
def test_a_bad_request_is_refused(tmp_path, capsys, args, words):
    assert main(["refine", "ota1", *args, "--start", str(START), "--out", str(tmp_path / "refine")]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "refine").exists()


def test_an_output_over_the_start_is_refused(tmp_path, capsys):
    shutil.copy(START, tmp_path / "start.toml")
    assert main(["refine", "ota1", "--trials", "2", "--start", str(tmp_path / "start.toml"), "--out", str(tmp_path)]) == 1
    assert "--out: holds --start" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["start.toml"]


# STAND-IN RUNS

def test_a_garbled_run_is_a_failed_trial(tmp_path):
    result = refine.refine(2, 1, 2, start=START, out=tmp_path / "refine", corners=("tt",), ngspice=fake("refine_ngspice_garbled.sh"),
                           progress=False, table_folder=None)
    # A drawn trial whose ratios leave a branch outside its bounds is refused before any run.
    assert result.outcomes[0].failure and all(item.failure or item.refused == "bounds" for item in result.outcomes)
    assert not any(item.feasible for item in result.outcomes)
    assert "ugf_mhz is not a number (five)" in result.outcomes[0].failure
    assert "[[candidate]]" not in result.candidates.read_text()


def test_a_stopped_study_goes_on_from_its_storage(tmp_path):
    options = {"start": START, "out": tmp_path / "refine", "corners": ("tt",), "ngspice": fake("refine_ngspice_figures.sh"),
               "progress": False, "table_folder": None}
    first = refine.refine(2, 7, 2, **options)
    assert [item.number for item in first.outcomes] == [0, 1]
    again = refine.refine(4, 7, 2, **options)
    assert [item.number for item in again.outcomes] == [0, 1, 2, 3]
    assert again.outcomes[:2] == first.outcomes
    # The stand-in reads the tail's fingers as the current, so the start's 31 fingers give 3.1 uA.
    assert again.outcomes[0].feasible and again.outcomes[0].current == pytest.approx(3.1)
    text = result_text = again.candidates.read_text()
    assert result_text.splitlines()[0] == "# Written by spuds refine ota1 --sampler tpe --seed 7 --span 1.3, 4 trials. Do not edit."
    picked = tomllib.loads(text)["candidate"]
    assert [item["current_ua"] for item in picked] == sorted(item["current_ua"] for item in picked)


def test_a_trial_left_running_runs_again_and_the_count_goes_on(tmp_path):
    options = {"start": START, "out": tmp_path / "refine", "corners": ("tt",), "ngspice": fake("refine_ngspice_figures.sh"),
               "progress": False, "table_folder": None}
    refine.refine(1, 7, 2, **options)
    folder = tmp_path / "refine" / refine.study_name("tpe", 7)
    study = optuna.load_study(study_name=refine.study_name("tpe", 7), storage=refine.storage(folder))
    left = study.ask()
    left.suggest_int("pcas.fingers", 37, 61)
    result = refine.refine(3, 7, 2, **options)
    assert [item.number for item in result.outcomes] == [0, 2, 3]
    study = optuna.load_study(study_name=refine.study_name("tpe", 7), storage=refine.storage(folder))
    rerun = study.trials[2]
    assert rerun.user_attrs["rerun_of"] == 1 and rerun.params["pcas.fingers"] == left.params["pcas.fingers"]
    assert study.trials[1].state == optuna.trial.TrialState.FAIL and study.user_attrs["requeued"] == [1]
    assert result.outcomes[0].feasible and not any(item.failure for item in result.outcomes)


# SHORT FORM ON NGSPICE

def test_short_search_keeps_a_feasible_start_and_a_failed_trial(tmp_path):
    # Three trials at tt with real ngspice, about a minute on two cores. The stand-in ngspice is the real one
    # except in trial 2, where a deliberate test fault stops every run. Seed 5 draws trials 1 and 2 with every
    # branch inside its bounds, so both reach their runs.
    result = refine.refine(3, 5, 2, start=START, out=tmp_path / "refine", corners=("tt",),
                           ngspice=fake("refine_ngspice_trial_two_fails.sh"), progress=False, table_folder=None)
    start, drawn, failed = result.outcomes
    assert start.feasible and not start.failure, start.misses or start.failure
    assert start.current == pytest.approx(5.5, rel=0.05)
    assert set(start.halved) == set(refine.DCM) and all(3.0 < value < 6.0 for value in start.halved.values())
    assert failed.failure and "deliberate test fault in trial 2" in failed.failure and not failed.feasible
    assert not drawn.failure or "deliberate" not in drawn.failure
    assert result.runs == sum(item.runs for item in result.outcomes) > 0
    picked = tomllib.loads(result.candidates.read_text())["candidate"]
    assert picked[0]["trial"] == 0 and len(picked[0]["run"]) == 2 * len(refine.DCM)


# MARGINS OF THE CLAIM STAGE

def margins_file(path, **rows):
    values = {"dc_gain": 0.0, "ugf": 1.0, "phase_margin": 0.0, "settling": 1.0, "supply_current": 1.0, **rows}
    path.write_text("round = 2\n\n[margin]\n" + "".join(f"{row} = {value}\n" for row, value in values.items()))
    return path


@pytest.mark.parametrize("ugf_margin, feasible", [(1.2, True), (1.26, False)])
def test_a_search_with_margins_judges_the_derated_figures_in_a_study_of_its_own(tmp_path, ugf_margin, feasible):
    # The stand-in prints 5 MHz everywhere, so a factor of 1.25 puts the start exactly on the 4 MHz limit.
    margins = margins_file(tmp_path / "margins.toml", ugf=ugf_margin)
    result = refine.refine(1, 7, 2, start=START, out=tmp_path / "refine", corners=("tt",),
                           ngspice=fake("refine_ngspice_figures.sh"), progress=False, margins=margins, table_folder=None)
    assert result.outcomes[0].feasible is feasible
    assert (tmp_path / "refine" / refine.study_name("tpe", 7, refine.SPAN, 2) / "study.log").is_file()
    assert f"--margins {margins}" in result.candidates.read_text().splitlines()[0]


def test_a_bad_margins_file_is_refused_before_any_run(tmp_path, capsys):
    margins = margins_file(tmp_path / "margins.toml", settling=0.5)
    assert main(["refine", "ota1", "--trials", "1", "--start", str(START), "--out", str(tmp_path / "refine"),
                 "--margins", str(margins)]) == 1
    assert capsys.readouterr().err.strip() == f"spuds: {margins}: margin.settling: must be a number from 1, not 0.5"
    assert not (tmp_path / "refine").exists()


# HEADROOM OF THE SEARCH

class Planted:
    """Placement and the headroom check with their outcome planted in place of the tables: placement keeps the sizes
    or finds no window short by shortfall V, and the check gives margin at one corner."""

    def __init__(self, margin, shortfall=None):
        self.margin, self.shortfall, self.placed = margin, shortfall, 0

    def place(self, sizes):
        self.placed += 1
        if self.shortfall is not None:
            raise model.NoRoom("vcm: planted, no room", self.shortfall)
        return model.changed(sizes, bench={"vcm": 0.65})

    def __call__(self, sizes):
        corner = model.Corner("ff_125C_1.71V_low_card", "ff", 125.0, 1.71, "low", "card")
        return model.Headroom(corner, 0.05, 0.84, "tail", self.margin)


@pytest.mark.parametrize("margin, feasible", [(0.0501, True), (0.0499, False)])
def test_a_trial_short_of_saturation_margin_stops_before_any_run(tmp_path, margin, feasible):
    runner = refine.Runner(START, tmp_path / "study", LIMITS, size.conditions_by_name(("tt",)), 2,
                           ngspice=fake("refine_ngspice_figures.sh"), saturation=Planted(margin))
    outcome, verdict = runner.evaluate(0, refine.read_start(START))
    assert outcome.feasible is feasible and outcome.saturation == margin
    assert (runner.runs > 0) is feasible
    assert verdict.violations["saturation"] == pytest.approx((0.05 - margin) / 0.05)
    assert sizing.load(tmp_path / "study" / "trial-0000" / "sizes.toml")["bench"]["vcm"] == 0.65
    if not feasible:
        assert outcome.misses == [("saturation", "ff_125C_1.71V_low_card", "card", 0.05, margin, 0.05)]
        assert outcome.refused == "saturation"


@pytest.mark.parametrize("shortfall", [0.001, 0.020])
def test_a_trial_with_no_window_is_refused_with_its_shortfall_in_mv(tmp_path, shortfall):
    runner = refine.Runner(START, tmp_path / "study", LIMITS, size.conditions_by_name(("tt",)), 2,
                           ngspice=fake("refine_ngspice_figures.sh"), saturation=Planted(0.08, shortfall))
    outcome, verdict = runner.evaluate(0, refine.read_start(START))
    assert not outcome.feasible and runner.runs == 0 and outcome.refused == "window"
    assert verdict.violations == {"window": pytest.approx(shortfall * 1e3)}


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_saturation_margin_is_picked_in_either_order(order):
    corners = model.headroom_corners()[:7][::order]
    found = [model.Headroom(corner, 0.0, math.nan, "tail", 0.1 + 0.01 * index) for index, corner in enumerate(corners)]
    found[4].margin = 0.02
    assert model.least(found).corner == corners[4]


# STOPS AND RESTARTS

def test_the_passive_decks_run_at_the_first_check_only(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "measure_passives", lambda *arguments, **options: calls.append(arguments) or "passives")
    check = refine.Saturation(None, refine.read_start(START), tmp_path / "passives", lookups="the tables")
    assert calls == [] and check.model is None and not (tmp_path / "passives").exists()
    check.measure()
    check.measure()
    assert len(calls) == 1 and check.model.passives == "passives"


class Counted(refine.Saturation):
    """A planted check with a count of the passive measurements it was asked for."""

    measured = []

    def __init__(self, *arguments, **options):
        pass

    def measure(self):
        Counted.measured.append(1)

    def place(self, sizes):
        self.measure()
        return sizes

    def __call__(self, sizes):
        return Planted(0.08)(sizes)


def test_a_study_with_no_trial_left_measures_no_passives(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(refine, "Saturation", Counted)
    monkeypatch.setattr(Counted, "measured", [])
    options = {"start": START, "out": tmp_path / "refine", "corners": ("tt",), "ngspice": fake("refine_ngspice_figures.sh"),
               "progress": False, "table_folder": tmp_path / "gmid"}
    refine.refine(2, 7, 2, **options)
    placed = len(Counted.measured)
    assert placed >= 1
    refine.refine(2, 7, 2, **options)
    assert len(Counted.measured) == placed


def test_cpu_time_of_a_run_with_nothing_to_do_is_never_negative(tmp_path, monkeypatch, capsys):
    options = {"start": START, "out": tmp_path / "refine", "corners": ("tt",), "ngspice": fake("refine_ngspice_figures.sh"),
               "progress": False, "table_folder": None}
    refine.refine(1, 7, 2, **options)
    readings = iter([SimpleNamespace(ru_utime=1.0000001, ru_stime=0.5), SimpleNamespace(ru_utime=1.0, ru_stime=0.5)])
    monkeypatch.setattr(refine.resource, "getrusage", lambda who: next(readings))
    result = refine.refine(1, 7, 2, **options)
    assert result.seconds == 0.0 and f"{result.seconds:.0f}" == "0"


def test_the_study_records_every_option_that_judges_its_trials(tmp_path):
    refine.refine(1, 7, 2, start=START, out=tmp_path / "refine", corners=("tt",), ngspice=fake("refine_ngspice_figures.sh"),
                  progress=False, table_folder=None)
    study = optuna.load_study(study_name=refine.study_name("tpe", 7), storage=refine.storage(tmp_path / "refine" / refine.study_name("tpe", 7)))
    options = study.user_attrs["options"]
    assert set(options) == {"start", "parameters", "integrators", "limits", "margins", "corners", "span", "sampler", "seed", "kit",
                            "headroom", "wiring_pf"}
    assert options["start"][1] == refine.digest(START) and options["corners"] == ["tt"] and options["headroom"] == "none"


@pytest.mark.parametrize("order", [1, -1])
def test_options_name_the_first_that_differs_in_either_order(order):
    base = {"start": ["a.toml", "1" * 64], "corners": ["tt"], "span": 1.3}
    changed = {"start": ["b.toml", "2" * 64], "corners": ["ff_hot"], "span": 1.3}
    keys = list(base)[::order]
    found, given = {key: base[key] for key in keys}, {key: changed[key] for key in keys}
    with pytest.raises(InputError) as error:
        refine.check_options(found, given, 2, "study.log")
    assert error.value.field == f"options.{keys[0] if order == 1 else 'corners'}"
    refine.check_options(found, {key: base[key] for key in keys}, 2, "study.log")
    refine.check_options(None, given, 0, "study.log")
    with pytest.raises(InputError, match="recorded no start and options"):
        refine.check_options(None, given, 1, "study.log")


def test_a_journal_that_creates_another_study_is_refused(tmp_path):
    path = tmp_path / "study.log"
    path.write_text('{"op_code": 0, "worker_id": "w", "study_name": "ota1-random-seed1-span1.3", "directions": [1]}\n')
    with pytest.raises(InputError, match="does not create the study ota1-tpe-seed1-span1.3 of this folder"):
        refine.check_journal(path, "ota1-tpe-seed1-span1.3")
    path.write_text("")
    refine.check_journal(path, "ota1-tpe-seed1-span1.3")


def test_candidate_paths_are_given_from_the_candidates_folder(tmp_path):
    result = refine.refine(1, 7, 2, start=START, out=tmp_path / "refine", corners=("tt",), ngspice=fake("refine_ngspice_figures.sh"),
                           progress=False, table_folder=None)
    data = tomllib.loads(result.candidates.read_text())
    assert not Path(data["start"]).is_absolute() and (result.candidates.parent / data["start"]).resolve() == START.resolve()
    entry = data["candidate"][0]
    assert entry["sizes"] == f"{refine.study_name('tpe', 7)}/trial-0000/sizes.toml"
    assert (result.candidates.parent / entry["sizes"]).is_file()


def test_twice_the_reference_area_keeps_every_branch_current_in_an_operating_point(tmp_path):
    # The second simulation of the ratio mapping: ref_p at twice its fingers carries the tail and ncas_src with it,
    # so every branch current of an ngspice operating point at tt stays where the start's is.
    start = refine.read_start(START)
    doubled = refine.sizes_of({**refine.start_params(start), "ref_p.fingers": 2 * start["device"]["ref_p"]["fingers"]}, start)
    assert doubled["device"]["tail"]["fingers"] == 2 * start["device"]["tail"]["fingers"]
    condition = size.conditions_by_name(("tt",))[0]
    currents = {}
    for name, sizes in (("start", start), ("doubled", doubled)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "sizes.toml").write_text(size.render(sizes, size.INTEGRATORS, None, START, head="# a ratio test"))
        netlist.write(folder / "sizes.toml", folder / "ota1.spice")
        point = bias.operating_points(folder / "ota1.spice", folder / "runs", (condition,), ("kit",), workers=2)[0]
        currents[name] = {device.instance: abs(point.device(device.instance, "id")) for device in point.saturated()}
    assert set(currents["start"]) == set(currents["doubled"]) and len(currents["start"]) > 15
    for instance, value in currents["start"].items():
        assert currents["doubled"][instance] == pytest.approx(value, rel=0.02), instance
