# ring: an nmos pair on VCTRL has no headroom at the DAC's low end

Tried: the VCTRL-to-current pair rebuilt with a split tail (one VBN unit on each source, the degeneration
resistor between the sources) and a reference from a replica of the DAC's string, first with the VCTRL side
draining into the summing pmos diode, nfet w=8 l=1 and then w=16 l=0.5.
Measured (benches/ring.sp, tt 27 C, real bias and DAC): the nfet's VGS at about 10 uA is 0.64-0.68 V whatever
the W/L (w=16 l=0.5 lowered it by only ~20 mV). At code 0 (VCTRL 0.547 V) the VCTRL-side source sat at 17 mV,
its tail went into triode and the pair's current collapsed: the ring current rose 19% from code 0 to 16 but
only 5% from 16 to 31 (frequency 681 / 757 / 791 MHz in band 0). At ff -40 C the DAC's code 0 is 0.47 V, lower
still. The top end fails the other way at ss 125 C (VCTRL up to 1.23 V against a pmos diode drain at about
0.7-0.9 V: the input device goes into triode). A pmos pair is worse: the pfet's |VGS| is about 1 V at 1 uA a
unit. lvt input devices are outside the project's device rule (lvt only where the ring needs speed).
Fix: a resistive V-to-I. VCTRL (through a RUN-gated transmission gate, so standby does not load the held VCTRL)
and the replica's vref each drive a long res_high_po into an nmos diode fed by a quarter-unit VBP source; the two
diode currents are mirrored and subtracted, so the diode VGS cancels and the current is K*(VCTRL - vref)/R,
linear in the code (the steps between codes 0/16/31 now agree within ~15%) and a multiple of I_u at every corner.
Cost: VCTRL carries a DC load of up to about +-1.5 uA (a few mV across the DAC's ~25 kOhm output).
