#!/bin/sh
# Build of the recovery_swap fault: the recovery tables of ibrel_edfbbp_1
# again with the characteriser as patched, and the Liberty merged again.
# Sign-off runs this in its copy of the project, from the copy's root.
set -e
cell=ibrel_edfbbp_1
cells=$(tclsh library.tcl cells)
for corner in tt_025C_1v80 ss_100C_1v60; do
    for pin in RESET_B SET_B; do
        tclsh char/char.tcl part $cell $corner recovery_$pin build/char/$cell/$corner/recovery_$pin.tcl \
            build/extracted/$cell.spice
    done
    tclsh char/char.tcl fragment $cell $corner build/char/$cell/$corner build/lef/$cell.lef \
        build/extracted/$cell.spice > build/char/$cell/$corner.lib
    fragments=""
    for each in $cells; do fragments="$fragments build/char/$each/$corner.lib"; done
    tclsh char/char.tcl merge $corner build/lib/ibrel__$corner.lib $fragments
done
cp build/lib/*.lib lib/
