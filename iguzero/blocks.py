"""Block runs of the model on the rig: release steps, latch offset, loops, gains and noise."""

import math
import os
from pathlib import Path

from iguzero.circuit import circuit_text, environment, project_text
from iguzero.rig import (CORE, CORE_CELL, LATCH_PROBE, NETS, NODES, core_rig, node,
                         resistor_vectors, schedule_text, sequencer_schedule, sequencer_stand_in,
                         subckt_lines)
from iguzero.search import SearchError, NgspiceRun, bisect_threshold, read_results, run_batch
from model.threshold import Blocks

LEVEL = 0.8              # V, vin and vth
TIME_STEP = 0.2e-9

# RELEASE RUN
EN_RISE = 20e-9
RES1_OPEN = 1.0e-6       # the bias has settled
RES2_OPEN = 1.2e-6       # AMP1 has settled after its release
TRACK_END = 1.3e-6       # cap moves from vth to vin, both at LEVEL
CYCLES_START = 1.4e-6    # decision cycles of the latch bisection
CYCLE = 200e-9
SLOT = 25e-9
PROBE_SET = 10e-9        # into the cycle, while AMP2 is in reset
LATCH_READ = 20e-9       # q after the clock edge
LATCH_BRACKET = 30e-3    # V, latch's + input about vamp, either side
LATCH_STEPS = 11
RELEASE_END = CYCLES_START + (LATCH_STEPS + 2) * CYCLE
BEFORE = 1e-9            # reading ahead of an edge
GAP = 25e-9              # res1 to res2 in the sequencer
LATCH_DELAY = 50e-9      # cmp to the latch in the sequencer

# Slots of each phase in a decision cycle, as the sequencer makes them
CYCLE_SLOTS = {"res1": (0, 3), "res2": (0, 4), "track": (0, 5), "cmp": (5, 8), "latch": (7, 8)}

# SMALL-SIGNAL RUNS
MIDBAND = 1e6            # Hz, well above the hold poles, well below the stages' bandwidth
SWEEP = "dec 20 10 10G"
HOLD_TOLERANCE = 5e-3    # V, out1 and out2 in compare against their reset values

HARNESS_QUIET = [("rvin vin_src vin 1k", "rvin vin_src vin 1k noisy=0"),
                 ("rvth vth_src vth 1k", "rvth vth_src vth 1k noisy=0"),
                 ("rvamp vamp_src vamp 2k", "rvamp vamp_src vamp 2k noisy=0")]

TOP = """{title}
.include {header}
.include {cells}
{circuit}
.param probe1_v=0 probe1_i=0 probe2_v=0 probe2_i=0 reset=1 compare=0 input_ac=0 cap_ground=0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vlevel level 0 {level}
vdiff vin_src level dc 0 ac {{input_ac}}
vclk clk_src 0 0
vpd pd_src 0 0
xbench avdd dvdd vin_src level clk_src pd_src vin vth vamp clk4 pd dout valid harness
"""


