#!/usr/bin/env python3
"""Types out the two capacitor arrays, caps1.sch and caps2.sch, which are regular."""

from pathlib import Path

SYMBOL = "sky130_fd_pr/cap_mim_m3_1.sym"
PITCH = 120
FIRST = 200

# ROWS OF THE DRAWING
AMPIN_Y = -80
CAP_Y = 80
OUT_Y = 240
DUMMY_Y = 400
DUMMY_LOW_Y = 480
AVSS_Y = 600

ARRAYS = {
    "caps1": {"input": "cap", "side": 7.75, "unit": "125 fF", "role": "Cin1", "feedback": "Cfb1"},
    "caps2": {"input": "in", "side": 3.8, "unit": "31.25 fF", "role": "Cin2", "feedback": "Cfb2"},
}


def device(name, x, y, side):
    return (f"C {{{SYMBOL}}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={side} L={side} "
            f"MF=1 spiceprefix=X}}")


def wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}"


def text(words, x, y, size=0.25):
    return f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}"


def drawing(cell, input_net, side, unit, role, feedback):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             text("Typed out by xschem/caps.py as a regular array; edit the script.", 0, -260, 0.4)]

    # PINS
    lines += [
        f"C {{iopin.sym}} 0 {CAP_Y} 0 1 {{name=p1 lab={input_net}}}",
        f"C {{iopin.sym}} 0 {AMPIN_Y} 0 1 {{name=p2 lab=ampin}}",
        f"C {{iopin.sym}} 0 {OUT_Y} 0 1 {{name=p3 lab=out}}",
        f"C {{iopin.sym}} 0 {AVSS_Y} 0 1 {{name=p4 lab=avss}}",
        text("substrate under the bottom plates, tied by the tap ring of the drawn array",
             40, AVSS_Y + 10, 0.2),
    ]

    # INPUT CAPACITOR
    last = FIRST + 7 * PITCH
    lines.append(wire(0, AMPIN_Y, last + 2 * PITCH, AMPIN_Y, "ampin"))
    lines.append(wire(0, CAP_Y, last, CAP_Y, input_net))
    for index in range(8):
        x = FIRST + index * PITCH
        lines.append(device(f"CI{index + 1}", x, 0, side))
        lines.append(wire(x, AMPIN_Y, x, -30, "ampin"))
        lines.append(wire(x, 30, x, CAP_Y, input_net))
    lines.append(text(f"{role}: 8 units of {unit}, {side} um squares, top plate (c0) on ampin, "
                      f"bottom plate on the driven node", FIRST, -180))

    # FEEDBACK CAPACITOR
    x = last + 2 * PITCH
    lines.append(device("CF", x, 0, side))
    lines.append(wire(x, AMPIN_Y, x, -30, "ampin"))
    lines.append(wire(x, 30, x, OUT_Y, "out"))
    lines.append(wire(0, OUT_Y, max(x, FIRST + 15 * PITCH), OUT_Y, "out"))
    lines.append(text(f"{feedback}: one unit, {role}/{feedback} = 8", x + 20, 40))

    # DUMMIES
    lines.append(wire(FIRST - PITCH // 2, OUT_Y, FIRST - PITCH // 2, DUMMY_LOW_Y, "out"))
    lines.append(wire(FIRST - PITCH // 2, DUMMY_LOW_Y, FIRST + 15 * PITCH, DUMMY_LOW_Y, "out"))
    for index in range(16):
        x = FIRST + index * PITCH
        lines.append(device(f"CD{index + 1}", x, DUMMY_Y, side))
        lines.append(wire(x, OUT_Y, x, DUMMY_Y - 30, "out"))
        lines.append(wire(x, DUMMY_Y + 30, x, DUMMY_LOW_Y, "out"))
    lines.append(text("dummies: the outer ring of the 5 x 5 array, both plates on out",
                      FIRST, DUMMY_LOW_Y + 20))
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    for cell, array in ARRAYS.items():
        (folder / f"{cell}.sch").write_text(drawing(
            cell, array["input"], array["side"], array["unit"], array["role"], array["feedback"]))


if __name__ == "__main__":
    main()
