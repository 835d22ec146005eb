"""Jitter estimate measurements on inputs with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from kaurel import jitter
from kaurel.jitter import JitterError
from kaurel.bench import BenchError


# impulse sensitivity

def uniform_phases(count, start=0.0):
    return (start + np.arange(count) / count) % 1.0


def test_isf_moments_of_a_sinusoid():
    phases = uniform_phases(24, 0.013)
    sensitivity = 0.2 + 1.5 * np.sin(2 * np.pi * phases + 0.4)
    assert jitter.isf_dc(phases, sensitivity) == pytest.approx(0.2, rel=1e-9)
    assert jitter.isf_rms(phases, sensitivity) == pytest.approx(math.sqrt(0.2 ** 2 + 1.5 ** 2 / 2), rel=1e-9)
    # a swapped sign turns the mean, not the rms
    assert jitter.isf_dc(phases, -sensitivity) == pytest.approx(-0.2, rel=1e-9)


def test_isf_moments_refuse_garbled_phases():
    with pytest.raises(JitterError):
        jitter.isf_dc([0.1, 0.5, 1.2], [1, 2, 3])
    with pytest.raises(JitterError):
        jitter.isf_dc([0.1, 0.1, 0.5], [1, 2, 3])
    with pytest.raises(JitterError):
        jitter.isf_dc([0.1, 0.5], [1, 2, 3])
    with pytest.raises(JitterError):
        jitter.isf_rms([0.1, 0.5, 0.7], [1, math.nan, 3])


def edges(period, count, start=1e-9):
    return start + period * np.arange(count)


def test_kick_shifts_read_each_kick_and_its_sign():
    period = 1e-9
    reference = edges(period, 40)
    kicks = np.array([5.3e-9, 15.6e-9, 25.1e-9])
    advance = np.array([2e-12, -1e-12, 0.5e-12])     # positive: edges move earlier
    kicked = reference.copy()
    for t, shift in zip(kicks, advance):
        kicked[reference > t + 2 * period] -= shift
    shifts = jitter.kick_shifts(reference, kicked, kicks)
    assert shifts == pytest.approx(2 * np.pi * advance / period, rel=1e-9)
    assert jitter.kick_phases(reference, kicks) == pytest.approx([0.3, 0.6, 0.1], abs=1e-9)
    assert jitter.isf(shifts, 2e-15) == pytest.approx(np.pi * advance / period / 1e-15, rel=1e-9)


def test_kick_shifts_refuse_missing_edges():
    reference = edges(1e-9, 40)
    with pytest.raises(JitterError):
        jitter.kick_shifts(reference, reference[:-1], [5e-9])
    with pytest.raises(JitterError):
        jitter.kick_shifts(reference, reference, [8e-9, 6e-9])
    with pytest.raises(JitterError):
        jitter.kick_phases(reference, [50e-9])
    with pytest.raises(JitterError):
        jitter.isf([1.0], 0.0)


def test_linearity_of_a_doubled_kick():
    single = np.array([1.0, -2.0, 3.0])
    assert jitter.linearity(single, single) == 0
    assert jitter.linearity(single, 1.1 * single) == pytest.approx(0.1)
    with pytest.raises(JitterError):
        jitter.linearity(single, single[:2])


# phase noise and its integral

def test_flat_density_integrates_to_the_closed_form():
    f = np.logspace(3, 9, 37)
    level = 1e-13          # rad^2/Hz
    carrier = 1e9
    expected = math.sqrt(level * (50e6 - 10e3)) / (2 * np.pi * carrier)
    assert jitter.rms_jitter(f, np.full_like(f, level), carrier) == pytest.approx(expected, rel=1e-9, abs=0)
    # twice the carrier halves the time jitter
    assert jitter.rms_jitter(f, np.full_like(f, level), 2 * carrier) == pytest.approx(expected / 2, rel=1e-9)


def test_power_laws_integrate_exactly():
    f = np.logspace(3, 9, 13)
    assert jitter.integrate(f, 1e-2 / f ** 2, 1e4, 1e6) == pytest.approx(1e-2 * (1e-4 - 1e-6), rel=1e-9)
    assert jitter.integrate(f, 3e-6 / f, 1e4, 1e6) == pytest.approx(3e-6 * math.log(100), rel=1e-9)


def test_integral_refuses_a_short_or_broken_sweep():
    f = np.logspace(5, 9, 9)
    with pytest.raises(JitterError):
        jitter.integrate(f, np.ones_like(f))         # starts above 10 kHz
    f = np.logspace(3, 9, 9)
    with pytest.raises(JitterError):
        jitter.integrate(f[::-1], np.ones_like(f))
    with pytest.raises(JitterError):
        jitter.integrate(f, np.zeros_like(f))
    with pytest.raises(JitterError):
        jitter.integrate(f, np.ones(4))


def test_white_ring_noise_follows_hajimiri_lee():
    phases = uniform_phases(20)
    sensitivity = 1e15 * (0.1 + np.cos(2 * np.pi * phases))      # rad/C
    f = np.array([1e5, 1e6])
    white = {"m": np.full(20, 4e-22)}
    flicker = {"m": np.zeros((20, 2))}
    density = jitter.ring_phase_noise(f, phases, sensitivity, white, flicker, stages=3)
    rms2 = 1e30 * (0.1 ** 2 + 0.5)
    assert density == pytest.approx(3 * rms2 * 4e-22 / (2 * np.pi * f) ** 2, rel=1e-9)


def test_flicker_enters_by_the_effective_isf_mean():
    phases = uniform_phases(20)
    sensitivity = 1e15 * np.cos(2 * np.pi * phases)
    f = np.array([1e5])
    white = {"m": np.zeros(20)}
    # flicker only while the sensitivity is positive: mean of cos over that half is 1/pi
    on = (np.cos(2 * np.pi * phases) > 0).astype(float)
    flicker = {"m": (on * 1e-20)[:, None]}
    density = jitter.ring_phase_noise(f, phases, sensitivity, white, flicker, stages=1)
    mean = jitter.cycle_mean(phases, sensitivity * on * 1e-10)
    assert mean == pytest.approx(1e15 * 1e-10 / np.pi, rel=0.05)
    assert density == pytest.approx(mean ** 2 / (2 * np.pi * f) ** 2, rel=1e-9)
    # a symmetric sensitivity with flicker all the cycle upconverts nothing
    flat = {"m": np.full((20, 1), 1e-20)}
    assert jitter.ring_phase_noise(f, phases, sensitivity, white, flat, stages=1)[0] == pytest.approx(0, abs=1e-30)


def test_current_noise_and_gating():
    f = np.array([1e4, 1e6])
    assert jitter.current_phase_noise(f, [1e-22, 1e-22], 5e11) == pytest.approx(25e22 * 1e-22 / f ** 2)
    assert jitter.gated(2.0, 3.0, 0.1) == pytest.approx(0.2 + 0.03)
    with pytest.raises(JitterError):
        jitter.gated(1.0, 1.0, 1.5)


# loop

def test_linear_loop_crosses_at_its_estimate():
    loop = jitter.LinearLoop(icp=100e-6, r=3750, c2=1e-18, gm=0.67e-3, kico=5e11, ndiv=10)
    fc = 100e-6 * 3750 * 0.67e-3 * 5e11 / (2 * np.pi * 10)
    assert abs(loop.open(fc)) == pytest.approx(1, rel=1e-6)
    # first order: 3 dB down just below fc, no peaking, error transfer high-pass
    assert loop.bandwidth() == pytest.approx(fc * math.sqrt(10 ** 0.3 - 1), rel=1e-6)
    assert loop.peaking() == pytest.approx(0, abs=1e-6)
    assert abs(loop.error(fc / 1000)) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(JitterError):
        jitter.LinearLoop(icp=-1e-4, r=3750, c2=1e-12, gm=1e-3, kico=5e11, ndiv=10)


# deterministic jitter
# Figures here are picoseconds and below, under pytest.approx's default absolute
# tolerance of 1e-12, so every comparison gives abs=0.

def test_band_rms_of_a_tone_inside_and_outside():
    rate = 1e9
    n = np.arange(5000)
    tone = 3e-12 * np.sin(2 * np.pi * 1e6 * n / rate)
    assert jitter.band_rms(tone, rate) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-6, abs=0)
    fast = 3e-12 * np.sin(2 * np.pi * 100e6 * n / rate)
    assert jitter.band_rms(fast, rate) == pytest.approx(0, abs=1e-18)


def test_band_rms_counts_a_tone_on_the_band_edge():
    # A 50 MHz tone lands in the bin at the band's top. Read at a rate a tenth of a ppm
    # either side of 1 GHz, as the fitted edge rate is, it still counts in full.
    n = np.arange(5000)
    tone = 3e-12 * np.cos(2 * np.pi * n / 20)
    for rate in (1e9 * (1 + 1e-7), 1e9 * (1 - 1e-7)):
        assert jitter.band_rms(tone, rate) == pytest.approx(3e-12 / math.sqrt(2), rel=1e-6, abs=0)
    # the next bins out, 50.2 MHz and 50.4 MHz, stay out
    for k in (251, 252):
        beyond = 3e-12 * np.cos(2 * np.pi * k * n / n.size)
        assert jitter.band_rms(beyond, 1e9) == pytest.approx(0, abs=1e-18)


def test_edge_errors_drop_offset_and_frequency():
    n = np.arange(1000)
    wobble = 1e-12 * np.sin(2 * np.pi * n / 50)
    t = 5e-9 + 1.0001e-9 * n + wobble
    errors, period = jitter.edge_errors(t)
    assert period == pytest.approx(1.0001e-9, rel=1e-6)
    # the fitted line takes the wobble's own slope and mean with it
    line = np.polyval(np.polyfit(n, wobble, 1), n)
    assert errors == pytest.approx(wobble - line, abs=1e-18)
    with pytest.raises(JitterError):
        jitter.edge_errors(t[::-1])


def test_quantisation_is_code_less_accumulator_at_each_half_cycle():
    first = [150, 149, 150]
    second = [149, 150, 150]
    accumulators = [149.75 * 2 ** 14, 149.5 * 2 ** 14, 150.0 * 2 ** 14]
    # first half, then second half, of each cycle against the accumulator held over it
    assert jitter.quantisation(first, second, accumulators) == pytest.approx([0.25, -0.75, -0.5, 0.5, 0, 0])
    with pytest.raises(JitterError):
        jitter.quantisation(first, second, accumulators[:2])
    with pytest.raises(JitterError):
        jitter.quantisation(first, second[:2], accumulators)
    with pytest.raises(JitterError):
        jitter.quantisation(first, [149, None, 150], accumulators)


def test_shaped_frequency_error_of_one_tone():
    # a 2 MHz frequency tone of 1 kHz on a 1 GHz ring, open loop (tiny loop gain)
    loop = jitter.LinearLoop(icp=1e-12, r=1, c2=1e-18, gm=1e-9, kico=1, ndiv=10)
    cycles = 1000
    k = np.arange(cycles)
    deviation = 1e3 * np.cos(2 * np.pi * 2e6 * k / 100e6)
    # The time error sums the frequency over 10 ns steps, and the held frequency ramps it
    # between them, sinc^2 of 2 MHz at 100 MHz. The sum is 1 / (2 pi f) within 0.07 %.
    accumulate = 1e-8 / abs(1 - np.exp(-2j * np.pi * 0.02))
    expected = 1e3 / 1e9 * accumulate / math.sqrt(2) * np.sinc(0.02) ** 2
    assert jitter.shaped_frequency_error(deviation, 100e6, 1e9, loop) == pytest.approx(expected, rel=1e-4, abs=0)


def square_code_error(cycles, run):
    """Code error of +-0.5 in runs of `run` half cycles, two samples a reference cycle."""
    j = np.arange(2 * cycles)
    return np.where((j // run) % 2 == 0, 0.5, -0.5)


def test_shaped_square_wave_at_two_steps_a_cycle():
    # Runs of four half cycles make a 25 MHz square wave of frequency, +-0.5 code at 2 MHz
    # a code. Its time error is the integral of the square wave, whose fundamental is 4/pi
    # of its height, and the 75 MHz harmonic lies above the band.
    loop = jitter.LinearLoop(icp=1e-12, r=1, c2=1e-18, gm=1e-9, kico=1, ndiv=10)
    deviation = 2e6 * square_code_error(1000, 4)
    fundamental = 4 / np.pi * 0.5 * 2e6
    expected = fundamental / 1e9 / (2 * np.pi * 25e6) / math.sqrt(2)
    assert jitter.shaped_frequency_error(deviation, 200e6, 1e9, loop) == pytest.approx(expected, rel=1e-6, abs=0)
    # read at one step a cycle, the same series would be a 12.5 MHz square wave with its
    # third harmonic in band, so a rate off by two is far off
    slow = jitter.shaped_frequency_error(deviation, 100e6, 1e9, loop)
    assert slow > 1.9 * expected
    # alternating codes within every cycle put the whole error at 100 MHz, above the band
    alternating = 2e6 * square_code_error(1000, 1)
    assert jitter.shaped_frequency_error(alternating, 200e6, 1e9, loop) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("halves", [996, 1000])
def test_shaped_tone_on_the_band_edge(halves):
    # A 50 MHz frequency tone of 1 kHz at two steps a cycle, open loop. At 996 steps its
    # bin frequency rounds a hair over 50 MHz and at 1000 a hair under, and both count.
    loop = jitter.LinearLoop(icp=1e-12, r=1, c2=1e-18, gm=1e-9, kico=1, ndiv=10)
    deviation = 1e3 * np.cos(np.pi * np.arange(halves) / 2)
    accumulate = 5e-9 / abs(1 - np.exp(-0.5j * np.pi))
    expected = 1e3 / 1e9 * accumulate * np.sinc(0.25) ** 2 / math.sqrt(2)
    assert jitter.shaped_frequency_error(deviation, 200e6, 1e9, loop) == pytest.approx(expected, rel=1e-6, abs=0)


def test_netlist_devices_read_and_refuse(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a b\nxpi out in ps vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15\n.ends\n")
    found = jitter.netlist_devices(netlist, "ring", ("xpi",))
    assert found["xpi"]["nodes"] == ["out", "in", "ps", "vdda"]
    assert found["xpi"]["params"] == "w=18 l=0.15"
    with pytest.raises(jitter.BenchError):
        jitter.netlist_devices(netlist, "ring", ("xpi", "xni"))


def test_generators_sum_leaves_once():
    vectors = {
        "frequency": np.array([1e4, 1e6]),
        "onoise_spectrum": np.array([9.0, 9.0]),
        "onoise.m.xgm.xpa.msky": np.array([5.0, 5.0]),
        "onoise.m.xgm.xpa.msky.id": np.array([3.0, 3.0]),
        "onoise.m.xgm.xpa.msky.1overf": np.array([4.0, 1.0]),
        "onoise_r.xlf.xr0.x0.rbody": np.array([2.5, 2.5]),
        "onoise_r.xlf.xr0.x0.rbody_thermal": np.array([2.0, 2.0]),
        "onoise_r.xlf.xr0.x0.rbody_1overf": np.array([1.5, 1.5]),
    }
    found = jitter.generators(vectors)
    assert found["xgm"][0] == pytest.approx([9.0, 9.0])
    assert found["xgm"][1] == pytest.approx([16.0, 1.0])
    assert found["xlf"][0] == pytest.approx([4.0, 4.0])
    assert found["xlf"][1] == pytest.approx([2.25, 2.25])
    with pytest.raises(jitter.BenchError):
        jitter.generators({"frequency": np.array([1.0])})


def two_step_codes(accumulators):
    """Half-cycle codes of the modulator from each cycle's accumulator, one half after the other."""
    residue, first, second = 0.0, [], []
    for acc in accumulators:
        whole, fraction = divmod(acc / 2 ** 14, 1.0)
        halves = []
        for _ in range(2):
            residue += fraction
            carry = math.floor(residue)
            residue -= carry
            halves.append(int(whole) + carry)
        first.append(halves[0])
        second.append(halves[1])
    return first, second


