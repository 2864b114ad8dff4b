import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from spuds import loop, netlist, spec
from spuds.cli import main
from spuds.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
MODULATOR = ROOT / "design" / "modulator.toml"
LIMITS = tomllib.loads((ROOT / "signoff" / "ota1.limits.toml").read_text())

BOLTZMANN = 1.380649e-23
PICO = 1e-12


@pytest.fixture(scope="module")
def derived():
    return spec.derive(spec.read(MODULATOR))


@pytest.fixture(scope="module")
def first(derived):
    return derived[1][0]


# COMMITTED FILES

def test_committed_integrators_are_regenerated(derived):
    summary, integrators = derived
    assert spec.render(summary, integrators) == (ROOT / "design" / "integrators.toml").read_text()


def test_committed_bench_values_are_regenerated(tmp_path):
    out = tmp_path / "values.spice"
    netlist.write_values(ROOT / "design" / "integrators.toml", ROOT / "design" / "ota1" / "sizes.toml", out)
    expected = (ROOT / "benches" / "ota1_values.spice").read_text()
    # The committed file names the committed paths in its first line
    assert out.read_text().splitlines()[1:] == expected.splitlines()[1:]
    assert expected.startswith("* Written by spuds netlist ota1 from design/integrators.toml and design/ota1/sizes.toml.")


def test_modulator_agrees_with_the_specification():
    modulator = spec.read(MODULATOR)
    clocks = {corner["params"]["fclk"] for corner in LIMITS["corner"]}
    assert clocks == {modulator.loop.fs}
    settling = next(row for row in LIMITS["spec"] if row["name"] == "settling")
    assert modulator.settling_error == pytest.approx(settling["max"] / 100)


def test_specification_rows_hold_the_derived_bounds(first):
    rows = {row["name"]: row for row in LIMITS["spec"]}
    assert first["gain_min_db"] <= rows["dc_gain"]["min"]
    assert first["fu_min_mhz"] <= rows["ugf"]["min"]
    assert "0.225 V per side" in rows["dc_gain"]["about"] and first["range_v"] == pytest.approx(0.225)


def test_mim_high_against_the_kit():
    rescap = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "rescap"

    def densities(name):
        text = (rescap / name).read_text()
        return [float(re.search(rf"{key}\s*=\s*(\S+)", text).group(1)) for key in ("camimc", "cpmimc")]

    typical, high = densities("res_typical__cap_typical__lin.spice"), densities("res_high__cap_high__lin.spice")
    modulator = spec.read(MODULATOR)
    for value in (0.5e-12, 2e-12):
        side = math.sqrt(value / 2e-15) - 0.15  # the benches' square
        ratio = (high[0] * side ** 2 + 4 * high[1] * side) / (typical[0] * side ** 2 + 4 * typical[1] * side)
        assert modulator.mim_high == pytest.approx(ratio, rel=0.01)


# FIRST INTEGRATOR, FIGURES THE TEST COMPUTES

def test_first_integrator_against_its_formulas(first):
    cs, ci, cin, cc, cr, cw, cs2 = 0.5, 2.0, 0.05, 0.05, 0.05, 0.05, 0.25
    assert first["beta_integration"] == pytest.approx(2 / 2.55)
    assert first["beta_sampling"] == pytest.approx(2 / 2.05)
    assert first["load_integration_pf"] == pytest.approx(ci * (cs + cin) / (ci + cs + cin) + cc + cr + cw)
    assert first["load_sampling_pf"] == pytest.approx(ci * cin / (ci + cin) + cc + cw + cs2)
    high = 1.13
    assert first["load_integration_high_pf"] == pytest.approx(
        ci * high * (cs * high + cin) / (ci * high + cs * high + cin) + (cc + cr) * high + cw)
    assert first["step_v"] == pytest.approx(0.25 * (0.3 + 0.6))
    kick = ci ** 2 / ((cs + cin) * (ci + cc + cr + cw) + ci * (cc + cr + cw))
    assert first["kick_ratio"] == pytest.approx(kick)
    assert first["fu_min_mhz"] == pytest.approx(math.log((1 + kick) / 1e-3) / (2 * math.pi * (2 / 2.55) * 490e-9) / 1e6)
    assert first["fu_min_without_kick_mhz"] == pytest.approx(2.861, abs=0.001)
    tau = 1 / (2 * math.pi * (2 / 2.55) * 4e6)
    load = first["load_integration_pf"] * PICO
    assert first["current_linear_ua"] == pytest.approx(load * (1 + kick) * 0.225 / tau * 1e6)
    assert first["current_continuous_ua"] == pytest.approx(load * 0.3 * 0.25e6 * 1e6)
    assert first["ktc_noise_uvrms"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 / (0.5e-12 * 128)) * 1e6, rel=1e-3)
    assert first["largest_state_v"] == pytest.approx(0.204, abs=0.001)


