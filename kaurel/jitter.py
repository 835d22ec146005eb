"""Integrated jitter at 1.0 GHz, estimated from device noise and the ring's impulse sensitivity."""

import json
import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kaurel import blocks, measure, rawfile
from kaurel.bench import BenchError

F_LOW = 10e3
F_HIGH = 50e6
FREF = 100e6
STAGES = 3
FRACTION_BITS = 14
DJ_AGREEMENT = 1.1

# kicks
# Kicks go into the first stage's output four cycles apart. A kick's phase shift has
# settled after two cycles, and the last two edges before the next kick read it.
KICKS = 24
KICK_SPACING = 4
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_START = 4e-9
STEPS_PER_CYCLE = 200
READ_EDGES = 2

# noise sweeps
NOISE_SWEEP = "dec 5 1e4 1e10"

# sources, and the source of each block instance in the noise decks
SOURCES = ("ring", "pump", "resistor", "gm", "dac", "bias")
GROUPS = {"xcp": "pump", "xlf": "resistor", "xgm": "gm", "xdac": "dac", "xbias": "bias"}

# ring devices read from the netlist, with the nodes of the ring run that hold them
STAGE_DEVICES = ("xpi", "xni", "xps", "xns")
LINE_DEVICES = ("xdiode", "xref", "xpdiode")
STAGE_NODES = {"out": "xvco.n1", "in": "xvco.n3", "pbias": "xvco.pbias", "nbias": "xvco.nbias"}
LINE_NODES = {"ictl": "ictl", "refd": "xvco.refd", "pbias": "xvco.pbias"}

# pump schematic, for a netlist whose detector and pump are drawn
PUMP_SCHEMATIC = blocks.CIRCUITS / "kaurel_cp.spice"


class JitterError(ValueError):
    """Records from which no jitter figure can be taken."""


def _series(name, values, minimum=1):
    return measure.series(name, values, minimum, JitterError)


# impulse sensitivity

def kick_shifts(reference_edges, kicked_edges, kick_times, read=READ_EDGES):
    """Phase shift of each kick in rad, positive when the kick moves the edges earlier.

    Edges of the kicked run are paired with the reference run's by index. The edge offset
    is read over the last `read` edges before each kick and before the end.
    """
    reference = _series("reference edges", reference_edges, 3)
    kicked = _series("kicked edges", kicked_edges, 3)
    kicks = _series("kick times", kick_times, 1)
    if reference.size != kicked.size:
        raise JitterError(f"{kicked.size} kicked edges against {reference.size} reference edges")
    if np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must rise")
    offsets = kicked - reference
    marks = list(kicks) + [reference[-1] + 1e-15]
    before = []
    for mark in marks:
        index = np.nonzero(reference < mark)[0]
        if index.size < read:
            raise JitterError(f"fewer than {read} edges before {mark:.4g} s")
        before.append(float(np.mean(offsets[index[-read:]])))
    periods = np.interp(kicks, reference[1:], np.diff(reference))
    return -2 * np.pi * np.diff(before) / periods


def kick_phases(reference_edges, kick_times):
    """Where each kick falls in its cycle of the reference run, 0 to 1 from a rising edge."""
    reference = _series("reference edges", reference_edges, 2)
    kicks = _series("kick times", kick_times, 1)
    cycle = np.searchsorted(reference, kicks, side="right") - 1
    if np.any(cycle < 0) or np.any(cycle >= reference.size - 1):
        raise JitterError("a kick falls outside the reference run's edges")
    return (kicks - reference[cycle]) / (reference[cycle + 1] - reference[cycle])


