# bias: ngspice stopped at the ss corner on the start-up pfet's model parameters

**Seen:** every deck with mdll_bias at ss (1.71 V, res/cap high, -40 C and 125 C) stopped before its operating
point: "Fatal: Pclm = -0.00102272 is not positive ... model xcore.xbias.xms1:pshort_model.41". A lone
sky130_fd_pr__pfet_01v8 w=0.42 l=20 gives the same at ss; l = 4, 5, 8, 10 and 15 load at tt, ss and ff.
**Cause:** the kit's pfet model bin that covers w=0.42 l=20 has a negative channel-length-modulation parameter at
the ss corner; the start-up pull-up xms1 was that size.
**Fix:** xms1 is two w=0.42 l=10 devices in series (the same weak pull-up); the bias's other devices are l=1.
