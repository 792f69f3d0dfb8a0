# ============================================================================
#  datasheet.tcl    cell datasheets from the Liberty files
# ============================================================================
#
# tclsh char/datasheet.tcl [-lib lib] [-out doc/datasheet] CELL ...

set datasheet_home [file dirname [file normalize [info script]]]
source [file join [file dirname $datasheet_home] tcl jeml.tcl]
source [file join $datasheet_home libread.tcl]

namespace eval jeml::datasheet {
    namespace export *

    variable corners     {tt ss}
    variable input_slew  0.040
    variable fanouts     {1 4}

    # kit cell of the same function, and its typical library
    variable kit_cells   {ecl_buf_1 sg13g2_buf_1}
    variable kit_library sg13g2_stdcell_typ_1p20V_25C
}

# ---- inputs ----------------------------------------------------------------------

# {cell {figure value ...} ...} from a figures file written by the characteriser.
proc jeml::datasheet::read_figures {path} {
    if {![file readable $path]} {
        error "figures file '$path' cannot be read"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set result [dict create]
    set header 0
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq {}} {
            continue
        }
        if {$line eq "cell,figure,value,unit"} {
            set header 1
            continue
        }
        set fields [split $line ,]
        if {!$header || [llength $fields] != 4 || ![string is double -strict [lindex $fields 2]]} {
            error "figures file '$path' has a garbled line '$line'"
        }
        lassign $fields cell figure value unit
        dict set result $cell $figure $value
    }
    if {![dict size $result]} {
        error "figures file '$path' holds no figure"
    }
    return $result
}

# Figures of a kit cell from the kit's Liberty: input capacitance, leakage and
# its four timing tables. The kit's tables carry their own index lines.
proc jeml::datasheet::kit_cell {path cell} {
    if {![file readable $path]} {
        error "kit library '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "kit library '$path' has no cell $cell"
    }
    set depth 0
    set open [string first "\{" $text $start]
    for {set index $open} {$index < [string length $text]} {incr index} {
        set char [string index $text $index]
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                break
            }
        }
    }
    set body [string range $text $open $index]
    if {![regexp {leakage_power_unit\s*:\s*"1pW"} $text]} {
        error "kit library '$path' gives leakage in a unit other than 1pW"
    }
    if {![regexp {time_unit\s*:\s*"1ns"} $text] || ![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {
        error "kit library '$path' gives time or load in units other than 1ns and 1pf"
    }
    set result [dict create]
    if {![regexp {cell_leakage_power\s*:\s*([-0-9.eE+]+)} $body -> leakage]} {
        error "kit cell $cell has no cell_leakage_power"
    }
    if {![regexp {pin \(A\)\s*\{[^\}]*?\mcapacitance\s*:\s*([-0-9.eE+]+)} $body -> capacitance]} {
        error "kit cell $cell has no capacitance on pin A"
    }
    dict set result leakage $leakage
    dict set result capacitance $capacitance
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
        set pattern [format {%s \(\w+\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \(([^;]+)\);} $quantity]
        if {![regexp $pattern $body -> index_1 index_2 values]} {
            error "kit cell $cell has no $quantity table"
        }
        set rows {}
        foreach {whole row} [regexp -all -inline {"([^"]+)"} $values] {
            lappend rows [split [string map {" " ""} $row] ,]
        }
        dict set result $quantity [dict create index_1 [split [string map {" " ""} $index_1] ,] \
            index_2 [split [string map {" " ""} $index_2] ,] values $rows]
    }
    return $result
}

proc jeml::datasheet::arc {cell output related} {
    foreach timing [dict get $cell pins $output timing] {
        if {[dict get $timing related_pin] eq $related} {
            return [dict get $timing tables]
        }
    }
    error "no arc from $related to $output"
}

# ---- figures ------------------------------------------------------------------------

# Timing of one arc at fanout FANOUT of LOAD_PIN_CAP (pF), in ps.
proc jeml::datasheet::timing {tables load} {
    variable input_slew
    set result {}
    foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
        lappend result $quantity [expr {[jeml::libread::lookup [dict get $tables $quantity] $input_slew $load] * 1e3}]
    }
    return $result
}

proc jeml::datasheet::ps {value} {
    return [format %.1f $value]
}

# ---- writing --------------------------------------------------------------------------

