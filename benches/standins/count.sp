* Behavioural stand-in for mdll_count (benches/loop_behavioural.sp only; never signed off).
* XSPICE digital primitives: a d_state divide-by-N counter on CLK's rising edge (its state table,
* count_standin_N.txt, is written into the run folder by benches/loop_behavioural.py), a flip-flop on the
* falling edge that sets A while the state is N-1, and one on the rising edge that copies A into B:
* SEL = A and not B opens after the falling edge before t0 and closes after t0 (docs/interfaces.md).
* 80 ps clock-to-output in each flip-flop.
.subckt mdll_count VDD VSS CLK RSTB N0 N1 SEL DIV
aadc [CLK RSTB VSS] [c r z] count_adc
.model count_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
ainvr r rn count_inv
ainvc c cn count_inv
.model count_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
astate [z] c rn [last div] count_state
.model count_state d_state(clk_delay=80e-12 reset_delay=10e-12 state_file="STATE_FILE" reset_state=0)
aa last cn NULL rn a NULL count_ff
ab a c NULL rn b bn count_ff
.model count_ff d_dff(clk_delay=80e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
asel [a bn] s count_and
.model count_and d_and(rise_delay=1e-12 fall_delay=1e-12)
adac [s div] [SEL DIV] count_dac
.model count_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends mdll_count
