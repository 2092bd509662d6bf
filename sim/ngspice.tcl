# The ngspice runner and the reader of its .meas results.

namespace eval ::sim {}

# run ngspice in a folder of its own, one thread
proc sim::ngspice {folder name deck} {
    file mkdir $folder
    spit [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
    spit [file join $folder $name.sp] $deck
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set code [catch {exec -ignorestderr stdbuf -oL ngspice -b [file normalize [file join $folder $name.sp]] \
        2>@1} output options]
    spit [file join $folder $name.out] $output
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice did not run on $name: $output"
    }
    if {$code} {
        error "ngspice failed on $name:\n[join [lrange [split [string trim $output] \n] end-5 end] \n]"
    }
    return $output
}

# "name = value" lines of .meas
# Every name asked for must be there, and only those in optional may fail.
proc sim::measures {output wanted {optional {}}} {
    set lines [split $output \n]
    foreach index [lsearch -all -regexp $lines \
            {(?i)error|fatal|could not|cannot|can't|unable|not found|undefined|aborted|too small|no such|failed|singular}] {
        set line [string trim [lindex $lines $index]]
        if {([regexp {^Error: measure\s+(\w+)\s} $line - name]
                || [regexp {^\.?meas\s+tran\s+(\w+)\s.*failed!$} $line - name])
                && [string tolower $name] in $optional} {
            continue
        }
        error "ngspice reports: [string range $line 0 119]"
    }
    set values [dict create]
    foreach line $lines {
        if {[regexp {^\s*([a-z]\w*)\s*=\s*(\S+)} $line - name value] && $name in $wanted} {
            if {![string is double -strict $value]} {
                error "measure $name is garbled: '$value'"
            }
            if {[dict exists $values $name]} {
                error "measure $name is printed twice"
            }
            dict set values $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $values $name] && $name ni $optional} {
            error "measure $name is missing"
        }
    }
    return $values
}

# names of the measures a deck asks for
proc sim::asked {deck} {
    lmap {- name} [regexp -all -inline -line {^\.meas\s+tran\s+(\w+)} $deck] {string tolower $name}
}
