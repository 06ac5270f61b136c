import math
from dataclasses import replace

import pytest

from model import noise, threshold
from model.threshold import Blocks

TAU_HALF = 25e-9 / math.log(2)   # exp(-25 ns / tau) = 1/2
FAST = 1e-15                     # a stage that settles at once


def blocks(**changes):
    plain = Blocks(gain1=8.0, gain2=8.0, tau1=FAST, tau2=FAST, tau1_reset=FAST, tau2_reset=FAST,
                   open_loop1=3000.0, open_loop2=1600.0, release1=0.0, unsettled1=0.0, release2=0.0,
                   compare_step=0.0, out2_reset=0.0, latch_offset=0.0)
    return replace(plain, **changes)


# KNOWN ANSWERS
def test_sfb2_release_over_the_gain():
    # out2 steps down by 6.4 mV, so vin must be 0.1 mV above vth for out2 to reach vamp
    assert threshold.threshold(blocks(release2=-6.4e-3)) == pytest.approx(0.1e-3, abs=1e-9)


def test_amp2_level_and_latch_offset_over_the_gain():
    assert threshold.threshold(blocks(out2_reset=3.2e-3)) == pytest.approx(-0.05e-3, abs=1e-9)
    assert threshold.threshold(blocks(latch_offset=3.2e-3)) == pytest.approx(0.05e-3, abs=1e-9)


def test_unsettled_amp1_step_passes_through_amp2():
    # 4 mV of the step is still to come at res2; 7/8 of it reaches out2 by the latch,
    # amplified by -8, and the gain at the latch is 64 (1 - 1/4)
    case = blocks(tau1=TAU_HALF, release1=-8e-3, unsettled1=-4e-3)
    assert threshold.gain_at_latch(case) == pytest.approx(48.0, rel=1e-6)
    assert threshold.threshold(case) == pytest.approx(-(8 * 4e-3 * 7 / 8) / 48, rel=1e-6)


def test_amp2_lagging_in_reset_stores_less_of_the_step():
    # AMP2 follows out1 a quarter of tau1 behind, so a quarter more is left to pass on
    lagging = blocks(tau1=TAU_HALF, tau2_reset=TAU_HALF / 4, unsettled1=-4e-3)
    assert threshold.threshold(lagging) == pytest.approx(
        1.25 * threshold.threshold(blocks(tau1=TAU_HALF, unsettled1=-4e-3)), rel=1e-6)


def test_a_settled_amp1_step_is_stored():
    assert threshold.threshold(blocks(release1=-8e-3)) == pytest.approx(0.0, abs=1e-12)


def test_reset_residue_of_the_previous_decision():
    case = blocks(tau1=TAU_HALF, tau1_reset=75e-9 / math.log(4))
    # a quarter of 16 mV is left on ampin1 at res1, which moves out1 by -4 mV x 9, half of
    # it still to come at res2
    assert threshold.threshold(case, previous_out1=16e-3) == pytest.approx(
        threshold.threshold(blocks(tau1=TAU_HALF, unsettled1=-18e-3)), rel=1e-9)


def test_cascade_limits():
    assert threshold.cascade(0.0, 5e-9, 3e-9) == pytest.approx(0.0, abs=1e-12)
    assert threshold.cascade(1e-6, 5e-9, 3e-9) == pytest.approx(1.0, abs=1e-12)
    assert threshold.cascade(10e-9, 5e-9, 5e-9) == pytest.approx(
        threshold.cascade(10e-9, 5e-9, 5.0000001e-9), rel=1e-6)


# A ZERO MODEL AND A REVERSED INJECTION SIGN FAIL
KNOWN = blocks(tau1=TAU_HALF, release1=-8e-3, unsettled1=-4e-3, release2=-12e-3,
               out2_reset=0.6e-3, latch_offset=4.8e-3)
KNOWN_THRESHOLD = (12e-3 - 0.6e-3 + 4.8e-3 - 8 * 4e-3 * 7 / 8) / 48


def agrees(model):
    return math.isclose(model(KNOWN), KNOWN_THRESHOLD, rel_tol=1e-6)


def test_the_model_meets_the_known_case():
    assert agrees(threshold.threshold)


def test_a_zero_model_fails_the_known_case():
    assert not agrees(lambda case: 0.0)


def test_a_reversed_injection_sign_fails_the_known_case():
    def reversed_sign(case):
        return threshold.threshold(replace(case, release1=-case.release1,
                                           unsettled1=-case.unsettled1, release2=-case.release2))

    def reversed_sfb2(case):
        return threshold.threshold(replace(case, release2=-case.release2))

    assert not agrees(reversed_sign)
    assert not agrees(reversed_sfb2)


def test_no_gain_fails():
    with pytest.raises(ValueError):
        threshold.threshold(blocks(gain1=0.0))


# NOISE
CAPACITORS = {"cin1": 1e-12, "cfb1": 125e-15, "cin2": 250e-15, "cfb2": 31.25e-15}


def quiet(frequencies):
    return [0.0] * len(frequencies)


def noise_terms(frequencies=(1e3, 1e9), out1=None, out2=None, transfer=None, **changes):
    frequencies = list(frequencies)
    arguments = dict(temperature=26.85, capacitors=CAPACITORS, gain1=8.0, gain2=8.0, gain=64.0,
                     tau1=TAU_HALF, ampin1_reset_rms=0.0, frequencies=frequencies,
                     out1_density=out1 or quiet(frequencies), out2_density=out2 or quiet(frequencies),
                     transfer21=transfer or [8.0] * len(frequencies))
    arguments.update(changes)
    return noise.terms(**arguments)


