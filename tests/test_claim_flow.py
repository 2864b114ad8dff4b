import math
import re
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from spuds import claim, refine
from spuds import sizes as sizing

CASES = Path(__file__).resolve().parent / "cases"
START = CASES / "refine_start.toml"
SAMPLES = 3
WORKERS = 2
LIMITS = claim.read_limits()
SMALL_PAIR = refine.halved_text(START.read_text())  # the stand-in signoff reads its ugf under 4 MHz at ss_cold
FIRST_STAGE = f"{claim.SAMPLED[0]} kit, {SAMPLES} samples"
CARD_STAGE = f"{claim.SAMPLED[0]} card, {SAMPLES} samples"


def stand_in(name):
    return ("sh", str(CASES / name))


SIGNOFF = stand_in("claim_signoff_holds.sh")
NGSPICE = stand_in("claim_ngspice_card.sh")
MAKE = stand_in("claim_make_ok.sh")


@pytest.fixture
def calls(tmp_path, monkeypatch):
    """The stand-ins' calls so far of one program, as (folder, arguments)."""
    path = tmp_path / "calls.txt"
    monkeypatch.setenv("CLAIM_FLOW_CALLS", str(path))

    def read(program):
        lines = path.read_text().splitlines() if path.exists() else []
        return [tuple(line.split(" ", 2)[1:]) for line in lines if line.split(" ", 1)[0] == program]
    return read


# ONE CANDIDATE

def assess(folder, text=None, trial=3, signoff=SIGNOFF, ngspice=NGSPICE, make=MAKE, log=None):
    # The saturation stage solves the candidate's core from the full gm/ID tables, which CI does not have.
    settings = claim.Settings(samples=SAMPLES, workers=WORKERS, signoff=signoff, ngspice=ngspice, make=make, limits=LIMITS,
                              saturation=False)
    candidate = claim.Candidate(trial, 4.9, START.read_text() if text is None else text, {})
    return claim.assess(candidate, folder, settings, log=log if log is not None else (lambda line: None))


def stage_names(lines):
    return [line.split(": ", 1)[1] for line in lines]


def test_a_candidate_that_holds_everywhere_reaches_every_stage(tmp_path, calls):
    lines = []
    found = assess(tmp_path / "trial", log=lines.append)
    assert (found.holds, found.stage, found.reason) == (True, "claimable", "")
    rest = ", ".join(corner for corner in claim.SAMPLED if corner not in claim.CARD)
    assert stage_names(lines) == ["build", FIRST_STAGE, CARD_STAGE, f"{rest} kit, {SAMPLES} samples",
                                  "every crossing, nominal, kit and card", "start-up at 1.71 V, 1.8 V",
                                  f"halved pair at ss_cold, {SAMPLES} samples"]

    # SAMPLED STATISTICS
    def where(view):
        return sorted((item.corner, item.dcm, item.row) for item in found.statistics if item.view == view)
    assert where("kit") == sorted((corner, dcm, row) for corner in claim.SAMPLED for dcm in claim.DCM for row in claim.ROWS)
    assert where("card") == sorted((corner, dcm, row) for corner in claim.CARD for dcm in claim.DCM for row in claim.ROWS)
    assert all(item.count == SAMPLES and item.holds and math.isfinite(item.nominal) for item in found.statistics)
    assert all(item.sigma > 0 for item in found.statistics)
    assert found.current == max(item.point for item in found.statistics if item.row == "supply_current")

    # The card view reran the kit's decks: its ugf is the stand-in's 3 % below the kit's.
    def ugf(view):
        return [item.mean for item in found.statistics if (item.row, item.corner, item.view) == ("ugf", "ss_cold", view)]
    assert ugf("card") == pytest.approx([0.97 * value for value in ugf("kit")])

    # NOMINAL CROSSINGS
    assert found.misses == []
    assert sorted((run.corner, run.view, run.dcm, run.bench) for run in found.extracted) == sorted(
        (corner, view, dcm, bench) for corner in claim.EXTRACTED for view in ("kit", "card")
        for dcm in (claim.DCM[0], 0.0, claim.DCM[-1]) for bench in ("ac", "settle"))

    # START-UP
    assert sorted(found.startup) == sorted((corner, vdd) for corner in claim.STARTUP_CORNERS for vdd in claim.STARTUP_VDD)
    assert min(found.startup.values()) >= LIMITS["startup_current"]

    # HALVED PAIR
    assert [(item.row, item.corner, item.dcm, item.count) for item in found.halved] == [
        ("ugf", claim.HALVED, dcm, SAMPLES) for dcm in claim.DCM]
    assert sorted(found.halved_nominal) == sorted(claim.DCM)
    assert found.halved_reading < min(ugf("kit"))
    halved = [folder for folder, arguments in calls("signoff") if f"--out {tmp_path / 'trial' / 'halved'} " in arguments]
    assert halved == [str(tmp_path / "trial" / "halved-project")]
    assert sizing.load(tmp_path / "trial" / "halved-project" / "design" / "ota1" / "sizes.toml")["device"]["pair"]["fingers"] == 8
    assert len(calls("signoff")) == 5 and len(calls("make")) == 2


