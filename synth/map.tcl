set here [file dirname [file normalize [info script]]]
set liberty $::env(LIBERTY)
set mapped $::env(MAPPED)

yosys read_verilog [file join $here sum_select.v]
yosys read_liberty -lib $liberty
yosys synth -flatten -top sum_select

# ABC's default mapper &nf crashes on a library of a few cells, so the script ends in map
yosys abc -liberty $liberty -script [file join $here abc.script]
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr $mapped.v
yosys write_json $mapped.json
