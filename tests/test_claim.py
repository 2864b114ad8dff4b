import dataclasses
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from spuds import benchrun, claim, refine, size
from spuds import sizes as sizing
from spuds.cli import main
from spuds.errors import InputError

CASES = Path(__file__).resolve().parent / "cases"
SAMPLES = tomllib.loads((CASES / "claim_samples.toml").read_text())
RUNS = CASES / "claim_runs"
START = CASES / "refine_start.toml"
LIMITS = size.read_limits()
SHIFT = 0.001  # of the limit, where claim_samples.toml puts each planted point


def stat(row, point, corner="ss_cold", view="kit", dcm=claim.CONFIRM_DCM, mean=None, nominal=math.nan):
    return claim.Statistic(row, corner, view, dcm, 30, point if mean is None else mean, 0.1, point, point, LIMITS[row],
                           nominal)


# STATISTICS

@pytest.mark.parametrize("row", list(claim.ROWS))
def test_a_row_holds_just_inside_its_point_and_misses_just_past(row):
    inside = claim.statistic(row, SAMPLES[f"{row}_inside"], LIMITS[row])
    past = claim.statistic(row, SAMPLES[f"{row}_past"], LIMITS[row])
    toward = 1 if size.ROWS[row] == "min" else -1
    assert inside.point == pytest.approx(LIMITS[row] * (1 + toward * SHIFT), rel=1e-6)
    assert past.point == pytest.approx(LIMITS[row] * (1 - toward * SHIFT), rel=1e-6)
    assert inside.holds and not past.holds


def test_settling_is_judged_by_the_spread_of_its_log():
    values = SAMPLES["settling_skewed"]
    mean = sum(values) / len(values)
    linear = mean + 3 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    found = claim.statistic("settling", values, LIMITS["settling"])
    assert linear < LIMITS["settling"] < found.point
    assert not found.holds


def test_supply_current_holds_at_its_greatest_sample_whatever_its_spread():
    values = SAMPLES["supply_current_spread"]
    found = claim.statistic("supply_current", values, LIMITS["supply_current"])
    assert found.mean + 3 * found.sigma > LIMITS["supply_current"] > max(values) == found.point
    assert found.holds


def test_one_supply_current_sample_past_the_limit_misses():
    found = claim.statistic("supply_current", SAMPLES["supply_current_one_high"], LIMITS["supply_current"])
    assert found.point == 10.001 and not found.holds


@pytest.mark.parametrize("row, values, words", [
    ("input_noise", [1.0, 2.0], "not a binding row"),
    ("ugf", [5.0], "1 samples give no standard deviation"),
    ("ugf", [5.0, math.nan], "sample value nan is not a finite number"),
    ("ugf", [5.0, "5.1"], "sample value '5.1' is not a finite number"),
    ("ugf", [5.0, True], "sample value True is not a finite number"),
    ("settling", [0.02, 0.0], "sample value 0 is not above 0"),
    ("supply_current", [7.0, -1.0], "sample value -1 is not above 0")])
def test_samples_that_cannot_be_judged_fail(row, values, words):
    with pytest.raises(claim.ClaimError, match=re.escape(words)):
        claim.statistic(row, values, 1.0)


# SECOND COMPUTATION

@pytest.mark.parametrize("name, row", [("ugf_inside", "ugf"), ("settling_past", "settling")])
def test_the_three_sigma_point_worked_out_by_hand(name, row):
    values = [math.log(value) for value in SAMPLES[name]] if row == "settling" else SAMPLES[name]
    count, total = len(values), 0.0
    for value in values:
        total += value
    mean = total / count
    squares = 0.0
    for value in values:
        squares += (value - mean) ** 2
    sigma = math.sqrt(squares / (count - 1))
    point = math.exp(mean + 3 * sigma) if row == "settling" else mean - 3 * sigma
    assert claim.statistic(row, SAMPLES[name], LIMITS[row]).point == pytest.approx(point, rel=1e-9)


# LIMITING ROW AND CHOICE