def test_an_error_in_one_sample_fails_the_candidate_at_its_stage(tmp_path):
    found = assess(tmp_path / "trial", signoff=stand_in("claim_signoff_error_sample.sh"))
    assert not found.holds and found.stage == FIRST_STAGE
    assert found.reason.startswith("failed run: ")
    assert "ss_cold_dcm_-0.05_sample_2" in found.reason and "Error: no such vector vout" in found.reason
    assert not (tmp_path / "trial" / "sampled-cold-card").exists()
    assert not (tmp_path / "trial" / "sampled-hot").exists()


def test_a_card_view_that_misses_the_ugf_point_stops_at_the_card_stage(tmp_path):
    found = assess(tmp_path / "trial", ngspice=stand_in("claim_ngspice_card_low_ugf.sh"))
    assert not found.holds and found.stage == CARD_STAGE
    assert all(item.holds for item in found.statistics if item.view == "kit")
    missed = claim.limiting([item for item in found.statistics if not item.holds])
    assert (missed.row, missed.corner, missed.view) == ("ugf", "ss_cold", "card")
    assert missed.nominal >= LIMITS["ugf"] > missed.point  # the nominal run holds; only the spread misses
    assert found.reason.startswith("ugf at ss_cold card dcm -50 mV: 3-sigma point ")
    assert found.reason.endswith(f"margin {missed.margin:+.3g}") and missed.margin < 0
    assert not (tmp_path / "trial" / "sampled-hot").exists()


def test_a_failing_make_fails_the_candidate(tmp_path, calls):
    found = assess(tmp_path / "trial", make=stand_in("claim_make_fails.sh"))
    assert not found.holds and found.stage == "build"
    assert found.reason.startswith("failed run: ") and "make netlist layout failed with exit status 2" in found.reason
    assert "deliberate test fault" in (tmp_path / "trial" / "project" / "build" / "make.out").read_text()
    assert calls("signoff") == []


@pytest.mark.parametrize("script, words", [
    ("claim_signoff_no_closing.sh", "signoff sim stopped with exit status 0 before its closing line"),
    ("claim_signoff_exit_2.sh", "signoff sim stopped with exit status 2")])
def test_a_signoff_run_that_does_not_finish_fails_the_candidate(tmp_path, script, words):
    found = assess(tmp_path / "trial", signoff=stand_in(script))
    assert not found.holds and found.stage == FIRST_STAGE
    assert found.reason.startswith("failed run: ") and words in found.reason
    assert (tmp_path / "trial" / "sampled-cold.out").is_file()


# READING BACK

def test_a_second_assessment_reads_back_the_finished_runs(tmp_path, calls):
    first = assess(tmp_path / "trial")
    assert first.holds
    signoff, ngspice = len(calls("signoff")), len(calls("ngspice"))
    assert signoff == 5 and ngspice == 16 + 36  # the sampled ss_cold runs and the crossings, in the card view

    second = assess(tmp_path / "trial")
    assert (len(calls("signoff")), len(calls("ngspice"))) == (signoff, ngspice)
    assert second.holds and second.statistics == first.statistics and second.startup == first.startup
    assert second.halved == first.halved


