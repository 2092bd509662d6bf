# Tables and the commit label of the reports.

namespace eval ::sim {}

# reStructuredText simple table
proc sim::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [string trimright [join [lmap width $widths cell $header {format %-*s $width $cell}] "  "]] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    join $lines \n
}

# The commit a report is made on, with a word where tracked files differ.
proc sim::commit {} {
    set commit [exec git -C $::sim::root rev-parse --short HEAD]
    if {[exec git -C $::sim::root status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}
