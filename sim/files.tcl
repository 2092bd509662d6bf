# Files the benches read and write.

namespace eval ::sim {
    namespace export slurp spit
}

proc sim::slurp {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc sim::spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}