def test_gain_min_against_the_closed_form(first):
    # Leaky first integrator: one NTF zero moves to 1 - delta, so its |1 - (1 - delta)/z|^2 becomes
    # delta^2 + (1 - delta) omega^2, and the NTF's denominator at DC becomes 1 + 2 delta - gamma. The in-band
    # noise then rises by [1 - delta + (5/3)(delta/omega_B)^2] / (1 + 2 delta - gamma)^2, with
    # delta = (1 - beta)/(1 + A beta) and gamma = 1/(1 + A beta).
    beta, band, target = 2 / 2.55, math.pi / 128, 10 ** 0.01

    def rise(gain):
        delta, gamma = (1 - beta) / (1 + gain * beta), 1 / (1 + gain * beta)
        return (1 - delta + 5 / 3 * (delta / band) ** 2) / (1 + 2 * delta - gamma) ** 2

    low, high = 1.0, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if rise(middle) > target else (low, middle)
    assert first["gain_min"] == pytest.approx(low, rel=0.01)


# JUST PAST EACH DERIVED LIMIT

def test_gain_min_is_the_edge(first):
    modulator = spec.read(MODULATOR)
    budget = 10 ** (modulator.noise_rise_db / 10)

    def rise(gain):
        return loop.noise_rise(modulator.loop, 8.0, (loop.Stage(gain, first["beta_integration"]), loop.Stage()))

    assert rise(first["gain_min"] * 0.99) > budget > rise(first["gain_min"] * 1.01)


def test_fu_min_is_the_edge(first):
    fu = first["fu_min_mhz"] * 1e6
    beta, kick, time = first["beta_integration"], first["kick_ratio"], 490e-9
    assert spec.linear_error(spec.time_constant(beta, fu * 0.999), time, kick) > 1e-3
    assert spec.linear_error(spec.time_constant(beta, fu * 1.001), time, kick) < 1e-3


def test_slewing_current_is_the_edge(first):
    tau = spec.time_constant(first["beta_integration"], first["fu_target_mhz"] * 1e6)
    load, step, kick = first["load_integration_pf"] * PICO, first["step_v"], first["kick_ratio"]
    current = first["current_slewing_ua"] * 1e-6
    assert spec.settle_time(current * 0.999 / (load * step), tau, kick, 1e-3) > 490e-9
    assert spec.settle_time(current * 1.001 / (load * step), tau, kick, 1e-3) < 490e-9


def test_linear_current_is_where_slewing_ends(first):
    tau = spec.time_constant(first["beta_integration"], first["fu_target_mhz"] * 1e6)
    load, step, kick = first["load_integration_pf"] * PICO, first["step_v"], first["kick_ratio"]
    current = first["current_linear_ua"] * 1e-6
    linear = tau * math.log((1 + kick) / 1e-3)
    assert spec.settle_time(current * 1.001 / (load * step), tau, kick, 1e-3) == pytest.approx(linear)
    assert spec.settle_time(current * 0.999 / (load * step), tau, kick, 1e-3) > linear


def test_slewing_current_needs_a_fast_enough_loop():
    with pytest.raises(ValueError, match="time constant alone"):
        spec.slewing_current(0.5e-12, 0.2, 100e-9, 2.7, 490e-9, 1e-3)


@pytest.mark.parametrize("largest, expected", [(2 * 0.2045454, 0.225), (2 * 0.2045455, 0.230), (0.3, 0.165)])
def test_range_rounds_up_to_5_mv(largest, expected):
    assert spec.range_of(largest, 0.1) == pytest.approx(expected)


