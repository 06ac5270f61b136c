import pytest

from iguzero.search import SearchError, NgspiceRun, bisect_threshold, read_printed, run_batch


def comparator(threshold):
    return lambda difference: int(difference > threshold)


@pytest.mark.parametrize("threshold", [1.234e-3, -2.5e-3, 0.0, 9.9e-3])
def test_bisection_finds_known_threshold(threshold):
    found = bisect_threshold(comparator(threshold), -10e-3, 10e-3, 11)
    assert found == pytest.approx(threshold, abs=20e-6)


def test_bisection_counts_its_decisions():
    calls = []

    def decide(difference):
        calls.append(difference)
        return int(difference > 1e-3)

    bisect_threshold(decide, -10e-3, 10e-3, 11)
    assert len(calls) == 13
    assert calls[:2] == [-10e-3, 10e-3]


def test_inverted_comparator_fails():
    with pytest.raises(SearchError):
        bisect_threshold(lambda difference: int(difference < 1e-3), -10e-3, 10e-3, 11)


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_comparator_fails(stuck):
    with pytest.raises(SearchError):
        bisect_threshold(lambda difference: stuck, -10e-3, 10e-3, 11)


def test_threshold_outside_bracket_fails():
    with pytest.raises(SearchError):
        bisect_threshold(comparator(12e-3), -10e-3, 10e-3, 11)


def test_empty_bracket_fails():
    with pytest.raises(SearchError):
        bisect_threshold(comparator(0.0), 10e-3, -10e-3, 11)


def test_printed_value():
    assert read_printed(["ngspice 3 -> print v(b)", "v(b) = 1.250000e-03"], "v(b)") == pytest.approx(1.25e-3)


@pytest.mark.parametrize("lines", [[], ["v(b) = "], ["v(b) = one"], ["v(c) = 1.0"]])
def test_printed_value_missing_or_garbled(lines):
    with pytest.raises(SearchError):
        read_printed(lines, "v(b)")


RC_DECK = """rc trial
vd a 0 pulse(0 1 50n 1n 1n 100n 300n)
r1 a b 1k
c1 b 0 1p
.end
"""


def test_run_stops_and_alters(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.replace("pulse(0 1 50n 1n 1n 100n 300n)", "dc 0"))
    with NgspiceRun(deck, tmp_path, tmp_path / "log", end=200e-9, step=0.1e-9) as ngspice:
        ngspice.run_to(20e-9)
        assert ngspice.last("v(b)") == pytest.approx(0.0, abs=1e-6)
        ngspice.alter("vd", 0.7)
        ngspice.run_to(60e-9)
        assert ngspice.last("v(b)") == pytest.approx(0.7, abs=1e-4)
        with pytest.raises(SearchError):
            ngspice.run_until_above("v(b)", 5.0)


def test_run_stops_at_an_instant_with_many_digits(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    with NgspiceRun(deck, tmp_path, tmp_path / "log", end=200e-9, step=0.1e-9) as ngspice:
        ngspice.run_to(98.820431e-9)
        assert ngspice.last("time") == pytest.approx(98.820431e-9, abs=1e-15)


def test_run_finds_rising_edge(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    with NgspiceRun(deck, tmp_path, tmp_path / "log", end=400e-9, step=0.1e-9) as ngspice:
        assert ngspice.run_until_above("v(b)", 0.5) == pytest.approx(51.2e-9, abs=0.5e-9)


def test_run_with_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a\n.end\n")
    with pytest.raises(SearchError):
        with NgspiceRun(deck, tmp_path, tmp_path / "log", end=100e-9, step=0.1e-9) as ngspice:
            ngspice.run_to(10e-9)


# BATCH RUNS
def test_batch_run_returns_its_output(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("batch\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"level = $&v(a)\"\n.endc\n.end\n")
    assert "level = 1" in run_batch(deck, tmp_path / "deck.log")
    assert (tmp_path / "deck.log").is_file()


def test_batch_run_with_an_error_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("batch\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nothing + 1\n.endc\n.end\n")
    with pytest.raises(SearchError, match="ngspice"):
        run_batch(deck, tmp_path / "deck.log")
