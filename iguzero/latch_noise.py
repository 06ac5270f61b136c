"""Input-referred decision noise of the StrongARM latch alone, from .noise and a seeded S-curve."""

import math
import re
from pathlib import Path

import numpy as np

from iguzero.loop import LoopError, logical_lines
from iguzero.search import SearchError, read_results, run_batch

# SURROUNDINGS
# out2 is AMP2's closed-loop output in compare (as in the latch_check bench), vamp is the
# bench's source with its off-macro decoupling. Both resistors are noiseless, because the
# model counts AMP2's noise apart and the bench's source is not the macro's.
VAMP = 0.9
SURROUNDINGS = """vavdd avdd 0 {vdd}
vsignal signal_source 0 {signal}
rsignal signal_source out2 20k noisy=0
cout2 out2 0 65f
vnoise inp out2 {noise}
vvamp vamp_source 0 {vamp}
rvamp vamp_source vamp 2k noisy=0
cvamp vamp 0 10p
cwire_vamp vamp 0 30f
"""

# INTEGRATION STATE
# Clock high with out_p and out_m tied near avdd, so the cross-coupled pair cannot regenerate
# and the input pair carries its full tail current, as at the start of a decision.
HOLD_OHM = 100
HOLD_LIMIT = 0.05           # V, out_p and out_m below avdd
SWEEP = (1e3, 20e9)         # Hz
POINTS_PER_DECADE = 20
FLOOR_BAND = (0.5e9, 2e9)   # Hz, where the density is the input pair's thermal floor

DENSITY_DECK = """iguzero latch noise in the integration state
.include {header}
.include {cells}
{surroundings}vclk clk 0 {vdd}
xlatch avdd 0 inp vamp clk q latch_held
.control
set num_threads=1
op
let out_p = v(xlatch.out_p)
let out_m = v(xlatch.out_m)
let supply = -i(vavdd)
echo "out_p_v = $&out_p"
echo "out_m_v = $&out_m"
echo "supply_a = $&supply"
noise v(xlatch.out_p, xlatch.out_m) vnoise dec {points} {start:.6g} {stop:.6g}
setplot previous
wrdata latch_density.txt inoise_spectrum
.endc
.end
"""

# DECISIONS
# The latch clock runs as in the decision cycle, high for the last half-slot of 200 ns, so
# kickback onto the filtered reference has died away before the next decision.
PERIOD = 200e-9
HIGH = 25e-9
EDGE = 0.2e-9
FIRST_EDGE = 200e-9
SETTLE = 100e-9             # the overdrive changes this long before the clock edge
STROBE = 10e-9              # after the clock edge, while the clock is still high
RECORD_STEP = 10e-9         # the strobes lie on this grid
MAX_STEP = 2e-9

# NOISE SOURCE
# Every point of the noise source is a breakpoint, after which ngspice takes about four
# steps to the next, so the source carries every sample only from just before the clock
# edge until the outputs have separated, and every fourth one until the strobe. The coarse
# points also keep the step near the regeneration time constant, because with 2 ns steps the
# trapezoidal rule holds a nearly balanced latch metastable for tens of ns.
NOISE_STEP = 50e-12
FINE = (-0.2e-9, 2.5e-9)    # around each clock edge
COARSE_EVERY = 4

# The input pair's gate stands for its channel noise only well below its transit frequency.
# Above a few GHz the input-referred density rises as the gate drives the tail and the
# drains through its capacitances, and noise put on the gate there reaches the decision in
# ways that the channel noise does not, so the source stops at CUTOFF. The density there must
# still lie within RISE of the thermal floor.
CUTOFF = 3e9
RISE = 2 ** 0.5

RESOLVED = 0.5              # out_p - out_m at the strobe, as a share of vdd
SETTLED = 0.2               # q within this share of vdd from a rail

DECISION_DECK = """iguzero latch decisions
.include {header}
.include {cells}
{surroundings}vclk clk 0 pulse(0 {vdd} {first:.6g} {edge:.3g} {edge:.3g} {width:.6g} {period:.6g})
xlatch avdd 0 inp vamp clk q latch
cwire_q q 0 5f
.control
set num_threads=1
save v(q) v(xlatch.out_p) v(xlatch.out_m)
tran {record:.3g} {stop:.9g} 0 {max_step:.3g}
linearize v(q) v(xlatch.out_p) v(xlatch.out_m)
wrdata {name}.txt v(q) v(xlatch.out_p) v(xlatch.out_m)
.endc
.end
"""

