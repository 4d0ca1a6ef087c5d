# Watchdog: toggle flops alias when DIV is slower than REF

- Seen in: tests/rtl/tb_ctrl.sv, the failed calibration with the reference over every band (ring model
  with band 0 at 150 MHz, N = 10): the band search never ended. Its window was voided again and again,
  because the watchdog flagged ref_lost during the search while REF ran.
- Cause: the first watchdog synchronised one toggle flop per REF edge polarity into the DIV domain and
  read "a REF edge in this DIV period" as a change of the toggle. With DIV slower than REF (the slow
  bands, DIV about REF/4), a DIV period holds several REF edges; an even number of toggles reads as no
  change, so whole runs of DIV periods looked empty and the loose threshold (4 in a row) was reached.
- Fix: rtl/mdll_watchdog.sv reads 4-bit gray counts of REF's rising and falling edges (mdll_graycnt,
  synchronised bit by bit: one bit changes at each REF edge) and calls a period empty only when neither
  count changed; a count aliases only when a DIV period holds a multiple of 16 REF edges of one polarity.
  tests/rtl/tb_units.sv now checks for no false flag with DIV at 0.1 and 0.25 of REF as well.
