# ============================================================================
#  figures.tcl    bench figures for the datasheets
# ============================================================================
#
# tclsh bench/figures.tcl [-values build/signoff/ecl/spec/values.csv]
#                         [-out build/bench/figures.csv] [-run TEXT]
#                         [-check lib/jeml_ecl_bench.csv]

# The datasheet generator reads the figures file that this script writes.
source [file join [file dirname [file dirname [file normalize [info script]]]] char datasheet.tcl]

namespace eval figures {
    variable values_path build/signoff/ecl/spec/values.csv
    variable out_path    build/bench/figures.csv

    # cell  figure  corner  spec row  unit  value taken
    variable wanted {
        ecl_buf_1    tail_current          tt  buf_tail               mA   one
        ecl_buf_1    tail_current          ss  buf_tail               mA   one
        ecl_buf_1    standby_current       tt  buf_standby            nA   one
        ecl_buf_1    standby_current       ss  buf_standby_ss         nA   one
        ecl_latch_1  tail_current          tt  latch_tail             mA   one
        ecl_latch_1  tail_current          ss  latch_tail             mA   one
        ecl_latch_1  follower_current_min  tt  latch_follower         mA   least
        ecl_latch_1  follower_current_max  tt  latch_follower         mA   greatest
        ecl_latch_1  follower_current_min  ss  latch_follower         mA   least
        ecl_latch_1  follower_current_max  ss  latch_follower         mA   greatest
        ecl_latch_1  standby_current       tt  latch_standby          nA   one
        ecl_latch_1  standby_current       ss  latch_standby_ss       nA   one
        ecl_div2_1   tail_current_min      tt  div2_tail              mA   least
        ecl_div2_1   tail_current_max      tt  div2_tail              mA   greatest
        ecl_div2_1   tail_current_min      ss  div2_tail              mA   least
        ecl_div2_1   tail_current_max      ss  div2_tail              mA   greatest
        ecl_div2_1   follower_current_min  tt  div2_follower          mA   least
        ecl_div2_1   follower_current_max  tt  div2_follower          mA   greatest
        ecl_div2_1   follower_current_min  ss  div2_follower          mA   least
        ecl_div2_1   follower_current_max  ss  div2_follower          mA   greatest
        ecl_div2_1   standby_current       tt  div2_standby           nA   one
        ecl_div2_1   standby_current       ss  div2_standby_ss        nA   one
        ecl_div2_1   square_rate           tt  div2_square_rate_tt    GHz  one
        ecl_div2_1   square_rate           ss  div2_square_rate_ss    GHz  one
        ecl_div2_1   sine_rate             tt  div2_sine_rate_tt      GHz  one
        ecl_div2_1   sine_rate             ss  div2_sine_rate_ss      GHz  one
        ecl_div2_1   self_oscillation      tt  div2_self_oscillation  GHz  one
        ecl_div2_1   self_oscillation      ss  div2_self_oscillation  GHz  one
        ecl_and2_1   tail_current          tt  and2_tail              mA   one
        ecl_and2_1   tail_current          ss  and2_tail              mA   one
        ecl_and2_1   follower_current_min  tt  and2_follower          mA   least
        ecl_and2_1   follower_current_max  tt  and2_follower          mA   greatest
        ecl_and2_1   follower_current_min  ss  and2_follower          mA   least
        ecl_and2_1   follower_current_max  ss  and2_follower          mA   greatest
        ecl_and2_1   standby_current       tt  and2_standby           nA   one
        ecl_and2_1   standby_current       ss  and2_standby_ss        nA   one
    }

    # the netlist column of values.csv, as the run names it
    variable netlists {layout extracted schematic schematic}

    # committed figures against a new run, as signoff's rebuilt check holds
    # Liberty figures
    variable tolerance 0.01
}

# {ROW {WHERE {{value V unit U netlist N} ...}}} from a values.csv that
# signoff leaves in its spec folder. A figure printed more than once by its
# bench has a line for each value.
proc figures::read_values {path} {
    if {![file readable $path]} {
        error "values file '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values file '$path' does not start with the header row,where,value,unit,netlist"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            error "values file '$path' has a garbled line '$line'"
        }
        lassign $fields row where value unit netlist
        dict lappend found $row [list $where [dict create value $value unit $unit netlist $netlist]]
    }
    set result {}
    dict for {row items} $found {
        foreach item $items {
            lassign $item where entry
            dict update result $row places {
                dict lappend places $where $entry
            }
        }
    }
    return $result
}

