#!/usr/bin/env python3
"""In-band quantisation of two modulators stepping twice a reference cycle, against the
accumulator's fraction: the first-order one of the logic and a MASH 1-1."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kaurel import jitter  # noqa: E402

FREF = 100e6
CARRIER = 1e9
HZ_PER_CODE = 2.5e6     # 0.21 to 0.28 % of 1 GHz a code at the lock points
FC = 5e6
CYCLES = 4000
CODE_STEP = 6 / 16384   # the accumulator's step at the tracking gain
WANDER = 0.01           # codes the accumulator wanders about its mean in lock


class Loop:
    """Error transfer of a second-order loop at FC with a damping of 0.7."""

    def error(self, f):
        s = 1j * f / FC
        return s * s / (1 + 1.4 * s + s * s)


def first_order(accumulator):
    residue, codes = 0.0, []
    for value in accumulator:
        whole = np.floor(value)
        fraction = value - whole
        first_carry = residue + fraction >= 1
        total = residue + 2 * fraction
        codes += [whole + first_carry, whole + np.floor(total) - first_carry]
        residue = total - np.floor(total)
    return np.array(codes)


def mash(accumulator):
    first, second, last_carry, codes = 0.0, 0.0, 0.0, []
    for value in accumulator:
        whole = np.floor(value)
        for _ in range(2):
            first += value - whole
            carry = np.floor(first)
            first -= carry
            second += first
            second_carry = np.floor(second)
            second -= second_carry
            codes.append(whole + carry + second_carry - last_carry)
            last_carry = second_carry
    return np.array(codes)


def figures(modulator, accumulator):
    """In-band rms and open-loop peak-to-peak time error in ps."""
    error = modulator(accumulator) - np.repeat(accumulator, 2)
    rms = jitter.shaped_frequency_error(HZ_PER_CODE * error, 2 * FREF, CARRIER, Loop())
    peak = np.ptp(np.cumsum(error)) * HZ_PER_CODE / CARRIER / (2 * FREF)
    return rms * 1e12, peak * 1e12


def main():
    random = np.random.default_rng(1)
    print("fraction  first-order rms / pp (ps)  MASH 1-1 rms / pp (ps)")
    for fraction in (0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9):
        walk = np.cumsum(random.choice([-1, 1], CYCLES)) * CODE_STEP
        accumulator = 100 + fraction + np.clip(walk - walk.mean(), -WANDER, WANDER)
        rows = figures(first_order, accumulator) + figures(mash, accumulator)
        print("%8.2f  %12.2f / %5.1f  %15.2f / %5.1f" % ((fraction,) + rows))


if __name__ == "__main__":
    main()
