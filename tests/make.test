# ----------------------------------------------------------------------
# make.test    exit status and kit lookup of the make targets
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

file mkdir [file join $root build tests]
set tmp [file join $root build tests make.[pid]]
file delete -force $tmp
file mkdir $tmp

# a copy of what make needs, with the views of an earlier run in build/
proc project_copy {name} {
    global root tmp
    set folder [file join $tmp $name]
    scratch_root $folder
    foreach item {Makefile scripts schematic} {
        file copy [file join $root $item] $folder
    }
    foreach path {build/lef/c2wf_1.lef build/lib/skelc_tt.lib build/lib/skelc_ss.lib
                  build/verilog/c2wf_1.v} {
        file mkdir [file dirname [file join $folder $path]]
        set channel [open [file join $folder $path] w]
        puts $channel "left by an earlier run"
        close $channel
    }
    return $folder
}

# make in FOLDER with extra environment -> {exit-code output}
proc make_in {folder environment args} {
    run env {*}$environment make -C $folder {*}$args
}

test make-1.1 {a failing ngspice makes make lib fail, with earlier views in place} -body {
    set folder [project_copy ngspice]
    file mkdir [file join $folder bin]
    file link -symbolic [file join $folder bin ngspice] [file join $cases fake_ngspice.sh]
    lassign [make_in $folder [list PATH=[file join $folder bin]:$::env(PATH) SKELC_JOBS=2] lib] \
        code out
    list [expr {$code != 0}] [regexp {Timestep too small} $out]
} -result {1 1}

test make-1.2 {make lib with an empty kit folder fails and says where it looked} -body {
    set folder [project_copy nokit]
    file mkdir [file join $tmp nokit_root]
    lassign [make_in $folder [list PDK_ROOT=[file join $tmp nokit_root]] lib] code out
    list [expr {$code != 0}] \
        [string match "*the IHP SG13G2 kit is not found: no [file join $tmp nokit_root]/ihp-sg13g2/*" $out]
} -result {1 1}

test make-1.3 {Magic started on an empty kit folder exits 1 and says where it looked} -body {
    set folder [project_copy nokit_magic]
    lassign [run env PDK_ROOT=[file join $tmp nokit_root] $magic -dnull -noconsole \
        -rcfile [file join $folder skelc magicrc] [file join $folder scripts lib.tcl] \
        < /dev/null] code out
    list $code [regexp {skelc: the IHP SG13G2 kit is not found: no \S+nokit_root/ihp-sg13g2/} $out]
} -result {1 1}

test make-1.4 {without PDK_ROOT, make uses the same default as CI} -body {
    lassign [make_in $root {-u PDK_ROOT} -n kit] code out
    list $code [string match "*/opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc*" $out]
} -result {0 1}

test make-1.5 {make cell without a cell name fails} -body {
    lassign [make_in $root {} cell] code out
    list [expr {$code != 0}] [string match "*make cell: name the cell*" $out]
} -result {1 1}

test make-1.6 {make cell on a cell with no circuit fails before drawing} -body {
    set folder [project_copy nocircuit]
    lassign [make_in $folder {} cell CELL=c3wf_1] code out
    list [expr {$code != 0}] [regexp {cell 'c3wf_1' has no circuit yet} $out] \
        [file exists [file join $folder build mag c3wf_1.mag]]
} -result {1 1 0}

test make-1.7 {make layout draws and extracts one cell and writes no view} -body {
    set folder [project_copy layout]
    file delete -force [file join $folder build]
    lassign [make_in $folder {} layout CELL=c2wf_1] code out
    list $code [file exists [file join $folder build mag c2wf_1.mag]] \
        [file exists [file join $folder build extracted c2wf_1.spice]] \
        [file exists [file join $folder build lef c2wf_1.lef]] \
        [file exists [file join $folder build mag c2cv_1.mag]]
} -result {0 1 1 0 0}

