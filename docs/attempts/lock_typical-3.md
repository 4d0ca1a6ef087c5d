# lock_typical, attempt 3: the reference a quarter period after t0

Run: `signoff sim signoff/mdll.toml loop --corner tt --at nsel=10,9,8 -j 3`, the same design, the first injected
reference edge T/4 after t0 (the ring early), DAC preset 2 LSB above lock.
Figure: not locked at any N (72 cycles); at N = 10 the first injection took (the reference 315 ps after t0,
inside the window that closes about 346 ps after it), but the injected cycle came out 552 ps long and the
next reference edge fell 120 ps before t0, inside the window: the ring stalled again for 5.9 ns.
Learned: an injection that moves the ring's edge by hundreds of ps is followed by a window in the wrong
place, and any reference edge before t0 stalls the ring. What the next attempt needs is in the design,
not in the bench: a SEL window that does not wait for the ring's own edge to close (timed from the
previous edge, or closed by the reference), a window centred on t0 at the mux (INJ into the counter),
and the phase detector's decision aligned with the mux's.
