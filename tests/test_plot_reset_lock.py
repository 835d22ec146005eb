import sys
from pathlib import Path

import pytest

from conftest import BAND_STEP, EXPONENT, GM, I_MID, VCM
from kaurel import model

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_reset_lock  # noqa: E402


def trace(**fields):
    base = {"band": [5, 5, 6], "code": [128, 128, 128], "vp": [VCM] * 3, "ring_en": [0, 1, 1]}
    base.update(fields)
    return base


def test_ring_off_then_band_five_then_six(synthetic):
    blocks = model.Blocks(synthetic)
    ghz = plot_reset_lock.ring_ghz(blocks, trace())
    assert ghz[0] == 0.0
    assert ghz[1] == pytest.approx(1.0, rel=1e-3)
    assert ghz[2] == pytest.approx(BAND_STEP, rel=1e-3)


def test_vp_above_vcm_speeds_the_ring(synthetic):
    blocks = model.Blocks(synthetic)
    ghz = plot_reset_lock.ring_ghz(blocks, trace(band=[5] * 3, vp=[VCM, VCM - 0.01, VCM + 0.01]))
    gain = EXPONENT * GM * 0.01 / I_MID
    assert ghz[1] == pytest.approx(1.0 - gain, rel=2e-3)
    assert ghz[2] == pytest.approx(1.0 + gain, rel=2e-3)


def test_scale_multiplies(synthetic):
    blocks = model.Blocks(synthetic)
    ghz = plot_reset_lock.ring_ghz(blocks, trace(), scale=2.0)
    assert ghz[1] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("broken", [{"ring_en": None}, {"vp": [VCM] * 2}, {"band": []}])
def test_missing_or_short_series_fail(synthetic, broken):
    blocks = model.Blocks(synthetic)
    data = trace()
    for key, value in broken.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    with pytest.raises(plot_reset_lock.PlotError):
        plot_reset_lock.ring_ghz(blocks, data)