@pytest.mark.parametrize("found, expected", [
    ([stat("ugf", 4.2), stat("dc_gain", 61.0)], "dc_gain"),
    ([stat("ugf", 3.9), stat("dc_gain", 59.5)], "ugf"),
    ([stat("settling", 0.09), stat("supply_current", 9.9)], "supply_current")])
def test_the_limiting_row_is_found_in_either_order(found, expected):
    for order in (found, found[::-1]):
        assert claim.limiting(order).row == expected


def test_no_statistic_has_no_limiting_row():
    with pytest.raises(claim.ClaimError, match="no statistic"):
        claim.limiting([])


def assessment(trial, current, halved_mean, holds=True):
    halved = [stat("ugf", 2.0, dcm=-0.05, mean=halved_mean + 0.1), stat("ugf", 2.0, dcm=0.05, mean=halved_mean)]
    return claim.Assessment(trial, current, holds=holds, current=current, halved=halved)


@pytest.mark.parametrize("current, expected", [(5.099, 2), (5.101, 1), (6.0, 1)])
def test_choice_takes_the_lowest_halved_pair_only_within_two_percent_of_the_least_current(current, expected):
    found = [assessment(1, 5.0, 3.0), assessment(2, current, 2.5), assessment(3, 4.0, 1.0, holds=False)]
    assert found[1].halved_reading == 2.5
    for order in (found, found[::-1]):
        assert claim.choose(order).trial == expected


def test_choice_takes_the_least_current_in_either_order():
    found = [assessment(1, 5.3, 2.5), assessment(2, 5.0, 2.5)]
    for order in (found, found[::-1]):
        assert claim.choose(order).trial == 2


def test_no_holding_candidate_gives_no_choice():
    assert claim.choose([assessment(1, 5.0, 2.5, holds=False), assessment(2, 4.0, 2.0, holds=False)]) is None
    assert claim.choose([]) is None


# SAVED RUNS

def test_a_complete_set_of_runs_gives_every_statistic():
    runs = claim.sim_runs(RUNS / "complete")
    assert len(runs) == 8
    assert claim.Run("ac", "ss_cold", -0.05, 2, "kit", {"dc_gain_db": 72.3, "ugf_mhz": 5.7, "phase_margin_deg": 68.4}) in runs
    found = claim.sampled(runs, LIMITS, ("ss_cold",), (-0.05,), 3, "kit")
    assert [item.row for item in found] == ["dc_gain", "ugf", "phase_margin", "settling", "supply_current"]
    assert all(item.count == 3 and item.holds for item in found)
    assert {item.row: item.nominal for item in found} == {"dc_gain": 72.0, "ugf": 5.6, "phase_margin": 68.0,
                                                          "settling": 0.02, "supply_current": 7.2}
    assert found[-1].point == 7.4


@pytest.mark.parametrize("case, words", [
    ("ngspice_error", "the kit run stopped (Error: no such vector vout)"),
    ("aborted", "the kit run stopped (tran simulation(s) aborted)"),
    ("no_figure", "the kit run printed no figure"),
    ("nan_figure", "ugf_mhz = nan is not a finite figure"),
    ("garbled_name", "the run name 'ss_cold_dcm_minus_0.05_sample_1' is not CORNER_dcm_VALUE[_sample_N]"),
    ("missing_log", "run.log: is missing"),
    ("absent", "is not a folder, so this is not the output of signoff sim")])
def test_a_run_that_cannot_be_read_fails(case, words):
    with pytest.raises(claim.ClaimError, match=re.escape(words)):
        claim.sim_runs(RUNS / case)


@pytest.mark.parametrize("case, samples, dcms, words", [
    ("missing_sample", 3, (-0.05,), "ac at ss_cold kit dcm -50 mV: sample 2 of 3 is missing (1 missing)"),
    ("complete", 4, (-0.05,), "ac at ss_cold kit dcm -50 mV: sample 4 of 4 is missing"),
    ("complete", 3, (-0.05, 0.05), "ac at ss_cold kit dcm +50 mV: sample 1 of 3 is missing (3 missing)")])
def test_a_missing_sample_fails_and_is_named(case, samples, dcms, words):
    runs = claim.sim_runs(RUNS / case)
    with pytest.raises(claim.ClaimError, match=re.escape(words)):
        claim.sampled(runs, LIMITS, ("ss_cold",), dcms, samples, "kit")


