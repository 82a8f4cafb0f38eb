# sar_ctrl timing constraints (ns, pF)

# clocks
create_clock -name clk_bit -period 1000 [get_ports clk_bit]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# Each output drives one slice driver's or the comparator's gates and their wiring, under 50 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]

# sel comes from the chip's registers on clk_bit; 300 ns covers their clock-to-output and routing.
set_input_delay 300 -max -clock clk_bit [get_ports {sel[*]}]
set_input_delay 0 -min -clock clk_bit [get_ports {sel[*]}]

# clk_samp clocks no register: clk_bit samples it, and its fall reaches rst, smp and top through
# gates as the sampling instant. It is made outside the macro from a clk_bit fall and may trail that
# fall by 20 ns. It is timed as data because the repair skips hold misses on pins that a clock
# reaches, and every register that reads clk_samp would be one of them.
set_input_delay 20 -max -clock clk_bit -clock_fall [get_ports clk_samp]
set_input_delay 0 -min -clock clk_bit -clock_fall [get_ports clk_samp]

# The comparator fires on the clk_bit fall through cmp_clk and its SR latch settles within 100 ns
# at ss_cold, so q is given 200 ns after that fall, which leaves room for cmp_clk's own path.
set_input_delay 200 -max -clock clk_bit -clock_fall [get_ports q]
set_input_delay 0 -min -clock clk_bit -clock_fall [get_ports q]

# en is asynchronous. Timed from a clk_bit edge, it reaches rst and top within the switch budget
# below. Its release is resynchronised by en_sync, so the removal check there is dropped.
set_input_delay 0 -clock clk_bit [get_ports en]
set_false_path -hold -from [get_ports en]

# The switch controls change on both clk_bit edges. Of each half period the array takes 400 ns to
# settle before the next edge and the slice drivers 20 ns with their break-before-make gap, which
# leaves 80 ns to the logic after either edge.
set switches [get_ports {rst cmp_clk top[*] up[*] smp[*] dn[*]}]
set_output_delay 420 -max -clock clk_bit $switches
set_output_delay 0 -min -clock clk_bit $switches
set_output_delay 420 -max -clock clk_bit -clock_fall -add_delay $switches
set_output_delay 0 -min -clock clk_bit -clock_fall -add_delay $switches

# dout and done are captured by the chip on the next clk_bit rise.
set_output_delay 300 -max -clock clk_bit [get_ports {dout[*] done}]
set_output_delay 0 -min -clock clk_bit [get_ports {dout[*] done}]