def isf(shifts, charge):
    """Impulse sensitivity Gamma/q_max = delta phi / delta q, in rad/C."""
    if not charge > 0:
        raise JitterError(f"kick charge {charge} is not positive")
    return _series("phase shifts", shifts) / charge


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at phases in [0, 1), by trapezoids."""
    x = _series("phases", phases, 3)
    y = _series("samples", values, 3)
    if x.size != y.size:
        raise JitterError(f"{x.size} phases for {y.size} samples")
    if np.any(x < 0) or np.any(x >= 1):
        raise JitterError("phases must lie in [0, 1)")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise JitterError("two samples at the same phase")
    x = np.concatenate((x, [x[0] + 1]))
    y = np.concatenate((y, [y[0]]))
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def isf_dc(phases, sensitivity):
    return cycle_mean(phases, sensitivity)


def isf_rms(phases, sensitivity):
    return math.sqrt(cycle_mean(phases, np.square(sensitivity)))


def linearity(single, double):
    """Relative rms gap of the sensitivity measured with twice the charge."""
    single = _series("sensitivity", single, 1)
    double = _series("sensitivity at twice the charge", double, 1)
    if single.size != double.size:
        raise JitterError("the two kick runs have different kick counts")
    scale = math.sqrt(np.mean(np.square(single)))
    if scale == 0:
        raise JitterError("no phase shift from any kick")
    return math.sqrt(np.mean(np.square(double - single))) / scale


# phase noise

def ring_phase_noise(frequencies, phases, sensitivity, white, flicker, stages=STAGES):
    """Open-loop ring phase noise S_phi(f) in rad^2/Hz, single-sided (Hajimiri and Lee).

    white[d] holds device d's white current PSD at each phase (A^2/Hz), flicker[d] its
    flicker PSD at each phase and frequency. White noise enters by the effective ISF's
    rms, flicker by its mean, and every stage adds the same:
    S_phi = stages (sum_d <G^2 S_w,d> + sum_d <G sqrt(S_f,d)>^2) / (2 pi f)^2.
    """
    f = _series("frequencies", frequencies, 1)
    density = np.zeros_like(f)
    for device in white:
        density += cycle_mean(phases, np.square(sensitivity) * white[device])
        shaped = np.sqrt(np.asarray(flicker[device], dtype=float)) * np.asarray(sensitivity)[:, None]
        density += np.array([cycle_mean(phases, shaped[:, i]) for i in range(f.size)]) ** 2
    return stages * density / (2 * np.pi * f) ** 2


def current_phase_noise(frequencies, current_psd, kico):
    """Open-loop phase noise of a control current noise: S_phi = Kico^2 S_i / f^2."""
    f = _series("frequencies", frequencies, 1)
    return kico ** 2 * _series("current PSD", current_psd, f.size) / f ** 2


def gated(white, flicker, duty):
    """Mean PSD of a noise current switched on for a share `duty` of each cycle.

    White noise keeps duty of its power. Flicker is slow against the cycle, so its
    amplitude is averaged and keeps duty squared.
    """
    if not 0 <= duty <= 1:
        raise JitterError(f"duty {duty} outside 0 to 1")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


# loop

class LinearLoop:
    """Proportional path of the loop: detector and pump, R with C2, transconductor, ring, divider.

    The bang-bang integral path is left out. Its gain only grows below a few hundred kHz,
    so leaving it out keeps more of the ring's noise there, never less.
    """

    def __init__(self, icp, r, c2, gm, kico, ndiv):
        for name, value in (("icp", icp), ("r", r), ("c2", c2), ("gm", gm), ("kico", kico), ("ndiv", ndiv)):
            if not (math.isfinite(value) and value > 0):
                raise JitterError(f"loop {name} = {value} is not positive")
        self.icp, self.r, self.c2, self.gm, self.kico, self.ndiv = icp, r, c2, gm, kico, ndiv

    def open(self, frequencies):
        """L(f) = Icp Z(f) Gm Kico / (N j 2 pi f), with Z = R / (1 + j 2 pi f R C2)."""
        f = np.asarray(frequencies, dtype=float)
        z = self.r / (1 + 2j * np.pi * f * self.r * self.c2)
        return self.icp * z * self.gm * self.kico / (self.ndiv * 2j * np.pi * f)

    def closed(self, frequencies):
        gain = self.open(frequencies)
        return gain / (1 + gain)

    def error(self, frequencies):
        return 1 / (1 + self.open(frequencies))

    def bandwidth(self):
        """-3 dB frequency of the closed loop, by bisection in log frequency above its peak."""
        grid = np.logspace(3, 10, 701)
        gain = 20 * np.log10(np.abs(self.closed(grid)))
        peak = int(np.argmax(gain))
        below = np.nonzero(gain[peak:] < -3)[0]
        if below.size == 0:
            raise JitterError("the linear loop never falls 3 dB")
        low, high = grid[peak + below[0] - 1], grid[peak + below[0]]
        for _ in range(40):
            middle = math.sqrt(low * high)
            if 20 * math.log10(abs(self.closed(middle))) < -3:
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    def peaking(self):
        grid = np.logspace(3, 10, 701)
        return max(0.0, float(np.max(20 * np.log10(np.abs(self.closed(grid))))))


# integration

def integrate(frequencies, density, low=F_LOW, high=F_HIGH):
    """Integral of a PSD from low to high, each segment a power law between its points."""
    f = _series("frequencies", frequencies, 2)
    s = _series("density", density, f.size)
    if f.size != s.size:
        raise JitterError(f"{f.size} frequencies for {s.size} densities")
    if np.any(np.diff(f) <= 0):
        raise JitterError("frequencies must rise")
    if np.any(s <= 0):
        raise JitterError("a density is not positive")
    if not f[0] <= low < high <= f[-1]:
        raise JitterError(f"{low:g} to {high:g} Hz is outside the densities' {f[0]:g} to {f[-1]:g} Hz")
    grid = np.unique(np.concatenate(([low, high], f[(f > low) & (f < high)])))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(frequencies, phase_density, carrier, low=F_LOW, high=F_HIGH):
    """rms jitter in s of a single-sided phase PSD in rad^2/Hz: sqrt(int S_phi df) / (2 pi f0)."""
    if not carrier > 0:
        raise JitterError(f"carrier {carrier} is not positive")
    return math.sqrt(integrate(frequencies, phase_density, low, high)) / (2 * np.pi * carrier)


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


# deterministic jitter of the noiseless model

def in_band(f, spacing, low=F_LOW, high=F_HIGH):
    """Bins of a discrete spectrum that count in the band, the bin at either edge included.

    A locked loop's tones sit on multiples of the reference, and the bang-bang dither and
    the modulator at a fraction near 0.75 put one at exactly 50 MHz. Its bin lands a few
    ppm either side of the edge with the fitted edge rate or the last digit of the bin
    frequency, so a bin within half its spacing of an edge counts as on it.
    """
    slack = 0.5 * spacing
    return (f > 0) & (f >= low - slack) & (f <= high + slack)


def band_rms(samples, rate, low=F_LOW, high=F_HIGH):
    """rms of a uniformly sampled series inside a band, by its discrete Fourier transform."""
    x = _series("samples", samples, 8)
    spectrum = np.fft.rfft(x - np.mean(x))
    f = np.fft.rfftfreq(x.size, 1 / rate)
    power = 2 * np.abs(spectrum) ** 2 / x.size ** 2
    if x.size % 2 == 0:
        power[-1] /= 2
    inside = in_band(f, rate / x.size, low, high)
    return math.sqrt(float(np.sum(power[inside])))


def edge_errors(edges):
    """Edge times against the straight line that fits them best, so neither offset nor
    frequency error counts."""
    t = _series("edges", edges, 3)
    if np.any(np.diff(t) <= 0):
        raise JitterError("edges must rise")
    n = np.arange(t.size)
    slope, intercept = np.polyfit(n, t, 1)
    return t - (intercept + slope * n), slope


def quantisation(first, second, accumulators, fraction=FRACTION_BITS):
    """Modulator error in codes, two samples a reference cycle: each half-cycle code
    sent to the DAC less the accumulator it was computed from, which holds over the cycle."""
    first = _series("first half-cycle codes", first, 2)
    second = _series("second half-cycle codes", second, first.size)
    acc = _series("accumulators", accumulators, first.size)
    if not first.size == second.size == acc.size:
        raise JitterError(f"{first.size} and {second.size} half-cycle codes for {acc.size} accumulator values")
    held = acc / 2 ** fraction
    return np.column_stack((first - held, second - held)).ravel()


def shaped_frequency_error(deviation_hz, rate, carrier, loop, low=F_LOW, high=F_HIGH):
    """In-band rms time error (s) of the ring when its frequency moves by deviation_hz at
    each step, rate steps a second, through the loop's error transfer."""
    df = _series("frequency deviation", deviation_hz, 8)
    spectrum = np.fft.rfft(df - np.mean(df))
    f = np.fft.rfftfreq(df.size, 1 / rate)
    keep = in_band(f, rate / df.size, low, high)
    # Open loop the time error accumulates df / f0 over each step. The frequency is held
    # through the step, so between steps the time error ramps, and its band is the
    # sampled one times sinc^2, both taken at the step rate.
    accumulate = (1 / rate) / np.abs(1 - np.exp(-2j * np.pi * f[keep] / rate))
    hold = np.sinc(f[keep] / rate) ** 2
    time_error = np.abs(spectrum[keep]) / carrier * accumulate * hold * np.abs(loop.error(f[keep]))
    power = 2 * time_error ** 2 / df.size ** 2
    if df.size % 2 == 0 and keep[-1]:
        power[-1] /= 2
    return math.sqrt(float(np.sum(power)))


