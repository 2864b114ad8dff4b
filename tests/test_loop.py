import math

import numpy as np
import pytest

from spuds import loop

DEFAULT = loop.Loop((0.25, 0.5), (0.25, 0.25), 1e6, 128, 0.6)
BOSER_WOOLEY = loop.Loop((0.5, 0.5), (0.5, 0.5), 1e6, 128, 0.6)
TONE = 1297


@pytest.fixture(scope="module")
def default_run():
    return loop.run(DEFAULT, 0.3, TONE, 65536, 1)


# LINEAR LOOP

@pytest.mark.parametrize("coefficients, gain", [(DEFAULT, 8.0), (BOSER_WOOLEY, 4.0)])
def test_ntf_is_the_second_difference(coefficients, gain):
    found, residual = loop.quantizer_gain(coefficients)
    assert found == pytest.approx(gain)
    assert residual == pytest.approx(0, abs=1e-12)
    response = loop.impulse(coefficients, found, 32)
    assert response[:3] == pytest.approx([1, -2, 1], abs=1e-12)
    assert np.max(np.abs(response[3:])) < 1e-12
    signal = loop.impulse(coefficients, found, 32, source="input")
    assert signal == pytest.approx(np.eye(32)[2], abs=1e-12)


def test_loop_without_a_free_gain_says_so():
    coefficients = loop.Loop((0.25, 0.5), (0.25, 0.5), 1e6, 128, 0.6)
    _, residual = loop.quantizer_gain(coefficients)
    assert residual > 0.05


def test_frequency_responses_agree_with_the_impulse_response():
    omega = loop.band_grid(DEFAULT, 50)
    paths = loop.responses(DEFAULT, omega, 8.0)
    assert paths["ntf"] == pytest.approx((1 - np.exp(-1j * omega)) ** 2, abs=1e-12)
    assert paths["stf"] == pytest.approx(np.exp(-2j * omega), abs=1e-12)
    # A noise at the first input takes the sensor's path, one at the second is shaped once
    assert paths["noise"][0] == pytest.approx(paths["stf"], abs=1e-12)
    assert paths["noise"][1] == pytest.approx(4 * np.exp(-1j * omega) * (1 - np.exp(-1j * omega)), abs=1e-12)


def test_inband_ntf_power_is_the_textbook_integral():
    omega = loop.band_grid(DEFAULT)
    power = loop.inband_power(loop.responses(DEFAULT, omega, 8.0)["ntf"], omega)
    assert power == pytest.approx(math.pi ** 4 / (5 * 128 ** 5), rel=1e-3)


def test_stage_errors_of_eq_5_23():
    stage = loop.Stage(1000, 0.5)
    assert stage.numerator == pytest.approx(500 / 501)
    assert stage.pole == pytest.approx(0.5 * 1001 / 501)
    assert loop.Stage().numerator == 1 and loop.Stage().pole == 1
    assert loop.Stage(settling=0.01).numerator == pytest.approx(0.99)


def test_noise_rise_falls_with_gain():
    rises = [loop.noise_rise(DEFAULT, 8.0, (loop.Stage(gain, 0.78), loop.Stage())) for gain in (30, 100, 1000, math.inf)]
    assert rises[0] > rises[1] > rises[2] > rises[3] == pytest.approx(1)


# BEHAVIOURAL RUN

def test_sqnr_against_the_textbook_formula(default_run):
    # The one-bit loop falls a few dB short of the linear model with an error of step^2/12, because the
    # signal sets its quantizer gain. It must lie within 4.5 dB below and 1 dB above the formula.
    textbook = loop.textbook_sqnr(0.3, 0.6, 128)
    assert textbook == pytest.approx(88.20, abs=0.01)
    assert textbook - 4.5 < default_run.sqnr_db < textbook + 1


def test_sqnr_grows_15_db_an_octave_of_osr(default_run):
    signal_bin = loop.tone_bin(DEFAULT, TONE, 65536)
    low = loop.sqnr(default_run.bitstream, signal_bin, 32)
    high = loop.sqnr(default_run.bitstream, signal_bin, 256)
    assert high - low == pytest.approx(45, abs=3)


def test_states_of_the_default_loop(default_run):
    # Both states of the Boser-Wooley loop are twice these, so its quantizer decides alike. The runs start
    # from the same small states, not from doubled ones, so their bitstreams part after a few periods.
    assert default_run.largest[0] == pytest.approx(0.408, abs=0.002)
    other = loop.run(BOSER_WOOLEY, 0.3, TONE, 65536, 1)
    assert other.largest[0] == pytest.approx(2 * default_run.largest[0], rel=0.01)
    assert other.largest[1] == pytest.approx(2 * default_run.largest[1], rel=0.01)
    assert other.sqnr_db == pytest.approx(default_run.sqnr_db, abs=1.5)


def test_same_seed_same_bitstream():
    first = loop.run(DEFAULT, 0.3, TONE, 65536, 7)
    again = loop.run(DEFAULT, 0.3, TONE, 65536, 7)
    assert np.array_equal(first.bitstream, again.bitstream)


def test_sqnr_of_a_tone_in_known_noise():
    count, osr = 65536, 128
    signal_bin = 85
    samples = np.sin(2 * math.pi * signal_bin / count * np.arange(count))
    noise = np.random.default_rng(3).normal(0, 1e-3, count)
    bins = count // (2 * osr) - 2 - 5
    expected = 10 * math.log10(0.5 / (1e-6 * bins / (count / 2)))
    # The 249 noise bins of one record scatter by about 0.3 dB, a factor of 2 in power is 3 dB.
    assert loop.sqnr(samples + noise, signal_bin, osr) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("states, expected", [
    ([[0.1, -0.3, 0.2], [0.05, 0.04, -0.01]], (0.3, 0.05)),
    ([[0.2, -0.3, 0.1], [-0.01, 0.04, 0.05]], (0.3, 0.05)),
    ([[0.05, 0.04, -0.01], [0.1, -0.3, 0.2]], (0.05, 0.3)),
])
def test_largest_state_of_each_integrator(states, expected):
    assert loop.largest(states) == pytest.approx(expected)


@pytest.mark.parametrize("states", [[[0.1, math.nan]], [[]], [0.1, 0.2]])
def test_largest_refuses_garbled_states(states):
    with pytest.raises(ValueError):
        loop.largest(states)


@pytest.mark.parametrize("tone", [1281.7, 5000, 1282])
def test_tone_must_be_an_odd_bin_in_band(tone):
    with pytest.raises(ValueError, match="odd bin"):
        loop.tone_bin(DEFAULT, tone, 65536)