def test_a_signoff_run_that_failed_is_run_again_and_fails_again(tmp_path):
    script = stand_in("claim_signoff_exit_2.sh")
    first = assess(tmp_path / "trial", signoff=script)
    second = assess(tmp_path / "trial", signoff=script)
    assert (second.stage, second.reason) == (first.stage, first.reason)


def test_a_candidate_with_other_sizes_in_the_same_folder_is_run_afresh(tmp_path):
    assert assess(tmp_path / "trial").holds
    found = assess(tmp_path / "trial", text=SMALL_PAIR)
    assert not found.holds and found.stage == FIRST_STAGE and found.reason.startswith("ugf at ss_cold kit")


def test_card_reruns_follow_kit_runs_that_were_made_again(tmp_path):
    project, kit, card = tmp_path / "project", tmp_path / "sampled-cold", tmp_path / "sampled-cold-card"
    (project / "design" / "ota1").mkdir(parents=True)

    def sampled(text):
        (project / "design" / "ota1" / "sizes.toml").write_text(text)
        Path(f"{kit}.out").unlink(missing_ok=True)
        claim.signoff_sim(project, claim.CONFIG, ("ac",), kit, WORKERS, claim.CARD, SAMPLES, [("dcm", (claim.DCM[0],))],
                          SIGNOFF)
        return ({run.sample: run.figures["ugf_mhz"] for run in runs}
                for runs in (claim.sim_runs(kit), claim.card_runs(kit, card, WORKERS, NGSPICE)))

    sampled(START.read_text())
    kit_ugf, card_ugf = sampled(SMALL_PAIR)
    assert card_ugf == pytest.approx({sample: 0.97 * value for sample, value in kit_ugf.items()})


# THE CLAIM