def test_a_sample_that_printed_a_figure_short_fails():
    runs = [dataclasses.replace(run, figures={"dc_gain_db": 71.9, "ugf_mhz": 5.5}) if (run.bench, run.sample) == ("ac", 3)
            else run for run in claim.sim_runs(RUNS / "complete")]
    with pytest.raises(claim.ClaimError, match="sample 3: printed no phase_margin_deg"):
        claim.sampled(runs, LIMITS, ("ss_cold",), (-0.05,), 3, "kit")


def test_a_missing_nominal_run_fails():
    runs = [run for run in claim.sim_runs(RUNS / "complete") if run.sample]
    with pytest.raises(claim.ClaimError, match="nominal"):
        claim.sampled(runs, LIMITS, ("ss_cold",), (-0.05,), 3, "kit")


# CANDIDATES FILE

def candidates(tmp_path, edit=None):
    """The candidates template with one edit, its sizes files pointing into tmp_path; None writes no file."""
    shutil.copy(START, tmp_path / "sizes.toml")
    path = tmp_path / "candidates.toml"
    if edit is None:
        return path
    text = edit((CASES / "claim_candidates.toml").read_text())
    path.write_text(text.replace("@SIZES@", str(tmp_path / "sizes.toml")).replace("@FOLDER@", str(tmp_path / "refine"))
                    .replace("@START@", str(tmp_path / "sizes.toml")))
    return path


def unchanged(text):
    return text


def test_good_candidates_are_read_in_order_of_current(tmp_path):
    found = claim.read_candidates(candidates(tmp_path, unchanged))
    assert [(item.trial, item.current) for item in found] == [(3, 4.9), (7, 5.2)]
    assert found[0].text == START.read_text()
    assert found[0].halved == {"-0.05": 2.84, "0.05": 2.88}


BAD_CANDIDATES = {
    "missing": (None, "(file)"),
    "not TOML": (lambda text: text.replace("[[candidate]]", "[[candidate]", 1), "(file)"),
    "not from spuds refine": (lambda text: text.replace("spuds refine ota1", "spuds size ota1", 1), "(first line)"),
    "unknown key": (lambda text: text.replace("runs = 412", "runs = 412\nrounds = 2"), "rounds"),
    "unknown candidate key": (lambda text: text.replace("trial = 7", 'trial = 7\ncolour = "red"'), "candidate[0].colour"),
    "no candidate": (lambda text: text.split("\n[[candidate]]")[0] + "\n", "candidate"),
    "repeated trial": (lambda text: text.replace("trial = 3", "trial = 7"), "candidate.trial"),
    "negative trial": (lambda text: text.replace("trial = 7", "trial = -7"), "candidate[0].trial"),
    "current nan": (lambda text: text.replace("current_ua = 5.2", "current_ua = nan"), "candidate[0].current_ua"),
    "current 0": (lambda text: text.replace("current_ua = 5.2", "current_ua = 0"), "candidate[0].current_ua"),
    "current as text": (lambda text: text.replace("current_ua = 5.2", 'current_ua = "5.2"'), "candidate[0].current_ua"),
    "no sizes": (lambda text: text.replace('sizes = "@SIZES@"\n', "", 1), "candidate[0].sizes"),
}


def absent_sizes(text):
    return text.replace('sizes = "@SIZES@"', 'sizes = "@FOLDER@/absent.toml"', 1)


@pytest.mark.parametrize("name", BAD_CANDIDATES)
def test_bad_candidates_are_refused_by_file_and_field(tmp_path, name):
    edit, field = BAD_CANDIDATES[name]
    path = candidates(tmp_path, edit)
    with pytest.raises(InputError) as refusal:
        claim.read_candidates(path)
    assert (refusal.value.path, refusal.value.field) == (str(path), field)


def test_a_sizes_path_that_does_not_exist_is_refused(tmp_path):
    with pytest.raises(InputError, match=re.escape(f"{tmp_path / 'refine' / 'absent.toml'}: (file): does not exist")):
        claim.read_candidates(candidates(tmp_path, absent_sizes))


