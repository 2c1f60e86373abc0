# Yosys synthesis of kiln_control onto the kit's standard cells
yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT_DIR)

read_liberty -lib $liberty
read_slang rtl/kiln_control.sv --top kiln_control
hierarchy -top kiln_control
synth -top kiln_control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports -format __
opt_clean -purge
write_verilog -noattr -noexpr -nohex -nodec $out/kiln_control_cells.v
tee -o $out/kiln_control_stat.txt stat -liberty $liberty
