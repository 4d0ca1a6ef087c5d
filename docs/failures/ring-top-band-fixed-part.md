# ring: range_high at ss 125 C lost with the DAC part that main's generator had at mid code

**Seen** (band bench, ss 125 C, the drawn ring extracted; the V-to-I's diodes four fingers and R_L a quarter):
f_high_mhz 963.82 (at least 1000), band 31 at code 16 919.09 MHz against main's 995.12.
**Cause:** main's generator carried, by accident, a DAC part at mid code that grew with the band and the
temperature: VCTRL at code 16 30 mV over vref at ss 125 C, and side b's copies, their drains at VCQ (0.47 V)
against side a's at VCP1 (0.77 V), sourcing less than side a sank: I_gen at band 31, code 16, 1.25 I_rep at
ss 125 C and 1.02-1.04 I_rep at -40 C (the generator deck of docs/attempts/lsb_q_n10-1.md). Balancing the two
sides took that away, and band 31 ran on I_rep alone.
**Fix:** a fixed part that grows with the band on purpose: side b's band legs two thirds of side a's (w=0.5
against 0.75 at l=0.5), so 0.25 copies a band of the diode's standing current stay uncancelled: I_gen at band 31,
code 16, 1.16-1.18 I_rep at every corner; f_high_mhz 1017.57 at ss 125 C. Then a bias-unit share beside the drive
replica (nfet w=0.84 l=1 on VBN, 0.42 I_u: 5-6 % of I_rep at -40 C, 12-13 % at 125 C), K0 28 and the B3-and-B4
legs 10 copies: 1.22-1.30 I_rep at band 31, code 16; f_high_mhz 1042.37 and band 31 at code 16 1001.68 MHz at
ss 125 C (docs/bands.md, the six band runs of the plant's span). The B3-and-B4 legs are
alike on both sides: narrower there (4 x w=1.5 against 4 x w=2) the fixed part jumped at band 24, the step from
band 23 grew to 5.56 % at ff -40 C and band_overlap fell to 4.97 % at tt -40 C.
