# Ibrel project rcfile: the kit's settings plus this folder

# The kit's rcfile reads PDK_ROOT and PDK, which make exports. xschem run by
# hand gets them from the library's kit.
source [file join [file dirname [file dirname [file normalize [info script]]]] library.tcl]
set env(PDK_ROOT) [file dirname [::ibrel::library::kit]]
set env(PDK) [file tail [::ibrel::library::kit]]
source [file join [::ibrel::library::kit] libs.tech xschem xschemrc]

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