# TRIP POINT AND S-CURVE
TRIP_RAMP = np.arange(-40, 41) * 0.5e-3           # V, without noise
SCURVE_OFFSETS = np.arange(-12, 13) * 0.2e-3      # V, from the trip point
REPEATS = 16
SPAN_SHARE = 0.1      # the lowest and highest tenth of decisions by overdrive
MOSTLY = 0.9
SEED = 1


# NETLIST
def held_latch(netlist, ohm=HOLD_OHM):
    """The latch subcircuit renamed latch_held, with out_p and out_m tied to avdd by ohm."""
    body, inside = [], False
    try:
        lines = logical_lines(netlist)
    except LoopError as error:
        raise SearchError(str(error)) from None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "latch":
                if body:
                    raise SearchError("the netlist defines the latch twice")
                ports = [port.lower() for port in words[2:]]
                if ports[:6] != ["avdd", "avss", "inp", "vref", "clk", "q"]:
                    raise SearchError(f"the latch has ports {' '.join(ports)}, not avdd avss inp vref clk q")
                body.append(".subckt latch_held " + " ".join(words[2:]))
                inside = True
            continue
        if keyword == ".subckt":
            raise SearchError("a subcircuit is defined inside the latch")
        if keyword == ".ends":
            body += [f"rhold_p avdd out_p {ohm} noisy=0", f"rhold_m avdd out_m {ohm} noisy=0",
                     ".ends latch_held"]
            inside = False
            continue
        body.append(line)
    if inside:
        raise SearchError("the latch subcircuit has no .ends")
    if not body:
        raise SearchError("the netlist has no latch subcircuit")
    for net in ("out_p", "out_m"):
        if not any(re.search(rf"\b{net}\b", line, re.IGNORECASE) for line in body[1:-3]):
            raise SearchError(f"the latch has no net {net}")
    return "\n".join(body) + "\n"


