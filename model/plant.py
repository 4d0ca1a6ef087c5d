"""The plant: the MDLL's analog parts in continuous time, one ring edge at a time.

The logic (the RTL, through cocotb: model/rtl_loop.py) sets the core's pins whenever they change
(Plant.set_pins: dac, band, en, run, inj, nsel at a time t), and advances the plant to its next clock event
(Plant.advance: it stops at each DIV edge, which clocks the logic's DIV domain, so a pin that changes there,
INJ on a reference loss, acts on the ring's next edges). The reference is a Reference: rising edges at
k T_REF, falling edges at k T_REF + T_REF / 2, each present unless a stop removes it. The equations
(docs/model.md names each symbol and where its value comes from):

  DAC and filter   dv/dt = (levels[code] - v) / tau while EN = 1; VCTRL held (the filter capacitor isolated)
                   while EN = 0; after a standby, for the span of the measured wake response r(t) after EN
                   rises, v adds v_held (r(t) - r_end) to the filter law (the bias and DAC restarting)
  ring gain        T = 1 / f(band, v),  f(b, v) = f_mid[b] rho_b(v)  (rho: the band's frequency against
                   VCTRL over its frequency at code 16, piecewise linear, interpolated between gain bands),
                   taken at each rising edge for the cycle that follows; the core takes the band bits its
                   band bank has (B3..B0 for 16 bands): the logic's higher band bits are not connected
  start-up         RUN rising with REF low (the logic raises RUN at REF's falling edge): the ring starts at
                   REF's next rising edge (circuits/mdll_mux.sp, START_THROUGH_REFERENCE); RUN rising with REF
                   high starts it at once; never before bias.settle after EN rose. The first rising edge comes
                   first_edge + T after the start, T(t) = T_ss (1 + drift exp(-(t - t_start) / drift_tau))
  select counter   circuits/mdll_count.sp: five-bit self-correcting Johnson counter clocked by RING, held in
                   its reset state 11000 (COUNTER_RESET_STATE) while RUN = 0 (RSTB follows RUN), so after a
                   restart the first window's edge t0 is the ring's N-th rising edge; the window is state
                   10000 (its next rising edge is t0); DIV = NOT q3
  injection        at a window's edge t0 with INJ = 1 (at the window's opening): the select latch opens
                   open_share T before t0; a reference already high then is not injected (the ring runs
                   free); a reference rising edge t_r after the opening and before the time-out t0 + timeout
                   is injected: e = t0 - t_r, x = offset + (1 - strength) e, the next rising edge at
                   t_r + x + T; with no reference edge by the time-out the ring's edge comes at the time-out,
                   the next rising edge at t0 + timeout + T
  injected period  P = (next rising edge) - t0 - T, against T_REF / N (the lock criterion's figure:
                   the injected cycle's period error P + T - T_REF / N)
  window-hit       mdll_core's HIT flop: 1 when REF's rising edge t_ref falls inside SEL, the window state gated by
                   INJ, which opens SEL_DELAY after the rising edge that enters state 10000 and closes SEL_DELAY
                   after the window's edge t0, or after the injected reference edge when that comes later (the
                   ring's edge then follows the reference); RUN = 0 (the counter's reset) closes it at once
  quantizer        Q = 1 (early) when RING is high at t_ref + offset_q (the D-CLK offset at which Q flips),
                   RING high from each rising edge until half a period before the next one (so a window that
                   waits for a late reference or its time-out keeps RING high the longer); a stopped ring
                   rests high
  disturbance      Plant.disturb multiplies the ring's frequency (a test's made-up step, 1.0 normally)
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

T_REF = 10e-9
LOWEST_RHO = 0.2      # the ring's frequency law is not extrapolated below this share of its code-16 value

# Today's analog behaviour of the ring's mux and the select counter, as named constants
COUNTER_RESET_STATE = 0b00011     # q1..q5 as bits 0..4: q1 = q2 = 1, q3..q5 = 0 (state 11000)
START_THROUGH_REFERENCE = True    # RUN rising with REF low: the ring's first edge is REF's next rising edge
SEL_DELAY = 0.3e-9                # SEL's edges after the RING rising edges that move the counter in and out of its
                                  # window state (clock buffers, flop, NAND3 and inverter: 0.26 ns to q2's change in
                                  # the loop bench's phase probe at tt, N = 10, and the gate after it)


class RingLaw:
    """f(band, VCTRL) from the tune sweeps (params.ring)."""

    def __init__(self, params):
        ring = params["ring"]
        self.bands = ring["bands"]
        self.f_mid = 1.0 / np.asarray(ring["period_mid"], float)
        self.gain_bands = np.asarray(ring["gain_bands"], float)
        codes = list(ring["gain_codes"])
        i16 = codes.index(16)
        periods = np.asarray(ring["gain_period"], float)
        self.rho = periods[:, i16:i16 + 1] / periods       # f(code) / f(16), per gain band
        self.vt = [float(v) for v in ring["tune_vctrl"]]
        self._rho_cache = {}

    def rho_band(self, band):
        if band not in self._rho_cache:
            if len(self.gain_bands) == 1:
                r = self.rho[0]
            else:
                r = [np.interp(band, self.gain_bands, self.rho[:, j]) for j in range(self.rho.shape[1])]
            self._rho_cache[band] = [float(x) for x in r]
        return self._rho_cache[band]

    def frequency(self, band, v):
        if not 0 <= band < self.bands:
            raise ValueError(f"band {band} outside 0..{self.bands - 1}")
        rho = self.rho_band(band)
        vt = self.vt
        if v <= vt[0]:
            r = rho[0] + (v - vt[0]) * (rho[1] - rho[0]) / (vt[1] - vt[0])
        elif v >= vt[-1]:
            r = rho[-1] + (v - vt[-1]) * (rho[-1] - rho[-2]) / (vt[-1] - vt[-2])
        else:
            i = min(int(np.searchsorted(vt, v)) - 1, len(vt) - 2)
            r = rho[i] + (v - vt[i]) * (rho[i + 1] - rho[i]) / (vt[i + 1] - vt[i])
        return float(self.f_mid[band] * max(r, LOWEST_RHO * rho[0]))


def counter_next(state, nsel):
    """mdll_count's next state (q1..q5 as bits 0..4) for N = 8 + nsel; see circuits/mdll_count.sp."""
    q1, q2, q3, q4, q5 = ((state >> i) & 1 for i in range(5))
    n0, n1 = nsel & 1, (nsel >> 1) & 1
    en4, en5 = 1 - n1, n0 | n1
    d1 = 1 - ((q4 & en4) | (q5 & en5))
    d3 = q2 & (q1 | q3)
    return d1 | (q1 << 1) | (d3 << 2) | (q3 << 3) | (q4 << 4)


