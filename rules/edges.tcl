# Kit band edges in um from the cell's origin, measured by rules/kit_edges.py
# in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds,
# cells sky130_fd_sc_hd__tapvpwrvgnd_1 and sky130_fd_sc_hd__dfbbp_1.
# xleft and xright are the reach past the areaid.standardc box.

namespace eval ::ibrel::rules {
    variable edge {
        sky130_fd_sc_hd__tapvpwrvgnd_1 {
            nwell {ybottom 1.305 ytop 2.91 xleft 0.19 xright 0.19}
            nsdm {ybottom -0.19 ytop 2.53 xleft 0 xright 0}
            psdm {ybottom 0.19 ytop 2.91 xleft 0 xright 0}
            hvtp {ybottom 1.25 ytop 2.72 xleft 0 xright 0}
            areaid.standardc {ybottom 0 ytop 2.72 xleft 0 xright 0}
        }
        sky130_fd_sc_hd__dfbbp_1 {
            nwell {ybottom 1.305 ytop 2.91 xleft 0.19 xright 0.19}
            nsdm {ybottom -0.19 ytop 1.015 xleft 0 xright 0}
            psdm {ybottom 1.355 ytop 2.91 xleft 0 xright 0}
            hvtp {ybottom 1.25 ytop 2.72 xleft 0 xright 0}
            areaid.standardc {ybottom 0 ytop 2.72 xleft 0 xright 0}
        }
    }

    # The tap cell has no nsdm or psdm band. Its implants swap around its two
    # tap diffusions, so band fails on those layers. The template takes them
    # from dfbbp_1, whose bands most of the kit's cells share.
    variable template_cell {
        nsdm sky130_fd_sc_hd__dfbbp_1
        psdm sky130_fd_sc_hd__dfbbp_1
    }

    proc band {layer} {
        variable edge
        set first ""
        dict for {cell layers} $edge {
            if {![dict exists $layers $layer]} {
                error "no $layer edges for $cell in the edge table"
            }
            set edges [dict get $layers $layer]
            if {$first eq ""} {
                set first $cell
                set reference $edges
                continue
            }
            foreach key {ybottom ytop xleft xright} {
                if {[dict get $edges $key] != [dict get $reference $key]} {
                    error "$first and $cell disagree on $layer: {$reference} and {$edges}"
                }
            }
        }
        if {$first eq ""} {
            error "the edge table is empty"
        }
        return [dict values $reference]
    }

    proc template_band {layer} {
        variable edge
        variable template_cell
        if {![dict exists $template_cell $layer]} {
            return [band $layer]
        }
        return [dict values [dict get $edge [dict get $template_cell $layer] $layer]]
    }
}
