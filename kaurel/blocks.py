"""Block characterisation at one corner: the tables the loop model takes its parameters from."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kaurel import measure, rawfile
from kaurel.bench import KIT_CELLS, BenchError, Corner

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CIRCUITS = ROOT / "circuits"

# two ngspice runs at a time, one thread each
PARALLEL_RUNS = 2

# ring runs
# Each chain goes from its fastest band down, so a band's step is set by a band that is
# known to be faster.
RING_CODES = (0, 64, 128, 192, 255)
RING_CHAINS = ((7, 5, 3, 1), (6, 4, 2, 0))
CHAIN_SPREAD = 1.45
BAND_SPREAD = 1.35
POINTS_PER_CYCLE = 50
MIN_POINTS_PER_CYCLE = 40
WINDOW_CYCLES = 6
MIN_WINDOW_CYCLES = 5
START_SETTLE = 2e-9
CODE_SETTLE = 1e-9
EDGE = 50e-12

# A short run at code 255 sets the first band of each chain. Without three edges in it the
# chain starts from the guess, which covers the ring from 0.7 to 2.5 GHz.
PROBE_HZ = 3e9
PROBE_STOP = 5e-9
PROBE_SETTLE = 1.5e-9
FIRST_GUESS_HZ = (0.7e9, 2.5e9)

# runs of the DAC bits and the transconductor sweep
# Code 0 and every single bit build the table; 127, 255 and 128 once more check it. The
# DAC's bias line (its 1 pF and every cell's gate) settles with about 40 ns after the switch
# edges kick it, so each code is held 160 ns.
ICTL_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 127, 255, 128)
ICTL_SEGMENT = 160e-9
ICTL_AVERAGE = 10e-9
ICTL_SAMPLE = 2e-9
ICTL_STEP = 4e-9
GM_SWING = 0.4
GM_RAMP_END = 0.42
GM_STEP = 0.01
GM_HOLD = 30e-9
GM_RAMP = 500e-9
REST_RUN = 40e-9

# pump run
# Each segment enables the detector, gives it one ref (up) or fb (dn) edge and ends when
# loop_en drops and resets it. The input falls while the detector is disabled, and
# loop_en rises again before the next segment's edge.
PUMP_SEGMENT = 30e-9
PUMP_AVERAGE = 10e-9
PUMP_RAMP = 500e-9
PUMP_SWING = 0.45
PUMP_RAMP_END = 0.47
PUMP_VP_STEP = 0.025
PUMP_SAMPLE = 2e-9
PUMP_STEP = 1e-9
PUMP_SWEEP_CODE = 3
PUMP_ENABLE = 2e-9
PUMP_RELEASE = 1e-9
PUMP_GAP = 5e-9
PUMP_SETTLE = 2e-9

# The pump's cascode bias has a second state without current, in which the bias block's
# sink pulls ib_cp towards 0 V. The decks set no inner node, so each run checks ib_cp at the
# port (0.32 to 0.38 of vdd at the corners when working), and the table of held currents is
# checked for shape: every code's current per unit (I / (code + 1)) within 20 % of the
# table's median (the working tables spread 11 % at ss_hot), up and dn within 15 % of each
# other, and the median at least a fifth of the 25 uA unit (the dead state holds under
# 1 uA). The size itself is judged by the bandwidth rows, so a pump drawn too weak or too
# strong reaches them as a figure.
PUMP_UNIT = 25e-6
PUMP_SPREAD = 0.2
PUMP_MATCH = 0.15
PUMP_FLOOR = 0.2
IB_CP_RANGE = (0.2, 0.5)

# detector runs
# Each trial sets the flop with one comparison at 200 ps of the other sign, then applies
# the test skew twice and reads sign 2 ns after the last reference edge.
DETECTOR_PERIOD = 5e-9
DETECTOR_START = 0.5e-9
DETECTOR_EDGE = 100e-12
DETECTOR_READ = 2e-9
DETECTOR_TAIL = 0.2e-9
DETECTOR_STEP = 20e-12
PRESET_SKEW = 200e-12
SIGN_WINDOW = 24e-12
SIGN_STEPS = 6

TABLE_KEYS = {
    "filter": ("r_ohm", "c2_f", "vcm_v"),
    "gm": ("dv_v", "iprop_a"),
    "pump": ("icp_code", "up_a", "dn_a", "vp_v", "up_vp_a", "dn_vp_a"),
    "detector": ("reset_s", "sign_offset_s"),
    "dac": ("code", "i_a"),
    "ring": ("ictl_base_a", "bands"),
}


class TableError(ValueError):
    """A block table that is missing, garbled or not in the agreed format."""


class RecordError(ValueError):
    """ngspice output without the records a deck should have printed."""


LockingPoint = namedtuple("LockingPoint", "band code kico")


# ngspice records

RECORD = re.compile(r"^rec (\w+)((?: \w+=\S*)*)\s*$")


def parse_records(text, deck):
    """Records printed by a deck as 'rec KIND name=value ...', by kind.

    The deck's last line is 'rec end DECK'; without it the run did not finish.
    """
    records = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("rec "):
            continue
        if line.strip() == "rec end %s" % deck:
            finished = True
            continue
        match = RECORD.match(line)
        if not match or finished:
            raise RecordError("%s line %d: cannot read %r" % (deck, number, line))
        fields = {}
        for field in match.group(2).split():
            name, _, value = field.partition("=")
            try:
                fields[name] = float(value)
            except ValueError:
                raise RecordError("%s line %d: %s=%r is not a number" % (deck, number, name, value)) from None
            if not math.isfinite(fields[name]):
                raise RecordError("%s line %d: %s is not finite" % (deck, number, name))
        records.setdefault(match.group(1), []).append(fields)
    if not finished:
        raise RecordError("%s: no 'rec end %s' line, the run did not finish" % (deck, deck))
    return records


def column(records, kind, name, count=None):
    rows = records.get(kind)
    if not rows:
        raise RecordError("no %s records" % kind)
    if count is not None and len(rows) != count:
        raise RecordError("%d %s records, %d expected" % (len(rows), kind, count))
    try:
        return np.array([row[name] for row in rows])
    except KeyError:
        raise RecordError("a %s record has no %s" % (kind, name)) from None


# runs

class Runner:
    """Writes each run's folder from a deck of benches/model and runs ngspice on it."""

    def __init__(self, header, netlist, folder, vdd):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = float(vdd)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError("missing %s" % path)

    def prepare(self, deck, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(DECKS / deck, folder / deck)
        lines = [
            "* written by kaurel.blocks",
            ".include %s" % self.header,
            ".include %s" % self.netlist,
            ".include %s" % os.path.expandvars(KIT_CELLS),
            ".param vdd=%g" % self.vdd,
            ".csparam supply=%g" % self.vdd,
        ]
        (folder / "params.spice").write_text("\n".join(lines) + "\n")
        return folder

    def run(self, deck, name):
        """One batch run of a deck with its own control section; returns its output."""
        folder = self.prepare(deck, name)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "ngspice.log").write_text(log)
        check_log(log, name, folder)
        if result.returncode != 0:
            raise BenchError("%s: ngspice exit status %d, see %s"
                             % (name, result.returncode, folder / "ngspice.log"))
        return log

    def session(self, deck, name):
        return Session(self.prepare(deck, name), deck, name)


