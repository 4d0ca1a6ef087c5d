* Behavioural stand-in for mdll_bias (benches/loop_behavioural.sp only; never signed off): fixed levels.
.subckt mdll_bias VDD VSS EN VBN VBP
vbn VBN VSS 0.65
vbp VBP VSS 1.1
.ends mdll_bias
