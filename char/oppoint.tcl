# ============================================================================
#  oppoint.tcl    shared starting points of transient decks
# ============================================================================

namespace eval jeml::oppoint {
    namespace export *

    # op.txt of each point found, by the text of its deck
    variable found [dict create]
    variable count 0

    # the short transient whose first row is the starting point
    variable file op.txt
}

proc jeml::oppoint::reset {} {
    variable found
    variable count
    set found [dict create]
    set count 0
}

# ---- decks ----------------------------------------------------------------------

# The deck that finds where the transients of TEXT start: its netlist with
# every pwl source at its first value and no capacitor on the top level,
# then a transient one picosecond long. Its first row is the point that
# the deck's .ic and .nodeset give. A plain op would ignore .ic.
#
# Returns {} for a deck without a transient. Fails where an alter starts a
# pwl source elsewhere or changes anything but a pwl or a capacitor, because
# the transients would then not share their start.
proc jeml::oppoint::deck {text} {
    set netlist {}
    set starts [dict create]
    set controls {}
    set in_control 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$in_control} {
            if {[string equal -nocase $line .endc]} {
                set in_control 0
            } else {
                lappend controls $line
            }
            continue
        }
        if {[string equal -nocase $line .control]} {
            set in_control 1
            continue
        }
        if {$line eq {} || [string match {\**} $line] || [string equal -nocase $line .end]} {
            continue
        }
        if {[regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        if {[regexp -nocase {^(v\S*)\s+(\S+)\s+(\S+)\s+pwl\s*\((.*)\)\s*$} $line -> name plus minus words]} {
            set points [points $name $words]
            dict set starts [string tolower $name] [lindex $points 1]
            lappend netlist "$name $plus $minus [lindex $points 1]"
            continue
        }
        if {[regexp -nocase {pwl} $line]} {
            error "source line '$line' has a pwl that cannot be read"
        }
        lappend netlist $line
    }
    if {$in_control} {
        error "the control block has no .endc"
    }

    if {![llength [lsearch -all -regexp -nocase $controls {^tran\s}]]} {
        return {}
    }
    foreach line $controls {
        if {[regexp -nocase {^alter\s+@(v\S*)\[pwl\]\s*=\s*\[(.*)\]\s*$} $line -> name words]} {
            set name [string tolower $name]
            if {![dict exists $starts $name]} {
                error "'$line' moves source $name, which has no pwl in the netlist"
            }
            set first [lindex [points $name $words] 1]
            if {$first != [dict get $starts $name]} {
                error "'$line' starts source $name at $first, not at [dict get $starts $name], so its transient starts elsewhere"
            }
        } elseif {[regexp -nocase {^alter\s} $line] && ![regexp -nocase {^alter\s+c\S*\s+\S+\s*$} $line]} {
            error "'$line' changes more than a pwl or a capacitor, so the transients may not share a start"
        }
    }

    variable file
    set lines [list "* starting point" {*}$netlist .control "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "tran 1e-12 1e-12" \
        "wrdata $file all" .endc .end]
    return [join $lines \n]\n
}

# Times and values of the pwl WORDS of source NAME.
proc jeml::oppoint::points {name words} {
    set points [regexp -all -inline {\S+} $words]
    if {![llength $points] || [llength $points] % 2} {
        error "pwl of source $name has [llength $points] numbers, not time and value pairs"
    }
    foreach word $points {
        if {![string is double -strict $word]} {
            error "pwl of source $name holds '$word', which is no number"
        }
    }
    if {[lindex $points 0] != 0} {
        error "pwl of source $name begins at [lindex $points 0] s, not at 0"
    }
    return $points
}

# ---- points -------------------------------------------------------------------

# The .ic words of every node in the first row of PATH, as wrdata writes
# it. The scale, device-internal nodes and branch currents are left out.
proc jeml::oppoint::words {path} {
    if {![file readable $path]} {
        error "the starting point left no values ($path)"
    }
    set handle [open $path]
    set header [gets $handle]
    set row [gets $handle]
    close $handle
    set names [regexp -all -inline {\S+} $header]
    set values [regexp -all -inline {\S+} $row]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path has no header of time and vectors"
    }
    if {[llength $values] != [llength $names]} {
        error "$path has [llength $values] values in its first row for [llength $names] vectors"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$path holds '$value', which is no number"
        }
    }
    if {[lindex $values 0] != 0} {
        error "the first row of $path is at [lindex $values 0] s, not at 0"
    }
    set words {}
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        set node [string tolower $name]
        if {$node eq "time" || [string first # $node] >= 0 || [string match i(* $node]} {
            continue
        }
        if {[regexp {^v\((.*)\)$} $node -> inner]} {
            set node $inner
        }
        lappend words "v($node)=$value"
    }
    if {![llength $words]} {
        error "$path gives no node voltage"
    }
    return $words
}

# TEXT with its .ic and .nodeset lines replaced by one .ic of WORDS. The
# nodes of its top-level voltage sources are left out, because those are
# set already and KLU has no room in the matrix to hold a node that only
# sources touch.
proc jeml::oppoint::with_start {text words} {
    set driven {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*v\S*\s+(\S+)\s+(\S+)} $line -> plus minus]} {
            lappend driven [string tolower $plus] [string tolower $minus]
        }
    }
    set kept {}
    foreach word $words {
        if {[regexp {^v\(([^)]+)\)=} $word -> node] && $node in $driven} {
            continue
        }
        lappend kept $word
    }
    if {![llength $kept]} {
        error "the starting point leaves no node to hold beyond the sources"
    }

    set lines {}
    set placed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(ic|nodeset)\s} $line]} {
            continue
        }
        if {!$placed && [regexp -nocase {^\s*\.control\s*$} $line]} {
            lappend lines ".ic [join $kept { }]"
            set placed 1
        }
        lappend lines $line
    }
    if {!$placed} {
        error "the deck has no control block to put its starting point before"
    }
    return [join $lines \n]
}

# ---- runs -----------------------------------------------------------------------

# Finds the starting point of every transient deck of RUNS ({folder deck
# label} each) that has not been found before, one ngspice run each, and
# writes it into the decks as an .ic on every node. The transients' own
# operating points then take a few steps instead of gmin stepping, which a
# nodeset does not avoid at the hot corner. Returns the runs that found
# points, for their times.
proc jeml::oppoint::prepare {runs jobs kit} {
    variable found
    variable count
    variable file

    set waiting [dict create]
    set decks [dict create]
    foreach run $runs {
        lassign $run folder deck label
        set path [file join $folder $deck]
        set text [jeml::tools::read_file $path]
        set point [deck $text]
        if {$point eq {}} {
            continue
        }
        dict set decks $path [list $text $point]
        if {[dict exists $found $point] && ![file exists [dict get $found $point]]} {
            dict unset found $point
        }
        if {![dict exists $found $point] && ![dict exists $waiting $point]} {
            incr count
            set name op_$count
            dict set waiting $point [list [file join [file dirname $folder] $name] [lrange $label 0 1] $name]
        }
    }

    set pool {}
    dict for {point place} $waiting {
        lassign $place folder prefix name
        file mkdir $folder
        jeml::tools::write_file [file join $folder deck.sp] $point
        lappend pool [list $folder deck.sp [concat $prefix $name]]
    }
    if {[llength $pool]} {
        jeml::pool::run $pool $jobs $kit
        dict for {point place} $waiting {
            dict set found $point [file join [lindex $place 0] $file]
        }
    }

    dict for {path item} $decks {
        lassign $item text point
        jeml::tools::write_file $path [with_start $text [words [dict get $found $point]]]
    }
    return $pool
}
