import math
import shutil
from pathlib import Path

import pytest

from iguzero import records
from iguzero.records import RecordError

CASES = Path(__file__).resolve().parent / "cases"


def lay_samples(folder, logs):
    """Sample folders tt_sample_1 ... as signoff names them, each with its command.log."""
    for index, text in enumerate(logs, 1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return folder


def sample_log(value):
    return f"decision 1: vin - vth = -10.0000 mV, dout = 0\noffset_mv = {value}\n"


def lay_run(folder, bench, corner, case):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, run / f"{bench}.json")
    return run


# OFFSET SAMPLES
def test_the_last_line_of_a_sample_log_is_its_offset():
    assert records.offset_of(CASES / "records_offset_sample.log") == pytest.approx(0.36621, abs=1e-9)


def test_samples_come_in_order(tmp_path):
    folder = lay_samples(tmp_path, [sample_log(value) for value in (0.25, -0.5, 0.125)])
    assert records.offset_samples(folder, count=3) == [0.25, -0.5, 0.125]


def test_a_missing_sample_fails(tmp_path):
    folder = lay_samples(tmp_path, [sample_log(0.1), sample_log(0.2), sample_log(0.3)])
    shutil.rmtree(folder / "tt_sample_2")
    with pytest.raises(RecordError, match="missing"):
        records.offset_samples(folder, count=3)


def test_more_samples_than_asked_fail(tmp_path):
    folder = lay_samples(tmp_path, [sample_log(0.1), sample_log(0.2), sample_log(0.3)])
    with pytest.raises(RecordError, match="extra"):
        records.offset_samples(folder, count=2)


def test_no_offset_runs_fail(tmp_path):
    with pytest.raises(RecordError):
        records.offset_samples(tmp_path / "offset", count=3)


def test_a_failed_search_is_not_read_as_zero(tmp_path):
    failed = (CASES / "records_offset_failed.log").read_text()
    folder = lay_samples(tmp_path, [sample_log(0.1), failed, sample_log(0.3)])
    with pytest.raises(RecordError, match="not offset_mv"):
        records.offset_samples(folder, count=3)


@pytest.mark.parametrize("text", ["", "offset_mv = 0.3x\n", "offset_mv = nan\n", "offset_mv =\n",
                                  "offset_mv = 0.3\ndecision 14: vin - vth = +0.3 mV, dout = 1\n"])
def test_garbled_sample_logs_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        records.offset_of(log)


