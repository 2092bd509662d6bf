# Map one register to the kit alone, as a flow without the Ibrel cells would.

if {$argc != 3} {
    error "usage: yosys -p \"tcl benches/kitonly/synth.tcl RTL JSON LIBERTY\""
}
yosys -import
lassign $argv rtl json liberty
set top [file rootname [file tail $rtl]]

read_verilog $rtl
synth -top $top -flatten
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge
stat -liberty $liberty
write_json $json