# READING RESULTS
def read_columns(text, columns, source="a result file"):
    """Rows of exactly columns numbers; any other non-blank line fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SearchError(f"{source}, line {number}: cannot read '{line.strip()[:80]}'") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise SearchError(f"{source}, line {number}: expected {columns} numbers, read '{line.strip()[:80]}'")
        rows.append(values)
    if not rows:
        raise SearchError(f"{source} is empty")
    return np.array(rows)


def read_density(text):
    """Frequencies and input-referred density (V/rtHz) from wrdata of inoise_spectrum."""
    table = read_columns(text, 2, "the density file")
    frequencies, density = table[:, 0], table[:, 1]
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise SearchError("the density's frequencies must rise")
    if np.any(density <= 0):
        raise SearchError("the input-referred density must be positive")
    return frequencies, density


def floor_density(frequencies, density, band=FLOOR_BAND):
    """rms of the density over band, the thermal floor of the input pair."""
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if np.count_nonzero(inside) < 2:
        raise SearchError(f"the density has too few points between {band[0]:.3g} and {band[1]:.3g} Hz")
    return float(np.sqrt(np.mean(density[inside] ** 2)))


def density_at(frequencies, density, frequency):
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise SearchError(f"the density does not reach {frequency:.3g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(density))))


def decisions(table, strobes, vdd):
    """q at each strobe from wrdata of v(q), v(out_p) and v(out_m) (time and value pairs).

    A strobe beyond the run, or one where out_p and out_m have not separated, or where q
    disagrees with them, fails.
    """
    if table.ndim != 2 or table.shape[1] != 6:
        raise SearchError("the decision file must hold time and value for q, out_p and out_m")
    time = table[:, 0]
    if np.any(table[:, 2] != time) or np.any(table[:, 4] != time) or np.any(np.diff(time) <= 0):
        raise SearchError("the decision file has inconsistent time columns")
    found = []
    for index, strobe in enumerate(strobes):
        if not time[0] <= strobe <= time[-1]:
            raise SearchError(f"decision {index} at {strobe * 1e9:.1f} ns is missing: the run "
                              f"covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")
        q, out_p, out_m = (np.interp(strobe, time, table[:, column]) for column in (1, 3, 5))
        if abs(out_p - out_m) < RESOLVED * vdd:
            raise SearchError(f"decision {index} at {strobe * 1e9:.1f} ns is unresolved: out_p "
                              f"{out_p:.3f} V, out_m {out_m:.3f} V")
        if min(q, vdd - q) > SETTLED * vdd:
            raise SearchError(f"decision {index} at {strobe * 1e9:.1f} ns: q is {q:.3f} V")
        bit = int(q > vdd / 2)
        # q = 1 when inp wins, which pulls out_p low
        if bit != int(out_p < out_m):
            raise SearchError(f"decision {index} at {strobe * 1e9:.1f} ns: q = {bit} with out_p "
                              f"{out_p:.3f} V and out_m {out_m:.3f} V")
        found.append(bit)
    return found


# NOISE RECORD
def colored_noise(frequencies, density, step, count, generator, cutoff=CUTOFF):
    """count samples, step apart, of Gaussian noise whose linear interpolation has the one-sided
    density (V/rtHz) up to cutoff and none above.

    The density is interpolated log-log and must cover 1 / (count step) to cutoff, which must
    not exceed 1 / (2 step). Linear interpolation between samples shapes their spectrum by
    sinc^4 (f step), which the samples carry inverted. White noise of density S gives
    sigma^2 = S^2 / (2 step) at low frequency, as a trrandom source would.
    """
    if count < 2 or step <= 0:
        raise SearchError("the noise needs two or more samples and a positive step")
    if not 0 < cutoff <= 1 / (2 * step):
        raise SearchError(f"the cutoff {cutoff:.3g} Hz lies above half the sample rate")
    bins = np.fft.rfftfreq(count, step)[1:]
    inside = bins <= cutoff
    if bins[0] < frequencies[0] * (1 - 1e-9) or cutoff > frequencies[-1] * (1 + 1e-9):
        raise SearchError(f"the density covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                          f"the noise needs {bins[0]:.3g} to {cutoff:.3g} Hz")
    power = np.zeros(len(bins))
    power[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequencies), 2 * np.log(density)))
    power /= np.sinc(bins * step) ** 4
    width = 1 / (count * step)
    amplitude = count / 2 * np.sqrt(power * width)
    if count % 2 == 0:
        amplitude[-1] *= 2    # the Nyquist bin is real and not mirrored
    spectrum = np.zeros(len(bins) + 1, dtype=complex)
    spectrum[1:] = amplitude * (generator.standard_normal(len(bins))
                                + 1j * generator.standard_normal(len(bins)))
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real
    return np.fft.irfft(spectrum, count)


def pwl(points):
    lines = [f"+ {time:.12e} {value:.6e}" for time, value in points]
    return "pwl(\n" + "\n".join(lines) + " )"


def noise_points(samples, step, edges, fine=FINE, every=COARSE_EVERY, end=STROBE):
    """Points of the noise source: every sample in fine around each clock edge, then every
    every-th sample until end; in between decisions the source ramps from one to the next."""
    points = [(0.0, 0.0)]
    for edge in edges:
        first = int(round((edge + fine[0]) / step))
        middle = int(round((edge + fine[1]) / step))
        last = int(round((edge + end) / step))
        if first * step <= points[-1][0] or last >= len(samples):
            raise SearchError("the noise windows overlap or run past the noise record")
        indices = list(range(first, middle)) + list(range(middle, last, every)) + [last]
        points += [(index * step, samples[index]) for index in indices]
    return points


def record_length(edges, step=NOISE_STEP, end=STROBE):
    return int(math.ceil((edges[-1] + end) / step)) + 2


def signal_points(overdrives, edges):
    points = [(0.0, VAMP + overdrives[0])]
    for previous, overdrive, edge in zip(overdrives, overdrives[1:], edges[1:]):
        start = edge - SETTLE
        points += [(start, VAMP + previous), (start + 1e-9, VAMP + overdrive)]
    return points


# PROBIT FIT
def normal_cdf(values):
    return np.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in values])


def normal_pdf(values):
    return np.exp(-np.asarray(values) ** 2 / 2) / math.sqrt(2 * math.pi)


def probit_fit(overdrives, bits, iterations=100):
    """Centre and sigma of P(1) = Phi((overdrive - centre) / sigma), maximum likelihood.

    The decisions must rise from mostly zeros at the lowest tenth of the overdrives to mostly
    ones at the highest tenth, and the zeros and ones must overlap, or the fit fails.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    bits = np.asarray(bits)
    if overdrives.size == 0 or overdrives.shape != bits.shape:
        raise SearchError(f"{overdrives.size} overdrives and {bits.size} decisions")
    if not np.all((bits == 0) | (bits == 1)):
        raise SearchError("a decision is neither 0 nor 1")
    bits = bits.astype(float)
    order = np.argsort(overdrives, kind="stable")
    share = max(1, int(round(SPAN_SHARE * overdrives.size)))
    low, high = bits[order[:share]].mean(), bits[order[-share:]].mean()
    if not (low <= 1 - MOSTLY and high >= MOSTLY):
        raise SearchError(f"the S-curve does not span from mostly zeros to mostly ones: "
                          f"{low:.2f} of ones at the lowest overdrives, {high:.2f} at the highest")
    if not overdrives[bits == 0].max() > overdrives[bits == 1].min():
        raise SearchError("zeros and ones do not overlap, so the noise is below the overdrive step")

    # iteratively reweighted least squares on eta = a + b overdrive
    scale = overdrives.std() or 1.0
    x = (overdrives - overdrives.mean()) / scale
    design = np.column_stack([np.ones_like(x), x])
    a, b = 0.0, 1.0
    for _ in range(iterations):
        eta = a + b * x
        p = np.clip(normal_cdf(eta), 1e-12, 1 - 1e-12)
        density = np.maximum(normal_pdf(eta), 1e-300)
        weight = density ** 2 / (p * (1 - p))
        working = eta + (bits - p) / density
        information = design.T @ (weight[:, None] * design)
        a_new, b_new = np.linalg.solve(information, design.T @ (weight * working))
        done = abs(a_new - a) < 1e-10 and abs(b_new - b) < 1e-10
        a, b = a_new, b_new
        if done:
            break
    else:
        raise SearchError("the probit fit did not converge")
    if not b > 0:
        raise SearchError("the decisions fall as the overdrive rises: the latch is inverted")

    covariance = np.linalg.inv(information)
    sigma = scale / b
    centre = overdrives.mean() - a * scale / b
    sigma_error = scale * math.sqrt(covariance[1, 1]) / b ** 2
    gradient = np.array([-scale / b, a * scale / b ** 2])
    centre_error = math.sqrt(gradient @ covariance @ gradient)
    return {"centre": float(centre), "sigma": float(sigma), "centre_error": float(centre_error),
            "sigma_error": float(sigma_error), "decisions": int(bits.size),
            "ones": int(bits.sum())}


