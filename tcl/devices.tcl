# ============================================================================
#  devices.tcl    kit devices: parameters, terminals, outlines
# ============================================================================

namespace eval jeml::devices {
    namespace export *

    # npn13G2 emitter size and finger step of the SG13_dev PCell, um
    variable npn_le    0.90
    variable npn_we    0.07
    variable npn_step  1.85
    variable npn_nx    {1 10}

    # poly resistors: least width (SG13G2 Layout Rules, Rppd.a and Rsil.a),
    # least length (model), head contact past the body end and outline
    # margins (Magic generator), um.  Magic writes rppd without EXTBlock, so
    # the GDS step adds it; its rsil already has one.
    variable resistors {
        rppd {wmin 0.50 lmin 0.50 head 0.28 side 0.20 end 0.61 extblock 1}
        rsil {wmin 0.50 lmin 0.50 head 0.20 side 0.18 end 0.53 extblock 0}
    }

    # thick-oxide MOS: least gate length (SG13G2 Layout Rules, Gat.a3 and
    # Gat.a4) and least finger width (Act.a), um.  Magic's generator centres
    # each finger, so finger width and length stay on a 10 nm grid.
    variable mos {
        sg13_hv_nmos {lmin 0.45 rule Gat.a3 well 0}
        sg13_hv_pmos {lmin 0.40 rule Gat.a4 well 1}
    }
    variable finger_wmin  0.15

    # With more fingers every source gets a via, and the gate bar must clear
    # its Metal1 pad by M1.b, which takes this finger width.
    variable strap_wmin   0.40

    # rules of the kit's Magic ruleset that place fingers and contacts, um
    variable gate_to_diffcont  0.19
    variable gate_to_polycont  0.22
    variable gate_extension    0.18
    variable diff_surround     0.07
    variable metal_surround    0.05
    variable contact_half      0.08
    variable pad_half          0.15

    # A finger narrower than a contact's diffusion is drawn as a dogbone,
    # with its contacts 0.03 um further out.  Under 0.16 um the generator's
    # rounding moves the gate contact out by 0.01 um as well.
    variable dogbone  {width 0.30 shift 0.03}
    variable narrow   {width 0.16 shift 0.01}

    # ThickGateOx past the active (TGO.a, at least TGO.f wide; a dogbone's
    # comes out larger) and NWell past the PMOS active (NW.c1), um
    variable tgo          {margin 0.27 half 0.43}
    variable tgo_dogbone  {margin 0.28 half 0.80}
    variable well_margin  0.62

    # Straps of a device with more fingers, um.  The drain bar keeps M1.b
    # from a 0.30 um wire along the drain point, and the Metal1 under each
    # source via is widened to the least Metal1 area (M1.d).
    variable bar_width     0.26
    variable metal1_space  0.18
    variable wire_half     0.15
    variable source_pad    {0.36 0.29}

    # MIM capacitor, um: MIM.a allows 1.14 um, but Magic's generator draws
    # no side under 2.00 um or over 30.0 um.  The stacks down to the Metal3
    # pads follow MIM.c (Metal5 margin), TM1.a (TopMetal1 tab), TV1.a
    # (TopVia1), TV1.c and TV1.d (its Metal5 and TopMetal1 enclosure).
    variable cmim {
        wmin      2.00
        wmax     30.0
        margin    0.60
        tab       1.64
        gap       0.30
        via       0.42
        enclosure 0.10
        cover     0.42
    }

    # terminal order of the kit's subcircuits
    variable terminals {
        npn13G2      {c b e bn}
        rppd         {1 2 bn}
        rsil         {1 2 bn}
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
        cap_cmim     {1 2}
    }
}

proc jeml::devices::kinds {} {
    variable terminals
    return [dict keys $terminals]
}

proc jeml::devices::terminals {kind} {
    variable terminals
    if {![dict exists $terminals $kind]} {
        error "unknown device kind '$kind' (known: [join [kinds] {, }])"
    }
    return [dict get $terminals $kind]
}

# Whether the GDS step must add EXTBlock to this kind's cells.
proc jeml::devices::needs_extblock {kind} {
    variable resistors
    terminals $kind
    return [expr {[dict exists $resistors $kind] && [dict get $resistors $kind extblock]}]
}

# ---- parameters ----------------------------------------------------------------