def failed(line):
    """An ngspice line that means the run cannot be used."""
    lower = line.strip().lower()
    # The transient fallback of the operating point gives no trustworthy state, and on the
    # pump and the bias it has been seen to run without end.
    return lower.startswith("error") or "transient op started" in lower


def check_log(text, name, folder):
    for line in text.splitlines():
        if failed(line):
            raise BenchError("%s: %s, see %s" % (name, line.strip(), folder / "ngspice.log"))


class Session:
    """One ngspice process in pipe mode on a deck without control, driven command by command.

    Each command is followed by an echo of a marker, and its output is read up to the
    marker, so a deck that needs many short runs loads its models once.
    """

    def __init__(self, folder, deck, name):
        self.folder = folder
        self.name = name
        self.count = 0
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("set num_threads=1", "set filetype=binary")

    def command(self, *lines):
        self.count += 1
        marker = "end of command %d" % self.count
        self.process.stdin.write("\n".join(lines) + "\necho %s\n" % marker)
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise BenchError("%s: ngspice ended during %r, see %s"
                                 % (self.name, lines[0], self.folder / "ngspice.log"))
            if failed(line):
                self.log.write("".join(output) + line)
                self.process.kill()
                raise BenchError("%s: %s, see %s" % (self.name, line.strip(), self.folder / "ngspice.log"))
            # the prompt line repeats the echo command, so only the echoed text itself ends it
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        if error[0] is not None and self.process.poll() is None:
            self.process.kill()
        self.close()


def alter_pwl(source, points):
    """ngspice command that gives a PWL source new (time, value) points."""
    return "alter @%s[pwl] = [ %s ]" % (source, " ".join("%.9g %.6g" % point for point in points))


def steps(levels, starts, edge=EDGE):
    """PWL points of a level that changes at each start time (the first level from 0)."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(starts[k], levels[k - 1]), (starts[k] + edge, levels[k])]
    return points


def window_mean(t, y, t0, t1):
    """Time average of y over [t0, t1]."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise measure.MeasureError("window %g to %g s is outside the record" % (t0, t1))
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (t1 - t0))


# ring

def ring_plan(codes, f_low, f_high):
    """Code segments of one band run: (start, settle end, stop) of each, step and stop time."""
    period = 1 / f_low
    segments = []
    start = 0.0
    for k in range(len(codes)):
        settle = (START_SETTLE + 3 * period) if k == 0 else (CODE_SETTLE + 2 * period)
        stop = start + settle + WINDOW_CYCLES * period
        segments.append((start, start + settle, stop))
        start = stop
    return segments, 1 / (POINTS_PER_CYCLE * f_high), start


def ring_sources(codes, segments, vdd):
    """PWL points of each DAC bit's source, stepping through the codes one per segment."""
    starts = [segment[0] for segment in segments]
    return {"vq%d" % bit: steps([vdd * ((code >> bit) & 1) for code in codes], starts)
            for bit in range(8)}


def ring_segments(t, clock, currents, segments, level):
    """Frequency and mean currents over the whole cycles inside each segment's window.

    Returns one dict per segment with f_hz, cycles and the mean of every current named in
    currents; a window with fewer than two edges gives cycles 0 and no frequency.
    """
    edges = measure.crossings(t, clock, level)
    results = []
    for _, begin, stop in segments:
        inside = edges[(edges >= begin) & (edges <= stop)]
        row = {"cycles": max(len(inside) - 1, 0)}
        if len(inside) >= 2:
            row["f_hz"] = (len(inside) - 1) / (inside[-1] - inside[0])
            for name, values in currents.items():
                row[name] = window_mean(t, values, inside[0], inside[-1])
        results.append(row)
    return results


def ring_band(session, band, f_low, f_high, vdd):
    """One band at every ring code, rerun once with the step and window it showed."""
    for _ in range(2):
        segments, tmax, stop = ring_plan(RING_CODES, f_low, f_high)
        lines = ["alter vb%d dc = %g" % (bit, vdd * (1 - ((band >> bit) & 1))) for bit in range(3)]
        lines += [alter_pwl(source, points)
                  for source, points in ring_sources(RING_CODES, segments, vdd).items()]
        raw = "ring_b%d.raw" % band
        lines += ["save clk_out vsense#branch vsbase#branch vsgm#branch vsdac#branch",
                  "tran %.4g %.6g" % (tmax, stop), "write %s" % raw, "destroy all"]
        session.command(*lines)
        waves = rawfile.read_raw(session.folder / raw, ["v(clk_out)", "i(vsense)", "i(vsbase)",
                                                        "i(vsdac)", "i(vsgm)"])
        currents = {"ictl_a": waves["i(vsense)"], "base_a": waves["i(vsbase)"],
                    "idac_a": waves["i(vsdac)"], "iprop_a": waves["i(vsgm)"]}
        rows = ring_segments(waves["time"], waves["v(clk_out)"], currents, segments, vdd / 2)
        measured = [row["f_hz"] for row in rows if "f_hz" in row]
        short = min(row["cycles"] for row in rows) < MIN_WINDOW_CYCLES
        coarse = bool(measured) and max(measured) * tmax * MIN_POINTS_PER_CYCLE > 1
        if not short and not coarse:
            return rows
        if not measured:
            f_low, f_high = f_low / 3, f_high
        else:
            f_low = min(min(measured), f_low) / 1.2
            f_high = max(max(measured), f_high) * 1.1
    raise BenchError("band %d: windows of %s cycles at %s points a cycle after a second run"
                     % (band, [row["cycles"] for row in rows],
                        ["%.0f" % (1 / (f * tmax)) for f in measured]))


