# logic: the delta-sigma on both REF edges misses setup at the DAC pins

**Seen:** the stock flow on mdll_ctrl with the delta-sigma stepping on both REF edges (`signoff sim
signoff/mdll.toml flow --out build/signoff/lead2_flow`, the working tree of commit 25ebd9b with rtl/mdll_dsm.sv's
dual-edge register; routed and extracted): flow_setup -3.6697 ns at the slow corner (REF group); every other row
met (hold +0.0954 ns, 0 violations, 5 % derate). The worst path: u_dsm.q_f[0] (REF falling edge, 5 ns) -> the
register's XOR -> the kick's 5-bit adder and saturation (three maj3 cells) -> the code multiplexers -> dac[2],
arriving at 11.57 ns against 7.9 ns (the next REF rising edge less the pins' 2 ns output delay and 0.1 ns of
uncertainty).

**Cause:** the kick (the agreement bench's phase step: one REF cycle of the delta-sigma's code plus KICK.amount,
saturating at 31) was a sum after the delta-sigma's register, on the way to the DAC pins. While the code changed
only on REF's rising edge, that sum had a whole period; a code that also changes on REF's falling edge gives the
path half a period.

**Tried:** the sum made before the flops: a second dual-edge register in the delta-sigma, code_add = min(code +
add, 31), each flop taking its own step's next code plus the amount, and mdll_ctrl selecting it for the kick's cycle
(tests/rtl/tb_integ_dsm.sv checked the two codes equal at every half period; every RTL test, the reset test and the
logic bench passed). The flow (`--out build/signoff/lead3_flow`) still missed setup by 2.03 ns at the slow corner:
from u_dsm.kq_f[0] on REF's falling edge through the register's XOR and the code multiplexers to dac[0], 9.93 ns
against 7.9. Half a period, less the pins' 2 ns output delay (flow/constraint.sdc) and the clock tree's 1.3 ns,
leaves some 1.6 ns, about a flip-flop, an XOR and the output buffer.

**Outcome:** not taken; rtl/mdll_dsm.sv and rtl/mdll_ctrl.sv are as before (one step a reference period, the kick's
sum after the register, with the whole period). A code that changes on both REF edges needs the DAC pins' timing
stated for each edge, part of the plant's redesign of the delta-sigma's timing.
