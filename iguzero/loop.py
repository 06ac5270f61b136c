"""Loop break at an amplifier's input gate, in a netlist of the amplifier core."""

import re


class LoopError(ValueError):
    pass


SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
MOS_MODEL = re.compile(r"fet", re.IGNORECASE)
WORD = re.compile(r"(?:[^\s'{]+|'[^']*'|\{[^}]*\})+")


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def nodes_and_model(words):
    """Nodes and subcircuit (or model) name of an X line, whose parameters hold '='."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise LoopError(f"cannot read '{' '.join(words)}'")
    return positional[:-1], positional[-1]


def break_loop(text, cell, net, gate, amplifier, port, ports=True):
    """Netlist text in which the input gate of the loop is moved from net to gate.

    Inside subcircuit cell, a MOS whose gate is on net (a flat, extracted cell), or an
    instance of subcircuit amplifier whose input port (0-based position) is on net (a
    hierarchical schematic), is connected to gate instead. With ports, net and gate are
    added to the ports of cell, so a bench can drive the break from outside; without, the
    bench places its probe inside cell. Every other line is kept.
    """
    out, inside, found, moved = [], False, False, 0
    for line in logical_lines(text):
        words = WORD.findall(line)
        header = SUBCKT.match(line)
        if header and header.group(1).lower() == cell.lower():
            if found:
                raise LoopError(f"subcircuit {cell} is defined twice")
            if ports and (net in words[2:] or gate in words[2:]):
                raise LoopError(f"{net} or {gate} is already a port of {cell}")
            found, inside = True, True
            out.append(f"{line} {net} {gate}" if ports else line)
            continue
        if inside and ENDS.match(line):
            inside = False
        elif inside and words[0][0] in "xX":
            nodes, model = nodes_and_model(words)
            if MOS_MODEL.search(model) and len(nodes) == 4 and nodes[1] == net:
                nodes[1] = gate
                moved += 1
            elif model.lower() == amplifier.lower() and len(nodes) > port and nodes[port] == net:
                nodes[port] = gate
                moved += 1
            else:
                out.append(line)
                continue
            parameters = [word for word in words[1:] if "=" in word]
            out.append(" ".join([words[0], *nodes, model, *parameters]))
            continue
        out.append(line)
    if not found:
        raise LoopError(f"no subcircuit {cell}")
    if inside:
        raise LoopError(f"subcircuit {cell} has no .ends")
    if moved == 0:
        raise LoopError(f"no input gate of {amplifier} on {net} in {cell}")
    return "\n".join(out) + "\n"


def add_lines(text, cell, lines):
    """Netlist text with lines placed at the end of subcircuit cell, before its .ends."""
    out, inside, found = [], False, False
    for line in text.splitlines():
        header = SUBCKT.match(line.strip())
        if header and header.group(1).lower() == cell.lower():
            if found:
                raise LoopError(f"subcircuit {cell} is defined twice")
            found, inside = True, True
        elif inside and ENDS.match(line.strip()):
            out.extend(lines)
            inside = False
        out.append(line)
    if not found:
        raise LoopError(f"no subcircuit {cell}")
    if inside:
        raise LoopError(f"subcircuit {cell} has no .ends")
    return "\n".join(out) + "\n"
