"""A Python copy of the logic, register for register: the controller side of the model.

Integrator and DeltaSigma copy rtl/mdll_integrator.sv and rtl/mdll_dsm.sv bit for bit (13-bit accumulator,
5 integer and 8 fractional bits, gear shifting from a 1/4-LSB step down to 2^gain_final/256 LSB with a
dwell of 2 samples; first-order error-feedback modulator). Controller holds the sequencer around them:

  reset -> BIAS (EN = 1, `settle` REF cycles) -> SEARCH (RUN = 1, INJ = 0, DAC code 0: the band search)
        -> CLOSE (INJ = 1 from REF's falling edge; the integrator runs LOOP_DELAY edges after the request)
  standby request: the integrator and the modulator freeze, INJ = 0, RUN = 0, EN = 0
  release: EN = 1, `settle` cycles, RUN = 1, `wake_run` cycles, then INJ = 1 and the loop closes on the
           retained codes (no preset, no search)
  code search: in the chosen band, a binary search of the DAC code (code_settle + search_settle REF cycles
           for the filter, then DIV counted over code_window cycles) for the smallest code at or above the
           target; the integrator is preset there (the bang-bang loop pulls in only from a few % off)
  band search: from band 0 upward at DAC code 0, each band `search_settle` REF cycles to settle, then the
           DIV rising edges counted against REF with the sequential rule of rtl/mdll_bandsearch.sv (a band
           is "above" when its code-0 frequency is at least 125/128 of the target); the first band above
           ends the search on the band below; band 0 above, or the last band still below at code 31
           (threshold 131/128), is cal_fail
  lock detector: locked once the integrator's step is final and stays so for lock_hold cycles
  watchdog (DIV domain): ref_lost when `refloss_div` DIV edges pass with no reference edge between them;
           the integrator then freezes and INJ falls (holdover on frozen codes)

Per REF edge the controller takes the quantizer's output as sampled at that edge (early) and the DIV
edges since the last edge, and sets the pins for the next slot (dac, band, en, run, inj, nsel).

Inputs a scenario sets before a REF edge: standby (the request) and kick (the logic's test input, as
rtl/mdll_ctrl.sv has it: two flops synchronise it to REF; for the one slot that follows the second REF edge
at which it is high, and only while the loop is closed, the DAC code is the delta-sigma's plus kick_amount
LSB, saturating at 31; the integrator and the modulator do not see it).
"""

from __future__ import annotations

from dataclasses import dataclass


class Integrator:
    """rtl/mdll_integrator.sv."""
    SHIFT_START, ACC_MAX, RESET_VALUE, DWELL = 6, 0x1FFF, 0x0080, 2

    def __init__(self):
        self.reset()

    def reset(self):
        self.acc, self.sh, self.prev, self.have_prev, self.dwell = self.RESET_VALUE, self.SHIFT_START, 0, 0, 0

    def clock(self, load, preset_code, freeze, en, early, gain_final):
        """One REF rising edge; inputs as they are just before the edge."""
        sign_change = self.have_prev and early != self.prev
        halve = sign_change and self.sh > gain_final and self.dwell == 0
        sh_next = self.sh - 1 if halve else self.sh
        sh_eff = max(sh_next, gain_final)
        step = 1 << sh_eff
        if early:
            acc_next = self.acc - step if self.acc > step else 0
        else:
            acc_next = min(self.acc + step, self.ACC_MAX)
        if load:
            self.acc, self.sh, self.prev, self.have_prev, self.dwell = (preset_code << 8) | 0x80, self.SHIFT_START, 0, 0, 0
        elif freeze:
            pass
        elif en:
            self.acc, self.sh, self.prev, self.have_prev = acc_next, sh_next, early, 1
            self.dwell = self.DWELL if halve else max(self.dwell - 1, 0)

    def at_final(self, gain_final):
        return self.sh <= gain_final


