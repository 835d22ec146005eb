"""Edge-by-edge model of the Kaurel loop's analog part, on the block tables of one corner."""

import copy
import math

import numpy as np

from kaurel import blocks as block_tables

FREF = 100e6
BANDS = 8
CODES = 256
ICP_CODES = 8


class ModelError(ValueError):
    """A block table the model cannot use, or a request it cannot run."""


class Blocks:
    """Block figures of one corner, as the loop uses them."""

    def __init__(self, table):
        try:
            block_tables.check(table)
        except block_tables.TableError as error:
            raise ModelError(f"block table: {error}") from None
        self.corner = table["corner"]

        # filter
        self.r = float(table["filter"]["r_ohm"])
        self.c2 = float(table["filter"]["c2_f"])
        self.vcm = float(table["filter"]["vcm_v"])
        self.tau = self.r * self.c2

        # transconductor
        self.gm_dv = np.array(table["gm"]["dv_v"], dtype=float)
        self.gm_i = np.array(table["gm"]["iprop_a"], dtype=float)

        # pump, per code at vcm and against vp at one code
        pump = table["pump"]
        self.up = np.array(pump["up_a"], dtype=float)
        self.dn = np.array(pump["dn_a"], dtype=float)
        self.pump_vp = np.array(pump["vp_v"], dtype=float)
        up_vp = np.array(pump["up_vp_a"], dtype=float)
        dn_vp = np.array(pump["dn_vp_a"], dtype=float)
        self.up_shape = up_vp / np.interp(self.vcm, self.pump_vp, up_vp)
        self.dn_shape = dn_vp / np.interp(self.vcm, self.pump_vp, dn_vp)

        # detector and sign flop
        self.reset = float(table["detector"]["reset_s"])
        self.sign_offset = float(table["detector"]["sign_offset_s"])

        # DAC
        self.idac = np.array(table["dac"]["i_a"], dtype=float)

        # ring, log-log per band
        self.ictl_base = float(table["ring"]["ictl_base_a"])
        bands = table["ring"]["bands"]
        # A table may hold some bands only (the loop bench's); using another is an error.
        self.bands = sorted(int(band) for band in bands)
        self.log_i = {band: np.log(np.array(bands[str(band)]["ictl_a"], dtype=float)) for band in self.bands}
        self.log_f = {band: np.log(np.array(bands[str(band)]["f_hz"], dtype=float)) for band in self.bands}
        self.exponents = {band: ((ly[1] - ly[0]) / (lx[1] - lx[0]), (ly[-1] - ly[-2]) / (lx[-1] - lx[-2]))
                          for band, lx, ly in ((b, self.log_i[b], self.log_f[b]) for b in self.bands)}

    def iprop(self, dv):
        """Transconductor output against vp - vcm; it clips at the table's ends."""
        return np.interp(dv, self.gm_dv, self.gm_i)

    def pump(self, icp, vp):
        """Up and down currents at one pump code and filter voltage."""
        up = self.up[icp] * np.interp(vp, self.pump_vp, self.up_shape)
        dn = self.dn[icp] * np.interp(vp, self.pump_vp, self.dn_shape)
        return up, dn

    def control(self, code, dv):
        return self.ictl_base + self.idac[code] + self.iprop(dv)

    def ring(self, band, current):
        """Ring frequency, log-log between table points and a power law past its ends."""
        if band not in self.log_i:
            raise ModelError(f"band {band} is not in the block table")
        x = np.log(np.maximum(current, 1e-12))
        lx, ly = self.log_i[band], self.log_f[band]
        y = np.interp(x, lx, ly)
        low, high = self.exponents[band]
        if np.min(x) < lx[0]:
            y = np.where(x < lx[0], ly[0] + low * (x - lx[0]), y)
        if np.max(x) > lx[-1]:
            y = np.where(x > lx[-1], ly[-1] + high * (x - lx[-1]), y)
        return np.exp(y)

    def kico(self, band, code):
        """Ring gain df/dI (Hz/A) at a band and code with the proportional path at rest."""
        current = self.control(code, 0.0)
        step = 1e-3 * current
        return float(self.ring(band, current + step) - self.ring(band, current - step)) / (2 * step)

    def gm(self):
        """Transconductance at rest (A/V)."""
        step = 1e-3
        return float(self.iprop(step) - self.iprop(-step)) / (2 * step)

    def fc(self, band, code, ndiv, icp=3):
        """Crossover estimate Icp R Gm Kico / (2 pi N)."""
        icp_a = 0.5 * (self.up[icp] + self.dn[icp])
        return icp_a * self.r * self.gm() * self.kico(band, code) / (2 * math.pi * ndiv)