proc jeml::devices::check_params {name kind params} {
    variable npn_nx
    variable resistors
    variable mos
    variable finger_wmin
    variable strap_wmin
    variable cmim
    if {[llength $params] % 2} {
        error "$name: parameters '$params' are not name and value pairs"
    }
    switch -- $kind {
        npn13G2 {
            set allowed {Nx}
            if {![dict exists $params Nx]} {
                error "$name: npn13G2 needs Nx"
            }
            set nx [dict get $params Nx]
            lassign $npn_nx least most
            if {![string is integer -strict $nx] || $nx < $least || $nx > $most} {
                error "$name: Nx '$nx' is outside $least to $most"
            }
        }
        rppd -
        rsil {
            set allowed {w l}
            foreach key {w l} {
                size_param $name $kind $params $key 5
            }
            set rule [string totitle $kind].a
            set least [dict get $resistors $kind wmin]
            if {[dict get $params w] < $least} {
                error "$name: $kind w [dict get $params w] um is below $rule ($least um)"
            }
            set least [dict get $resistors $kind lmin]
            if {[dict get $params l] < $least} {
                error "$name: $kind l [dict get $params l] um is below the model's lmin ($least um)"
            }
        }
        sg13_hv_nmos -
        sg13_hv_pmos {
            set allowed {w l ng}
            foreach key $allowed {
                if {![dict exists $params $key]} {
                    error "$name: $kind needs $key"
                }
            }
            set ng [dict get $params ng]
            if {![string is integer -strict $ng] || $ng < 1} {
                error "$name: $kind ng '$ng' is not a whole number of 1 or more"
            }
            size_param $name $kind $params w 5
            size_param $name $kind $params l 10
            if {[jeml::template::nm [dict get $params w]] % (10 * $ng)} {
                error "$name: $kind finger width (w / ng = [dict get $params w] / $ng um) is off the 10 nm grid"
            }
            set least [dict get $mos $kind lmin]
            if {[jeml::template::nm [dict get $params l]] < [jeml::template::nm $least]} {
                error "$name: $kind l [dict get $params l] um is below [dict get $mos $kind rule] ($least um)"
            }
            set finger [jeml::template::nm [finger_width $params]]
            if {$finger < [jeml::template::nm $finger_wmin]} {
                error "$name: $kind finger width [jeml::template::um $finger] um (w / ng) is below Act.a ($finger_wmin um)"
            }
            if {$ng > 1 && $finger < [jeml::template::nm $strap_wmin]} {
                error "$name: $kind finger width [jeml::template::um $finger] um is below $strap_wmin um,\
                    which the source via of a device with $ng fingers needs"
            }
        }
        cap_cmim {
            set allowed {w l}
            foreach key $allowed {
                size_param $name $kind $params $key 10
            }
            foreach key $allowed {
                set value [dict get $params $key]
                if {[jeml::template::nm $value] < [jeml::template::nm [dict get $cmim wmin]]} {
                    error "$name: cap_cmim $key $value um is below [dict get $cmim wmin] um,\
                        the least side that Magic's generator draws (MIM.a allows 1.14 um)"
                }
                if {[jeml::template::nm $value] > [jeml::template::nm [dict get $cmim wmax]]} {
                    error "$name: cap_cmim $key $value um is above [dict get $cmim wmax] um,\
                        the largest side that Magic's generator draws"
                }
            }
        }
        default {
            terminals $kind
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $allowed} {
            error "$name: $kind has no parameter '$key'"
        }
    }
}

# A size in um: present, a number, and on a grid of STEP nm.
proc jeml::devices::size_param {name kind params key step} {
    if {![dict exists $params $key]} {
        error "$name: $kind needs $key"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "$name: $kind $key '$value' is no number"
    }
    if {[jeml::template::nm $value] % $step} {
        error "$name: $kind $key $value um is off the $step nm grid"
    }
    return $value
}

proc jeml::devices::finger_width {params} {
    return [expr {[dict get $params w] / double([dict get $params ng])}]
}

# ---- SPICE ---------------------------------------------------------------------

proc jeml::devices::spice_params {kind params} {
    variable npn_le
    variable npn_we
    switch -- $kind {
        npn13G2 {
            return "Nx=[dict get $params Nx] le=${npn_le}u we=${npn_we}u"
        }
        rppd -
        rsil -
        cap_cmim {
            return "w=[dict get $params w]u l=[dict get $params l]u"
        }
        sg13_hv_nmos -
        sg13_hv_pmos {
            return "w=[dict get $params w]u l=[dict get $params l]u ng=[dict get $params ng]"
        }
    }
}

