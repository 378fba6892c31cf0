# Control logic to sg13g2 cells at the typical Liberty corner
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/wesbiq_ctrl.sv
hierarchy -check -top wesbiq_ctrl
synth -top wesbiq_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
check -assert
stat -liberty $liberty
write_json build/logic/wesbiq_ctrl.json
write_verilog -noattr build/logic/wesbiq_ctrl.v
