"""The whole circuit rearranged for the model's block runs.

The rig keeps every device of the whole circuit, in the same order, so that a mismatch
sample draws the same values in a block run as in the threshold search. Only sources,
probes and noiseless hold resistors are added, and the sequencer is replaced by sources.
"""

import re

from iguzero.loop import LoopError, add_lines, break_loop
from iguzero.search import SearchError

PHASES = ["en", "res1", "res2", "track", "cmp", "latch"]

# HIERARCHY OF THE HARNESS
CORE = "xbench.xdut.xcore"
AMP_CORE = f"{CORE}.xamp"
NODES = {
    "cap": f"{AMP_CORE}.cap",
    "ampin1": f"{AMP_CORE}.ampin1",
    "out1": f"{AMP_CORE}.out1",
    "ampin2": f"{AMP_CORE}.ampin2",
    "out2": f"{CORE}.out2",
    "vamp": "vamp",
    "q": "xbench.xdut.q",
    "vref_filtered": f"{CORE}.xlatch.vref_f",
    "vbn": f"{CORE}.vbn",
}
LATCH_PROBE = f"v.{CORE}.vlatch_probe"

# Both loops are broken at the amplifier's input gate by a 0 V source, which carries the
# loop-gain probes and is a plain wire otherwise.
LOOPS = {1: ("ampin1", "gate1", "ota1", "out1"), 2: ("ampin2", "gate2", "ota2", "out2")}
INVERTING_INPUT = 3   # avdd avss inp inn out ...

# Junction leakage on ampin1 reaches 10 pA at 125 C, which moves a hold of 1 GOhm by 10 mV,
# so the hold is 100 MOhm. Across Cfb1 (133 fF) it puts a pole near 12 kHz, where the
# double-sampling weight is below 1e-4.
HOLD_OHM = 1e8

CAP_GROUND = 1e-6   # F, holds cap at ac ground in the compare noise runs

LATCH_LINE = "xlatch avdd avss out2 vamp latch_g q latch"


def node(name):
    return f"v({NODES[name]})"


def sequencer_stand_in(phases):
    """Sequencer subcircuit whose phase outputs are DC sources.

    phases maps each phase to a level (0 or 1) or to a parameter name whose value is the level.
    """
    if sorted(phases) != sorted(PHASES):
        raise SearchError(f"the stand-in needs exactly the phases {', '.join(PHASES)}")
    lines = [".subckt sequencer dvdd dvss clk4 pd q en res1 res2 track cmp latch dout valid"]
    for phase in PHASES:
        value = phases[phase]
        if not (isinstance(value, (int, float)) or value.isidentifier()):
            raise SearchError(f"cannot read the {phase} phase '{value}'")
        lines.append(f"v{phase} {phase} dvss dc {{{value}*dvdd}}")
    lines += ["rdout dout dvss 1meg", "rvalid valid dvss 1meg", ".ends sequencer"]
    return "\n".join(lines) + "\n"


RTL_LINE = re.compile(r"^acore\s+\[[^\]]*\]\s+\[([^\]]*)\]\s+sequencer_rtl\s*$", re.IGNORECASE)


def sequencer_schedule(text, schedule):
    """The sequencer's subcircuit with its RTL replaced by a schedule file of phase states.

    The bridges from the digital states to the phase nets are kept as they are. ngspice takes
    its time steps around the switch edges from them, and the charge that the switches inject
    in a run follows those steps: with plain PWL sources in their place the threshold gate
    kicked out1 by -16.9 mV instead of -10.6 mV.
    Returns the text and the digital outputs in their order, which the schedule must follow.
    """
    lines, outputs = [], None
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        word = line.split()[0].lower() if line.split() else ""
        match = RTL_LINE.match(line.strip())
        if match:
            outputs = match.group(1).split()
            lines.append(f"acore [{' '.join(outputs)}] schedule")
        elif word == "ain" or (word == ".model" and line.split()[1].lower() in ("sequencer_in", "sequencer_rtl")):
            continue
        else:
            lines.append(line)
    if outputs is None:
        raise SearchError("the sequencer has no RTL instance to replace")
    lines.insert(len(lines) - 1, f'.model schedule d_source(input_file="{schedule}")')
    if not lines[-1].lower().startswith(".ends"):
        raise SearchError("the sequencer does not end with .ends")
    return "\n".join(lines) + "\n", outputs


def schedule_text(intervals, outputs):
    """d_source lines: each output is 1 over its (start, end) intervals and 0 elsewhere."""
    unknown = set(intervals) - {output[:-2] for output in outputs}
    if unknown:
        raise SearchError(f"the schedule names phases the sequencer lacks: {', '.join(sorted(unknown))}")
    # whole picoseconds, because d_source refuses two lines at the same time
    spans = {name: [(round(start * 1e12), round(end * 1e12)) for start, end in pairs]
             for name, pairs in intervals.items()}
    times = sorted({0, *(edge for pairs in spans.values() for pair in pairs for edge in pair)})
    lines = []
    for time in times:
        states = []
        for output in outputs:
            pairs = spans.get(output[:-2], [])
            states.append("1s" if any(start <= time < end for start, end in pairs) else "0s")
        lines.append(f"{time * 1e-12:.12e} {' '.join(states)}")
    return "\n".join(lines) + "\n"


def amp_core_rig(netlist):
    """Cell netlist with both reset loops broken at their input gates and held by resistors."""
    lines = []
    for index, (net, gate, amplifier, output) in LOOPS.items():
        try:
            netlist = break_loop(netlist, "amp_core", net, gate, amplifier, INVERTING_INPUT,
                                 ports=False)
        except LoopError as error:
            raise SearchError(str(error)) from None
        lines += [
            f"vprobe{index} {net} {gate} dc 0 ac {{probe{index}_v}}",
            f"iprobe{index} 0 {net} dc 0 ac {{probe{index}_i}}",
            f"rhold{index} {net} {output} {HOLD_OHM:g} noisy=0",
        ]
    lines.append(f"cground cap 0 {{cap_ground ? {CAP_GROUND:g} : 1e-18}}")
    return add_lines(netlist, "amp_core", ["* MODEL RIG PROBES", *lines])


def core_rig(text, latch_probe):
    """core.spice with, when asked, a probe source in series with the latch's + input.

    The latch then sees out2 through AMP2's own output impedance, so that its kickback
    acts on its trip point as it does in a decision.
    """
    if text.count(LATCH_LINE) != 1:
        raise SearchError(f"core.spice does not hold the line '{LATCH_LINE}' exactly once")
    if not latch_probe:
        return text
    return text.replace(LATCH_LINE, "xlatch avdd avss latch_in vamp latch_g q latch\n"
                                    "vlatch_probe latch_in out2 dc 0")