# ---- geometry ------------------------------------------------------------------

# Rectangles are {x0 y0 x1 y1} in um around the device origin, before orientation.

proc jeml::devices::npn_span {nx} {
    variable npn_step
    return [expr {$npn_step * ($nx - 1)}]
}

# Pin shapes of the SG13_dev npn13G2 PCell; the build compares them with the drawn cell.
proc jeml::devices::npn_pins {nx} {
    set span [npn_span $nx]
    set collector_top [expr {$nx == 1 ? 1.25 : 1.46}]
    set collector_bottom [expr {$nx == 1 ? 1.01 : 1.02}]
    return [list \
        c [list metal1 -0.925 $collector_bottom [expr {0.925 + $span}] $collector_top] \
        b [list metal1 -0.975 -1.26 [expr {0.975 + $span}] -1.02] \
        e [list metal2 -0.745 -0.785 [expr {0.745 + $span}] 0.77]]
}

# ---- thick-oxide MOS -------------------------------------------------------------

# Places of Magic's MOS generator as the layout step calls it: gate contacts
# on top, no vias.  The generator centres the drawn box, so the fingers sit
# at y0 rather than at 0.
proc jeml::devices::mos_geometry {params} {
    variable gate_to_diffcont
    variable gate_to_polycont
    variable gate_extension
    variable diff_surround
    variable metal_surround
    variable contact_half
    variable pad_half
    variable dogbone
    variable narrow
    variable tgo
    variable tgo_dogbone
    set ng [dict get $params ng]
    set l [dict get $params l]
    set finger [finger_width $params]
    set half [expr {$finger / 2.0}]
    set active_half [expr {max($half, $pad_half)}]

    # contact offsets and ThickGateOx
    set to_diff $gate_to_diffcont
    set thick_margin [dict get $tgo margin]
    set thick_half [expr {max($active_half + $thick_margin, [dict get $tgo half])}]
    if {$finger < [dict get $dogbone width]} {
        set to_diff [expr {$to_diff + [dict get $dogbone shift]}]
        set thick_margin [dict get $tgo_dogbone margin]
        set thick_half [dict get $tgo_dogbone half]
    }
    set to_poly $gate_to_polycont
    if {$finger < [dict get $narrow width]} {
        set to_poly [expr {$to_poly + [dict get $narrow shift]}]
    }

    # contact columns, drain first
    set pitch [expr {$l + 2 * $to_diff}]
    set y0 [expr {-($to_poly + $pad_half - $gate_extension) / 2.0}]
    set columns {}
    for {set index 0} {$index <= $ng} {incr index} {
        lappend columns [expr {($index - $ng / 2.0) * $pitch}]
    }

    return [dict create \
        ng           $ng \
        y0           $y0 \
        columns      $columns \
        column_half  [expr {max($half - $diff_surround, $contact_half)}] \
        column_side  [expr {$contact_half + $metal_surround}] \
        gate_x       [expr {-($ng - 1) * $pitch / 2.0}] \
        gate_y       [expr {$y0 + $half + $to_poly}] \
        active       [list [expr {$ng * $pitch / 2.0 + $pad_half}] $active_half] \
        poly         [list [expr {$y0 - $half - $gate_extension}] [expr {$y0 + $half + $to_poly + $pad_half}]] \
        thick        [list $thick_margin $thick_half]]
}