def test_a_sizes_path_that_does_not_exist_is_named_by_its_candidate(tmp_path):
    path = candidates(tmp_path, absent_sizes)
    with pytest.raises(InputError) as refusal:
        claim.read_candidates(path)
    assert (refusal.value.path, refusal.value.field) == (str(path), "candidate[0].sizes")


def test_a_candidate_that_is_not_a_table_is_refused(tmp_path):
    path = candidates(tmp_path, lambda text: text.split("\n[[candidate]]")[0] + "candidate = [1]\n")
    with pytest.raises(InputError) as refusal:
        claim.read_candidates(path)
    assert (refusal.value.path, refusal.value.field) == (str(path), "candidate[0]")


def claim_command(tmp_path, *arguments):
    """spuds claim into tmp_path, its exit status whether main returns or argparse stops it."""
    try:
        return main(["claim", "ota1", "--out", str(tmp_path / "out"), "--claimed", str(tmp_path / "claimed.toml"), *arguments])
    except SystemExit as stop:
        return stop.code


@pytest.mark.parametrize("name", ["missing", "not TOML", "not from spuds refine", "no candidate", "current nan"])
def test_the_command_refuses_bad_candidates_in_one_line_and_writes_nothing(tmp_path, capsys, name):
    path = candidates(tmp_path, BAD_CANDIDATES[name][0])
    before = sorted(tmp_path.rglob("*"))
    assert claim_command(tmp_path, "--candidates", str(path)) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and str(path) in error, error
    assert sorted(tmp_path.rglob("*")) == before


# REQUEST

@pytest.mark.parametrize("arguments, status, words", [
    (["--samples", "29"], 1, "--samples: must be a whole number from 30, not 29"),
    (["--rounds", "4"], 1, "--rounds: must be at most 3, not 4"),
    (["--rounds", "0"], 1, "--rounds: must be a whole number from 1, not 0"),
    (["--confirm", "0"], 1, "--confirm: must be a whole number from 1, not 0"),
    (["--trials", "0"], 1, "--trials: must be a whole number from 1, not 0"),
    (["--workers", "0"], 2, "--workers: must be between 1 and")])
def test_a_bad_request_is_refused_in_one_line_and_writes_nothing(tmp_path, capsys, arguments, status, words):
    path = candidates(tmp_path, unchanged)
    before = sorted(tmp_path.rglob("*"))
    assert claim_command(tmp_path, "--candidates", str(path), *arguments) == status
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and words in error, error
    assert sorted(tmp_path.rglob("*")) == before


def test_a_request_for_no_worker_is_refused_by_the_stage_itself():
    with pytest.raises(InputError, match="--workers: must be a whole number from 1, not 0"):
        claim.check_request(claim.LEAST_SAMPLES, 0, claim.CONFIRM, claim.ROUNDS, 40, 1)


# CONFIRMATION

FIGURES = {"dc_gain_db": 70.0, "ugf_mhz": 5.0, "phase_margin_deg": 68.0, "settling_error_pct": 0.02, "supply_current_ua": 7.0}


def sample_runs(number, corner="ss_cold", **changes):
    """The ac and settle runs of one confirmation sample; a figure changed to None is not printed."""
    figures = {**FIGURES, **changes}
    return [claim.Run(bench, corner, claim.CONFIRM_DCM, number, "kit",
                      {name: figures[name] for name in names if figures[name] is not None})
            for bench, names in benchrun.FIGURES.items()]


@pytest.mark.parametrize("figure, value, key, counted", [
    ("ugf_mhz", 4.399, "ugf", 1), ("ugf_mhz", 4.401, "ugf", 0),
    ("dc_gain_db", 65.999, "dc_gain", 1), ("dc_gain_db", 66.001, "dc_gain", 0),
    ("settling_error_pct", 0.0501, "settling", 1), ("settling_error_pct", 0.0499, "settling", 0)])