def ring_probe(session, band, vdd):
    """Frequency bounds of a band from a short run at code 255, or the guess."""
    lines = ["alter vb%d dc = %g" % (bit, vdd * (1 - ((band >> bit) & 1))) for bit in range(3)]
    lines += [alter_pwl("vq%d" % bit, [(0.0, vdd)]) for bit in range(8)]
    raw = "probe_b%d.raw" % band
    lines += ["save clk_out", "tran %.4g %.4g" % (1 / (POINTS_PER_CYCLE * PROBE_HZ), PROBE_STOP),
              "write %s" % raw, "destroy all"]
    session.command(*lines)
    waves = rawfile.read_raw(session.folder / raw, ["v(clk_out)"])
    edges = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    edges = edges[edges > PROBE_SETTLE]
    if len(edges) < 3:
        return FIRST_GUESS_HZ
    fastest = (len(edges) - 1) / (edges[-1] - edges[0])
    return fastest / BAND_SPREAD, fastest * 1.05


def ring_chain(runner, bands):
    results = {}
    with runner.session("ring.cir", "ring_%s" % "".join(str(band) for band in bands)) as session:
        f_low, f_high = ring_probe(session, bands[0], runner.vdd)
        for band in bands:
            rows = ring_band(session, band, f_low, f_high, runner.vdd)
            frequencies = [row["f_hz"] for row in rows]
            f_low, f_high = min(frequencies) / CHAIN_SPREAD, max(frequencies)
            results[band] = rows
    return results


# swept offsets
# A swept offset jumps to its low end, holds there, rises past the high end and comes back
# down. Each point of a sweep is the mean of the rising and the falling pass, which cancels
# the current that charges the swept node and any lag of the block behind it.

def sweep_points(begin, hold, ramp, end):
    return [(begin + EDGE, -end), (begin + hold, -end), (begin + hold + ramp, end),
            (begin + hold + 2 * ramp, -end)]


def sweep_means(t, signals, begin, hold, ramp, end, grid, sample):
    """Mean of each signal over the two passes through each offset of grid."""
    share = (np.asarray(grid) + end) / (2 * end)
    rising = begin + hold + share * ramp
    falling = begin + hold + (2 - share) * ramp

    def mean(y, times):
        return np.array([window_mean(t, y, at - sample, at + sample) for at in times])

    return [(mean(y, rising) + mean(y, falling)) / 2 for y in signals]


def held_means(t, signals, stops, average, sample):
    """Mean of each signal over the last stretch of each held segment."""
    return [np.array([window_mean(t, y, stop - sample - average, stop - sample) for stop in stops])
            for y in signals]


def rest_vcm(session, name):
    """Sets the source named name to vcm, read at the end of a short run at rest."""
    session.command("save vcm", "tran 1n %g" % REST_RUN)
    text = session.command("let rest = v(vcm)[length(v(vcm)) - 1]", 'echo "rec rest vcm_v=$&rest"',
                           "alter %s dc = $&rest" % name, "destroy all", 'echo "rec end rest"')
    return column(parse_records(text, "rest"), "rest", "vcm_v", 1)[0]


# DAC and transconductor

def dac_table(codes, currents):
    """Current of every code from code 0 and the eight single-bit codes.

    The cells are independent sources, so the bits add. The other codes measured directly
    check that; a gap over half an LSB means the table would be wrong.
    """
    measured = {}
    for code, current in zip(codes, currents):
        measured.setdefault(int(code), []).append(current)
    bits = [1 << bit for bit in range(8)]
    missing = [code for code in [0] + bits if code not in measured]
    if missing:
        raise measure.MeasureError("DAC codes %s were not measured" % missing)
    offset = np.mean(measured[0])
    weights = np.array([np.mean(measured[code]) - offset for code in bits])
    table = np.array([offset + sum(weights[bit] for bit in range(8) if (code >> bit) & 1)
                      for code in range(256)])
    lsb = (table[255] - table[0]) / 255
    gaps = {code: max(abs(value - table[code]) for value in values) for code, values in measured.items()}
    worst = max(gaps, key=gaps.get)
    if gaps[worst] > lsb / 2:
        raise measure.MeasureError("DAC code %d measured %.3g A off the sum of its bits (LSB %.3g A)"
                                   % (worst, gaps[worst], lsb))
    return table, gaps[worst] / lsb


def control_input(runner):
    """DAC current per code at vp = vcm and iprop against vp - vcm, into the ring's input."""
    vdd = runner.vdd
    with runner.session("ictl.cir", "ictl") as session:
        vcm = rest_vcm(session, "vforce")

        starts = ICTL_SEGMENT * np.arange(len(ICTL_CODES))
        lines = [alter_pwl("vq%d" % bit, steps([vdd * ((code >> bit) & 1) for code in ICTL_CODES], starts))
                 for bit in range(8)]
        stop = ICTL_SEGMENT * len(ICTL_CODES)
        lines += ["save vsdac#branch vsbase#branch", "tran %g %g" % (ICTL_STEP, stop),
                  "write ictl_dac.raw", "destroy all"]
        session.command(*lines)
        waves = rawfile.read_raw(session.folder / "ictl_dac.raw", ["i(vsdac)", "i(vsbase)"])
        dac, base = held_means(waves["time"], [waves["i(vsdac)"], waves["i(vsbase)"]],
                               starts + ICTL_SEGMENT, ICTL_AVERAGE, ICTL_SAMPLE)
        table, gap = dac_table(ICTL_CODES, dac)

        lines = [alter_pwl("vq%d" % bit, [(0.0, vdd if bit == 7 else 0.0)]) for bit in range(8)]
        lines.append(alter_pwl("voffset", [(0.0, 0.0)] + sweep_points(0.0, GM_HOLD, GM_RAMP, GM_RAMP_END)))
        stop = GM_HOLD + 2 * GM_RAMP
        lines += ["save vsgm#branch vp vcm", "tran %g %g" % (ICTL_STEP, stop), "write ictl_gm.raw", "destroy all"]
        session.command(*lines)
        waves = rawfile.read_raw(session.folder / "ictl_gm.raw", ["i(vsgm)", "v(vp)", "v(vcm)"])
        grid = np.arange(-GM_SWING, GM_SWING + GM_STEP / 2, GM_STEP)
        vp, vcm_swept, current = sweep_means(waves["time"], [waves["v(vp)"], waves["v(vcm)"], waves["i(vsgm)"]],
                                             0.0, GM_HOLD, GM_RAMP, GM_RAMP_END, grid, ICTL_SAMPLE)
    return {
        "vcm_v": vcm,
        "ib_vco_a": float(np.mean(base)),
        "dac_a": table,
        "dac_gap_lsb": gap,
        "dv_v": vp - vcm_swept,
        "iprop_a": current,
    }


