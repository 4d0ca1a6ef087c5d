# A test input of tests/test_datasheet.py, kept to say how tests/cases/datasheet/mdll/ was made:
# signoff/mdll.toml at commit bf8ccba with every bench but logic and every [[fault]] removed, so that
# `signoff run` on it gives a whole report (every row; those of other benches fail as not run) in a minute.
# It is not a sign-off configuration (signoff/ holds those).
# The limits are the specification's, in the locked signoff/mdll.limits.toml (never edited here).
include = "signoff/mdll.limits.toml"
name = "mdll"

[spice]
options = "method=trap"

# --- Leaf blocks: one hand-written SPICE file each; decks include circuits/mdll_core.sp above them.

[[cell]]
name = "mdll_ring"
schematic = ["circuits/mdll_ring.sp", "circuits/mdll_mux.sp", "circuits/mdll_stage.sp", "circuits/mdll_band.sp"]
bench = "ring"
reason = "an oscillator has no logic function; its own bench and the bands bench measure it"

[[cell]]
name = "mdll_tspc"
schematic = "circuits/mdll_tspc.sp"
bench = "tspc"
reason = "the phase quantizer is judged by its sampling bench, not by Liberty"

[[cell]]
name = "mdll_count"
schematic = "circuits/mdll_count.sp"
bench = "count"
reason = "the select counter is judged by its division and window bench at ring rate"

[[cell]]
name = "mdll_dac"
schematic = "circuits/mdll_dac.sp"
bench = "dac"
reason = "a DAC has no logic function; its bench measures its levels and filter"

[[cell]]
name = "mdll_bias"
schematic = "circuits/mdll_bias.sp"
bench = "bias"
reason = "a bias has no logic function; its bench measures its currents and start-up"

[[cell]]
name = "mdll_buf"
schematic = "circuits/mdll_buf.sp"
bench = "buf"
reason = "the output buffer is judged by its edges into the serializer's load"

[[bench]]
name = "logic"
command = "python3 benches/logicbench.py"
no_corners = "RTL simulation (cocotb on Icarus) around the time-step model's plant with the committed parameters of tests/cases/model_params_tt.json: no process corner bears on it"
minutes = 15