def trip_point(overdrives, bits):
    """Overdrive where a rising ramp without noise turns from 0 to 1, once."""
    if len(overdrives) != len(bits) or np.any(np.diff(overdrives) <= 0):
        raise SearchError("the trip ramp must rise")
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if bits[0] != 0 or bits[-1] != 1 or len(changes) != 1:
        raise SearchError(f"the ramp from {overdrives[0] * 1e3:+.2f} to {overdrives[-1] * 1e3:+.2f} mV "
                          f"gives {''.join(str(bit) for bit in bits)}, not one turn from 0 to 1")
    index = changes[0]
    return (overdrives[index - 1] + overdrives[index]) / 2


# RUNS
def density_run(folder, header, cells, vdd):
    deck = folder / "latch_density.sp"
    deck.write_text(DENSITY_DECK.format(
        header=header, cells=cells, vdd=vdd, points=POINTS_PER_DECADE, start=SWEEP[0], stop=SWEEP[1],
        surroundings=SURROUNDINGS.format(vdd=vdd, signal=VAMP, noise="dc 0 ac 1", vamp=VAMP)))
    path = folder / "latch_density.txt"
    path.unlink(missing_ok=True)
    figures = read_results(run_batch(deck, folder / "latch_density.log"),
                           ["out_p_v", "out_m_v", "supply_a"])
    for name in ("out_p_v", "out_m_v"):
        if not 0 <= vdd - figures[name] <= HOLD_LIMIT:
            raise SearchError(f"{name[:-2]} sits at {figures[name]:.3f} V, not within "
                              f"{HOLD_LIMIT * 1e3:.0f} mV below avdd")
    if not figures["supply_a"] > 1e-6:
        raise SearchError(f"the latch draws {figures['supply_a']:.3g} A in the integration state")
    if not path.is_file():
        raise SearchError("the density run wrote no spectrum")
    frequencies, density = read_density(path.read_text())
    return frequencies, density, figures


