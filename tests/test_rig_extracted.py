import subprocess
from pathlib import Path

from iguzero import rig

ROOT = Path(__file__).resolve().parent.parent


def extracted_core():
    """The flat extraction of the drawn core, as the whole-circuit benches simulate it."""
    run = subprocess.run(["signoff", "extract", "signoff/amp_core.toml", "core"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return (ROOT / "build/extracted/core.spice").read_text()


def test_rig_on_the_extracted_core():
    netlist = extracted_core()
    text = rig.core_rig(netlist)

    # every probe point and loop break is a net of the extraction
    for net in rig.NETS.values():
        assert f" {net} " in netlist, net
    words = [line.split() for line in text.splitlines() if line[:1] == "X"]
    gates = {name: sum(1 for w in words if "fet" in " ".join(w) and w[2] == name)
             for name in ("gate1", "gate2", "latch_in")}
    assert gates["gate1"] >= 1 and gates["gate2"] >= 1, gates
    assert gates["latch_in"] >= 1, gates
    assert not any(w[2] in ("xamp_ampin1", "xamp_ampin2", "out2") and "fet" in " ".join(w)
                   for w in words), "an input gate was left on its net"

    # only gates move: the devices keep their order and count
    before = [line.split()[0] for line in netlist.splitlines() if line[:1] in "XC"]
    after = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    assert after == before

    vectors = rig.resistor_vectors(netlist)
    assert vectors["latch_filter"] and vectors["bias_line"]
