# Draw one cell in Magic and write its GDS and LEF under build/.
set cell $env(CELL)
source rules/sky130.tcl
foreach lib {template rows wires enable} {
    source layout/lib/$lib.tcl
}
source layout/$cell.tcl

select top cell
gds write build/gds/$cell.gds
lef write build/lef/$cell.lef
quit -noprompt