def dj_record(cycles, fraction):
    """Noiseless open-loop edges from the modulator alone, the trace as logicsim gives it."""
    accumulators = np.full(cycles + 1, (149 + fraction) * 2 ** 14)
    first, second = two_step_codes(accumulators[:-1])
    # edges from the same quantisation: 1.7 MHz a code on a 1 GHz ring, five ring cycles a
    # half cycle, the trace's accumulator read a cycle after the one the codes came from
    step = 1.7e6
    error = jitter.quantisation(first, second, accumulators[:-1])
    drift = np.repeat(np.cumsum(step * error) / 1e9 * 5e-9, 5)
    edges = 1e-9 * np.arange(10 * cycles) - drift
    return {"name": "dj", "edges": edges.tolist(),
            "trace": {"code": first, "code_fall": second, "acc": accumulators[1:].tolist()}}, step


def test_deterministic_split_and_missing_records():
    loop = jitter.LinearLoop(icp=1e-12, r=1, c2=1e-18, gm=1e-9, kico=1, ndiv=10)
    cycles = 500
    record, step = dj_record(cycles + 1, 0.8)
    trace = record["trace"]
    total, quantised, dither = jitter.deterministic(record, loop, step, 1.0, 1e9, cycles)
    assert quantised == pytest.approx(total, rel=0.1)
    assert dither <= 0.5 * total
    with pytest.raises(JitterError):
        jitter.deterministic({**record, "edges": []}, loop, step, 1.0, 1e9, cycles)
    with pytest.raises(JitterError):
        jitter.deterministic({**record, "trace": {**trace, "acc": [None] * (cycles + 1)}},
                             loop, step, 1.0, 1e9, cycles)
    with pytest.raises(JitterError):
        jitter.deterministic({**record, "trace": {**trace, "code_fall": None}}, loop, step, 1.0, 1e9, cycles)
    # codes that are not the ones the edges came from give a quantisation far over the whole
    quiet, _ = dj_record(cycles + 1, 0.5)
    with pytest.raises(JitterError, match="exceeds"):
        jitter.deterministic({**quiet, "trace": trace}, loop, step, 1.0, 1e9, cycles)