def is_window(state):
    """SEL's window state (q1 = 1, q2 = 0): the next RING rising edge is the window's edge t0."""
    return (state & 1) == 1 and (state >> 1) & 1 == 0


class Reference:
    """The 100 MHz reference: rising edges at k T_REF, falling at k T_REF + T_REF / 2, less those that a stop
    removes. stop(t_from, t_to) removes every edge with t_from < t < t_to (REF then holds the level of the
    last edge before t_from); t_to = inf stops it for good."""

    def __init__(self):
        self.gaps = []

    def stop(self, t_from, t_to=math.inf):
        self.gaps.append((t_from, t_to))

    def present(self, t):
        return not any(a < t < b for a, b in self.gaps)

    def rise_present(self, k):
        return self.present(k * T_REF)

    def fall_present(self, k):
        return self.present(k * T_REF + T_REF / 2)

    def edges(self, t_from, t_to):
        """Present edges (t, level after it) with t_from < t <= t_to, in order."""
        out = []
        k = math.floor(t_from / (T_REF / 2))
        while True:
            t = k * T_REF / 2
            if t > t_to:
                return out
            if t > t_from and self.present(t):
                out.append((t, 1 if k % 2 == 0 else 0))
            k += 1

    def level(self, t):
        """REF's level just after t (the last present edge at or before t; low before the first)."""
        k = math.floor(t / (T_REF / 2) + 1e-9)
        for _ in range(100000):
            if k < 0:
                return 0
            edge = k * T_REF / 2
            if self.present(edge):
                return 1 if k % 2 == 0 else 0
            k -= 1
        raise RuntimeError("no reference edge found before t")

    def next_rise(self, t):
        """The first present rising edge at or after t (inf if none within 1 ms)."""
        k = math.ceil(t / T_REF - 1e-9)
        for _ in range(100000):
            if self.present(k * T_REF):
                return k * T_REF
            k += 1
        return math.inf


