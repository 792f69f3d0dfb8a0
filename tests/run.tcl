# ============================================================================
#  run.tcl    runner of the library's own tests
# ============================================================================
#
# tclsh tests/run.tcl [PATTERN ...]
#
# JEML_TEST_WORK names another work folder, so that two runs can go at once.

namespace eval runner {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable work    [file join $root build tests]
    if {[info exists ::env(JEML_TEST_WORK)] && $::env(JEML_TEST_WORK) ne {}} {
        set work [file normalize $::env(JEML_TEST_WORK)]
    }
    variable cases   {}
    variable broken  {}
}

cd $runner::root

# ---- registering cases -------------------------------------------------------

# Each case runs as a fresh procedure in the namespace of its file, apart from
# the helpers of other test files.
proc runner::add {name kind body pattern} {
    variable cases
    variable broken
    set space [uplevel 2 {namespace current}]
    if {![regexp {^\S+$} $name]} {
        lappend broken [list "'$name'" "a case name must be one word"]
        return
    }
    if {[dict exists $cases $name]} {
        lappend broken [list $name "registered twice"]
        return
    }
    dict set cases $name [dict create kind $kind body $body pattern $pattern space $space]
}

proc check {name body} {
    runner::add $name check $body {}
}

proc fails {name body pattern} {
    runner::add $name fails $body $pattern
}

# ---- helpers for the cases ---------------------------------------------------

proc repo_path {args} {
    return [file join $runner::root {*}$args]
}

proc work_path {args} {
    return [file join $runner::work {*}$args]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs BODY with the environment variable NAME set to VALUE, or removed when
# VALUE is "unset", and puts it back however BODY ends.
proc with_env {name value body} {
    global env
    set saved [array get env $name]
    if {$value eq "unset"} {
        unset -nocomplain env($name)
    } else {
        set env($name) $value
    }
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain env($name)
        array set env $saved
    }
}

# Long texts are reported by their first differing line, to keep one line per case.
proc expect_equal {got want {what value}} {
    if {$got eq $want} {
        return
    }
    set got_lines [split $got \n]
    set want_lines [split $want \n]
    if {[llength $got_lines] > 1 || [llength $want_lines] > 1} {
        for {set index 0} {$index < max([llength $got_lines], [llength $want_lines])} {incr index} {
            if {[lindex $got_lines $index] ne [lindex $want_lines $index]} {
                error "$what differs at line [expr {$index + 1}]:\
                    got '[lindex $got_lines $index]', want '[lindex $want_lines $index]'"
            }
        }
    }
    error "$what is '$got', want '$want'"
}

proc expect_near {got want tolerance {what value}} {
    if {![string is double -strict $got] || ![string is double -strict $want]} {
        error "$what: '$got' or '$want' is no number"
    }
    if {abs($got - $want) > $tolerance} {
        error [format "%s is %.6g, want %.6g within %.3g" $what $got $want $tolerance]
    }
}

# Two lists agree when their numbers lie within 1e-9 and their words are equal.
proc expect_values {got want {what values}} {
    if {[llength $got] != [llength $want]} {
        error "$what are '$got', want '$want'"
    }
    foreach one $got other $want {
        if {[string is double -strict $one] && [string is double -strict $other]} {
            if {abs($one - $other) > 1e-9} {
                error "$what are '$got', want '$want'"
            }
        } elseif {$one ne $other} {
            error "$what are '$got', want '$want'"
        }
    }
}

proc expect_true {condition {what {}}} {
    if {![uplevel 1 [list expr $condition]]} {
        if {$what eq {}} {
            set what "condition $condition"
        }
        error "$what does not hold"
    }
}

proc expect_match {pattern text {what text}} {
    if {![string match $pattern $text]} {
        error "$what '$text' does not match '$pattern'"
    }
}

proc expect_contains {line lines {what script}} {
    if {$line ni $lines} {
        error "$what lacks the line '$line'"
    }
}

# ---- running -----------------------------------------------------------------

proc runner::one_line {text} {
    set text [string trim [regsub -all {\s*\n\s*} $text { / }]]
    if {[string length $text] > 400} {
        set text "[string range $text 0 396]..."
    }
    return $text
}

# Returns {passed message}.
proc runner::run {case} {
    set body [dict get $case body]
    set status [catch {apply [list {} $body [dict get $case space]]} message]
    if {[dict get $case kind] eq "check"} {
        if {$status == 1} {
            return [list 0 $message]
        }
        return [list 1 {}]
    }
    if {$status != 1} {
        return [list 0 "no error was raised"]
    }
    if {![string match [dict get $case pattern] $message]} {
        return [list 0 "error '$message' does not match '[dict get $case pattern]'"]
    }
    return [list 1 {}]
}

proc runner::read_misses {path} {
    set found {}
    if {![file exists $path]} {
        return $found
    }
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set found $name $reason
    }
    return $found
}

# ---- main --------------------------------------------------------------------

set patterns $argv
if {![llength $patterns]} {
    set patterns *
}

file delete -force $runner::work
file mkdir $runner::work

# product packages
foreach product {tcl/jeml.tcl tcl/model.tcl bench/vce.tcl char/char.tcl char/specify.tcl char/datasheet.tcl bench/bias.tcl bench/standby_check.tcl block/block.tcl block/check.tcl block/rail.tcl} {
    if {[catch {uplevel #0 [list source [repo_path $product]]} message]} {
        lappend runner::broken [list $product $message]
    }
}

# test files
foreach path [lsort [glob -nocomplain -directory [repo_path tests] test_*.tcl]] {
    set space ::tests::[file rootname [file tail $path]]
    if {[catch {namespace eval $space [list source $path]} message]} {
        lappend runner::broken [list [file tail $path] $message]
    }
}

set misses [runner::read_misses [repo_path tests misses]]
set passed 0
set failed 0
set listed {}

foreach item $runner::broken {
    lassign $item name message
    if {[dict exists $misses $name]} {
        dict set listed $name 0
        continue
    }
    puts "FAIL $name: [runner::one_line $message]"
    incr failed
}

dict for {name case} $runner::cases {
    set wanted 0
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            set wanted 1
        }
    }
    if {!$wanted} {
        continue
    }
    lassign [runner::run $case] good message
    if {[dict exists $misses $name]} {
        dict set listed $name $good
        if {$good} {
            incr passed
        }
        continue
    }
    if {$good} {
        puts "ok $name"
        incr passed
    } else {
        puts "FAIL $name: [runner::one_line $message]"
        incr failed
    }
    flush stdout
}

# listed misses
dict for {name reason} $misses {
    if {[dict exists $listed $name]} {
        if {[dict get $listed $name]} {
            puts "FIXED $name"
        } else {
            puts "MISS $name: $reason"
        }
    } elseif {$patterns eq "*"} {
        puts "FAIL $name: listed in tests/misses, but no case has this name"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