def test_samples_near_a_limit_are_counted_just_either_side(figure, value, key, counted):
    runs = [*sample_runs(1), *sample_runs(2, **{figure: value}), *sample_runs(3)]
    found = claim.confirmation(runs, LIMITS, "ss_cold", 3)
    assert found.near == {"ugf": 0, "dc_gain": 0, "settling": 0, key: counted}
    assert found.misses == []


@pytest.mark.parametrize("figure, past", [
    ("dc_gain_db", 59.999), ("ugf_mhz", 3.999), ("phase_margin_deg", 59.999), ("settling_error_pct", 0.1001),
    ("supply_current_ua", 10.001)])
def test_a_confirmation_sample_just_past_a_limit_is_a_miss(figure, past):
    runs = [*sample_runs(1), *sample_runs(2, **{figure: past}), *sample_runs(3)]
    assert claim.confirmation(runs, LIMITS, "ss_cold", 3).misses == [(2, refine.ROW[figure], past)]


def test_the_worst_confirmation_sample_of_each_row_in_either_order():
    first = sample_runs(1, dc_gain_db=64.0, ugf_mhz=5.3, phase_margin_deg=66.0, settling_error_pct=0.03, supply_current_ua=7.1)
    second = sample_runs(2, dc_gain_db=66.0, ugf_mhz=4.8, phase_margin_deg=65.0, settling_error_pct=0.02, supply_current_ua=7.4)
    for runs in (first + second, second + first):
        worst = claim.confirmation(runs, LIMITS, "ss_cold", 2).worst
        assert worst == {"dc_gain": 64.0, "ugf": 4.8, "phase_margin": 65.0, "settling": 0.03, "supply_current": 7.4}


@pytest.mark.parametrize("runs, words", [
    ([*sample_runs(1), *sample_runs(2, phase_margin_deg=None), *sample_runs(3)], "sample 2: printed no phase_margin_deg"),
    ([*sample_runs(1), *sample_runs(3)], "sample 2 of 3 is missing"),
    ([*sample_runs(1), *sample_runs(2, corner="ss_hot_lv"), *sample_runs(3)], "sample 2 of 3 is missing")])
def test_a_confirmation_short_of_a_sample_or_figure_fails(runs, words):
    with pytest.raises(claim.ClaimError, match=re.escape(words)):
        claim.confirmation(runs, LIMITS, "ss_cold", 3)


# MARGINS

SPREAD = [
    claim.Assessment(1, 5.0, statistics=[stat("dc_gain", 66.0, nominal=70.0), stat("phase_margin", 64.0, nominal=68.0),
                                         stat("ugf", 4.5, nominal=5.4), stat("settling", 0.05, nominal=0.02),
                                         stat("supply_current", 7.7, nominal=7.0)]),
    claim.Assessment(2, 5.1, statistics=[stat("dc_gain", 64.5, nominal=70.0), stat("phase_margin", 65.0, nominal=68.0),
                                         stat("ugf", 4.4, nominal=5.0), stat("settling", 0.06, nominal=0.02),
                                         stat("supply_current", 7.35, nominal=7.0), stat("ugf", 1.0)]),
]


def test_margins_take_the_worst_spread_over_the_candidates_in_either_order():
    expected = {"dc_gain": 5.5, "phase_margin": 4.0, "ugf": 1.2, "settling": 3.0, "supply_current": 1.1}
    for order in (SPREAD, SPREAD[::-1]):
        assert claim.margins(order) == pytest.approx(expected)


def test_written_margins_read_back_the_same(tmp_path):
    found = claim.margins(SPREAD)
    path = tmp_path / "margins.toml"
    path.write_text(claim.render_margins(found, 2, tmp_path / "candidates.toml"))
    round_, read = refine.read_margins(path)
    assert round_ == 2 and read == pytest.approx(found, rel=1e-6)


def test_margins_the_claim_writes_are_refused_at_the_claim_or_read_by_the_search(tmp_path):
    spread = [claim.Assessment(1, 5.0, statistics=[stat("ugf", -0.2, nominal=5.0)])]
    try:
        found = claim.margins(spread)
    except claim.ClaimError:
        return
    path = tmp_path / "margins.toml"
    path.write_text(claim.render_margins(found, 2, tmp_path / "candidates.toml"))
    refine.read_margins(path)


