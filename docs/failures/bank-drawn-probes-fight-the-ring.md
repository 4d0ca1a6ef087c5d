# The drawn band-bank bench: AC probes fighting the stopped ring's outputs

What failed: the first deck of benches/bank.py --drawn held the extracted ring enabled and stopped (EN high, RUN
low) and probed n1 and n2 at VDD / 2 through ideal AC sources. n1's bits 1 and 2 read negative weights (-4.71 and
-2.05 units at tt, the drawing of commit cf5610c; `signoff sim signoff/ring.toml bank --corner tt`), while n2's
read 1, 2.20, 4.60, 9.75, 20.0.

Cause: the mux drives n1 (and stage 2 drives n2) against the probe's DC level, so the mux's output stage sits at
an operating point that the bits' switch leakage moves; its capacitance then changes with the band code and no
longer drops out of the differences the weights are.

Fix: the drawn deck holds the ring in standby (EN low: the generator off, so no stage drives n1 or n2); every
bit then reads within the expected ladder on both nodes (n1: 1, 2.33, 4.99, 10.58, 21.72; docs/bands.md, The
drawn bank's bit weights). The bench's 10 % bound is unchanged; the drawn bank still fails it.
