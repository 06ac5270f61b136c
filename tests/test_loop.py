import importlib.util
from pathlib import Path

import pytest

from iguzero.loop import LoopError, break_loop, logical_lines

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def core_lines(text):
    lines = logical_lines(text)
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt amp_core"))
    return lines[start:]


# HIERARCHICAL CORE
@pytest.mark.parametrize("net, gate, amplifier, instance", [
    ("ampin1", "gate1", "ota1", "xamp1 avdd avss vamp gate1 out1 vbn vcn vcp vbp ota1"),
    ("ampin2", "gate2", "ota2", "xamp2 avdd avss vamp gate2 out2 vbn vcn vcp vbp ota2"),
])
def test_schematic_breaks_at_the_inverting_input(net, gate, amplifier, instance):
    text = (CASES / "loop_hierarchical.spice").read_text()
    lines = core_lines(break_loop(text, "amp_core", net, gate, amplifier, 3))
    assert lines[0].endswith(f"res2_g res2_gb out2 {net} {gate}")
    assert instance in lines
    assert sum(gate in line.split() for line in lines) == 2
    assert f"xsfb{amplifier[-1]} {net} out{amplifier[-1]} res{amplifier[-1]}_g res{amplifier[-1]}_gb " \
           f"avdd avss {'tgate' if amplifier == 'ota1' else 'tgate_small'}" in lines


def test_other_subcircuits_keep_their_quoted_parameters():
    text = (CASES / "loop_hierarchical.spice").read_text()
    result = break_loop(text, "amp_core", "ampin1", "gate1", "ota1", 3)
    assert "XM2 f2 inn tail avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 " \
           "ad='int((nf+1)/2) * W/nf * 0.29'" in result


# FLAT CORE
def test_extracted_core_moves_only_the_input_gates():
    text = (CASES / "loop_flat.spice").read_text()
    lines = core_lines(break_loop(text, "amp_core", "ampin1", "gate1", "ota1", 3))
    moved = [line for line in lines if " gate1 " in line]
    assert [line.split()[0] for line in moved] == ["X0", "X2"]
    assert all(line.split()[2] == "gate1" for line in moved)
    assert "X3 out1 res1_g ampin1 avss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 " \
           "ps=2.58 w=1 l=0.15" in lines
    assert "X1 xamp1_f1 vamp xamp1_tail avss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 " \
           "ps=8.58 w=4 l=0.5" in lines
    assert "X4 ampin1 cap sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75" in lines
    assert "Cw0 ampin1 res1_g 2.1e-16" in lines


def test_second_stage_break_leaves_the_first_alone():
    text = (CASES / "loop_flat.spice").read_text()
    lines = core_lines(break_loop(text, "amp_core", "ampin2", "gate2", "ota2", 3))
    assert [line.split()[0] for line in lines if " gate2 " in line] == ["X5"]
    assert sum(" ampin1 " in f" {line} " for line in lines) == 5


# FAILURES
@pytest.mark.parametrize("text", [
    "",
    ".subckt other a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends other\n",
    ".subckt amp_core a ampin1\nX0 a ampin1 c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends amp_core\n",
    ".subckt amp_core a b\nX0 a ampin1 c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ".subckt amp_core a b\nX0 ampin1 a c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends amp_core\n",
    ".subckt amp_core a b\n.ends amp_core\n.subckt amp_core a b\n.ends amp_core\n",
    "+ a continuation first\n",
])
def test_a_netlist_without_a_clear_break_fails(text):
    with pytest.raises(LoopError):
        break_loop(text, "amp_core", "ampin1", "gate1", "ota1", 3)


# RESULTS OF THE RUN
def log(standard=85.0, stiff=72.0, output=0.9):
    lines = []
    for source, margin in (("standard", standard), ("stiff", stiff)):
        lines += [f"{source}: output_v = {output}", f"{source}: pm_deg = {margin}",
                  f"{source}: ugf_mhz = 40", f"{source}: loop_gain_db = 63"]
    return "\n".join(lines)


@pytest.mark.parametrize("standard, stiff", [(85.0, 72.0), (72.0, 85.0)])
def test_both_sources_are_read(standard, stiff):
    found = bench.results(log(standard, stiff))
    assert found["standard", "pm_deg"] == standard
    assert found["stiff", "pm_deg"] == stiff


@pytest.mark.parametrize("text", [
    log().replace("stiff: pm_deg = 72.0", ""),
    log().replace("stiff: pm_deg = 72.0", "stiff: pm_deg = nan?"),
    log().replace("stiff: pm_deg = 72.0", "stiff: pm_deg = nan"),
    log(output=1.62),
    log(output=0.0),
    "",
])
def test_a_missing_garbled_or_saturated_run_fails(text):
    with pytest.raises(LoopError):
        bench.results(text)
