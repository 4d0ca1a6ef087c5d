# dac: a two-level switch matrix's group nodes load the string, and the dither's ripple rises

**Seen:** the first cut of the serpentine two-level matrix (scripts/gen_dac.py on the working tree after commit
8d86dab: tap j into group node G_b through a column gate, G_b into TOUT through a row gate, both gates nfet w=3 /
pfet w=6 as the one-gate-a-tap decoder's) failed the DAC-filter bench at tt (`signoff sim signoff/mdll.toml dacfilter
--corner tt`): the 16/17 dither's ripple at VCTRL 0.238 LSB against its bound of 0.218 LSB, where the one-gate-a-tap
decoder gives 0.180 LSB (the same bench on commit 8d86dab, run the same day). Its 10-90 % time constant was longer,
24.1 ns against 23.4, so the filter was not simply faster.
**Traced** (the bench's own ripple deck with TOUT, F, G4, G5, the column lines and taps 16 and 17 saved, a scratch
copy in the run folder, not a bench): at every toggle the column line P0 falls and P1 rises, so all eight group
nodes step to their next tap (even groups up, odd groups down) and taps 16 and 17 both dip by some 20 mV for
0.3-0.5 ns. A line timing that meets the two columns' channel charge at the same moment (fast column lines from two
inverters, in place of slow-rise drivers) left the ripple at 0.236 LSB, so the dip was not the cause. What differs
from the one-gate-a-tap decoder is steady: at any code a column line holds eight taps, one a group, each on a group
node of its column gates' and row gate's junctions (some 50 fF with w=3/6 gates). They load the string every fourth
tap, and at 50 MHz they make the selected tap's source impedance lower than its DC value, the 5-10 kOhm of string
below it, so the first pole passes more of the dither. More capacitance at F (xcf1 at 21 and 22 um for 19: 0.217,
0.206 LSB) or at TOUT (a MIM of 7.5 and 10.5 um: 0.224, 0.210 LSB) lowered the ripple only at a longer delay
(tau_1090 25.9-26.9 ns).
**Fix:** the column gates at nfet w=1 / pfet w=2 (a third of the junctions) and the row gates at w=3/6: the ripple
0.177 LSB at tt (column gates w=1.5/3: 0.195; w=1.5/3 with w=6/12 row gates: 0.199), 0.120 at ss and 0.252 at ff
(0.124, 0.258 for the one-gate-a-tap decoder), with every one-LSB and carry step's 63 % time within 1.4 ns of that
decoder's (circuits/mdll_dac.sp's header). The price: the 14-LSB step to code 30 in the DAC-filter bench passes the
small column gates where they conduct least, tau_1090 25.45 ns against 23.37 at tt.
