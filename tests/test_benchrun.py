import math
from pathlib import Path

import pytest

from spuds import benchrun, bias
from spuds.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZES = ROOT / "design" / "ota1" / "sizes.toml"
INTEGRATORS = ROOT / "design" / "integrators.toml"
CONDITIONS = {condition.name: condition for condition in bias.read_conditions()}
TT, SS_COLD = CONDITIONS["tt"], CONDITIONS["ss_cold"]


def fake(name):
    return ("sh", str(CASES / name))


def run(folder, conditions=(TT,), dcms=(-0.05,), ngspice=fake("benchrun_ngspice_figures.sh"), **options):
    options = {"integrators_path": INTEGRATORS, **options}
    return benchrun.run(options.pop("sizes_path", SIZES), conditions, dcms, folder, ngspice=ngspice, **options)


# RECORDS

def test_printed_figures_make_the_records(tmp_path):
    records = run(tmp_path / "runs", dcms=(-0.1, 0.1))
    assert [(record.condition, record.dcm, record.bench) for record in records] == [
        ("tt", -0.1, "ac"), ("tt", -0.1, "settle"), ("tt", 0.1, "ac"), ("tt", 0.1, "settle")]
    assert all(record.error is None for record in records)
    assert records[0].figures == pytest.approx({"dc_gain_db": 50, "ugf_mhz": 5.27, "phase_margin_deg": 70})
    assert records[3].figures == pytest.approx({"settling_error_pct": 0.11, "supply_current_ua": 10.27})


def test_failed_runs_keep_their_reason_and_the_others_complete(tmp_path):
    records = run(tmp_path / "runs", dcms=(-0.1, -0.05, 0, 0.05, 0.1), ngspice=fake("benchrun_ngspice_some_fail.sh"))
    assert len(records) == 10
    errors = {(record.dcm, record.bench): record.error for record in records}
    for bench in benchrun.FIGURES:
        assert "ngspice stopped" in errors[(-0.05, bench)] and "Error: a measure failed" in errors[(-0.05, bench)]
        assert "printed no" in errors[(0, bench)]
        assert "not finite" in errors[(0.05, bench)]
        assert f"{bench}.sp: " in errors[(0.05, bench)]
    for record in records:
        if record.error:
            assert record.figures == {}
        else:
            assert record.dcm in (-0.1, 0.1)
            assert list(record.figures) == list(benchrun.FIGURES[record.bench])
            assert all(math.isfinite(value) for value in record.figures.values())

    lines = benchrun.table(records)
    assert lines[1].split() == ["condition", "dcm", "(V)", *benchrun.FIGURES["ac"], *benchrun.FIGURES["settle"]]
    assert len(lines) == 3 + 5 + 1
    assert lines[0] == lines[2] == lines[-1]
    assert lines[3].split()[:3] == ["tt", "-0.1", "60"]
    for line in lines[4:7]:
        assert line.split()[2] == "failed:" and line.count("failed: ") == 2


def test_results_keep_their_order_whatever_order_runs_finish_in(tmp_path):
    records = run(tmp_path / "runs", (TT, SS_COLD), (-0.1, 0.1), fake("benchrun_ngspice_first_last.sh"), workers=3)
    assert [(record.condition, record.dcm, record.bench) for record in records] == [
        (condition, dcm, bench) for condition in ("tt", "ss_cold") for dcm in (-0.1, 0.1) for bench in ("ac", "settle")]
    for record in records:
        assert record.error is None
        temperature = CONDITIONS[record.condition].temperature
        if record.bench == "ac":
            assert record.figures["dc_gain_db"] == pytest.approx(60 + 100 * record.dcm)
            assert record.figures["ugf_mhz"] == pytest.approx(5 + temperature / 100)
        else:
            assert record.figures["settling_error_pct"] == pytest.approx(0.01 + record.dcm)

    def finished(name):
        return int((tmp_path / "runs" / name / "finished").read_text())
    assert finished("ac-tt-dcm-0.1") > finished("settle-ss_cold-dcm0.1")


# DECKS

def test_deck_includes_its_own_files_and_ends_with_the_dcm_card(tmp_path):
    folder = tmp_path / "runs"
    run(folder, dcms=(-0.05,), benches=("ac",))
    assert (folder / "ota1.spice").read_text().startswith(f"* Written by spuds size ota1 from {SIZES.as_posix()}")
    assert (folder / "ota1_values.spice").read_text().startswith("* Written by spuds size ota1 from")

    lines = (folder / "ac-tt-dcm-0.05" / "deck.sp").read_text().splitlines()
    assert lines[-2:] == [".param dcm = -0.05", ".end"]
    assert f'.include "{(folder / "ota1.spice").resolve()}"' in lines
    assert f'.include "{(folder / "ota1_values.spice").resolve()}"' in lines
    assert not any(str(bias.BENCH_VALUES) in line for line in lines)
    assert (folder / "ac-tt-dcm-0.05" / ".spiceinit").read_text().count("set num_threads=1") == 1


