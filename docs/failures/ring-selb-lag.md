# ring: minimum-size SELB inverter in the mux lagged SEL by about 1 ns

Cause: the mux's SELB inverter was minimum size (0.42/0.84) and drives the select gates of the starved data
branches (about 40 fF with junctions). SELB lagged SEL by about 1 ns, longer than the SEL window, so while SEL was high
neither branch of the mux conducted and REF's edge was not injected (the ring ignored REF in the bench).
Fix: SELB inverter w=3/6. Injection now follows REF at tt: a 150 ps REF shift moves the ring's edge three
cycles later by 150 ps within 4 ps. Note for mdll_count: SEL now loads about 40 fF of gates in the ring.
