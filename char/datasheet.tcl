# ============================================================================
#  datasheet.tcl    cell datasheets from the Liberty files
# ============================================================================
#
# tclsh char/datasheet.tcl [-lib lib] [-out doc/datasheet] [-bench FIGURES]
#                          [-curves doc/datasheet] [-config signoff/ecl.toml] CELL ...

set datasheet_home [file dirname [file normalize [info script]]]
source [file join [file dirname $datasheet_home] tcl jeml.tcl]
source [file join $datasheet_home libread.tcl]
source [file join $datasheet_home config.tcl]

namespace eval jeml::datasheet {
    namespace export *

    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable corners     {tt ss}
    variable input_slew  0.040
    variable fanouts     {1 4}

    # configurations read, as {path {text config} ...}
    variable configs     {}

    # kit cell of the same function, and its typical library
    variable kit_cells   {ecl_buf_1 sg13g2_buf_1 ecl_latch_1 sg13g2_dlhq_1 ecl_div2_1 sg13g2_dfrbp_1}

    # series-gated cells, with the kit cell beside each output
    variable gate_sheets {ecl_and2_1 {Y sg13g2_and2_1 Y_N sg13g2_nand2_1}}
    variable kit_library sg13g2_stdcell_typ_1p20V_25C

    # bench figures that a latch datasheet lists
    variable bench_figures {
        tail_current         "Tail current"
        follower_current_min "Follower current, least"
        follower_current_max "Follower current, greatest"
        standby_current      "Standby current"
    }

    # bench figures that a divider datasheet lists, and their rows
    variable toggle_figures {
        square_rate          "Toggle rate, square clock"
        square_claim         "Toggle rate claimed, square clock"
        sine_rate            "Toggle rate, sine clock"
        sine_claim           "Toggle rate claimed, sine clock"
        self_oscillation     "Self-oscillation"
        tail_current_min     "Tail current, least"
        tail_current_max     "Tail current, greatest"
        follower_current_min "Follower current, least"
        follower_current_max "Follower current, greatest"
        standby_current      "Standby current"
    }

    variable timing_labels {
        cell_rise       "Delay, rise"
        cell_fall       "Delay, fall"
        rise_transition "Slew, rise"
        fall_transition "Slew, fall"
    }
}

# ---- inputs ----------------------------------------------------------------------

# Lines of a CSV file below its HEADER, comments and blank lines left out,
# each as its fields. A line ahead of the header or one whose quotes do not
# close is garbled; WHAT names the file in errors.
proc jeml::datasheet::csv_lines {path header what} {
    if {![file readable $path]} {
        error "$what '$path' cannot be read"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set result {}
    set found 0
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq {}} {
            continue
        }
        if {$line eq $header} {
            set found 1
            continue
        }
        set fields [csv_fields $line]
        if {!$found || ![llength $fields]} {
            error "$what '$path' has a garbled line '$line'"
        }
        lappend result $line $fields
    }
    return $result
}

