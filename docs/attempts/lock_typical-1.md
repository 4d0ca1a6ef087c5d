# lock_typical, attempt 1: the first ring, preset 1 LSB above lock

Run: the loop bench at tt, N = 10, with the first ring (VCTRL part 2.4 times the fixed current), and the
bench's start then in use (injection from the reference's rising edge, reference a quarter period after t0).
Figure: not locked (lock_cycles printed as 72, the run's length); injected-cycle error 60 to 120 ps and
drifting.
Learned: one DAC LSB moved the ring period by about 20 ps, so a bang-bang step of 1/32 LSB and the
delta-sigma ripple were each of the size of the 15 ps tolerance; the DAC's hold switch had also opened at
t = 0 (a glitch on EN), leaving VCTRL floating for 200 ns. Fixed after: the ring retuned to 2.5-4.3 ps per
LSB, EN driven through an inverter with no glitch.
