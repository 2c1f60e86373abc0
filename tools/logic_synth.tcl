# Yosys synthesis of one power domain of the control logic onto the kit's standard cells
yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT_DIR)
set top $::env(TOP)

read_liberty -lib $liberty
read_slang rtl/$top.sv --top $top
hierarchy -top $top
# keep the job encoding as written: the power bench sets the wake-up state by flop name
synth -top $top -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
# abc gives every flop its own copy of the inverted reset
opt_merge -share_all
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports -format __
opt_clean -purge
write_verilog -noattr -noexpr -nohex -nodec $out/${top}_cells.v
tee -o $out/${top}_stat.txt stat -liberty $liberty
