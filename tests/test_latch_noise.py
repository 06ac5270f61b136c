import math

import numpy as np
import pytest

from iguzero import latch_noise
from iguzero.latch_noise import (colored_noise, decisions, held_latch, noise_points, probit_fit,
                                 read_columns, read_density, trip_point)
from iguzero.search import SearchError, read_results

VDD = 1.8


def s_curve(centre, sigma, offsets, repeats, seed=3):
    generator = np.random.default_rng(seed)
    overdrives = np.repeat(np.asarray(offsets), repeats)
    bits = (overdrives + sigma * generator.standard_normal(overdrives.size) > centre).astype(int)
    return overdrives, bits


# PROBIT FIT
@pytest.mark.parametrize("centre, sigma", [(0.3e-3, 0.5e-3), (-0.3e-3, 1.0e-3)])
def test_probit_fit_finds_known_centre_and_sigma(centre, sigma):
    # the grid is centred on zero, not on the centre
    overdrives, bits = s_curve(centre, sigma, np.arange(-12, 13) * 0.25 * sigma, 200)
    fit = probit_fit(overdrives, bits)
    assert fit["sigma"] == pytest.approx(sigma, rel=0.08)
    assert fit["centre"] == pytest.approx(centre, abs=0.1 * sigma)
    assert fit["sigma_error"] < 0.05 * sigma
    assert fit["decisions"] == bits.size and fit["ones"] == bits.sum()


def test_probit_fit_on_few_hundred_decisions_catches_a_factor_of_two():
    overdrives, bits = s_curve(0.0, 0.6e-3, np.arange(-12, 13) * 0.2e-3, 16)
    fit = probit_fit(overdrives, bits)
    assert 0.6e-3 / 1.5 < fit["sigma"] < 0.6e-3 * 1.5
    assert abs(fit["sigma"] - 0.6e-3) < 3 * fit["sigma_error"]


def test_probit_fit_ignores_the_order_of_decisions():
    overdrives, bits = s_curve(0.2e-3, 0.5e-3, np.arange(-12, 13) * 0.2e-3, 16)
    order = np.random.default_rng(9).permutation(bits.size)
    first, second = probit_fit(overdrives, bits), probit_fit(overdrives[order], bits[order])
    assert second["sigma"] == pytest.approx(first["sigma"], rel=1e-9)
    assert second["centre"] == pytest.approx(first["centre"], rel=1e-9)


def test_inverted_decisions_fail():
    overdrives, bits = s_curve(0.0, 0.5e-3, np.arange(-12, 13) * 0.2e-3, 16)
    with pytest.raises(SearchError):
        probit_fit(overdrives, 1 - bits)


@pytest.mark.parametrize("case", ["empty", "all_ones", "all_zeros", "no_overlap", "not_binary",
                                  "lengths", "narrow_span"])
def test_missing_or_garbled_decisions_fail(case):
    overdrives, bits = s_curve(0.0, 0.5e-3, np.arange(-12, 13) * 0.2e-3, 16)
    if case == "empty":
        overdrives, bits = [], []
    elif case == "all_ones":
        bits = np.ones_like(bits)
    elif case == "all_zeros":
        bits = np.zeros_like(bits)
    elif case == "no_overlap":
        bits = (overdrives > 0.1e-3).astype(int)
    elif case == "not_binary":
        bits = bits * 2
    elif case == "lengths":
        bits = bits[:-1]
    elif case == "narrow_span":
        overdrives, bits = s_curve(0.0, 0.5e-3, np.arange(-2, 3) * 0.1e-3, 80)
    with pytest.raises(SearchError):
        probit_fit(overdrives, bits)


# TRIP POINT
def test_trip_point_of_a_ramp():
    ramp = list(np.arange(-8, 9) * 0.5e-3)
    bits = [int(value > 1.2e-3) for value in ramp]
    assert trip_point(ramp, bits) == pytest.approx(1.25e-3, abs=1e-12)


@pytest.mark.parametrize("bits", [[1] * 5 + [0] * 12, [0] * 17, [1] * 17, [0] * 5 + [1, 0] + [1] * 10])
def test_trip_point_without_one_rising_turn_fails(bits):
    with pytest.raises(SearchError):
        trip_point(list(np.arange(-8, 9) * 0.5e-3), bits)


# DECISIONS FROM THE RECORD
def record(rows):
    """wrdata text of q, out_p and out_m; rows hold time, q, out_p, out_m."""
    return "\n".join(f" {t:.6e} {q:.6e} {t:.6e} {p:.6e} {t:.6e} {m:.6e}" for t, q, p, m in rows)


