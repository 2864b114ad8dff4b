import math
from pathlib import Path

import numpy as np
import pytest

from spuds import bias, rules, spec
from spuds.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "cells" / "ota1.spice"
INTEGRATORS = ROOT / "design" / "integrators.toml"
TT = rules.condition()

# SYNTHETIC STEP
BEFORE, SIZE, KICK = 0.2, 0.225, 2.7
SLEW, TAU = 6.6e6, 30e-9
START, RISE, STOP = 1e-6, 5e-9, 2e-6


def synthetic(direction=1, slew=SLEW, tau=TAU, spacing=0.1e-9):
    """Jump against the step, a ramp at slew and an exponential of tau, joined with equal slopes."""
    final = BEFORE + direction * SIZE
    kicked = START + RISE
    start = (1 + KICK) * SIZE
    bend = kicked + (start - slew * tau) / slew
    time = np.unique(np.concatenate([np.arange(0, STOP + spacing / 2, spacing), [START, kicked, bend, STOP]]))
    distance = np.where(time < bend, start - slew * (time - kicked), slew * tau * np.exp(-(time - bend) / tau))
    v1 = final - direction * distance
    v1 = np.where(time < kicked, BEFORE - direction * KICK * SIZE * (time - START) / RISE, v1)
    v1 = np.where(time < START, BEFORE, v1)
    return time, v1, rules.Step("up" if direction > 0 else "down", START, STOP, BEFORE, final)


# MEASUREMENTS

@pytest.mark.parametrize("direction", [1, -1])
def test_synthetic_step_is_measured_back(direction):
    time, v1, step = synthetic(direction)
    assert rules.jump(time, v1, step) == pytest.approx(KICK, rel=1e-9)
    assert rules.slew_rate(time, v1, step) == pytest.approx(SLEW, rel=1e-9)
    assert rules.time_constant(time, v1, step) == pytest.approx(TAU, rel=1e-9)
    expected = RISE + spec.settle_time(SLEW / SIZE, TAU, KICK, rules.SETTLING_ERROR)
    assert rules.settling_time(time, v1, step) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_jump_takes_the_deeper_of_two_dips_in_either_order(direction, first, second):
    time = np.linspace(0, 1e-6, 1001)
    final = BEFORE + direction * SIZE
    v1 = np.full_like(time, final)
    v1[(time > 0.1e-6) & (time < 0.2e-6)] = BEFORE - direction * first * SIZE
    v1[(time > 0.4e-6) & (time < 0.5e-6)] = BEFORE - direction * second * SIZE
    step = rules.Step("up", 0, 1e-6, BEFORE, final)
    assert rules.jump(time, v1, step) == pytest.approx(max(first, second))


@pytest.mark.parametrize("glitch", [0.1e-6, 0.5e-6])
def test_settling_time_is_the_last_crossing(glitch):
    time, v1, step = synthetic()
    clean = rules.settling_time(time, v1, step)
    v1 = np.where((time >= START + glitch) & (time < START + glitch + 1e-9), step.final - 0.01 * SIZE, v1)
    assert rules.settling_time(time, v1, step) == pytest.approx(max(clean, glitch + 1e-9), rel=1e-3)


def test_step_that_never_settles_is_an_error():
    time, v1, step = synthetic(slew=0.2e6, tau=3e-6)
    with pytest.raises(rules.MeasureError, match="never comes within 45%"):
        rules.slew_rate(time, v1, step)
    with pytest.raises(rules.MeasureError, match="never comes within 3.00%"):
        rules.time_constant(time, v1, step)
    with pytest.raises(rules.MeasureError, match="still outside"):
        rules.settling_time(time, v1, step)


def test_step_that_settles_only_roughly_is_an_error():
    time, v1, step = synthetic()
    v1 = np.where(time > START + 300e-9, step.final - 2e-3 * SIZE, v1)
    with pytest.raises(rules.MeasureError, match="never comes within 0.03%"):
        rules.time_constant(time, v1, step)
    with pytest.raises(rules.MeasureError, match="still outside"):
        rules.settling_time(time, v1, step)


