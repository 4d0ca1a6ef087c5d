# flow: DIV's flag to the pins judged against REF's output budget

**Seen:** the crossing bound (set_max_delay 3.0 -ignore_clock_latency from DIV to REF, flow/constraint.sdc)
left u_watchdog.lost to dac[3] 1.0 ns: OpenSTA took the ports' REF output delay (2.0 ns) off the path delay,
and the path (flag, one mux, output buffer) missed by 1.3 ns at the slow corner.
**Cause:** the REF output delay is a budget for REF-launched data; the watchdog's flag is launched by DIV and
only has to reach the pins within the bound of the DIV edge (INJ must fall before the next window, more than
3 ns after DIV's edge in lock).
**Fix:** a path delay from DIV to inj, dac, lock and ref_lost of the bound plus the REF output delay, so that
the bound counts inside the block alone; the group then met with 0.72 ns to spare at the slow corner.
