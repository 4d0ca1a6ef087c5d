# Constraints of mdll_ctrl for the stock OpenROAD flow on sky130hd (flow/run.sh; docs/flow.md).
# Times in ns, capacitances in pF (the kit's Liberty units).

current_design mdll_ctrl

# --- Clocks
# REF: the 100 MHz reference.
set ref_period 10.0
create_clock -name REF -period $ref_period [get_ports ref_clk]
# DIV = RING/N from mdll_count (N = 8, 9, 10), at its fastest. In lock the ring runs at 0.8 to 1.0 GHz
# (DIV 80 to 125 MHz), but the band search and manual mode run any band at any DAC code, and the band bench's
# fastest ring is 2026 MHz (ff, -40 C, band 31 at code 31): 253 MHz at N = 8, which the watchdog's header
# allows for ("DIV may run at up to about 2.5 times REF"). 3.9 ns is 256 MHz.
set div_period 3.9
create_clock -name DIV -period $div_period [get_ports div_clk]

# REF's jitter is small and the ring's some tens of ps: a setup and a hold margin on both clocks.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# --- On-chip variation: 5% early and late on cell and net delays, data and clock paths alike.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# --- Crossings between REF and DIV: every one is a two-flop synchroniser (mdll_sync, mdll_rst_sync, the
# watchdog's own), and the two counts that cross (DIV's edges into REF, REF's edges into DIV) are gray-coded.
# The clocks are asynchronous, so no hold check across them; each crossing keeps a bound on its data path
# (clock latency left out) well under the fastest DIV period, which bounds the skew between the bits of a gray
# count below the time between two of its changes.
set xing_max 3.0
# asynchronous clocks, REF to DIV: a bounded data path, no hold check
set_max_delay $xing_max -ignore_clock_latency -from [get_clocks REF] -to [get_clocks DIV]
set_false_path -hold -from [get_clocks REF] -to [get_clocks DIV]
# asynchronous clocks, DIV to REF: a bounded data path, no hold check
set_max_delay $xing_max -ignore_clock_latency -from [get_clocks DIV] -to [get_clocks REF]
set_false_path -hold -from [get_clocks DIV] -to [get_clocks REF]
# --- Ports. Every input but the clocks is timed against REF: the straps and the register port belong to the REF
# domain, and the asynchronous inputs (rst_n, standby_req, kick) meet a synchroniser whose first flop is timed
# as though they were REF's too. The outside takes 20% of the REF period late and 0.1 ns early.
set in_max [expr {0.2 * $ref_period}]
set in_min 0.1
set out_max [expr {0.2 * $ref_period}]
set out_min 0.0
set data_inputs [all_inputs -no_clocks]
set_input_delay -max $in_max -clock REF $data_inputs
set_input_delay -min $in_min -clock REF $data_inputs
# early is mdll_tspc's Q, clocked by REF beside the logic's clock pin: its clock-to-Q is 0.21 ns (rise) and
# 0.22 ns (fall) at the ss corner on the schematic (bench tspc, signoff sim ... tspc --corner ss at bf8ccba);
# twice that for a layout's wiring, and 0.5 ns of wire to the logic, is 1.0 ns late.
set_input_delay -max 1.0 -clock REF [get_ports early]
# hit is the Q of a second mdll_tspc in the core (the window-hit sample, clocked by the same buffered reference):
# the same cell and wiring, the same bound.
set_input_delay -max 1.0 -clock REF [get_ports hit]
set_output_delay -max $out_max -clock REF [all_outputs]
set_output_delay -min $out_min -clock REF [all_outputs]
# DIV's flag ref_lost reaches inj, dac, lock and ref_lost through one gate each (mdll_ctrl) and must be at the
# pins within xing_max of the DIV edge: in lock DIV's edge comes 0.56 to 0.67 of a REF period after REF's
# (mdll_watchdog), so INJ falls more than 3 ns before the next window. OpenSTA takes the REF output delay
# above off a path delay to a port; it is added back, so that the bound counts inside the block alone.
set_max_delay [expr {$xing_max + $out_max}] -ignore_clock_latency -from [get_clocks DIV] \
  -to [get_ports {inj dac[*] lock ref_lost}]

# Drivers: the benches drive REF through a kit inverter; the core's blocks drive the others alike.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# Loads: the DAC's switch tree, the band bank's switches and the counter's gates, some 20 fF a pin.
set_load 0.020 [all_outputs]