def filter_values(runner):
    records = parse_records(runner.run("filter.cir", "filter"), "filter")
    return column(records, "resistor", "r_ohm", 1)[0], column(records, "capacitor", "c2_f", 1)[0]


# pump

def pump_plan(ramps):
    """Segments of one pump run after a rest: up alone, dn alone, then the vp sweeps."""
    plan = []
    start = PUMP_SEGMENT
    sides = [(1, 0, False), (0, 1, False)]
    if ramps:
        sides += [(0, 1, True), (1, 0, True)]
    for up, dn, ramp in sides:
        stop = start + PUMP_SEGMENT + (2 * PUMP_RAMP if ramp else 0)
        plan.append({"up": up, "dn": dn, "ramp": ramp, "start": start, "stop": stop})
        start = stop + PUMP_GAP
    return plan, plan[-1]["stop"] + PUMP_GAP


def check_plan(plan):
    """Raise ValueError unless each segment holds exactly one side, in order and apart."""
    if not plan:
        raise ValueError("pump plan is empty")
    previous = None
    for number, segment in enumerate(plan):
        try:
            up, dn, start, stop, _ = (segment[key] for key in ("up", "dn", "start", "stop", "ramp"))
        except (KeyError, TypeError):
            raise ValueError("pump segment %d is not a segment: %r" % (number, segment)) from None
        if {up, dn} != {0, 1}:
            raise ValueError("pump segment %d holds up=%r dn=%r, not one side alone" % (number, up, dn))
        if not stop - start >= PUMP_SEGMENT - 1e-15:
            raise ValueError("pump segment %d is shorter than %g s" % (number, PUMP_SEGMENT))
        earliest = PUMP_ENABLE + EDGE if previous is None else previous + PUMP_GAP
        if start < earliest - 1e-15:
            raise ValueError("pump segment %d starts at %g s, before %g s" % (number, start, earliest))
        previous = stop


def pulses(windows, high, low=0.0):
    """PWL points of a level that goes from low to high over each (on, off) window."""
    points = [(0.0, low)]
    for on, off in windows:
        points += [(on, low), (on + EDGE, high), (off, high), (off + EDGE, low)]
    return points


def pump_sources(plan, vdd):
    """PWL points of ref, fb, the loop enable's inverter input and the vp offset.

    A segment's input rises at its start and falls after loop_en has dropped at its stop.
    """
    check_plan(plan)
    sources = {
        "vrefsrc": pulses([(segment["start"], segment["stop"] + PUMP_RELEASE)
                           for segment in plan if segment["up"]], vdd),
        "vfbsrc": pulses([(segment["start"], segment["stop"] + PUMP_RELEASE)
                          for segment in plan if segment["dn"]], vdd),
        "vloopen": pulses([(segment["start"] - PUMP_ENABLE, segment["stop"]) for segment in plan],
                         0.0, vdd),
    }
    points = [(0.0, 0.0)]
    for segment in plan:
        if segment["ramp"]:
            if segment["start"] > points[-1][0]:
                points.append((segment["start"], points[-1][1]))
            points += sweep_points(segment["start"], PUMP_SEGMENT, PUMP_RAMP, PUMP_RAMP_END)
    sources["voffset"] = points
    return sources


def pump_states(t, up, dn, plan, level):
    """Raise MeasureError unless the detector holds each segment's side alone throughout.

    Checked from PUMP_SETTLE after the edge to the segment's stop, so a side that leaks
    away or a reset that fires during a long sweep cannot pass unseen.
    """
    for number, segment in enumerate(plan):
        inside = (t >= segment["start"] + PUMP_SETTLE) & (t <= segment["stop"])
        if not np.any(inside):
            raise measure.MeasureError("pump segment %d is outside the record" % number)
        for name, wave in (("up", up), ("dn", dn)):
            wanted = bool(segment[name])
            held = wave[inside] > level
            if not np.all(held == wanted):
                wrong = t[inside][np.argmax(held != wanted)]
                raise measure.MeasureError("pump segment %d: %s %s at %.4g s"
                                           % (number, name, "fell" if wanted else "rose", wrong))


def pump_currents(t, current, vp, plan):
    """Up and dn currents at vp = vcm, and against vp where the plan sweeps it.

    current is the ammeter's, positive out of the pump, so dn is read as its negative.
    Returns (up, dn, sweeps) with sweeps mapping 'up' and 'dn' to (vp, current) arrays.
    """
    held = {}
    sweeps = {}
    grid = np.arange(-PUMP_SWING, PUMP_SWING + PUMP_VP_STEP / 2, PUMP_VP_STEP)
    for segment in plan:
        side = "up" if segment["up"] else "dn"
        sign = 1 if segment["up"] else -1
        if segment["ramp"]:
            vp_swept, current_swept = sweep_means(t, [vp, current], segment["start"], PUMP_SEGMENT,
                                                  PUMP_RAMP, PUMP_RAMP_END, grid, PUMP_SAMPLE)
            sweeps[side] = (vp_swept, sign * current_swept)
        else:
            held[side] = sign * held_means(t, [current], [segment["stop"]], PUMP_AVERAGE, PUMP_SAMPLE)[0][0]
    if set(held) != {"up", "dn"}:
        raise measure.MeasureError("pump plan does not hold both sides")
    return held["up"], held["dn"], sweeps


