* Behavioural stand-in for mdll_buf (benches/loop_behavioural.sp only; never signed off).
.subckt mdll_buf VDD VSS IN OUT
bb o 0 v = 1.8*(0.5+0.5*tanh(20*(v(IN)-0.9)))
ro o OUT 200
.ends mdll_buf
