# SAR logic synthesis

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# abc hangs on a long TMPDIR
set ::env(TMPDIR) /tmp

# Keep to plain gates and flops at unit drive
# The clock gates and the flop with both outputs are instantiated in the RTL,
# which this list does not touch.
set dont_use {
    *_0 *_2 *_3 *_4 *_6 *_8 *_12 *_16
    *lpflow* *probe* *clkbuf* *clkinv* *clkdly* *dlygate* *dlymetal*
    *dlclkp* *sdlclkp* *sdf* *sedf* *dlx* *dlrt* *dlrb* *ebuf* *einv*
    *dfbbn* *dfbbp* *dfxbp* *dfrbp* *dfsbp* *conb* *tap* *fill* *decap* *diode*
}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

# Read the design and the cell library
# SYNTHESIS selects the kit cells in place of their behavioural bodies.
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS rtl/sar_logic.sv --top sar_logic
yosys hierarchy -check -top sar_logic

# Synthesise
yosys synth -top sar_logic -flatten

# Map flops, then logic
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean -purge

# Check and report
yosys setundef -zero
yosys check -assert
yosys stat -liberty $liberty

# Write netlists
yosys write_json build/logic/sar_logic.json
yosys write_verilog -noattr -noexpr build/logic/sar_logic.v
