# cesint_ctrl synthesis
yosys -import

set lib  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out  $::env(LOGIC_OUT)
# no low-power, scan, latch, tristate, clock or physical-only cells
set skip {-dont_use *lpflow* -dont_use *probe* -dont_use *sdf* -dont_use *sdl* -dont_use *__dl* -dont_use *__e* -dont_use *__clk* -dont_use *__tap* -dont_use *__fill* -dont_use *__decap* -dont_use *__diode* -dont_use *__macro*}

# read and check
read_liberty -lib $lib
read_slang rtl/cesint_ctrl.sv
hierarchy -check -top cesint_ctrl
synth -top cesint_ctrl -flatten

# map to the kit
dfflibmap -liberty $lib {*}$skip
abc -liberty $lib {*}$skip
opt_clean -purge

# tie cells and port buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
yosys rename -enumerate -pattern u% t:*

# reports and netlists
tee -o $out/cesint_ctrl_stat.txt stat -liberty $lib
write_verilog -noattr $out/cesint_ctrl_gates.v
write_json $out/cesint_ctrl_gates.json
