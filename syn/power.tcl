# ------------------------------------------------------------------------------
# power.tcl  Controller energy per transition and leakage (estimate)
# ------------------------------------------------------------------------------

proc setting {name default} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}

set out     [setting SYN_OUT build/syn]
set liberty $::env(POWER_LIBERTY)
set netlist [setting POWER_NETLIST $out/varlift_ctrl.v]
set top     [setting POWER_TOP     varlift_ctrl]
set vcd     [setting POWER_VCD     $out/ctrl_harvest.vcd]
set scope   [setting POWER_SCOPE   ctrl_tb/dut]
set window  [setting POWER_WINDOW  $out/ctrl_window.txt]
set inc     [setting POWER_INC     $out/ctrl_power.inc]

# ==============================================================================
# Design and activity
# ==============================================================================

read_liberty $liberty
read_verilog $netlist
link_design $top

# Virtual clock, so the clock pins take the gated activity from the VCD rather
# than a free-running 16 MHz.
create_clock -name clk -period 62.5

read_vcd -scope $scope $vcd
report_activity_annotation
report_power -digits 4

# ==============================================================================
# Energy per transition
# ==============================================================================

set handle [open $window r]
set window_ns [string trim [read $handle]]
close $handle
if {![string is double -strict $window_ns] || $window_ns <= 0} {
    puts stderr "power.tcl: bad window '$window_ns' in $window"
    exit 1
}

lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
set energy_pj  [expr {($internal + $switching) * $window_ns * 1e-9 * 1e12}]
set leakage_nw [expr {$leakage * 1e9}]
if {!($energy_pj > 0) || !($leakage_nw > 0)} {
    puts stderr "power.tcl: no power found"
    exit 1
}

set handle [open $inc w]
puts $handle "* ctrl_power.inc  Controller energy and leakage, OpenSTA estimate"
puts $handle "* Activity of one harvest transition of the logic testbench over a"
puts $handle "* [format %.1f $window_ns] ns window, typical 1.20 V 25 C Liberty. Not a transistor figure."
puts $handle [format ".param ctrl_transition_pj = %.2f" $energy_pj]
puts $handle [format ".param ctrl_leakage_nw    = %.2f" $leakage_nw]
close $handle

puts [format "ctrl_transition_pj = %.2f (estimate)" $energy_pj]
puts [format "ctrl_leakage_nw = %.2f (estimate)" $leakage_nw]