RECORD = record([(0.0, 0.0, 1.8, 1.8), (10e-9, 1.8, 0.0, 1.8), (20e-9, 1.8, 1.8, 1.8),
                 (30e-9, 0.0, 1.8, 0.0), (40e-9, 0.0, 1.8, 1.8)])


def test_decisions_read_q_at_each_strobe():
    table = read_columns(RECORD, 6)
    assert decisions(table, [10e-9, 30e-9], VDD) == [1, 0]


@pytest.mark.parametrize("strobes", [[10e-9, 50e-9], [20e-9], [-1e-9]])
def test_missing_or_unresolved_decision_fails(strobes):
    with pytest.raises(SearchError):
        decisions(read_columns(RECORD, 6), strobes, VDD)


@pytest.mark.parametrize("rows", [[(10e-9, 0.0, 0.0, 1.8)], [(10e-9, 0.9, 0.0, 1.8)]])
def test_q_that_disagrees_with_the_outputs_fails(rows):
    table = read_columns(record([(0.0, 0.0, 1.8, 1.8), *rows, (20e-9, 0.0, 1.8, 1.8)]), 6)
    with pytest.raises(SearchError):
        decisions(table, [10e-9], VDD)


@pytest.mark.parametrize("text", ["", "\n\n", RECORD + "\n 5.0e-08 1.8 5.0e-08 0.0 5.0e-08",
                                  RECORD.replace("1.800000e+00", "nan", 1),
                                  "Warning: vector q not found\n" + RECORD])
def test_empty_or_unparsed_record_fails(text):
    with pytest.raises(SearchError):
        read_columns(text, 6)


def test_density_file_must_rise_and_be_positive():
    assert read_density("1e3 2e-8\n1e4 1e-8\n")[1][1] == pytest.approx(1e-8)
    for text in ("1e4 2e-8\n1e3 1e-8\n", "1e3 2e-8\n1e4 0\n", "1e3 2e-8\n", "1e3 2e-8 3\n1e4 1e-8 3\n"):
        with pytest.raises(SearchError):
            read_density(text)


def test_printed_figures_are_each_needed_once():
    assert read_results("out_p_v = 1.79\nsupply_a = 7.6e-05\n", ["out_p_v", "supply_a"]) == {
        "out_p_v": 1.79, "supply_a": 7.6e-05}
    for text in ("out_p_v = 1.79\n", "out_p_v = 1.79\nout_p_v = 1.78\nsupply_a = 1e-4\n", ""):
        with pytest.raises(SearchError):
            read_results(text, ["out_p_v", "supply_a"])


# NOISE RECORD
FREQUENCIES = np.logspace(3, 11, 161)