def test_cap_is_sampled_twice():
    # 2 kT / 1 pF at 300 K
    assert noise_terms()["cap"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.0 / 1e-12), rel=1e-9)
    assert noise_terms()["cap"] == pytest.approx(91.0e-6, rel=2e-3)


def test_cin2_and_ampin1_terms():
    terms = noise_terms(ampin1_reset_rms=200e-6)
    assert terms["cin2_reset"] == pytest.approx(
        math.sqrt(1.380649e-23 * 300.0 / 250e-15) * 9 / 64, rel=1e-9)
    # half of the step is unsettled at res2, the step is 9/8 of the error, then over 8
    assert terms["ampin1_reset"] == pytest.approx(200e-6 * 9 * 0.5 / 8, rel=1e-9)


def test_white_noise_sampled_twice_doubles_its_power():
    interval = noise.SAMPLE_INTERVAL
    frequencies = [index / interval / 400 for index in range(0, 400 * 40 + 1)]
    density = 1e-6
    terms = noise_terms(frequencies, out1=[density] * len(frequencies))
    band = frequencies[-1]
    # through AMP2 (8) and referred to the input over both stages (64)
    assert terms["amp1_compare"] == pytest.approx(density * math.sqrt(2 * band) / 8, rel=1e-3)


def test_slow_noise_is_removed_by_the_second_sample():
    frequencies = [10.0 * index for index in range(1, 10001)]    # up to 100 kHz
    density = 1e-6
    terms = noise_terms(frequencies, out1=[density] * len(frequencies))
    wide_band = density * math.sqrt(2 * frequencies[-1])
    assert terms["amp1_compare"] < 0.02 * wide_band


def test_amp2_term_excludes_what_amp1_brings():
    frequencies = [1e3, 1e9]
    terms = noise_terms(frequencies, out1=[1e-8, 1e-8], out2=[8e-8, 8e-8])
    assert terms["amp2_compare"] == pytest.approx(0.0, abs=1e-12)
    terms = noise_terms(frequencies, out1=[0.0, 0.0], out2=[8e-8, 8e-8])
    assert terms["amp2_compare"] == pytest.approx(8e-8 * math.sqrt(1e9 - 1e3) / 64, rel=1e-9)


def test_latch_noise_over_the_gain_at_the_latch():
    # 550 uV at the latch over a gain of 55
    terms = noise_terms(gain=55.0, latch_sigma=550e-6)
    assert terms["latch"] == pytest.approx(10e-6, rel=1e-12)
    assert noise.total(terms) == pytest.approx(
        math.sqrt(noise.total(noise_terms(gain=55.0)) ** 2 + 10e-6 ** 2), rel=1e-12)


def test_terms_without_the_latch_leave_it_out():
    assert "latch" not in noise_terms()


@pytest.mark.parametrize("sigma", [0.0, -500e-6, float("nan")])
def test_garbled_latch_noise_fails(sigma):
    with pytest.raises(ValueError):
        noise_terms(latch_sigma=sigma)


def test_total_is_root_sum_square():
    assert noise.total({"a": 3e-6, "b": 4e-6}) == pytest.approx(5e-6, rel=1e-12)


def test_smaller_input_capacitor_raises_the_noise():
    small = dict(CAPACITORS, cin1=CAPACITORS["cin1"] / 4)
    assert noise_terms(capacitors=small)["cap"] == pytest.approx(2 * noise_terms()["cap"], rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"capacitors": dict(CAPACITORS, cin1=0.0)},
    {"capacitors": dict(CAPACITORS, cfb2=-1e-15)},
    {"gain": 0.0},
    {"frequencies": [1e3]},
    {"frequencies": [1e9, 1e3]},
])
def test_garbled_noise_inputs_fail(changes):
    with pytest.raises(ValueError):
        noise_terms(**changes)


# S-CURVE
from model import scurve  # noqa: E402


def test_s_curve_known_points():
    assert scurve.probability(0.1e-3, 0.1e-3, 150e-6) == pytest.approx(0.5, abs=1e-12)
    assert scurve.probability(0.25e-3, 0.1e-3, 150e-6) == pytest.approx(0.841345, abs=1e-6)
    assert scurve.probability(-0.05e-3, 0.1e-3, 150e-6) == pytest.approx(0.158655, abs=1e-6)


def test_s_curve_rises_with_vin():
    low, high = (scurve.probability(value, 0.0, 1e-4) for value in (-1e-4, 1e-4))
    assert low < 0.5 < high


def test_record_follows_the_probability_and_repeats():
    counts = scurve.record([-150e-6, 0.0, 150e-6], 0.0, 150e-6, 20000, seed=7)
    assert [count / 20000 for count in counts] == pytest.approx([0.1587, 0.5, 0.8413], abs=0.01)
    assert counts == scurve.record([-150e-6, 0.0, 150e-6], 0.0, 150e-6, 20000, seed=7)


@pytest.mark.parametrize("sigma", [0.0, -1e-6])
def test_s_curve_without_noise_fails(sigma):
    with pytest.raises(ValueError):
        scurve.probability(0.0, 0.0, sigma)
    with pytest.raises(ValueError):
        scurve.record([0.0], 0.0, sigma, 10, seed=1)
