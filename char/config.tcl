# ============================================================================
#  config.tcl    corners and cell setup from the sign-off configuration
# ============================================================================

package require json

namespace eval jeml::config {
    namespace export *
}

# The configuration and the files it includes, merged: corners by name, and
# each cell's legal, levels, bias, fixture and start over the [library]
# defaults.
# Python reads the TOML because Tcl has no reader for it.
proc jeml::config::read {path} {
    if {![file readable $path]} {
        error "configuration '$path' cannot be read"
    }
    set script {
import json, sys, tomllib, os
def load(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "cell": [], "library": {}, "spec": []}
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        sub = load(name)
        merged["corner"] += sub["corner"]
        merged["cell"] += sub["cell"]
        merged["spec"] += sub["spec"]
        merged["library"].update(sub["library"])
    merged["corner"] += data.get("corner", [])
    merged["cell"] += data.get("cell", [])
    merged["spec"] += data.get("spec", [])
    merged["library"].update(data.get("library", {}))
    return merged
merged = load(sys.argv[1])
corners = {}
for corner in merged["corner"]:
    corners.setdefault(corner["name"], {}).update(corner)
keys = ("legal", "levels", "bias", "fixture", "start")
cells = {}
for name in merged["library"].get("cells", []):
    cells[name] = {key: merged["library"][key] for key in keys if key in merged["library"]}
for cell in merged["cell"]:
    cells.setdefault(cell["name"], {}).update({key: cell[key] for key in keys if key in cell})
rows = {}
for row in merged["spec"]:
    rows[row["name"]] = {key: row[key] for key in ("figure", "min", "max", "corners", "at", "stretch") if key in row}
json.dump({"corners": corners, "cells": cells, "spec": rows}, sys.stdout)
}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        error "configuration '$path' could not be read: $text"
    }
    return [json::json2dict $text]
}

proc jeml::config::corner {config name} {
    if {![dict exists $config corners $name]} {
        error "the configuration has no corner '$name'"
    }
    set corner [dict get $config corners $name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner '$name' has no $key"
        }
    }
    return $corner
}

proc jeml::config::cell {config name} {
    if {![dict exists $config cells $name]} {
        error "the configuration does not list cell '$name'"
    }
    return [dict get $config cells $name]
}

# The least value that the binding row of FIGURE holds at CORNER alone, with
# no other condition: the figure a datasheet claims there.
proc jeml::config::claim {config figure corner} {
    set found {}
    dict for {name row} [dict get $config spec] {
        if {[dict get $row figure] ne $figure || [dict exists $row at]
                || ([dict exists $row stretch] && [dict get $row stretch])} {
            continue
        }
        if {![dict exists $row corners] || [dict get $row corners] ne [list $corner]} {
            continue
        }
        if {![dict exists $row min]} {
            error "spec row $name of $figure at $corner has no min"
        }
        lappend found $name [dict get $row min]
    }
    if {[llength $found] != 2} {
        error "the configuration has [expr {[llength $found] / 2}] binding rows of $figure at $corner alone, not one"
    }
    return [lindex $found 1]
}

# A level or bias such as "vdd - 0.4", at supply VDD.
proc jeml::config::volts {text vdd} {
    if {![regexp {^[-+*/. 0-9a-z()e]+$} $text]} {
        error "level '$text' is no expression of vdd"
    }
    set expression [string map [list vdd "($vdd)"] $text]
    if {[catch {expr $expression} value] || ![string is double -strict $value]} {
        error "level '$text' is no expression of vdd"
    }
    return $value
}

# The kit's model sections for a corner, as signoff names them.
proc jeml::config::model_lines {kit corner} {
    set process [dict get $corner process]
    set mos [dict get {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs} $process]
    set dio [dict get {tt dio_tt ss dio_ss ff dio_ff sf dio_tt fs dio_tt} $process]
    set typical [dict create res res_typ cap cap_typ hbt hbt_typ]
    foreach {key section} {res res cap cap hbt hbt} {
        if {[dict exists $corner $key]} {
            dict set typical $key ${section}_[dict get $corner $key]
        }
    }
    set models [file join $kit libs.tech ngspice models]
    set lines {}
    lappend lines ".lib [file join $models cornerMOSlv.lib] $mos"
    lappend lines ".lib [file join $models cornerMOShv.lib] $mos"
    lappend lines ".lib [file join $models cornerRES.lib] [dict get $typical res]"
    lappend lines ".lib [file join $models cornerCAP.lib] [dict get $typical cap]"
    lappend lines ".lib [file join $models cornerHBT.lib] [dict get $typical hbt]"
    lappend lines ".lib [file join $models cornerDIO.lib] $dio"
    return [join $lines \n]
}