class Reference:
    """Reference edges: ideal period plus an optional phase step and sinusoidal modulation.

    Modulation comes in segments of (start cycle, cycles, amplitude in s, frequency in Hz),
    each starting at zero phase, and offset moves every segment later by that many cycles.
    """

    def __init__(self, period=1 / FREF, step_s=0.0, step_cycle=0, segments=(), offset=0):
        self.period = period
        self.step_s = step_s
        self.step_cycle = step_cycle
        self.segments = [tuple(segment) for segment in segments]
        self.offset = offset
        for start, cycles, amplitude, frequency in self.segments:
            if cycles < 1 or frequency <= 0 or amplitude < 0:
                raise ModelError(f"modulation segment {start, cycles, amplitude, frequency} unusable")

    def deviation(self, k):
        """Edge k's displacement from the ideal grid (s), positive late."""
        late = self.step_s if k >= self.step_cycle else 0.0
        for start, cycles, amplitude, frequency in self.segments:
            cycle = k - start - self.offset
            if 0 <= cycle < cycles:
                late += amplitude * math.sin(2 * math.pi * frequency * cycle * self.period)
        return late

    def rise(self, k):
        return k * self.period + self.deviation(k)

    def fall(self, k):
        return self.rise(k) + 0.5 * self.period


class Loop:
    """Ring, divider, detector, sign flop, pump, filter, transconductor and DAC, edge by edge.

    Time runs in seconds and the ring's phase in ring cycles. The driver moves the loop to
    each reference edge with advance(), calls ref_rise() or ref_fall() there, and applies
    the logic's outputs with set(). Edges for the logic (fb, pre and sign) collect in events.
    The DAC takes code on each falling edge and code_fall on each rising edge, and a code
    set without a code_fall holds both halves of the cycle.
    """

    def __init__(self, blocks, ndiv=10, scale=1.0, phase=0.0, vp=None, edges=False,
                 pre_always=False):
        if ndiv not in (8, 9, 10):
            raise ModelError(f"N = {ndiv} is not 8, 9 or 10")
        if not scale > 0:
            raise ModelError(f"frequency scale {scale} is not positive")
        self.blocks = blocks
        self.scale = scale
        self.t = 0.0
        self.phase = float(phase)
        self.vp = blocks.vcm if vp is None else float(vp)

        # logic outputs as the analog blocks see them
        self.en = True
        self.ring_en = False
        self.pump_en = False
        self.div_rstb = False
        self.band = 3
        self.ndiv = ndiv
        self.icp = 3
        self.code = 128
        self.code_fall = 128
        self.code_dac = 128

        # divider
        self.fb = 0
        self.last_rise = None
        self.next_rise = None
        self.next_fall = None

        # prescaler output, only while the logic counts it: with the pump off, and with it on
        # while counting is set (the logic's lock windows before lock). pre_always asks for
        # it in lock too (the prescaler runs whenever the divider does, and the flow's power
        # run wants the gain counter's clock).
        self.pre_always = bool(pre_always)
        self.counting = False
        self.pre = 0
        self.pre_edges = []

        # detector and sign flop
        self.up_since = None
        self.dn_since = None
        self.reset_at = None
        self.sign = 0
        self.pending_sign = None

        self.events = []
        self.comparisons = []
        self.edges = [] if edges else None

    def copy(self):
        """The loop's state without its records, to look ahead."""
        twin = copy.copy(self)
        twin.events, twin.comparisons, twin.edges = [], [], None
        twin.pre_edges = list(self.pre_edges)
        return twin

    # logic outputs

    def set(self, en=None, ring_en=None, pump_en=None, div_rstb=None, band=None, ndiv=None,
            icp=None, code=None, code_fall=None, counting=None):
        if en is not None:
            self.en = bool(en)
        if ring_en is not None:
            self.ring_en = bool(ring_en)
        if band is not None:
            if not 0 <= band < BANDS:
                raise ModelError(f"band {band} out of range")
            self.band = int(band)
        if icp is not None:
            if not 0 <= icp < ICP_CODES:
                raise ModelError(f"icp {icp} out of range")
            self.icp = int(icp)
        if code is not None:
            if not 0 <= code < CODES:
                raise ModelError(f"code {code} out of range")
            self.code = int(code)
            if code_fall is None:
                self.code_fall = self.code
        if code_fall is not None:
            if not 0 <= code_fall < CODES:
                raise ModelError(f"code_fall {code_fall} out of range")
            self.code_fall = int(code_fall)
        if ndiv is not None and ndiv != self.ndiv:
            if ndiv not in (8, 9, 10):
                raise ModelError(f"N = {ndiv} is not 8, 9 or 10")
            self.ndiv = int(ndiv)
            if self.last_rise is not None:
                self.next_rise = self.last_rise + self.ndiv

        # the divider counts ring edges from its release, so fb rises on a ring edge
        if div_rstb is not None and bool(div_rstb) != self.div_rstb:
            self.div_rstb = bool(div_rstb)
            if self.div_rstb:
                self.last_rise = float(math.floor(self.phase))
                self.next_rise = self.last_rise + self.ndiv
                self.next_fall = None
            else:
                self.last_rise = self.next_rise = self.next_fall = None
                if self.fb:
                    self._emit("fb", 0)
                self.fb = 0
                self.pre_edges = []
                if self.pre:
                    self._emit("pre", 0)
                self.pre = 0

        if pump_en is not None:
            self.pump_en = bool(pump_en)
        if counting is not None:
            self.counting = bool(counting)
        if not self.pump_active():
            self._reset_detector()
        if (self.pre_edges or self.pre) and not self.pre_running():
            self.pre_edges = []
            if self.pre:
                self._emit("pre", 0)
            self.pre = 0

    def pump_active(self):
        return self.en and self.pump_en

    def pre_running(self):
        return self.pre_always or self.counting or not self.pump_active()

    # reference edges

    def ref_rise(self):
        self.code_dac = self.code_fall
        if self.pump_active() and self.reset_at is None and self.up_since is None:
            self.up_since = self.t
            if self.dn_since is not None:
                self._compare()

    def ref_fall(self):
        self.code_dac = self.code

    # divider edges

    def _fb_rise(self):
        self.fb = 1
        self._emit("fb", 1)
        if self.pre_running():
            self._schedule_pre(self.next_rise)
        self.last_rise = self.next_rise
        self.next_fall = self.last_rise + self.ndiv // 2
        self.next_rise = self.last_rise + self.ndiv
        if self.pump_active() and self.reset_at is None and self.dn_since is None:
            self.dn_since = self.t
            if self.up_since is not None:
                self._compare()

    def _fb_fall(self):
        self.fb = 0
        self._emit("fb", 0)
        self.next_fall = None

    # prescaler: S = N - 8 of the two prescaler cycles in an fb period divide by 5, the
    # other by 4, and its output is high for the first two ring cycles of each

    def _schedule_pre(self, start):
        first = 5 if self.ndiv > 8 else 4
        self.pre_edges = [(start, 1), (start + 2, 0), (start + first, 1), (start + first + 2, 0)]

    def _pre_edge(self):
        _, level = self.pre_edges.pop(0)
        self.pre = level
        self._emit("pre", level)

    # detector: the second edge starts the reset, and the sign flop decides on the order

    def _compare(self):
        skew = self.dn_since - self.up_since
        sign = 1 if skew > self.blocks.sign_offset else 0
        self.reset_at = self.t + self.blocks.reset
        self.comparisons.append((self.up_since, self.dn_since, skew, sign))
        self.pending_sign = sign

    def _reset_detector(self):
        self.up_since = self.dn_since = self.reset_at = None
        if self.pending_sign is not None:
            if self.pending_sign != self.sign:
                self.sign = self.pending_sign
                self._emit("sign", self.sign)
            self.pending_sign = None

    def _emit(self, name, value):
        self.events.append((self.t, name, value))

    # time

    def advance(self, t_end):
        """Move to t_end, through every fb edge and detector reset on the way."""
        if t_end < self.t - 1e-18:
            raise ModelError(f"time runs backwards: {t_end} after {self.t}")
        while self.t < t_end:
            stop = t_end if self.reset_at is None else min(t_end, self.reset_at)
            self._integrate(stop)
            if self.reset_at is not None and self.t >= self.reset_at:
                self._reset_detector()
        self.t = max(self.t, t_end)

    def pump_current(self):
        if self.up_since is None and self.dn_since is None:
            return 0.0
        up, dn = self.blocks.pump(self.icp, self.vp)
        return (up if self.up_since is not None else 0.0) - (dn if self.dn_since is not None else 0.0)

    def frequency(self, vp):
        if not (self.en and self.ring_en):
            return np.zeros_like(vp)
        current = self.blocks.control(self.code_dac, vp - self.blocks.vcm)
        return self.scale * self.blocks.ring(self.band, current)

    def _integrate(self, stop):
        """Filter node and ring phase from self.t to stop, halting at an fb edge.

        C2 dvp/dt = i - (vp - vcm)/R is solved exactly for the pump current held over a
        chunk, and the ring phase by Simpson's rule on sub-steps of a quarter of R C2.
        Pump currents are re-read at every chunk for their vp dependence.
        """
        blocks = self.blocks
        tau = blocks.tau
        while self.t < stop:
            current = self.pump_current()
            length = stop - self.t
            if current != 0.0:
                length = min(length, 0.5 * tau)
            steps = max(1, int(math.ceil(length / (0.25 * tau))))
            h = length / steps

            # filter node on the sub-step grid, ends and midpoints
            s = np.arange(2 * steps + 1) * (0.5 * h)
            settled = blocks.vcm + current * blocks.r
            vp = settled + (self.vp - settled) * np.exp(-s / tau)

            # ring phase at the grid's nodes
            f = self.frequency(vp)
            f0, fm, f1 = f[0:-1:2], f[1::2], f[2::2]
            phase = self.phase + np.concatenate(([0.0], np.cumsum(h * (f0 + 4 * fm + f1) / 6)))

            target = self._divider_target()
            if target is not None and phase[-1] >= target:
                j = max(1, int(np.searchsorted(phase, target, side="left")))
                u = self._solve(target - phase[j - 1], float(f0[j - 1]), float(fm[j - 1]),
                                float(f1[j - 1]), h)
                elapsed = s[2 * (j - 1)] + u
                self._record_edges(phase, f0, fm, f1, h, s, upto=target)
                self.t += elapsed
                self.phase = target
                self.vp = settled + (self.vp - settled) * math.exp(-elapsed / tau)
                if target == self._fb_target():
                    if self.fb:
                        self._fb_fall()
                    else:
                        self._fb_rise()
                while self.pre_edges and self.pre_edges[0][0] <= target:
                    self._pre_edge()
                return

            self._record_edges(phase, f0, fm, f1, h, s, upto=phase[-1])
            self.t = stop if length == stop - self.t else self.t + length
            self.phase = phase[-1]
            self.vp = vp[-1]

    def _fb_target(self):
        if not self.div_rstb or self.next_rise is None:
            return None
        return self.next_fall if self.fb else self.next_rise

    def _divider_target(self):
        target = self._fb_target()
        if self.pre_edges and (target is None or self.pre_edges[0][0] < target):
            return self.pre_edges[0][0]
        return target

    @staticmethod
    def _solve(rise, f0, fm, f1, h):
        """Time into a sub-step at which the phase has risen by `rise`.

        The frequency is the quadratic through the sub-step's ends and midpoint, whose
        integral is the Simpson increment, so the phase is a cubic in u.
        """
        b = (-3 * f0 + 4 * fm - f1) / (2 * h)
        c = (2 * f0 - 4 * fm + 2 * f1) / (3 * h * h)
        mean = (f0 + 4 * fm + f1) / 6
        u = np.clip(rise / np.maximum(mean, 1e-30), 0.0, h)
        for _ in range(4):
            value = f0 * u + b * u * u + c * u ** 3 - rise
            slope = np.maximum(f0 + 2 * b * u + 3 * c * u * u, 1e-30)
            u = np.clip(u - value / slope, 0.0, h)
        return float(u) if np.ndim(u) == 0 else u

    def _record_edges(self, phase, f0, fm, f1, h, s, upto):
        """Ring rising edges (integer phase) inside this chunk, for jitter figures."""
        if self.edges is None:
            return
        first = math.floor(phase[0]) + 1
        last = math.floor(upto)
        if last < first:
            return
        wanted = np.arange(first, last + 1, dtype=float)
        j = np.maximum(1, np.searchsorted(phase, wanted, side="left"))
        u = self._solve(wanted - phase[j - 1], f0[j - 1], fm[j - 1], f1[j - 1], h)
        self.edges.extend((self.t + s[2 * (j - 1)] + u).tolist())

    # figures

    def output_deviation(self):
        """Output timing against an ideal N fref clock (s), positive late."""
        return self.t - self.phase / (self.ndiv * FREF)


