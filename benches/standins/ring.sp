* Behavioural stand-in for mdll_ring (benches/loop_behavioural.sp only; never signed off).
* Three stages, each a node capacitance charged toward the inverse of its input by a B-source current
* g = 6 ln2 C f, so that six stage delays make one period of f. The law f(band, VCTRL) is the design
* target the transistor ring was sized to: f = F0 * R^band * (1 + KV (VCTRL - 0.55 V)), band 0 slowest (32 bands, about
* 3.1x from band 0 to band 31 at tt, as the five-bit bank).
* Stage 1 is the mux (SEL=1 passes REF, else the feedback RING); RUN=0 holds stage 1 high.
.subckt mdll_ring VDD VSS REF SEL RUN EN VCTRL VBN VBP B0 B1 B2 B3 B4 RING
.param cst=10f f0=0.45e9 rband=1.037 kv=0.32
bcode code 0 v = u(v(B0)-0.9) + 2*u(v(B1)-0.9) + 4*u(v(B2)-0.9) + 8*u(v(B3)-0.9) + 16*u(v(B4)-0.9)
bfreq fr 0 v = 1e-9*f0*pow(rband, v(code))*(1 + kv*(v(VCTRL)-0.55))
bmux mx 0 v = (0.5+0.5*tanh(20*(v(SEL)-0.9)))*v(REF) + (0.5-0.5*tanh(20*(v(SEL)-0.9)))*v(RING)
b1 0 n1 i = 6*0.6931*cst*1e9*v(fr)*(1.8 - 1.8*(0.5+0.5*tanh(20*(v(mx)-0.9)))*(0.5+0.5*tanh(20*(v(RUN)-0.9))) - v(n1))
c1 n1 0 {cst}
b2 0 n2 i = 6*0.6931*cst*1e9*v(fr)*(1.8 - 1.8*(0.5+0.5*tanh(20*(v(n1)-0.9))) - v(n2))
c2 n2 0 {cst}
b3 0 RING i = 6*0.6931*cst*1e9*v(fr)*(1.8 - 1.8*(0.5+0.5*tanh(20*(v(n2)-0.9))) - v(RING))
c3 RING 0 {cst}
.ends mdll_ring
