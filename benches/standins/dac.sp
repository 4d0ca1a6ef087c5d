* Behavioural stand-in for mdll_dac (benches/loop_behavioural.sp only; never signed off).
* An ideal 5-bit level, 0.55 V + code * 0.5 V / 31, then the first-order RC filter: 40 kOhm, 1 pF (tau 40 ns).
.subckt mdll_dac VDD VSS EN D0 D1 D2 D3 D4 VBP VCTRL
bdac raw 0 v = 0.55 + 0.5/31*(u(v(D0)-0.9) + 2*u(v(D1)-0.9) + 4*u(v(D2)-0.9) + 8*u(v(D3)-0.9) + 16*u(v(D4)-0.9))
rf raw VCTRL 40k
cf VCTRL 0 1p
.ends mdll_dac
