import math
from pathlib import Path

import pytest

from iguzero import blocks, rig
from iguzero.search import SearchError

CASES = Path(__file__).resolve().parent / "cases"


# RESULTS OF A RUN
def test_results_are_read_by_name():
    text = "noise\ngain1 = 7.91\nbandwidth1_hz = 1.27E+07\nother = 3\n"
    assert blocks.read_results(text, ["gain1", "bandwidth1_hz"]) == {"gain1": 7.91, "bandwidth1_hz": 1.27e7}


@pytest.mark.parametrize("text, message", [
    ("gain1 = 7.91\n", "printed no gain2"),
    ("gain1 = 7.91\ngain2 = \n", "printed no gain2"),
    ("gain1 = 7.91\ngain2 = abc\n", "cannot read"),
    ("gain1 = 7.91\ngain2 = nan\n", "not a finite number"),
    ("gain1 = 7.91\ngain2 = 7.7\ngain2 = 7.8\n", "printed twice"),
])
def test_missing_or_garbled_results_fail(text, message):
    with pytest.raises(SearchError, match=message):
        blocks.read_results(text, ["gain1", "gain2"])


def test_spectrum_is_read(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e+01  2.5e-06 \n 1.0e+02  1.5e-06 \n")
    assert blocks.read_spectrum(path) == [(10.0, 2.5e-6), (100.0, 1.5e-6)]


@pytest.mark.parametrize("text", [
    "", " 1.0e+01  2.5e-06 \n", " 1.0e+02  2.5e-06 \n 1.0e+01  1.5e-06 \n",
    " 1.0e+01  abc \n 1.0e+02  1.5e-06 \n", " 1.0e+01  nan \n 1.0e+02  1.5e-06 \n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(SearchError):
        blocks.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(SearchError, match="was not written"):
        blocks.read_spectrum(tmp_path / "spectrum.txt")


# JUDGING THE SMALL-SIGNAL RUN
def sound_run():
    figures = {"reset_out1_v": 0.9000, "compare_out1_v": 0.9010, "reset_out2_v": 1e-4,
               "compare_out2_v": 2e-4, "bandwidth1_hz": 1.3e7, "bandwidth2_hz": 2.6e7}
    for loop in ("amp1_reset", "amp2_reset", "amp1_compare", "amp2_compare"):
        figures[f"{loop}_crossover_hz"] = 2e7
    for run, vectors in RESISTORS.items():
        for number in range(len(vectors)):
            figures[f"{run}_resistor{number}_v"] = 4e-5
    return figures


RESISTORS = {"latch_filter": ["onoise_total_r.x10.x0.rbody"],
             "bias_line": ["onoise_total_r.x11.x0.rbody", "onoise_total_r.x12.rbody"]}


def test_a_sound_run_passes():
    blocks.judge_small_signal(sound_run(), RESISTORS)


@pytest.mark.parametrize("name, value, message", [
    ("compare_out1_v", 0.9100, "out1 moves by 10.0 mV"),
    ("compare_out1_v", 0.8900, "out1 moves by -10.0 mV"),
    ("compare_out2_v", 0.0101, "out2 moves"),
    ("amp2_compare_crossover_hz", 0.0, "no crossover"),
    ("bandwidth1_hz", 1e5, "below the midband"),
    ("latch_filter_resistor0_v", 0.0, "makes no noise"),
    ("bias_line_resistor1_v", 0.0, "makes no noise"),
])
def test_an_untrustworthy_run_fails(name, value, message):
    figures = sound_run()
    figures[name] = value
    with pytest.raises(SearchError, match=message):
        blocks.judge_small_signal(figures, RESISTORS)


def test_resistor_noise_is_not_judged_without_noise_runs():
    figures = sound_run()
    figures["latch_filter_resistor0_v"] = 0.0
    blocks.judge_small_signal(figures, RESISTORS, noise_runs=False)


# CAPACITORS FROM THE NETLIST
def test_capacitors_between_two_nets_of_the_flat_core():
    netlist = (CASES / "core_flat.spice").read_text()
    found = blocks.capacitor_lines(netlist, "core", "xamp_cap", "xamp_ampin1")
    assert [words[0] for words in found] == ["X4", "C0"]
    found = blocks.capacitor_lines(netlist, "core", "res1_g", "xamp_ampin1")
    assert [words[0] for words in found] == ["C1"]
    assert blocks.capacitor_lines(netlist, "core", "xamp_out1", "xamp_ampin2") == []


def test_capacitors_of_a_hierarchical_array():
    netlist = """.subckt caps1 cap ampin out avss
XCI1 ampin cap sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
XCI2 ampin cap sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
XCF ampin out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
XM1 ampin cap out avss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends caps1
"""
    assert len(blocks.capacitor_lines(netlist, "caps1", "cap", "ampin")) == 2
    assert len(blocks.capacitor_lines(netlist, "caps1", "ampin", "out")) == 1


# RIG
def test_stand_in_drives_every_phase():
    text = rig.sequencer_stand_in({"en": 1, "res1": "reset", "res2": "reset", "track": "reset",
                                   "cmp": "compare", "latch": 0})
    assert text.startswith(".subckt sequencer dvdd dvss clk4 pd q en res1 res2 track cmp latch dout valid")
    assert "ven en dvss dc {1*dvdd}" in text
    assert "vres1 res1 dvss dc {reset*dvdd}" in text
    assert "vlatch latch dvss dc {0*dvdd}" in text


@pytest.mark.parametrize("phases", [
    {"en": 1, "res1": 1, "res2": 1, "track": 1, "cmp": 0},
    {"en": 1, "res1": 1, "res2": 1, "track": 1, "cmp": 0, "latch": "sin(0 1 1meg)"},
])
def test_stand_in_with_a_missing_or_unknown_phase_fails(phases):
    with pytest.raises(SearchError):
        rig.sequencer_stand_in(phases)


def test_rig_breaks_both_loops_and_the_latch_input_inside_the_flat_core():
    text = rig.core_rig((CASES / "core_flat.spice").read_text())
    assert "X0 xamp_xamp1_f2 gate1 xamp_xamp1_tail avss" in text
    assert "X2 xamp_xamp1_f2 gate1 xamp_xamp1_tail avss" in text
    assert "X5 xamp_xamp2_f2 gate2 xamp_xamp2_tail avss" in text
    assert "X7 xlatch_drain_p latch_in xlatch_tail avss" in text
    assert "X8 latch_g latch_in latch_g avss" in text
    assert "X9 xlatch_drain_m xlatch_vref_f xlatch_tail avss" in text, "the - input stays"
    assert "X3 xamp_out1 res1_g xamp_ampin1 avss" in text, "the switch's source stays on ampin1"
    assert "vprobe1 xamp_ampin1 gate1 dc 0 ac {probe1_v}" in text
    assert "rhold2 xamp_ampin2 out2 1e+08 noisy=0" in text
    assert "vlatch_probe latch_in out2 dc 0" in text
    assert "cground xamp_cap 0" in text
    assert text.index("vprobe1") < text.index(".ends core")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.endswith("track cmp latch q"), "the core keeps its ports"


def test_devices_keep_their_order_in_the_rig():
    netlist = (CASES / "core_flat.spice").read_text()
    order = [line.split()[0] for line in rig.core_rig(netlist).splitlines() if line[:1] in "XC"]
    assert order == [f"X{number}" for number in range(13)] + ["C0", "C1"]


@pytest.mark.parametrize("netlist, message", [
    (".subckt core a b\nR1 a b 1k\n.ends core\n", "no input gate"),
    (".subckt core avdd avss vin\nxamp avdd avss vin amp_core\nxlatch avdd avss out2 vamp latch_g q latch\n"
     ".ends core\n", "no input gate"),
    (".subckt amp_core a b\nX0 a ampin1 b b sky130_fd_pr__nfet_01v8\n.ends amp_core\n", "no subcircuit core"),
])
def test_rig_needs_the_flat_core(netlist, message):
    with pytest.raises(SearchError, match=message):
        rig.core_rig(netlist)


def test_poly_resistors_are_found_by_their_nets():
    vectors = rig.resistor_vectors((CASES / "core_flat.spice").read_text())
    assert vectors == {"latch_filter": ["onoise_total_r.xbench.xdut.xcore.x10.x0.rbody"],
                       "bias_line": ["onoise_total_r.xbench.xdut.xcore.x11.x0.rbody",
                                     "onoise_total_r.xbench.xdut.xcore.x12.rbody"]}


def test_a_missing_poly_resistor_fails():
    netlist = (CASES / "core_flat.spice").read_text().replace("X10 xlatch_vref_f vamp", "X10 vamp vamp")
    with pytest.raises(SearchError, match="no poly resistor on xlatch_vref_f"):
        rig.resistor_vectors(netlist)


# PHASES OF THE RELEASE RUN
def level_at(intervals, time):
    return int(any(start <= time < end for start, end in intervals))


def test_release_phases_follow_the_sequencer_in_each_cycle():
    phases = blocks.release_intervals()
    assert level_at(phases["res1"], blocks.RES1_OPEN - 5e-9) == 1
    assert level_at(phases["res1"], blocks.RES1_OPEN + 5e-9) == 0
    assert level_at(phases["res2"], blocks.RES1_OPEN + 5e-9) == 1
    start = blocks.CYCLES_START + 3 * blocks.CYCLE
    expected = {  # half-slot: res1 res2 track cmp latch
        0: (1, 1, 1, 0, 0), 3: (0, 1, 1, 0, 0), 4: (0, 0, 1, 0, 0), 5: (0, 0, 0, 1, 0),
        7: (0, 0, 0, 1, 1)}
    for slot, levels in expected.items():
        instant = start + (slot + 0.5) * blocks.SLOT
        assert tuple(level_at(phases[name], instant) for name in ("res1", "res2", "track", "cmp", "latch")) == levels


# SCHEDULE OF THE SEQUENCER'S BRIDGES
SEQUENCER = (Path(__file__).resolve().parent.parent / "spice" / "sequencer.spice").read_text()


def test_schedule_replaces_the_rtl_and_keeps_the_bridges():
    text, outputs = rig.sequencer_schedule(SEQUENCER, "release_schedule.txt")
    assert outputs == ["en_d", "res1_d", "res2_d", "track_d", "cmp_d", "latch_d", "dout_d", "valid_d"]
    assert "d_cosim" not in text and "adc_bridge" not in text
    assert '.model schedule d_source(input_file="release_schedule.txt")' in text
    assert "dac_bridge" in text and "bres1 res1 dvss v = v(res1_n) * v(dvdd, dvss)" in text
    assert text.rstrip().endswith(".ends sequencer")


def test_schedule_without_rtl_fails():
    with pytest.raises(SearchError, match="no RTL"):
        rig.sequencer_schedule(".subckt sequencer a\n.ends sequencer\n", "schedule.txt")


def test_schedule_states_at_each_edge():
    outputs = ["en_d", "res1_d", "latch_d"]
    text = rig.schedule_text({"en": [(20e-9, 1e-6)], "res1": [(0, 75e-9), (200e-9, 275e-9)]}, outputs)
    assert [line.split()[1:] for line in text.splitlines()] == [
        ["0s", "1s", "0s"], ["1s", "1s", "0s"], ["1s", "0s", "0s"], ["1s", "1s", "0s"], ["1s", "0s", "0s"], ["0s", "0s", "0s"]]
    assert [float(line.split()[0]) for line in text.splitlines()] == [0, 20e-9, 75e-9, 200e-9, 275e-9, 1e-6]
    assert text.startswith("0.000000000000e+00 ")
    with pytest.raises(SearchError, match="lacks"):
        rig.schedule_text({"clock": [(0, 1e-9)]}, outputs)