def decision_run(folder, header, netlist, vdd, name, overdrives, noise=None):
    """Bits of the latch for each overdrive, one clock cycle each, with the noise source's
    points or a silent source that keeps the same time steps."""
    edges = [FIRST_EDGE + index * PERIOD for index in range(len(overdrives))]
    strobes = [edge + STROBE for edge in edges]
    if any(abs(strobe / RECORD_STEP - round(strobe / RECORD_STEP)) > 1e-6 for strobe in strobes):
        raise SearchError("the strobes must lie on the grid of the linearized record")
    stop = strobes[-1] + RECORD_STEP
    deck = folder / f"{name}.sp"
    if noise is None:
        noise = noise_points(np.zeros(record_length(edges)), NOISE_STEP, edges)
    deck.write_text(DECISION_DECK.format(
        header=header, cells=netlist, vdd=vdd, first=FIRST_EDGE, edge=EDGE, width=HIGH - EDGE,
        period=PERIOD, record=RECORD_STEP, stop=stop, max_step=MAX_STEP, name=name,
        surroundings=SURROUNDINGS.format(vdd=vdd, signal=pwl(signal_points(list(overdrives), edges)),
                                         noise=pwl(noise), vamp=VAMP)))
    path = folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    run_batch(deck, folder / f"{name}.log")
    if not path.is_file():
        raise SearchError(f"the {name} run wrote no decisions")
    return decisions(read_columns(path.read_text(), 6, path.name), strobes, vdd)


def measure(folder, header, netlist, vdd, seed=SEED, log=print):
    """Input-referred density and decision noise of the latch at the corner of header."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SearchError(f"{path} is missing")
    netlist_text = netlist.read_text()
    cells = folder / "latch_held.spice"
    cells.write_text(f".include {netlist}\n" + held_latch(netlist_text))

    # DENSITY
    frequencies, density, operating = density_run(folder, header, cells, vdd)
    floor = floor_density(frequencies, density)
    at_cutoff = density_at(frequencies, density, CUTOFF)
    log(f"integration state: out_p {operating['out_p_v']:.4f} V, out_m {operating['out_m_v']:.4f} V, "
        f"latch supply {operating['supply_a'] * 1e6:.1f} uA")
    log(f"input-referred density: {floor * 1e9:.2f} nV/rtHz thermal floor, "
        f"{density_at(frequencies, density, 1e6) * 1e9:.1f} nV/rtHz at 1 MHz, "
        f"{at_cutoff * 1e9:.1f} nV/rtHz at the cutoff")
    if at_cutoff > RISE * floor:
        raise SearchError(f"the density at {CUTOFF:.3g} Hz is {at_cutoff / floor:.2f} times its floor")

    # TRIP POINT
    ramp = list(TRIP_RAMP)
    bits = decision_run(folder, header, netlist, vdd, "latch_trip", ramp)
    trip = trip_point(ramp, bits)
    log(f"trip point without noise: {trip * 1e3:+.3f} mV")

    # S-CURVE
    generator = np.random.default_rng(seed)
    overdrives = generator.permutation(np.repeat(trip + SCURVE_OFFSETS, REPEATS))
    edges = [FIRST_EDGE + index * PERIOD for index in range(len(overdrives))]
    count = record_length(edges)
    samples = colored_noise(frequencies, density, NOISE_STEP, count, generator)
    points = noise_points(samples, NOISE_STEP, edges)
    bits = decision_run(folder, header, netlist, vdd, "latch_scurve", overdrives, points)
    fit = probit_fit(overdrives, bits)
    log(f"S-curve: {fit['ones']} ones in {fit['decisions']} decisions, centre "
        f"{fit['centre'] * 1e3:+.3f} mV +- {fit['centre_error'] * 1e3:.3f}, sigma "
        f"{fit['sigma'] * 1e6:.1f} uV +- {fit['sigma_error'] * 1e6:.1f}")
    levels = {}
    for overdrive, bit in zip(overdrives, bits):
        key = round((overdrive - trip) * 1e6, 3)
        levels.setdefault(key, []).append(bit)
    return {"density_floor": floor, "trip": float(trip), "sigma": fit["sigma"],
            "sigma_error": fit["sigma_error"], "centre": fit["centre"],
            "centre_error": fit["centre_error"], "decisions": fit["decisions"],
            "ones": fit["ones"], "seed": seed, "noise_step": NOISE_STEP, "cutoff": CUTOFF,
            "levels_uv": {f"{key:+.1f}": [len(values), sum(values)]
                          for key, values in sorted(levels.items())}}
