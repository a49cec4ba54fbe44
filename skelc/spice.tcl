# ----------------------------------------------------------------------
# spice.tcl    ngspice decks, run pool and result reader
# ----------------------------------------------------------------------

namespace eval skelc::spice {
    variable ngspice   ngspice
    variable max_steps 20000
    variable runner    [file join [file dirname [file normalize [info script]]] ngspice_run.sh]

    # the kit when PDK_ROOT is unset or empty, as in the Makefile and CI
    variable pdk_default /opt/pdk

    # sweep and library corners: kit process section and temperature
    variable corners {
        tt      {process tt temp 25}
        ss      {process ss temp 125}
        ff      {process ff temp -40}
        sf_cold {process sf temp -40}
        sf_hot  {process sf temp 125}
        fs_cold {process fs temp -40}
        fs_hot  {process fs temp 125}
    }

    # the user's names of a process corner and a temperature
    variable corner_words {
        typical tt
        slow    ss
        fast    ff
        tt      tt
        ss      ss
        ff      ff
        sf      sf
        fs      fs
    }
    variable temp_words {
        cold -40
        room  25
        hot  125
    }
    variable temp_least    -40
    variable temp_greatest 125

    # Temperature of a corner given without one. tt, ss and ff take that
    # of the sweep, and the skewed corners, swept at both ends, take room.
    variable corner_temps {
        tt  25
        ss 125
        ff -40
        sf  25
        fs  25
    }
}

proc skelc::spice::pdk_root {} {
    variable pdk_default
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return $pdk_default
}

# a file of the kit under PDK_ROOT, which must exist
proc skelc::spice::kit_file {args} {
    set path [file join [pdk_root] ihp-sg13g2 {*}$args]
    if {![file exists $path]} {
        error "skelc: the IHP SG13G2 kit is not found: no $path (PDK_ROOT=[pdk_root])"
    }
    return $path
}

proc skelc::spice::kit_cells {} {
    file join [pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice
}

# ----------------------------------------------------------------------
# corners and supplies
# ----------------------------------------------------------------------
proc skelc::spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "skelc: unknown corner '$name', should be one of [join [dict keys $corners] {, }]"
    }
    dict get $corners $name
}

# process corner of a user's word
proc skelc::spice::process_of {word} {
    variable corner_words
    if {![dict exists $corner_words $word]} {
        error "skelc: unknown corner '$word', should be one of [join [dict keys $corner_words] {, }]"
    }
    dict get $corner_words $word
}

# temperature in C of a user's word or number
proc skelc::spice::temp_of {word} {
    variable temp_words
    variable temp_least
    variable temp_greatest
    set accepted "[join [dict keys $temp_words] {, }] or a number from $temp_least to $temp_greatest C"
    if {[dict exists $temp_words $word]} {
        return [dict get $temp_words $word]
    }
    if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
        error "skelc: unknown temperature '$word', should be $accepted"
    }
    if {$word < $temp_least || $word > $temp_greatest} {
        error "skelc: temperature $word C is out of range, should be $accepted"
    }
    return $word
}

proc skelc::spice::corner_temp {process} {
    variable corner_temps
    if {![dict exists $corner_temps $process]} {
        error "skelc: unknown process corner '$process'"
    }
    dict get $corner_temps $process
}

proc skelc::spice::check_vdd {vdd} {
    if {![string is double -strict $vdd]} {
        error "skelc: supply '$vdd' is not a number"
    }
    if {$vdd < 0.6 || $vdd > 1.5} {
        error "skelc: supply '$vdd' is outside 0.6 to 1.5 V"
    }
    return $vdd
}

# nets of a deck for the subcircuit PORTS, with the rails on vdd and vss
proc skelc::spice::dut_nets {ports} {
    set nets {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VDD     { lappend nets vdd }
            VSS     { lappend nets vss }
            default { lappend nets [string tolower $port] }
        }
    }
    return $nets
}

# refuses SETTINGS with a key not in KNOWN or without one of them
proc skelc::spice::check_settings {what settings known} {
    foreach key [dict keys $settings] {
        if {$key ni $known} {
            error "skelc: $what: unknown setting '$key', should be one of [join $known {, }]"
        }
    }
    foreach key $known {
        if {![dict exists $settings $key]} {
            error "skelc: $what: no setting '$key'"
        }
    }
}