test make-1.8 {make cell on an unknown cell fails and leaves build/ untouched} -body {
    set folder [project_copy unknown]
    set before [lmap path [files_under [file join $folder build]] {
        list $path [file mtime [file join $folder build $path]]
    }]
    after 1000
    lassign [make_in $folder {} cell CELL=c2xx_1] code out
    set after [lmap path [files_under [file join $folder build]] {
        list $path [file mtime [file join $folder build $path]]
    }]
    list [expr {$code != 0}] [regexp {cell 'c2xx_1' is not listed in signoff/skelc.toml; the cells with a circuit are} $out] \
        [expr {$before eq $after}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# the kit default
# ----------------------------------------------------------------------
test make-2.1 {Magic started as the README gives it, with PDK_ROOT unset, loads the package} -body {
    set script [file join $tmp loaded.tcl]
    set channel [open $script w]
    puts $channel {puts "LOADED [package present skelc] [skelc::spice::pdk_root] [tech name]"}
    puts $channel "quit -noprompt"
    close $channel
    lassign [run env -u PDK_ROOT $magic -dnull -noconsole -rcfile [file join $root skelc magicrc] \
        $script < /dev/null] code out
    list $code [regexp -line {^LOADED 0\.1 /opt/pdk ihp-sg13g2$} $out]
} -result {0 1}

test make-2.2 {an empty PDK_ROOT takes the same default} -body {
    lassign [run env PDK_ROOT= $magic -dnull -noconsole -rcfile [file join $root skelc magicrc] \
        [file join $tmp loaded.tcl] < /dev/null] code out
    list $code [regexp -line {^LOADED 0\.1 /opt/pdk ihp-sg13g2$} $out]
} -result {0 1}

test make-2.3 {Magic on a PDK_ROOT with no kit exits 1 and names the file it looked for} -body {
    lassign [run env PDK_ROOT=/nonexistent/nokit $magic -dnull -noconsole \
        -rcfile [file join $root skelc magicrc] [file join $tmp loaded.tcl] < /dev/null] code out
    list $code [regexp -line {^skelc: the IHP SG13G2 kit is not found: no /nonexistent/nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \(PDK_ROOT=/nonexistent/nokit\)$} $out] \
        [regexp {LOADED} $out]
} -result {1 1 0}

test make-2.4 {make and the package take the same kit when PDK_ROOT is unset} -body {
    lassign [make_in $root {-u PDK_ROOT} -n kit] code out
    regexp {no (\S+)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc} $out -> made
    lassign [run env -u PDK_ROOT [info nameofexecutable] << [join [list \
        "set ::auto_path \[linsert \$::auto_path 0 [list [file join $root skelc]]\]" \
        "package require skelc" "puts \[skelc::spice::pdk_root\]"] \n]] code package
    list $made $package
} -result {/opt/pdk /opt/pdk}

# ----------------------------------------------------------------------
# commands of the README
# ----------------------------------------------------------------------
proc phony_targets {} {
    global root
    set channel [open [file join $root Makefile]]
    set text [read $channel]
    close $channel
    regsub -all {\\\n} $text " " text
    set targets {}
    foreach {line names} [regexp -all -inline -line {^\.PHONY:(.*)$} $text] {
        lappend targets {*}$names
    }
    lsort -unique $targets
}

test make-3.1 {every command of the README is a phony target} -body {
    set phony [phony_targets]
    lmap target {lib test cell layout views signoff study trend compare explore block block-test corners
                 datasheet clean help kit} {
        expr {$target in $phony ? "" : $target}
    }
} -result [lrepeat 17 {}]

test make-3.2 {make help gives one line for every phony target} -body {
    lassign [make_in $root {} --no-print-directory help] code out
    set missing {}
    foreach target [phony_targets] {
        if {[llength [regexp -all -inline -line "^make $target\\s+\\S" $out]] != 1} {
            lappend missing $target
        }
    }
    list $code $missing [expr {[llength [split [string trim $out] \n]] == [llength [phony_targets]]}]
} -result {0 {} 1}

test make-3.3 {make with no target prints the help} -body {
    lassign [make_in $root {} --no-print-directory] code out
    list $code [regexp -line {^make lib } $out]
} -result {0 1}

test make-3.4 {make block with no flow at FLOW_HOME fails and names the folder} -body {
    make_in $root {} --no-print-directory block FLOW_HOME=[file join $tmp noflow]
} -match regexp -result "^2 {make block: no OpenROAD flow at FLOW_HOME=[file join $tmp noflow]\n.*Error 1\nchild process exited abnormally}\$"

test make-3.5 {make corners fails: not built yet, by stage 2} -body {
    make_in $root {} --no-print-directory corners
} -match regexp -result {^2 {make corners: the libraries at further corners are not built yet; stage 2 builds them\nmake(\[\d+\])?: \*\*\* \[Makefile:\d+: corners\] Error 1\nchild process exited abnormally}$}

test make-3.6 {make datasheet without the comparison fails before any run and names the file} -body {
    make_in $root {} --no-print-directory datasheet DATASHEET_NEEDS= COMPARE_CSV=[file join $tmp none.csv]
} -match regexp -result "^2 {make datasheet: no comparison [file join $tmp none.csv]; make compare writes it\n.*Error 1\nchild process exited abnormally}\$"

# make -q exits 0 for a target that is up to date and 1 for one that
# must be made, as a phony target always must
test make-3.7 {a folder named block does not stand in for make block} -body {
    list [file isdirectory [file join $root block]] [lindex [make_in $root {} -q block] 0]
} -result {1 1}

test make-3.8 {make block in a folder with no layouts fails before the flow starts} -body {
    set folder [project_copy nolayout]
    lassign [make_in $folder {} --no-print-directory block] code out
    list $code [regexp {make block: no layout of c2\w+; run make lib first} $out] \
        [file exists [file join $folder build orfs]]
} -result {2 1 0}

test make-3.9 {make datasheet without the off-current figures fails and names the file} -body {
    make_in $root {} --no-print-directory datasheet DATASHEET_NEEDS= \
        COMPARE_CSV=[file join $root tests cases datasheet_compare.csv] \
        OFF_CURRENT_CSV=[file join $tmp none.csv]
} -match regexp -result "^2 {make datasheet: no off-current figures [file join $tmp none.csv]; the device study writes them\n.*Error 1\nchild process exited abnormally}\$"

test make-3.10 {make datasheet in a folder with no layouts fails before any run} -body {
    set folder [project_copy nolayout_sheet]
    lassign [make_in $folder {} --no-print-directory datasheet DATASHEET_NEEDS= \
        COMPARE_CSV=[file join $root tests cases datasheet_compare.csv] \
        OFF_CURRENT_CSV=[file join $root tests cases datasheet_off_current.csv]] code out
    list $code [regexp {make datasheet: no layout of c2\w+; run make lib first} $out] \
        [file exists [file join $folder build runs datasheet]]
} -result {2 1 0}

# ----------------------------------------------------------------------
# an interrupted make lib
# ----------------------------------------------------------------------
# make lib runs in its own session with a stand-in ngspice that runs
# until killed. Once two runs are up, make or its process group is sent
# a signal. No run may be left, and the views of the earlier run stay
# whole: no library or model is rewritten, and no partial file is left
# where a view is globbed. The waits are bounded by a count of polls.
proc alive {pid} {
    if {[catch {exec ps -o stat= -p $pid} state]} {
        return 0
    }
    expr {![string match Z* [string trim $state]]}
}

proc poll {count script} {
    for {set i 0} {$i < $count} {incr i} {
        if {[uplevel 1 $script]} {
            return 1
        }
        after 50
    }
    return 0
}

proc words_of {path} {
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -all -inline {\S+} $text
}

proc interrupted_lib {name signal target} {
    global cases tmp
    set folder [project_copy $name]
    file mkdir [file join $folder bin]
    file link -symbolic [file join $folder bin ngspice] [file join $cases slow_ngspice.sh]
    set pids [file join $tmp $name.pids]
    set pid [exec env PATH=[file join $folder bin]:$::env(PATH) SKELC_JOBS=2 FAKE_PIDS=$pids \
        python3 [file join $cases own_session.py] make -C $folder lib \
        < /dev/null > [file join $tmp $name.log] 2>@1 &]
    if {![poll 1200 {expr {[llength [words_of $pids]] >= 2}}]} {
        catch {exec kill -KILL -- -$pid}
        error "make lib started no two runs: [words_of [file join $tmp $name.log]]"
    }
    set runs [words_of $pids]
    exec kill -$signal -- [expr {$target eq "group" ? "-$pid" : $pid}]
    poll 400 {expr {![alive $pid]}}
    set left {}
    foreach run $runs {
        if {![poll 100 [list expr !\[alive $run\]]]} {
            lappend left $run
            catch {exec kill -KILL $run}
        }
    }
    set make_left [alive $pid]

    # whatever a failed case left in the session
    catch {exec kill -KILL -- -$pid}

    set kept {}
    foreach path {build/lib/skelc_tt.lib build/lib/skelc_ss.lib build/verilog/c2wf_1.v} {
        lappend kept [words_of [file join $folder $path]]
    }
    set globbed [glob -nocomplain -directory $folder build/lef/*.lef build/lib/*.lib build/verilog/*.v]
    list [llength $runs] [llength $left] $make_left [lsort -unique $kept] \
        [lsort [lmap path $globbed {file tail $path}]]
}

test make-4.1 {SIGTERM to make lib ends every run and keeps the earlier views} -body {
    interrupted_lib lib_term TERM process
} -result {2 0 0 {{left by an earlier run}} {c2wf_1.lef c2wf_1.v skelc_ss.lib skelc_tt.lib}}

test make-4.2 {SIGINT to the group of make lib, as from a terminal, ends every run} -body {
    interrupted_lib lib_int INT group
} -result {2 0 0 {{left by an earlier run}} {c2wf_1.lef c2wf_1.v skelc_ss.lib skelc_tt.lib}}

# ngspice runs c2wf_1 and fails on c2cv_1, the second cell
test make-4.3 {a failure at the second cell leaves the earlier libraries and models whole} -body {
    set folder [project_copy second]
    file mkdir [file join $folder bin]
    set channel [open [file join $folder bin ngspice] w]
    puts $channel "#!/bin/sh"
    puts $channel "# written by make.test: ngspice, failing in the runs of c2cv_1"
    puts $channel {case "$(pwd)" in */c2cv_1/*) echo "Error: planted failure"; exit 1 ;; esac}
    puts $channel "exec [list [lindex [auto_execok ngspice] 0]] \"\$@\""
    close $channel
    file attributes [file join $folder bin ngspice] -permissions 0755
    lassign [make_in $folder [list PATH=[file join $folder bin]:$::env(PATH) SKELC_JOBS=2] lib] \
        code out
    set kept {}
    foreach path {build/lib/skelc_tt.lib build/lib/skelc_ss.lib build/verilog/c2wf_1.v} {
        lappend kept [words_of [file join $folder $path]]
    }
    list [expr {$code != 0}] [regexp {skelc: c2wf_1: done} $out] [regexp {runs/charac/c2cv_1/tt/\S+/deck.sp: ngspice exited with an error} $out] \
        [lsort -unique $kept] [file exists [file join $folder build lib cells tt c2wf_1.lib]]
} -result {1 1 1 {{left by an earlier run}} 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed == 0 ? 0 : 1}]
