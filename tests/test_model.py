"""Loop model against answers worked by hand on the synthetic tables."""

import math

import numpy as np
import pytest

from conftest import (BAND_STEP, C2, EXPONENT, F_BAND5, GM, I_MID, OFFSET, R, RESET, VCM, table)
from kaurel import model
from kaurel.model import Blocks, Loop, ModelError, Reference

TAU = R * C2


def running(blocks, ndiv=10, band=5, code=128, scale=1.0, pre_always=False, **controls):
    loop = Loop(blocks, ndiv=ndiv, scale=scale, pre_always=pre_always)
    loop.set(ring_en=1, div_rstb=1, band=band, code=code, **controls)
    loop.ref_fall()
    return loop


def rises(loop):
    return [t for t, name, value in loop.events if name == "fb" and value == 1]


# tables

def test_ring_follows_power_law_and_band_order(synthetic):
    blocks = Blocks(synthetic)
    assert blocks.ring(5, I_MID) == pytest.approx(F_BAND5, rel=1e-9)
    assert blocks.ring(7, I_MID) / blocks.ring(0, I_MID) == pytest.approx(BAND_STEP ** 7, rel=1e-9)
    # past the table's ends the power law goes on
    for current in (0.3e-3, 2.0e-3):
        assert blocks.ring(5, current) == pytest.approx(F_BAND5 * (current / I_MID) ** EXPONENT,
                                                       rel=1e-6)


def test_kico_and_crossover(synthetic):
    blocks = Blocks(synthetic)
    assert blocks.kico(5, 128) == pytest.approx(EXPONENT * F_BAND5 / I_MID, rel=1e-4)
    assert blocks.gm() == pytest.approx(GM, rel=1e-3)
    icp = 100e-6
    expected = icp * R * GM * EXPONENT * F_BAND5 / I_MID / (2 * math.pi * 10)
    assert blocks.fc(5, 128, 10) == pytest.approx(expected, rel=1e-3)
    assert blocks.fc(5, 128, 8) == pytest.approx(expected * 10 / 8, rel=1e-3)


def test_transconductor_clips_at_table_ends(synthetic):
    synthetic["gm"]["dv_v"] = [-0.2, 0.0, 0.2]
    synthetic["gm"]["iprop_a"] = [50e-6, 150e-6, 250e-6]
    blocks = Blocks(synthetic)
    assert blocks.iprop(0.5) == pytest.approx(250e-6)
    assert blocks.iprop(-0.5) == pytest.approx(50e-6)
    assert blocks.iprop(0.1) == pytest.approx(200e-6)


@pytest.mark.parametrize("change", [
    lambda t: t.pop("filter"),
    lambda t: t["ring"]["bands"].pop("7"),
    lambda t: t["dac"].update(i_a=t["dac"]["i_a"][:-1]),
    lambda t: t["ring"]["bands"]["3"].update(ictl_a=t["ring"]["bands"]["3"]["ictl_a"][::-1]),
    lambda t: t["gm"]["iprop_a"].__setitem__(4, float("nan")),
    lambda t: t["pump"].update(up_a="fast"),
    lambda t: t["filter"].update(r_ohm=-3000.0),
    lambda t: t["detector"].update(reset_s=None),
    lambda t: t["pump"].update(icp_code=[1, 2, 3, 4, 5, 6, 7, 8]),
])
def test_missing_or_garbled_table_raises(synthetic, change):
    change(synthetic)
    with pytest.raises(ModelError):
        Blocks(synthetic)


def test_table_must_be_a_mapping():
    with pytest.raises(ModelError):
        Blocks([1, 2, 3])


# reference