def test_good_margins_are_read():
    assert refine.read_margins(CASES / "claim_margins.toml") == (
        2, {"dc_gain": 4.5, "ugf": 1.25, "phase_margin": 3.0, "settling": 2.5, "supply_current": 1.08})


@pytest.mark.parametrize("old, new, field", [
    (None, None, "(file)"),
    ("[margin]", "[margin", "(file)"),
    ("round = 2", "round = 2\nsamples = 30", "samples"),
    ("round = 2", "round = 1", "round"),
    ("round = 2", 'round = "2"', "round"),
    ("dc_gain = 4.5  # dB below nominal\n", "", "margin.dc_gain"),
    ("supply_current = 1.08", "supply_current = 1.08\ninput_noise = 1.0", "margin.input_noise"),
    ("ugf = 1.25", "ugf = 0.999", "margin.ugf"),
    ("settling = 2.5", "settling = 0.5", "margin.settling"),
    ("dc_gain = 4.5", "dc_gain = -0.001", "margin.dc_gain"),
    ("phase_margin = 3", "phase_margin = nan", "margin.phase_margin"),
    ("supply_current = 1.08", "supply_current = inf", "margin.supply_current")])
def test_bad_margins_are_refused_by_file_and_field(tmp_path, old, new, field):
    path = tmp_path / "margins.toml"
    if old is not None:
        text = (CASES / "claim_margins.toml").read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError) as refusal:
        refine.read_margins(path)
    assert (refusal.value.path, refusal.value.field) == (str(path), field)


@pytest.mark.parametrize("old, new", [("ugf = 1.25", "ugf = 1"), ("dc_gain = 4.5", "dc_gain = 0")])
def test_a_margin_at_its_bound_is_read(tmp_path, old, new):
    path = tmp_path / "margins.toml"
    path.write_text((CASES / "claim_margins.toml").read_text().replace(old, new, 1))
    assert refine.read_margins(path)[1][new.split()[0]] == float(new.split()[-1])


@pytest.mark.parametrize("row, value, margin, moved", [
    ("dc_gain", 70.0, 4.5, 65.5),
    ("phase_margin", 68.0, 3.0, 65.0),
    ("ugf", 5.0, 1.25, 4.0),
    ("settling", 0.02, 2.5, 0.05),
    ("supply_current", 7.0, 1.08, 7.56)])
def test_a_margin_moves_each_row_toward_its_limit(row, value, margin, moved):
    assert refine.derated(row, value, {row: margin}) == pytest.approx(moved)
    assert refine.derated(row, value, None) == value and refine.derated(row, value, {}) == value


NEUTRAL = {"dc_gain": 0.0, "phase_margin": 0.0, "ugf": 1.0, "settling": 1.0, "supply_current": 1.0}
HOLDING = {"ac": {"dc_gain_db": 70.0, "ugf_mhz": 5.0, "phase_margin_deg": 70.0},
           "settle": {"settling_error_pct": 0.01, "supply_current_ua": 5.0}}


@pytest.mark.parametrize("row, figure, value, margin, holds", [
    ("ugf", "ugf_mhz", 7.9, 2.0, False), ("ugf", "ugf_mhz", 8.1, 2.0, True),
    ("dc_gain", "dc_gain_db", 70.0, 10.001, False), ("dc_gain", "dc_gain_db", 70.0, 9.999, True),
    ("phase_margin", "phase_margin_deg", 70.0, 10.001, False), ("phase_margin", "phase_margin_deg", 70.0, 9.999, True),
    ("settling", "settling_error_pct", 0.05, 2.001, False), ("settling", "settling_error_pct", 0.05, 1.999, True),
    ("supply_current", "supply_current_ua", 5.0, 2.001, False), ("supply_current", "supply_current_ua", 5.0, 1.999, True)])
def test_a_margin_turns_a_holding_run_into_a_miss(row, figure, value, margin, holds):
    records = [benchrun.Record("ss_cold", 0.0, bench, {name: value if name == figure else figures[name] for name in figures})
               for bench, figures in HOLDING.items()]
    assert not refine.judge(records, LIMITS).misses
    verdict = refine.judge(records, LIMITS, {**NEUTRAL, row: margin})
    assert verdict.misses == ([] if holds else [(row, "ss_cold", "kit", 0.0, value, LIMITS[row])])


