"""Loop model bench: block tables at this corner, then the model with the logic in Icarus."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kaurel import blocks as block_tables, cputime, jitter, logicbench, logicsim, measure, model
from kaurel.bench import BenchError, Corner

NDIVS = (8, 9, 10)
AMPLITUDES = (10e-12, 100e-12)
JOBS = 3

# jitter transfer: modulation periods in reference cycles (0.25 to 33 MHz)
PERIODS = (400, 200, 100, 67, 50, 33, 25, 20, 16, 12, 8, 5, 3)
SETTLE_CYCLES = 200
MEASURE_CYCLES = 400

# lock sweep
SCALE_STEP = 1.005
HOP_CASES = 3                       # targets a rail side whose settled code lies in the reserve
START_PHASES = (0.0, 0.33, 0.67)    # ring phase at start, cycles
LOCK_CYCLES = 1000                  # 10 us after reset release, then the case counts as unlocked
NOMINAL_HOLD = 200                  # cycles kept after lock in the nominal runs

# deterministic jitter in lock at 1.0 GHz
DJ_SETTLE = 300
DJ_CYCLES = 500


class FigureError(ValueError):
    """A figure that cannot be taken from the records given."""


# measurements

def _series(name, values, minimum):
    return measure.series(name, values, minimum, FigureError)


def tone(values, period):
    """Complex amplitude of the tone at one cycle in `period`, beside an offset and a drift.

    Samples are one a reference cycle and must span whole periods of the tone.
    """
    x = _series("samples", values, period)
    if x.size % period:
        raise FigureError(f"{x.size} samples are not whole periods of {period}")
    k = np.arange(x.size)
    angle = 2 * np.pi * k / period
    basis = np.column_stack([np.ones_like(angle), k / x.size, np.sin(angle), np.cos(angle)])
    (_, _, s, c), *_ = np.linalg.lstsq(basis, x, rcond=None)
    return complex(s, c)


def transfer(x_in, x_out, period):
    """Jitter transfer (output over input) at the tone of `period` cycles."""
    tone_in = tone(x_in, period)
    if abs(tone_in) == 0:
        raise FigureError("no input modulation")
    return tone(x_out, period) / tone_in


def bandwidth(frequencies, gains_db):
    """-3 dB frequency: the first point above the response's peak that falls under -3 dB,
    interpolated in log frequency from the point before it."""
    f = _series("frequencies", frequencies, 2)
    g = _series("gains", gains_db, 2)
    if f.size != g.size or np.any(np.diff(f) <= 0):
        raise FigureError("frequencies must rise, one gain each")
    peak = int(np.argmax(g))
    below = np.nonzero(g[peak:] < -3.0)[0]
    if g[0] < -3.0:
        raise FigureError(f"gain {g[0]:.2f} dB at the lowest frequency is already under -3 dB")
    if below.size == 0:
        raise FigureError(f"gain never falls under -3 dB up to {f[-1] / 1e6:.1f} MHz")
    i = peak + int(below[0])
    share = (g[i - 1] + 3.0) / (g[i - 1] - g[i])
    return math.exp(math.log(f[i - 1]) + share * (math.log(f[i]) - math.log(f[i - 1])))


def peaking(gains_db):
    """Highest gain over the sweep (dB). A response that never rises over its 0 dB
    low-frequency gain has no peaking, so it reads 0."""
    g = _series("gains", gains_db, 1)
    return max(0.0, float(np.max(g)))


def dj_pp(edges, period):
    """Peak-to-peak of ring edges against an ideal clock of that period, best phase."""
    t = _series("edges", edges, 3)
    if np.any(np.diff(t) <= 0):
        raise FigureError("edges must rise")
    cycles = np.round((t - t[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise FigureError("edges skip or repeat a cycle of the ideal clock")
    error = t - t[0] - cycles * period
    return float(np.max(error) - np.min(error))


def lock_time(records):
    """Worst reset-to-lock time and the cases that never locked."""
    if not records:
        raise FigureError("no lock records")
    unlocked = [r["name"] for r in records if r["lock_s"] is None]
    worst = max(records, key=lambda r: math.inf if r["lock_s"] is None else r["lock_s"])
    return worst, unlocked


# scenarios

def nominal_cases():
    return [logicsim.scenario(name=f"nominal_n{n}", ndiv=n, cycles=LOCK_CYCLES + NOMINAL_HOLD,
                              stop_locked=NOMINAL_HOLD) for n in NDIVS]


def settled_code(record):
    """Band, mean code and pump code in lock."""
    trace = record["trace"]
    locked = record["locked_cycle"]
    if locked is None:
        raise BenchError(f"{record['name']}: no lock at the nominal target")
    codes = trace["code"][locked:] + trace["code_fall"][locked:]
    bands = set(trace["band"][locked:])
    if len(bands) != 1:
        raise BenchError(f"{record['name']}: band moved after lock ({sorted(bands)})")
    pumps = set(trace["icp"][locked:])
    if len(pumps) != 1:
        raise BenchError(f"{record['name']}: icp moved after lock ({sorted(pumps)})")
    return bands.pop(), float(np.mean(codes)), pumps.pop()


def sequencer_constants(rtl=logicsim.ROOT / "rtl"):
    """The lock centre and the drift reserve of each rail, in codes, as the sequencer has them."""
    text = (Path(rtl) / "kaurel_seq.sv").read_text()
    try:
        return {name: logicbench.sequencer_constant(text, name) for name in ("MID", "DRIFT_RESERVE_TOP", "DRIFT_RESERVE_BOTTOM")}
    except logicbench.BenchError as error:
        raise BenchError(str(error)) from None


def sweep_scales(blocks, band, centre):
    """Ring scale factors in 0.5 % steps across one band step.

    The sweep runs away from the nearer end of the band range, so that every target it
    makes stays inside what the ring can reach at this corner.
    """
    current = blocks.control(centre, 0.0)
    if band < model.BANDS - 1:
        ratio = float(blocks.ring(band + 1, current) / blocks.ring(band, current))
    else:
        ratio = float(blocks.ring(band, current) / blocks.ring(band - 1, current))
    count = int(math.ceil(math.log(ratio) / math.log(SCALE_STEP))) + 1
    direction = 1 if band >= model.BANDS // 2 else -1
    return [SCALE_STEP ** (direction * i) for i in range(count)], ratio


def hop_scales(blocks, ndiv, band, centre, bottom, top):
    """Ring scales whose target settles inside the drift reserve of a rail in the band the
    search keeps, so that the settled code must move the band before lock.

    From each rail, codes inside the reserve are tried from its middle inwards, and a
    scale is kept when the band's count at the lock centre is the nearest 32, so that the
    search keeps it.
    """
    found = []
    for inside in (np.arange(bottom // 2, bottom), model.CODES - 1 - np.arange(top // 2, top)):
        kept = []
        for code in inside:
            scale = logicbench.scale_for(blocks, band, int(code), ndiv)
            counts = logicbench.band_counts(blocks, ndiv, [centre], scale)
            if int(np.argmin([abs(count - logicbench.TARGET) for count in counts])) == band:
                kept.append(scale)
            if len(kept) == HOP_CASES:
                break
        found += kept
    return found


def lock_cases(scales, hops):
    cases = []
    for n in NDIVS:
        for label, chosen in (("s", scales[n]), ("hop", hops[n])):
            for scale in chosen:
                for phase in START_PHASES:
                    cases.append(logicsim.scenario(
                        name=f"lock_n{n}_{label}{scale:.4f}_p{phase:.2f}", ndiv=n, scale=scale,
                        phase=phase, cycles=LOCK_CYCLES, stop_locked=0, trace=False))
    return cases


def transfer_segments(amplitude):
    segments, start = [], 0
    for period in PERIODS:
        settle = period * math.ceil(SETTLE_CYCLES / period)
        measure = period * math.ceil(MEASURE_CYCLES / period)
        segments.append((start, settle + measure, amplitude, model.FREF / period))
        start += settle + measure
    return segments, start


def transfer_cases(settled):
    cases = []
    for n in NDIVS:
        band, code, icp = settled[n]
        for amplitude in AMPLITUDES:
            segments, length = transfer_segments(amplitude)
            cases.append(logicsim.scenario(
                name=f"transfer_n{n}_{amplitude * 1e12:.0f}ps", ndiv=n, auto=0, band=band,
                dac=int(round(code)), icp=icp, pm=segments, pm_from_lock=True,
                cycles=LOCK_CYCLES + length, stop_locked=length))
    return cases


def dj_case(settled):
    band, code, icp = settled[10]
    return logicsim.scenario(name="dj_n10", ndiv=10, auto=0, band=band, dac=int(round(code)), icp=icp,
                             cycles=LOCK_CYCLES + DJ_SETTLE + DJ_CYCLES,
                             stop_locked=DJ_SETTLE + DJ_CYCLES, edge_cycles=DJ_CYCLES)


# figures from records

def transfer_response(record, amplitude):
    """Gain in dB at each modulation frequency of a transfer run."""
    trace = record["trace"]
    locked = record["locked_cycle"]
    if locked is None:
        raise BenchError(f"{record['name']}: never locked, so no modulation was applied")
    segments, _ = transfer_segments(amplitude)
    x_in, x_out = np.array(trace["x_in"]), np.array(trace["x_out"])
    frequencies, gains = [], []
    for (start, cycles, _, frequency), period in zip(segments, PERIODS):
        first = locked + 1 + start + period * math.ceil(SETTLE_CYCLES / period)
        last = locked + 1 + start + cycles
        if last > len(x_in):
            raise BenchError(f"{record['name']}: the run ended inside the {frequency / 1e6:.2f} MHz tone")
        lost = [i for i in range(first, last) if not trace["locked"][i]]
        if lost:
            print("model: %s lost lock at cycle %d under the %.2f MHz tone"
                  % (record["name"], lost[0], frequency / 1e6), file=sys.stderr)
        gain = transfer(x_in[first:last], x_out[first:last], period)
        frequencies.append(frequency)
        gains.append(20 * math.log10(abs(gain)))
    order = np.argsort(frequencies)
    return np.array(frequencies)[order], np.array(gains)[order]


def main():
    corner = Corner(os.environ)
    started = time.monotonic()

    table = block_tables.characterise(corner.header, corner.netlist, corner.folder / "blocks",
                                      corner.vdd, corner.name)
    table_path = corner.folder / "blocks.json"
    block_tables.save(table, table_path)
    block_tables.load(table_path)
    print("characterise_wall_s = %.0f" % (time.monotonic() - started))

    runner = block_tables.Runner(corner.header, corner.netlist, corner.folder / "jitter", corner.vdd)
    figures(table_path, corner.folder / "model", runner=runner)
    print("bench_wall_s = %.0f" % (time.monotonic() - started))
    print("bench_cpu_s = %.0f" % cputime.seconds())
    return 0


def figures(table_path, folder, rtl=logicsim.ROOT / "rtl", runner=None):
    """Every model figure on one corner's block table, printed as name = value.

    With a runner the jitter estimate's ngspice runs go alongside the model's sweeps, and
    its figures follow the model's.
    """
    started = time.monotonic()
    blocks = model.Blocks(block_tables.load(table_path))
    build_dir = logicsim.build(folder, rtl)

    # nominal targets: the band the search picks and the code the loop settles at
    nominal = logicsim.run(table_path, nominal_cases(), folder / "nominal", jobs=JOBS,
                           build_dir=build_dir)
    constants = sequencer_constants(rtl)
    settled, scales, hops = {}, {}, {}
    for n, record in zip(NDIVS, nominal):
        band, code, icp = settled_code(record)
        settled[n] = (band, code, icp)
        scales[n], ratio = sweep_scales(blocks, band, constants["MID"])
        hops[n] = hop_scales(blocks, n, band, constants["MID"], constants["DRIFT_RESERVE_BOTTOM"],
                             constants["DRIFT_RESERVE_TOP"])
        kico = blocks.kico(band, int(round(code)))
        print("band_n%d = %d" % (n, band))
        print("code_n%d = %.1f" % (n, code))
        print("icp_n%d = %d" % (n, icp))
        print("kico_n%d_ghz_per_ma = %.3f" % (n, kico * 1e-12))
        print("fc_estimate_n%d_mhz = %.2f" % (n, blocks.fc(band, int(round(code)), n, icp) / 1e6))
        print("band_step_n%d_pct = %.1f" % (n, 100 * (ratio - 1)))
        print("lock_hop_targets_n%d = %d" % (n, len(hops[n])))

    # the jitter estimate's runs at the band and code that lock 1.0 GHz
    background = ThreadPoolExecutor(1)
    if runner is not None:
        band, code, icp = settled[10]
        point = jitter.Point(blocks, band, code, icp)
        jitter_runs = background.submit(jitter.simulate, runner, runner.netlist, point)

    cases = lock_cases(scales, hops) + transfer_cases(settled) + [dj_case(settled)]
    try:
        records = logicsim.run(table_path, cases, folder / "sweeps", jobs=JOBS, build_dir=build_dir)
    finally:
        background.shutdown(wait=True)
    by_name = {r["name"]: r for r in records}

    # lock time
    locks = [r for r in records if r["name"].startswith("lock_")] + nominal
    worst, unlocked = lock_time(locks)
    for n in NDIVS:
        mine = [r for r in locks if r["ndiv"] == n and r["lock_s"] is not None]
        if mine:
            print("lock_n%d_us = %.3f" % (n, max(r["lock_s"] for r in mine) * 1e6))
    print("lock_cases = %d" % len(locks))
    moved = [r for r in locks if r["closed_band"] != r["band"]]
    steady = [r["lock_s"] for r in locks if r["closed_band"] == r["band"] and r["lock_s"] is not None]
    print("lock_band_moves = %d" % len(moved))
    if steady:
        print("lock_without_band_move_us = %.3f" % (max(steady) * 1e6))
    print("lock_unlocked = %d" % len(unlocked))
    if unlocked:
        print("model: no lock within %d cycles in %s" % (LOCK_CYCLES, ", ".join(unlocked)),
              file=sys.stderr)
        print("lock_us = %.3f" % (LOCK_CYCLES / model.FREF * 1e6))
    else:
        print("model: slowest lock in %s" % worst["name"], file=sys.stderr)
        print("lock_us = %.3f" % (worst["lock_s"] * 1e6))

    # jitter transfer
    bandwidths, peaks = [], []
    for n in NDIVS:
        for amplitude in AMPLITUDES:
            label = "n%d_%.0fps" % (n, amplitude * 1e12)
            frequencies, gains = transfer_response(by_name["transfer_" + label], amplitude)
            for f, g in zip(frequencies, gains):
                print("transfer_%s_%.2fmhz_db = %.2f" % (label, f / 1e6, g))
            bw = bandwidth(frequencies, gains)
            bandwidths.append(bw)
            peaks.append(peaking(gains))
            print("bw_%s_mhz = %.2f" % (label, bw / 1e6))
            print("peaking_%s_db = %.2f" % (label, peaks[-1]))
    print("bw_min_mhz = %.2f" % (min(bandwidths) / 1e6))
    print("bw_max_mhz = %.2f" % (max(bandwidths) / 1e6))
    print("peaking_db = %.2f" % max(peaks))

    # deterministic jitter at 1.0 GHz
    record = by_name["dj_n10"]
    if record["locked_cycle"] is None or not record["edges"]:
        raise BenchError("dj_n10: no lock, so no edges in lock")
    print("dj_pp_ps = %.2f" % (dj_pp(record["edges"], 1 / (10 * model.FREF)) * 1e12))

    # integrated jitter, an estimate from device noise and the ring's impulse sensitivity
    if runner is not None:
        bandwidth_100ps = bandwidths[NDIVS.index(10) * len(AMPLITUDES) + AMPLITUDES.index(100e-12)]
        estimate = jitter.estimate(jitter_runs.result(), point, record, DJ_CYCLES, runner.folder,
                                   model_bandwidth=bandwidth_100ps)
        for name, value in estimate:
            print("%s = %s" % (name, value if isinstance(value, int) else "%.4g" % value))
        print("model: jitter_ps is an estimate from simulated ring sensitivity and device noise; "
              "jitter_dj_* is deterministic jitter of the noiseless model, the other sources random; "
              "jitter_pump_ps comes from the pump's schematic with both switches held on",
              file=sys.stderr)

    model_per_us, total_per_us = logicsim.speed(nominal + records)
    print("model_wall_s_per_us = %.4f" % model_per_us)
    print("model_logic_wall_s_per_us = %.4f" % total_per_us)
    print("simulated_us = %.0f" % (sum(r["simulated_s"] for r in nominal + records) * 1e6))
    print("model_wall_s = %.0f" % (time.monotonic() - started))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, FigureError, model.ModelError, logicsim.SimulationError,
            block_tables.TableError, jitter.JitterError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
