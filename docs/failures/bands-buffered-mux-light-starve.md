# The buffered-mux ring on the new generator: band 0 too fast and the top bands' spans short

**Seen** (`signoff sim signoff/mdll.toml bands --corner C --at temp=T -j 1` at tt, ss, ff x -40, 125 C, the drawn
ring's extraction of commit 67e4743: attempt 3's buffered mux and 32-unit stages on this tree's generator with K0
34 and side a's band legs w=1.6): band_overlap missed at all six runs (2.756-3.542 %, at least 5; least between
bands 30 and 31, at ff 125 C 29 and 30), range_low missed at ff -40 C (band 0 at code 0 835.53 MHz, at most 800);
range_high met (least 1016.67 MHz at ss 125 C). Every deck settled (within 0.38 % between its two windows).

**Cause.** Two, not separated by these runs. The fixed part that lifts the top band to range_high (side a's band
legs w=1.6 against side b's 0.5: 1.1 diode fingers' standing current a band, main's 0.25) does not move with the
code, so it dilutes the DAC's share of the current most at band 31; and the stages' 32 starve units (main's 16),
each at the same share of the generator's current, leave the ring lightly starved, its frequency moving less with
its current. The DAC's span share is least at band 31 (5.48 % at ff -40 C, 6.72 % at ss 125 C; main's least,
at band 0, 7.40 and 10.21 %), the spans of bands 27-31 fall short of their steps plus 5 % (span_margin_pct -1.73
and -1.34), and band 0 at code 0 (no leg there) runs faster with the light starving. The former generator's
GEN_K = 10/3 had given the DAC the gain for it (docs/attempts/injection_phase_reset-3.md); K0 34 alone is 1.2x
main's at band 0.

**Fix.** Not made on this tree (docs/attempts/injection_phase_reset-4.md, Outcome): a DAC gain of about 2 at the
same fixed part (the V-to-I diodes 2 fingers, side a's legs narrower to keep the fixed part's growth), or fewer
starve units with the top band's speed from the fixed part; R_L shorter is bounded by the VCTRL pin's DC load.