# SIZES IN THE CLAIMED FILE

def test_sizes_go_into_the_claimed_file_and_come_back_the_same(tmp_path):
    text = START.read_text()
    claimed = "\n".join(['block = "ota1"', "trial = 3", "", "[[statistic]]", 'row = "ugf"', "", *claim.sizes_tables(text)])
    assert tomllib.loads(claimed)["sizes"] == tomllib.loads(text)
    head = "# Written by spuds claim ota1 from claimed.toml. Do not edit."
    path = tmp_path / "sizes.toml"
    path.write_text(claim.sizes_text(claimed, head))
    assert path.read_text().splitlines()[0] == head
    assert sizing.load(path) == sizing.load(START)


# WORST POINT

@pytest.mark.parametrize("cold, hot, expected", [(4.3, 4.6, "ss_cold"), (4.6, 4.3, "ss_hot_lv")])
def test_confirmation_runs_at_the_corner_nearer_a_limit_in_either_order(cold, hot, expected):
    # The card view and the other dcm lie nearer still, and are not where the confirmation runs.
    found = [stat("ugf", cold, corner="ss_cold"), stat("dc_gain", 70.0, corner="ss_cold"), stat("ugf", hot, corner="ss_hot_lv"),
             stat("ugf", 4.01, corner="ss_cold", view="card"), stat("ugf", 4.01, corner="ss_hot_lv", dcm=0.05)]
    for order in (found, found[::-1]):
        assert claim.worst_point(claim.Assessment(1, 5.0, statistics=order)) == expected


def test_a_worst_point_without_statistics_at_a_corner_fails():
    with pytest.raises(claim.ClaimError, match=re.escape("no statistic at ss_hot_lv dcm -50 mV")):
        claim.worst_point(claim.Assessment(1, 5.0, statistics=[stat("ugf", 4.5, corner="ss_cold")]))


def test_candidates_of_other_finger_widths_are_refused_before_the_tables(tmp_path):
    first = claim.Candidate(3, 4.9, START.read_text(), {})
    other = claim.Candidate(7, 5.2, START.read_text().replace("[finger]\nnfet_01v8 = 2\n", "[finger]\nnfet_01v8 = 1\n", 1), {})
    (tmp_path / "gmid").mkdir()
    for pair, named in (((first, other), "trial 7: finger"), ((other, first), "trial 3: finger")):
        with pytest.raises(InputError, match="differs from the") as error:
            claim.read_tables(tmp_path / "gmid", list(pair), "candidates.toml")
        assert error.value.field == named
    with pytest.raises(InputError, match="does not exist"):
        claim.read_tables(tmp_path / "none", [first], "candidates.toml")


def test_a_stop_in_the_search_names_the_claim_and_its_round(tmp_path, monkeypatch):
    from spuds.errors import Stopped
    monkeypatch.setattr(claim, "LEAST_SAMPLES", 3)
    shutil.copy(START, tmp_path / "sizes.toml")
    path = tmp_path / "candidates.toml"
    path.write_text((CASES / "claim_candidates.toml").read_text().replace("@SIZES@", str(tmp_path / "sizes.toml"))
                    .replace("@FOLDER@", str(tmp_path / "refine")).replace("@START@", str(tmp_path / "sizes.toml")))
    monkeypatch.setattr(claim, "assess", lambda candidate, folder, settings, log: claim.Assessment(candidate.trial, candidate.current,
                                                                                                   stage="build", reason="planted"))

    def stopped(*arguments, **options):
        raise Stopped("refine ota1: stopped by Ctrl-C in trial 4")

    with pytest.raises(Stopped) as error:
        claim.claim(path, tmp_path / "out", tmp_path / "claimed.toml", samples=3, rounds=2, saturation_check=False,
                    search=stopped, log=lambda line: None)
    assert str(error.value).startswith("claim ota1: stopped in the search of round 2 (refine ota1: stopped by Ctrl-C in trial 4)")
