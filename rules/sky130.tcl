# SKY130 rules and kit edges that the Ibrel cells rely on, in um and um2.
# Each rule entry gives the id as the Magic deck names it, the deck keyword,
# one layer that the deck line names and the value. The drawing scripts read
# values from here, and tests/rules.test holds them to the installed deck.

namespace eval ::ibrel::rules {
    variable rule [dict create]

    # diffusion
    dict set rule diff/tap.1   {kind width    layer *ndiff     value 0.15}
    dict set rule diff/tap.2   {kind edge4way layer allfetsstd value 0.42 stdcell_layer allfetsspecial stdcell 0.36}
    dict set rule diff/tap.3   {kind spacing  layer alldifflv  value 0.27}
    dict set rule diff/tap.8   {kind surround layer allnwell   value 0.18}
    dict set rule diff/tap.9   {kind spacing  layer allnwell   value 0.34}

    # poly
    dict set rule poly.1a {kind width    layer allpoly       value 0.15}
    dict set rule poly.2  {kind spacing  layer allpoly       value 0.21}
    dict set rule poly.4  {kind spacing  layer allpolynonfet value 0.075}
    dict set rule poly.7  {kind overhang layer *ndiff        value 0.25}
    dict set rule poly.8  {kind overhang layer allfetsstd    value 0.13}

    # local interconnect contact
    dict set rule licon.1   {kind width    layer ndc/li value 0.17}
    dict set rule licon.2   {kind spacing  layer allndiffcont value 0.17}
    dict set rule licon.5a  {kind surround layer ndc/a  value 0.04}
    dict set rule licon.5c  {kind surround layer ndc/a  value 0.06}
    dict set rule licon.8   {kind surround layer pc/a   value 0.05}
    dict set rule licon.8a  {kind surround layer pc/a   value 0.08}
    dict set rule licon.11  {kind spacing  layer nfet   value 0.055 stdcell_layer scnfet stdcell 0.05}
    dict set rule licon.14  {kind spacing  layer pc     value 0.19}

    # local interconnect
    dict set rule li.1  {kind width    layer *li     value 0.17}
    dict set rule li.3  {kind spacing  layer *locali value 0.17}
    dict set rule li.5  {kind surround layer pc/li   value 0.08}
    dict set rule li.6  {kind area     layer allli   value 0.0561}

    # li to metal1 contact
    dict set rule mcon.1 {kind width    layer mcon/m1 value 0.17}
    dict set rule mcon.2 {kind spacing  layer mcon/m1 value 0.19}
    dict set rule met1.4 {kind surround layer mcon/m1 value 0.03}
    dict set rule met1.5 {kind surround layer mcon/m1 value 0.06}

    # metal1
    dict set rule met1.1 {kind width   layer *m1   value 0.14}
    dict set rule met1.2 {kind spacing layer allm1 value 0.14}
    dict set rule met1.6 {kind area    layer allm1 value 0.083}

    # nwell
    dict set rule nwell.1  {kind width   layer allnwell value 0.84}
    dict set rule nwell.2a {kind spacing layer allnwell value 1.27}

    # latch-up: the reach of a tap, grown in the cifoutput drc style
    dict set rule LU.2 {kind tapreach layer ptap_missing value 15}
    dict set rule LU.3 {kind tapreach layer ntap_missing value 15}

    proc value {id {key value}} {
        variable rule
        if {![dict exists $rule $id $key]} {
            error "rule $id has no $key in the rule table"
        }
        return [dict get $rule $id $key]
    }
}

# Kit band edges in um from the cell's origin, measured by rules/kit_edges.py
# in the kit's libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds,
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

    # ybottom ytop xleft xright, whatever order the table gives them in
    proc edges {entry} {
        lmap key {ybottom ytop xleft xright} {dict get $entry $key}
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
        return [edges $reference]
    }

    proc template_band {layer} {
        variable edge
        variable template_cell
        if {![dict exists $template_cell $layer]} {
            return [band $layer]
        }
        return [edges [dict get $edge [dict get $template_cell $layer] $layer]]
    }
}
