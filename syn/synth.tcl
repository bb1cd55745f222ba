# ------------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of varlift_ctrl onto sg13g2_stdcell
# ------------------------------------------------------------------------------
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(SYN_OUT)

# ==============================================================================
# Read and map
# ==============================================================================

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/varlift_ctrl.sv
hierarchy -check -top varlift_ctrl
synth -top varlift_ctrl -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sg13g2_sighold
opt_clean -purge

# ==============================================================================
# Ties and output
# ==============================================================================

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert

tee -o $out/varlift_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/varlift_ctrl.v
