# ring: the bands bench's operating point does not converge at 125 C

Seen: with the new current generator (resistive V-to-I, replica string, band-scaled legs), every 125 C run of
`signoff sim signoff/mdll.toml bands` prints "Dynamic gmin stepping failed", "True gmin stepping failed",
"source stepping failed" and falls back to a transient op; a run then takes minutes instead of seconds, so the
bench does not finish in its 20 minutes. At -40 C only dynamic gmin stepping fails and true gmin stepping
succeeds. The ring bench (ring alone with bias and DAC) at ff 125 C did run.
Not found yet. Suspects: the ring's high-impedance nodes in the stopped state (RUN=0: the RUN-gated VCTRL gate
leaves vcs on a 330 kOhm string; band-leg drains d0..d3 with their switch off; the mux's stack nodes), and the
subtraction at VCP1 (VCP1/R_fix + 24*I_na - 24*I_nb), whose net current comes near zero at code 0 when hot.
Next: keep VCP1's net current well positive at every code (a larger fixed part or K below 16), give the
switched-off leg drains a defined level (a leg switch at the source side instead of the drain), and test the
op alone at 125 C before a bands run.

Update (five-bit band bank ring: wide starve devices, a drive-replica fixed current, band-scaled DAC gain): see
docs/bands.md for the band bench at every corner and temperature with this ring; the band bench now solves one
operating point a DAC code (plain Newton or gmin stepping, never the pseudo-transient) and checks it against the
DAC's tap (docs/failures/bands-op-dac-cold.md).
