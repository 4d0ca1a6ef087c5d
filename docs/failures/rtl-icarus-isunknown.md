# Icarus 13: $isunknown of a concatenation misreports

- Seen in: tests/rtl/tb_integ_dsm.sv, the "no X on any output" check, failing with every output known.
- Cause: in Icarus Verilog 13.0 (v13_0), `$isunknown({c, d})` with c = d = 1'b1 returns 1; each part alone
  returns 0, and a concatenation of zeros returns 0. Repro: `logic c = 1, d = 1; $display($isunknown({c, d}));`
  prints 1.
- Fix: test for X/Z with the XOR reduction instead: `(^{...}) !== 1'bx` (X when any bit is X or Z), or call
  $isunknown on each signal separately.
