# ring: the V-to-I's sources at four times the current leave side b's copies short of headroom

**Seen** (band bench, ss 125 C, `signoff sim signoff/mdll.toml bands --corner ss --at temp=125`, the drawn ring
extracted; a tree with the V-to-I's two VBP sources at one unit, pfet w=4 l=1, instead of a quarter, the diodes and
copies still w=2 l=1, and VBP a unit of (2 I_u + I_rep)/10): the bench failed its own settling check, band 16 at
code 0 reading +2.24 % between its two windows (limit 0.5 %).
**Cause:** the copies carry the diode's current times K, so four times the source current put some 360 uA
(tt, band 31) through side b's copies and the 12-unit VCQ diode: VCQ fell to 0.44 V at tt 27 C (lower at ss), the
copies' drains with it, and the generator's settling after a band change (band 16 switches every K leg) slowed.
**Fix:** the diodes four fingers (the source's current spread over four, so each copy carries what it carried at a
quarter unit) with R_L a quarter (the same gain a copy), then every V-to-I nfet at l=0.5 w=1 a copy
(docs/attempts/lsb_q_n10-1.md, steps B and F): side b's copies back near 1.3 I_rep at band 31, VCQ 0.43 V at
ss -40 C, the worst band's drift -0.28 % at ss 125 C.