def test_reference_step_and_modulation():
    ref = Reference(step_s=50e-12, step_cycle=10, segments=[(20, 80, 10e-12, 2.5e6)])
    assert ref.rise(9) == pytest.approx(90e-9)
    assert ref.rise(10) == pytest.approx(100e-9 + 50e-12)
    # a quarter of the 40-cycle modulation period after its start
    assert ref.deviation(30) == pytest.approx(60e-12)
    assert ref.deviation(50) == pytest.approx(40e-12)
    assert ref.deviation(110) == pytest.approx(50e-12)
    assert ref.fall(30) - ref.rise(30) == pytest.approx(5e-9)
    ref.offset = 10
    assert ref.deviation(40) == pytest.approx(60e-12)


def test_reference_refuses_bad_segment():
    with pytest.raises(ModelError):
        Reference(segments=[(0, 100, 10e-12, -1e6)])


# ring and divider

@pytest.mark.parametrize("ndiv", [8, 9, 10])
def test_open_ring_counts_n_f_t(synthetic, ndiv):
    blocks = Blocks(synthetic)
    loop = running(blocks, ndiv=ndiv, band=6)
    loop.edges = []
    duration = 0.9996e-6
    loop.advance(duration)
    f = blocks.ring(6, I_MID)
    edges = np.array(loop.edges)
    assert len(edges) == math.floor(f * duration)
    assert np.diff(edges) == pytest.approx(1 / f, rel=1e-9)
    fb = np.array(rises(loop))
    assert len(fb) == math.floor(f * duration / ndiv)
    assert fb[0] == pytest.approx(ndiv / f, rel=1e-9)
    assert np.diff(fb) == pytest.approx(ndiv / f, rel=1e-9)


def test_ring_held_until_enabled(synthetic):
    loop = Loop(Blocks(synthetic))
    loop.set(div_rstb=1, band=5)
    loop.advance(50e-9)
    assert loop.phase == 0.0 and rises(loop) == []
    loop.set(ring_en=1)
    loop.advance(100e-9)
    assert len(rises(loop)) == 4


def test_dac_takes_code_on_falling_edge(synthetic):
    blocks = Blocks(synthetic)
    loop = running(blocks, code=100)
    loop.set(code=200)
    loop.advance(5e-9)
    f_old = blocks.ring(5, blocks.control(100, 0.0))
    assert loop.phase == pytest.approx(f_old * 5e-9, rel=1e-9)
    loop.ref_fall()
    loop.advance(10e-9)
    f_new = blocks.ring(5, blocks.control(200, 0.0))
    assert loop.phase == pytest.approx((f_old + f_new) * 5e-9, rel=1e-9)


def test_dac_takes_code_fall_on_rising_edge(synthetic):
    blocks = Blocks(synthetic)
    loop = running(blocks, code=100)
    loop.set(code=110, code_fall=200)
    loop.advance(5e-9)
    f_first = blocks.ring(5, blocks.control(100, 0.0))
    loop.ref_rise()
    loop.advance(10e-9)
    f_second = blocks.ring(5, blocks.control(200, 0.0))
    assert loop.phase == pytest.approx((f_first + f_second) * 5e-9, rel=1e-9)
    loop.ref_fall()
    loop.advance(15e-9)
    f_third = blocks.ring(5, blocks.control(110, 0.0))
    assert loop.phase == pytest.approx((f_first + f_second + f_third) * 5e-9, rel=1e-9)


def test_code_alone_holds_both_halves(synthetic):
    blocks = Blocks(synthetic)
    loop = running(blocks, code=100)
    loop.set(code_fall=90)
    loop.set(code=120)
    assert loop.code_fall == 120
    loop.ref_rise()
    assert loop.code_dac == 120
    with pytest.raises(ModelError):
        loop.set(code_fall=256)
    with pytest.raises(ModelError):
        loop.set(code=120, code_fall=-1)


# filter and pump

