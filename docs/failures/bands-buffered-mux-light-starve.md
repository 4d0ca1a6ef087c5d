# The buffered-mux ring on the new generator: band 0 too fast and the top bands' spans short

**Seen** (`signoff sim signoff/mdll.toml bands --corner ff --at temp=-40 -j 1` and `--corner ss --at temp=125`,
the drawn ring's extraction of commit 67e4743: attempt 3's buffered mux and 32-unit stages on this tree's
generator with K0 34 and side a's band legs w=1.6): range_low missed at ff -40 C (band 0 at code 0 835.53 MHz,
at most 800), band_overlap missed at ff -40 C (3.19 %, bands 30 and 31) and at ss 125 C (3.53 %, bands 30 and 31;
at least 5). Every deck settled (within 0.26 % between its two windows).

**Cause.** The stages' 32 starve units (main's 16), each at the same share of the generator's current, leave the
ring lightly starved: the ring's frequency moves less with its current, so the DAC's span share falls (its least
5.48 % at ff -40 C and 6.72 % at ss 125 C, main's 7.40 and 10.21 %) and band 0 at code 0 runs faster. The top
bands' steps (2.5-2.9 % at ff -40 C, 3.4-3.9 % at ss 125 C, bands 27-31) then exceed their spans less 5 %
(span_margin_pct -1.73 and -1.34). The former generator's GEN_K = 10/3 had given the DAC the gain for it
(docs/attempts/injection_phase_reset-3.md); K0 34 alone is 1.2x main's at band 0.

**Fix.** Not made on this tree (docs/attempts/injection_phase_reset-4.md, Outcome): a DAC gain of about 2 at the
same fixed part (the V-to-I diodes 2 fingers, side a's legs narrower to keep the fixed part's growth), or fewer
starve units with the top band's speed from the fixed part; R_L shorter is bounded by the VCTRL pin's DC load.
