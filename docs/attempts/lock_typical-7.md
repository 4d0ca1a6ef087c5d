# lock_typical, attempt 7: a DAC span that does not grow with temperature (VBP from a drive replica)

*Commits named here that main's history does not hold (0ebd5d1, c7a0bb7) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

Aim (from attempt 6): one DAC LSB is 66-75 ps at the quantizer at tt, 27 C, too coarse for a bang-bang loop
behind seven to nine samples of delay; the model locks with the DAC's span halved. The span grows with
temperature (8.7-17.8% of the band's frequency at tt -40 C, 22-37% at tt 125 C, bands bench of commit 0ebd5d1)
because the DAC's string current and the ring's V-to-I follow the bias unit I_u (constant-gm, rising with
temperature) while the ring's fixed part, the drive replica I_rep, falls with it.

Change tried (circuits/mdll_bias.sp only, on a copy of commit c7a0bb7; not taken): the output branch that
defines VBP fed by a drive replica in place of the VBN mirror: xmn3 an nfet w=0.5 l=1 with its gate on EN (the
ring's own replica device) into the VBP diode xmp3 of 7 units (w=4 l=1 m=7), so that one VBP unit sources
I_rep/7.8. VBP feeds only the DAC's string (10 units), the ring's replica of the string (vref, 1 unit) and the
V-to-I's two quarter units, so the DAC's levels and vref move together and the DAC's share of the ring's
current, K (code - 16) I_vbp R_unit / (R_L I_rep), no longer depends on the ratio I_u / I_rep.

Block transfer first: ngspice operating points of mdll_bias (commit c7a0bb7's and the variant) loaded by one
unit pfet, and of a w=0.5 l=1 replica on a 28-unit pfet diode as in the ring, at each kit corner with its
resistor corner (from a short deck that is not in the project):

| corner | temp (C) | I_u today (uA) | I_rep (uA) | I_rep / I_u | new VBP unit (uA) | I_rep / new unit |
|---|---|---|---|---|---|---|
| tt | -40 | 8.04 | 64.6 | 8.03 | 8.11 | 7.97 |
| tt | 27 | 9.93 | 53.9 | 5.42 | 6.91 | 7.80 |
| tt | 125 | 12.13 | 43.8 | 3.61 | 5.77 | 7.60 |
| ss | -40 | 6.69 | 47.7 | 7.14 | 5.91 | 8.08 |
| ss | 125 | 10.07 | 33.6 | 3.34 | 4.39 | 7.65 |
| ff | -40 | 10.06 | 83.6 | 8.31 | 10.7 | 7.84 |
| ff | 125 | 15.27 | 55.2 | 3.61 | 7.33 | 7.52 |

The replica holds the ratio within 7.5-8.1 over every corner and temperature (2.2x today), and keeps the unit
at -40 C where the band overlap is tightest (ff -40 C +6%, tt -40 C +1%, ss -40 C -12%).

Bands bench on the copy (schematic; `signoff sim signoff/mdll.toml bands --corner C --at temp=T`):
- tt, 27 C: span 19.2-19.5% in bands 24-31 (25.8-25.9% in bands 26 and 27 today, from the loop bench's preset
  points of commit 66fb522, not in the repository): 0.75 of today's, so one LSB some 50 ps at the quantizer; f_low 437.2 MHz,
  f_high 1300.0 MHz, overlap 8.21% (all three rows met); VCTRL 0.397-0.739 V (0.55-1.05 V today).
- ss, 125 C: f_high_mhz **960.2** (at least 1000; 1049.2 today): range_high missed. overlap 10.43%, f_low
  278.9 MHz met. Band 31 spans 789.6-960.2 MHz (21.6%; 37.6% today).

Not taken: range_high is a met row. At the slow corner's 125 C the fastest band at mid-code runs at some 910-960
MHz, and today's DAC span, grown with temperature, is what lifts band 31 above 1000 MHz at its top codes: a
span held at its -40 C value cannot. The loop, the model and the bands bench's other five conditions (tt and ff at -40 and 125 C, ss at -40 C)
were not run on the copy.

Learned: a smaller DAC span needs a faster fastest band at ss, 125 C, first: with the span held at its cold
value the ring's band 31 must reach some 1.05 GHz at mid-code there (today about 0.91-0.96 GHz), which is also
what the drawn ring lacks (ring_high 835-869 MHz extracted at ss against 1027-1061 MHz on the schematic, the
layout's node loads some 30 fF above the schematic's estimates). Next: a faster ring top band (fewer parasitics on
n1, n2 and RING in the band bank and the mux, or a stronger starve at the fast bands), then this bias replica,
which needs no other block changed.
