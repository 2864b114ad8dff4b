import os
import shutil
import subprocess
from pathlib import Path

import pytest

from spuds import bias, cardview
from spuds.errors import InputError

CASES = Path(__file__).resolve().parent / "cases"
RUNS = CASES / "card_runs"
RUN = "ss_hot_lv_dcm_-0.05"


def fake(name):
    return ("sh", str(CASES / name))


# DECKS

def test_card_comes_right_after_the_title():
    text = (RUNS / "spec" / "ac" / RUN / "run.sp").read_text()
    lines = cardview.card_deck(text).splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1] == f'.include "{bias.CARD_MODEL}"'
    assert lines[2:] == text.splitlines()[1:]


@pytest.mark.parametrize("text, problem", [
    (".include /pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice\n.end\n", "title line"),
    ("* run\n.include cells.spice\n.end\n", "none of the kit's models"),
    (f"* run\n.include {bias.CARD_MODEL}\n.include /pdk/sky130A/libs.tech/combined/x.spice\n.end\n", "already in the deck"),
    ("", "title line"),
])
def test_deck_that_cannot_take_the_card_is_refused(text, problem):
    with pytest.raises(InputError, match=problem):
        cardview.card_deck(text)


# SAVED RUNS

def test_saved_runs_are_found():
    assert cardview.runs(RUNS) == [("ac", RUN, RUNS / "spec" / "ac" / RUN)]


def test_folder_without_spec_is_refused(tmp_path):
    with pytest.raises(InputError, match="not the output of signoff sim"):
        cardview.runs(tmp_path)


def test_spec_without_runs_is_refused(tmp_path):
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    with pytest.raises(InputError, match="no saved run"):
        cardview.runs(tmp_path)


@pytest.mark.parametrize("name", ["cells.spice", "run.log"])
def test_run_missing_a_file_is_refused(tmp_path, name):
    shutil.copytree(RUNS, tmp_path / "runs")
    (tmp_path / "runs" / "spec" / "ac" / RUN / name).unlink()
    with pytest.raises(InputError, match=name):
        cardview.runs(tmp_path / "runs")


def test_kit_run_that_already_had_the_card_is_refused(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    log = tmp_path / "runs" / "spec" / "ac" / RUN / "run.log"
    log.write_text(log.read_text() + f"Warning: {cardview.IGNORED}\n")
    with pytest.raises(InputError, match="already ran in the card view"):
        cardview.compare(tmp_path / "runs", tmp_path / "card", ngspice=fake("card_ngspice_ok.sh"))


# RERUNS

def test_rerun_pairs_kit_and_card_figures(tmp_path):
    rows = cardview.compare(RUNS, tmp_path / "card", ngspice=fake("card_ngspice_ok.sh"))
    assert rows == [("ac", RUN, "dc_gain_db", 59.6124, 62.51), ("ac", RUN, "ugf_mhz", 4.50862, 4.74)]
    assert (tmp_path / "card" / "ac" / RUN / "run.sp").read_text().splitlines()[1] == f'.include "{bias.CARD_MODEL}"'
    cardview.write(rows, tmp_path / "card" / "values.csv")
    assert (tmp_path / "card" / "values.csv").read_text().splitlines()[1] == f"ac,{RUN},dc_gain_db,59.6124,62.51"


@pytest.mark.parametrize("script, words", [
    ("card_ngspice_kit_first.sh", "card did not act"),
    ("card_ngspice_error.sh", "a measure failed"),
    ("card_ngspice_exit.sh", "exit status 1"),
    ("card_ngspice_garbled.sh", "not a number"),
    ("card_ngspice_short.sh", "printed no ugf_mhz"),
])
def test_failed_rerun_is_an_error(tmp_path, script, words):
    with pytest.raises(cardview.RunError, match=words):
        cardview.compare(RUNS, tmp_path / "card", ngspice=fake(script))


def test_missing_ngspice_is_an_error(tmp_path):
    with pytest.raises(cardview.RunError, match="not installed"):
        cardview.compare(RUNS, tmp_path / "card", ngspice=("nokit-ngspice",))


def test_missing_card_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="does not exist"):
        cardview.rerun(RUNS / "spec" / "ac" / RUN, tmp_path / "card", fake("card_ngspice_ok.sh"), tmp_path / "card.spice")


# AGAINST THE CARD

def test_card_rerun_of_a_resistor_follows_the_card(tmp_path):
    # A saved run of one res_xhigh_po_0p35, 10 um, at tt and 125 C: the kit view keeps its 27 C value,
    # and the card view must move by the card's R(T)/R(25 C), computed below from its tc1 and tc2.
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 2000 * (10 - 0.0592) / width
    heads = 2 * 188.2 / (width + 1.41)
    delta = 125 - 25
    factor = 1 + (-1.47e-3 - 5e-7 * 2000) * delta + 2.7e-6 * delta ** 2

    run = tmp_path / "runs" / "spec" / "probe" / "tt_hot"
    run.mkdir(parents=True)
    lines = ["* resistor probe", *bias.model_lines("tt"), ".temp 125",
             "iprobe 0 probe 1u", "xprobe probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10",
             ".control", "op", "let r = v(probe)/1e-6", "echo r_probe = $&r", "quit", ".endc", ".end"]
    (run / "run.sp").write_text("\n".join(lines) + "\n")
    (run / "cells.spice").write_text("* no cells\n")
    (run / ".spiceinit").write_text(cardview.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(run)})
    (run / "run.log").write_text(done.stdout + done.stderr)

    [(bench, name, figure, kit, card)] = cardview.compare(tmp_path / "runs", tmp_path / "card")
    assert (bench, name, figure) == ("probe", "tt_hot", "r_probe")
    assert kit == pytest.approx(body + heads, rel=0.01)
    # The heads keep their own coefficient in both views, about 0.3 % of the probe.
    assert card == pytest.approx(body * factor + heads, rel=0.01)
    assert card / kit == pytest.approx(factor, abs=0.01)
