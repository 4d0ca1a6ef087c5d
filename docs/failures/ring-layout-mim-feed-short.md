# Ring layout: the band bank's NB feed on the V-to-I's riser (n2 shorted to vcs)

Cause: the first whole-cell layout placed the MIM bank at a fixed offset from the band section's end instead of
over it. Its NB feed (metal 4 down to n2's track, a metal-3 landing and a via2) fell at x = 366.7 um, on the
metal-3 riser that brings the V-to-I resistor's terminal vcs up to its track. LVS: 116 nets in the layout
against 117, one layout net holding n2's devices and vcs's (5 MIM top plates, the EN gate's source/drain and
the resistor's end).

Fix: the bank's x comes from the band section's own extent (centred on it), and the generator and its risers
start after the band section's end; LVS matched.