# {cell {figure value ...} ...} from a figures file written by the characteriser.
proc jeml::datasheet::read_figures {path} {
    set result [dict create]
    foreach {line fields} [csv_lines $path cell,figure,value,unit "figures file"] {
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 2]]} {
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

# {cell {figure {corner {value unit run}}}} from a bench figures file.
proc jeml::datasheet::read_bench {path} {
    if {$path eq {}} {
        error "no bench figures file is given (-bench)"
    }
    set result [dict create]
    foreach {line fields} [csv_lines $path cell,figure,corner,value,unit,run "bench figures file"] {
        lassign $fields cell figure corner value unit run
        if {[llength $fields] != 6 || ![string is double -strict $value]
                || "" in [list $cell $figure $corner $unit [string trim $run]]} {
            error "bench figures file '$path' has a garbled line '$line'"
        }
        if {[dict exists $result $cell $figure $corner]} {
            error "bench figures file '$path' gives $figure of $cell at $corner twice"
        }
        dict set result $cell $figure $corner [list $value $unit [string trim $run]]
    }
    return $result
}

# Fields of one CSV line, where a field may be quoted and a quote inside it
# doubled. A line whose quotes do not close gives no list.
proc jeml::datasheet::csv_fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)} $rest whole field comma]} {
                return {}
            }
            lappend fields [string map {\"\" \"} $field]
        } else {
            if {![regexp {^([^,"]*)(,|$)} $rest whole field comma]} {
                return {}
            }
            lappend fields $field
        }
        set rest [string range $rest [string length $whole] end]
        if {$comma eq {}} {
            if {$rest ne {}} {
                return {}
            }
            return $fields
        }
    }
}

proc jeml::datasheet::bench_figure {bench path cell figure corner} {
    if {![dict exists $bench $cell $figure $corner]} {
        error "bench figures file '$path' has no $figure of $cell at $corner"
    }
    return [dict get $bench $cell $figure $corner]
}

# ---- kit cells ------------------------------------------------------------------------

# Cell CELL of the kit's Liberty file PATH, read by the library's own reader,
# once the units that the sheets assume are checked.
proc jeml::datasheet::kit_read {path cell} {
    set library [jeml::libread::read_cell $path $cell]
    if {![dict exists $library leakage_power_unit] || [dict get $library leakage_power_unit] ne "1pW"} {
        error "kit library '$path' gives leakage in a unit other than 1pW"
    }
    lassign [dict get $library capacitive_load_unit] scale unit
    if {[dict get $library time_unit] ne "1ns" || $scale != 1 || [string tolower $unit] ne "pf"} {
        error "kit library '$path' gives time or load in units other than 1ns and 1pf"
    }
    return [dict get $library cells $cell]
}

# Figures that every kit cell gives: the output whose function is FUNCTION,
# area, leakage and the capacitance of each of INPUTS, the larger as
# capacitance.
proc jeml::datasheet::kit_common {group cell function inputs} {
    set output {}
    dict for {name pin} [dict get $group pins] {
        if {[dict get $pin direction] eq "output" && [dict exists $pin function]
                && [dict get $pin function] eq $function} {
            set output $name
        }
    }
    if {$output eq {}} {
        error "kit cell $cell has no output whose function is $function"
    }
    if {![dict exists $group cell_leakage_power]} {
        error "kit cell $cell has no cell_leakage_power"
    }

    set result [dict create output $output area [dict get $group area] leakage [dict get $group cell_leakage_power]]
    set capacitances {}
    foreach name $inputs {
        if {![dict exists $group pins $name]} {
            error "kit cell $cell has no pin $name"
        }
        if {![dict exists $group pins $name capacitance]} {
            error "pin $name of kit cell $cell has no capacitance"
        }
        lappend capacitances [dict get $group pins $name capacitance]
    }
    dict set result capacitances $capacitances
    dict set result capacitance [tcl::mathfunc::max {*}$capacitances]
    return $result
}

# {quantity table ...} of the TYPE arc into PIN from RELATED, one table each.
proc jeml::datasheet::kit_tables {group cell pin related type quantities} {
    set tables [dict get [jeml::libread::arc $group "kit cell $cell" $pin $related $type] tables]
    set result [dict create]
    foreach quantity $quantities {
        if {![dict exists $tables $quantity]} {
            error "the $type arc from $related to $pin of $cell has no $quantity table"
        }
        dict set result $quantity [dict get $tables $quantity]
    }
    return $result
}

# The latch or ff group of a kit cell.
proc jeml::datasheet::kit_storage {group kind cell} {
    if {![dict exists $group $kind]} {
        error "kit cell $cell has no $kind group"
    }
    return [dict get $group $kind]
}

# Figures of a kit buffer: its output and the input of its one arc, area,
# leakage, the input's capacitance and the four delay tables.
proc jeml::datasheet::kit_buffer {path cell} {
    set group [kit_read $path $cell]
    set outputs [pins $group output]
    if {[llength $outputs] != 1} {
        error "kit cell $cell has [llength $outputs] outputs, not one"
    }
    set output [lindex $outputs 0]
    set arcs [dict get $group pins $output timing]
    if {[llength $arcs] != 1} {
        error "output $output of kit cell $cell has [llength $arcs] arcs, not one"
    }
    set input [dict get [lindex $arcs 0] related_pin]
    set function [dict get $group pins $output function]
    set common [kit_common $group $cell $function [list $input]]
    return [dict merge [dict remove $common capacitances] \
        [kit_tables $group $cell $output $input combinational {cell_rise cell_fall rise_transition fall_transition}]]
}

# Figures of a kit latch: its data and enable pins, area, leakage, the larger
# input capacitance of the two, delay tables from data and enable to the
# output that follows data, and its setup and hold tables.
proc jeml::datasheet::kit_latch {path cell} {
    set group [kit_read $path $cell]
    set latch [kit_storage $group latch $cell]
    set data [dict get $latch data_in]
    set enable [dict get $latch enable]

    set common [kit_common $group $cell [dict get $latch state] [list $data $enable]]
    set output [dict get $common output]
    set result [dict merge [dict remove $common capacitances] [dict create data $data enable $enable]]
    foreach {related type} [list $data combinational $enable rising_edge] {
        dict set result $related [kit_tables $group $cell $output $related $type \
            {cell_rise cell_fall rise_transition fall_transition}]
    }
    foreach type {setup_falling hold_falling} {
        dict set result $type [kit_tables $group $cell $data $enable $type {rise_constraint fall_constraint}]
    }
    return $result
}

# ---- kit flip-flop ---------------------------------------------------------------------

# Figures of a kit flip-flop wired as a divider, Q_N to D: its clock and data
# pins, area, leakage, the larger input capacitance of the two, the delay
# tables from the clock to the output that holds the negated state, and the
# setup tables of the data pin against the clock's rising edge.
proc jeml::datasheet::kit_flop {path cell} {
    set group [kit_read $path $cell]
    set flop [kit_storage $group ff $cell]
    set data [dict get $flop next_state]
    set clock [dict get $flop clocked_on]

    set common [kit_common $group $cell [dict get $flop negated] [list $data $clock]]
    set output [dict get $common output]
    set result [dict merge [dict remove $common capacitances] [dict create data $data clock $clock \
        data_capacitance [lindex [dict get $common capacitances] 0]]]
    set result [dict merge $result \
        [kit_tables $group $cell $output $clock rising_edge {cell_rise cell_fall}] \
        [kit_tables $group $cell $data $clock setup_rising {rise_constraint fall_constraint}]]
    return $result
}

# The highest rate of a kit flip-flop wired as a divider, in Hz: each clock
# period carries the clock to Q_N delay into its own data input plus the
# setup of that edge, the slower of the two edges taken. Both slews are the
# datasheet's input slew, and Q_N carries the data pin alone.
proc jeml::datasheet::kit_divider_rate {kit_data} {
    variable input_slew
    set load [dict get $kit_data data_capacitance]
    set periods {}
    foreach {delay constraint} {cell_rise rise_constraint cell_fall fall_constraint} {
        set path [jeml::libread::lookup [dict get $kit_data $delay] $input_slew $load]
        set setup [jeml::libread::constraint [dict get $kit_data $constraint] $input_slew $input_slew]
        lappend periods [expr {($path + $setup) * 1e-9}]
    }
    return [expr {1.0 / [tcl::mathfunc::max {*}$periods]}]
}

proc jeml::datasheet::arc {cell output related} {
    return [dict get [jeml::libread::arc $cell "the cell" $output $related] tables]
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

proc jeml::datasheet::pins {cell direction} {
    set found {}
    dict for {pin info} [dict get $cell pins] {
        if {[dict get $info direction] eq $direction
                && ($direction ne "input" || [dict exists $info capacitance])} {
            lappend found $pin
        }
    }
    return $found
}

# The larger capacitance of INPUTS, the load of one fanout.
proc jeml::datasheet::largest_input {cell inputs} {
    set caps {}
    foreach pin $inputs {
        lappend caps [dict get $cell pins $pin capacitance]
    }
    return [tcl::mathfunc::max {*}$caps]
}

# The constraint arcs of CELL as {pin related type tables}, in file order.
proc jeml::datasheet::constraints {cell} {
    set found {}
    dict for {pin info} [dict get $cell pins] {
        foreach timing [dict get $info timing] {
            if {[dict exists $timing timing_type] && [regexp {^(setup|hold)_} [dict get $timing timing_type]]} {
                lappend found [list $pin [dict get $timing related_pin] [dict get $timing timing_type] [dict get $timing tables]]
            }
        }
    }
    return $found
}

# A leakage state such as "!D&CK&IQ" as "D = 0, CK = 1, Q = 1".
proc jeml::datasheet::state_text {when names} {
    set terms {}
    foreach term [split $when &] {
        set term [string trim $term]
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $term -> negated name]} {
            error "leakage state '$when' is no plain conjunction of pins"
        }
        if {[dict exists $names $name]} {
            set name [dict get $names $name]
        }
        lappend terms "$name = [expr {$negated eq "!" ? 0 : 1}]"
    }
    return [join $terms ", "]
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

# WIDTHS widened where a cell of ROWS needs it.
proc jeml::datasheet::fit {rows widths} {
    set result {}
    set column 0
    foreach width $widths {
        foreach row $rows {
            set width [expr {max($width, [string length [lindex $row $column]])}]
        }
        lappend result $width
        incr column
    }
    return $result
}

# TEXT as lines of at most WIDTH characters, then a blank line.
proc jeml::datasheet::paragraph {text {width 78}} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line ""
    return $lines
}

proc jeml::datasheet::heading {text} {
    return [list $text [string repeat = [string length $text]] ""]
}

proc jeml::datasheet::corner_data {cell_name lib_dir} {
    variable corners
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
    return $data
}

# The generator's note, wrapped as the comment that opens the sheet, then
# the title.
proc jeml::datasheet::title {cell_name out {sources lib/}} {
    set title "$cell_name Datasheet"
    set note [paragraph ".. [file tail $out] is written by char/datasheet.tcl from $sources.\
        Rebuild it rather than editing it." 74]
    set lines [list [lindex $note 0]]
    foreach line [lrange $note 1 end-1] {
        lappend lines "   $line"
    }
    lappend lines ""
    lappend lines [string repeat = [string length $title]]
    lappend lines $title
    lappend lines [string repeat = [string length $title]]
    lappend lines ""
    return $lines
}

proc jeml::datasheet::provenance {} {
    return {
        "Every figure below comes from lib/jeml_ecl_tt.lib and"
        "lib/jeml_ecl_ss.lib, or from the figures files beside them, which"
        "char/char.tcl writes in the ``make lib`` run on the netlist that"
        "``signoff extract`` gives. signoff's rebuilt check holds the committed"
        "files within 1 % of the files that each CI run writes again."
    }
}

proc jeml::datasheet::dc_rows {data} {
    variable corners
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
    return $rows
}

proc jeml::datasheet::pin_lines {number data inputs} {
    variable corners
    set lines [heading "$number. Pin Capacitance"]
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
    return $lines
}

# The configuration at PATH. Reading one starts Python, so each is read once
# for as long as its own text stays the same. The files it includes are not
# watched.
proc jeml::datasheet::configuration {path} {
    variable configs
    if {![file readable $path]} {
        return [jeml::config::read $path]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![dict exists $configs $path] || [lindex [dict get $configs $path] 0] ne $text} {
        dict set configs $path [list $text [jeml::config::read $path]]
    }
    return [lindex [dict get $configs $path] 1]
}

# The sentence of the DC section on the bias fixture that the configuration
# places beside CELL_NAME, or nothing for a cell without one. The cell's
# rail and bias ports reach their nets through the meters of char/deck.tcl
# and the fixture does not, so its own current is in neither figure.
proc jeml::datasheet::fixture_sentence {cell_name config} {
    set setup [jeml::config::cell $config $cell_name]
    set placed {}
    if {[dict exists $setup fixture]} {
        foreach line [split [dict get $setup fixture] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase x* [lindex $words 0]]} {
                lappend placed [lindex [lsearch -all -inline -not -glob $words *=*] end]
            }
        }
    }
    if {![llength $placed]} {
        return {}
    }
    set names {}
    foreach name $placed {
        if {[dict exists $config cells $name]} {
            lappend names "the extracted $name"
        } else {
            lappend names $name
        }
    }
    return "The cell is characterised with [join $names { and }] as its bias fixture, and the\
        current that the fixture draws for itself is left out of the supply current and the\
        static power."
}

