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

    # what the shell's times builtin prints after each run
    variable cpu_file cpu.txt
}

proc jeml::pool::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 2
}

# Runs every deck of RUNS ({folder deck label} each) with ngspice in batch mode,
# at most JOBS at a time, each in its own folder with the kit's .spiceinit.
# Every run must end with status 0 and leave its log and its CPU time, and
# the failures are reported together. Returns the core-seconds the runs took,
# user and system time of ngspice, and leaves the CPU milliseconds of each
# label in times.
proc jeml::pool::run {runs jobs kit} {
    variable running
    variable failures
    variable done
    variable started
    variable core_ms
    variable times
    variable cpu_file
    global env

    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not installed"
    }
    set init [file join $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit has no ngspice start-up file ($init)"
    }
    set labels [lmap run $runs {lindex $run 2}]
    if {[llength [lsort -unique $labels]] != [llength $labels]} {
        foreach label $labels {
            if {[llength [lsearch -all -exact $labels $label]] > 1} {
                error "two ngspice runs share the label '$label', so their times cannot be told apart"
            }
        }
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
            file delete [file join $folder $cpu_file]
            # The shell waits for ngspice rather than becoming it, so that
            # its times builtin can report the child's user and system time.
            set command "cd '$folder' || exit 1; ngspice -b '[file tail $deck]' -o run.out 2>&1; status=\$?; times > $cpu_file; exit \$status"
            set channel [open [list | sh -c $command] r]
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
    variable cpu_file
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
    if {[catch {cpu_seconds [file join $folder $cpu_file]} seconds]} {
        lappend failures "$label: $seconds"
        set seconds 0.0
    }
    set ms [expr {round($seconds * 1000.0)}]
    incr core_ms $ms
    dict set times $label $ms
    dict unset started $channel
    incr done
    incr running -1
}

# User and system time of the shell's children from the output of the
# POSIX times builtin: the shell's own line, then the children's, each
# "XmY.YYYs XmY.YYYs".
proc jeml::pool::cpu_seconds {path} {
    if {![file readable $path]} {
        error "ngspice left no CPU time ($path)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    set pattern {^\s*(\d+)m(\d+(?:\.\d*)?)s\s+(\d+)m(\d+(?:\.\d*)?)s\s*$}
    if {[llength $lines] != 2 || ![regexp $pattern [lindex $lines 0]]
        || ![regexp $pattern [lindex $lines 1] -> user_minutes user_seconds system_minutes system_seconds]} {
        error "the CPU time in $path is garbled: '[string map {\n { | }} [string trim $text]]'"
    }
    return [expr {60.0 * $user_minutes + $user_seconds + 60.0 * $system_minutes + $system_seconds}]
}
