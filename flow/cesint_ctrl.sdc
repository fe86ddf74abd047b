# cesint_ctrl constraints

# clock
# CLK is 20 MHz, one frame slot a period. Every register runs on clk & en,
# which the clock tree carries from the AND gate at the pin.
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# derates
# 5% early and late on cells and nets at both Liberty corners
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# port groups
set core_controls [get_ports {rst sel cond cmp clr ben half}]
set core_samplers [get_ports {s1 s2 inj}]
set pin_outputs   [get_ports {ready above trim[*]}]

# input edges
# The benches drive CLK and EN through 100 ohm with 0.5 ns edges.
set_input_transition 0.5 [get_ports {clk en}]

# DEC drive
# DEC leaves the comparator's NOR latch through an inverter of pfet 0.84 um
# and nfet 0.42 um, a little weaker than inv_1 (1.0 and 0.65 um).
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports dec]

# output loads
# A control drives its switch driver's first inverter, about 3 fF of gate
# (pfet 0.84/0.25 um, nfet 0.42/0.15 um), and 7 fF is allowed for the wire
# to it, which the undrawn top level leaves open. READY and ABOVE carry the
# 20 fF that the benches put on the pins; TRIM adds the trim array's input
# inverter (2 fF) and the same wire.
set_load 0.010 $core_controls
set_load 0.010 $core_samplers
set_load 0.020 [get_ports {ready above}]
set_load 0.029 [get_ports {trim[*]}]

# core controls
# Every control reaches the core within 5 ns of its clock edge. RST falls
# and S1 opens half a slot apart, so at least 20 ns remain for COL to settle
# before A is held (a follower time constant of about 5 ns).
set control_budget 5.0
set_output_delay -max [expr {$period - $control_budget}] -clock clk $core_controls
set_output_delay -min 0.0 -clock clk $core_controls

# sampling switches and injection
# S1, S2 and the rise of INJ leave falling-edge registers, half a period
# ahead of the next rising edge, and get the same 5 ns.
set_output_delay -max [expr {$period / 2 - $control_budget}] -clock clk $core_samplers
set_output_delay -min 0.0 -clock clk $core_samplers

# pin outputs
# The specification sets no output timing at the pins. Half a period lets a
# user sample READY, ABOVE and TRIM on either edge of CLK.
set_output_delay -max [expr {$period / 2}] -clock clk $pin_outputs
set_output_delay -min 0.0 -clock clk $pin_outputs

# decision input
# DEC settles within CMP's 5 ns budget, 1 ns allowed for CMP's driver and
# the comparator's 20 ns decision limit after the edge that raises CMP. It
# is registered two edges later, at the frame's wrap, so the single-period
# check here is the stricter one. The latch holds DEC until the next strobe,
# so its earliest change is taken at the edge itself.
set_input_delay -max [expr {$control_budget + 1.0 + 20.0}] -clock clk [get_ports dec]
set_input_delay -min 0.0 -clock clk [get_ports dec]

# enable
# EN is asynchronous. It gates the clock and resets every register, and the
# logic is safe whichever of the two a rising EN reaches first: every
# register but the synchroniser's first stage holds its reset value at that
# edge. EN must reach every register within the controls' 5 ns, and BEN and
# CLR get the same through their output delays. Its hold, removal and
# clock-gating hold checks are false.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay -ignore_clock_latency $control_budget -from [get_ports en] -to [all_registers]
set_false_path -hold -from [get_ports en]