proc jeml::datasheet::table {rows widths} {
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule]
    set first 1
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {$first} {
            lappend lines $rule
            set first 0
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

proc jeml::datasheet::write {cell_name lib_dir out kit} {
    variable corners
    variable input_slew
    variable fanouts
    variable kit_cells
    variable kit_library

    set data [dict create]
    foreach corner $corners {
        set library [jeml::libread::read [file join $lib_dir jeml_ecl_$corner.lib]]
        if {![dict exists $library cells $cell_name]} {
            error "lib/jeml_ecl_$corner.lib has no cell $cell_name"
        }
        set figures [read_figures [file join $lib_dir jeml_ecl_$corner.csv]]
        if {![dict exists $figures $cell_name]} {
            error "lib/jeml_ecl_$corner.csv has no figures of $cell_name"
        }
        dict set data $corner cell [dict get $library cells $cell_name]
        dict set data $corner figures [dict get $figures $cell_name]
    }
    set source [jeml::source::read [file join [file dirname $lib_dir] cells $cell_name.tcl]]
    set function [dict get $source function]

    set lines {}
    set title "$cell_name Datasheet"
    lappend lines ".. [file tail $out] is written by char/datasheet.tcl from lib/. Rebuild it"
    lappend lines "   rather than editing it."
    lappend lines ""
    lappend lines [string repeat = [string length $title]]
    lappend lines $title
    lappend lines [string repeat = [string length $title]]
    lappend lines ""
    lappend lines "$cell_name is a CML cell with the function $function, on differential"
    lappend lines "pins at level L0. Every figure below comes from lib/jeml_ecl_tt.lib and"
    lappend lines "lib/jeml_ecl_ss.lib, or from the figures files beside them, which"
    lappend lines "char/char.tcl writes in the ``make lib`` run on the netlist that"
    lappend lines "``signoff extract`` gives. signoff's rebuilt check holds the committed"
    lappend lines "files within 1 % of the files that each CI run writes again."
    lappend lines ""

    # DC
    lappend lines "1. DC Figures"
    lappend lines "============="
    lappend lines ""
    lappend lines "The static figures are listed below. The swing is the least of the outputs,"
    lappend lines "and the supply current, drawn through the cell's VCC port, is the larger of"
    lappend lines "the input states. The bias stand-in's own current is not included."
    lappend lines ""
    set rows [list {Figure tt ss Unit}]
    set row [list "Output swing"]
    foreach corner $corners {
        lappend row [format %.3f [dict get $data $corner figures swing]]
    }
    lappend rows [list {*}$row V]
    set row [list "Supply current"]
    foreach corner $corners {
        lappend row [format %.3f [dict get $data $corner figures vcc_current]]
    }
    lappend rows [list {*}$row mA]
    set row [list "Static power"]
    foreach corner $corners {
        lappend row [format %.3f [expr {[dict get $data $corner cell cell_leakage_power] * 1e-6}]]
    }
    lappend rows [list {*}$row mW]
    lappend lines [table $rows {22 8 8 6}]
    lappend lines ""
    lappend lines "The standby current with PD asserted is measured with ecl_bias_1 in the"
    lappend lines "bias_cycle bench, and is listed in doc/datasheet/ecl_bias_1.rst."
    lappend lines ""

    # pins
    set inputs {}
    dict for {pin info} [dict get $data tt cell pins] {
        if {[dict get $info direction] eq "input" && [dict exists $info capacitance]} {
            lappend inputs $pin
        }
    }
    lappend lines "2. Pin Capacitance"
    lappend lines "=================="
    lappend lines ""
    lappend lines "The input capacitance is the charge drawn over one input swing, averaged"
    lappend lines "over the rising and falling edge."
    lappend lines ""
    set rows [list {Pin tt ss Unit}]
    foreach pin $inputs {
        set row [list $pin]
        foreach corner $corners {
            lappend row [format %.2f [expr {[dict get $data $corner cell pins $pin capacitance] * 1e3}]]
        }
        lappend rows [list {*}$row fF]
    }
    lappend lines [table $rows {22 8 8 6}]
    lappend lines ""

    # timing
    lappend lines "3. Timing"
    lappend lines "========="
    lappend lines ""
    lappend lines "Delays run from the crossing of the input pair to the output's 50 % point,"
    lappend lines "and slews are taken between 20 % and 80 % of the output swing. The input"
    lappend lines "slew is [format %.0f [expr {$input_slew * 1e3}]] ps. A fanout of n loads each output with n times the"
    lappend lines "larger input capacitance of the cell at that corner."
    lappend lines ""
    set rows [list {Arc Figure Fanout tt ss Unit}]
    set outputs {}
    dict for {pin info} [dict get $data tt cell pins] {
        if {[dict get $info direction] eq "output"} {
            lappend outputs $pin
        }
    }
    foreach output $outputs {
        foreach timing_group [dict get $data tt cell pins $output timing] {
            set related [dict get $timing_group related_pin]
            foreach fanout $fanouts {
                set values [dict create]
                foreach corner $corners {
                    set caps {}
                    foreach pin $inputs {
                        lappend caps [dict get $data $corner cell pins $pin capacitance]
                    }
                    set load [expr {$fanout * [tcl::mathfunc::max {*}$caps]}]
                    dict set values $corner [timing [arc [dict get $data $corner cell] $output $related] $load]
                }
                foreach {quantity label} {cell_rise "Delay, rise" cell_fall "Delay, fall" rise_transition "Slew, rise" fall_transition "Slew, fall"} {
                    set row [list "$related to $output" $label FO$fanout]
                    foreach corner $corners {
                        lappend row [ps [dict get $values $corner $quantity]]
                    }
                    lappend rows [list {*}$row ps]
                }
            }
        }
    }
    lappend lines [table $rows {12 12 7 8 8 6}]
    lappend lines ""

    # kit comparison
    if {[dict exists $kit_cells $cell_name]} {
        set kit_name [dict get $kit_cells $cell_name]
        set kit_path [file join $kit libs.ref sg13g2_stdcell lib $kit_library.lib]
        set kit_data [kit_cell $kit_path $kit_name]
        set kit_cap [dict get $kit_data capacitance]
        lappend lines "4. Beside $kit_name"
        lappend lines [string repeat = [string length "4. Beside $kit_name"]]
        lappend lines ""
        lappend lines "The kit's CMOS buffer $kit_name is listed below from its own typical"
        lappend lines "library ($kit_library), at the same input slew and with its own"
        lappend lines "input capacitance for the fanout. Its output swings the full 1.20 V rail, so"
        lappend lines "the comparison is of speed and power, not of levels."
        lappend lines ""
        set rows [list [list Figure $cell_name $kit_name Unit]]
        set ours [dict get $data tt cell]
        set caps {}
        foreach pin $inputs {
            lappend caps [dict get $ours pins $pin capacitance]
        }
        set our_cap [tcl::mathfunc::max {*}$caps]
        set first_output [lindex $outputs 0]
        set first_related [dict get [lindex [dict get $ours pins $first_output timing] 0] related_pin]
        foreach fanout $fanouts {
            set our [timing [arc $ours $first_output $first_related] [expr {$fanout * $our_cap}]]
            set their [dict create]
            foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
                dict set their $quantity [expr {[jeml::libread::lookup [dict get $kit_data $quantity] $input_slew [expr {$fanout * $kit_cap}]] * 1e3}]
            }
            foreach {quantity label} {cell_rise "Delay, rise" cell_fall "Delay, fall"} {
                lappend rows [list "$label, FO$fanout" [ps [dict get $our $quantity]] [ps [dict get $their $quantity]] ps]
            }
        }
        lappend rows [list "Input capacitance" [format %.2f [expr {$our_cap * 1e3}]] [format %.2f [expr {$kit_cap * 1e3}]] fF]
        lappend rows [list "Static power" [format %.4g [dict get $ours cell_leakage_power]] \
            [format %.4g [expr {[dict get $kit_data leakage] * 1e-3}]] nW]
        lappend rows [list "Area" [format %.2f [dict get $ours area]] [format %.2f [kit_area $kit_path $kit_name]] "µm²"]
        lappend lines [table $rows {22 12 12 6}]
        lappend lines ""
    }

    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

proc jeml::datasheet::kit_area {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp [format {cell \(%s\) \{\s*area : ([0-9.]+);} $cell] $text -> area]} {
        error "kit library '$path' gives no area of $cell"
    }
    return $area
}

proc jeml::datasheet::main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set lib_dir [file join $root lib]
    set out_dir [file join $root doc datasheet]
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -lib    { set lib_dir [file normalize [lindex $argv [incr index]]] }
            -out    { set out_dir [file normalize [lindex $argv [incr index]]] }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        error "no cell named"
    }
    foreach cell $cells {
        set path [file join $out_dir $cell.rst]
        write $cell $lib_dir $path [jeml::tools::kit]
        puts "datasheet  wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jeml::datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