# Rows of every delay arc into OUTPUTS at each fanout and corner.
proc jeml::datasheet::timing_rows {data inputs outputs} {
    variable corners
    variable fanouts
    variable timing_labels
    set rows [list {Arc Figure Fanout tt ss Unit}]
    foreach output $outputs {
        foreach timing_group [dict get $data tt cell pins $output timing] {
            set related [dict get $timing_group related_pin]
            foreach fanout $fanouts {
                set values [dict create]
                foreach corner $corners {
                    set load [expr {$fanout * [largest_input [dict get $data $corner cell] $inputs]}]
                    dict set values $corner [timing [arc [dict get $data $corner cell] $output $related] $load]
                }
                foreach {quantity label} $timing_labels {
                    set row [list "$related to $output" $label FO$fanout]
                    foreach corner $corners {
                        lappend row [ps [dict get $values $corner $quantity]]
                    }
                    lappend rows [list {*}$row ps]
                }
            }
        }
    }
    return $rows
}

# OPTIONS may give curves, the folder of the sensitivity curves, and config,
# the configuration whose rows hold the claimed figures.
proc jeml::datasheet::write {cell_name lib_dir out kit {bench_path {}} {options {}}} {
    variable root
    if {![dict exists $options config]} {
        dict set options config [file join $root signoff ecl.toml]
    }
    set data [corner_data $cell_name $lib_dir]
    set fixture [fixture_sentence $cell_name [configuration [dict get $options config]]]
    if {[dict exists $data tt cell latch]} {
        set lines [latch_lines $cell_name $data $out $kit $bench_path $fixture]
    } elseif {[dict exists $data tt cell ff]} {
        set lines [toggle_lines $cell_name $data $out $kit $bench_path $options $fixture]
    } elseif {[dict exists $jeml::datasheet::gate_sheets $cell_name]} {
        set lines [gate_lines $cell_name $data $lib_dir $out $kit $bench_path $fixture]
    } else {
        set lines [logic_lines $cell_name $data $lib_dir $out $kit $fixture]
    }
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# ---- logic cells ----------------------------------------------------------------------

proc jeml::datasheet::logic_lines {cell_name data lib_dir out kit fixture} {
    variable input_slew
    variable fanouts
    variable kit_cells
    variable kit_library

    set source [jeml::source::read [file join [file dirname $lib_dir] cells $cell_name.tcl]]
    set function [dict get $source function]

    set lines [title $cell_name $out]
    lappend lines "$cell_name is a CML cell with the function $function, on differential"
    lappend lines "pins at level L0. [lindex [provenance] 0]"
    lappend lines {*}[lrange [provenance] 1 end]
    lappend lines ""

    # DC
    lappend lines {*}[heading "1. DC Figures"]
    lappend lines {*}[paragraph "The static figures are listed below. The swing is the least of\
        the outputs, and the supply current, drawn through the cell's VCC port, is the larger of\
        the input states. $fixture"]
    lappend lines [table [dc_rows $data] {22 8 8 6}]
    lappend lines ""
    lappend lines "The standby current with PD asserted is measured with ecl_bias_1 in the"
    lappend lines "bias_cycle bench, and is listed in doc/datasheet/ecl_bias_1.rst."
    lappend lines ""

    set inputs [pins [dict get $data tt cell] input]
    set outputs [pins [dict get $data tt cell] output]
    lappend lines {*}[pin_lines 2 $data $inputs]

    # timing
    lappend lines {*}[heading "3. Timing"]
    lappend lines "Delays run from the crossing of the input pair to the output's 50 % point,"
    lappend lines "and slews are taken between 20 % and 80 % of the output swing. The input"
    lappend lines "slew is [format %.0f [expr {$input_slew * 1e3}]] ps. A fanout of n loads each output with n times the"
    lappend lines "larger input capacitance of the cell at that corner."
    lappend lines ""
    lappend lines [table [timing_rows $data $inputs $outputs] {12 12 7 8 8 6}]
    lappend lines ""

    # kit comparison
    if {[dict exists $kit_cells $cell_name]} {
        set kit_name [dict get $kit_cells $cell_name]
        set kit_path [file join $kit libs.ref sg13g2_stdcell lib $kit_library.lib]
        set kit_data [kit_buffer $kit_path $kit_name]
        set kit_cap [dict get $kit_data capacitance]
        lappend lines {*}[heading "4. Beside $kit_name"]
        lappend lines "The kit's CMOS buffer $kit_name is listed below from its own typical"
        lappend lines "library ($kit_library), at the same input slew and with its own"
        lappend lines "input capacitance for the fanout. Its output swings the full 1.20 V rail, so"
        lappend lines "the comparison is of speed and power, not of levels."
        lappend lines ""
        set rows [list [list Figure $cell_name $kit_name Unit]]
        set ours [dict get $data tt cell]
        set our_cap [largest_input $ours $inputs]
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
        lappend rows [list "Area" [format %.2f [dict get $ours area]] [format %.2f [dict get $kit_data area]] "µm²"]
        lappend lines [table $rows {22 12 12 6}]
        lappend lines ""
    }
    return $lines
}

# The table of the tail, follower and standby currents of CELL_NAME at each
# corner from the bench figures BENCH, read from BENCH_PATH.
proc jeml::datasheet::bench_table {bench bench_path cell_name} {
    variable corners
    variable bench_figures
    set rows [list {Figure Corner Value Unit Run}]
    dict for {figure label} $bench_figures {
        set units {}
        foreach corner $corners {
            lassign [bench_figure $bench $bench_path $cell_name $figure $corner] value unit run
            lappend rows [list $label $corner [format %#.3g $value] $unit $run]
            lappend units $unit
        }
        if {[llength [lsort -unique $units]] != 1} {
            error "bench figures file '$bench_path' gives $figure of $cell_name in [join [lsort -unique $units] { and }]"
        }
    }
    return [table $rows [fit $rows {22 8 8 6 6}]]
}

# ---- series-gated cells ---------------------------------------------------------------

proc jeml::datasheet::gate_lines {cell_name data lib_dir out kit bench_path fixture} {
    variable corners
    variable input_slew
    variable fanouts
    variable gate_sheets
    variable kit_library

    set bench [read_bench $bench_path]
    set source [jeml::source::read [file join [file dirname $lib_dir] cells $cell_name.tcl]]
    set function [dict get $source function]
    set cell [dict get $data tt cell]
    set inputs [pins $cell input]
    set outputs [pins $cell output]
    set slew_ps [format %.0f [expr {$input_slew * 1e3}]]

    set lines [title $cell_name $out "lib/ and the bench figures"]
    lappend lines {*}[paragraph "$cell_name is a series-gated CML cell with the function\
        $function, on differential pins at level L0. The input on the lower level reaches its\
        pair through the cell's own emitter followers. Apart from the tail, follower and standby\
        currents, every figure below comes from lib/jeml_ecl_tt.lib and lib/jeml_ecl_ss.lib, or\
        from the figures files beside them, which char/char.tcl writes in the ``make lib`` run on\
        the netlist that ``signoff extract`` gives. signoff's rebuilt check holds the committed\
        files within 1 % of the files that each CI run writes again. The tail, follower and\
        standby currents come from the bench figures file, in which each figure names the run\
        that made it."]

    # DC
    lappend lines {*}[heading "1. DC Figures"]
    lappend lines {*}[paragraph "The static figures are listed below. The swing is the least of\
        the outputs, and the supply current, drawn through the cell's VCC port, is the larger of\
        the input states. $fixture"]
    lappend lines [table [dc_rows $data] {22 8 8 6}]
    lappend lines ""
    lappend lines {*}[paragraph "The tail current, the current of the two followers and the\
        standby current with PD asserted are measured by the project's benches, as listed below.\
        The follower current is read in the swing_tail testbench on a replica of the follower's\
        Rser, and the least and greatest readings over the input states are listed."]
    lappend lines [bench_table $bench $bench_path $cell_name]
    lappend lines ""

    lappend lines {*}[pin_lines 2 $data $inputs]

    # timing
    lappend lines {*}[heading "3. Timing"]
    lappend lines {*}[paragraph "Delays run from the crossing of the input pair to the output's\
        50 % point, and slews are taken between 20 % and 80 % of the output swing. Each delay is\
        that of the slowest state of the other input that lets the edge through. The input slew\
        is $slew_ps ps. A fanout of n loads each output with n times the larger input\
        capacitance of the cell at that corner."]
    lappend lines [table [timing_rows $data $inputs $outputs] {12 12 7 8 8 6}]
    lappend lines ""

    # kit comparison
    set pairs [dict get $gate_sheets $cell_name]
    set kit_path [file join $kit libs.ref sg13g2_stdcell lib $kit_library.lib]
    set kit_names [dict values $pairs]
    lappend lines {*}[heading "4. Beside [join $kit_names { and }]"]
    lappend lines {*}[paragraph "The kit's CMOS cells [join $kit_names { and }] are listed below\
        from their own typical library ($kit_library), each beside the output of the same\
        function, at the same input slew and with the kit cell's own larger input capacitance for\
        the fanout. Their outputs swing the full 1.20 V rail, so the comparison is of speed and\
        power, not of levels."]
    set rows [list [list Arc "Kit cell" Figure Fanout $cell_name Kit Unit]]
    set our_cap [largest_input $cell $inputs]
    foreach {output kit_name} $pairs {
        if {$output ni $outputs} {
            error "$cell_name has no output $output to set beside $kit_name"
        }
        set kit_data [kit_gate $kit_path $kit_name [dict get $cell pins $output function]]
        foreach timing_group [dict get $cell pins $output timing] {
            set related [dict get $timing_group related_pin]
            if {![dict exists $kit_data arcs $related]} {
                error "kit cell $kit_name has no arc from $related"
            }
            foreach fanout $fanouts {
                set our [timing [arc $cell $output $related] [expr {$fanout * $our_cap}]]
                set load [expr {$fanout * [dict get $kit_data capacitance]}]
                foreach {quantity label} {cell_rise "Delay, rise" cell_fall "Delay, fall"} {
                    set their [expr {[jeml::libread::lookup [dict get $kit_data arcs $related $quantity] $input_slew $load] * 1e3}]
                    lappend rows [list "$related to $output" $kit_name $label FO$fanout \
                        [ps [dict get $our $quantity]] [ps $their] ps]
                }
            }
        }
    }
    lappend lines [table $rows [fit $rows {12 14 12 7 8 8 6}]]
    lappend lines ""
    set rows [list [list Figure $cell_name {*}$kit_names Unit]]
    set kit_figures [lmap kit_name $kit_names {kit_read $kit_path $kit_name}]
    lappend rows [list "Input capacitance" [format %.2f [expr {$our_cap * 1e3}]] \
        {*}[lmap group $kit_figures kit_name $kit_names {
            format %.2f [expr {[dict get [kit_common $group $kit_name [kit_function $group $kit_name] [kit_inputs $group]] capacitance] * 1e3}]
        }] fF]
    lappend rows [list "Static power" [format %.4g [dict get $cell cell_leakage_power]] \
        {*}[lmap group $kit_figures {format %.4g [expr {[dict get $group cell_leakage_power] * 1e-3}]}] nW]
    lappend rows [list "Area" [format %.2f [dict get $cell area]] \
        {*}[lmap group $kit_figures {format %.2f [dict get $group area]}] "µm²"]
    lappend lines {*}[paragraph "Their size and power are listed below."]
    lappend lines [table $rows [fit $rows {22 12 12 12 6}]]
    lappend lines ""
    return $lines
}

# The input pins of a kit cell group.
proc jeml::datasheet::kit_inputs {group} {
    return [pins $group input]
}

# The function of the one output of a kit cell group.
proc jeml::datasheet::kit_function {group cell} {
    set outputs [pins $group output]
    if {[llength $outputs] != 1} {
        error "kit cell $cell has [llength $outputs] outputs, not one"
    }
    return [dict get $group pins [lindex $outputs 0] function]
}

# Figures of a kit gate whose one output has the function FUNCTION, in the
# library's own form: area, leakage, its larger input capacitance, and the
# four delay tables of the arc from each input, by input.
proc jeml::datasheet::kit_gate {path cell function} {
    set group [kit_read $path $cell]
    set kit_function [kit_function $group $cell]
    if {[normal_function $kit_function] ne [normal_function $function]} {
        error "kit cell $cell has the function '$kit_function', not '$function'"
    }
    set inputs [kit_inputs $group]
    set common [kit_common $group $cell $kit_function $inputs]
    set arcs [dict create]
    foreach input $inputs {
        dict set arcs $input [kit_tables $group $cell [dict get $common output] $input combinational \
            {cell_rise cell_fall rise_transition fall_transition}]
    }
    return [dict merge [dict remove $common capacitances] [dict create arcs $arcs]]
}

# A Liberty function written with the operators & | ! and no spaces or
# outer brackets, so that "(A*B)" and "A & B" compare equal.
proc jeml::datasheet::normal_function {text} {
    set text [string map {* & + | " " ""} $text]
    while {[regexp {^\((.*)\)$} $text -> inner] && [balanced $inner]} {
        set text $inner
    }
    return $text
}

proc jeml::datasheet::balanced {text} {
    set depth 0
    foreach char [split $text {}] {
        if {$char eq "("} {
            incr depth
        } elseif {$char eq ")"} {
            if {[incr depth -1] < 0} {
                return 0
            }
        }
    }
    return [expr {$depth == 0}]
}

# The output of OUTPUTS that holds the state of the storage GROUP and the one
# that holds its negation; WHAT names the state in errors.
proc jeml::datasheet::output_pair {cell_name cell outputs group what} {
    set follower {}
    set complement {}
    foreach pin $outputs {
        set function [dict get $cell pins $pin function]
        if {$function eq [dict get $group state]} {
            lappend follower $pin
        } elseif {$function eq [dict get $group negated]} {
            lappend complement $pin
        } else {
            error "output $pin of $cell_name is neither the $what nor its negation"
        }
    }
    if {[llength $follower] != 1 || [llength $complement] != 1} {
        error "$cell_name has no single output pair that holds the $what"
    }
    return [list [lindex $follower 0] [lindex $complement 0]]
}

# ---- latches --------------------------------------------------------------------------

proc jeml::datasheet::latch_lines {cell_name data out kit bench_path fixture} {
    variable corners
    variable input_slew
    variable fanouts
    variable kit_cells
    variable kit_library

    set bench [read_bench $bench_path]
    set cell [dict get $data tt cell]
    set latch [dict get $cell latch]
    foreach corner $corners {
        if {![dict exists $data $corner cell latch] || [dict get $data $corner cell latch] ne $latch} {
            error "$cell_name has another latch group at $corner than at tt"
        }
    }
    set enable [dict get $latch enable]
    set data_in [dict get $latch data_in]
    foreach key {enable data_in} {
        if {![dict exists $cell pins [dict get $latch $key]]} {
            error "the latch of $cell_name takes $key from '[dict get $latch $key]', not from a single pin"
        }
    }
    set inputs [pins $cell input]
    set outputs [pins $cell output]
    lassign [output_pair $cell_name $cell $outputs $latch "latch state"] follower complement
    set slew_ps [format %.0f [expr {$input_slew * 1e3}]]

    set lines [title $cell_name $out "lib/ and the bench figures"]
    lappend lines {*}[paragraph "$cell_name is a CML latch on differential pins at level L0.\
        $follower follows $data_in while $enable is 1 and holds its level while $enable is 0, and\
        $complement is its complement. Apart from the tail, follower and standby currents, every\
        figure below comes from lib/jeml_ecl_tt.lib and lib/jeml_ecl_ss.lib, or from the figures files\
        beside them, which char/char.tcl writes in the ``make lib`` run on the netlist that\
        ``signoff extract`` gives. signoff's rebuilt check holds the committed files within\
        1 % of the files that each CI run writes again. The tail, follower and standby currents\
        come from the bench figures file, in which each figure names the run that made it."]

    # DC
    lappend lines {*}[heading "1. DC Figures"]
    lappend lines {*}[paragraph "The static figures are listed below. The swing is the least of\
        the outputs, and the supply current, drawn through the cell's VCC port, is the largest over\
        the states that the characteriser measures. $fixture"]
    lappend lines [table [dc_rows $data] {22 8 8 6}]
    lappend lines ""
    lappend lines {*}[paragraph "The tail current, the current of the two clock followers and the\
        standby current with PD asserted are measured by the project's benches, as listed below.\
        The follower current is read in the swing_tail testbench on a replica of the follower's\
        Rser, whose two ends are held at the voltages of the drawn Rser. Each follower is read\
        with $enable high and low, and the least and greatest readings are listed."]
    lappend lines [bench_table $bench $bench_path $cell_name]
    lappend lines ""

    lappend lines {*}[pin_lines 2 $data $inputs]

    # timing
    lappend lines {*}[heading "3. Timing"]
    lappend lines {*}[paragraph "Delays run from the crossing of the input pair to the output's\
        50 % point, and slews are taken between 20 % and 80 % of the output swing. The arcs from\
        $data_in are taken with $enable held at 1, and the arcs from $enable start at its rising\
        edge, which opens the latch. The input slew is $slew_ps ps. A fanout of n loads each\
        output with n times the larger input capacitance of the cell at that corner."]
    lappend lines [table [timing_rows $data $inputs $outputs] {12 12 7 8 8 6}]
    lappend lines ""

    # setup and hold
    set arcs [constraints $cell]
    if {![llength $arcs]} {
        error "$cell_name has no setup or hold in lib/jeml_ecl_tt.lib"
    }
    set edges [lsort -unique [lmap arc $arcs {lindex [split [lindex $arc 2] _] 1}]]
    set clocks [lsort -unique [lmap arc $arcs {lindex $arc 1}]]
    if {[llength $edges] != 1 || [llength $clocks] != 1} {
        error "$cell_name takes its setup and hold against more than one edge"
    }
    lappend lines {*}[heading "4. Setup and Hold"]
    lappend lines {*}[paragraph "Setup and hold are taken against the [lindex $edges 0] edge of\
        $clocks, which closes the latch, with both the clock and the data slew at $slew_ps ps.\
        A rise constraint holds for a rising data input and a fall constraint for a falling\
        one. A negative hold lets the data change before the edge. The figures are listed below."]
    set rows [list {Constraint Data Edge tt ss Unit}]
    foreach arc $arcs {
        lassign $arc pin related type
        set kind [string totitle [lindex [split $type _] 0]]
        foreach {quantity edge} {rise_constraint rise fall_constraint fall} {
            set row [list $kind $pin $edge]
            foreach corner $corners {
                lappend row [ps [expr {[constraint_at [dict get $data $corner cell] $pin $related $type $quantity] * 1e3}]]
            }
            lappend rows [list {*}$row ps]
        }
    }
    lappend lines [table $rows {12 6 6 8 8 6}]
    lappend lines ""

    # static power by state
    lappend lines {*}[heading "5. Static Power by State"]
    lappend lines {*}[paragraph "The static power of each legal state of the inputs and the\
        stored level is listed below."]
    set rows [state_rows $cell_name $data [dict create [dict get $latch state] $follower]]
    lappend lines [table $rows [fit $rows {22 8 8 6}]]
    lappend lines ""

    # kit comparison
    if {[dict exists $kit_cells $cell_name]} {
        set kit_name [dict get $kit_cells $cell_name]
        set kit_path [file join $kit libs.ref sg13g2_stdcell lib $kit_library.lib]
        set kit_data [kit_latch $kit_path $kit_name]
        set kit_cap [dict get $kit_data capacitance]
        set kit_enable [dict get $kit_data enable]
        lappend lines {*}[heading "6. Beside $kit_name"]
        lappend lines {*}[paragraph "The kit's CMOS latch $kit_name is listed below from its own\
            typical library ($kit_library), at the same input slew and with the larger input\
            capacitance of its [dict get $kit_data data] and $kit_enable pins for the fanout. Its\
            $kit_enable pin is the enable that $enable is here."]
        lappend lines {*}[paragraph "The figures differ in kind. $kit_name is full-rail CMOS at\
            1.20 V, which draws current only while it switches, so its static power is leakage\
            and its delay is set by charging each node through the full rail. $cell_name steers\
            a constant tail current through a differential pair with a 400 mV swing, which keeps\
            it fast but draws that current in every state."]
        set ours [dict get $data tt cell]
        set our_cap [largest_input $ours $inputs]
        set rows [list [list Figure $cell_name $kit_name Unit]]
        foreach {related kit_related} [list $data_in [dict get $kit_data data] $enable $kit_enable] {
            foreach fanout $fanouts {
                set our [timing [arc $ours $follower $related] [expr {$fanout * $our_cap}]]
                foreach {quantity label} {cell_rise rise cell_fall fall} {
                    set their [jeml::libread::lookup [dict get $kit_data $kit_related $quantity] \
                        $input_slew [expr {$fanout * $kit_cap}]]
                    lappend rows [list "$related to $follower, $label, FO$fanout" \
                        [ps [dict get $our $quantity]] [ps [expr {$their * 1e3}]] ps]
                }
            }
        }

        foreach type {setup_falling hold_falling} {
            set kind [string totitle [lindex [split $type _] 0]]
            foreach {quantity edge} {rise_constraint rise fall_constraint fall} {
                set our [constraint_at $ours $data_in $enable $type $quantity]
                set their [jeml::libread::constraint [dict get $kit_data $type $quantity] $input_slew $input_slew]
                lappend rows [list "$kind, $data_in $edge" [ps [expr {$our * 1e3}]] [ps [expr {$their * 1e3}]] ps]
            }
        }
        lappend rows [list "Input capacitance" [format %.2f [expr {$our_cap * 1e3}]] [format %.2f [expr {$kit_cap * 1e3}]] fF]
        lappend rows [list "Static power" [format %.4g [dict get $ours cell_leakage_power]] \
            [format %.4g [expr {[dict get $kit_data leakage] * 1e-3}]] nW]
        lappend rows [list "Area" [format %.2f [dict get $ours area]] [format %.2f [dict get $kit_data area]] "µm²"]
        lappend lines [table $rows [fit $rows {22 12 12 6}]]
        lappend lines ""
    }
    return $lines
}

# ---- dividers -------------------------------------------------------------------------

# {run TEXT points {corner {rate {amplitude status}}}} of a sensitivity curve
# file. The amplitude is in mV. A status of none leaves it empty, the divider
# failing at the L0 swing, and below makes it the bottom of the search, the
# divider dividing there. The run is the file's own '# run:' line.
proc jeml::datasheet::read_curve {path} {
    set points [dict create]
    foreach {line fields} [csv_lines $path corner,rate_ghz,amplitude_mv,status "sensitivity curve"] {
        lassign $fields corner rate amplitude status
        if {[llength $fields] != 4 || $corner eq {} || ![string is double -strict $rate]
                || $status ni {divides none below}
                || ($status eq "none") != ($amplitude eq {})
                || ($amplitude ne {} && !([string is double -strict $amplitude] && $amplitude > 0))} {
            error "sensitivity curve '$path' has a garbled line '$line'"
        }
        if {[dict exists $points $corner $rate]} {
            error "sensitivity curve '$path' gives $corner at $rate GHz twice"
        }
        dict set points $corner $rate [list $amplitude $status]
    }
    if {![dict size $points]} {
        error "sensitivity curve '$path' holds no point"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^# run: (.+)$} $text -> run]} {
        error "sensitivity curve '$path' names no run"
    }
    return [dict create run [string trim $run] points $points]
}

# Slowest input slew (ns) that every delay and slew table from CLOCK to
# OUTPUTS holds at every corner, the least of the tables' last index_1.
proc jeml::datasheet::slowest_slew {data clock outputs} {
    variable corners
    set slowest {}
    foreach corner $corners {
        set cell [dict get $data $corner cell]
        foreach output $outputs {
            dict for {quantity table} [arc $cell $output $clock] {
                set last [lindex [dict get $table index_1] end]
                if {$slowest eq {} || $last < $slowest} {
                    set slowest $last
                }
            }
        }
    }
    if {$slowest eq {}} {
        error "no delay table from $clock to [join $outputs { or }]"
    }
    return $slowest
}

# Rates (GHz) of a sensitivity curve over all its corners, rising.
proc jeml::datasheet::curve_rates {curve} {
    set rates {}
    dict for {corner points} [dict get $curve points] {
        lappend rates {*}[dict keys $points]
    }
    return [lsort -real -unique $rates]
}

# Lowest rate (GHz) of a sensitivity curve, at which every corner must divide.
proc jeml::datasheet::lowest_rate {curve path} {
    variable corners
    set lowest [lindex [curve_rates $curve] 0]
    foreach corner $corners {
        if {![dict exists $curve points $corner $lowest]} {
            error "sensitivity curve '$path' has no $corner point at $lowest GHz"
        }
        if {[lindex [dict get $curve points $corner $lowest] 1] eq "none"} {
            error "sensitivity curve '$path' does not divide at $corner at its lowest rate, $lowest GHz"
        }
    }
    return $lowest
}

proc jeml::datasheet::toggle_lines {cell_name data out kit bench_path options fixture} {
    variable corners
    variable input_slew
    variable kit_cells
    variable kit_library
    variable toggle_figures

    set bench [read_bench $bench_path]
    set cell [dict get $data tt cell]
    set flop [dict get $cell ff]
    foreach corner $corners {
        if {[dict get $data $corner cell ff] ne $flop} {
            error "$cell_name has another ff group at $corner than at tt"
        }
    }
    if {[dict get $flop next_state] ne [dict get $flop negated]} {
        error "$cell_name is a flip-flop but not a toggle stage (next_state '[dict get $flop next_state]')"
    }
    set clock [dict get $flop clocked_on]
    if {![dict exists $cell pins $clock]} {
        error "the ff of $cell_name is clocked on '$clock', not on a single pin"
    }
    set inputs [pins $cell input]
    set outputs [pins $cell output]
    lassign [output_pair $cell_name $cell $outputs $flop "stored state"] follower complement
    set slew_ps [format %.0f [expr {$input_slew * 1e3}]]

    foreach key {curves config} {
        if {![dict exists $options $key]} {
            error "the datasheet of $cell_name needs the $key option"
        }
    }
    set curve_path [file join [dict get $options curves] ${cell_name}_sensitivity.csv]
    set curve [read_curve $curve_path]
    set config [configuration [dict get $options config]]

    set lines [title $cell_name $out "lib/, the bench figures and the sensitivity curve"]
    lappend lines {*}[paragraph "$cell_name is a CML divide-by-2 on differential pins at level L0.\
        $follower toggles on each rising edge of $clock, and $complement is its complement. The cell\
        has no reset and powers up in either state. A master and a slave latch core, the core of\
        ecl_latch_1, share one clock emitter-follower pair, so the cell draws two tail currents and\
        two follower currents. Apart from the bench figures, every figure below comes from\
        lib/jeml_ecl_tt.lib and lib/jeml_ecl_ss.lib, or from the figures files beside them, which\
        char/char.tcl writes in the ``make lib`` run on the netlist that ``signoff extract`` gives.\
        The toggle rates and the tail, follower and standby currents come from the bench figures\
        file, in which each figure names the run that made it, and the sensitivity curve from its\
        own file."]

    # DC
    lappend lines {*}[heading "1. DC Figures"]
    lappend lines {*}[paragraph "The static figures are listed below. The swing is the least of\
        the outputs, and the supply current, drawn through the cell's VCC port, is the largest over\
        the states that the characteriser measures. $fixture"]
    lappend lines [table [dc_rows $data] {22 8 8 6}]
    lappend lines ""
    lappend lines {*}[paragraph "The tail currents of the two latch cores, the currents of the two\
        clock followers and the standby current with PD asserted are measured by the project's\
        benches, as listed below. The follower current is read in the swing_tail testbench on a\
        replica of the follower's Rser, whose two ends are held at the voltages of the drawn Rser.\
        Each follower is read with $clock high and low, and the least and greatest readings are\
        listed."]
    set rows [list {Figure Corner Value Unit Run}]
    foreach figure {tail_current_min tail_current_max follower_current_min follower_current_max standby_current} {
        foreach corner $corners {
            lassign [bench_figure $bench $bench_path $cell_name $figure $corner] value unit run
            lappend rows [list [dict get $toggle_figures $figure] $corner [format %#.3g $value] $unit $run]
        }
    }
    lappend lines [table $rows [fit $rows {22 8 8 6 6}]]
    lappend lines ""

    # toggle rate
    lappend lines {*}[heading "2. Toggle Rate"]
    lappend lines {*}[paragraph "The toggle rate is the highest clock rate at which the extracted\
        cell divides by exactly 2, with 4 fF on each output, found by the toggle bench of\
        signoff/ecl.toml. The square clock has straight edges of the library's fastest input slew,\
        0.010 ns from 20 % to 80 %, and turns into a triangle above 30 GHz. The sine clock swings\
        each pin over the L0 levels. The claimed rate is the least that a signoff row holds the\
        cell to at that corner, with matched devices. The self-oscillation rate is that of\
        $follower with $clock and ${clock}_N held at their balance point."]
    set rows [list {Figure Corner Value Unit Run}]
    foreach {figure claim_figure} {square_rate toggle.square_max_ghz sine_rate toggle.sine_max_ghz self_oscillation {}} {
        foreach corner $corners {
            lassign [bench_figure $bench $bench_path $cell_name $figure $corner] value unit run
            lappend rows [list [dict get $toggle_figures $figure] $corner [format %.2f $value] $unit $run]
            if {$claim_figure ne {}} {
                set claim [jeml::config::claim $config $claim_figure $corner]
                if {$value < $claim} {
                    error "$cell_name toggles at $value $unit at $corner, below its claim of $claim"
                }
                set label [dict get $toggle_figures [string map {_rate _claim} $figure]]
                lappend rows [list $label $corner [format %.2f $claim] $unit "row of signoff/ecl.toml"]
            }
        }
    }
    lappend lines [table $rows [fit $rows {22 8 8 6 6}]]
    lappend lines ""
    set slowest [format %.3f [slowest_slew $data $clock [list $follower $complement]]]
    set lowest [lowest_rate $curve $curve_path]
    lappend lines {*}[paragraph "Each edge of $clock must pass between the L0 levels in $slowest ns\
        (20 % to 80 %) or less, the slowest input slew of the Liberty tables. A sine clock is\
        specified from $lowest GHz, the lowest rate of the sensitivity curve in section 3. Near\
        the balance point of its clock the cell oscillates on its own, so a slower edge, or a sine\
        below $lowest GHz, can toggle it more than once, and the cell then fails to divide."]

    # sensitivity
    lappend lines {*}[heading "3. Input Sensitivity"]
    lappend lines {*}[paragraph "The least differential peak amplitude of a sine clock\
        ($clock − ${clock}_N) at which the cell still divides by 2 is listed below against the\
        clock rate, with 4 fF on each output. The L0 swing is a peak of 400 mV. A dash marks a\
        rate at which the cell does not divide at the L0 swing, and a figure after < one at\
        which it still divides at the bottom of the search. The curve comes from\
        [file tail $curve_path], written by ``make sensitivity`` in the run\
        '[dict get $curve run]'."]
    set rows [list [list Rate {*}$corners Unit]]
    foreach rate [curve_rates $curve] {
        set row [list "$rate GHz"]
        foreach corner $corners {
            if {![dict exists $curve points $corner $rate]} {
                error "sensitivity curve '$curve_path' has no $corner point at $rate GHz"
            }
            lassign [dict get $curve points $corner $rate] amplitude status
            switch -- $status {
                none    { lappend row – }
                below   { lappend row "< [format %.3g $amplitude]" }
                default { lappend row [format %.3g $amplitude] }
            }
        }
        lappend rows [list {*}$row mV]
    }
    lappend lines [table $rows [fit $rows {22 8 8 6}]]
    lappend lines ""
    lappend lines ".. image:: [file rootname [file tail $curve_path]].png"
    lappend lines "   :alt: least sine amplitude that $cell_name divides, against the clock rate"
    lappend lines ""

    lappend lines {*}[pin_lines 4 $data $inputs]

    # timing
    lappend lines {*}[heading "5. Timing"]
    lappend lines {*}[paragraph "Delays run from the crossing of the clock pair at its rising edge\
        to the output's 50 % point, and slews are taken between 20 % and 80 % of the output swing.\
        The input slew is $slew_ps ps. A fanout of n loads each output with n times the larger\
        input capacitance of the cell at that corner."]
    lappend lines [table [timing_rows $data $inputs $outputs] {12 12 7 8 8 6}]
    lappend lines ""
    lappend lines {*}[paragraph "The least width of a high and of a low pulse on $clock, at which\
        the cell still toggles, is listed below. It is measured at the 0.010 ns clock slew."]
    set rows [list {Pulse tt ss Unit}]
    foreach {quantity label} {rise_constraint "High pulse" fall_constraint "Low pulse"} {
        set row [list $label]
        foreach corner $corners {
            lappend row [ps [expr {[pulse_width [dict get $data $corner cell] $clock $quantity] * 1e3}]]
        }
        lappend rows [list {*}$row ps]
    }
    lappend lines [table $rows {22 8 8 6}]
    lappend lines ""

    # static power by state
    lappend lines {*}[heading "6. Static Power by State"]
    lappend lines {*}[paragraph "The static power of each state of the clock and the stored level\
        is listed below."]
    set rows [state_rows $cell_name $data [dict create [dict get $flop state] $follower]]
    lappend lines [table $rows [fit $rows {22 8 8 6}]]
    lappend lines ""

    # kit comparison
    if {[dict exists $kit_cells $cell_name]} {
        set kit_name [dict get $kit_cells $cell_name]
        set kit_path [file join $kit libs.ref sg13g2_stdcell lib $kit_library.lib]
        set kit_data [kit_flop $kit_path $kit_name]
        set kit_rate [expr {[kit_divider_rate $kit_data] * 1e-9}]
        set kit_cap [dict get $kit_data capacitance]
        lappend lines {*}[heading "7. Beside $kit_name"]
        lappend lines {*}[paragraph "The kit's CMOS flip-flop $kit_name, wired as a divider with\
            [dict get $kit_data output] to [dict get $kit_data data], is listed below from its own\
            typical library ($kit_library). Its toggle rate is one over the longer of its two\
            periods, each the delay from [dict get $kit_data clock] to [dict get $kit_data output]\
            into its own [dict get $kit_data data] pin plus the setup of that edge, at the\
            $slew_ps ps input slew. Its reset pin is held inactive. $cell_name's toggle rate is\
            the sine figure of section 2."]
        set ours [dict get $data tt cell]
        set our_cap [largest_input $ours $inputs]
        lassign [bench_figure $bench $bench_path $cell_name sine_rate tt] our_rate
        set rows [list [list Figure $cell_name $kit_name Unit]]
        lappend rows [list "Toggle rate" [format %.2f $our_rate] [format %.2f $kit_rate] GHz]
        set our [timing [arc $ours $follower $clock] $our_cap]
        set kit_load [expr {$kit_cap}]
        foreach {quantity label} {cell_rise rise cell_fall fall} {
            set their [jeml::libread::lookup [dict get $kit_data $quantity] $input_slew $kit_load]
            lappend rows [list "Clock to output, $label, FO1" [ps [dict get $our $quantity]] [ps [expr {$their * 1e3}]] ps]
        }
        lappend rows [list "Input capacitance" [format %.2f [expr {$our_cap * 1e3}]] [format %.2f [expr {$kit_cap * 1e3}]] fF]
        lappend rows [list "Static power" [format %.4g [dict get $ours cell_leakage_power]] \
            [format %.4g [expr {[dict get $kit_data leakage] * 1e-3}]] nW]
        lappend rows [list "Area" [format %.2f [dict get $ours area]] [format %.2f [dict get $kit_data area]] "µm²"]
        lappend lines [table $rows [fit $rows {22 12 12 6}]]
        lappend lines ""
    }
    return $lines
}

# Rows of the static power of each leakage state of the cell, with the
# stored state shown under the output name that NAMES gives it.
proc jeml::datasheet::state_rows {cell_name data names} {
    variable corners
    set rows [list {State tt ss Unit}]
    set states {}
    foreach corner $corners {
        set here {}
        foreach leakage [dict get $data $corner cell leakage_power] {
            if {![dict exists $leakage when]} {
                error "a leakage state of $cell_name at $corner has no when"
            }
            dict set here [dict get $leakage when] [dict get $leakage value]
        }
        dict set states $corner $here
    }
    foreach corner $corners {
        if {[lsort [dict keys [dict get $states $corner]]] ne [lsort [dict keys [dict get $states tt]]]} {
            error "$cell_name has other leakage states at $corner than at tt"
        }
    }
    if {![dict size [dict get $states tt]]} {
        error "$cell_name has no leakage states"
    }
    dict for {when value} [dict get $states tt] {
        set row [list [state_text $when $names]]
        foreach corner $corners {
            lappend row [format %.3f [expr {[dict get $states $corner $when] * 1e-6}]]
        }
        lappend rows [list {*}$row mW]
    }
    return $rows
}

# The QUANTITY of the min_pulse_width of PIN, in ns, at the table's first slew.
proc jeml::datasheet::pulse_width {cell pin quantity} {
    foreach timing [dict get $cell pins $pin timing] {
        if {[dict exists $timing timing_type] && [dict get $timing timing_type] eq "min_pulse_width"} {
            if {![dict exists $timing tables $quantity]} {
                error "the min_pulse_width of $pin has no $quantity"
            }
            return [lindex [dict get $timing tables $quantity values] 0]
        }
    }
    error "$pin has no min_pulse_width"
}

# QUANTITY of the TYPE constraint of PIN against RELATED at the input slew, in ns.
proc jeml::datasheet::constraint_at {cell pin related type quantity} {
    variable input_slew
    foreach timing [dict get $cell pins $pin timing] {
        if {[dict get $timing related_pin] eq $related && [dict exists $timing timing_type]
                && [dict get $timing timing_type] eq $type} {
            if {![dict exists $timing tables $quantity]} {
                error "the $type of $pin to $related has no $quantity"
            }
            return [jeml::libread::constraint [dict get $timing tables $quantity] $input_slew $input_slew]
        }
    }
    error "$pin has no $type against $related"
}

proc jeml::datasheet::main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set lib_dir [file join $root lib]
    set out_dir [file join $root doc datasheet]
    set bench {}
    set options [dict create curves [file join $root doc datasheet] config [file join $root signoff ecl.toml]]
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -lib    { set lib_dir [file normalize [lindex $argv [incr index]]] }
            -out    { set out_dir [file normalize [lindex $argv [incr index]]] }
            -bench  { set bench [file normalize [lindex $argv [incr index]]] }
            -curves { dict set options curves [file normalize [lindex $argv [incr index]]] }
            -config { dict set options config [file normalize [lindex $argv [incr index]]] }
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
        write $cell $lib_dir $path [jeml::tools::kit] $bench $options
        puts "datasheet  wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jeml::datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
