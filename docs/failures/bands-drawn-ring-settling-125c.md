# The band bench on the redrawn ring at ss 125 C: a band's two windows 0.545 % apart

What failed: in a trial of the band bench on the drawn ring (layout/ring.py of commit 308a6d9, the IP's configuration
moved to its merged extraction in a scratch worktree of commit 6947c70; not the signed-off configuration), the run
at ss 125 C failed the bench's own settling check: band 11 at code 0 read 0.545 % apart in its two 4 ns windows,
against the bench's 0.5 % (the schematic's worst at ss 125 C: 0.365 %, band 28). At ss -40 C the same run passed
(0.127 %; range_high 1004.9 MHz).

Cause: not traced. The drawn ring's frequency still moves 10-18 ns after a band change when hot, more slowly than
the schematic's; the band switches' drains and bottom plates and the generator's nodes carry the extracted wiring
that the schematic estimates.

Fix (with the IP's move to the drawn ring, not made yet): measure each band's settling on the drawn ring at ss
125 C (as docs/bands.md did for the schematic's band 24) and give the slot the time it needs, or mend the node
that settles slowly; the check's bound stays 0.5 %.
