# loop: two co-simulated Verilog models in one ngspice run crash it

**Seen:** the behavioural loop deck with the logic (build/cosim/mdll_wrap.so, Verilator) and a
counter stand-in written in Verilog (a second Verilator library, and then an Icarus model through
ivlng) stopped with a segmentation fault at the first transient step; each library alone ran.
**Cause:** both libraries carry their own copy of the simulator's runtime with the same symbols; the
second one loaded into the same process clashes with the first.
**Fix:** the counter stand-in (benches/standins/count.sp) is made of XSPICE digital primitives
(d_state, d_dff, d_and, d_inverter) instead; only the product logic is co-simulated.