class Rig:
    """Decks of the rig in one run folder, for one corner and sample."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.dvdd = float(os.environ.get("SIGNOFF_DVDD", self.vdd))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        if not self.netlist.is_file():
            raise SearchError(f"{self.netlist} is missing")
        netlist = self.netlist.read_text()
        self.resistors = resistor_vectors(netlist)
        self.cells = self.folder / "rig_cells.spice"
        self.cells.write_text(core_rig(netlist))

    def deck(self, name, phases=None, extra="", schedule=None):
        """A deck of the rig, its phases from sources or, with schedule, from a state file."""
        harness = project_text("benches/harness.spice", self.folder)
        for plain, quiet in HARNESS_QUIET:
            if harness.count(plain) != 1:
                raise SearchError(f"harness.spice does not hold '{plain}' exactly once")
            harness = harness.replace(plain, quiet)
        if schedule is None:
            sequencer = sequencer_stand_in(phases)
        else:
            sequencer, outputs = sequencer_schedule(
                project_text("spice/sequencer.spice", self.folder), f"{name}_schedule.txt")
            (self.folder / f"{name}_schedule.txt").write_text(schedule_text(schedule, outputs))
        circuit = circuit_text(self.folder, replace={
            "spice/sequencer.spice": sequencer,
            "benches/harness.spice": harness})
        path = self.folder / f"{name}.sp"
        path.write_text(TOP.format(title=f"iguzero model {name} run", header=self.header,
                                   cells=self.cells, circuit=circuit, vdd=self.vdd,
                                   dvdd=self.dvdd, level=LEVEL) + extra + ".end\n")
        return path


# RELEASE AND LATCH RUN
def release_intervals():
    """Releases one at a time with long settling, then decision cycles with vin = vth."""
    cycles = [CYCLES_START + index * CYCLE for index in range(LATCH_STEPS + 2)]

    def cycle_intervals(phase):
        first, last = CYCLE_SLOTS[phase]
        return [(start + first * SLOT, start + last * SLOT) for start in cycles]

    return {
        "en": [(EN_RISE, RELEASE_END + CYCLE)],
        "res1": [(0, RES1_OPEN), *cycle_intervals("res1")],
        "res2": [(0, RES2_OPEN), *cycle_intervals("res2")],
        "track": [(0, TRACK_END), *cycle_intervals("track")],
        "cmp": [(TRACK_END, CYCLES_START), *cycle_intervals("cmp")],
        "latch": cycle_intervals("latch"),
    }


def release_run(rig, log=print):
    """Steps of out1 and out2 as res1 and res2 open, then the latch's trip point.

    cap holds vth through the releases and vin, at the same level, from TRACK_END, so every
    step is the circuit's own. Decision cycles follow, as the sequencer runs them, with a
    probe source between out2 and the latch's + input; the latch's offset is the level of
    out2 - vamp at the clock edge at which q turns to 1. AMP2 is reset in every cycle, as in
    a decision, so that the latch's kickback cannot build up on ampin2.
    """
    saves = " ".join(node(name) for name in ("out1", "out2", "vamp", "q"))
    deck = rig.deck("release", extra=f".save {saves}\n",
                    schedule=release_intervals())
    figures = {}
    with NgspiceRun(deck, rig.folder, rig.folder / "release.log", end=RELEASE_END + CYCLE,
                    step=TIME_STEP) as ngspice:
        ngspice.send("set num_threads=1")

        def read(instant, *names):
            ngspice.run_to(instant)
            return [ngspice.last(node(name)) for name in names]

        # RELEASES
        out1_reset, = read(RES1_OPEN - BEFORE, "out1")
        out1_gap, = read(RES1_OPEN + GAP, "out1")
        out1_released, out2_reset, vamp_reset = read(RES2_OPEN - BEFORE, "out1", "out2", "vamp")
        out2_released, vamp_released = read(TRACK_END - BEFORE, "out2", "vamp")
        out2_latch, vamp_latch = read(TRACK_END + LATCH_DELAY, "out2", "vamp")
        out2_compare, vamp_compare = read(CYCLES_START - BEFORE, "out2", "vamp")

        # LATCH
        levels = []

        def decide(difference):
            start = CYCLES_START + len(levels) * CYCLE
            edge = start + CYCLE_SLOTS["latch"][0] * SLOT
            ngspice.run_to(start + PROBE_SET)
            ngspice.alter(LATCH_PROBE, difference)
            out2, vamp = read(edge - BEFORE, "out2", "vamp")
            levels.append(out2 - vamp)
            ngspice.run_to(edge + LATCH_READ)
            decision = int(ngspice.last(node("q")) > rig.vdd / 2)
            log(f"latch decision {len(levels)}: probe {difference * 1e3:+.4f} mV, "
                f"out2 - vamp {levels[-1] * 1e3:+.4f} mV, q = {decision}")
            return decision

        # out2 - vamp sits up to about 20 mV from zero at ff_hot with mismatch, so the probe's
        # bracket is centred where it brings the latch's + input back to vamp
        centre = vamp_released - out2_released
        probe = bisect_threshold(decide, centre - LATCH_BRACKET, centre + LATCH_BRACKET, LATCH_STEPS)

    figures.update(
        release1=out1_released - out1_reset,
        release1_at_gap=out1_gap - out1_reset,
        out2_reset=out2_reset - vamp_reset,
        release2=(out2_released - vamp_released) - (out2_reset - vamp_reset),
        compare_step_at_latch=(out2_latch - vamp_latch) - (out2_released - vamp_released),
        compare_step=(out2_compare - vamp_compare) - (out2_released - vamp_released),
        out2_at_latch=sum(levels) / len(levels),
        latch_offset=probe + sum(levels) / len(levels))
    return figures


# SMALL-SIGNAL RUN
LOOP = """alterparam probe{index}_v = 1
alterparam probe{index}_i = 0
reset
ac {sweep}
let tv = -v({net}) / v({gate})
set voltage_plot = $curplot
alterparam probe{index}_v = 0
alterparam probe{index}_i = 1
reset
ac {sweep}
let ti = (1 - i({probe})) / i({probe})
let loop = ({{$voltage_plot}}.tv * ti - 1) / ({{$voltage_plot}}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover when loop_db = 0
meas ac phase_crossover find loop_deg when loop_db = 0
let margin = 180 + phase_crossover
let dc_db = loop_db[0]
echo "{name}_crossover_hz = $&crossover"
echo "{name}_margin_deg = $&margin"
echo "{name}_dc_db = $&dc_db"
alterparam probe{index}_i = 0
"""

OPERATING_POINT = """op
let out1 = {out1}
let out2 = {out2} - {vamp}
let ampin1 = {ampin1}
echo "{name}_out1_v = $&out1"
echo "{name}_out2_v = $&out2"
echo "{name}_ampin1_v = $&ampin1"
"""

NOISE = """noise v({output}) {source} {sweep} 1
echo "{name}_total_v = $&onoise_total"
{checks}setplot previous
wrdata {name}_spectrum.txt onoise_spectrum
"""

def resistor_lines(name, vectors):
    lines = []
    for number, vector in enumerate(vectors.get(name, [])):
        lines += [f"let resistor{number} = {vector}",
                  f'echo "{name}_resistor{number}_v = $&resistor{number}"']
    return "".join(line + "\n" for line in lines)


def small_signal_script(resistors, noise_runs=True):
    """Control lines of the small-signal run; resistors maps a noise run to its resistors' vectors."""

    def loop(name, index):
        return LOOP.format(index=index, sweep=SWEEP, net=NODES[f"ampin{index}"],
                           gate=f"{CORE}.gate{index}", probe=f"v.{CORE}.vprobe{index}",
                           name=name)

    def noise(name, output):
        return NOISE.format(output=NODES[output], source="vdiff", sweep=SWEEP, name=name,
                            checks=resistor_lines(name, resistors))

    levels = {name: node(name) for name in ("out1", "out2", "vamp", "ampin1")}
    script = ["set num_threads=1", "option noopiter"]

    # RESET CONFIGURATION
    script.append(OPERATING_POINT.format(name="reset", **levels))
    if noise_runs:
        script += ["alterparam input_ac = 1", "reset", noise("reset_ampin1", "ampin1"),
                   "alterparam input_ac = 0"]
    script += [loop("amp1_reset", 1), loop("amp2_reset", 2)]

    # COMPARE CONFIGURATION
    script += ["alterparam reset = 0", "alterparam compare = 1", "reset",
               OPERATING_POINT.format(name="compare", **levels)]
    script += [loop("amp1_compare", 1), loop("amp2_compare", 2)]
    script += [
        "alterparam input_ac = 1", "reset", f"ac {SWEEP}",
        f"meas ac gain1 find vm({NODES['out1']}) at = {MIDBAND}",
        f"meas ac input find vm({NODES['cap']}) at = {MIDBAND}",
        f"meas ac gain2 find vm({NODES['out2']}) at = {MIDBAND}",
        "let stage1 = gain1 / input",
        "let stage2 = gain2 / gain1",
        'echo "gain1 = $&stage1"',
        'echo "gain2 = $&stage2"',
        f"let response1 = vm({NODES['out1']}) / vm({NODES['cap']}) / stage1",
        f"let response2 = vm({NODES['out2']}) / vm({NODES['out1']}) / stage2",
        f"meas ac bandwidth1 when response1 = {1 / 2 ** 0.5:.6f} fall = last",
        f"meas ac bandwidth2 when response2 = {1 / 2 ** 0.5:.6f} fall = last",
        'echo "bandwidth1_hz = $&bandwidth1"',
        'echo "bandwidth2_hz = $&bandwidth2"',
        f"let transfer = vm({NODES['out2']}) / vm({NODES['out1']})",
        "wrdata transfer21.txt transfer",
    ]
    if noise_runs:
        # cap is held at ac ground, because the noise of the mux and of the sources is the
        # sampled kT/C of cap, which the model counts apart
        script += [
            "alterparam cap_ground = 1", "reset",
            noise("compare_out1", "out1"),
            noise("compare_out2", "out2"),
            noise("latch_filter", "vref_filtered"),
            noise("bias_line", "vbn"),
        ]
    return "\n".join(script) + "\n"


def small_signal_phases():
    return {"en": 1, "res1": "reset", "res2": "reset", "track": "reset", "cmp": "compare",
            "latch": 0}


def read_spectrum(path):
    """Frequency and value columns of a wrdata file; at least two rising frequencies."""
    if not path.is_file():
        raise SearchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        try:
            frequency, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SearchError(f"{path.name}: cannot read '{line.strip()}'") from None
        if not (math.isfinite(frequency) and math.isfinite(value)):
            raise SearchError(f"{path.name}: '{line.strip()}' is not finite")
        rows.append((frequency, value))
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise SearchError(f"{path.name} holds no rising frequency sweep")
    return rows


def small_signal_run(rig, noise_runs=True):
    """Loops, closed-loop gains and, with noise_runs, the .noise spectra of the rig."""
    deck = rig.deck("small_signal", small_signal_phases(),
                    extra=".control\n" + small_signal_script(rig.resistors, noise_runs) + ".endc\n")
    text = run_batch(deck, rig.folder / "small_signal.log")
    names = [f"{configuration}_{level}" for configuration in ("reset", "compare")
             for level in ("out1_v", "out2_v", "ampin1_v")]
    names += [f"{loop}_{figure}" for loop in ("amp1_reset", "amp2_reset", "amp1_compare", "amp2_compare")
              for figure in ("crossover_hz", "margin_deg", "dc_db")]
    names += ["gain1", "gain2", "bandwidth1_hz", "bandwidth2_hz"]
    if noise_runs:
        names += ["reset_ampin1_total_v", "compare_out1_total_v", "compare_out2_total_v",
                  "latch_filter_total_v", "bias_line_total_v"]
        names += [f"{run}_resistor{number}_v" for run, vectors in rig.resistors.items()
                  for number in range(len(vectors))]
    figures = read_results(text, names)
    judge_small_signal(figures, rig.resistors, noise_runs)

    if noise_runs:
        spectra = {name: read_spectrum(rig.folder / f"{name}_spectrum.txt")
                   for name in ("reset_ampin1", "compare_out1", "compare_out2")}
        spectra["transfer21"] = read_spectrum(rig.folder / "transfer21.txt")
        frequencies = [frequency for frequency, _ in spectra["compare_out1"]]
        for name, rows in spectra.items():
            if [frequency for frequency, _ in rows] != frequencies:
                raise SearchError(f"the {name} sweep differs from the compare noise sweep")
        figures["frequencies"] = frequencies
        for name, rows in spectra.items():
            figures[f"{name}_spectrum"] = [value for _, value in rows]
    return figures


def judge_small_signal(figures, resistors, noise_runs=True):
    """Fails a small-signal run whose operating point or noise cannot be trusted."""
    # the hold resistors must keep each amplifier at its reset point in compare
    for level in ("out1_v", "out2_v"):
        moved = figures[f"compare_{level}"] - figures[f"reset_{level}"]
        if abs(moved) > HOLD_TOLERANCE:
            raise SearchError(f"{level[:-2]} moves by {moved * 1e3:.1f} mV from its reset value "
                              "in the compare configuration")
    for loop in ("amp1_reset", "amp2_reset", "amp1_compare", "amp2_compare"):
        if not figures[f"{loop}_crossover_hz"] > 0:
            raise SearchError(f"the {loop} loop has no crossover")
    for stage in ("bandwidth1_hz", "bandwidth2_hz"):
        if not MIDBAND < figures[stage]:
            raise SearchError(f"{stage[:-3]} of {figures[stage]:.4g} Hz lies below the midband")
    if noise_runs:
        for run, vectors in resistors.items():
            for number, vector in enumerate(vectors):
                if not figures[f"{run}_resistor{number}_v"] > 0:
                    raise SearchError(f"the poly resistor of {vector} makes no noise in .noise")


# CAPACITOR RUN
CAPACITORS = {
    "cin1": ("cap", "ampin1"),
    "cfb1": ("ampin1", "out1"),
    "cin2": ("out1", "ampin2"),
    "cfb2": ("ampin2", "out2"),
}
CAPACITOR_FREQUENCY = 1e5


def capacitor_lines(netlist, cell, first, second):
    """Capacitors (MIM instances and extracted C) of cell between the nets first and second."""
    found = []
    for line in subckt_lines(netlist, cell):
        words = line.split()
        element = words[0][0].lower()
        if element == "x" and "cap_mim" not in line.lower():
            continue
        if element not in "xc":
            continue
        if {words[1], words[2]} == {first, second}:
            found.append(words)
    return found


def capacitor_run(rig):
    """Cin1, Cfb1, Cin2 and Cfb2 from the cells' own capacitors, at the corner."""
    netlist = rig.netlist.read_text()
    lines, script = [], ["set num_threads=1", f"ac lin 1 {CAPACITOR_FREQUENCY:g} {CAPACITOR_FREQUENCY:g}"]
    for name, (first, second) in CAPACITORS.items():
        found = capacitor_lines(netlist, CORE_CELL, NETS[first], NETS[second])
        if not found:
            raise SearchError(f"no capacitor for {name} in the netlist")
        lines += [f"vdrive_{name} {name}_a 0 dc 0 ac 1", f"vsense_{name} {name}_b 0 dc 0"]
        for number, words in enumerate(found):
            lines.append(" ".join([f"{words[0]}_{name}_{number}", f"{name}_a", f"{name}_b", *words[3:]]))
        script += [f"let {name} = mag(i(vsense_{name})) / (2 * pi * {CAPACITOR_FREQUENCY:g})",
                   f'echo "{name} = ${name}"'.replace(f"${name}", f"$&{name}")]
    deck = rig.folder / "capacitors.sp"
    deck.write_text("\n".join(["iguzero model capacitor run", f".include {rig.header}", *lines,
                               ".control", *script, ".endc", ".end"]) + "\n")
    return read_results(run_batch(deck, rig.folder / "capacitors.log"), list(CAPACITORS))


def model_blocks(release, small_signal):
    """The model's block figures from the release and small-signal runs."""
    return Blocks(
        gain1=small_signal["gain1"], gain2=small_signal["gain2"],
        tau1=1 / (2 * math.pi * small_signal["bandwidth1_hz"]),
        tau2=1 / (2 * math.pi * small_signal["bandwidth2_hz"]),
        tau1_reset=1 / (2 * math.pi * small_signal["amp1_reset_crossover_hz"]),
        tau2_reset=1 / (2 * math.pi * small_signal["amp2_reset_crossover_hz"]),
        open_loop1=10 ** (small_signal["amp1_reset_dc_db"] / 20),
        open_loop2=10 ** (small_signal["amp2_reset_dc_db"] / 20),
        release1=release["release1"], release2=release["release2"],
        unsettled1=release["release1"] - release["release1_at_gap"],
        compare_step=release["compare_step_at_latch"],
        out2_reset=release["out2_reset"], latch_offset=release["latch_offset"])
