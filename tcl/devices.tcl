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

    # terminal order of the kit's subcircuits
    variable terminals {
        npn13G2 {c b e bn}
        rppd    {1 2 bn}
        rsil    {1 2 bn}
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
                if {![dict exists $params $key]} {
                    error "$name: $kind needs $key"
                }
                if {![string is double -strict [dict get $params $key]]} {
                    error "$name: $kind $key '[dict get $params $key]' is no number"
                }
                if {![jeml::template::on_grid [dict get $params $key]]} {
                    error "$name: $kind $key [dict get $params $key] um is off the 5 nm grid"
                }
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

# ---- SPICE ---------------------------------------------------------------------

proc jeml::devices::spice_params {kind params} {
    variable npn_le
    variable npn_we
    switch -- $kind {
        npn13G2 {
            return "Nx=[dict get $params Nx] le=${npn_le}u we=${npn_we}u"
        }
        rppd -
        rsil {
            return "w=[dict get $params w]u l=[dict get $params l]u"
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
    }
}

# Orientation as Magic's getcell names it; 90 turns clockwise.
proc jeml::devices::orient {orientation x y} {
    switch -- $orientation {
        0   {return [list $x $y]}
        90  {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
    }
    error "orientation '$orientation' is not one of 0 90 180 270"
}

proc jeml::devices::place_rect {rect orientation x y} {
    lassign $rect x0 y0 x1 y1
    lassign [orient $orientation $x0 $y0] ax ay
    lassign [orient $orientation $x1 $y1] bx by
    return [list [expr {min($ax, $bx) + $x}] [expr {min($ay, $by) + $y}] \
                 [expr {max($ax, $bx) + $x}] [expr {max($ay, $by) + $y}]]
}