def check_bias(t, ib_cp, vdd):
    """Raise MeasureError unless ib_cp stays at its working level throughout the run."""
    low, high = IB_CP_RANGE[0] * vdd, IB_CP_RANGE[1] * vdd
    if not len(ib_cp) or not np.all(np.isfinite(ib_cp)):
        raise measure.MeasureError("no ib_cp record")
    if np.min(ib_cp) < low or np.max(ib_cp) > high:
        wrong = t[np.argmax((ib_cp < low) | (ib_cp > high))]
        raise measure.MeasureError("ib_cp left %.3g to %.3g V at %.4g s (%.3g to %.3g V); the pump's "
                                   "cascode bias may have come up without current"
                                   % (low, high, wrong, np.min(ib_cp), np.max(ib_cp)))


def check_pump_table(up, dn):
    """Raise MeasureError unless the held currents of all eight codes scale as code + 1.

    A code whose bias came up without current, or a dead table, fails; a table scaled as a
    whole passes, since the bandwidth rows judge the pump's size.
    """
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if up.shape != (8,) or dn.shape != (8,) or not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise measure.MeasureError("pump table needs eight finite up and dn currents, got %r and %r"
                                   % (list(up), list(dn)))
    units = np.arange(1, 9)
    median = float(np.median(np.concatenate([up / units, dn / units])))
    if not median >= PUMP_FLOOR * PUMP_UNIT:
        raise measure.MeasureError("pump current per unit is %.3g A, under %.0f %% of %.3g A; "
                                   "its cascode bias may have come up without current"
                                   % (median, PUMP_FLOOR * 100, PUMP_UNIT))
    for code in range(8):
        for name, value in (("up", up[code]), ("dn", dn[code])):
            if not abs(value / (units[code] * median) - 1) <= PUMP_SPREAD:
                raise measure.MeasureError("pump %s at icp %d is %.3g A, %.3g A per unit against the table's "
                                           "%.3g A within %.0f %%; its cascode bias may have come up without current"
                                           % (name, code, value, value / units[code], median, PUMP_SPREAD * 100))
        if not abs(up[code] / dn[code] - 1) <= PUMP_MATCH:
            raise measure.MeasureError("pump up %.3g A and dn %.3g A at icp %d differ by more than %.0f %%"
                                       % (up[code], dn[code], code, PUMP_MATCH * 100))


def pump(runner):
    """Up and dn at every icp code with vp at vcm, and against vp at code 3."""
    up, dn = [], []
    level = runner.vdd / 2
    with runner.session("pump.cir", "pump") as session:
        vcm = rest_vcm(session, "vrest")
        for code in range(8):
            plan, stop = pump_plan(ramps=(code == PUMP_SWEEP_CODE))
            raw = "pump_icp%d.raw" % code
            lines = ["alter vi%d dc = %g" % (bit, runner.vdd * (1 - ((code >> bit) & 1))) for bit in range(3)]
            lines += [alter_pwl(source, points) for source, points in pump_sources(plan, runner.vdd).items()]
            lines += ["save vam#branch vp up dn ib_cp", "tran %g %g" % (PUMP_STEP, stop), "write %s" % raw,
                      "destroy all"]
            session.command(*lines)
            waves = rawfile.read_raw(session.folder / raw, ["i(vam)", "v(vp)", "v(up)", "v(dn)", "v(ib_cp)"])
            check_bias(waves["time"], waves["v(ib_cp)"], runner.vdd)
            pump_states(waves["time"], waves["v(up)"], waves["v(dn)"], plan, level)
            up_a, dn_a, sweeps = pump_currents(waves["time"], waves["i(vam)"], waves["v(vp)"], plan)
            up.append(up_a)
            dn.append(dn_a)
            if sweeps:
                (vp_up, up_vp), (vp_dn, dn_vp) = sweeps["up"], sweeps["dn"]
    check_pump_table(up, dn)
    return vcm, {
        "icp_code": list(range(8)),
        "up_a": up,
        "dn_a": dn,
        "vp_v": list(0.5 * (vp_up + vp_dn)),
        "up_vp_a": list(up_vp),
        "dn_vp_a": list(dn_vp),
    }


# detector and sign flop

def detector_sources(vdd, leads, period=DETECTOR_PERIOD):
    """PWL points of ref and fb with one rising edge a period, fb shifted by each lead."""
    sources = {}
    for name, shifts in (("vrefsrc", [0.0] * len(leads)), ("vfbsrc", leads)):
        points = [(0.0, 0.0)]
        for k, shift in enumerate(shifts):
            rise = DETECTOR_START + k * period + shift
            fall = rise + period / 2
            points += [(rise, 0.0), (rise + DETECTOR_EDGE, vdd), (fall, vdd), (fall + DETECTOR_EDGE, 0.0)]
        sources[name] = points
    return sources


def detector_trial(t, ref, fb, up, dn, sign, level, cycles):
    """Pin skews of each cycle, reset width of the last one and sign after it.

    The reset width is taken as in the pfdcp bench, from dn rising to up falling.
    """
    ref_edges = measure.crossings(t, ref, level)
    fb_edges = measure.crossings(t, fb, level)
    if len(ref_edges) != cycles or len(fb_edges) != cycles:
        raise measure.MeasureError("%d ref and %d fb edges, %d expected"
                                   % (len(ref_edges), len(fb_edges), cycles))
    skews = fb_edges - ref_edges
    last = max(ref_edges[-1], fb_edges[-1])
    dn_rise = measure.crossings(t, dn, level)
    dn_rise = dn_rise[dn_rise > last - DETECTOR_PERIOD / 2]
    if not len(dn_rise):
        raise measure.MeasureError("dn did not rise after the last edge")
    up_fall = measure.crossings(t, up, level, rising=False)
    up_fall = up_fall[up_fall > dn_rise[0]]
    if not len(up_fall):
        raise measure.MeasureError("up did not fall after the last dn pulse began")
    read = DETECTOR_START + (cycles - 1) * DETECTOR_PERIOD + DETECTOR_READ
    decision = bool(measure.sample_at(t, sign, [read], level)[0])
    return skews, up_fall[0] - dn_rise[0], decision