def test_a_sample_without_its_log_fails(tmp_path):
    folder = lay_samples(tmp_path, [sample_log(0.1), sample_log(0.2)])
    (folder / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(RecordError, match="no log"):
        records.offset_samples(folder, count=2)


# OFFSET STATISTICS
def test_spread_known_answer():
    # sample standard deviation of 1, 2, 3, 6 is sqrt(14/3)
    result = records.spread([1.0, 2.0, 3.0, 6.0])
    assert result.mean == pytest.approx(3.0, abs=1e-12)
    assert result.sigma == pytest.approx(math.sqrt(14 / 3), rel=1e-9)
    assert result.bound == pytest.approx(3.0 + 3 * math.sqrt(14 / 3), rel=1e-9)


def test_a_negative_mean_counts_by_its_magnitude():
    result = records.spread([-1.0, -2.0, -3.0, -6.0])
    assert result.mean == pytest.approx(-3.0, abs=1e-12)
    assert result.bound == pytest.approx(3.0 + 3 * math.sqrt(14 / 3), rel=1e-9)


@pytest.mark.parametrize("values, largest, sample", [
    ([0.5, -0.7], -0.7, 2), ([-0.7, 0.5], -0.7, 1),
    ([-0.5, 0.7], 0.7, 2), ([0.7, -0.5], 0.7, 1)])
def test_the_largest_sample_keeps_its_sign(values, largest, sample):
    result = records.spread(values)
    assert (result.largest, result.largest_sample) == (largest, sample)


def test_one_sample_has_no_spread():
    with pytest.raises(RecordError):
        records.spread([0.3])


# MODEL AND NOISE RUNS
def test_model_and_noise_runs_are_read(tmp_path):
    lay_run(tmp_path, "model", "tt", "records_model.json")
    lay_run(tmp_path, "noise", "tt", "records_noise.json")
    assert records.model_run(tmp_path, "tt")["model_threshold_mv"] == pytest.approx(0.1)
    assert records.noise_run(tmp_path, "tt")["noise_uv"] == pytest.approx(200.0)


def test_a_missing_run_fails(tmp_path):
    lay_run(tmp_path, "model", "tt", "records_model.json")
    with pytest.raises(RecordError, match="no record"):
        records.noise_run(tmp_path, "tt")
    with pytest.raises(RecordError, match="no record"):
        records.model_run(tmp_path, "ss_cold")


def test_a_garbled_record_fails(tmp_path):
    lay_run(tmp_path, "model", "tt", "records_model_garbled.json")
    with pytest.raises(RecordError, match="unreadable"):
        records.model_run(tmp_path, "tt")


@pytest.mark.parametrize("old, new", [
    ('"noise_uv": 200.0', '"noise_uv": NaN'), ('"noise_uv": 200.0', '"noise_uv": 0.0'),
    ('"noise_uv": 200.0', '"noise_uv": "200"x'), ('"noise_uv": 200.0', '"noise": 200.0'),
    ('"noise_uv": 200.0', '"noise_uv": true'), ('"noise_uv": 200.0', '"noise_uv": "200"'),
    ('"corner": "tt"', '"corner": "ff_hot"')])
def test_a_bad_noise_record_fails(tmp_path, old, new):
    run = lay_run(tmp_path, "noise", "tt", "records_noise.json")
    text = (run / "noise.json").read_text()
    assert old in text
    (run / "noise.json").write_text(text.replace(old, new))
    with pytest.raises(RecordError):
        records.noise_run(tmp_path, "tt")


def test_a_model_record_without_its_threshold_fails(tmp_path):
    run = lay_run(tmp_path, "model", "tt", "records_model.json")
    text = (run / "model.json").read_text().replace('"model_threshold_mv": 0.1', '"model_threshold_mv": null')
    (run / "model.json").write_text(text)
    with pytest.raises(RecordError):
        records.model_run(tmp_path, "tt")


# S-CURVES
def known_curve(tmp_path):
    lay_run(tmp_path, "model", "tt", "records_model.json")
    lay_run(tmp_path, "noise", "tt", "records_noise.json")
    return records.curves(tmp_path, ["tt"])[0]


def test_scurve_known_answer(tmp_path):
    # threshold 0.1 mV and 200 uV rms: 0.3 mV lies one sigma above, where P = 0.8413
    result = known_curve(tmp_path)
    assert result.sigma_mv == pytest.approx(0.2)
    assert result.differences_mv[0] == pytest.approx(-0.7)
    assert result.differences_mv[-1] == pytest.approx(0.9)
    index = min(range(len(result.differences_mv)), key=lambda at: abs(result.differences_mv[at] - 0.3))
    assert result.differences_mv[index] == pytest.approx(0.3)
    assert result.probabilities[index] == pytest.approx(0.8413, abs=1e-4)
    assert result.probabilities[len(result.probabilities) // 2] == pytest.approx(0.5, abs=1e-12)


def test_the_record_follows_the_analytic_curve(tmp_path):
    result = known_curve(tmp_path)
    # 2000 decisions a point: 3 binomial sigma is under 0.034
    assert max(abs(fraction - probability) for fraction, probability
               in zip(result.fractions, result.probabilities)) < 0.034
    assert result.fractions[0] < 0.01 and result.fractions[-1] > 0.99


def test_the_record_repeats_with_its_seed(tmp_path):
    assert known_curve(tmp_path).fractions == known_curve(tmp_path).fractions


# SUPPLY CURRENTS
def lay_sweep(folder, bench, corner, log, case, temperatures):
    for temperature in temperatures:
        run = folder / "spec" / bench / f"{corner}_temp_{temperature}"
        run.mkdir(parents=True)
        shutil.copy(CASES / case, run / log)


def test_a_sweep_is_read_at_each_temperature(tmp_path):
    lay_sweep(tmp_path, "active", "tt", "run.log", "records_active_run.log", ["-40.0", "27.0", "85.0", "125.0"])
    result = records.sweep(tmp_path, "active", "tt", "run.log", ["avdd_ua", "dvdd_ua"])
    assert list(result) == [-40.0, 27.0, 85.0, 125.0]
    assert result[27.0] == {"avdd_ua": pytest.approx(150.018), "dvdd_ua": pytest.approx(3.04468)}


def test_a_missing_temperature_fails(tmp_path):
    lay_sweep(tmp_path, "pd", "ff_hot", "post.log", "records_pd_post.log", ["-40.0", "27.0", "125.0"])
    with pytest.raises(RecordError, match="temperatures"):
        records.sweep(tmp_path, "pd", "ff_hot", "post.log", ["avdd_na"])


def test_a_figure_printed_twice_or_never_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("avdd_ua = 150.0\navdd_ua = 151.0\n")
    with pytest.raises(RecordError, match="2 times"):
        records.printed(log, "avdd_ua")
    with pytest.raises(RecordError, match="0 times"):
        records.printed(CASES / "records_pd_post.log", "avdd_ua")


# WAKE-UP WAVEFORM
def test_the_wave_deck_writes_its_own_record():
    deck = records.wave_deck((CASES / "records_wake_deck.sp").read_text(), ["v(pd)", "v(valid)"], "wave.txt")
    lines = deck.splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control[1] == "save v(pd) v(valid)"
    assert control[-1] == "wrdata wave.txt v(pd) v(valid)"
    assert not any("decisions.txt" in line for line in lines)
    assert lines[0] == "* run at tt, 1.8 V, 27 C" and lines[-1] == ".end"


def test_a_deck_without_its_control_section_fails():
    text = (CASES / "records_wake_deck.sp").read_text().replace(".endc\n", "")
    with pytest.raises(RecordError):
        records.wave_deck(text)


# SUMMARY
def lay_records(folder, status="0\n"):
    lay_samples(folder / "offset" / "spec" / "offset",
                [sample_log(0.25 if index % 2 else -0.15) for index in range(records.OFFSET_SAMPLES)])
    for corner in records.CORNERS:
        for bench in ("model", "noise"):
            run = lay_run(folder / "model", bench, corner, f"records_{bench}.json")
            path = run / f"{bench}.json"
            path.write_text(path.read_text().replace('"corner": "tt"', f'"corner": "{corner}"'))
    for name in ("offset", "model"):
        (folder / f"{name}.log").write_text(f"row {name}, met: 1 (at most 3)\nNot a sign-off.\n")
        (folder / f"{name}.status").write_text(status)
    return folder


def test_the_summary_tables_the_runs(tmp_path):
    text = records.summary(lay_records(tmp_path))
    # 150 samples at -0.15 and 150 at +0.25 mV, alternating: mean +0.05 mV, sigma 0.2 * sqrt(300 / 299)
    sigma = 0.2 * math.sqrt(300 / 299)
    assert f"| 300 | +0.0500 | {sigma:.4f} | {0.05 + 3 * sigma:.4f} | +0.2500 (sample 2) |" in text
    assert "| ss_hot | +0.1000 | +0.0925 | 56.9 | 200.0 |" in text
    assert "- row offset, met: 1 (at most 3)" in text
    assert (tmp_path / "offset.csv").read_text().splitlines()[1:3] == ["1,-0.15", "2,0.25"]
    assert len((tmp_path / "scurve.csv").read_text().splitlines()) == 1 + 4 * records.SCURVE_POINTS


def test_a_run_without_its_status_fails(tmp_path):
    lay_records(tmp_path)
    (tmp_path / "model.status").unlink()
    with pytest.raises(RecordError, match="no status"):
        records.summary(tmp_path)


def test_a_failed_sim_is_written_down(tmp_path):
    assert "signoff sim exit status 1" in records.summary(lay_records(tmp_path, "1\n"))
