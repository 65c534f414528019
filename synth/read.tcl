set liberty $::env(LIBERTY)
set mapped $::env(MAPPED)

yosys read_liberty -lib $liberty
yosys read_verilog $::env(NETLIST)
yosys hierarchy -check -auto-top
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr $mapped.v
yosys write_json $mapped.json
