import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from iguzero.decisions import RecordError, crossings, decisions, read_record, wake_up

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "decisions.py"
SUPPLY = 1.8


def write_record(path, time, **columns):
    names = ["time"] + [f"v({name})" for name in columns]
    rows = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def steps(time, changes, initial=0.0):
    """Piecewise-constant logic waveform with 1 ns edges: changes is [(instant, level)]."""
    signal = np.full_like(time, initial)
    for instant, level in changes:
        previous = signal.copy()
        ramp = np.clip((time - instant) / 1e-9, 0, 1)
        signal = previous + (level - previous) * ramp * (time >= instant)
    return signal


def pattern_record(path, expected, registered, valid_from=150e-9):
    """Decisions every 200 ns: dout registered at 200 ns * k, strobe 100 ns later."""
    time = np.arange(0, 200e-9 * (len(expected) + 1), 0.5e-9)
    strobe = steps(time, [(c, v) for k in range(len(expected))
                          for c, v in ((200e-9 * (k + 1) + 90e-9, 1.0), (200e-9 * (k + 1) + 110e-9, 0.0))])
    expect = steps(time, [(200e-9 * (k + 1), float(e)) for k, e in enumerate(expected)])
    dout = steps(time, [(200e-9 * (k + 1), SUPPLY * d) for k, d in enumerate(registered)])
    valid = steps(time, [(valid_from, SUPPLY)]) if valid_from is not None else np.zeros_like(time)
    return write_record(path, time, dvdd=np.full_like(time, SUPPLY), strobe=strobe,
                        expect=expect, dout=dout, valid=valid)


def test_every_decision_right(tmp_path):
    result = decisions(read_record(pattern_record(tmp_path / "r.txt", [1, 0, 1, 1], [1, 0, 1, 1])))
    assert [d.expected for d in result] == [1, 0, 1, 1]
    assert sum(d.wrong for d in result) == 0


def test_one_wrong_decision_counts_once(tmp_path):
    result = decisions(read_record(pattern_record(tmp_path / "r.txt", [1, 0, 1, 1], [1, 1, 1, 1])))
    assert [d.wrong for d in result] == [False, True, False, False]


def test_valid_never_rising_makes_every_decision_wrong(tmp_path):
    record = pattern_record(tmp_path / "r.txt", [0, 1, 0], [0, 1, 0], valid_from=None)
    assert sum(d.wrong for d in decisions(read_record(record))) == 3


def test_valid_rising_late_misses_the_first_decision(tmp_path):
    record = pattern_record(tmp_path / "r.txt", [0, 1, 0], [0, 1, 0], valid_from=350e-9)
    assert [d.wrong for d in decisions(read_record(record))] == [True, False, False]


def test_no_strobe_fails(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    zero = np.zeros_like(time)
    record = write_record(tmp_path / "r.txt", time, dvdd=zero + SUPPLY, strobe=zero, expect=zero,
                          dout=zero, valid=zero)
    with pytest.raises(RecordError):
        decisions(read_record(record))


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25) == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def wake_record(path, release, rise, dout_level, expect_level):
    time = np.arange(0, 2e-6, 0.5e-9)
    pd = steps(time, [(release, 0.0)], initial=SUPPLY)
    valid = steps(time, [(rise, SUPPLY)])
    dout = steps(time, [(rise, SUPPLY * dout_level)])
    return write_record(path, time, dvdd=np.full_like(time, SUPPLY), pd=pd, valid=valid,
                        dout=dout, expect=np.full_like(time, float(expect_level)))


def test_wake_time_known(tmp_path):
    delay, correct = wake_up(read_record(wake_record(tmp_path / "w.txt", 100e-9, 900e-9, 1, 1)))
    assert delay == pytest.approx(800e-9, abs=2e-9)
    assert correct


def test_wake_first_valid_decision_wrong(tmp_path):
    _, correct = wake_up(read_record(wake_record(tmp_path / "w.txt", 100e-9, 900e-9, 1, 0)))
    assert not correct


def test_wake_script_fails_on_wrong_first_decision(tmp_path):
    record = wake_record(tmp_path / "w.txt", 100e-9, 900e-9, 0, 1)
    run = subprocess.run([sys.executable, SCRIPT, "wake", "--record", record], capture_output=True, text=True)
    assert run.returncode != 0
    assert "wake_us" not in run.stdout


def test_wake_without_valid_fails(tmp_path):
    time = np.arange(0, 2e-6, 1e-9)
    record = write_record(tmp_path / "w.txt", time, dvdd=np.full_like(time, SUPPLY),
                          pd=steps(time, [(100e-9, 0.0)], initial=SUPPLY), valid=np.zeros_like(time),
                          dout=np.zeros_like(time), expect=np.zeros_like(time))
    with pytest.raises(RecordError):
        wake_up(read_record(record))


@pytest.mark.parametrize("name", ["garbled_record.txt", "truncated_record.txt", "absent.txt"])
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        read_record(CASES / name)


def test_count_script_prints_wrong(tmp_path):
    record = pattern_record(tmp_path / "r.txt", [1, 0], [0, 0])
    run = subprocess.run([sys.executable, SCRIPT, "count", "--record", record], capture_output=True, text=True)
    assert run.returncode == 0
    assert "wrong = 1" in run.stdout.splitlines()


@pytest.mark.parametrize("first, second", [(12.5, 40.0), (40.0, 12.5)])
def test_worst_picks_the_larger_in_either_order(tmp_path, first, second):
    log = tmp_path / "run.log"
    log.write_text(f"avdd_run_na = {first}\nsome other line\navdd_stop_na = {second}\n")
    run = subprocess.run([sys.executable, SCRIPT, "worst", "--log", log, "--name", "avdd_na",
                          "--of", "avdd_run_na", "avdd_stop_na"], capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.strip() == "avdd_na = 40"


@pytest.mark.parametrize("text", ["avdd_run_na = 12.5\n", None])
def test_worst_fails_on_a_missing_figure(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    run = subprocess.run([sys.executable, SCRIPT, "worst", "--log", log, "--name", "avdd_na",
                          "--of", "avdd_run_na", "avdd_stop_na"], capture_output=True, text=True)
    assert run.returncode != 0


def test_worst_fails_on_a_garbled_figure():
    run = subprocess.run([sys.executable, SCRIPT, "worst", "--log", CASES / "pd_log_garbled.txt",
                          "--name", "avdd_na", "--of", "avdd_run_na", "avdd_stop_na"],
                         capture_output=True, text=True)
    assert run.returncode != 0


@pytest.mark.parametrize("first, second", [(3, 7), (7, 3)])
def test_worst_keeps_each_group_apart(tmp_path, first, second):
    log = tmp_path / "run.log"
    log.write_text(f"avdd_run_na = {first}\navdd_stop_na = {second}\n"
                   f"dvdd_run_na = {second * 100}\ndvdd_stop_na = {first * 100}\n")
    run = subprocess.run([sys.executable, SCRIPT, "worst", "--log", log,
                          "--name", "avdd_na", "--of", "avdd_run_na", "avdd_stop_na",
                          "--name", "dvdd_na", "--of", "dvdd_run_na", "dvdd_stop_na"],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.split("\n")[:2] == ["avdd_na = 7", "dvdd_na = 700"]


def test_worst_fails_on_a_name_without_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("avdd_run_na = 3\navdd_stop_na = 7\n")
    run = subprocess.run([sys.executable, SCRIPT, "worst", "--log", log,
                          "--name", "avdd_na", "--of", "avdd_run_na", "avdd_stop_na",
                          "--name", "dvdd_na"], capture_output=True, text=True)
    assert run.returncode != 0
