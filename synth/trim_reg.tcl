yosys -import

set liberty $::env(STDCELL_LIB)

read_slang rtl/trim_reg.sv
synth -flatten -top trim_reg

# dfrbp_2 is on the platform's dont-use list too
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

write_json $::env(NETLIST_JSON)
write_verilog -noattr $::env(NETLIST_VERILOG)
