# ============================================================================
#  search.tcl    bracketed secant search for constraint edges
# ============================================================================

namespace eval jeml::search {
    namespace export *

    # times an end that lies on the wrong side of the edge is moved outwards
    variable widenings 3
}

# ---- one search ------------------------------------------------------------------

# A search for the point between PASS and FAIL at which a measure crosses its
# limit. A point passes when its measure is at most the limit, which is
# ALLOWANCE, or ALLOWANCE above the measure at its reference when RELATIVE is
# set. The reference is PASS unless -reference gives a point of its own,
# which is then measured with the first two ends. The search ends when the
# bracket is at most TOLERANCE wide and gives its passing end, or fails once
# it has spent COUNT runs. -widenings sets how often an end that lies on the
# wrong side may be moved out.
proc jeml::search::create {name pass fail allowance tolerance count {relative 0} args} {
    variable widenings
    set reference {}
    set moves $widenings
    foreach {option value} $args {
        switch -- $option {
            -reference { set reference $value }
            -widenings { set moves $value }
            default    { error "search $name: unknown option '$option'" }
        }
    }
    foreach {word value} [list pass $pass fail $fail allowance $allowance tolerance $tolerance] {
        if {![string is double -strict $value]} {
            error "search $name: $word '$value' is no number"
        }
    }
    if {$reference ne {} && ![string is double -strict $reference]} {
        error "search $name: reference '$reference' is no number"
    }
    if {$pass == $fail} {
        error "search $name: both its ends are at $pass"
    }
    if {$allowance <= 0 || $tolerance <= 0} {
        error "search $name: allowance $allowance and tolerance $tolerance must be positive"
    }
    if {![string is integer -strict $count] || $count < 3} {
        error "search $name: a limit of '$count' runs leaves no step between its ends"
    }
    if {![string is integer -strict $moves] || $moves < 0} {
        error "search $name: '$moves' widenings is no count"
    }
    return [dict create name $name pass $pass fail $fail allowance $allowance limit $allowance \
        tolerance $tolerance count $count relative $relative reference $reference widenings $moves \
        state ends runs 0 widened 0 f_pass {} f_fail {} stale {} halve 0 history {} result {}]
}

# A search that waits for the finished searches SEEDS, from which the
# characteriser sets its ends.
proc jeml::search::waiting {name seeds} {
    return [dict create name $name state waiting seeds $seeds runs 0 history {}]
}

# The middle of the last bracket of a finished search, as the seed of
# another.
proc jeml::search::estimate {search} {
    if {[dict get $search state] ne "done"} {
        error "search [dict get $search name] has not finished, so it seeds no other"
    }
    return [expr {0.5 * ([dict get $search pass] + [dict get $search fail])}]
}

# The points still to be measured: both ends, a moved end, or one step.
proc jeml::search::points {search} {
    switch -- [dict get $search state] {
        ends    {
            set ends [list [dict get $search pass] [dict get $search fail]]
            if {[dict get $search reference] ne {}} {
                return [list [dict get $search reference] {*}$ends]
            }
            return $ends
        }
        pass    { return [list [dict get $search pass]] }
        fail    { return [list [dict get $search fail]] }
        steps   { return [list [step $search]] }
        default { return {} }
    }
}

# Illinois step, the secant point of the two ends. It falls back to the
# middle where the last step failed to halve the bracket, and where the
# secant point would land on an end.
proc jeml::search::step {search} {
    set x0 [dict get $search pass]
    set x1 [dict get $search fail]
    set middle [expr {0.5 * ($x0 + $x1)}]
    if {[dict get $search halve]} {
        return $middle
    }
    set f0 [dict get $search f_pass]
    set f1 [dict get $search f_fail]
    set x [expr {$x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}]
    set guard [expr {0.25 * [dict get $search tolerance]}]
    if {$x <= min($x0, $x1) + $guard || $x >= max($x0, $x1) - $guard} {
        return $middle
    }
    return $x
}

# The measure less its limit, held within the allowance either way, so that a
# measure that steps from one level to another puts the secant point near
# the middle of the bracket.
proc jeml::search::excess {search value} {
    set allowance [dict get $search allowance]
    set excess [expr {$value - [dict get $search limit]}]
    return [expr {max(-$allowance, min($allowance, $excess))}]
}