def test_deterministic_at_half_a_code_is_out_of_band():
    # at a fraction of 0.5 the codes alternate within the cycle, a tone at 100 MHz
    loop = jitter.LinearLoop(icp=1e-12, r=1, c2=1e-18, gm=1e-9, kico=1, ndiv=10)
    record, step = dj_record(501, 0.5)
    assert set(record["trace"]["code"]) == {149} and set(record["trace"]["code_fall"]) == {150}
    total, quantised, _ = jitter.deterministic(record, loop, step, 1.0, 1e9, 500)
    assert quantised < 1e-18 and total < 10e-15


def test_levels_drive_bits_through_inverters():
    assert jitter.levels("vq", 5, 3, 1.8) == [".param vq0=1.8", ".param vq1=0", ".param vq2=1.8"]
    assert jitter.levels("vb", 1, 2, 1.8, inverted=True) == [".param vb0=0", ".param vb1=1.8"]


# pump circuit of the pump noise run

CASES = Path(__file__).parent / "cases"


def test_pump_from_the_netlist_when_it_holds_kaurel_cp():
    text = jitter.pump_circuit(CASES / "netlist_pump_schematic.spice")
    assert ".include" not in text


def test_pump_schematic_for_a_flat_drawn_pfdcp():
    text = jitter.pump_circuit(CASES / "netlist_pump_flat.spice")
    assert text.split() == [".include", str(jitter.PUMP_SCHEMATIC)]
    assert "kaurel_cp" in jitter.subcircuits(jitter.PUMP_SCHEMATIC.read_text())


