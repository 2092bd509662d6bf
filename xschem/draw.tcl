# Draw a cell or a topology study candidate as an xschem schematic from its
# gate list, each gate pull-up over pull-down with its devices joined by wires.
# A network is a device {p|n NET W ?L?}, a series stack {s ...} listed top to
# bottom, a parallel group {par ...}, or inside a stack a named junction
# {tap NET}.

namespace eval draw {
    # grid of one device, in xschem units
    variable cell_width 180
    variable cell_height 100
    variable terminal 100
    variable output_row 400
    variable gap 60
    variable stage_gap 120
    variable minimum_nfet 0.42
}

proc draw::reset {} {
    variable lines {}
    variable x 400
    variable count
    array unset count
    array set count {MP 0 MN 0 l 0 p 0}
    variable pins {}
    variable stages {}
}

proc draw::emit {line} {
    variable lines
    lappend lines $line
}

proc draw::next {prefix} {
    variable count
    incr count($prefix)
}

proc draw::label {x y net right} {
    emit "C {lab_pin.sym} $x $y 0 $right {name=l[next l] sig_type=std_logic lab=$net}"
}

proc draw::wire {x1 y1 x2 y2} {
    if {$x1 != $x2 || $y1 != $y2} {
        emit "N $x1 $y1 $x2 $y2 {}"
    }
}

proc draw::check_device {device} {
    lassign $device kind net width length
    if {$kind ni {p n} || [llength $device] ni {3 4} || ![string is double -strict $width]
            || ($length ne "" && ![string is double -strict $length])} {
        error "device '$device' is not {p|n NET W ?L?}"
    }
}

# width and height of a network
proc draw::size {network} {
    variable cell_width
    variable cell_height
    set rest [lrange $network 1 end]
    switch -- [lindex $network 0] {
        p - n {
            check_device $network
            return [list $cell_width $cell_height]
        }
        tap {
            return {0 0}
        }
        s {
            set width 0
            set height 0
            foreach item $rest {
                lassign [size $item] w h
                set width [expr {max($width, $w)}]
                incr height $h
            }
            return [list $width $height]
        }
        par {
            set width 0
            set height 0
            foreach item $rest {
                lassign [size $item] w h
                incr width $w
                set height [expr {max($height, $h)}]
            }
            return [list $width $height]
        }
    }
    error "network '$network' is not a device, s, par or tap"
}

proc draw::device {device x0 y0} {
    variable terminal
    variable minimum_nfet
    lassign $device kind net width length
    if {$length eq ""} {
        set length 0.15
    }
    set ox [expr {$x0 + $terminal - 20}]
    set oy [expr {$y0 + 50}]
    if {$kind eq "p"} {
        set symbol sky130_fd_pr/pfet_01v8_hvt.sym
        set model pfet_01v8_hvt
        set name MP[next MP]
        set body VPB
    } else {
        set symbol sky130_fd_pr/nfet_01v8.sym
        set model [expr {$width < $minimum_nfet ? "special_nfet_01v8" : "nfet_01v8"}]
        set name MN[next MN]
        set body VNB
    }
    emit "C {$symbol} $ox $oy 0 0 {name=$name\nL=$length\nW=$width\nnf=1\nmult=1\nmodel=$model\nspiceprefix=X\n}"
    set channel [expr {$x0 + $terminal}]
    wire $channel $y0 $channel [expr {$oy - 30}]
    wire $channel [expr {$oy + 30}] $channel [expr {$y0 + 100}]
    wire [expr {$ox - 20}] $oy [expr {$ox - 40}] $oy
    label [expr {$ox - 40}] $oy $net 0
    wire $channel $oy [expr {$channel + 30}] $oy
    label [expr {$channel + 30}] $oy $body 1
}

