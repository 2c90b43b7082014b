# Synthesise the MAHSI controller onto sg13g2 cells
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set out [file join $root build controller]
file mkdir $out

# read the kit cells as black boxes, then the design
read_liberty -lib $liberty
read_slang [file join $root rtl controller.sv]
hierarchy -check -top controller

# map flops first, then the logic
# Use area mapping, because the default script splits the XORs into more cells.
synth -top controller -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -script {+strash;dch,-f;amap;topo} -dont_use sg13g2_dlygate4sd1_1 -dont_use sg13g2_dlygate4sd2_1 -dont_use sg13g2_dlygate4sd3_1 -dont_use sg13g2_sighold
opt_clean -purge

# tie constants and buffer every output that an input or another output drives
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge

tee -o [file join $out stat.txt] stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec [file join $out controller.v]