# Straps the layout step adds to a device with more fingers: a Metal1 bar
# under the drains, and a via on each source with a Metal2 bar along them.
# Returns {shapes vias}, shapes as {layer x0 y0 x1 y1}, vias as {kind x y}.
proc jeml::devices::mos_straps {params} {
    variable bar_width
    variable metal1_space
    variable wire_half
    variable source_pad
    set geometry [mos_geometry $params]
    if {[dict get $geometry ng] == 1} {
        return {{} {}}
    }
    set y0 [dict get $geometry y0]
    set side [dict get $geometry column_side]
    lassign [dict get $jeml::layout::via_pad via1 metal2] strap_width strap_height
    lassign $source_pad pad_width pad_height
    set column_bottom [expr {$y0 - [dict get $geometry column_half]}]
    set top [expr {$y0 - max([dict get $geometry column_half], $wire_half, $pad_height / 2.0) - $metal1_space}]
    set bottom [expr {$top - $bar_width}]

    set shapes {}
    set vias {}
    set drains {}
    set sources {}
    foreach x [dict get $geometry columns] {
        if {[llength $drains] == [llength $sources]} {
            lappend drains $x
            lappend shapes [list metal1 [expr {$x - $side}] $bottom [expr {$x + $side}] $column_bottom]
        } else {
            lappend sources $x
            lappend shapes [list metal1 [expr {$x - $pad_width / 2.0}] [expr {$y0 - $pad_height / 2.0}] \
                [expr {$x + $pad_width / 2.0}] [expr {$y0 + $pad_height / 2.0}]]
            lappend vias [list via1 $x $y0]
        }
    }
    lappend shapes [list metal1 [expr {[lindex $drains 0] - $side}] $bottom \
        [expr {[lindex $drains end] + $side}] $top]
    if {[llength $sources] > 1} {
        lappend shapes [list metal2 [expr {[lindex $sources 0] - $strap_width / 2.0}] \
            [expr {$y0 - $strap_height / 2.0}] [expr {[lindex $sources end] + $strap_width / 2.0}] \
            [expr {$y0 + $strap_height / 2.0}]]
    }
    return [list $shapes $vias]
}

proc jeml::devices::mos_outline {kind params} {
    variable mos
    variable well_margin
    set geometry [mos_geometry $params]
    set y0 [dict get $geometry y0]
    lassign [dict get $geometry active] active_x active_y
    lassign [dict get $geometry poly] poly_bottom poly_top
    lassign [dict get $geometry thick] thick_margin thick_half
    set x [expr {$active_x + $thick_margin}]
    set bottom [expr {min($poly_bottom, $y0 - $thick_half)}]
    set top [expr {max($poly_top, $y0 + $thick_half)}]
    foreach shape [lindex [mos_straps $params] 0] {
        set bottom [expr {min($bottom, [lindex $shape 2])}]
    }
    if {[dict get $mos $kind well]} {
        set x [expr {max($x, $active_x + $well_margin)}]
        set bottom [expr {min($bottom, $y0 - $active_y - $well_margin)}]
        set top [expr {max($top, $y0 + $active_y + $well_margin)}]
    }
    return [list [expr {-$x}] $bottom $x $top]
}

# The gate point sits 0.07 um above the bar's centre line, so that a 0.30 um
# wire ending on it keeps M1.b clear of the contacts below.  With more
# fingers the source is reached on Metal2.
proc jeml::devices::mos_terminal_point {kind params terminal} {
    set geometry [mos_geometry $params]
    set y0 [dict get $geometry y0]
    set columns [dict get $geometry columns]
    switch -- $terminal {
        d {return [list metal1 [lindex $columns 0] $y0]}
        g {return [list metal1 [dict get $geometry gate_x] [expr {[dict get $geometry gate_y] + 0.07}]]}
        s {
            set layer [expr {[dict get $geometry ng] == 1 ? "metal1" : "metal2"}]
            return [list $layer [lindex $columns 1] $y0]
        }
    }
    error "$kind has no drawn terminal '$terminal'"
}

# ---- drawn metal -------------------------------------------------------------------

# Metal that a device cell draws on the rails' and the bias track's layers,
# as {layer x0 y0 x1 y1} boxes before orientation.  Only the thick-oxide MOS
# (its Metal1) and the MIM capacitor (its Metal3 pads) are listed.
proc jeml::devices::metal_rects {kind params} {
    variable contact_half
    switch -- $kind {
        sg13_hv_nmos -
        sg13_hv_pmos {
            set geometry [mos_geometry $params]
            set side [dict get $geometry column_side]
            set bottom [expr {[dict get $geometry y0] - [dict get $geometry column_half]}]
            foreach shape [lindex [mos_straps $params] 0] {
                if {[lindex $shape 0] eq "metal1"} {
                    set bottom [expr {min($bottom, [lindex $shape 2])}]
                }
            }
            return [list [list metal1 \
                [expr {[lindex [dict get $geometry columns] 0] - $side}] $bottom \
                [expr {[lindex [dict get $geometry columns] end] + $side}] \
                [expr {[dict get $geometry gate_y] + $contact_half}]]]
        }
        cap_cmim {
            set half [expr {$jeml::layout::stack_pad / 2.0}]
            set found {}
            foreach pad {top_pad bottom_pad} {
                lassign [dict get [cmim_geometry $params] $pad] x y
                lappend found [list metal3 [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $half}] [expr {$y + $half}]]
            }
            return $found
        }
    }
    return {}
}