# Takes the MEASURES of the points that points gave, in their order.
proc jeml::search::update {search measures} {
    set name [dict get $search name]
    set asked [points $search]
    if {![llength $asked]} {
        error "search $name has finished and takes no more measures"
    }
    if {[llength $measures] != [llength $asked]} {
        error "search $name: [llength $measures] measures for [llength $asked] points"
    }
    foreach value $measures {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "search $name: measure '$value' is no number"
        }
    }
    foreach x $asked value $measures {
        dict lappend search history [list $x $value]
    }
    dict incr search runs [llength $measures]

    switch -- [dict get $search state] {
        ends {
            if {[dict get $search reference] ne {}} {
                lassign $measures at_reference at_pass at_fail
            } else {
                lassign $measures at_pass at_fail
                set at_reference $at_pass
            }
            if {[dict get $search relative]} {
                dict set search limit [expr {$at_reference + [dict get $search allowance]}]
            }
            dict set search f_pass [excess $search $at_pass]
            dict set search f_fail [excess $search $at_fail]
            return [bracket $search]
        }
        pass {
            dict set search f_pass [excess $search [lindex $measures 0]]
            return [bracket $search]
        }
        fail {
            dict set search f_fail [excess $search [lindex $measures 0]]
            return [bracket $search]
        }
    }

    # Illinois: an end kept twice running has its excess halved
    set x [lindex $asked 0]
    set f [excess $search [lindex $measures 0]]
    set before [expr {abs([dict get $search fail] - [dict get $search pass])}]
    if {$f <= 0} {
        dict set search pass $x
        dict set search f_pass $f
        if {[dict get $search stale] eq "fail"} {
            dict set search f_fail [expr {0.5 * [dict get $search f_fail]}]
        }
        dict set search stale fail
    } else {
        dict set search fail $x
        dict set search f_fail $f
        if {[dict get $search stale] eq "pass"} {
            dict set search f_pass [expr {0.5 * [dict get $search f_pass]}]
        }
        dict set search stale pass
    }
    set after [expr {abs([dict get $search fail] - [dict get $search pass])}]
    dict set search halve [expr {$after > 0.5 * $before}]
    return [finish $search]
}

# With both ends measured: on to the steps when the edge lies between them,
# else the wrong end is moved outwards by twice the bracket's width, and the
# point it leaves becomes the other end.
proc jeml::search::bracket {search} {
    set widenings [dict get $search widenings]
    set name [dict get $search name]
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    set f_pass [dict get $search f_pass]
    set f_fail [dict get $search f_fail]
    if {$f_pass <= 0 && $f_fail > 0} {
        dict set search state steps
        return [finish $search]
    }
    if {$f_pass > 0 && $f_fail <= 0} {
        error [format "search %s does not bracket its edge: it fails at %.4g ps and passes at %.4g ps, the wrong way round" \
            $name [expr {$pass * 1e12}] [expr {$fail * 1e12}]]
    }
    if {[dict get $search widened] >= $widenings} {
        set side [expr {$f_pass > 0 ? "fails" : "passes"}]
        error [format "search %s does not bracket its edge: it %s at both %.4g and %.4g ps after moving an end out %d times" \
            $name $side [expr {$pass * 1e12}] [expr {$fail * 1e12}] $widenings]
    }
    if {[dict get $search runs] >= [dict get $search count]} {
        return [finish $search]
    }
    dict incr search widened
    set width [expr {$pass - $fail}]
    if {$f_pass > 0} {
        dict set search fail $pass
        dict set search f_fail $f_pass
        dict set search pass [expr {$pass + 2.0 * $width}]
        dict set search state pass
    } else {
        dict set search pass $fail
        dict set search f_pass $f_fail
        dict set search fail [expr {$fail - 2.0 * $width}]
        dict set search state fail
    }
    return $search
}

proc jeml::search::finish {search} {
    set width [expr {abs([dict get $search fail] - [dict get $search pass])}]
    if {[dict get $search state] eq "steps" && $width <= [dict get $search tolerance]} {
        dict set search state done
        dict set search result [dict get $search pass]
        return $search
    }
    if {[dict get $search runs] >= [dict get $search count]} {
        error [format "search %s reached its limit of %d runs with the edge still between %.4g and %.4g ps, wider than its tolerance of %.4g ps" \
            [dict get $search name] [dict get $search count] [expr {[dict get $search pass] * 1e12}] \
            [expr {[dict get $search fail] * 1e12}] [expr {[dict get $search tolerance] * 1e12}]]
    }
    return $search
}

proc jeml::search::result {search} {
    if {[dict get $search state] ne "done"} {
        error "search [dict get $search name] has not finished"
    }
    return [dict get $search result]
}

# ---- many searches in rounds ----------------------------------------------------------

# Runs SEARCHES, a dict of name to search, in rounds. Each round hands every
# point still wanted to EVALUATE, with the round's number, as one list of
# {name point}, and takes back a dict of name to its measures in the same
# order. A waiting search is handed to START with the dict of searches once
# its seeds have finished, and START returns it with its ends set. Returns
# the dict of finished searches.
proc jeml::search::rounds {searches evaluate {start {}}} {
    set round 0
    while 1 {
        dict for {name search} $searches {
            if {[dict get $search state] ne "waiting"} {
                continue
            }
            set ready 1
            foreach seed [dict get $search seeds] {
                if {![dict exists $searches $seed]} {
                    error "search $name waits for $seed, which is no search"
                }
                if {[dict get $searches $seed state] ne "done"} {
                    set ready 0
                }
            }
            if {$ready} {
                if {$start eq {}} {
                    error "search $name waits for seeds, and nothing starts it"
                }
                dict set searches $name [{*}$start $name $search $searches]
            }
        }
        set wanted {}
        dict for {name search} $searches {
            foreach x [points $search] {
                lappend wanted [list $name $x]
            }
        }
        if {![llength $wanted]} {
            dict for {name search} $searches {
                if {[dict get $search state] eq "waiting"} {
                    error "search $name still waits for [join [dict get $search seeds] {, }]"
                }
            }
            return $searches
        }
        incr round
        set measured [{*}$evaluate $round $wanted]
        dict for {name search} $searches {
            if {![llength [points $search]]} {
                continue
            }
            if {![dict exists $measured $name]} {
                error "search $name: round $round measured none of its points"
            }
            dict set searches $name [update $search [dict get $measured $name]]
        }
    }
}