# REFUSED INPUTS

@pytest.fixture
def outputs(tmp_path):
    out = tmp_path / "integrators.toml"
    kept = tmp_path / "kept.toml"
    kept.write_text("unchanged\n")
    return out, kept


@pytest.mark.parametrize("case, field", [
    ("modulator_missing_osr.toml", "clock.osr"),
    ("modulator_garbled_coefficient.toml", "loop.a[1]"),
    ("modulator_not_toml.toml", "(file)"),
    ("modulator_none.toml", "(file)"),
])
def test_refused_and_nothing_written(outputs, case, field):
    out, kept = outputs
    for target in (out, kept):
        with pytest.raises(InputError) as refused:
            spec.write(CASES / case, target)
        assert refused.value.field == field
        assert case in str(refused.value)
    assert not out.exists()
    assert kept.read_text() == "unchanged\n"


@pytest.mark.parametrize("old, new, field", [
    ("b = [0.25, 0.25]", "b = [0.25]", "loop.b"),
    ("b = [0.25, 0.25]", "b = [0.25, -0.25]", "loop.b[1]"),
    ('cs_pf = 0.5\ndac = "shared"', 'cs_pf = 0.5\ndac = "both"', "integrator 1: dac"),
    ("a = [0.25, 0.5]", "a = [0.3, 0.5]", "integrator 1: dac"),
    ("tone_hz = 1297", "tone_hz = 1282", "levels.tone_hz"),
    ("quantizer_bits = 1", "quantizer_bits = 2", "loop.quantizer_bits"),
    ("cs_pf = 0.25", "cs_pf = true", "integrator 2: cs_pf"),
    ("periods = 65536", "periods = 65536.5", "simulation.periods"),
])
def test_refused_fields(tmp_path, old, new, field):
    text = MODULATOR.read_text()
    assert old in text
    path = tmp_path / "modulator.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError) as refused:
        spec.write(path, tmp_path / "out.toml")
    assert refused.value.field == field
    assert not (tmp_path / "out.toml").exists()


def test_cli_refuses_with_the_file_and_field(tmp_path, capsys):
    out = tmp_path / "out.toml"
    assert main(["spec", "--modulator", str(CASES / "modulator_garbled_coefficient.toml"), "--out", str(out)]) == 1
    assert "modulator_garbled_coefficient.toml: loop.a[1]: must be a number" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("old, new, field", [
    ("range_v = 0.225", "", "integrator 1: range_v"),
    ("step_v = 0.225", 'step_v = "0.225"', "integrator 1: step_v"),
    ("osr = 128", "", "loop.osr"),
    ("index = 2", "index = 3", "integrator 2: index"),
])
def test_bench_values_refuse_a_garbled_integrator_file(tmp_path, old, new, field):
    text = (ROOT / "design" / "integrators.toml").read_text()
    assert old in text
    path = tmp_path / "integrators.toml"
    path.write_text(text.replace(old, new, 1))
    out = tmp_path / "values.spice"
    with pytest.raises(InputError) as refused:
        netlist.write_values(path, ROOT / "design" / "ota1" / "sizes.toml", out)
    assert refused.value.field == field
    assert not out.exists()


def test_bench_values_need_the_integrator_file(tmp_path):
    shutil.copy(ROOT / "design" / "ota1" / "sizes.toml", tmp_path / "sizes.toml")
    with pytest.raises(InputError, match="run spuds spec"):
        netlist.write_values(tmp_path / "none.toml", tmp_path / "sizes.toml", tmp_path / "values.spice")
    assert not (tmp_path / "values.spice").exists()


def test_at_fu_min_the_two_currents_meet(derived):
    second = derived[1][1]
    assert second["fu_target_mhz"] == second["fu_min_mhz"]
    assert second["current_slewing_ua"] == pytest.approx(second["current_linear_ua"])
    tau = spec.time_constant(second["beta_integration"], second["fu_min_mhz"] * 1e6)
    load = second["load_integration_pf"] * PICO
    assert spec.slewing_current(load, second["step_v"], tau, second["kick_ratio"], 490e-9, 1e-3) == pytest.approx(
        spec.linear_current(load, second["step_v"], tau, second["kick_ratio"]))