def candidates(folder, small=(), offset=0):
    """claim_candidates.toml with its sizes files in folder, the trials in small with the small pair, every trial
    number moved by offset."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(START, folder / "sizes.toml")
    (folder / "small_pair.toml").write_text(SMALL_PAIR)
    head, *blocks = (CASES / "claim_candidates.toml").read_text().split("[[candidate]]")
    for index, block in enumerate(blocks):
        trial = int(re.search(r"^trial = (\d+)$", block, re.MULTILINE).group(1)) + offset
        sizes = folder / ("small_pair.toml" if trial in small else "sizes.toml")
        block = block.replace("@SIZES@", str(sizes))
        blocks[index] = re.sub(r"^trial = \d+$", f"trial = {trial}", block, flags=re.MULTILINE)
    path = folder / "candidates.toml"
    path.write_text("[[candidate]]".join([head, *blocks]).replace("@FOLDER@", str(folder / "refine"))
                    .replace("@START@", str(folder / "sizes.toml")))
    return path


class Search:
    """A stand-in search stage: each call is kept with the margins it read, and hands back the template's
    candidates as trials 23 and 27, those in small with the small pair."""

    def __init__(self, small):
        self.small, self.calls = small, []

    def __call__(self, trials, seed, workers, out, margins, table_folder, start, integrators):
        self.calls.append({"trials": trials, "seed": seed, "workers": workers, "out": out, "margins": margins,
                           "read": refine.read_margins(margins), "tables": table_folder, "start": start,
                           "integrators": integrators})
        return SimpleNamespace(candidates=candidates(Path(out), self.small, offset=20))


def unused_search(*arguments, **options):
    raise AssertionError("a one-round claim ran the search stage")


def run_claim(folder, candidates_path, rounds=1, search=unused_search):
    # No saturation stage: it needs the full gm/ID tables, which CI does not have.
    return claim.claim(candidates_path, out=folder / "claim", claimed=folder / "claimed.toml", samples=SAMPLES,
                       workers=WORKERS, confirm=3, rounds=rounds, trials=4, seed=1, signoff=SIGNOFF, ngspice=NGSPICE,
                       log=lambda line: None, saturation_check=False, search=search, make=MAKE)


@pytest.fixture
def few_samples(monkeypatch):
    monkeypatch.setattr(claim, "LEAST_SAMPLES", SAMPLES)


def record_rows(path):
    """The rows of a record table as (round, trial, the rest of the line)."""
    return [(int(found.group(1)), int(found.group(2)), found.group(3)) for found in
            (re.match(r"^(\d+)\s+(\d+)\s+(.*)$", line) for line in path.read_text().splitlines()) if found]


def test_the_claim_takes_the_candidate_that_holds_after_one_that_misses(tmp_path, few_samples):
    result = run_claim(tmp_path, candidates(tmp_path / "refine", small=(3,)))
    first, second = result.rounds[0][1]
    assert (first.trial, second.trial) == (3, 7)
    assert not first.holds and first.stage == FIRST_STAGE and first.reason.startswith("ugf at ss_cold kit dcm")
    assert second.holds and result.chosen is second

    # CLAIMED FILE
    text = (tmp_path / "claimed.toml").read_text()
    assert result.claimed == tmp_path / "claimed.toml"
    assert text.splitlines()[0].startswith("# Written by spuds claim ota1 from")
    data = tomllib.loads(text)
    assert (data["trial"], data["round"], data["samples"], data["sigmas"]) == (7, 1, SAMPLES, claim.SIGMAS)
    assert data["current_ua"] == pytest.approx(second.current, rel=1e-5)
    sizes_path = tmp_path / "claimed_sizes.toml"
    sizes_path.write_text(claim.sizes_text(text, "# Written by spuds claim ota1 from claimed.toml. Do not edit."))
    assert sizing.load(sizes_path) == sizing.load(START)
    assert data["sizes"] == tomllib.loads(START.read_text())
    assert len(data["statistic"]) == len(second.statistics)
    assert len(data["halved"]["sampled"]) == len(claim.DCM)
    assert len(data["startup"]) == len(claim.STARTUP_CORNERS) * len(claim.STARTUP_VDD)
    assert len(data["extracted"]) == len(second.extracted)

    # BARE SCHEMATIC
    assert len(data["schematic"]) == 6 * 3 * 2  # every predicted corner, dcm and bench
    assert all(entry["figures"] for entry in data["schematic"])

    # CONFIRMATION
    # ss_hot_lv lies nearer its ugf limit than ss_cold in the stand-in's figures.
    confirmed = data["confirmation"]
    assert confirmed["corner"] == result.confirmation.corner == claim.worst_point(second) == "ss_hot_lv"
    assert (confirmed["samples"], confirmed["misses"], confirmed["dcm"]) == (3, 0, claim.CONFIRM_DCM)
    assert sorted(confirmed["worst"]) == sorted(claim.ROWS.values())

    # RECORD
    rows = record_rows(result.record)
    assert [(round_, trial) for round_, trial, _ in rows] == [(1, 3), (1, 7)]
    assert FIRST_STAGE in rows[0][2] and "claimed" in rows[1][2]
    assert (tmp_path / "claim" / "round-1" / "record.rst").is_file()


def test_a_round_where_none_holds_feeds_its_margins_to_the_search(tmp_path, few_samples):
    search = Search(small=(23, 27))
    result = run_claim(tmp_path, candidates(tmp_path / "refine", small=(3, 7)), rounds=2, search=search)
    assert result.chosen is None and result.claimed is None
    assert not (tmp_path / "claimed.toml").exists()

    # MARGINS
    margins_path = tmp_path / "claim" / "round-1" / "margins.toml"
    assert len(search.calls) == 1
    called = search.calls[0]
    assert called["margins"] == margins_path and called["out"] == tmp_path / "claim" / "round-2" / "search"
    # A later round starts from the sizes that the candidates' own search started from.
    assert called["start"] == tmp_path / "refine" / "sizes.toml"
    assert called["integrators"] == claim.size.INTEGRATORS
    round_, found = refine.read_margins(margins_path)
    assert round_ == 2 and found == pytest.approx(claim.margins(result.rounds[0][1]), rel=1e-5)
    assert called["read"] == (round_, found)
    assert found["ugf"] > 1

    # ROUNDS
    assert [(round_, [item.trial for item in items]) for round_, items in result.rounds] == [(1, [3, 7]), (2, [23, 27])]
    assert not any(item.holds for _, items in result.rounds for item in items)
    assert (tmp_path / "claim" / "round-2" / "trial-0023" / "sampled-cold").is_dir()
    assert [(round_, trial) for round_, trial, _ in record_rows(result.record)] == [(1, 3), (1, 7), (2, 23), (2, 27)]


def test_a_claim_made_in_a_later_round_names_the_candidates_file_of_its_trial(tmp_path, few_samples):
    result = run_claim(tmp_path, candidates(tmp_path / "refine", small=(3, 7)), rounds=2, search=Search(small=()))
    assert (result.chosen.trial, result.rounds[-1][0]) == (23, 2)
    source = tmp_path / "claim" / "round-2" / "search" / "candidates.toml"
    head = (tmp_path / "claimed.toml").read_text().splitlines()[0]
    assert head.startswith(f"# Written by spuds claim ota1 from {source} (")


def test_a_search_that_finds_nothing_ends_the_claim_with_its_round_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(claim, "LEAST_SAMPLES", SAMPLES)
    empty = tmp_path / "empty.toml"
    empty.write_text("# Written by spuds refine ota1 --sampler tpe --seed 1 --span 1.3, 2 trials. Do not edit.\n"
                     "start = \"x\"\ntrials = 2\nfeasible = 0\nruns = 12\n")
    path = tmp_path / "candidates.toml"
    shutil.copy(START, tmp_path / "sizes.toml")
    path.write_text((CASES / "claim_candidates.toml").read_text().replace("@SIZES@", str(tmp_path / "sizes.toml"))
                    .replace("@FOLDER@", str(tmp_path / "refine")).replace("@START@", str(tmp_path / "sizes.toml")))
    result = claim.claim(path, tmp_path / "out", tmp_path / "claimed.toml", samples=SAMPLES, workers=WORKERS, confirm=SAMPLES,
                         rounds=3, signoff=stand_in("claim_signoff_holds.sh"), ngspice=stand_in("claim_ngspice_card_low_ugf.sh"),
                         make=MAKE, saturation_check=False, search=lambda *args, **kwargs: SimpleNamespace(candidates=empty),
                         log=lambda line: None)
    assert result.chosen is None and [round_ for round_, _ in result.rounds] == [1, 2]
    assert "no trial of the search held" in result.record.read_text()
    assert not (tmp_path / "claimed.toml").exists()


def test_a_changed_bench_deck_changes_the_key_of_a_finished_run(tmp_path):
    first = claim.make_project(START.read_text(), tmp_path / "first", make=MAKE)
    second = claim.make_project(START.read_text(), tmp_path / "second", make=MAKE)
    assert claim.run_key(first, ["signoff"]) == claim.run_key(second, ["signoff"])
    deck = second / "benches" / "settle.sp"
    deck.write_text(deck.read_text() + "* changed\n")
    assert claim.run_key(first, ["signoff"]) != claim.run_key(second, ["signoff"])


def test_the_project_copy_takes_the_given_integrator_file(tmp_path):
    text = (claim.ROOT / "design" / "integrators.toml").read_text().replace("# Written by", "# Another coefficient set, written by")
    project = claim.make_project(START.read_text(), tmp_path / "project", make=MAKE, integrators_text=text)
    assert (project / "design" / "integrators.toml").read_text() == text
    plain = claim.make_project(START.read_text(), tmp_path / "plain", make=MAKE)
    assert (plain / "design" / "integrators.toml").read_bytes() == (claim.ROOT / "design" / "integrators.toml").read_bytes()
    assert claim.run_key(project, ["signoff"]) != claim.run_key(plain, ["signoff"])