def drive(loop, reference, cycles, controls, first=0):
    """Run a loop with fixed logic outputs over reference edges first .. first + cycles - 1.

    Returns the skew of each comparison (NaN where a ref edge had none) and vp at each
    ref edge.
    """
    skews, vps = [], []
    for k in range(first, first + cycles):
        loop.advance(reference.rise(k))
        vps.append(loop.vp)
        loop.ref_rise()
        if k == first:
            loop.set(**controls)
        loop.advance(reference.fall(k))
        loop.ref_fall()
    loop.advance(reference.rise(first + cycles))
    by_ref = {round(c[0] * 1e15): c[2] for c in loop.comparisons}
    for k in range(first, first + cycles):
        skews.append(by_ref.get(round(reference.rise(k) * 1e15), math.nan))
    return np.array(skews), np.array(vps)


def start_at_skew(loop, t_ref, skew, rounds=6):
    """Close the loop with the ring placed so that the comparison of the ref edge at t_ref
    sees skew; the caller then drives the loop from that edge on.

    A copy of the loop runs on with the detector off, and the phase it reaches at
    t_ref + skew shows how far to move the ring. The pump then acts over the skew itself,
    so copies with the loop closed trim the phase until their comparison reads skew.
    """
    if loop.next_rise is None:
        raise ModelError("the divider is in reset, so fb has no next edge to place")
    if not loop.t < min(t_ref, t_ref + skew):
        raise ModelError(f"the loop at {loop.t} s is past the edges at {t_ref} s and {t_ref + skew} s")
    frequency = float(loop.frequency(np.array([loop.vp]))[0])
    if not frequency > 0:
        raise ModelError("the ring is stopped")

    probe = loop.copy()
    probe.set(pump_en=False)
    probe.advance(t_ref + skew)
    loop.phase -= probe.phase - loop.next_rise
    # a move past the pending fall takes fb low at once, or the divider would stop there
    if loop.fb and loop.phase >= loop.next_fall:
        loop._fb_fall()
    loop.set(pump_en=True)

    for _ in range(rounds):
        probe = loop.copy()
        probe.advance(t_ref)
        probe.ref_rise()
        probe.advance(t_ref + max(skew, 0.0) + 0.1 * abs(skew) + 50e-12)
        if not probe.comparisons:
            raise ModelError(f"no comparison near {t_ref} s after placing the ring")
        error = probe.comparisons[0][2] - skew
        loop.phase += error * frequency
        if abs(error) < 1e-15:
            break
