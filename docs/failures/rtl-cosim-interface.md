# d_cosim + vlnggen interface facts met building rtl/mdll_wrap.v

- d_cosim's own output delay (`delay`) defaults to 1 ns, like the bridges: the first smoke run showed en
  1 ns late. Fix: `.model ... d_cosim simulation="..." delay=10p` (minimum 1 ps).
- Bit order: the Verilator shim maps the k-th node of a vector port to bit (msb - k). A deck lists
  din and dout MSB first: `[din23 ... din0] [dout23 ... dout0]`. Seen in a smoke deck (since removed: the
  loop bench co-simulates the same wrapper in every run) with preset_band = 9 and nsel = 1 (n0 = 1, n1 = 0).
- Reset: Verilator starts every flop at 0 and sees no negedge if rst_n is low from t = 0; the async
  reset branch then only runs on the REF edges seen while rst_n is low. A deck must keep rst_n low over
  at least one REF rising edge (the loop bench holds it over one, releasing it at 12 ns).
- A stale library: the first smoke run used a mdll_wrap.so built before a sequencer fix and showed run
  one REF cycle late. The library must be rebuilt whenever rtl/ changes (make rule on rtl/*.sv rtl/*.v).
- vlnggen refuses to run in a directory holding inputs.h, and builds in <name>_obj_dir there: run it in
  build/cosim/, never in rtl/.