# ---- MIM capacitor -----------------------------------------------------------------

# Both plates are brought down to a Metal3 pad: the bottom plate (Metal5)
# through a via stack in its margin below the MIM, the top plate (TopMetal1)
# through a tab that reaches over a Metal5 island above the bottom plate.
proc jeml::devices::cmim_geometry {params} {
    variable cmim
    set half_w [expr {[dict get $params w] / 2.0}]
    set half_l [expr {[dict get $params l] / 2.0}]
    set margin [dict get $cmim margin]
    set island [expr {[dict get $cmim via] + 2 * [dict get $cmim enclosure]}]
    set plate_top [expr {$half_l + $margin}]
    set island_y [expr {$plate_top + [dict get $cmim gap] + $island / 2.0}]
    set tab_top [expr {$island_y + [dict get $cmim via] / 2.0 + [dict get $cmim cover]}]
    set tab_half [expr {[dict get $cmim tab] / 2.0}]
    set side [expr {max($half_w + $margin, $tab_half)}]
    return [dict create \
        bottom_pad  [list 0.0 [expr {-($half_l + $margin / 2.0)}]] \
        top_pad     [list 0.0 $island_y] \
        island      $island \
        tab         [list [expr {-$tab_half}] 0.0 $tab_half $tab_top] \
        outline     [list [expr {-$side}] [expr {-$plate_top}] $side $tab_top]]
}

# ---- outlines and terminal points --------------------------------------------------

proc jeml::devices::outline {kind params} {
    variable resistors
    switch -- $kind {
        npn13G2 {
            set span [npn_span [dict get $params Nx]]
            return [list -3.35 -3.33 [expr {3.35 + $span}] 3.78]
        }
        rppd -
        rsil {
            set x [expr {[dict get $params w] / 2.0 + [dict get $resistors $kind side]}]
            set y [expr {[dict get $params l] / 2.0 + [dict get $resistors $kind end]}]
            return [list -$x -$y $x $y]
        }
        sg13_hv_nmos -
        sg13_hv_pmos {
            return [mos_outline $kind $params]
        }
        cap_cmim {
            return [dict get [cmim_geometry $params] outline]
        }
    }
}

# Where a wire lands on a terminal: {layer x y}, before orientation.
proc jeml::devices::terminal_point {kind params terminal} {
    variable resistors
    switch -- $kind {
        npn13G2 {
            set pins [npn_pins [dict get $params Nx]]
            if {![dict exists $pins $terminal]} {
                error "npn13G2 has no drawn terminal '$terminal'"
            }
            lassign [dict get $pins $terminal] layer x0 y0 x1 y1
            return [list $layer [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
        rppd -
        rsil {
            set y [expr {[dict get $params l] / 2.0 + [dict get $resistors $kind head]}]
            switch -- $terminal {
                1 {return [list metal1 0.0 $y]}
                2 {return [list metal1 0.0 -$y]}
            }
            error "$kind has no drawn terminal '$terminal'"
        }
        sg13_hv_nmos -
        sg13_hv_pmos {
            return [mos_terminal_point $kind $params $terminal]
        }
        cap_cmim {
            set geometry [cmim_geometry $params]
            switch -- $terminal {
                1 {return [list metal3 {*}[dict get $geometry top_pad]]}
                2 {return [list metal3 {*}[dict get $geometry bottom_pad]]}
            }
            error "cap_cmim has no drawn terminal '$terminal'"
        }
    }
}

# Orientation as Magic's getcell names it; 90 turns clockwise, h mirrors left
# to right and v top to bottom.
proc jeml::devices::orient {orientation x y} {
    switch -- $orientation {
        0   {return [list $x $y]}
        90  {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
        h   {return [list [expr {-$x}] $y]}
        v   {return [list $x [expr {-$y}]]}
    }
    error "orientation '$orientation' is not one of 0 90 180 270 h v"
}

proc jeml::devices::place_rect {rect orientation x y} {
    lassign $rect x0 y0 x1 y1
    lassign [orient $orientation $x0 $y0] ax ay
    lassign [orient $orientation $x1 $y1] bx by
    return [list [expr {min($ax, $bx) + $x}] [expr {min($ay, $by) + $y}] \
                 [expr {max($ax, $bx) + $x}] [expr {max($ay, $by) + $y}]]
}
