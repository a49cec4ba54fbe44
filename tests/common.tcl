# ----------------------------------------------------------------------
# common.tcl    scratch roots and Magic runs for the tests
# ----------------------------------------------------------------------

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set magic    [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]
set ::auto_path [linsert $::auto_path 0 [file join $root skelc]]

# every file under a folder, relative to it
proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            foreach inner [files_under $path] {
                lappend found [file join [file tail $path] $inner]
            }
        } else {
            lappend found [file tail $path]
        }
    }
    lsort $found
}

# a copy of the package and the sign-off configuration under FOLDER
proc scratch_root {folder} {
    global root
    file mkdir [file join $folder signoff]
    file copy [file join $root skelc] $folder
    foreach name {skelc.toml skelc.limits.toml} {
        file copy [file join $root signoff $name] [file join $folder signoff]
    }
    return $folder
}

# magic_run FOLDER SCRIPT -> output, with FOLDER's own skelc
proc magic_run {folder script} {
    global magic
    set path [file join $folder run.tcl]
    set channel [open $path w]
    puts $channel $script
    puts $channel "quit -noprompt"
    close $channel
    exec $magic -dnull -noconsole -rcfile [file join $folder skelc magicrc] \
        $path < /dev/null 2>@1
}

# run a command, stderr folded in -> {exit-code output}
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} out options]} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} { set code -1 }
    }
    list $code $out
}
