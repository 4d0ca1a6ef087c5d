* Behavioural stand-in for mdll_tspc (benches/loop_behavioural.sp only; never signed off): an XSPICE
* flip-flop clocked by REF's rising edge, D = RING, with 60 ps clock-to-Q.
.subckt mdll_tspc VDD VSS CLK D Q
aadc [D CLK] [dd cd] tspc_adc
.model tspc_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
aff dd cd NULL NULL qd NULL tspc_ff
.model tspc_ff d_dff(clk_delay=60e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
adac [qd] [Q] tspc_dac
.model tspc_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends mdll_tspc