# draw a network with its top terminal at (x0 + terminal, y0)
proc draw::network {network x0 y0} {
    variable terminal
    set rest [lrange $network 1 end]
    switch -- [lindex $network 0] {
        p - n {
            device $network $x0 $y0
        }
        s {
            set y $y0
            foreach item $rest {
                if {[lindex $item 0] eq "tap"} {
                    if {$y == $y0 || $item eq [lindex $rest end]} {
                        error "a tap stands between two devices of a stack"
                    }
                    label [expr {$x0 + $terminal}] $y [lindex $item 1] 1
                    continue
                }
                network $item $x0 $y
                incr y [lindex [size $item] 1]
            }
        }
        par {
            lassign [size $network] - height
            set x $x0
            set previous ""
            foreach item $rest {
                lassign [size $item] w h
                network $item $x $y0
                set here [expr {$x + $terminal}]
                wire $here [expr {$y0 + $h}] $here [expr {$y0 + $height}]
                if {$previous ne ""} {
                    wire $previous $y0 $here $y0
                    wire $previous [expr {$y0 + $height}] $here [expr {$y0 + $height}]
                }
                set previous $here
                incr x $w
            }
        }
        tap {
            error "a tap stands only inside a stack"
        }
    }
}

# commands of a description
proc draw::pins {list} {
    variable pins
    foreach {name direction} $list {
        if {$direction ni {in out io}} {
            error "pin $name has direction $direction, not in, out or io"
        }
    }
    set pins $list
}

proc draw::stage {title body} {
    variable x
    variable output_row
    variable stage_gap
    emit "T {$title} $x [expr {$output_row - 420}] 0 0 0.4 0.4 {}"
    namespace eval [namespace current] $body
    incr x $stage_gap
}

proc draw::gate {output pullup pulldown args} {
    variable x
    variable output_row
    variable terminal
    variable gap
    set options [dict merge {-top VPWR -bottom VGND} $args]
    if {[dict size $options] != 2} {
        error "gate $output takes only -top and -bottom"
    }
    lassign [size $pullup] up_width up_height
    lassign [size $pulldown] down_width down_height
    set top [expr {$output_row - $up_height}]
    network $pullup $x $top
    network $pulldown $x $output_row
    label [expr {$x + $terminal}] $top [dict get $options -top] 0
    label [expr {$x + $terminal}] [expr {$output_row + $down_height}] [dict get $options -bottom] 0
    set width [expr {max($up_width, $down_width)}]
    set end [expr {$x + $width}]
    wire [expr {$x + $terminal}] $output_row $end $output_row
    label $end $output_row $output 1
    set x [expr {$end + $gap}]
}

# a transmission gate from net a down to net b
proc draw::tgate {a b nfet pfet} {
    variable x
    variable output_row
    variable terminal
    variable gap
    set pair [list par $nfet $pfet]
    lassign [size $pair] width height
    set top [expr {$output_row - $height / 2}]
    network $pair $x $top
    label [expr {$x + $terminal}] $top $a 0
    label [expr {$x + $terminal}] [expr {$top + $height}] $b 0
    set x [expr {$x + $width + $gap}]
}

proc draw::schematic {description} {
    reset
    namespace eval [namespace current] [list source $description]
    variable pins
    variable lines
    if {[llength $pins] == 0} {
        error "$description names no pins"
    }
    set body $lines
    set lines {}
    set y 0
    foreach {name direction} $pins {
        set symbol [dict get {in ipin.sym out opin.sym io iopin.sym} $direction]
        emit "C {$symbol} 120 $y 0 0 {name=p[next p] lab=$name}"
        incr y 40
    }
    set header [list \
        "* Generated by xschem/draw.tcl from [file tail $description]; edit that, not this file." \
        "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    join [concat $header $lines $body] \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh xschem/draw.tcl DESCRIPTION SCHEMATIC"
        exit 2
    }
    lassign $argv description schematic
    if {[catch {draw::schematic $description} text]} {
        puts stderr "draw: $description: $text"
        exit 1
    }
    set stream [open $schematic w]
    puts $stream $text
    close $stream
}
