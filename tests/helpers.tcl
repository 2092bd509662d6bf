# Procedures shared by the test files.

source [file join [file dirname [file dirname [file normalize [info script]]]] sim files.tcl]
namespace import ::sim::slurp

# exit code and output of a Tcl script run in its own tclsh
proc run_tcl {script args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    list $code [regsub {\s*child process exited abnormally$} $output ""]
}
