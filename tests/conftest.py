"""Synthetic block tables with round numbers, so the loop's answers can be worked by hand."""

import copy

import numpy as np
import pytest

# round numbers near the typical corner
VCM = 0.9
R = 3000.0
C2 = 0.7e-12
GM = 0.67e-3
IPROP_REST = 150e-6
IBASE = 700e-6
LSB = 1e-6
EXPONENT = 0.7
BAND_STEP = 1.13
F_BAND5 = 1.0e9
I_MID = IBASE + 128 * LSB + IPROP_REST
RESET = 106e-12
OFFSET = 1.7e-12


def table(gm_sign=1.0, up_scale=1.0, dn_scale=1.0):
    """Ring f = f_band (I / I_MID)^0.7 with band 5 at 1 GHz; Gm 0.67 mS up to +-0.2 mA."""
    dv = np.linspace(-0.6, 0.6, 121)
    swing = 0.3
    iprop = IPROP_REST + gm_sign * GM * swing * np.tanh(dv / swing)
    current = np.linspace(0.5e-3, 1.4e-3, 31)
    bands = {}
    for band in range(8):
        f_mid = F_BAND5 * BAND_STEP ** (band - 5)
        bands[str(band)] = {"ictl_a": current.tolist(),
                            "f_hz": (f_mid * (current / I_MID) ** EXPONENT).tolist()}
    icp = np.arange(8)
    vp = np.linspace(0.3, 1.5, 13)
    return {
        "corner": "synthetic", "vdd": 1.8, "source": "synthetic",
        "filter": {"r_ohm": R, "c2_f": C2, "vcm_v": VCM},
        "gm": {"dv_v": dv.tolist(), "iprop_a": iprop.tolist()},
        "pump": {"icp_code": icp.tolist(),
                 "up_a": (up_scale * 25e-6 * (icp + 1)).tolist(),
                 "dn_a": (dn_scale * 25e-6 * (icp + 1)).tolist(),
                 "vp_v": vp.tolist(),
                 "up_vp_a": [100e-6] * vp.size, "dn_vp_a": [100e-6] * vp.size},
        "detector": {"reset_s": RESET, "sign_offset_s": OFFSET},
        "dac": {"code": list(range(256)), "i_a": (LSB * np.arange(256)).tolist()},
        "ring": {"ictl_base_a": IBASE, "bands": bands},
    }


@pytest.fixture
def synthetic():
    return copy.deepcopy(table())