def periodogram(samples, step, length=8192):
    segments = samples[: samples.size // length * length].reshape(-1, length)
    spectra = np.abs(np.fft.rfft(segments, axis=1)) ** 2 * 2 * step / length
    return np.fft.rfftfreq(length, step), spectra.mean(axis=0)


def test_white_noise_has_the_density_of_a_trrandom_source():
    # low-frequency density S from block means: sigma^2 of a mean over T is S^2 / (2 T)
    step, density = 50e-12, 20e-9
    samples = colored_noise(FREQUENCIES, np.full(FREQUENCIES.size, density), step, 2 ** 20,
                            np.random.default_rng(1), cutoff=1 / (2 * step))
    means = samples.reshape(-1, 256).mean(axis=1)
    assert means.var() == pytest.approx(density ** 2 / (2 * 256 * step), rel=0.05)


def test_interpolated_noise_keeps_the_density_up_to_the_cutoff():
    step, density, cutoff, factor = 50e-12, 20e-9, 3e9, 8
    samples = colored_noise(FREQUENCIES, np.full(FREQUENCIES.size, density), step, 2 ** 18,
                            np.random.default_rng(2), cutoff=cutoff)
    fine = np.interp(np.arange(samples.size * factor) / factor, np.arange(samples.size), samples)
    frequencies, power = periodogram(fine, step / factor)
    band = (frequencies > 2.4e9) & (frequencies < 2.9e9)
    assert math.sqrt(power[band].mean()) == pytest.approx(density, rel=0.03)
    above = (frequencies > 3.5e9) & (frequencies < 6e9)
    assert math.sqrt(power[above].mean()) < 0.1 * density


def test_noise_follows_a_falling_density():
    step = 50e-12
    density = 1e-6 / np.sqrt(FREQUENCIES / 1e3)     # 1/f in power
    samples = colored_noise(FREQUENCIES, density, step, 2 ** 18, np.random.default_rng(4))
    frequencies, power = periodogram(samples, step, 2 ** 14)
    for frequency in (1e8, 1e9):
        near = (frequencies > 0.9 * frequency) & (frequencies < 1.1 * frequency)
        expected = 1e-6 * math.sqrt(1e3 / frequency)
        assert math.sqrt(power[near].mean()) == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("changes", [{"cutoff": 20e9}, {"count": 1}, {"step": 0.0},
                                     {"frequencies": np.logspace(6, 11, 101)},
                                     {"frequencies": np.logspace(3, 9, 121)}])
def test_noise_outside_its_density_fails(changes):
    arguments = dict(frequencies=FREQUENCIES, density=np.full(FREQUENCIES.size, 1e-8), step=50e-12,
                     count=2 ** 16, generator=np.random.default_rng(0))
    arguments.update(changes)
    if "frequencies" in changes:
        arguments["density"] = np.full(changes["frequencies"].size, 1e-8)
    with pytest.raises(SearchError):
        colored_noise(**arguments)


def test_noise_points_cover_each_decision():
    step, edges = 50e-12, [200e-9, 400e-9]
    samples = np.arange(latch_noise.record_length(edges, step), dtype=float)
    points = noise_points(samples, step, edges, fine=(-0.2e-9, 2.5e-9), every=4, end=10e-9)
    times = [time for time, _ in points]
    assert times == sorted(times)
    near = [time for time in times if 199e-9 < time < 211e-9]
    assert near[0] == pytest.approx(199.8e-9) and near[-1] == pytest.approx(210e-9)
    gaps = np.diff(near)
    assert gaps[:50] == pytest.approx([step] * 50)
    assert gaps[60:-1] == pytest.approx([4 * step] * (gaps.size - 61))
    assert all(value == pytest.approx(time / step) for time, value in points[1:])
    with pytest.raises(SearchError):
        noise_points(samples, step, [200e-9, 205e-9])
    with pytest.raises(SearchError):
        noise_points(samples[:100], step, edges)


# NETLIST
LATCH = """* a netlist
.subckt other a b
r1 a b 1k
.ends
.subckt latch avdd avss inp vref clk q
xm1 out_p out_m tail avss
+ sky130_fd_pr__nfet_01v8 w=2 l=0.2
xm2 out_m out_p tail avss sky130_fd_pr__nfet_01v8 w=2 l=0.2
.ends latch
"""


def test_held_latch_ties_both_outputs_to_avdd():
    text = held_latch(LATCH, ohm=100)
    assert text.startswith(".subckt latch_held avdd avss inp vref clk q\n")
    assert "rhold_p avdd out_p 100 noisy=0" in text and "rhold_m avdd out_m 100 noisy=0" in text
    assert "xm1 out_p out_m tail avss sky130_fd_pr__nfet_01v8 w=2 l=0.2" in text
    assert "r1 a b" not in text
    assert text.rstrip().endswith(".ends latch_held")


@pytest.mark.parametrize("netlist", [
    LATCH.replace(".subckt latch ", ".subckt latch2 "),
    LATCH.replace(".ends latch\n", ""),
    LATCH.replace("avdd avss inp vref clk q", "avss avdd inp vref clk q"),
    LATCH.replace("out_m", "outm"),
    LATCH + LATCH[LATCH.index(".subckt latch"):],
])
def test_held_latch_of_a_wrong_netlist_fails(netlist):
    with pytest.raises(SearchError):
        held_latch(netlist)


# RUNS WITHOUT NGSPICE
def test_run_that_prints_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(latch_noise, "run_batch", lambda deck, log: "")
    with pytest.raises(SearchError):
        latch_noise.density_run(tmp_path, "header.spice", tmp_path / "cells.spice", VDD)


def test_run_that_writes_no_decisions_fails(tmp_path, monkeypatch):
    (tmp_path / "latch_trip.txt").write_text(RECORD)    # a stale record must not be read
    monkeypatch.setattr(latch_noise, "run_batch", lambda deck, log: "")
    with pytest.raises(SearchError):
        latch_noise.decision_run(tmp_path, "header.spice", "cells.spice", VDD, "latch_trip",
                                 [-1e-3, 0.0, 1e-3])


def test_failed_run_fails(tmp_path, monkeypatch):
    def failing(deck, log):
        raise SearchError("ngspice failed with status 1")

    monkeypatch.setattr(latch_noise, "run_batch", failing)
    with pytest.raises(SearchError):
        latch_noise.decision_run(tmp_path, "header.spice", "cells.spice", VDD, "latch_trip", [0.0])