def test_flat_waveform_shows_no_step():
    time = np.linspace(0, STOP, 101)
    step = rules.Step("up", START, STOP, BEFORE, BEFORE + SIZE)
    with pytest.raises(rules.MeasureError, match="no step is seen"):
        rules.settling_time(time, np.full_like(time, BEFORE + SIZE), step)


def test_sparse_waveform_has_too_few_points_to_fit():
    time, v1, step = synthetic(spacing=40e-9)
    with pytest.raises(rules.MeasureError, match="points in the slew window"):
        rules.slew_rate(time, v1, step)
    with pytest.raises(rules.MeasureError, match="points in the time-constant window"):
        rules.time_constant(time, v1, step)


def test_waveform_outside_the_phase_is_an_error():
    time, v1, step = synthetic()
    late = rules.Step("up", 3e-6, 4e-6, BEFORE, BEFORE + SIZE)
    with pytest.raises(rules.MeasureError, match="no phase 2"):
        rules.jump(time, v1, late)


# WAVEFORM FILE

def test_waveform_file_is_read():
    time, v1 = rules.read_waveform(CASES / "rules_v1_good.txt")
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert v1.tolist() == [0.225, 0.23, 0.235]


@pytest.mark.parametrize("case, problem", [
    ("rules_v1_garbled.txt", "line 2 is not a time and a value"),
    ("rules_v1_three_columns.txt", "line 2 is not a time and a value"),
    ("rules_v1_not_finite.txt", "line 2 holds a value that is not finite"),
    ("rules_v1_backwards.txt", "time runs backwards"),
    ("rules_v1_one_point.txt", "holds 1 points"),
    ("rules_v1_absent.txt", "wrote no waveform"),
])
def test_bad_waveform_file_is_an_error(case, problem):
    with pytest.raises(bias.RunError, match=problem):
        rules.read_waveform(CASES / case)


def test_stale_waveform_is_never_measured(tmp_path):
    (tmp_path / rules.WAVEFORM).write_text((CASES / "rules_v1_good.txt").read_text())
    text, names = rules.settle_deck(NETLIST, TT)
    with pytest.raises(bias.RunError, match="wrote no waveform"):
        rules.run_settle(text, names, tmp_path, ("sh", str(CASES / "rules_ngspice_no_waveform.sh")))


# TOLERANCE

@pytest.mark.parametrize("ratio, passes", [(1.151, False), (1.149, True), (0.849, False), (0.851, True),
                                           (math.nan, False)])
def test_tolerance_just_inside_and_just_past(ratio, passes):
    assert rules.within(ratio) is passes
    row = rules.Row("tau up", ratio, 1.0, ratio, rules.TOLERANCE, "ns", "")
    assert rules.failures([row]) == ([] if passes else ["tau up"])
    assert ("FAIL" in rules.report([row])[3]) is not passes


# Measured at tt on the committed schematic. The phase-1 figures (beta_sampling, load_sampling_pf and the
# phase-1 ugf) and a factor of 2 in either rule must all miss.
MEASURED_TAU = 28.03e-9
MEASURED_SLEW = 6.68e6
UGF_PHASE2, UGF_PHASE1 = 6.60e6, 9.61e6
TAIL = 3.82e-6


def test_phase_one_figures_and_a_factor_of_two_fall_outside():
    integrator = rules.read_integrator(INTEGRATORS)
    right = rules.predict(integrator, UGF_PHASE2, TAIL)
    assert MEASURED_TAU / right["tau"] == pytest.approx(0.912, abs=0.01)
    assert MEASURED_SLEW / right["slew"] == pytest.approx(1.017, abs=0.01)

    sampling = dict(integrator, beta_integration=integrator["beta_sampling"],
                    load_integration_pf=integrator["load_sampling_pf"])
    wrong = rules.predict(sampling, UGF_PHASE1, TAIL)
    ratios = {"phase-1 tau": (MEASURED_TAU / wrong["tau"], 1.650),
              "phase-1 slew": (MEASURED_SLEW / wrong["slew"], 0.697),
              "twice tau": (MEASURED_TAU / (2 * right["tau"]), 0.456),
              "half tau": (MEASURED_TAU / (right["tau"] / 2), 1.825),
              "twice slew": (MEASURED_SLEW / (2 * right["slew"]), 0.508),
              "half slew": (MEASURED_SLEW / (right["slew"] / 2), 2.034)}
    for name, (ratio, expected) in ratios.items():
        assert ratio == pytest.approx(expected, abs=0.01), name
        assert not rules.within(ratio), name