def test_wiring_estimate_sits_on_both_outputs_and_the_card_comes_first(tmp_path):
    folder = tmp_path / "runs"
    records = run(folder, dcms=(0.0,), benches=("ac",), wiring=130e-15, view="card")
    assert records[0].view == "card" and records[0].error and "card did not act" in records[0].error
    lines = (folder / "ac-tt-dcm0-card" / "deck.sp").read_text().splitlines()
    assert lines[-4:] == [".param dcm = 0", "cwiringp outp 0 1.3e-13", "cwiringn outn 0 1.3e-13", ".end"]
    # The card's res_xhigh_po must come ahead of the kit's, because ngspice keeps the first definition
    assert lines[1] == f'.include "{bias.CARD_MODEL}"'
    assert all(index > 1 for index, line in enumerate(lines) if line.startswith(".include") and "/combined/" in line)
    run(folder, dcms=(0.0,), benches=("ac",))
    kit = (folder / "ac-tt-dcm0" / "deck.sp").read_text()
    assert "cwiring" not in kit and bias.CARD_MODEL.name not in kit


# INPUTS

@pytest.mark.parametrize("change, words", [
    ({"benches": ("ac", "noise")}, "benches: must be among ac, settle, not 'noise'"),
    ({"dcms": ("0.05",)}, "dcm: must be a number in volts, not '0.05'"),
    ({"dcms": (math.nan,)}, "dcm: must be a number in volts, not nan"),
    ({"dcms": (0.2,)}, "dcm: must lie between -0.1 V and 0.1 V, not 0.2"),
    ({"dcms": (0.10001,)}, "dcm: must lie between -0.1 V and 0.1 V, not 0.10001"),
    ({"dcms": (-0.10001,)}, "dcm: must lie between -0.1 V and 0.1 V, not -0.10001"),
    ({"dcms": (0.0, -0.0)}, "dcm: names 0 V twice"),
    ({"conditions": ("tt",)}, "conditions: must hold spuds.bias.Condition objects, not 'tt'"),
    ({"conditions": (TT, TT)}, "conditions: names tt twice"),
    ({"sizes_path": CASES / "benchrun_sizes_absent.toml"}, "benchrun_sizes_absent.toml: (file): does not exist"),
    ({"integrators_path": CASES / "benchrun_integrators_garbled.toml"}, "benchrun_integrators_garbled.toml: (file): is not TOML"),
    ({"kit": "nokit"}, "kit nokit is not installed"),
    ({"ngspice": ("nongspice",)}, "ngspice: ('nongspice',) is not a program"),
    ({"workers": 0}, "workers: must be a whole number from 1, not 0"),
    ({"wiring": -1e-18}, "wiring: must be a capacitance from 0 F to 1e-12 F, not -1e-18"),
    ({"wiring": 1.001e-12}, "wiring: must be a capacitance from 0 F to 1e-12 F, not 1.001e-12"),
    ({"wiring": math.nan}, "wiring: must be a capacitance from 0 F to 1e-12 F, not nan"),
    ({"view": "schematic"}, "view: must be one of kit, card, not 'schematic'"),
])
def test_bad_input_is_refused_in_one_line_and_nothing_is_written(tmp_path, change, words):
    folder = tmp_path / "runs"
    with pytest.raises(InputError) as refusal:
        run(folder, **change)
    assert words in str(refusal.value)
    assert "\n" not in str(refusal.value)
    assert not folder.exists()


def test_run_folder_that_is_a_file_is_refused(tmp_path):
    folder = tmp_path / "runs"
    folder.write_text("")
    with pytest.raises(InputError, match="run folder: is a file, not a folder"):
        run(folder)


# SCHEMATIC

def test_schematic_ac_run_at_tt(tmp_path):
    # A real ngspice run of ac.sp at tt, about 2 s on one core.
    records = benchrun.run(SIZES, (TT,), (-0.05,), tmp_path / "runs", integrators_path=INTEGRATORS, benches=("ac",))
    print("\n".join(benchrun.table(records)))
    assert [(record.condition, record.dcm, record.bench) for record in records] == [("tt", -0.05, "ac")]
    record = records[0]
    assert record.error is None, record.error
    assert list(record.figures) == list(benchrun.FIGURES["ac"])
    assert all(math.isfinite(value) for value in record.figures.values())
    assert (tmp_path / "runs" / "ac-tt-dcm-0.05" / "ngspice.log").is_file()