class DeltaSigma:
    """rtl/mdll_dsm.sv: code <= xi + carry(xf + res), saturated at 31."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.res, self.code = 0, 0

    def clock(self, freeze, x):
        if freeze:
            return
        xi, total = x >> 8, (x & 0xFF) + self.res
        self.res = total & 0xFF
        self.code = 31 if xi == 31 else xi + (total >> 8)


@dataclass
class Pins:
    dac: int = 0
    band: int = 0
    en: int = 0
    run: int = 0
    inj: int = 0
    nsel: int = 0


class Controller:
    LOOP_DELAY = 3

    def __init__(self, nsel, bands, settle=15, gain_final=3, preset_code=16, search_settle=4, search_wmax=128,
                 wake_run=2, lock_hold=16, refloss_div=3, code_window=64, code_settle=8, kick_amount=4):
        self.nsel, self.bands, self.settle, self.gain_final = nsel, bands, settle, gain_final
        self.preset_code, self.search_settle, self.search_wmax = preset_code, search_settle, search_wmax
        self.wake_run, self.lock_hold, self.refloss_div = wake_run, lock_hold, refloss_div
        self.code_window, self.code_settle = code_window, code_settle
        self.preset = preset_code
        self.integ, self.dsm = Integrator(), DeltaSigma()
        self.standby = 0
        self.kick, self.kick_amount = 0, kick_amount
        self.kick_sync = [0, 0, 0]      # the two synchroniser flops and the edge detector's flop
        self.state = "BIAS"
        self.count = 0
        self.band = 0
        self.search_code = 0
        self.div_count = 0
        self.cal_fail = 0
        self.locked = 0
        self.lock_count = 0
        self.ref_lost = 0
        self.div_since_ref = 0
        self.inj_r = 0
        self.pipe = [0] * (self.LOOP_DELAY - 1)
        self.sleep = 0
        self.run = 0
        self.wake_closing = False
        self.pins = Pins(dac=0, band=0, en=1, run=0, inj=0, nsel=nsel)

    def _start_code_search(self):
        self.state, self.count = "CODE", 0
        self.code_lo, self.code_hi = 0, 32
        self.search_code = 16

    # -- DIV domain: the watchdog and the search's counter
    def div_edge(self):
        self.div_count += 1
        self.div_since_ref += 1
        if self.div_since_ref >= self.refloss_div and not self.ref_lost:
            self.ref_lost = 1
            self.inj_r = 0
            self.pins.inj = 0

    def ref_edge(self, early):
        """One REF rising edge; early is the quantizer's output just before it."""
        self.div_since_ref = 0
        self.kick_sync = [self.kick, self.kick_sync[0], self.kick_sync[1]]
        kick_rise = self.kick_sync[1] and not self.kick_sync[2]
        loop_on = self.pipe[-1]
        frozen = self.state in ("STANDBY", "WAKE") or self.ref_lost
        closed = self.state == "CLOSE" and loop_on and not self.ref_lost
        # the integrator is preset until the loop first closes after a search; after a wake it keeps its codes
        load = self.state in ("BIAS", "SEARCH", "CODE") or (
            self.state == "CLOSE" and not loop_on and not self.wake_closing)
        self.integ.clock(load=load, preset_code=self.preset, freeze=frozen or (not closed and not load),
                         en=closed, early=early, gain_final=self.gain_final)
        self.dsm.clock(freeze=frozen, x=self.integ.acc)
        # sequencer
        inj_next = 0
        if self.standby and self.state not in ("STANDBY",):
            self.state, self.count = "STANDBY", 0
        if self.state == "BIAS":
            self.run = 0
            if self.count >= self.settle:
                self.state, self.count, self.band, self.search_code = "SEARCH", 0, 0, 0
                self.div_count = 0
                self.run = 1
            else:
                self.count += 1
        elif self.state == "SEARCH":
            # the sequential decision of rtl/mdll_bandsearch.sv: after search_settle cycles, c DIV edges in
            # j reference periods; below when 128 (c + 1) <= K j, above when 128 (c - 1) >= K j, and at
            # j = search_wmax by c / search_wmax against K / 128 (K = 125 at code 0, 131 at code 31)
            self.count += 1
            if self.count == self.search_settle:
                self.div_count = 0
            elif self.count > self.search_settle:
                j, c = self.count - self.search_settle, self.div_count
                k_ref = 131 if self.search_code == 31 else 125
                verdict = None
                if 128 * (c + 1) <= k_ref * j:
                    verdict = "below"
                elif 128 * (c - 1) >= k_ref * j:
                    verdict = "above"
                elif j >= self.search_wmax:
                    verdict = "above" if 128 * c >= k_ref * j else "below"
                if verdict is not None:
                    self.count = 0
                    fast = verdict == "above"
                    if self.search_code == 31:
                        if fast:
                            self._start_code_search()
                        else:
                            self.state, self.cal_fail = "FAIL", 1
                    elif fast:
                        if self.band == 0:
                            self.state, self.cal_fail = "FAIL", 1
                        else:
                            self.band -= 1
                            self._start_code_search()
                    elif self.band == self.bands - 1:
                        self.search_code = 31
                    else:
                        self.band += 1
        elif self.state == "CODE":
            # binary search of the DAC code in the chosen band: the smallest code at or above the target
            self.count += 1
            if self.count == self.search_settle + self.code_settle:
                self.div_count = 0
            elif self.count == self.search_settle + self.code_settle + self.code_window:
                fast = self.div_count >= self.code_window
                self.count = 0
                if fast:
                    self.code_hi = self.search_code
                else:
                    self.code_lo = self.search_code + 1
                if self.code_lo >= self.code_hi:
                    self.preset = min(self.code_hi, 31)
                    self.state = "CLOSE"
                else:
                    self.search_code = (self.code_lo + self.code_hi) // 2
        elif self.state == "CLOSE":
            inj_next = 1
            if self.integ.at_final(self.gain_final) and loop_on:
                self.lock_count = min(self.lock_count + 1, self.lock_hold)
            else:
                self.lock_count = 0
            self.locked = int(self.lock_count >= self.lock_hold)
        elif self.state == "STANDBY":
            self.locked, self.lock_count = 0, 0
            self.run, self.sleep = 0, 1
            if not self.standby:
                self.state, self.count, self.sleep = "WAKE", 0, 0
        elif self.state == "WAKE":
            self.count += 1
            if self.count == self.settle:
                self.run = 1
            if self.count >= self.settle + self.wake_run:
                self.state = "CLOSE"
                self.wake_closing = True
        if self.ref_lost:
            inj_next = 0
        # the integrator's enable follows the injection request LOOP_DELAY - 1 edges later
        self.pipe = [self.inj_r] + self.pipe[:-1]
        self.inj_r = inj_next
        in_loop = self.state == "CLOSE" and self.pipe[-1]
        if self.state in ("SEARCH", "CODE"):
            dac = self.search_code
        elif self.state in ("STANDBY", "WAKE") or in_loop or self.wake_closing:
            dac = self.dsm.code
            if in_loop and kick_rise:
                dac = min(dac + self.kick_amount, 31)
        else:
            dac = self.preset
        if self.state == "CLOSE" and self.pipe[-1]:
            self.wake_closing = False
        self.pins = Pins(dac=dac, band=self.band, en=0 if self.sleep else 1, run=self.run,
                         inj=self.inj_r, nsel=self.nsel)
        return self.pins
