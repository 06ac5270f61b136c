#!/usr/bin/env python3
"""Reset-loop gain of AMP1 or AMP2 inside the amplifier core, broken at the amplifier's input gate."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iguzero.loop import LoopError, break_loop  # noqa: E402
from iguzero.search import SearchError, run_batch  # noqa: E402

LOOPS = {
    "amp1": {"net": "ampin1", "gate": "gate1", "amplifier": "ota1", "output": "xcore.out1"},
    "amp2": {"net": "ampin2", "gate": "gate2", "amplifier": "ota2", "output": "out2"},
}
RESET_LEVEL = (0.8, 1.0)   # V, the amplifier's output in reset: vamp plus its offset
INVERTING_INPUT = 3   # avdd avss inp inn out ...
SOURCES = ["standard", "stiff"]

DECK = """iguzero {loop} reset loop
.include {header}
.include {cells}
.include {wires}

.param stiff = 0

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
ven en 0 {vdd}
xbias avdd 0 en vbn vcn vcp vbp bias
vvamp vamp_src 0 0.9
rvamp vamp_src vamp 2k
cvamp vamp 0 10p

* INPUTS
* The threshold comes from the bench source (1 kOhm, 2 pF) or from a stiff one (1 Ohm, 100 pF).
vvth vth_src 0 0.9
rvth vth_src vth {{stiff ? 1 : 1k}}
cvth vth 0 {{stiff ? 100p : 2p}}
vvin vin_src 0 0.9
rvin vin_src vin 1k
cvin vin 0 2p

* CORE IN RESET
* Both feedback switches and the threshold gate are closed, the input gate is open.
vhigh high 0 {vdd}
xcore avdd 0 vin vth vamp vbn vcn vcp vbp high 0 0 high high 0 high 0 out2 {net} {gate} amp_core
xlatch avdd 0 out2 vamp 0 q latch
xwires 0 vamp en q out2 vbn vcn vcp vbp high 0 high 0 high 0 0 high 0 core_wires

* PROBE
vprobe {net} {gate} dc 0 ac 0
iprobe 0 {net} dc 0 ac 0

.control
set num_threads=1
{runs}
.endc
.end
"""

# Middlebrook double injection, voltage run then current run
RUN = """alterparam stiff = {stiff}
reset
op
let output = v({output})
echo "{source}: output_v = $&output"
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 3G
let tv = -v({net}) / v({gate})
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 3G
let ti = (1 - i(vprobe)) / i(vprobe)
let loop = ({voltage_plot}.tv * ti - 1) / ({voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db = 0
meas ac phase_ugf find loop_deg when loop_db = 0
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let dc_gain = loop_db[0]
echo "{source}: pm_deg = $&pm"
echo "{source}: ugf_mhz = $&ugf_mhz"
echo "{source}: loop_gain_db = $&dc_gain"
"""

RESULT = re.compile(r"^(\w+): (\w+) = (\S+)$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def results(log):
    """Figures of each source run from the ngspice log; every one must be a number."""
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) in SOURCES:
            try:
                value = float(match.group(3))
            except ValueError:
                raise LoopError(f"cannot read '{line.strip()}'") from None
            if not math.isfinite(value):
                raise LoopError(f"'{line.strip()}' is not a finite number")
            found[match.group(1), match.group(2)] = value
    for source in SOURCES:
        for name in ("output_v", "pm_deg", "ugf_mhz", "loop_gain_db"):
            if (source, name) not in found:
                raise LoopError(f"ngspice printed no {name} for the {source} source")
        low, high = RESET_LEVEL
        if not low < found[source, "output_v"] < high:
            raise LoopError(f"the amplifier is not in its reset state with the {source} source: "
                            f"output at {found[source, 'output_v']:.3f} V")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loop", choices=sorted(LOOPS))
    args = parser.parse_args()
    loop = LOOPS[args.loop]

    folder = Path(environment("SIGNOFF_DIR"))
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    cells = folder / "loop_cells.spice"
    cells.write_text(break_loop(netlist, "amp_core", loop["net"], loop["gate"],
                                loop["amplifier"], INVERTING_INPUT))

    runs = "".join(
        RUN.format(stiff=index, source=source, net=loop["net"], gate=loop["gate"],
                   output=loop["output"], voltage_plot=f"ac{2 * index + 1}")
        for index, source in enumerate(SOURCES))
    deck = folder / "loop.sp"
    deck.write_text(DECK.format(loop=args.loop, header=environment("SIGNOFF_HEADER"), cells=cells,
                                wires=ROOT / "benches/core_wires.spice",
                                vdd=float(environment("SIGNOFF_VDD")), net=loop["net"],
                                gate=loop["gate"], runs=runs))

    found = results(run_batch(deck, folder / "loop.log"))
    for source in SOURCES:
        print(f"{source}: phase margin {found[source, 'pm_deg']:.2f} deg at "
              f"{found[source, 'ugf_mhz']:.2f} MHz, loop gain {found[source, 'loop_gain_db']:.1f} dB")
    for source in SOURCES:
        print(f"pm_deg = {found[source, 'pm_deg']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, SearchError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        sys.exit(1)
