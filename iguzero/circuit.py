"""The whole circuit typed out for decks that Python writes, and its threshold search."""

import os
import re
from pathlib import Path

from iguzero.search import SearchError, NgspiceRun, bisect_threshold

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = "benches/circuit.inc"   # what the whole-circuit decks include
INCLUDE = re.compile(r"^\.include\s+\$(ROOT|PDK_ROOT)/(\S+)\s*$", re.IGNORECASE)

# THRESHOLD SEARCH
LEVEL = 0.8          # V, vth of the search
BRACKET = 10e-3      # V, either side of vth
STEPS = 11           # 20 mV / 2^11, under 10 uV
CYCLE = 200e-9
STROBE = 10e-9       # after the register edge, when dout has settled
RELEASE = 100e-9     # pd falls
WAKE_LIMIT = 2.0e-6  # valid must rise by then
TIME_STEP = 0.2e-9

SEARCH_DECK = """iguzero threshold search
.include {header}
.include {netlist}
{includes}
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vlevel level 0 {level}
vdiff vin_src level dc {start}
vclk clk_src 0 pulse(0 {dvdd} 25n 1n 1n 24n 50n)
vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release_end} 0)
xbench avdd dvdd vin_src level clk_src pd_src vin vth vamp clk4 pd dout valid harness
.save v(dout) v(valid)
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SearchError(f"{name} is not set")
    return value


def project_text(source, folder):
    """A project netlist with $ROOT resolved, as signoff does in its own decks.

    ngspice lowers the case of netlist text, paths in d_cosim's sim_args too, so $ROOT
    becomes a lower-case link in the run folder rather than the project's own path.
    """
    link = folder / "project"
    if not link.exists():
        link.symlink_to(ROOT, target_is_directory=True)
    return (ROOT / source).read_text().replace("$ROOT", "project")


def circuit_text(folder, circuit=CIRCUIT, replace=None):
    """The includes of the whole-circuit decks, typed out for a deck of Python's own.

    Project files are inlined with $ROOT resolved; kit files stay includes with $PDK_ROOT
    resolved. Any other line than a comment, a blank or such an include is an error.
    replace maps a project file to the text that stands in its place.
    """
    replace = dict(replace or {})
    lines = []
    for line in (ROOT / circuit).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = INCLUDE.match(line.strip())
        if match is None:
            raise SearchError(f"{circuit}: cannot read '{line.strip()}'")
        place, source = match.groups()
        if place.upper() == "ROOT":
            if not (ROOT / source).is_file():
                raise SearchError(f"{source} is missing")
            if source in replace:
                lines.append(replace.pop(source))
            else:
                lines.append(project_text(source, folder))
        else:
            path = Path(environment("PDK_ROOT")) / source
            if not path.is_file():
                raise SearchError(f"{path} is missing")
            lines.append(f".include {path}")
    if not lines:
        raise SearchError(f"{circuit} includes nothing")
    if replace:
        raise SearchError(f"{circuit} does not include {', '.join(sorted(replace))}")
    return "\n".join(lines)


def search_threshold(folder, name="search", log=print):
    """Decision threshold (vin - vth) of the whole circuit in this run's corner and sample.

    One ngspice process wakes the circuit once and then takes one bisection step per
    decision cycle, changing vin between cycles.
    """
    vdd = float(environment("SIGNOFF_VDD"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", vdd))
    deck = folder / f"{name}.sp"
    deck.write_text(SEARCH_DECK.format(
        header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
        includes=circuit_text(folder), vdd=vdd, dvdd=dvdd, level=LEVEL, start=-BRACKET,
        release=f"{RELEASE:.4g}", release_end=f"{RELEASE + 1e-9:.4g}"))

    end = WAKE_LIMIT + (STEPS + 4) * CYCLE
    with NgspiceRun(deck, folder, folder / f"{name}.log", end=end, step=TIME_STEP) as ngspice:
        ngspice.send("set num_threads=1")
        valid_rise = ngspice.run_until_above("v(valid)", dvdd / 2)
        if valid_rise > WAKE_LIMIT:
            raise SearchError(f"valid rose only at {valid_rise * 1e6:.3f} us")
        cycle = [0]

        def decide(difference):
            cycle[0] += 1
            ngspice.alter("vdiff", difference)
            ngspice.run_to(valid_rise + cycle[0] * CYCLE + STROBE)
            if ngspice.last("v(valid)") < dvdd / 2:
                raise SearchError("valid fell during the search")
            dout = int(ngspice.last("v(dout)") > dvdd / 2)
            log(f"decision {cycle[0]}: vin - vth = {difference * 1e3:+.4f} mV, dout = {dout}")
            return dout

        ngspice.run_to(valid_rise + STROBE)
        return bisect_threshold(decide, -BRACKET, BRACKET, STEPS)