def test_pump_circuit_refuses_garbled_netlists(tmp_path):
    with pytest.raises(BenchError, match="no .ends"):
        jitter.pump_circuit(CASES / "netlist_pump_garbled.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt kaurel_bias vdda vss\n.ends\n")
    with pytest.raises(BenchError, match="neither"):
        jitter.pump_circuit(other)
    other.write_text(".subckt\n.ends\n")
    with pytest.raises(BenchError, match="without a name"):
        jitter.pump_circuit(other)
    other.write_text("* nothing\n")
    with pytest.raises(BenchError, match="no subcircuit"):
        jitter.pump_circuit(other)
    with pytest.raises(OSError):
        jitter.pump_circuit(tmp_path / "missing.spice")


# the split against the model's own edges

TABLE_TT = CASES / "blocks_tt.json"


def proportional_run(fraction, whole=100, band=4, icp=3, cycles=800, keep=500):
    """The model loop on the tt table, proportional path only, with the DAC driven by the
    two-step codes of a fixed accumulator and the ring scaled to lock 1 GHz at its mean.

    whole is where band 4 of the tt table runs at 1 GHz, so the scale stays near 1: the
    estimate takes its ring gain from the unscaled table."""
    from kaurel import blocks, model
    table = model.Blocks(blocks.load(TABLE_TT))
    low = table.ring(band, table.control(whole, 0.0))
    high = table.ring(band, table.control(whole + 1, 0.0))
    loop = model.Loop(table, ndiv=10, scale=1e9 / (low + fraction * (high - low)), edges=True)
    loop.set(ring_en=1, div_rstb=1, band=band, code=whole, icp=icp)
    loop.ref_fall()
    reference = model.Reference()
    loop.advance(reference.rise(1) - 1e-9)
    loop.set(pump_en=1)
    accumulators = [(whole + fraction) * 2 ** 14] * cycles
    first, second = two_step_codes(accumulators)
    for k in range(1, cycles):
        loop.advance(reference.rise(k))
        loop.ref_rise()
        loop.set(code=first[k], code_fall=second[k])
        loop.advance(reference.fall(k))
        loop.ref_fall()
    loop.advance(reference.rise(cycles))
    edges = [t for t in loop.edges if t >= reference.rise(cycles - keep)]
    record = {"name": "proportional", "edges": edges,
              "trace": {"code": first[1:], "code_fall": second[1:], "acc": accumulators[1:]}}
    return record, jitter.Point(table, band, whole + fraction, icp)


# At 0.75 the codes repeat every two cycles, a tone at exactly 50 MHz, the band's top.
@pytest.mark.parametrize("fraction", [0.3, 0.75, 0.8])
def test_quantisation_estimate_matches_the_model_edges(fraction):
    record, point = proportional_run(fraction)
    cycles = 498
    total, quantised, _ = jitter.deterministic(record, point.loop, point.kico, point.lsb, 1e9, cycles)
    assert 0.85 * total < quantised <= total
    # the same series read at one step a cycle is far from the edges
    trace = record["trace"]
    error = jitter.quantisation(trace["code"][-cycles:], trace["code_fall"][-cycles:], trace["acc"][-cycles - 1:-1])
    slow = jitter.shaped_frequency_error(point.kico * point.lsb * error, 100e6, 1e9, point.loop)
    assert not 0.7 * total < slow < 1.3 * total
