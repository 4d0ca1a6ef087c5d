"""The plant: the MDLL's analog parts, one reference slot at a time.

A slot is one nominal reference period [t_k, t_k + T_REF). The controller sets the core's pins at the slot's
opening reference edge (dac, band, en, run, inj, nsel; INJ reaches the pin at the reference's falling edge,
mid-slot, as the logic's INJ register does); Plant.step() runs the slot and returns the quantizer's output
as the logic samples it at the slot's closing edge, the DIV rising edges within the slot, and the injected
cycles' period errors. The equations (docs/model.md names each symbol and where its value comes from):

  DAC and filter   V_k = levels[code_k];  v_{k+1} = V_k + (v_k - V_k) a,  a = exp(-T_REF / tau)
                   mean over the slot  vbar_k = V_k + (v_k - V_k) (tau / T_REF) (1 - a)
  ring gain        T = 1 / f(band, vbar),  f(b, v) = f_mid[b] rho_b(v)  (rho: the band's frequency against
                   VCTRL over its frequency at code 16, piecewise linear, interpolated between gain bands)
  start-up         T(t) = T_ss (1 + drift exp(-(t - t_run) / drift_tau)); the first rising edge comes
                   first_edge + T after RUN rises
  injection        at the window's ring edge t0 (the select counter's state 10000), with INJ = 1 and a
                   reference edge t_r inside (t0 - open, t0 + close):
                   e = t0 - t_r,  x = offset + (1 - strength) e,  next ring edge at t_r + x + T
                   so the quantizer, N cycles on, sees e_{k+1} = x_k + N T - T_REF: the phase the ring
                   gathers over its N-1 free-running cycles and the injected cycle's remainder
  injected period  P = (t_r + x + T) - t0,  error P - T_REF / N (the lock criterion's figure)
  quantizer        Q = 1 (early) when RING is high at t_ref + offset_q (the D-CLK offset at which Q flips),
                   RING high for T/2 after each rising edge; a stopped ring rests high
  select counter   five-bit self-correcting Johnson counter of mdll_count, clocked by RING, reset while
                   RUN = 0 (RSTB follows RUN); DIV = NOT q3
  bias             the ring starts no earlier than bias.settle after EN rises
  standby, wake    EN = 0 holds VCTRL (the filter capacitor isolated); after EN rises VCTRL follows the
                   measured wake response (ratio to its retained value) before the filter law resumes
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

T_REF = 10e-9
LOWEST_RHO = 0.2      # the ring's frequency law is not extrapolated below this share of its code-16 value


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
        self.vt = np.asarray(ring["tune_vctrl"], float)

    def rho_band(self, band):
        if len(self.gain_bands) == 1:
            return self.rho[0]
        return np.array([np.interp(band, self.gain_bands, self.rho[:, j]) for j in range(self.rho.shape[1])])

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
            r = float(np.interp(v, vt, rho))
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


@dataclass
class Slot:
    early: int                       # the quantizer's output during the slot (the logic samples it at the end)
    div_edges: list = field(default_factory=list)
    windows: list = field(default_factory=list)     # (t0, injected-cycle error, injected?) per gated window
    vctrl: float = 0.0               # VCTRL at the slot's end
    period: float = math.nan         # the ring's period in the slot (nan when stopped)


class Plant:
    """The analog core at one corner (params), started powered down: EN = 0, the ring stopped, VCTRL at 0."""

    def __init__(self, params, ref_present=None, v_start=0.0):
        self.p = params
        self.law = RingLaw(params)
        self.levels = np.asarray(params["dac"]["levels"], float)
        self.tau = params["dac"]["tau"]
        self.a = math.exp(-T_REF / self.tau)
        self.wake_t = np.asarray(params["dac"]["wake_t"], float)
        self.wake_ratio = np.asarray(params["dac"]["wake_ratio"], float)
        self.bias_settle = params["bias"]["settle"]
        self.q_offset = params["tspc"]["offset"]
        inj = params["injection"]
        self.strength, self.inj_offset = inj["strength"], inj["offset"]
        self.open, self.close = inj["open"], inj["close"]
        ring = params["ring"]
        self.first_edge, self.drift, self.drift_tau = ring["first_edge"], ring["drift"], ring["drift_tau"]
        self.ref_present = ref_present or (lambda k: True)
        self.k = 0
        self.v = v_start
        self.en = 0
        self.t_en = None
        self.v_held = v_start
        self.bias_powered = False     # EN has been high once (the DAC's wake law applies after a standby)
        self.wake_from = None
        self.running = False
        self.t_run = None
        self.next_rise = None
        self.last_rise = None
        self.period = math.nan
        self.state = 0
        self.q = 1                    # a stopped ring rests high: the quantizer reads early
        self.inj_pin = 0

    @property
    def t(self):
        return self.k * T_REF

    def step(self, dac, band, en, run, inj, nsel):
        t0_slot, t1_slot = self.t, self.t + T_REF
        if not 0 <= dac < 32:
            raise ValueError(f"DAC code {dac} outside 0..31")
        if nsel not in (0, 1, 2):
            raise ValueError(f"nsel {nsel} is not 0, 1 or 2")
        n = 8 + nsel
        # ---- bias, DAC and filter
        if en and not self.en:
            self.t_en = t0_slot
            self.wake_from = t0_slot if self.bias_powered else None   # a wake, not the first power-up
            self.v_held = self.v
            self.bias_powered = True
        if not en:
            self.t_en = None
            self.wake_from = None
        self.en = en
        level = self.levels[dac]
        if not en:
            v_mean = v_end = self.v                     # the filter capacitor is isolated: VCTRL held
        elif self.wake_from is not None and t1_slot - self.wake_from <= self.wake_t[-1]:
            since = t0_slot - self.wake_from
            v_mean = self.v_held * float(np.interp(since + T_REF / 2, self.wake_t, self.wake_ratio))
            v_end = self.v_held * float(np.interp(since + T_REF, self.wake_t, self.wake_ratio))
        else:
            v_mean = level + (self.v - level) * (self.tau / T_REF) * (1 - self.a)
            v_end = level + (self.v - level) * self.a
        # ---- the ring: start, stop, period
        bias_ok_at = None if self.t_en is None else self.t_en + self.bias_settle
        if not run or not en:
            self.running = False
            self.state = 0
            self.last_rise = None
            self.next_rise = None
        elif not self.running:
            start = max(t0_slot, bias_ok_at)
            if start < t1_slot:
                self.running = True
                self.t_run = start
                self.state = 0
                self.next_rise = start + self.first_edge + self._period(band, v_mean, start)
        slot = Slot(early=self.q, vctrl=v_end)
        if self.running:
            period = self._period(band, v_mean, 0.5 * (t0_slot + t1_slot))
            slot.period = period
            ref_now = self.ref_present(self.k)
            ref_next = self.ref_present(self.k + 1)
            t_nominal = T_REF / n
            while self.next_rise < t1_slot:
                t0 = self.next_rise
                window = is_window(self.state)
                old_q3 = (self.state >> 2) & 1
                self.state = counter_next(self.state, nsel)
                if old_q3 == 1 and (self.state >> 2) & 1 == 0:
                    slot.div_edges.append(t0)
                self.last_rise = t0
                nxt = t0 + period
                inj_level = self.inj_pin if t0 < t0_slot + T_REF / 2 else inj
                if window and inj_level:
                    t_ref = None
                    for present, edge in ((ref_now, t0_slot), (ref_next, t1_slot)):
                        if present and -self.open < edge - t0 < self.close:
                            t_ref = edge
                    injected = t_ref is not None
                    if injected:
                        e = t0 - t_ref
                        x = self.inj_offset + (1 - self.strength) * e
                        nxt = t_ref + x + period
                    slot.windows.append((t0, nxt - t0 - t_nominal, injected))
                self.next_rise = nxt
            self.period = period
        # ---- the quantizer at the closing reference edge
        if self.ref_present(self.k + 1):
            self.q = self._ring_high(t1_slot + self.q_offset)
        self.inj_pin = inj
        self.v = v_end
        self.k += 1
        return slot

    def _period(self, band, v, when):
        period = 1.0 / self.law.frequency(band, v)
        if self.t_run is not None and when >= self.t_run:
            period *= 1 + self.drift * math.exp(-(when - self.t_run) / self.drift_tau)
        return period

    def _ring_high(self, ts):
        if not self.running:
            return 1
        rise = self.next_rise if self.next_rise <= ts else self.last_rise
        if rise is None:
            return 1     # still in the stopped phase's first half period, which rests high
        return 1 if ts - rise < self.period / 2 else 0