# {cell figure corner value unit netlist} of each wanted figure, in the order of the
# table above. A row that a bench prints for several devices (both tails of
# ecl_div2_1, both clock or B followers) gives its least or its greatest value.
proc figures::pick {found {wanted {}}} {
    if {$wanted eq {}} {
        set wanted $figures::wanted
    }
    set picked {}
    foreach {cell figure corner row unit take} $wanted {
        if {![dict exists $found $row $corner]} {
            error "no row $row at $corner in the values file"
        }
        set entries [dict get $found $row $corner]
        if {$take eq "one" && [llength $entries] != 1} {
            error "row $row at $corner has [llength $entries] values, not one"
        }
        set chosen {}
        foreach entry $entries {
            set value [dict get $entry value]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "row $row at $corner is '$value', no number"
            }
            if {[dict get $entry unit] ne $unit} {
                error "row $row at $corner is in '[dict get $entry unit]', not $unit"
            }
            switch -- $take {
                one      {set better 1}
                least    {set better [expr {$chosen eq {} || $value < [dict get $chosen value]}]}
                greatest {set better [expr {$chosen eq {} || $value > [dict get $chosen value]}]}
                default  {error "row $row is taken as '$take', not one, least or greatest"}
            }
            if {$better} {
                set chosen $entry
            }
        }
        lappend picked [list $cell $figure $corner [dict get $chosen value] $unit [dict get $chosen netlist]]
    }
    return $picked
}

# The run named from the values file: its configuration, its date and its
# netlist.
proc figures::run_name {path picked} {
    variable netlists
    set kinds [lsort -unique [lmap item $picked {lindex $item 5}]]
    if {[llength $kinds] != 1} {
        error "the figures come from more than one netlist ([join $kinds {, }])"
    }
    set kind [lindex $kinds 0]
    if {![dict exists $netlists $kind]} {
        error "netlist '$kind' is neither layout nor schematic"
    }
    set name [file tail [file dirname [file dirname $path]]]
    set date [clock format [file mtime $path] -format %Y-%m-%d]
    return "signoff run signoff/$name.toml of $date ([dict get $netlists $kind] netlist)"
}

proc figures::write {values_path out_path {run {}}} {
    set picked [pick [read_values $values_path]]
    if {$run eq {}} {
        set run [run_name $values_path $picked]
    }
    if {[string first , $run] >= 0 || [string first \" $run] >= 0} {
        set run "\"[string map {\" \"\"} $run]\""
    }
    set lines [list "# [file tail $out_path]    written by bench/figures.tcl from $values_path" \
        cell,figure,corner,value,unit,run]
    foreach item $picked {
        lassign $item cell figure corner value unit
        lappend lines [join [list $cell $figure $corner $value $unit $run] ,]
    }
    file mkdir [file dirname $out_path]
    set handle [open $out_path w]
    puts $handle [join $lines \n]
    close $handle
    return $out_path
}

# Fails unless every wanted figure of the new run lies within the tolerance of
# the committed file, in the same unit.
proc figures::compare {committed_path values_path} {
    variable tolerance
    set committed [jeml::datasheet::read_bench $committed_path]
    set report {}
    foreach item [pick [read_values $values_path]] {
        lassign $item cell figure corner value unit
        if {![dict exists $committed $cell $figure $corner]} {
            error "bench figures file '$committed_path' has no $figure of $cell at $corner"
        }
        lassign [dict get $committed $cell $figure $corner] old old_unit
        if {$old_unit ne $unit} {
            error "$figure of $cell at $corner is in $old_unit in '$committed_path' and in $unit in the run"
        }
        set scale [expr {max(abs($old), abs($value))}]
        if {$scale > 0 && abs($value - $old) > $tolerance * $scale} {
            error [format "%s of %s at %s is %.6g %s in '%s' and %.6g %s in the run, more than %g %% apart" \
                $figure $cell $corner $old $unit $committed_path $value $unit [expr {$tolerance * 100}]]
        }
        lappend report [format "%s %s %s %.6g %s" $cell $figure $corner $value $unit]
    }
    return $report
}

proc figures::main {argv} {
    variable values_path
    variable out_path
    set values $values_path
    set out $out_path
    set run {}
    set check {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        if {$index + 1 >= [llength $argv]} {
            error "usage: tclsh bench/figures.tcl \[-values CSV\] \[-out CSV\] \[-run TEXT\] \[-check CSV\]"
        }
        switch -- $argument {
            -values {set values [lindex $argv [incr index]]}
            -out    {set out [lindex $argv [incr index]]}
            -run    {set run [lindex $argv [incr index]]}
            -check  {set check [lindex $argv [incr index]]}
            default {error "unknown argument '$argument'"}
        }
    }
    if {$check ne {}} {
        puts [join [compare $check $values] \n]
        return
    }
    puts [write $values $out $run]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "figures.tcl: $message"
        exit 1
    }
}