# INPUTS

def test_integrator_one_is_read():
    integrator = rules.read_integrator(INTEGRATORS)
    assert integrator["kick_ratio"] == pytest.approx(2.69815)
    assert integrator["settle_time_ns"] == 490


@pytest.mark.parametrize("case, problem", [
    ("rules_integrators_no_kick.toml", "kick_ratio: is missing"),
    ("rules_integrators_text_kick.toml", "kick_ratio: must be a number above 0, not '2.7'"),
    ("rules_integrators_twice.toml", "found 2 times"),
    ("rules_integrators_not_toml.toml", "is not TOML"),
    ("rules_integrators_absent.toml", "does not exist"),
])
def test_bad_integrator_file_is_refused(case, problem):
    with pytest.raises(InputError, match=problem):
        rules.read_integrator(CASES / case)


def test_settle_deck_writes_v1_and_prints_the_step_times():
    text, names = rules.settle_deck(NETLIST, TT)
    lines = text.splitlines()
    assert lines[0] == rules.SETTLE_BENCH.read_text().splitlines()[0]
    assert f'.include "{NETLIST}"' in lines
    assert f'.include "{bias.BENCH_VALUES}"' in lines
    control = lines[lines.index(f"wrdata {rules.WAVEFORM} v1"):lines.index(".endc")]
    assert control[1:] == [f"print {name}" for name in names if name != "settling_error_pct"]
    assert lines[-4:] == [".temp 27", ".param vdd = 1.8", ".param fclk = 1e+06", ".end"]


def test_ac_deck_keeps_the_bench_options():
    text, names = rules.ac_deck(NETLIST, TT)
    assert names == ["ugf_mhz"]
    assert ".options noopiter gminsteps=0 reltol=1e-4" in text.splitlines()
    assert [line for line in text.splitlines() if "gminsteps" in line and not line.startswith("*")] == \
        [".options noopiter gminsteps=0 reltol=1e-4"]


def test_bench_without_an_include_is_refused():
    with pytest.raises(InputError, match="ota1_values.spice: must appear exactly once, found 0"):
        rules.bench_deck(CASES / "rules_bench_no_values.sp", NETLIST, TT)


# SCHEMATIC

def test_schematic_meets_every_rule(tmp_path):
    rows = rules.compare(NETLIST, INTEGRATORS, tmp_path / "rules", workers=3)
    assert [row.name for row in rows] == [f"{figure} {step}" for step in rules.STEPS
                                          for figure in ("jump", "slew", "tau", "settle")]
    print("\n".join(rules.report(rows)))
    assert rules.failures(rows) == []


# STEP START

def step_values(start=START):
    values = {"t_phase": 490e-9}
    for name in rules.STEPS:
        values.update({f"t_end_{name}": start + 490e-9, f"t_final_{name}": STOP, f"v1_before_{name}": 0.0,
                       f"v1_final_{name}": BEFORE + SIZE})
    return values


def test_step_starts_from_the_value_held_in_phase_one():
    # v1 rests at BEFORE through phase 1 and creeps by 4 % of the step once the phase-1 switches open
    time = np.array([0.0, START - 11e-9, START, STOP])
    v1 = np.array([BEFORE, BEFORE, BEFORE + 0.04 * SIZE, BEFORE + SIZE])
    found = rules.steps(step_values(), time, v1, 11e-9)
    assert [step.before for step in found] == pytest.approx([BEFORE, BEFORE])
    assert found[0].start == pytest.approx(START)


def test_step_before_the_waveform_is_refused():
    time = np.array([START - 5e-9, STOP])
    with pytest.raises(rules.MeasureError, match="end of phase 1"):
        rules.steps(step_values(), time, np.array([BEFORE, BEFORE + SIZE]), 11e-9)
