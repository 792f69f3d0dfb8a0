# ============================================================================
#  pool.tcl    ngspice runs spread over the cores
# ============================================================================

namespace eval jeml::pool {
    namespace export *
    variable running 0
    variable failures {}
    variable done 0
    variable started {}
    variable core_ms 0
    variable times {}
}

proc jeml::pool::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 2
}

# Runs every deck of RUNS ({folder deck label} each) with ngspice in batch mode,
# at most JOBS at a time, each in its own folder with the kit's .spiceinit.
# Every run must end with status 0 and leave its log; the failures are
# reported together. Returns the core-seconds the runs took, and leaves the
# milliseconds of each label in times.
proc jeml::pool::run {runs jobs kit} {
    variable running
    variable failures
    variable done
    variable started
    variable core_ms
    variable times
    global env

    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not installed"
    }
    set init [file join $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit has no ngspice start-up file ($init)"
    }
    set env(PDK) [file tail $kit]
    set env(OMP_NUM_THREADS) 1

    set running 0
    set failures {}
    set done 0
    set started [dict create]
    set core_ms 0
    set times [dict create]
    set queue $runs
    set total [llength $runs]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            lassign [lindex $queue 0] folder deck label
            set queue [lrange $queue 1 end]
            file mkdir $folder
            file copy -force $init [file join $folder .spiceinit]
            set channel [open [list | sh -c "cd '$folder' && exec ngspice -b '[file tail $deck]' -o run.out 2>&1"] r]
            fconfigure $channel -blocking 0
            dict set started $channel [clock milliseconds]
            fileevent $channel readable [list jeml::pool::finished $channel $folder $label]
            incr running
        }
        vwait jeml::pool::running
    }
    if {[llength $failures]} {
        error "[llength $failures] of $total ngspice runs failed:\n[join $failures \n]"
    }
    return [expr {$core_ms / 1000.0}]
}

proc jeml::pool::finished {channel folder label} {
    variable running
    variable failures
    variable done
    variable started
    variable core_ms
    variable times
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log [file join $folder run.out]
    if {$status} {
        set reason $message
        if {[file readable $log]} {
            set handle [open $log]
            set text [read $handle]
            close $handle
            if {[regexp -line -nocase {^.*error.*$} $text line]} {
                set reason [string trim $line]
            }
        }
        lappend failures "$label: ngspice stopped ($reason), see $log"
    } elseif {![file exists $log]} {
        lappend failures "$label: ngspice left no log in $folder"
    } else {
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {[regexp -line {^\s*(Error|ERROR)\b.*$} $text line]} {
            lappend failures "$label: $line ($log)"
        }
    }
    set ms [expr {[clock milliseconds] - [dict get $started $channel]}]
    incr core_ms $ms
    dict set times $label $ms
    dict unset started $channel
    incr done
    incr running -1
}
