"""Pump code choice of the sequencer (rtl/kaurel_icp_table.sv): the rule on the gain count and its
fallback table, from the block tables of the three corners."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kaurel import blocks as block_tables, jitter, model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
NDIVS = (8, 9, 10)
TABLES = ROOT / "tests" / "cases"
TARGET = ROOT / "rtl" / "kaurel_icp_table.sv"
SEQUENCER = ROOT / "rtl" / "kaurel_seq.sv"
LOGIC = ROOT / "rtl" / "kaurel_logic.sv"

# window of the model's closed-loop bandwidth
LOW_HZ = 4.0e6
HIGH_HZ = 5.4e6

# The model's 10 ps figure ran up to 20 % over the linear loop's bandwidth, because the
# bang-bang path adds gain at small amplitude, and its 100 ps figure came close to it.
SMALL_SIGNAL = 1.16

CODE_BITS = 4

# Entries set by hand, (N, band, code region): icp, each with the run that chose it.
# None is set today. ff_cold's N = 8 presets in band 0, regions 5 to 7, were held at icp 1
# while icp 2 peaked the model's 10 ps response 5.1 dB (block tables of commit ac022d3).
# On the block tables of the CI run of 7be7677 the table's own icp 2 there gives 4.51 MHz at
# 10 ps with 0.38 dB of peaking and 4.57 MHz at 100 ps (model figures on the committed
# tables, logic of this commit), so the hand-set entries went.
PINNED = {}

# search window, as in the sequencer
WINDOW = 32

# gain count: rising edges of the prescaler output a reference cycle in lock, and the
# count difference below which it is taken as no measurement
PRE_EDGES = 2
MIN_RISE = 2

# codes between the rule and the table at which the rule takes over
APART = 2


class IcpTableError(ValueError):
    """Block tables or options the table cannot be made from."""


def sequencer_constant(name, text=None):
    text = SEQUENCER.read_text() if text is None else text
    found = re.findall(r"localparam\s+int\s+%s\s*=\s*(\d+)\s*;" % re.escape(name), text)
    if len(found) != 1:
        raise IcpTableError("sequencer: localparam %s found %d times" % (name, len(found)))
    return int(found[0])


# lock centre, where the search holds the accumulator
MID = sequencer_constant("MID")


def load(paths):
    loaded = {}
    for corner, path in paths.items():
        try:
            loaded[corner] = model.Blocks(block_tables.load(path))
        except (OSError, ValueError) as error:
            raise IcpTableError("%s: %s" % (path, error)) from None
        if loaded[corner].corner != corner:
            raise IcpTableError("%s holds corner %s, not %s" % (path, loaded[corner].corner, corner))
    return loaded


def lock_code(blocks, band, ndiv):
    """Code at which the band runs at N times the reference, or None out of its reach."""
    f = np.array([float(blocks.ring(band, blocks.control(code, 0.0))) for code in range(model.CODES)])
    target = ndiv * model.FREF
    if not f[0] <= target <= f[-1]:
        return None
    return int(np.argmin(np.abs(f - target)))


def estimate(blocks, band, code, ndiv, icp, gain=1.0, small_signal=SMALL_SIGNAL):
    """Bandwidth the model should measure at 100 ps and at 10 ps of input modulation (Hz).

    The low figure is the larger of the linear loop's bandwidth and the sampled loop's
    fc / sqrt(1 - 2 pi fc / fref), the high one the linear bandwidth raised by the
    bang-bang path's gain at small amplitude.
    """
    pump = 0.5 * (blocks.up[icp] + blocks.dn[icp])
    return estimate_at(blocks, blocks.kico(band, code), ndiv, pump, gain, small_signal)


def estimate_at(blocks, kico, ndiv, pump, gain=1.0, small_signal=SMALL_SIGNAL):
    """The same estimate for a ring gain kico (Hz/A) and a pump current (A)."""
    r = gain * blocks.r
    linear = jitter.LinearLoop(pump, r, blocks.c2, blocks.gm(), kico, ndiv).bandwidth()
    fc = pump * r * blocks.gm() * kico / (2 * math.pi * ndiv)
    sampled = fc / math.sqrt(1 - 2 * math.pi * fc / model.FREF) if 2 * math.pi * fc < model.FREF else math.inf
    low = max(linear, sampled)
    return low, max(low, small_signal * linear)


def margin(low, high):
    """Log margin of an estimate inside the window, negative outside it."""
    if not math.isfinite(high):
        return -math.inf
    return min(math.log(low / LOW_HZ), math.log(HIGH_HZ / high))


def search_presets(blocks, band, ndiv, reach):
    """Presets that a search ending in this band can load: the count at mid code read
    either side of its expected value, each count worth `reach` codes."""
    count = WINDOW * float(blocks.ring(band, blocks.control(MID, 0.0))) / (ndiv * model.FREF)
    return {int(np.clip(MID + (WINDOW - read) * reach, 0, model.CODES - 1))
            for read in (math.floor(count), math.ceil(count))}


def points(tables, reach, reserve):
    """Every corner, N and band that can lock, and the table entries its preset can use.

    A hop's preset lies within `reach` codes of the lock code, and a search's preset is
    the count's estimate, which can lie further off where one count is fewer codes than
    `reach`. A point binds every code region that these presets touch. A lock code within
    the drift reserve of a rail is only passed through, because the loop moves the band
    from there, except at the outer band on that side.
    """
    found = []
    shift = 8 - CODE_BITS
    for corner, blocks in tables.items():
        for ndiv in NDIVS:
            for band in range(model.BANDS):
                code = lock_code(blocks, band, ndiv)
                if code is None:
                    continue
                bottom, top = reserve
                final = (code >= bottom or band == 0) and (code <= model.CODES - 1 - top
                                                           or band == model.BANDS - 1)
                first = max(0, code - reach) >> shift
                last = min(model.CODES - 1, code + reach) >> shift
                regions = set(range(first, last + 1))
                regions |= {preset >> shift for preset in search_presets(blocks, band, ndiv, reach)}
                for region in sorted(regions):
                    found.append(dict(corner=corner, ndiv=ndiv, band=band, code=code, region=region,
                                      final=final))
    return found


def choose(tables, gain, small_signal, reach, reserve):
    """icp of every entry and the points that bind it, each with its estimate.

    The entry is indexed by N as well as by band and code region, because at one band and
    code a faster corner locks a higher N, and its ring exponent and Gm differ by more
    than the window allows.
    """
    found = points(tables, reach, reserve)
    entries = {}
    for ndiv in NDIVS:
        for band in range(model.BANDS):
            for region in range(1 << CODE_BITS):
                here = [p for p in found if p["ndiv"] == ndiv and p["band"] == band and p["region"] == region]
                mine = [p for p in here if p["final"]] or here
                free = not mine
                if free:
                    # No preset lands here. The entry serves the nearest region of the band
                    # that one does, because the loop walks from the preset to that lock code.
                    bound = sorted({p["region"] for p in found if p["ndiv"] == ndiv and p["band"] == band},
                                   key=lambda other: (abs(other - region), other))
                    if bound:
                        mine = [dict(p, region=region, final=False) for p in found
                                if p["ndiv"] == ndiv and p["band"] == band and p["region"] == bound[0]]
                    else:
                        code = (region << (8 - CODE_BITS)) + (1 << (7 - CODE_BITS))
                        mine = [dict(corner=corner, ndiv=ndiv, band=band, code=code, region=region,
                                     final=False) for corner in tables]
                best = None
                for icp in range(model.ICP_CODES):
                    rated = [dict(p, icp=icp, bw=estimate(tables[p["corner"]], p["band"], p["code"],
                                                           p["ndiv"], icp, gain, small_signal))
                             for p in mine]
                    worst = min(margin(*p["bw"]) for p in rated)
                    if best is None or worst > best[0]:
                        best = (worst, icp, rated)
                if (ndiv, band, region) in PINNED:
                    icp = PINNED[(ndiv, band, region)]
                    rated = [dict(p, icp=icp, bw=estimate(tables[p["corner"]], p["band"], p["code"],
                                                           p["ndiv"], icp, gain, small_signal))
                             for p in mine]
                    best = (min(margin(*p["bw"]) for p in rated), icp, [dict(p, pinned=True) for p in rated])
                entries[(ndiv, band, region)] = dict(icp=best[1], margin=best[0], points=best[2], free=free)
    return entries


def pump_unit(blocks):
    """Pump current of one unit (A), the mean over the eight codes."""
    return float(np.mean(0.5 * (blocks.up + blocks.dn) / np.arange(1, model.ICP_CODES + 1)))


def gain_codes(base, half):
    """Codes of the two gain windows, as the sequencer places them about its preset."""
    low = min(max(base - half, 0), model.CODES - 1 - 2 * half)
    return low, low + 2 * half


def rise(blocks, band, base, ndiv, half, window, scale=1.0):
    """Expected difference of the two gain counts (prescaler edges in one window)."""
    low, high = gain_codes(base, half)
    f = [scale * float(blocks.ring(band, blocks.control(code, 0.0))) for code in (low, high)]
    return PRE_EDGES * window * (f[1] - f[0]) / (ndiv * model.FREF)


def boundary(blocks, kico, ndiv, units, gain, small_signal):
    """Ring gain factor at which units and units + 1 pump units are rated alike."""
    unit = pump_unit(blocks)

    # The margin is half the window less the pair's spread, less the distance of the pair's
    # log centre from the window's, so the better code is the one centred nearer. A sampled
    # loop past its stability limit reads as far above the window.
    def distance(units_used, g):
        low, high = estimate_at(blocks, g * kico, ndiv, units_used * unit, gain, small_signal)
        centre = 0.5 * (math.log(min(low, 1e12)) + math.log(min(high, 1e12)))
        return abs(centre - 0.5 * math.log(LOW_HZ * HIGH_HZ))

    def preference(g):
        return distance(units + 1, g) - distance(units, g)

    low, high = 1e-2, 1e2
    if not preference(low) < 0 <= preference(high):
        raise IcpTableError("no boundary between %d and %d pump units" % (units, units + 1))
    for _ in range(60):
        middle = math.sqrt(low * high)
        if preference(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def rule(tables, gain, small_signal, half, window, reserve):
    """Count thresholds of the pump rule and the lock points that set them.

    A rise above threshold u (u = 1 .. 7) makes u pump units preferable to u + 1. Each
    lock point gives its own thresholds, because its gain, pump unit and R Gm come with
    its corner, and the rule takes their median, since by design the pump unit over the
    DAC LSB and R Gm do not depend on the corner.
    """
    found = []
    for corner, blocks in tables.items():
        for ndiv in NDIVS:
            for band in range(model.BANDS):
                code = lock_code(blocks, band, ndiv)
                if code is None or not reserve[0] <= code <= model.CODES - 1 - reserve[1]:
                    continue
                expected = rise(blocks, band, code, ndiv, half, window)
                kico = blocks.kico(band, code)
                limits = [boundary(blocks, kico, ndiv, units, gain, small_signal) * expected
                          for units in range(1, model.ICP_CODES)]
                found.append(dict(corner=corner, ndiv=ndiv, band=band, code=code, rise=expected,
                                  limits=limits))
    if not found:
        raise IcpTableError("no lock point inside the drift reserve to set the rule")
    thresholds = [int(math.floor(float(np.median([p["limits"][u] for p in found]))))
                  for u in range(model.ICP_CODES - 1)]
    return thresholds, found


def rule_icp(thresholds, rise_counts):
    """Pump code the rule gives for a count difference."""
    return sum(1 for threshold in thresholds if rise_counts <= threshold)


def render(entries, command, thresholds=()):
    lines = [
        "// Generated by tools/make_icp_table.py, do not edit: %s" % command,
        "// Pump code from the table by N, band and preset code region, or from the rise of the",
        "// gain count where the two disagree by two codes or more, to hold the model's",
        "// closed-loop bandwidth between %.1f and %.1f MHz." % (LOW_HZ / 1e6, HIGH_HZ / 1e6),
        "`timescale 1ps/1ps",
        "",
        "module kaurel_icp_table (",
        "    input  logic [1:0] nsel,",
        "    input  logic [2:0] band,",
        "    input  logic [7:0] code,",
        "    input  logic [7:0] low,",
        "    input  logic [7:0] high,",
        "    output logic [2:0] icp,",
        "    output logic       fallback",
        ");",
        "",
        "    // rule on the count difference",
        "    logic [7:0] rise;",
        "    logic [2:0] measured;",
        "",
        "    assign rise     = high - low;",
        "    assign fallback = low == 8'd0 || high == 8'hff || high <= low || rise < 8'd%d;" % MIN_RISE,
        "",
        "    always_comb begin",
        "        measured = 3'd0;",
    ]
    for threshold in thresholds:
        lines.append("        if (rise <= 8'd%d) measured = measured + 3'd1;" % min(max(threshold, 0), 255))
    lines += [
        "    end",
        "",
        "    // table",
        "    // The table holds the window at the corners it was written from, where one count",
        "    // of the rise alone would move icp by a code. The rule takes over where it parts",
        "    // from the table by two codes or more, a ring gain far from those corners.",
        "    logic [%d:0] region;" % (CODE_BITS - 1),
        "    logic [2:0] listed;",
        "    logic [2:0] apart;",
        "",
        "    assign region = code[7:%d];" % (8 - CODE_BITS),
        "    assign apart  = measured > listed ? measured - listed : listed - measured;",
        "    assign icp    = fallback || apart < 3'd%d ? listed : measured;" % APART,
        "",
        "    always_comb begin",
        "        case ({nsel, band, region})",
    ]
    for (ndiv, band, region), entry in sorted(entries.items()):
        index = (((ndiv - NDIVS[0]) << 3 | band) << CODE_BITS) | region
        lines.append("            %d'b%s: listed = 3'd%d;" % (
            5 + CODE_BITS, format(index, "0%db" % (5 + CODE_BITS)), entry["icp"]))
    lines += [
        "            default: listed = 3'd3;",
        "        endcase",
        "    end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def report(entries):
    """Feasibility lines, one a bound point, and the points outside the window."""
    lines, misses = [], []
    rows = [p for entry in entries.values() if not entry["free"] for p in entry["points"]]
    rows.sort(key=lambda p: (CORNERS.index(p["corner"]) if p["corner"] in CORNERS else 9,
                             p["ndiv"], p["band"], p["region"]))
    for p in rows:
        low, high = p["bw"]
        inside = margin(low, high) >= 0
        verdict = "inside" if inside else "OUTSIDE" if p["final"] else "outside, passed through"
        if p.get("pinned"):
            verdict += ", set by hand"
        line = "%-8s N %2d band %d code %3d region %d icp %d bandwidth %.2f to %.2f MHz %s" % (
            p["corner"], p["ndiv"], p["band"], p["code"], p["region"], p["icp"], low / 1e6,
            high / 1e6, verdict)
        lines.append(line)
        if p["final"] and not inside and not p.get("pinned"):
            misses.append(line)
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for corner in CORNERS:
        parser.add_argument("--%s" % corner.replace("_", "-"), type=Path,
                            default=TABLES / ("blocks_%s.json" % corner),
                            help="block table of %s" % corner)
    parser.add_argument("--out", type=Path, default=TARGET)
    parser.add_argument("--gain", type=float, default=1.0,
                        help="loop resistor times this, for trials of a higher R Gm only")
    parser.add_argument("--small-signal", type=float, default=SMALL_SIGNAL)
    args = parser.parse_args(argv)
    if not (args.gain > 0 and args.small_signal >= 1):
        raise IcpTableError("gain must be positive and small-signal at least 1")

    paths = {corner: getattr(args, corner) for corner in CORNERS}
    tables = load(paths)
    text = SEQUENCER.read_text()
    reach = sequencer_constant("CODES_PER_COUNT", text)
    reserve = (sequencer_constant("DRIFT_RESERVE_BOTTOM", text), sequencer_constant("DRIFT_RESERVE_TOP", text))
    entries = choose(tables, args.gain, args.small_signal, reach, reserve)
    half = sequencer_constant("GAIN_HALF_STEP", text)
    window = sequencer_constant("GAIN_WINDOW", LOGIC.read_text())
    thresholds, rated = rule(tables, args.gain, args.small_signal, half, window, reserve)

    options = " ".join("--%s %s" % (c.replace("_", "-"), display(paths[c])) for c in CORNERS
                       if paths[c] != TABLES / ("blocks_%s.json" % c))
    if args.gain != 1.0:
        options += " --gain %g" % args.gain
    if args.small_signal != SMALL_SIGNAL:
        options += " --small-signal %g" % args.small_signal
    command = ("python3 tools/make_icp_table.py " + options).strip()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(entries, command, thresholds))

    lines, misses = report(entries)
    for line in lines:
        print(line)
    for p in rated:
        print("rule     %-8s N %2d band %d code %3d rise %.1f thresholds %s" % (
            p["corner"], p["ndiv"], p["band"], p["code"], p["rise"],
            " ".join("%.1f" % limit for limit in p["limits"])))
    print("make_icp_table: rule thresholds %s (icp is the count of thresholds at or above the rise)"
          % " ".join(map(str, thresholds)))
    used = [p["icp"] for entry in entries.values() for p in entry["points"] if p["final"]]
    if used:
        print("make_icp_table: icp %d to %d at the lock points" % (min(used), max(used)))
    pinned = sum(1 for line in lines if line.endswith("set by hand") and "OUTSIDE" in line)
    print("make_icp_table: wrote %s, %d points, %d lock points outside %.1f to %.1f MHz, %d more set by hand"
          % (display(args.out), len(lines), len(misses), LOW_HZ / 1e6, HIGH_HZ / 1e6, pinned))
    return 1 if misses else 0


def display(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IcpTableError as error:
        sys.exit("make_icp_table: %s" % error)
