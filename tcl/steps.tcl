# ============================================================================
#  steps.tcl    build steps of one cell
# ============================================================================

namespace eval jeml::build {
    namespace export *

    # device cells drawn in this build, shared by every cell that uses them
    variable drawn {}
}

proc jeml::build::cell {source out} {
    variable drawn
    set cell [jeml::source::read $source]
    set name [dict get $cell name]
    if {[file rootname [file tail $source]] ne $name} {
        error "$source defines $name, not [file rootname [file tail $source]]"
    }
    set klayout_dir [file join $jeml::home .. klayout]

    # netlist
    jeml::tools::progress $name netlist
    jeml::netlist::write $cell [file join $out netlist $name.spice]

    # npn13G2 from the kit's PCell
    set devices [file join $out devices]
    dict for {device_name spec} [jeml::layout::device_cells $cell] {
        lassign $spec kind params
        set gds [file join $devices $device_name.gds]
        if {$kind ne "npn13G2" || $gds in $drawn} {
            continue
        }
        jeml::tools::progress $name device $device_name
        set text [jeml::tools::klayout [file join $devices $device_name.log] \
            [file join $klayout_dir npn13g2.py] nx [dict get $params Nx] out $gds]
        check_pins $device_name [dict get $params Nx] $text
        lappend drawn $gds
    }

    # layout
    jeml::tools::progress $name layout
    set cells_dir [file join $out mag $name]
    file delete -force $cells_dir
    file mkdir $cells_dir
    jeml::tools::magic [file join $cells_dir layout.log] \
        [jeml::layout::script $cell [file normalize $devices] [file normalize $cells_dir]]

    # GDS, with EXTBlock on the resistors that lack it
    jeml::tools::progress $name gds
    set gds [file join $out gds $name.gds]
    file mkdir [file dirname $gds]
    file copy -force [file join $cells_dir $name.gds] $gds
    set text [jeml::tools::klayout [file join $out gds $name.log] [file join $klayout_dir extblock.py] gds $gds]
    set resistors {}
    dict for {device info} [dict get $cell devices] {
        if {[jeml::devices::needs_extblock [dict get $info kind]]} {
            lappend resistors [jeml::layout::device_cell [dict get $info kind] [dict get $info params]]
        }
    }
    if {![regexp {EXTBLOCK (\d+)} $text -> fixed]} {
        error "$name: the EXTBlock step printed no count"
    }
    if {$fixed != [llength [lsort -unique $resistors]]} {
        error "$name: EXTBlock was added to $fixed resistor cells, not to each of them"
    }

    # LEF
    jeml::tools::progress $name lef
    jeml::lef::write $cell $gds $cells_dir [file join $out lef $name.lef]
    return $cell
}

# The PCell's pins must be where the device table says, or every wire misses.
proc jeml::build::check_pins {device_name nx text} {
    set drawn [lsort [regexp -all -inline -line {^PIN .*$} $text]]
    set wanted {}
    foreach {terminal spec} [jeml::devices::npn_pins $nx] {
        lassign $spec layer x0 y0 x1 y1
        lappend wanted [format "PIN %s %.3f %.3f %.3f %.3f" $layer $x0 $y0 $x1 $y1]
    }
    set wanted [lsort $wanted]
    foreach line $wanted {
        if {$line ni $drawn} {
            error "$device_name: the PCell has no pin '$line'; it drew [join $drawn {; }]"
        }
    }
}
