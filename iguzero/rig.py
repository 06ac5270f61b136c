"""The whole circuit rearranged for the model's block runs.

The rig keeps every device of the whole circuit, in the same order, so that a mismatch
sample draws the same values in a block run as in the threshold search. Only sources,
probes and noiseless hold resistors are added, and the sequencer is replaced by sources.
"""

import re

from iguzero.loop import WORD, LoopError, add_lines, break_loop, logical_lines, nodes_and_model
from iguzero.search import SearchError

PHASES = ["en", "res1", "res2", "track", "cmp", "latch"]

# NETS OF THE FLAT CORE
# The core is simulated from its flat extraction, which keeps the names of core.spice with
# an inner net x1/n written x1_n, so probes and loop breaks are found by those names.
CORE = "xbench.xdut.xcore"
CORE_CELL = "core"
NETS = {
    "cap": "xamp_cap",
    "ampin1": "xamp_ampin1",
    "out1": "xamp_out1",
    "ampin2": "xamp_ampin2",
    "out2": "out2",
    "vref_filtered": "xlatch_vref_f",
    "vbn": "vbn",
}
NODES = {name: f"{CORE}.{net}" for name, net in NETS.items()}
NODES.update(vamp="vamp", q="xbench.xdut.q")
LATCH_PROBE = f"v.{CORE}.vlatch_probe"

# Both loops are broken at the amplifier's input gate by a 0 V source, which carries the
# loop-gain probes and is a plain wire otherwise. The latch's + input is moved the same way
# behind a 0 V source that the release run sets.
LOOPS = {1: ("ampin1", "gate1", "ota1", "out1"), 2: ("ampin2", "gate2", "ota2", "out2")}
INVERTING_INPUT = 3   # avdd avss inp inn out ...
LATCH_INPUT = 2       # avdd avss inp vref clk q

# Junction leakage on ampin1 reaches 10 pA at 125 C, which moves a hold of 1 GOhm by 10 mV,
# so the hold is 100 MOhm. Across Cfb1 (133 fF) it puts a pole near 12 kHz, where the
# double-sampling weight is below 1e-4.
HOLD_OHM = 1e8

CAP_GROUND = 1e-6   # F, holds cap at ac ground in the compare noise runs

# Poly resistors whose noise the small-signal run checks, found by the nets they touch
RESISTOR_NETS = {
    "latch_filter": ("xlatch_vref_f",),
    "bias_line": ("xbias_r1", "xbias_r2", "xbias_r3"),
}
POLY_RESISTOR = re.compile(r"^sky130_fd_pr__res_high_po(_\d+p\d+)?$", re.IGNORECASE)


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


def core_rig(netlist):
    """Netlist with the flat core's reset loops and latch input broken and probed.

    Only gates move, so every device keeps its place and a mismatch sample draws the same
    values as in the threshold search.
    """
    breaks = [(NETS[net], gate, amplifier, INVERTING_INPUT) for net, gate, amplifier, _ in LOOPS.values()]
    breaks.append((NETS["out2"], "latch_in", "latch", LATCH_INPUT))
    for net, gate, amplifier, port in breaks:
        try:
            netlist = break_loop(netlist, CORE_CELL, net, gate, amplifier, port, ports=False)
        except LoopError as error:
            raise SearchError(str(error)) from None
    lines = []
    for index, (net, gate, _, output) in LOOPS.items():
        lines += [
            f"vprobe{index} {NETS[net]} {gate} dc 0 ac {{probe{index}_v}}",
            f"iprobe{index} 0 {NETS[net]} dc 0 ac {{probe{index}_i}}",
            f"rhold{index} {NETS[net]} {NETS[output]} {HOLD_OHM:g} noisy=0",
        ]
    lines.append(f"vlatch_probe latch_in {NETS['out2']} dc 0")
    lines.append(f"cground {NETS['cap']} 0 {{cap_ground ? {CAP_GROUND:g} : 1e-18}}")
    return add_lines(netlist, CORE_CELL, ["* MODEL RIG PROBES", *lines])


def resistor_vectors(netlist):
    """ngspice's noise vectors of the core's poly resistors on the nets of RESISTOR_NETS.

    The kit's fixed-width resistors wrap the plain one as x0, whose body is rbody.
    """
    vectors = {run: [] for run in RESISTOR_NETS}
    for line in subckt_lines(netlist, CORE_CELL):
        words = WORD.findall(line)
        if words[0][0] not in "xX":
            continue
        try:
            nodes, model = nodes_and_model(words)
        except LoopError as error:
            raise SearchError(str(error)) from None
        match = POLY_RESISTOR.match(model)
        if not match:
            continue
        inner = ".x0" if match.group(1) else ""
        for run, nets in RESISTOR_NETS.items():
            if set(nodes[:2]) & set(nets):
                vectors[run].append(f"onoise_total_r.{CORE}.{words[0].lower()}{inner}.rbody")
    for run, found in vectors.items():
        if not found:
            raise SearchError(f"no poly resistor on {', '.join(RESISTOR_NETS[run])} in the core")
    return vectors


def subckt_lines(netlist, cell):
    """Logical lines inside subcircuit cell; a missing or unclosed cell fails."""
    lines, inside, found = [], False, False
    for line in logical_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise SearchError(f"no subcircuit {cell}" if not found else f"subcircuit {cell} has no .ends")