# decks and runs

def netlist_devices(netlist, subckt, names):
    """Instance lines of the named kit devices inside one subcircuit of the netlist."""
    found, inside = {}, False
    for line in netlist.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        lower = [word.lower() for word in words]
        if lower[0] == ".subckt":
            inside = lower[1] == subckt
            continue
        if lower[0] == ".ends":
            inside = False
            continue
        if inside and lower[0] in names:
            if len(words) < 6:
                raise BenchError(f"{subckt}.{lower[0]}: cannot read {line!r}")
            found[lower[0]] = {"nodes": lower[1:5], "model": words[5], "params": " ".join(words[6:])}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{netlist}: no {', '.join(missing)} in {subckt}")
    return found


def run_deck(runner, deck, name, settings, files=(), transient_op=False):
    """One batch run of a deck of benches/model with its settings.spice; returns its folder.

    Every plot goes to out.raw. transient_op accepts ngspice's transient fallback for the
    operating point, for the pump, whose bias the caller then checks.
    """
    folder = runner.prepare(deck, name)
    (folder / "settings.spice").write_text(settings)
    for file_name, text in files:
        (folder / file_name).write_text(text)
    deck_text = (folder / deck).read_text()
    body, end, _ = deck_text.rpartition(".end")
    if not end:
        raise BenchError(f"{deck}: no .end line")
    (folder / deck).write_text(body + ".control\nset num_threads=1\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "-r", "out.raw", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    for line in log.splitlines():
        if transient_op and "transient op started" in line.lower():
            continue
        if blocks.failed(line):
            raise BenchError(f"{name}: {line.strip()}, see {folder / 'ngspice.log'}")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit status {result.returncode}, see {folder / 'ngspice.log'}")
    return folder


def levels(prefix, value, bits, vdd, inverted=False):
    lines = []
    for bit in range(bits):
        on = (value >> bit) & 1
        lines.append(".param %s%d=%g" % (prefix, bit, vdd * (1 - on if inverted else on)))
    return lines


def kick_plan(frequency):
    """Kick times, stop time and time step of the kick runs for the expected ring frequency.

    The kicks step through the cycle in KICKS even steps. The actual phase of each is read
    from the reference run afterwards, so an error in the expected frequency only spreads
    the steps.
    """
    period = 1 / frequency
    index = np.arange(KICKS)
    times = KICK_START + period * (KICK_SPACING * index + (index + 0.5) / KICKS)
    stop = KICK_START + period * (KICK_SPACING * KICKS + 1.5)
    return times, stop, period / STEPS_PER_CYCLE


def kick_source(times, charge):
    """Current source of triangular pulses of the given charge centred on times."""
    if charge == 0:
        return "ikick 0 xvco.n1 0"
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += ["%.6e 0" % (t - KICK_WIDTH / 2), "%.6e %.6e" % (t, peak), "%.6e 0" % (t + KICK_WIDTH / 2)]
    return "ikick 0 xvco.n1 pwl(%s)" % " ".join(points)


RING_SAVES = ("xvco.n1", "xvco.n3", "xvco.pbias", "xvco.nbias", "xvco.refd", "ictl")


def kick_run(runner, name, band, code, plan, charge):
    times, stop, step = plan
    settings = levels("vb", band, 3, runner.vdd, inverted=True) + levels("vq", code, 8, runner.vdd)
    settings += [kick_source(times, charge), ".save %s" % " ".join("v(%s)" % node for node in RING_SAVES),
                 ".tran %.4g %.6g 0 %.4g" % (step, stop, step)]
    folder = run_deck(runner, "isf.cir", name, "\n".join(settings) + "\n")
    waves = rawfile.read_raw(folder / "out.raw", ["v(%s)" % node for node in RING_SAVES])
    edges = measure.crossings(waves["time"], waves["v(xvco.n1)"], runner.vdd / 2)
    return waves, edges[edges > KICK_START - 2.5 * plan[2] * STEPS_PER_CYCLE]


def stage_lines(stage, points, vdd):
    """The first stage at each point of the cycle, its input, output and bias lines held by
    sources and the inner nodes of its stacks left to settle, so that .noise carries each
    device's noise to the output as the stack does. Each output current is copied onto one
    summing output by current-controlled voltage sources."""
    lines, previous = [], "0"
    for index, held in enumerate(points):
        def node(name):
            return "0" if name == "vss" else "%s_%d" % (name, index)

        for name in ("out", "in", "pbias", "nbias"):
            # the first input source is .noise's nominal input
            stimulus = " ac 1" if index == 0 and name == "in" else ""
            lines.append("v%s_%d %s 0 dc %.6f%s" % (name, index, node(name), held[name], stimulus))
        lines.append("vvdda_%d %s 0 dc %.6f" % (index, node("vdda"), vdd))
        for device, spec in stage.items():
            lines.append("x%s_%d %s %s %s" % (device, index, " ".join(node(name) for name in spec["nodes"]),
                                              spec["model"], spec["params"]))
        lines.append("hout_%d o_%d %s vout_%d 1" % (index, index, previous, index))
        previous = "o_%d" % index
    return lines, previous


def device_lines(devices, points, previous):
    """Single devices at their bias points, each held by its own terminal sources, their drain
    currents added onto the summing output."""
    lines = []
    for index, (device, voltages) in enumerate(points):
        spec = devices[device]
        tag = "%s_%d" % (device, index)
        nodes = []
        for terminal, volts in zip("dgsb", voltages):
            node = "%s_%s" % (terminal, tag)
            lines.append("v%s_%s %s 0 dc %.6f" % (terminal, tag, node, volts))
            nodes.append(node)
        lines.append("x%s %s %s %s" % (tag, " ".join(nodes), spec["model"], spec["params"]))
        lines.append("h%s o_%s %s vd_%s 1" % (tag, tag, previous, tag))
        previous = "o_" + tag
    return lines, previous


def generators(vectors):
    """White and flicker PSDs (A^2/Hz or V^2/Hz) of .noise's leaf generators, by instance.

    ngspice gives amplitude densities of every generator and of each device's total, as
    onoise.m.INSTANCE.DEVICE.GENERATOR for a MOSFET and onoise_r.INSTANCE.DEVICE.PART_GENERATOR
    for a kit resistor. Only the leaves are summed, so nothing counts twice.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    leaves = [name for name in names
              if not any(other.startswith(name + ".") or other.startswith(name + "_") for other in names)]
    if not leaves:
        raise BenchError("no noise generators in the noise plot")
    shape = np.shape(vectors["frequency"])
    result = {}
    for name in leaves:
        words = name.split(".")
        position = 2 if words[0] == "onoise" else 1
        if len(words) <= position + 1:
            raise BenchError(f"cannot read the noise generator {name!r}")
        white, flicker = result.setdefault(words[position], [np.zeros(shape), np.zeros(shape)])
        power = np.asarray(vectors[name], dtype=float) ** 2
        if words[-1] == "1overf" or words[-1].endswith("_1overf"):
            flicker += power
        else:
            white += power
    return {instance: (white, flicker) for instance, (white, flicker) in result.items()}


def op_current(vectors, source):
    for name in ("i(%s)" % source, "%s#branch" % source):
        if name in vectors:
            return float(vectors[name][0])
    raise BenchError(f"no current of {source} in the operating point")


def at(frequencies, density, frequency):
    """A PSD at one frequency, log-log between its points."""
    return float(np.exp(np.interp(math.log(frequency), np.log(frequencies), np.log(np.maximum(density, 1e-300)))))


def ring_device_noise(runner, netlist, waves, kick_times, vdd, carrier):
    """White and flicker noise current into the first stage's output from each of its
    devices at each kick's point of the cycle, and the drain current noise of the ring's
    bias line devices at their mean levels."""
    stage = netlist_devices(netlist, "kaurel_vco_stage", STAGE_DEVICES)
    line = netlist_devices(netlist, "kaurel_vco", LINE_DEVICES)
    time = waves["time"]

    def signal(name):
        return waves["v(%s)" % name]

    held = [{name: float(np.interp(t, time, signal(STAGE_NODES[name]))) for name in ("out", "in", "pbias", "nbias")}
            for t in kick_times]
    lines, output = stage_lines(stage, held, vdd)

    def mean(name):
        if name == "vdda":
            return vdd
        if name == "vss":
            return 0.0
        return float(np.mean(signal(LINE_NODES[name])[time > KICK_START]))

    points = [(device, [mean(name) for name in line[device]["nodes"]]) for device in LINE_DEVICES]
    more, output = device_lines(line, points, output)
    settings = ".op\n.noise v(%s) vin_0 %s 1\n" % (output, NOISE_SWEEP)
    folder = run_deck(runner, "noise_ring.cir", "noise_ring", settings,
                      files=[("devices.spice", "\n".join(lines + more) + "\n")])
    spectra = rawfile.read_plot(folder / "out.raw", "noise spectral", ["frequency"])
    op = rawfile.read_plot(folder / "out.raw", "operating point")
    found = generators(spectra)
    f = np.asarray(spectra["frequency"])

    def split(tag):
        if tag not in found:
            raise BenchError(f"noise_ring: no noise of {tag}")
        white, flicker = found[tag]
        carrier_flicker = at(f, flicker + 1e-300, carrier)
        return at(f, white + 1e-300, carrier) + carrier_flicker, np.maximum(flicker - carrier_flicker, 0.0)

    stage_white, stage_flicker = {}, {}
    for device in STAGE_DEVICES:
        parts = [split("x%s_%d" % (device, index)) for index in range(len(held))]
        stage_white[device] = np.array([part[0] for part in parts])
        stage_flicker[device] = np.array([part[1] for part in parts])
    line_psd, line_current = {}, {}
    for index, (device, _) in enumerate(points):
        white, flicker = found["x%s_%d" % (device, index)]
        line_psd[device] = white + flicker
        line_current[device] = abs(op_current(op, "vd_%s_%d" % (device, index)))
    return f, stage_white, stage_flicker, line_psd, line_current


def line_equivalent(line_psd, line_current, control_current):
    """Control current noise (A^2/Hz) equivalent to the ring's bias line devices.

    The diode's noise moves the whole control current. The PMOS reference and its diode
    set the pull-up half of every stage, so their noise counts at half the relative change.
    """
    total = 0.0
    for device, psd in line_psd.items():
        if device == "xdiode":
            scale = 1.0
        else:
            scale = 0.5 * control_current / line_current[device]
        total = total + scale ** 2 * psd
    return total


def control_noise(runner, code, hold):
    """Noise current into the held control node, white and flicker, by block."""
    settings = levels("vq", code, 8, runner.vdd) + [".param vhold=%.6f" % hold,
                                                      ".noise v(out) vhold %s 1" % NOISE_SWEEP]
    folder = run_deck(runner, "noise_control.cir", "noise_control", "\n".join(settings) + "\n")
    spectra = rawfile.read_plot(folder / "out.raw", "noise spectral", ["frequency"])
    return np.asarray(spectra["frequency"]), generators(spectra)


def subcircuits(text):
    """Names of the subcircuits a netlist defines at its top level."""
    names, depth = set(), 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"line {number}: .subckt without a name")
            if depth == 0:
                names.add(words[1].lower())
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise BenchError(f"line {number}: .ends without .subckt")
            depth -= 1
    if depth:
        raise BenchError("a .subckt has no .ends")
    if not names:
        raise BenchError("no subcircuit")
    return names


def pump_circuit(netlist):
    """The pump for noise_pump.cir as the text of pump.spice.

    A drawn detector and pump come as one extracted flat kaurel_pfdcp, with no kaurel_cp in
    it, so the pump's schematic is included in its place.
    """
    try:
        names = subcircuits(Path(netlist).read_text())
    except BenchError as error:
        raise BenchError(f"{netlist}: {error}") from None
    if "kaurel_cp" in names:
        return "* kaurel_cp from the netlist\n"
    if "kaurel_pfdcp" not in names:
        raise BenchError(f"{netlist}: neither kaurel_cp nor kaurel_pfdcp")
    return ".include %s\n" % PUMP_SCHEMATIC


def pump_noise(runner, pump_current):
    """Pump output noise with both switches on, white and flicker, by block."""
    folder = run_deck(runner, "noise_pump.cir", "noise_pump",
                      ".op\n.noise v(out) vhold %s 1\n" % NOISE_SWEEP, transient_op=True,
                      files=[("pump.spice", pump_circuit(runner.netlist))])
    op = rawfile.read_plot(folder / "out.raw", "operating point")
    supply = abs(op_current(op, "vcpsupply"))
    if supply < 0.5 * pump_current:
        raise BenchError(f"noise_pump: the pump draws {supply * 1e6:.1f} uA, its bias did not come up")
    spectra = rawfile.read_plot(folder / "out.raw", "noise spectral", ["frequency"])
    return np.asarray(spectra["frequency"]), generators(spectra)


# the estimate

def deterministic(record, loop, kico, lsb, carrier, cycles):
    """In-band deterministic jitter of the noiseless model in lock: in all from its edges,
    the modulator's quantisation through the loop, and the bang-bang dither as the rest."""
    edges = record.get("edges")
    trace = record.get("trace") or {}
    if not edges:
        raise JitterError(f"{record.get('name')}: no ring edges in lock")
    first, second, accumulators = trace.get("code"), trace.get("code_fall"), trace.get("acc")
    if not first or not second:
        raise JitterError(f"{record.get('name')}: no trace of both half-cycle codes")
    if not accumulators or len(accumulators) <= cycles or \
            any(value is None for value in accumulators[-cycles - 1:-1]):
        raise JitterError(f"{record.get('name')}: no accumulator trace")
    errors, period = edge_errors(edges)
    total = band_rms(errors, 1 / period)
    # The trace reads the accumulator after the rising edge that computes the next
    # cycle's codes from it, so each cycle's codes go with the reading a cycle before.
    error = quantisation(first[-cycles:], second[-cycles:], accumulators[-cycles - 1:-1])
    quantised = shaped_frequency_error(kico * lsb * error, 2 * FREF, carrier, loop)
    # The quantisation comes from the linear loop and the whole from the model's edges, so
    # the first can read a little over the second. Far over it, one of them is wrong.
    if quantised > DJ_AGREEMENT * total:
        raise JitterError(f"quantisation {quantised * 1e12:.2f} ps exceeds the model's whole "
                          f"deterministic jitter {total * 1e12:.2f} ps")
    return total, min(quantised, total), math.sqrt(max(total ** 2 - quantised ** 2, 0.0))


class Point:
    """The loop at the band, code and pump code that lock 1.0 GHz, as the block table gives it."""

    def __init__(self, blocks_model, band, code, icp, ndiv=10):
        if icp not in range(len(blocks_model.up)):
            raise JitterError(f"pump code {icp} is not in the block table")
        self.blocks = blocks_model
        self.band = band
        self.code = int(round(code))
        self.ndiv = ndiv
        self.icp = icp
        self.carrier = ndiv * FREF
        self.control_current = float(blocks_model.control(self.code, 0.0))
        self.frequency = float(blocks_model.ring(band, self.control_current))
        self.kico = blocks_model.kico(band, self.code)
        self.pump_current = 0.5 * (blocks_model.up[icp] + blocks_model.dn[icp])
        self.loop = LinearLoop(self.pump_current, blocks_model.r, blocks_model.c2, blocks_model.gm(),
                               self.kico, ndiv)
        self.duty = blocks_model.reset * FREF
        self.lsb = float(blocks_model.idac[self.code + 1] - blocks_model.idac[self.code])


def simulate(runner, netlist, point):
    """The kick runs and the noise runs, two ngspice runs at a time."""
    started = time.monotonic()
    plan = kick_plan(point.frequency)
    runs = {"times": plan[0]}
    with ThreadPoolExecutor(2) as pool:
        reference_job = pool.submit(kick_run, runner, "kick_reference", point.band, point.code, plan, 0.0)
        single_job = pool.submit(kick_run, runner, "kick_single", point.band, point.code, plan, KICK_CHARGE)
        pump_job = pool.submit(pump_noise, runner, point.pump_current)
        reference, runs["reference"] = reference_job.result()
        hold = float(np.mean(reference["v(ictl)"][reference["time"] > KICK_START]))
        double_job = pool.submit(kick_run, runner, "kick_double", point.band, point.code, plan, 2 * KICK_CHARGE)
        control_job = pool.submit(control_noise, runner, point.code, hold)
        ring_job = pool.submit(ring_device_noise, runner, netlist, reference, plan[0], runner.vdd, point.carrier)
        runs["single"] = single_job.result()[1]
        runs["double"] = double_job.result()[1]
        runs["pump"] = pump_job.result()
        runs["control"] = control_job.result()
        runs["ring"] = ring_job.result()
    runs["wall_s"] = time.monotonic() - started
    return runs


def estimate(runs, point, dj_record, dj_cycles, folder, model_bandwidth=None):
    """Every jitter figure as (name, value) pairs; the phase noise by source goes to
    phase_noise.json in folder."""
    carrier, kico, loop = point.carrier, point.kico, point.loop
    blocks_model, duty, control_current = point.blocks, point.duty, point.control_current
    times = runs["times"]
    reference_edges, single_edges, double_edges = runs["reference"], runs["single"], runs["double"]
    f_pump, pump_groups = runs["pump"]
    f_control, control_groups = runs["control"]
    f_ring, stage_white, stage_flicker, line_psd, line_current = runs["ring"]
    figures = []

    # impulse sensitivity
    count = min(len(reference_edges), len(single_edges), len(double_edges))
    reference_edges = reference_edges[:count]
    phases = kick_phases(reference_edges, times)
    single = isf(kick_shifts(reference_edges, single_edges[:count], times), KICK_CHARGE)
    double = isf(kick_shifts(reference_edges, double_edges[:count], times), 2 * KICK_CHARGE)
    period = float(np.mean(np.diff(reference_edges[reference_edges > KICK_START])))
    figures += [("jitter_runs_wall_s", runs["wall_s"]), ("ring_period_ps", period * 1e12), ("isf_kicks", len(times)),
                ("isf_kick_charge_fc", KICK_CHARGE * 1e15),
                ("isf_rms_rad_per_fc", isf_rms(phases, single) * 1e-15),
                ("isf_dc_rad_per_fc", isf_dc(phases, single) * 1e-15),
                ("isf_peak_rad_per_fc", float(np.max(np.abs(single))) * 1e-15),
                ("isf_linearity_pct", 100 * linearity(single, double))]

    # open-loop phase noise by source, at the sweep's points up to the band's top
    if not (np.array_equal(f_ring, f_control) and np.array_equal(f_ring, f_pump)):
        raise BenchError("the noise runs swept different frequencies")
    keep = f_ring <= 2 * F_HIGH
    f = f_ring[keep]
    stage = ring_phase_noise(f, phases, single, stage_white,
                             {d: stage_flicker[d][:, keep] for d in STAGE_DEVICES})
    line = current_phase_noise(f, line_equivalent(line_psd, line_current, control_current)[keep], kico)

    filter_gain = np.abs(blocks_model.r / (1 + 2j * np.pi * f * blocks_model.r * blocks_model.c2)
                         * blocks_model.gm()) ** 2
    sources = {"ring_stage": stage, "ring_line": line}
    for name in ("resistor", "gm", "dac", "bias"):
        sources[name] = np.zeros_like(f)
    bench = np.zeros_like(f)
    for instance, (white, flicker) in control_groups.items():
        psd = (white + flicker)[keep]
        if instance in GROUPS:
            sources[GROUPS[instance]] += current_phase_noise(f, psd, kico)
        else:
            bench += current_phase_noise(f, psd, kico)
    sources["pump"] = np.zeros_like(f)
    for instance, (white, flicker) in pump_groups.items():
        psd = gated(white, flicker, duty)[keep] * filter_gain
        name = GROUPS.get(instance)
        if name in ("pump", "bias"):
            sources[name] += current_phase_noise(f, psd, kico)
        else:
            bench += current_phase_noise(f, psd, kico)

    # through the loop
    error = np.abs(loop.error(f)) ** 2
    closed = {name: density * error for name, density in sources.items()}
    jitter = {name: rms_jitter(f, density, carrier) for name, density in closed.items()}
    jitter["ring"] = rss([jitter["ring_stage"], jitter["ring_line"]])
    random = rss(jitter[name] for name in SOURCES)
    total_dj, quantised, dither = deterministic(dj_record, loop, kico, point.lsb, carrier, dj_cycles)

    figures += [("jitter_loop_bw_mhz", loop.bandwidth() / 1e6), ("jitter_loop_peaking_db", loop.peaking()),
                ("jitter_pump_duty_pct", 100 * duty)]
    if model_bandwidth:
        figures.append(("jitter_loop_bw_gap_pct", 100 * abs(loop.bandwidth() / model_bandwidth - 1)))
    open_total = sum(sources.values())
    for offset in (1e5, 1e6, 1e7):
        figures.append(("pn_open_%gmhz_dbc_hz" % (offset / 1e6),
                        10 * math.log10(at(f, open_total, offset) / 2)))
        figures.append(("pn_locked_%gmhz_dbc_hz" % (offset / 1e6),
                        10 * math.log10(at(f, open_total * error, offset) / 2)))
    for name in ("ring", "ring_stage", "ring_line", "pump", "resistor", "gm", "dac", "bias"):
        figures.append(("jitter_%s_ps" % name, jitter[name] * 1e12))
    figures.append(("jitter_bench_sources_ps", rms_jitter(f, bench * error + 1e-300, carrier) * 1e12))
    figures += [("jitter_rj_ps", random * 1e12), ("jitter_dj_quantisation_ps", quantised * 1e12),
                ("jitter_dj_dither_ps", dither * 1e12), ("jitter_dj_ps", total_dj * 1e12),
                ("jitter_ps", rss([random, total_dj]) * 1e12)]

    spectra = {"frequency_hz": f.tolist(),
               "sources": {name: (10 * np.log10(closed[name] / 2)).tolist() for name in closed},
               "open_dbc_hz": (10 * np.log10(open_total / 2)).tolist(),
               "jitter_ps": {name: value * 1e12 for name, value in jitter.items()},
               "dj_ps": total_dj * 1e12, "total_ps": rss([random, total_dj]) * 1e12}
    (folder / "phase_noise.json").write_text(json.dumps(spectra, indent=1) + "\n")
    return figures
