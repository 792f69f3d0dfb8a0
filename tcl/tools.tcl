# ============================================================================
#  tools.tcl    running KLayout and Magic for the flow
# ============================================================================

namespace eval jeml::tools {
    namespace export *

    variable kit_name ihp-sg13g2
}

proc jeml::tools::kit {{name {}}} {
    global env
    variable kit_name
    if {$name eq {}} {
        set name $kit_name
    }
    if {$name ne $kit_name} {
        error "the library is drawn for $kit_name, not for '$name'"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) $name]
    if {![file isdirectory $kit]} {
        error "the kit $name is not under PDK_ROOT ($env(PDK_ROOT))"
    }
    return $kit
}

# Writes TEXT to PATH, making its folder first.
proc jeml::tools::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc jeml::tools::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc jeml::tools::progress {cell step {words {}}} {
    puts [format "%-12s %-9s %s" $cell $step $words]
    flush stdout
}

# Runs a command with its output in a log; a failure carries the log's tail.
proc jeml::tools::run {log args} {
    file mkdir [file dirname $log]
    if {[auto_execok [lindex $args 0]] eq {}} {
        error "[lindex $args 0] is not installed"
    }
    set status [catch {exec -ignorestderr {*}$args >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        set tail [join [lrange [split [string trimright $text] \n] end-15 end] \n]
        error "[lindex $args 0] failed ($log):\n$tail"
    }
    return $text
}

# Each run gets a TMPDIR of its own beside its log. The kit's PCell library
# writes its preprocessed modules there under fixed names and deletes them
# after loading, so two runs that share /tmp can delete each other's file.
proc jeml::tools::klayout {log script args} {
    global env
    set env(KLAYOUT_PATH) [file join [kit] libs.tech klayout]
    set words {}
    foreach {key value} $args {
        lappend words -rd $key=$value
    }
    set scratch [file normalize [file rootname $log].tmp]
    file delete -force $scratch
    file mkdir $scratch
    set saved [array get env TMPDIR]
    set env(TMPDIR) $scratch
    try {
        return [run $log klayout -zz {*}$words -r $script]
    } finally {
        unset env(TMPDIR)
        array set env $saved
        file delete -force $scratch
    }
}

# Magic in batch, with the kit's startup file; errors in the script are fatal.
proc jeml::tools::magic {log script_text} {
    set script [file rootname $log].tcl
    set handle [open $script w]
    puts $handle "if {\[catch {\n$script_text\n} message\]} {\n    puts \"MAGIC-ERROR \$message\"\n    quit -noprompt\n}"
    close $handle
    set rc [file join [kit] libs.tech magic ihp-sg13g2.magicrc]
    set text [run $log magic -dnull -noconsole -rcfile $rc $script < /dev/null]
    if {[regexp -line {^MAGIC-ERROR (.*)$} $text -> message]} {
        error "Magic stopped on '$message' ($log)"
    }
    return $text
}

# {OUT NAMES} from the arguments "[-out DIR] NAME ...", OUT defaulting to
# DEFAULT.
proc jeml::tools::out_and_names {argv default} {
    set out $default
    set names {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "-out"} {
            if {$index + 1 >= [llength $argv]} {
                error "-out needs a folder"
            }
            set out [file normalize [lindex $argv [incr index]]]
        } else {
            lappend names $word
        }
    }
    return [list $out $names]
}
