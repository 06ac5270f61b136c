"""Decision-threshold search on a running ngspice process."""

import math
import re
import subprocess


class SearchError(RuntimeError):
    pass


def bisect_threshold(decide, low, high, steps):
    """Input difference (vin - vth) at which decide() turns from 0 to 1.

    decide(difference) runs one decision and returns 1 when the comparator finds vin above
    vth. The bracket is tried first, so a comparator that is dead, inverted or offset
    beyond the bracket raises instead of returning an edge of the range.
    """
    if not low < high:
        raise SearchError(f"empty bracket {low} .. {high}")
    if steps < 1:
        raise SearchError("at least one bisection step is needed")
    if decide(low) != 0:
        raise SearchError(f"decision is 1 at {low * 1e3:.3f} mV: threshold below the bracket or inverted")
    if decide(high) != 1:
        raise SearchError(f"decision is 0 at {high * 1e3:.3f} mV: threshold above the bracket or inverted")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_printed(lines, name):
    """Value of 'name = number' in the output of ngspice's print command."""
    for line in lines:
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            try:
                return float(match.group(2))
            except ValueError:
                break
    raise SearchError(f"ngspice printed no value for {name}: {' | '.join(lines)[-300:]}")


RESULT = re.compile(r"^(\w+) = (\S+)$")


def read_results(text, names):
    """Named figures printed by a run; each must be present once and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise SearchError(f"{match.group(1)} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SearchError(f"cannot read '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SearchError(f"'{line.strip()}' is not a finite number")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SearchError(f"the run printed no {', '.join(missing)}")
    return found


def run_batch(deck, log):
    """ngspice in batch mode on deck, in the deck's folder; its output is kept in log.

    A non-zero status or any line that starts with 'error' fails the run.
    """
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True,
                         text=True)
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0:
        raise SearchError(f"ngspice failed with status {run.returncode}, see {log.name}")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise SearchError(f"ngspice reported '{errors[0]}', see {log.name}")
    return text


FAILURE = re.compile(r"\berror\b|ignored!|not a valid|could not find|simulation aborted|"
                     r"timestep too small|no such vector", re.IGNORECASE)


class NgspiceRun:
    """ngspice in pipe mode, stopped and resumed between decision cycles."""

    MARK = "search-step-done"

    def __init__(self, deck, folder, log, end, step):
        self.end, self.step = end, step
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.running = False
        try:
            self.send()
        except SearchError:
            self.close()
            raise

    def send(self, *commands):
        for command in (*commands, f"echo {self.MARK}"):
            self.log.write(f"> {command}\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SearchError(f"ngspice stopped: {' | '.join(lines)[-500:]}")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            if FAILURE.search(line):
                raise SearchError(f"ngspice: {line.strip()}")
            lines.append(line.rstrip("\n"))
        return lines

    def advance(self, *stops):
        if self.running:
            self.send("delete all", *stops, "resume")
        else:
            self.send(*stops, f"tran {self.step:.3g} {self.end:.6g}")
            self.running = True
        return self.last("time")

    def run_to(self, instant):
        if instant >= self.end:
            raise SearchError(f"{instant:.6g} s lies beyond the end of the run, {self.end:.6g} s")
        # ngspice lands on the instant itself as a rule, but once in a few hundred stops on the
        # extracted core it passed the instant by; the second condition then stops it within
        # one time step.
        now = self.advance(f"stop when time = {instant:.12g}", f"stop when time >= {instant:.12g}")
        if not -1e-12 <= now - instant <= self.step + 1e-12:
            raise SearchError(f"ngspice stopped at {now:.6g} s, not {instant:.6g} s")

    def run_until_above(self, vector, level):
        """Runs until vector first exceeds level; fails if the run ends first."""
        now = self.advance(f"stop when {vector} > {level:.6g}")
        if now >= self.end * (1 - 1e-9) or self.last(vector) <= level:
            raise SearchError(f"{vector} never exceeded {level:.6g} before {now:.6g} s")
        return now

    def last(self, vector):
        name = f"{vector}[length({vector})-1]"
        return read_printed(self.send(f"print {name}"), name)

    def alter(self, source, value):
        self.send(f"alter {source} dc = {value:.9g}")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
