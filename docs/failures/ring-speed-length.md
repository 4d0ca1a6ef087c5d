# ring: l=0.3 switching devices too slow

Cause: with the stage and mux switching devices at l=0.3 (twice minimum), three stages with the band bank's
residual capacitance and the faithful RING load ran at only 1.2 GHz unstarved at tt and 0.96 GHz at ss -40 C
(fastest band). That left no room for starving, so the 1.1 GHz target at ss could not be met.
Fix: l=0.2 for the switching devices (unstarved about 1.95 GHz at tt and 1.5 GHz at ss -40 C). The devices that
set a starved stage's current (the VBN/VBP and VCN/VCP mirrors) stay at l=1; they set the flicker.