def test_filter_step_follows_rc_equation(synthetic):
    blocks = Blocks(synthetic)
    up = blocks.up[3]

    # up alone: ref and no fb, so the detector stays up
    loop = Loop(blocks)
    loop.set(pump_en=1)
    loop.ref_rise()
    for t in (0.5e-9, 2e-9, 5e-9):
        loop.advance(t)
        assert loop.vp - VCM == pytest.approx(up * R * (1 - math.exp(-t / TAU)), rel=1e-6)

    # detector off: vp relaxes to vcm
    loop.set(pump_en=0)
    start, v0 = loop.t, loop.vp
    loop.advance(start + 3e-9)
    assert loop.vp - VCM == pytest.approx((v0 - VCM) * math.exp(-3e-9 / TAU), rel=1e-6)


def test_pump_down_pulls_vp_below_vcm(synthetic):
    blocks = Blocks(synthetic)
    loop = running(blocks, pump_en=1)
    loop.advance(12e-9)
    t_fb = rises(loop)[0]
    assert loop.vp < VCM
    expected = -blocks.dn[3] * R * (1 - math.exp(-(12e-9 - t_fb) / TAU))
    assert loop.vp - VCM == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("skew", [300e-12, -300e-12])
def test_detector_charge_with_unequal_currents(skew):
    """Net charge (Iup - Idn) reset plus the lead, with the RC equation solved by hand."""
    blocks = Blocks(table(up_scale=1.2))
    up, dn = blocks.up[3], blocks.dn[3]
    loop = running(blocks, pump_en=1)
    loop.advance(10e-9 - skew)
    loop.ref_rise()
    loop.advance(12e-9)
    t_ref, t_fb, measured, _ = loop.comparisons[0]
    assert measured == pytest.approx(skew, rel=0.05)

    def settle(v, current, time):
        return VCM + current * R + (v - VCM - current * R) * math.exp(-time / TAU)

    lead = up if skew > 0 else -dn
    v = settle(VCM, lead, abs(t_fb - t_ref))
    v = settle(v, up - dn, RESET)
    v = settle(v, 0.0, 12e-9 - max(t_ref, t_fb) - RESET)
    assert loop.vp == pytest.approx(v, abs=1e-9)
    assert (loop.vp > VCM) == (skew > 0)


@pytest.mark.parametrize("skew, sign", [(20e-12, 1), (-20e-12, 0), (0.5 * OFFSET, 0),
                                        (2 * OFFSET, 1)])
def test_sign_flop_threshold(synthetic, skew, sign):
    blocks = Blocks(synthetic)
    loop = running(blocks, pump_en=1)
    t_fb = 10e-9
    loop.advance(t_fb - skew)
    loop.ref_rise()
    loop.advance(t_fb + 1e-9)
    assert loop.comparisons[0][3] == sign
    assert loop.sign == sign


# closed proportional path

def proportional_step(blocks, step, cycles=40):
    f = blocks.ring(5, blocks.control(128, 0.0))
    loop = Loop(blocks, ndiv=10, scale=1e9 / f)
    loop.set(ring_en=1, div_rstb=1, band=5, code=128)
    loop.ref_fall()
    reference = Reference(step_s=step, step_cycle=5)
    loop.advance(reference.rise(1) - 1e-9)
    loop.set(pump_en=1)
    skews, _ = model.drive(loop, reference, cycles, {}, first=1)
    return skews


def test_phase_step_decays_at_proportional_gain(synthetic):
    blocks = Blocks(synthetic)
    skews = proportional_step(blocks, 200e-12)
    assert skews[3] == pytest.approx(0.0, abs=0.2e-12)
    assert skews[4] == pytest.approx(-200e-12, rel=1e-3)

    # per-cycle gain K = Icp R Gm Kico / (N fref), less the charge still on C2 a period on
    gain = 100e-6 * R * GM * blocks.kico(5, 128) / (10 * model.FREF)
    gain *= 1 - math.exp(-10e-9 / TAU)
    ratios = skews[5:12] / skews[4:11]
    assert np.all(np.abs(1 - ratios - gain) < 0.05 * gain), (ratios, gain)


