# flow: the platform's adder cells ripple, 7.5 ns short at the slow corner

**Seen:** first run of the stock flow on mdll_ctrl (flow/run.sh, the platform's ADDER_MAP_FILE): worst setup
slack -7.54 ns at the slow corner (sky130_fd_sc_hd ss_100C_1v60), REF domain, on the lock detector's decision
(u_lockdet.lock: 18.6 ns of logic through chains of fa_2 and ha cells); -0.18 ns in the DIV domain at 3.9 ns,
on the 10-bit gray counter's incrementer (nine ha_4 in a row, 0.3 ns each); repair could not recover either.
**Cause:** with ADDER_MAP_FILE the flow's synthesis maps every adder and comparator to the kit's full- and
half-adder cells as a ripple chain, 0.8 ns a bit (fa) at the slow corner, and the band search and the lock
detector chain several 7- to 18-bit adds and compares in one REF cycle.
**Fix:** flow/config.mk sets ADDER_MAP_FILE empty, so ABC maps the adders for speed with the rest of the
logic: after the tree the REF domain's worst slack went from -7.46 to -1.46 ns and the DIV domain met its
3.9 ns. What stays short in the REF domain needs the RTL (docs/flow.md, "What misses").