def threshold_search(trial, window=SIGN_WINDOW, steps=SIGN_STEPS):
    """Bisect the lead at which the sign turns from 0 to 1.

    trial(lead) returns the pin skew and the sign read after it. sign = 1 means ref came
    first, a positive skew, so a 1 moves the upper bound down. The result is the mean of the
    pin skews of the last trials on either side.
    """
    low, high = -window, window
    skew_low = skew_high = None
    for _ in range(steps):
        lead = (low + high) / 2
        skew, decision = trial(lead)
        if decision:
            high, skew_high = lead, skew
        else:
            low, skew_low = lead, skew
    if skew_low is None or skew_high is None:
        raise BenchError("sign flop: threshold outside +-%.0f ps" % (window * 1e12))
    return (skew_low + skew_high) / 2


def sign_search(runner, prior):
    """Sign threshold from the state that a comparison of the other sign set.

    prior 0 starts each trial with fb 200 ps late (sign 1), prior 1 with fb early. Returns
    the threshold and the reset width of the trial nearest zero skew.
    """
    preset = -PRESET_SKEW if prior else PRESET_SKEW
    cycles = 3
    stop = DETECTOR_START + (cycles - 1) * DETECTOR_PERIOD + DETECTOR_READ + DETECTOR_TAIL
    resets = []
    with runner.session("detector.cir", "sign%d" % prior) as session:

        def trial(lead):
            raw = "trial%d.raw" % len(resets)
            sources = detector_sources(runner.vdd, [preset, lead, lead])
            lines = [alter_pwl(source, points) for source, points in sources.items()]
            lines += ["save ref fb up dn sign ib_cp", "tran 1p %g 0 %g" % (stop, DETECTOR_STEP),
                      "write %s" % raw, "destroy all"]
            session.command(*lines)
            waves = rawfile.read_raw(session.folder / raw, ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(sign)",
                                                            "v(ib_cp)"])
            check_bias(waves["time"], waves["v(ib_cp)"], runner.vdd)
            skews, reset, decision = detector_trial(waves["time"], waves["v(ref)"], waves["v(fb)"],
                                                    waves["v(up)"], waves["v(dn)"], waves["v(sign)"],
                                                    runner.vdd / 2, cycles)
            resets.append((abs(skews[-1]), reset))
            return skews[-1], decision

        threshold = threshold_search(trial)
    return threshold, min(resets)[1]


# characterisation

def characterise(header, netlist, folder, vdd, corner, bands=None):
    """Every block table at one corner, from runs in folder.

    With bands given, the ring is run in those bands alone, each from its own probe, and the
    table holds only them; every other block is run whole.
    """
    if bands is None:
        chains = RING_CHAINS
    else:
        chains = tuple((band,) for band in sorted(set(bands)))
        if not chains or any(not 0 <= band < 8 for (band,) in chains):
            raise TableError("bands %r are not some of 0 to 7" % (bands,))
    runner = Runner(header, netlist, folder, vdd)
    runner.folder.mkdir(parents=True, exist_ok=True)
    # the longest runs first, so both workers finish together
    jobs = [(ring_chain, chain) for chain in chains]
    jobs += [(sign_search, prior) for prior in (0, 1)]
    jobs += [(pump,), (control_input,), (filter_values,)]
    pool = ThreadPoolExecutor(PARALLEL_RUNS)
    futures = [pool.submit(job[0], runner, *job[1:]) for job in jobs]
    try:
        results = [future.result() for future in futures]
    finally:
        pool.shutdown(cancel_futures=True)
    rings = {}
    for chain in results[:len(chains)]:
        rings.update(chain)
    sign_0, sign_1, (pump_vcm, pump_table), control, (r_ohm, c2_f) = results[len(chains):]
    thresholds = [sign_0, sign_1]

    bands = {}
    base = []
    for band in sorted(rings):
        rows = rings[band]
        bands[str(band)] = {
            "code": list(RING_CODES),
            "ictl_a": [row["ictl_a"] for row in rows],
            "f_hz": [row["f_hz"] for row in rows],
            "base_a": [row["base_a"] for row in rows],
            "idac_a": [row["idac_a"] for row in rows],
            "iprop_a": [row["iprop_a"] for row in rows],
        }
        base += [row["base_a"] for row in rows]

    offsets = [threshold for threshold, _ in thresholds]
    table = {
        "corner": corner,
        "vdd": float(vdd),
        "source": netlist_source(netlist),
        "filter": {"r_ohm": float(r_ohm), "c2_f": float(c2_f), "vcm_v": control["vcm_v"]},
        "gm": {"dv_v": list(control["dv_v"]), "iprop_a": list(control["iprop_a"])},
        "pump": {**pump_table, "vcm_v": pump_vcm},
        "detector": {
            "reset_s": float(np.mean([reset for _, reset in thresholds])),
            "sign_offset_s": float(np.mean(offsets)),
            "sign_threshold_s": offsets,
        },
        "dac": {"code": list(range(256)), "i_a": list(control["dac_a"]),
                "sum_gap_lsb": control["dac_gap_lsb"]},
        "ring": {"ictl_base_a": float(np.mean(base)), "ib_vco_dc_a": control["ib_vco_a"],
                 "bands": bands},
    }
    if chains != RING_CHAINS:
        table["ring"]["bands_run"] = sorted(rings)
    return to_builtin(table)


def netlist_source(netlist):
    """'schematic' when every subcircuit of the netlist is as written under circuits/."""
    def bodies(text):
        found = {}
        name = None
        for line in text.splitlines():
            line = line.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith(".subckt"):
                name = line.split()[1]
                found[name] = [line]
            elif name:
                found[name].append(line)
                if line.startswith(".ends"):
                    found[name][-1] = ".ends"
                    name = None
        return found

    written = {}
    for path in sorted(CIRCUITS.glob("*.spice")):
        written.update(bodies(path.read_text()))
    simulated = bodies(Path(netlist).read_text())
    if simulated and all(written.get(name) == body for name, body in simulated.items()):
        return "schematic"
    return "netlist"


