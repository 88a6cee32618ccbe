# ------------------------------------------------------------------------------
# synth_gates.tcl : controller netlist on the kit's standard cells
# ------------------------------------------------------------------------------

yosys -import

set platform  $::env(FLOW_HOME)/platforms/ihp-sg13g2
set liberty   $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use  {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set excluded  [concat {*}[lmap cell $dont_use {list -dont_use $cell}]]

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

read_liberty -overwrite -setattr liberty_cell -lib $liberty
read_slang -D SYNTHESIS --top horvik_ctrl $::env(SOURCE)
setattr -unset init
hierarchy -check -top horvik_ctrl

# ------------------------------------------------------------------------------
# Map, as the stock flow does
# ------------------------------------------------------------------------------

synth -flatten -top horvik_ctrl
opt -purge
techmap -map $platform/cells_latch.v
dfflibmap -liberty $liberty {*}$excluded
opt
setundef -zero
abc -script $::env(FLOW_HOME)/scripts/abc_speed.script -liberty $liberty {*}$excluded
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

check -assert -mapped
tee -o $::env(NETLIST).stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST)
