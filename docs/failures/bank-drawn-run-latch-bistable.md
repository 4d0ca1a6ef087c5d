# The drawn band-bank bench: the mux's run latch in either state

What failed: on the drawn ring at ss 125 C, `signoff sim signoff/ring.toml bank --corner ss` read n1's bit 3 at
3.65 units on the drawing of commit 036cd14 while n2's read 9.26; with bits 0 and 1 on larger units, 3.40 and 8.64
units (n1's capacitance at code 8, 298.8 fF, above that at code 4, 293.5 fF). That deck run by ngspice without
signoff's start-up file read code 8 right and moved the jump to code 31 (126.4 fF against 89.1). At tt the deck
also read a little off (bits 0 and 1 on larger units): n1's bit 4 at 16.99 units and its residual at 82.01 fF,
against 17.04 and 81.76 fF with the fix (on 036cd14's drawing 18.37 against 18.33 units).

Cause: the probe holds n1 at VDD / 2, so outb (the latch's inverter on n1) sits at about 1.3 V, high enough that the
run latch (runeb = NOT(outb rune + RUN), rune = NOT(runeb)) keeps either state with RUN = 0. Each code's operating
point starts from the one before it, and at that code the solver found the latch set (rune and smbr high; the
operating points of both states compared node by node): the feedback stack then joins n1, some 35 fF more at that
code alone, which no longer drops out of the weights.

Fix: the drawn deck holds the mux's latches released as in the stopped ring by a .nodeset (benches/bank.py
RELEASED, the nets named by mdllbench.mux_net as the flat extraction names them) and reads the run latch at each
code's operating point; the bench fails if it is set. Every code then reads it released at tt, ss and ff, and n1's
bit 3 at ss 8.37 units.
