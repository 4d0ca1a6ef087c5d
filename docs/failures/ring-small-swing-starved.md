# ring: heavy starving gives a small, fast sinusoid instead of a slower full swing

Cause: with the starve current well below what a node needs to slew rail to rail at the linear-mode frequency
(about C*w*VDD/2 per stage), the three-stage ring settles into a small-amplitude sinusoid (0.5-1.3 V) whose
frequency barely falls with the band capacitance. Stronger inverters made it worse. It showed first as band 0
running faster at VCTRL=0.55 V than at 1.05 V, and as frequencies measured in start-up that were 3x off
(measure after 10-12 ns, not from the first edges).
Fix: a fixed part of 200 uA a side (m=20 bias units) so the slowest band still swings nearly rail to rail, and
the VCTRL part made corner-independent by steering a VBN-mirrored tail with a degenerated pair against a
VDD*4/9 reference (so the VCTRL part is 0 at 0.55 V and full at 1.05 V at every corner).
Left over: at ff 125 C band 0 still runs in that mode (0.36-1.5 V swing), see ring-ff-hot-low-end.md.