# cell, vdd, folder, netlist and header text of a bench that signoff
# runs as "tclsh benches/BENCH.tcl CELL"
proc skelc::spice::bench_setting {bench arguments} {
    if {[llength $arguments] != 1} {
        error "$bench: usage: tclsh benches/$bench.tcl CELL"
    }
    set setting [dict create cell [lindex $arguments 0]]
    foreach {key name} {vdd SIGNOFF_VDD folder SIGNOFF_DIR netlist SIGNOFF_NETLIST header SIGNOFF_HEADER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$bench: $name is not set; signoff runs this bench"
        }
        dict set setting $key $::env($name)
    }
    dict set setting vdd [check_vdd [dict get $setting vdd]]
    set channel [open [dict get $setting header]]
    dict set setting header [read $channel]
    close $channel
    return $setting
}

# model lines of the project's own runs
proc skelc::spice::header {corner_name} {
    set corner [corner $corner_name]
    models [dict get $corner process] [dict get $corner temp]
}

proc skelc::spice::models {process temp} {
    # refuses an unknown process
    corner_temp $process
    set models [kit_file libs.tech ngspice models]
    return [join [list \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".temp $temp" \
    ] \n]
}

# The kit's .spiceinit finds its OSDI models through $PDK, which a run
# started from make or signoff may not have, so the paths are written out.
proc skelc::spice::spiceinit {} {
    set osdi [kit_file libs.tech ngspice osdi]
    return [join [list \
        "* written by skelc::spice for one ngspice run" \
        "set num_threads=1" \
        "osdi '[file join $osdi psp103.osdi]'" \
        "osdi '[file join $osdi psp103_nqs.osdi]'" \
    ] \n]
}

