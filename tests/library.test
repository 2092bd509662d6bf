# The one cell list in the sign-off configuration, what reads it, and the
# kit's install.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root library.tcl]

proc cells_of {name} {
    ::ibrel::library::cells [file join $::cases $name]
}

# a copy of the repository's block configuration and cell list, with one more cell
proc block_root {extra} {
    set folder [makeDirectory block_root_$extra]
    file mkdir [file join $folder block] [file join $folder signoff]
    file copy -force [file join $::root library.tcl] $folder
    file copy -force [file join $::root block config.mk] [file join $folder block]
    set f [open [file join $::root signoff ibrel.toml]]
    set text [read $f]
    close $f
    set changed [regsub {(\ncells = \[[^\n]*)\]} $text "\\1, \"$extra\"\]" text]
    if {$changed != 1} {
        error "no cell list to add $extra to"
    }
    set f [open [file join $folder signoff ibrel.toml] w]
    puts -nonewline $f $text
    close $f
    return $folder
}

proc block_lefs {folder} {
    exec make -s --no-print-directory -C [temporaryDirectory] -f [file join $folder block config.mk] \
        --eval {show: ; @echo $(ADDITIONAL_LEFS)} show
}

test library-1.1 {every listed cell has a drawing script and a schematic} {
    set missing {}
    foreach cell [::ibrel::library::cells] {
        foreach path [list layout/$cell.tcl xschem/$cell.tcl] {
            if {![file isfile [file join $root $path]]} {lappend missing $path}
        }
    }
    set missing
} {}

test library-1.2 {the list is read in its order} {
    cells_of library_two_cells.toml
} {ibrel_cell_b ibrel_cell_a}

test library-1.3 {a cells key outside [library] is not the cell list} {
    cells_of library_other_table.toml
} {ibrel_cell_a}

test library-2.1 {two cell lists in [library] fail} -body {
    cells_of library_twice.toml
} -returnCodes error -match glob -result {*2 cell lists in \[library\] where one is expected}

test library-2.2 {no cell list fails} -body {
    cells_of library_none.toml
} -returnCodes error -match glob -result {*0 cell lists in \[library\] where one is expected}

test library-2.3 {an unquoted name fails} -body {
    cells_of library_garbled.toml
} -returnCodes error -match glob -result {*holds ibrel_cell_b, which is not a quoted cell name}

test library-2.4 {an empty list fails} -body {
    cells_of library_empty.toml
} -returnCodes error -match glob -result {*the cell list is empty}

test library-2.5 {a list over two lines fails} -body {
    cells_of library_two_lines.toml
} -returnCodes error -match glob -result {*is not a list on one line*}

test library-2.6 {a missing configuration fails} -body {
    cells_of library_no_such_file.toml
} -returnCodes error -match glob -result {*library_no_such_file.toml is missing}

test library-3.1 {a cell added to the one list reaches the block's LEF list} {
    set lefs [block_lefs [block_root ibrel_added_1]]
    expr {[lmap path $lefs {file rootname [file tail $path]}] eq [concat [::ibrel::library::cells] ibrel_added_1]}
} 1

test library-3.2 {the block's configuration reads the repository's list by itself} {
    set lefs [exec make -s --no-print-directory -C [temporaryDirectory] \
        -f [file join $root block config.mk] --eval {show: ; @echo $(ADDITIONAL_LEFS)} show]
    lmap path $lefs {file rootname [file tail $path]}
} [::ibrel::library::cells]

test library-4.1 {the kit is PDK_ROOT and PDK} -setup {
    set saved [array get env PDK*]
    set env(PDK_ROOT) /somewhere
    set env(PDK) nokit
} -body {
    ::ibrel::library::kit
} -cleanup {
    unset -nocomplain env(PDK_ROOT) env(PDK)
    array set env $saved
} -result /somewhere/nokit

test library-4.2 {without PDK_ROOT and PDK the kit is the installed one} -setup {
    set saved [array get env PDK*]
    unset -nocomplain env(PDK_ROOT) env(PDK)
} -body {
    ::ibrel::library::kit
} -cleanup {
    array set env $saved
} -result /opt/pdk/sky130A

cleanupTests