def test_reversed_transconductor_diverges():
    skews = proportional_step(Blocks(table(gm_sign=-1.0)), 200e-12, cycles=20)
    assert abs(skews[15]) > 3 * abs(skews[4])
    assert np.all(np.diff(np.abs(skews[4:15])) > 0)


def test_partial_table_gives_its_band_and_refuses_another():
    whole = table()
    partial = dict(whole, ring=dict(whole["ring"], bands={"5": whole["ring"]["bands"]["5"]}, bands_run=[5]))
    blocks = model.Blocks(partial)
    assert blocks.bands == [5]
    assert blocks.ring(5, I_MID) == pytest.approx(F_BAND5, rel=1e-9)
    assert model.Blocks(whole).ring(5, I_MID) == pytest.approx(blocks.ring(5, I_MID), rel=1e-12)
    with pytest.raises(model.ModelError, match="band 4"):
        blocks.ring(4, I_MID)


# prescaler output

def edges_of(loop, name, value):
    return [t for t, event, level in loop.events if event == name and level == value]


@pytest.mark.parametrize("ndiv, cycles", [(8, (4, 4)), (9, (5, 4)), (10, (5, 5))])
def test_prescaler_rises_twice_an_fb_period(synthetic, ndiv, cycles):
    blocks = Blocks(synthetic)
    loop = running(blocks, ndiv=ndiv, band=6)
    loop.advance(0.5e-6)
    period = 1 / float(blocks.ring(6, I_MID))
    fb = np.array(rises(loop))
    up = np.array(edges_of(loop, "pre", 1))
    down = np.array(edges_of(loop, "pre", 0))
    # the first pre rise comes with each fb rise, the second S = N - 8 ring cycles of 5 later
    # the run may end between the two rises of the last fb period
    assert 2 * len(fb) - 1 <= len(up) <= 2 * len(fb)
    assert up[0::2] == pytest.approx(fb, rel=1e-9)
    assert up[1::2] - fb[:len(up[1::2])] == pytest.approx(cycles[0] * period, rel=1e-6)
    assert np.diff(up)[1::2] == pytest.approx(cycles[1] * period, rel=1e-6)
    # high for two ring cycles of each prescaler cycle
    assert down[:len(up)] - up[:len(down)] == pytest.approx(2 * period, rel=1e-6)


def test_prescaler_quiet_in_lock(synthetic):
    blocks = Blocks(synthetic)
    loop = running(blocks, band=6)
    loop.advance(20e-9)
    assert edges_of(loop, "pre", 1)
    # with the pump on, pre runs on while the logic counts it
    loop.set(pump_en=1, counting=1)
    loop.events.clear()
    loop.advance(100e-9)
    assert len(edges_of(loop, "pre", 1)) >= 8
    # lock ends the count, and the output ends low with no edge after it
    loop.set(counting=0)
    loop.events.clear()
    loop.advance(100e-9)
    assert edges_of(loop, "pre", 1) == []
    assert loop.pre == 0
    loop.set(pump_en=0)
    loop.advance(200e-9)
    assert len(edges_of(loop, "pre", 1)) >= 2
    # holding the divider in reset takes pre low with fb
    loop.set(div_rstb=0)
    assert loop.pre == 0 and loop.pre_edges == []


def test_prescaler_kept_running_with_the_pump_when_asked(synthetic):
    blocks = Blocks(synthetic)
    loop = running(blocks, band=6, pre_always=True)
    loop.advance(20e-9)
    loop.set(pump_en=1)
    loop.events.clear()
    loop.advance(100e-9)
    # two prescaler cycles an fb period, as with the pump off
    fb = rises(loop)
    up = edges_of(loop, "pre", 1)
    assert len(fb) >= 8
    assert 2 * len(fb) - 2 <= len(up) <= 2 * len(fb) + 2
    loop.set(div_rstb=0)
    assert loop.pre == 0 and loop.pre_edges == []
