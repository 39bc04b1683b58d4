source [file join $::env(PLANTED_ROOT) block report.tcl]

set corner typ_1p20V_25C
set out $::env(PLANTED_OUT)
define_corners $corner
read_liberty -corner $corner [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
read_liberty -corner $corner [file join $::env(PLANTED_ROOT) build lib unstak_$corner.lib]
read_verilog [file join $::env(PLANTED_ROOT) tests cases block_planted.v]

link_design planted_launch
create_clock -name clk -period 2.0 [get_ports clk]
block::launch_report [block::clocked_inputs gate] $corner $out/launch.rpt

# The high time is given, so that the domino's pulse can be set just short.
# Linking takes the modules that were read, so the netlist is read again.
read_verilog [file join $::env(PLANTED_ROOT) tests cases block_planted.v]
link_design planted_pulse
create_clock -name clk -period 2.0 -waveform [list 0 $::env(PLANTED_HIGH)] [get_ports clk]
block::pulse_report $corner $out/pulse.rpt