# ----------------------------------------------------------------------
# subcircuit ports
# ----------------------------------------------------------------------
proc skelc::spice::subckt_ports {path cell} {
    if {![file readable $path]} {
        error "skelc: cannot read netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    # continuation lines join the .subckt line
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] &&
            [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "skelc: netlist $path has no subcircuit $cell"
}

# ----------------------------------------------------------------------
# run pool
# ----------------------------------------------------------------------
# A job is a dict with name, folder and deck, and optionally fallbacks:
# a list of decks, each run in the same folder in turn while the time
# step of the one before collapses, and stops: 1 when the deck ends its
# transients with a stop when condition. Every job gets its own folder,
# deck.sp and .spiceinit. The result of a job is a dict with status (ok
# or error), message, log and the job's own keys. A run killed by a
# signal ends every other run, and the pool raises an error.
proc skelc::spice::cores {} {
    if {[info exists ::env(SKELC_JOBS)] && $::env(SKELC_JOBS) ne ""} {
        set count $::env(SKELC_JOBS)
        if {![string is digit -strict $count] || $count < 1} {
            error "skelc: SKELC_JOBS must be a whole number of runs of at least 1, not '$count'"
        }
        return [scan $count %d]
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

proc skelc::spice::run {jobs} {
    set finished [pool $jobs]
    set attempt 1
    while 1 {
        set again {}
        foreach job $finished {
            if {[dict get $job status] ne "ok" && [dict exists $job fallbacks] &&
                [llength [dict get $job fallbacks]] &&
                [string match "*Timestep too small*" [dict get $job message]]} {
                set fallbacks [dict get $job fallbacks]
                dict set job deck [lindex $fallbacks 0]
                dict set job fallbacks [lrange $fallbacks 1 end]
                lappend again $job
            }
        }
        if {![llength $again]} {
            return $finished
        }
        incr attempt
        set retried [dict create]
        foreach job [pool $again] {
            dict set job attempts $attempt
            dict set retried [dict get $job name] $job
        }
        set out {}
        foreach job $finished {
            set name [dict get $job name]
            lappend out [expr {[dict exists $retried $name] ? [dict get $retried $name] : $job}]
        }
        set finished $out
    }
}

proc skelc::spice::pool {jobs} {
    variable pending
    variable running
    variable results
    variable channels
    variable interrupt
    set pending $jobs
    set running 0
    set results [dict create]
    set channels [dict create]
    set interrupt ""
    set limit [cores]

    foreach job $jobs {
        set folder [dict get $job folder]
        file delete -force $folder
        file mkdir $folder
        write_file [file join $folder deck.sp] [dict get $job deck]
        write_file [file join $folder .spiceinit] [spiceinit]
    }

    set order {}
    foreach job $jobs {
        lappend order [dict get $job name]
    }
    try {
        while {$interrupt eq "" && ($running || [llength $pending])} {
            while {[llength $pending] && $running < $limit} {
                set job [lindex $pending 0]
                set pending [lrange $pending 1 end]
                start $job
            }
            vwait [namespace current]::running
        }
    } finally {
        set ended [end_runs]
    }

    if {$interrupt ne ""} {
        error "skelc: the ngspice runs were interrupted by $interrupt; the pool ended\
            $ended more and did not start [llength $pending]"
    }
    set out {}
    foreach name $order {
        lappend out [dict get $results $name]
    }
    return $out
}

# Every run goes through ngspice_run.sh, whose standard input is this
# pipe. Closing the pipe, or the end of this process, kills the run.
proc skelc::spice::start {job} {
    variable ngspice
    variable runner
    variable running
    variable channels
    set folder [dict get $job folder]
    set here [pwd]
    cd $folder
    try {
        set channel [open [list |sh $runner $ngspice -b deck.sp 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict set channels $channel [dict get $job name]
    incr running
    fileevent $channel readable [list [namespace current]::collect $channel $job ""]
}

# Ends the runs still going, and waits for each to exit. Returns their count.
proc skelc::spice::end_runs {} {
    variable channels
    variable running
    set ended 0
    dict for {channel name} $channels {
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr ended
        incr running -1
    }
    set channels [dict create]
    return $ended
}

proc skelc::spice::collect {channel job text} {
    variable running
    variable results
    variable channels
    variable interrupt
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list [namespace current]::collect $channel $job $text]
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    dict unset channels $channel
    set folder [dict get $job folder]
    write_file [file join $folder run.log] $text
    dict set job log [file join $folder run.log]
    dict set job status ok
    dict set job message ""
    set problem [log_problem $text [expr {[dict exists $job stops] && [dict get $job stops]}]]
    if {$code} {
        set problem "ngspice exited with an error: [lindex [split $message \n] 0]"
    }
    if {$code && [regexp -line {^ngspice_run: interrupted by (\S+)$} $text -> signal]} {
        set interrupt $signal
        set problem "interrupted by $signal"
    }
    if {$problem ne ""} {
        dict set job status error
        dict set job message "deck [file join $folder deck.sp]: $problem"
    }
    dict set results [dict get $job name] $job
    incr running -1
}

# The first line of an ngspice log that voids a run, or "". With STOPS,
# a transient interrupted by a stop when condition is not a problem.
proc skelc::spice::log_problem {text {stops 0}} {
    set expected 0
    foreach line [split $text \n] {
        if {[regexp {condition met: stop\s+after\s+(\d+)} $line -> count]} {
            return "stopped after $count steps"
        }
        if {$stops && [regexp {condition met: stop\s+when} $line]} {
            incr expected
            continue
        }
        if {$expected && [string match "*simulation interrupted*" $line]} {
            incr expected -1
            continue
        }
        if {[regexp -nocase {^\s*error\y} $line] ||
            [regexp -nocase {^\s*fatal error\y} $line] ||
            [regexp -nocase {simulation\(s\) aborted} $line] ||
            [string match "*no simulations run*" $line] ||
            [string match "*simulation interrupted*" $line] ||
            [string match "*Timestep too small*" $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# The text goes to a hidden file beside PATH, which is renamed over it
# once whole, so an interrupted or failed write leaves the old file.
proc skelc::spice::write_file {path text} {
    set partial [file join [file dirname $path] .[file tail $path].[pid].partial]
    try {
        set channel [open $partial w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $partial $path
    } on error {message options} {
        file delete -force $partial
        return -options $options $message
    }
}

# ----------------------------------------------------------------------
# result reader
# ----------------------------------------------------------------------
# Reads a wrdata table written with wr_singlescale and wr_vecnames:
# a header of column names, then rows of numbers. Returns a dict of
# columns (lists) under their names. SCALE names the first column,
# which is v-sweep for a DC sweep.
proc skelc::spice::read_table {path {scale time}} {
    if {![file readable $path]} {
        error "skelc: no simulation output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "skelc: simulation output $path holds no data"
    }
    set names [lindex $lines 0]
    set width [llength $names]
    if {$width < 2 || [lindex $names 0] ne $scale} {
        error "skelc: simulation output $path has no header line of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            error "skelc: simulation output $path, line $number: expected $width numbers"
        }
        foreach name $names value $line {
            # string is double takes nan and inf, which no figure may hold
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "skelc: simulation output $path, line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

package provide skelc::spice 0.1