def to_builtin(value):
    if isinstance(value, dict):
        return {key: to_builtin(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [to_builtin(item) for item in value]
    if isinstance(value, (np.floating, float)):
        return float(value)
    if isinstance(value, (np.integer,)):
        return int(value)
    return value


# table files

def save(table, path):
    check(table)
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def load(path):
    try:
        table = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError("%s: no such table" % path) from None
    except json.JSONDecodeError as error:
        raise TableError("%s: not JSON (%s)" % (path, error)) from None
    try:
        check(table)
    except TableError as error:
        raise TableError("%s: %s" % (path, error)) from None
    return table


def _values(table, section, key, length=None, ascending=False, positive=False):
    try:
        values = table[section][key]
    except (KeyError, TypeError):
        raise TableError("no %s.%s" % (section, key)) from None
    if not isinstance(values, list) or not values:
        raise TableError("%s.%s is not a list of numbers" % (section, key))
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError("%s.%s is not a list of numbers" % (section, key)) from None
    if array.ndim != 1:
        raise TableError("%s.%s is not a list of numbers" % (section, key))
    if not np.all(np.isfinite(array)):
        raise TableError("%s.%s holds a value that is not finite" % (section, key))
    if length is not None and len(array) != length:
        raise TableError("%s.%s has %d values, %d expected" % (section, key, len(array), length))
    if ascending and np.any(np.diff(array) <= 0):
        raise TableError("%s.%s does not ascend" % (section, key))
    if positive and np.any(array <= 0):
        raise TableError("%s.%s holds a value that is not positive" % (section, key))
    return array


def _number(table, section, key, positive=True):
    try:
        value = table[section][key]
    except (KeyError, TypeError):
        raise TableError("no %s.%s" % (section, key)) from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError("%s.%s is not a finite number" % (section, key))
    if positive and value <= 0:
        raise TableError("%s.%s is not positive" % (section, key))
    return float(value)


def check(table):
    """Raise TableError unless table is complete and in the agreed format.

    Complete means ring bands 0 to 7, or exactly those that ring.bands_run names, which a
    table of some bands (the loop bench's) carries.
    """
    if not isinstance(table, dict):
        raise TableError("not a table")
    for key in ("corner", "source"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise TableError("no %s" % key)
    vdd = table.get("vdd")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0 or not math.isfinite(vdd):
        raise TableError("vdd is not a positive number")
    for section, keys in TABLE_KEYS.items():
        if not isinstance(table.get(section), dict):
            raise TableError("no %s section" % section)
        missing = [key for key in keys if key not in table[section]]
        if missing:
            raise TableError("%s has no %s" % (section, ", ".join(missing)))

    for key in ("r_ohm", "c2_f", "vcm_v"):
        _number(table, "filter", key)

    dv = _values(table, "gm", "dv_v", ascending=True)
    if len(dv) < 2:
        raise TableError("gm.dv_v has fewer than two points")
    _values(table, "gm", "iprop_a", length=len(dv))

    codes = _values(table, "pump", "icp_code", length=8)
    if not np.array_equal(codes, np.arange(8)):
        raise TableError("pump.icp_code is not 0 to 7")
    _values(table, "pump", "up_a", length=8, positive=True)
    _values(table, "pump", "dn_a", length=8, positive=True)
    vp = _values(table, "pump", "vp_v", ascending=True)
    if len(vp) < 2:
        raise TableError("pump.vp_v has fewer than two points")
    _values(table, "pump", "up_vp_a", length=len(vp), positive=True)
    _values(table, "pump", "dn_vp_a", length=len(vp), positive=True)

    _number(table, "detector", "reset_s")
    _number(table, "detector", "sign_offset_s", positive=False)

    codes = _values(table, "dac", "code", length=256)
    if not np.array_equal(codes, np.arange(256)):
        raise TableError("dac.code is not 0 to 255")
    if np.any(_values(table, "dac", "i_a", length=256) < 0):
        raise TableError("dac.i_a holds a negative current")

    _number(table, "ring", "ictl_base_a")
    run = table["ring"].get("bands_run")
    if run is None:
        wanted = list(range(8))
    elif (not isinstance(run, list) or not run or len(set(map(str, run))) != len(run)
          or any(isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < 8 for band in run)):
        raise TableError("ring.bands_run is not a list of some of bands 0 to 7")
    else:
        wanted = sorted(run)
    rings = table["ring"]["bands"]
    if not isinstance(rings, dict) or sorted(rings, key=str) != sorted(str(band) for band in wanted):
        raise TableError("ring.bands is not bands %s" % ("0 to 7" if run is None else wanted))
    for band in wanted:
        points = {"ring": rings[str(band)]}
        current = _values(points, "ring", "ictl_a", ascending=True, positive=True)
        if len(current) < 2:
            raise TableError("ring band %d has fewer than two points" % band)
        _values(points, "ring", "f_hz", length=len(current), positive=True)


# helpers for the model

def _band(table, band):
    if band not in range(8):
        raise ValueError("band %r is not 0 to 7" % (band,))
    points = table["ring"]["bands"][str(band)]
    return np.log(np.array(points["ictl_a"])), np.log(np.array(points["f_hz"]))


def _loglog(x, y, at):
    """Piecewise linear y(x), extended by the end segments' slopes."""
    at = np.asarray(at, dtype=float)
    inside = np.interp(at, x, y)
    below = y[0] + (at - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    above = y[-1] + (at - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.where(at < x[0], below, np.where(at > x[-1], above, inside))


def _slope(x, y, at):
    """Local slope of the interpolant of _loglog at each point."""
    at = np.asarray(at, dtype=float)
    segment = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    return (y[segment + 1] - y[segment]) / (x[segment + 1] - x[segment])


def _positive(current):
    current = np.asarray(current, dtype=float)
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise ValueError("ring current must be positive, got %s" % current)
    return current


def ring_frequency(table, band, current):
    """Ring frequency in Hz at a control current, log-log between points, power law beyond."""
    x, y = _band(table, band)
    result = np.exp(_loglog(x, y, np.log(_positive(current))))
    return float(result) if result.ndim == 0 else result


def ring_gain(table, band, current):
    """Kico = df/dI in Hz/A of the same interpolant."""
    x, y = _band(table, band)
    current = _positive(current)
    lx = np.log(current)
    result = np.exp(_loglog(x, y, lx)) * _slope(x, y, lx) / current
    return float(result) if result.ndim == 0 else result


def ring_current(table, band, frequency):
    """Control current that runs the ring at frequency, the inverse of ring_frequency."""
    x, y = _band(table, band)
    if np.any(np.diff(y) <= 0):
        raise ValueError("band %d: frequency does not rise with current, no inverse" % band)
    result = np.exp(_loglog(y, x, np.log(_positive(frequency))))
    return float(result) if result.ndim == 0 else result


def dac_current(table, code):
    """DAC current at a code, linear between codes for a fractional (dithered) one."""
    code = np.asarray(code, dtype=float)
    if np.any(~np.isfinite(code)) or np.any(code < 0) or np.any(code > 255):
        raise ValueError("DAC code %s outside 0 to 255" % code)
    result = np.interp(code, table["dac"]["code"], table["dac"]["i_a"])
    return float(result) if result.ndim == 0 else result


def iprop(table, dv):
    """Transconductor output at vp - vcm, held at the table's ends beyond it."""
    dv = np.asarray(dv, dtype=float)
    if np.any(~np.isfinite(dv)):
        raise ValueError("vp - vcm is not finite")
    result = np.interp(dv, table["gm"]["dv_v"], table["gm"]["iprop_a"])
    return float(result) if result.ndim == 0 else result


def control_current(table, code, dv=0.0):
    """I = ictl_base + idac(code) + iprop(vp - vcm)."""
    return table["ring"]["ictl_base_a"] + dac_current(table, code) + iprop(table, dv)


def gm_at(table, dv=0.0, step=0.01):
    """Small-signal Gm of the transconductor at vp - vcm, in S."""
    return (iprop(table, dv + step) - iprop(table, dv - step)) / (2 * step)


def locking_point(table, f_target):
    """Band, DAC code and Kico (Hz/A) at which the loop locks f_target with vp at rest.

    The band is the one whose mid-code frequency is nearest the target, as the band
    search picks it. Raises ValueError when that band cannot reach the target.
    """
    if not (math.isfinite(f_target) and f_target > 0):
        raise ValueError("target frequency %r is not positive" % f_target)
    rest = control_current(table, 128)
    mid = {band: ring_frequency(table, band, rest) for band in range(8)}
    band = min(mid, key=lambda b: abs(mid[b] - f_target))

    current = ring_current(table, band, f_target)
    dac = np.array(table["dac"]["i_a"])
    if np.any(np.diff(dac) <= 0):
        raise ValueError("DAC table is not monotonic, no code for a current")
    wanted = current - table["ring"]["ictl_base_a"] - iprop(table, 0.0)
    if not dac[0] <= wanted <= dac[-1]:
        raise ValueError("%.4g GHz is out of reach of band %d (DAC would need %.1f uA of %.1f to %.1f)"
                         % (f_target / 1e9, band, wanted * 1e6, dac[0] * 1e6, dac[-1] * 1e6))
    code = int(round(float(np.interp(wanted, dac, np.arange(256)))))
    return LockingPoint(band, code, ring_gain(table, band, current))


# bench

def closure(table):
    """Worst relative gap between the model's control current at rest and the ring's own."""
    worst = 0.0
    for band in range(8):
        points = table["ring"]["bands"][str(band)]
        for code, measured in zip(points.get("code", RING_CODES), points["ictl_a"]):
            worst = max(worst, abs(control_current(table, code) / measured - 1))
    return worst


def summary(table):
    """Figures of the bench, as (name, value) pairs."""
    figures = []
    for band in range(8):
        points = table["ring"]["bands"][str(band)]
        codes = points.get("code", RING_CODES)
        for code in (0, 255):
            if code in codes:
                figures.append(("f_b%d_code%d_ghz" % (band, code), points["f_hz"][codes.index(code)] / 1e9))
    ring = table["ring"]
    figures.append(("ictl_base_ma", ring["ictl_base_a"] * 1e3))
    figures.append(("ictl_closure_pct", closure(table) * 100))
    figures.append(("gm_ms", gm_at(table) * 1e3))
    figures.append(("iprop_rest_ua", iprop(table, 0.0) * 1e6))
    pump_table = table["pump"]
    figures.append(("pump_up_icp3_ua", pump_table["up_a"][3] * 1e6))
    figures.append(("pump_dn_icp3_ua", pump_table["dn_a"][3] * 1e6))
    detector = table["detector"]
    figures.append(("reset_ps", detector["reset_s"] * 1e12))
    figures.append(("sign_offset_ps", detector["sign_offset_s"] * 1e12))
    for prior, threshold in enumerate(detector.get("sign_threshold_s", [])):
        figures.append(("sign_threshold_prior%d_ps" % prior, threshold * 1e12))
    dac = table["dac"]["i_a"]
    figures.append(("dac_lsb_ua", (dac[255] - dac[0]) / 255 * 1e6))
    figures.append(("r_kohm", table["filter"]["r_ohm"] / 1e3))
    figures.append(("c2_pf", table["filter"]["c2_f"] * 1e12))
    figures.append(("vcm_v", table["filter"]["vcm_v"]))
    for target in (0.8e9, 0.9e9, 1.0e9):
        name = "lock_%.0fmhz" % (target / 1e6)
        point = locking_point(table, target)
        figures.append((name + "_band", point.band))
        figures.append((name + "_code", point.code))
        figures.append((name + "_kico_ghz_ma", point.kico / 1e12))
    return figures


def main():
    corner = Corner(os.environ)
    started = time.monotonic()
    table = characterise(corner.header, corner.netlist, corner.folder, corner.vdd, corner.name)
    save(table, corner.folder / "blocks.json")
    for name, value in summary(table):
        print("%s = %s" % (name, value if isinstance(value, int) else "%.6g" % value))
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print("cpu_s = %.1f" % cpu)
    print("wall_s = %.1f" % (time.monotonic() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RecordError, TableError, ValueError, rawfile.RawFileError,
            measure.MeasureError) as error:
        print("blocks bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
