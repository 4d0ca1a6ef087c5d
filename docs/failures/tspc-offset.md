# tspc: sampling offset near the +-10 ps bound (first sizing)

**Seen:** with stage 2 of mdll_tspc at mn2 = mn3 = 1.0 um, Q read "early" for a D edge up to
+8.8 ps (tt), +8.6 ps (ss), +8.2 ps (ff) after the CLK edge (`signoff sim signoff/mdll.toml tspc`).

**Cause:** after CLK rises, stage 1 (mn1, gate D) still pulls x low, racing stage 2's discharge of
y. A D edge a little after CLK still pulled x down before y had fallen, so y stayed high.

**Fix:** stage 2 widened to mn2 = mn3 = 1.5 um (y falls sooner; D's load unchanged). Flip point now
+2.1 ps (tt), -1.7 ps (ss, 125 C), +3.1 ps (ff, -40 C).