@dataclass
class Window:
    t0: float            # the ring's own edge in the window
    error: float         # the injected cycle's period error (s)
    injected: bool       # a reference edge was injected
    timed_out: bool      # the window stayed open with no reference edge until the time-out
    x: float = math.nan  # measured plant: the reference edge minus the ring's own edge
    t_ref: float = None  # measured plant: the window's reference edge
    early: int = None    # measured plant: the quantizer's decision there (x above the injection bench's flip)


@dataclass
class Event:
    t: float
    kind: str            # "div_rise" or "div_fall"


class Plant:
    """The analog core at one corner (params), started powered down: EN = 0, the ring stopped, VCTRL at 0."""

    def __init__(self, params, reference=None, v_start=0.0, measured=False, start_shift=0.0, settled=False):
        """measured: the plant of the measured figures (params' "measured" section: the injection's e(x) table
        and its quantizer flip, the DAC filter's pole, the generator's lag, the top-bit kick), not the
        parameter set of the injection and the tune-sweep filter; start_shift: the ring's first edge this
        much later (earlier when negative) than the start law gives, each time the ring starts (the loop bench's
        start: model/replay.py finds the shift that puts the first injected reference edge a quarter nominal
        period after the ring's own edge, as the bench moves its reference); settled: the
        bench's start from a settled operating point (the bias settled at t = 0, VCTRL and the generator at
        v_start)."""
        self.p = params
        self.law = RingLaw(params)
        self.bands = self.law.bands
        self.levels = np.asarray(params["dac"]["levels"], float)
        self.tau = params["dac"]["tau"]
        self.wake_t = np.asarray(params["dac"]["wake_t"], float)
        self.wake_ratio = np.asarray(params["dac"]["wake_ratio"], float)
        self.bias_settle = params["bias"]["settle"]
        self.q_offset = params["tspc"]["offset"]
        inj = params["injection"]
        self.strength, self.inj_offset = inj["strength"], inj["offset"]
        self.open_share, self.timeout = inj["open_share"], inj["timeout"]
        ring = params["ring"]
        self.first_edge, self.drift, self.drift_tau = ring["first_edge"], ring["drift"], ring["drift_tau"]
        self.ref = reference or Reference()
        self.meas = None
        if measured:
            if "measured" not in params.data:
                raise ValueError("the parameter set has no measured section (model/params.py MEASURED)")
            self.meas = params["measured"]
            self.tau = self.meas["dac_tau"]
            table = self.meas["injection"]
            self.inj_x = np.asarray(table["x"], float)
            self.inj_e = np.asarray(table["e"], float) - (table["t_free"] - table["t_nominal"])
            self.flip_n, self.flip_x = table["loop_flip"]["n"], table["loop_flip"]["x"]
            self.x_flip = float(np.interp(8, self.flip_n, self.flip_x))
            self.gen_tau, self.gen_delay = self.meas["generator"]["tau"], self.meas["generator"]["delay"]
            self.carry_v, self.carry_peak = self.meas["carry"]["amplitude"], self.meas["carry"]["peak"]
        if settled:
            self.bias_settle = 0.0
        self.start_shift = start_shift
        self.segments = [(-1.0, v_start, None, 0)]   # VCTRL's history: (from, value then, level or None, en)
        self.kicks = []                    # the top-bit kicks: (time of the change, direction of the code step)
        self.t_g, self.v_g = 0.0, v_start  # the generator's state (measured plant)
        self.disturb = 1.0
        self.t = 0.0
        # pins
        self.dac, self.band, self.en, self.run, self.inj, self.nsel = 0, 0, 0, 0, 0, 0
        # VCTRL: v(t) from (t_v, v_v) by the filter law at the present code
        self.t_v, self.v_v = 0.0, v_start
        self.t_en = None
        self.bias_powered = False
        self.wake_from = None
        self.v_held = v_start
        # the ring
        self.running = False
        self.start_at = None           # a pending start (RUN high, waiting for REF or the bias)
        self.t_start = None
        self.next_rise = None
        self.rises = []                # the last few rising edges (t, RING's fall after it)
        self.state = COUNTER_RESET_STATE
        self.div = 1                   # DIV = NOT q3: high in the reset state
        self.windows = []
        self.period = math.nan
        self.sel_open = None           # when the present window state opened SEL (None: not in the window state)
        self.sel_spans = []            # the last few SEL spans (open, close), INJ aside

    # ------------------------------------------------------------------ VCTRL
    def vctrl(self, t):
        if self.meas is not None:
            return self.vctrl_at(t)
        if not self.en:
            return self.v_v
        level = self.levels[self.dac]
        v = level + (self.v_v - level) * math.exp(-(t - self.t_v) / self.tau)
        if self.wake_from is not None:
            since = t - self.wake_from
            if 0 <= since <= self.wake_t[-1]:
                v += self.v_held * (float(np.interp(since, self.wake_t, self.wake_ratio)) - float(self.wake_ratio[-1]))
        return v

    def _rebase(self, t):
        if self.en:
            level = self.levels[self.dac]
            self.v_v = level + (self.v_v - level) * math.exp(-(t - self.t_v) / self.tau)
        self.t_v = t

    def _segment(self, t):
        """Record VCTRL's law from t on (the measured plant reads VCTRL back in time through the generator)."""
        if self.meas is None:
            return
        self._generator(t)
        self.segments.append((t, self.v_v, float(self.levels[self.dac]) if self.en else None, self.en))
        horizon = t - 20 * (self.gen_tau + self.gen_delay) - 100e-9
        while len(self.segments) > 2 and self.segments[1][0] < horizon:
            self.segments.pop(0)
        self.kicks = [k for k in self.kicks if k[0] > t - 20 * self.carry_peak]

    def vctrl_at(self, t):
        """The measured plant's VCTRL at a time t not after the plant's present segment: the filter law of the
        segment that held then, plus the top-bit kicks (each -direction * amplitude * (u / peak) exp(1 - u / peak),
        u the time since the carry's code change: the wrong way first)."""
        index = len(self.segments) - 1
        while index > 0 and self.segments[index][0] > t:
            index -= 1
        t0, v0, level, en = self.segments[index]
        v = v0 if level is None or t <= t0 else level + (v0 - level) * math.exp(-(t - t0) / self.tau)
        for t_c, direction in self.kicks:
            u = t - t_c
            if 0 < u < 20 * self.carry_peak:
                v -= direction * self.carry_v * (u / self.carry_peak) * math.exp(1 - u / self.carry_peak)
        return v

    def _generator(self, t):
        """Advance the generator's lag (a pole gen_tau after a delay gen_delay on VCTRL) to t."""
        if t <= self.t_g:
            return
        step = max(min(0.25e-9, 0.2 * self.gen_tau), 1e-12)
        while self.t_g < t:
            h = min(step, t - self.t_g)
            u = self.vctrl_at(self.t_g + 0.5 * h - self.gen_delay)
            self.v_g = u + (self.v_g - u) * (math.exp(-h / self.gen_tau) if self.gen_tau > 0 else 0.0)
            self.t_g += h

    def v_ring(self, t):
        """The level that sets the ring's frequency at t: VCTRL, or through the generator's lag (measured)."""
        if self.meas is None:
            return self.vctrl(t)
        self._generator(t)
        return self.v_g

    # ------------------------------------------------------------------ pins
    def set_pins(self, t, dac, band, en, run, inj, nsel):
        """The logic's pins from time t on (t not before the plant's time)."""
        if not 0 <= dac < 32:
            raise ValueError(f"DAC code {dac} outside 0..31")
        if nsel not in (0, 1, 2, 3):
            raise ValueError(f"nsel {nsel} outside 0..3")
        t = max(t, self.t)
        self._rebase(t)
        if self.meas is not None and en and self.en and (dac ^ self.dac) & 16:
            self.kicks.append((t, 1 if dac > self.dac else -1))
        if en and not self.en:
            self.t_en = t
            self.wake_from = t if self.bias_powered else None   # a wake, not the first power-up
            self.v_held = self.v_v
            self.bias_powered = True
        if not en:
            self.t_en = None
        changed = (dac, en) != (self.dac, self.en)
        self.dac, self.band, self.en, self.inj = dac, band, en, inj
        if changed:
            self._segment(t)
        self.nsel = 0 if nsel == 3 else nsel      # the counter reads N1 N0 = 11 as 00 (N = 8)
        if self.meas is not None:
            self.x_flip = float(np.interp(8 + self.nsel, self.flip_n, self.flip_x))
        if (not run or not en) and (self.running or self.start_at is not None):
            self.running = False
            self.start_at = None
            self.next_rise = None
            self.rises = []
            self.state = COUNTER_RESET_STATE      # RSTB = RUN: the counter held in reset
            self.period = math.nan
            self._sel_close(t)
        rising = run and not self.run
        self.run = run
        if run and en and not self.running and (rising or self.start_at is None):
            self._schedule_start(t)

    def _schedule_start(self, t):
        if START_THROUGH_REFERENCE and not self.ref.level(t):
            start = self.ref.next_rise(t)
        else:
            start = t
        bias_ok = self.t_en + self.bias_settle
        if start < bias_ok:
            start = bias_ok if self.ref.level(bias_ok) or not START_THROUGH_REFERENCE else self.ref.next_rise(bias_ok)
        self.start_at = start

    # ------------------------------------------------------------------ time
    def _ring_period(self, t):
        band = self.band % self.bands      # the core's band bank takes the low band bits only
        period = 1.0 / (self.law.frequency(band, self.v_ring(t)) * self.disturb)
        if self.t_start is not None and t >= self.t_start:
            period *= 1 + self.drift * math.exp(-(t - self.t_start) / self.drift_tau)
        return period

    def advance(self, t_stop):
        """Run the plant to t_stop, or to the first DIV edge before it: returns that Event (the plant's time is
        then the edge's) or None (the plant's time is t_stop)."""
        while True:
            if self.start_at is not None and self.start_at <= t_stop and (
                    self.next_rise is None or self.start_at <= self.next_rise):
                t = self.start_at
                self.start_at = None
                self.running = True
                self.t_start = t
                self.state = COUNTER_RESET_STATE
                period = self._ring_period(t)
                self.next_rise = t + self.first_edge + period + self.start_shift
                self.period = period
                continue
            if not self.running or self.next_rise is None or self.next_rise > t_stop:
                self.t = max(self.t, t_stop)
                return None
            event = self._rise()
            if event is not None:
                return event

    def _rise(self):
        t0 = self.next_rise
        self.t = t0
        window = is_window(self.state)
        old_q3 = (self.state >> 2) & 1
        self.state = counter_next(self.state, self.nsel)
        new_q3 = (self.state >> 2) & 1
        period = self._ring_period(t0)
        self.period = period
        nxt = t0 + period
        if window:
            t_open = t0 - self.open_share * period
            if self.inj:
                n = 8 + self.nsel
                t_nominal = T_REF / n
                if self.ref.level(t_open):
                    self.windows.append(Window(t0, period - t_nominal, False, False))
                else:
                    rises = [t for t, level in self.ref.edges(t_open, t0 + self.timeout) if level == 1]
                    if rises and self.meas is not None:
                        t_r = rises[0]
                        x = t_r - t0
                        if x < self.inj_x[0]:
                            # the bench's early side: not injected cleanly (a runt; the ring free-runs here)
                            self.windows.append(Window(t0, period - t_nominal, False, False, x, t_r, int(x > self.x_flip)))
                        else:
                            e = float(np.interp(x, self.inj_x, self.inj_e))
                            if x > self.inj_x[-1]:        # past the table's end, on its last slope
                                slope = (self.inj_e[-1] - self.inj_e[-2]) / (self.inj_x[-1] - self.inj_x[-2])
                                e = float(self.inj_e[-1] + slope * (x - self.inj_x[-1]))
                            nxt = t0 + period + e
                            self.windows.append(Window(t0, nxt - t0 - t_nominal, True, False, x, t_r, int(x > self.x_flip)))
                    elif rises:
                        t_r = rises[0]
                        x = self.inj_offset + (1 - self.strength) * (t0 - t_r)
                        nxt = t_r + x + period
                        self.windows.append(Window(t0, nxt - t0 - t_nominal, True, False))
                    else:
                        nxt = t0 + self.timeout + period
                        self.windows.append(Window(t0, nxt - t0 - t_nominal, False, True))
        if window:
            last = self.windows[-1] if self.windows and self.windows[-1].t0 == t0 else None
            t_r = None
            if last is not None and last.injected:
                t_r = last.t_ref if last.t_ref is not None else self._injected_ref(t0)
            self._sel_close(max(t0, t_r) + SEL_DELAY if t_r is not None else t0 + SEL_DELAY)
        if is_window(self.state):
            self.sel_open = t0 + SEL_DELAY
        self.rises.append((t0, nxt - period / 2))      # RING high from t0 until half a period before its next rise
        if len(self.rises) > 4:
            self.rises.pop(0)
        self.next_rise = nxt
        if old_q3 == 1 and new_q3 == 0:
            self.div = 1
            return Event(t0, "div_rise")
        if old_q3 == 0 and new_q3 == 1:
            self.div = 0
            return Event(t0, "div_fall")
        return None

    # ------------------------------------------------------------------ the window-hit sample
    def _sel_close(self, t):
        if self.sel_open is not None:
            self.sel_spans.append((self.sel_open, max(t, self.sel_open)))
            self.sel_spans = self.sel_spans[-4:]
        self.sel_open = None

    def _injected_ref(self, t0):
        rises = [t for t, level in self.ref.edges(t0 - self.open_share * self.period, t0 + self.timeout) if level == 1]
        return rises[0] if rises else None

    def hit(self, t_ref):
        """mdll_core's HIT at a reference edge t_ref (the plant advanced past t_ref, as for early): 1 when INJ is on
        and the edge falls inside a SEL span, or SEL is open since before it."""
        if not self.inj:
            return 0
        if any(a < t_ref < b for a, b in self.sel_spans):
            return 1
        return int(self.sel_open is not None and self.sel_open < t_ref)

    def skip(self, states=1):
        """The select counter moved on by `states` extra states at once (an upset): its window comes that many
        ring cycles earlier."""
        for _ in range(int(states)):
            self.state = counter_next(self.state, self.nsel)
        if not is_window(self.state):
            self.sel_open = None
        elif self.sel_open is None:
            self.sel_open = self.t

    # ------------------------------------------------------------------ the quantizer
    def early(self, t_ref):
        """The quantizer's decision at a reference edge t_ref (the plant advanced to t_ref + offset_q, no
        further than its next DIV edge): 1 when RING is high at t_ref + offset_q."""
        ts = t_ref + self.q_offset
        if self.t < ts and self.running and self.next_rise is not None and self.next_rise <= ts:
            raise ValueError(f"the plant is at {self.t:.4e} s, before the quantizer's sample at {ts:.4e} s")
        if not self.running:
            return 1                     # a stopped ring rests high
        if self.meas is not None and self.windows and self.windows[-1].t_ref is not None \
                and abs(self.windows[-1].t_ref - t_ref) < 1e-12:
            return self.windows[-1].early    # an injected window's edge: the injection bench's flip
        before = [(t, fall) for t, fall in self.rises if t <= ts]
        if not before:
            return 1                     # still in the stopped phase's high level before the first edge
        return 1 if ts < before[-1][1] else 0
