# ----------------------------------------------------------------------
# compare.tcl    skelc cells beside a kit-built C-element and latch
# ----------------------------------------------------------------------

namespace eval skelc::compare {
    # kit cells that the comparison extracts
    variable kit_cells {sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_dlhrq_1}
    variable site_width 0.48

    # The kit-built C-element: n1 = !(A B), n2 = !((A + B) Z) and
    # Z = !(n1 n2), so Z = A B + Z (A + B). Pins are named as in the
    # extracted netlists.
    variable kit_c2 {
        n1 sg13g2_nand2_1 {Y n1 A A B B}
        n2 sg13g2_o21ai_1 {Y n2 A1 A A2 B B1 Z}
        z  sg13g2_nand2_1 {Y Z A n1 B n2}
    }
    variable kit_c2_parts {sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_nand2_1}

    # the kit's latch, transparent with GATE and RESET_B high
    variable latch        sg13g2_dlhrq_1
    variable latch_inputs {D GATE RESET_B}
    variable latch_held   {GATE 1 RESET_B 1}

    # Handshake bench (ns and pF). An input edge is 0.1 ns between 10 %
    # and 90 % of VDD, so its linear ramp lasts 0.125 ns from rail to rail.
    variable handshake [dict create \
        load       0.005 \
        edge       0.1   \
        edge_share 0.8   \
        step       0.005 \
        b_up       1.0   \
        a_up       3.0   \
        b_down     6.0   \
        a_down     8.0   \
        stop       11.0  \
        start      0.5   \
    ]

    # Z must lie within hold_share of VDD of its level before each A
    # edge, and within settle_share of its rail at the end of the run,
    # so that the charge of the whole handshake is counted
    variable hold_share   0.1
    variable settle_share 0.001

    # points of the figures, corners at their temperature of skelc::spice
    variable handshake_point {tt 1.2}
    variable gap_corner   tt
    variable gap_supplies {1.2 1.0 0.8}
    variable leak_points {
        tt 1.2
        tt 0.8
        ss 1.08
        ss 0.8
    }
}

# ----------------------------------------------------------------------
# areas
# ----------------------------------------------------------------------
# width and height (um) from the SIZE line of MACRO in the LEF at PATH
proc skelc::compare::lef_size {path macro} {
    if {![file readable $path]} {
        error "skelc: cannot read LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $macro} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq "END" && [lindex $words 1] eq $macro} {
            break
        }
        if {[lindex $words 0] eq "SIZE"} {
            lassign $words - width by height end
            if {[llength $words] != 5 || $by ne "BY" || $end ne ";" ||
                ![string is double -strict $width] || ![string is double -strict $height] ||
                $width <= 0 || $height <= 0} {
                error "skelc: LEF $path: unreadable SIZE line of $macro: [string trim $line]"
            }
            return [list $width $height]
        }
    }
    error "skelc: LEF $path has no SIZE line of $macro"
}

# ----------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------
# the .subckt to .ends lines of CELL in the netlist at PATH
proc skelc::compare::subckt_text {path cell} {
    if {![file readable $path]} {
        error "skelc: cannot read netlist $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
        }
        if {$inside && $keyword eq ".ends"} {
            return [join $found \n]
        }
    }
    error "skelc: netlist $path has no whole subcircuit $cell"
}

# Text of the kit-built C-element kit_c2, from the extracted kit cells
# in FOLDER. Its own copies of the kit cells are defined inside it, so
# a deck that also reads the kit's cell netlist keeps both apart.
proc skelc::compare::kit_c2_text {folder} {
    variable kit_c2
    set lines [list "* kit_c2: C-element of kit cells, written by skelc::compare" \
        ".subckt kit_c2 A B Z VDD VSS"]
    set defined {}
    foreach {name cell pins} $kit_c2 {
        if {$cell in $defined} continue
        lappend defined $cell
        lappend lines [subckt_text [file join $folder $cell.spice] $cell]
    }
    foreach {name cell pins} $kit_c2 {
        set path [file join $folder $cell.spice]
        set nets {}
        foreach port [skelc::spice::subckt_ports $path $cell] {
            switch -- $port {
                VDD     { lappend nets VDD }
                VSS     { lappend nets VSS }
                default {
                    if {![dict exists $pins $port]} {
                        error "skelc: $cell in $path has a pin $port that kit_c2 does not connect"
                    }
                    lappend nets [dict get $pins $port]
                }
            }
        }
        if {[llength $nets] != [dict size $pins] + 2} {
            error "skelc: $cell in $path lacks a pin of [join [dict keys $pins] {, }]"
        }
        lappend lines "x$name [join $nets] $cell"
    }
    lappend lines ".ends kit_c2"
    return "[join $lines \n]\n"
}

# Extracts the kit cells into FOLDER with signoff, from ROOT.
proc skelc::compare::extract_kit {root folder} {
    variable kit_cells
    set here [pwd]
    cd $root
    try {
        exec signoff extract signoff/skelc.toml {*}$kit_cells --to $folder 2>@1
    } on error message {
        error "skelc: signoff extract of the kit cells failed: $message"
    } finally {
        cd $here
    }
    foreach cell $kit_cells {
        set path [file join $root $folder $cell.spice]
        if {![file exists $path]} {
            error "skelc: signoff extract wrote no $path"
        }
    }
}

# ----------------------------------------------------------------------
# handshake deck
# ----------------------------------------------------------------------
# pwl points of an input that rises at UP and falls at DOWN (ns)
proc skelc::compare::pulse {up down vdd ramp} {
    format "0 0 %.6gn 0 %.6gn %s %.6gn %s %.6gn 0" $up [expr {$up + $ramp}] $vdd \
        $down $vdd [expr {$down + $ramp}]
}

# rail-to-rail time of an input edge (ns) of SETTINGS
proc skelc::compare::ramp {settings} {
    expr {[dict get $settings edge] / [dict get $settings edge_share]}
}

# ARGS: cell ports inputs output vdd header netlist settings, and
# optionally held (levels of inputs that do not move). B rises and then
# A, which switches Z up, then B falls and then A, which switches Z
# down. A cell without B (a latch) moves A's edges on its first input.
proc skelc::compare::deck {args} {
    set held {}
    dict with args {}
    set ramp [ramp $settings]
    set moving [dict create]
    set first [lindex $inputs 0]
    if {"B" in $inputs} {
        dict set moving A [pulse [dict get $settings a_up] [dict get $settings a_down] $vdd $ramp]
        dict set moving B [pulse [dict get $settings b_up] [dict get $settings b_down] $vdd $ramp]
    } else {
        dict set moving $first [pulse [dict get $settings a_up] [dict get $settings a_down] $vdd $ramp]
    }

    set lines {}
    lappend lines "* skelc handshake deck: $cell, load [dict get $settings load] pF,\
        input edges [format %.6g $ramp] ns rail to rail"
    lappend lines $header
    lappend lines ".option method=gear"
    lappend lines ".include $netlist"
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vss vss 0 0"
    foreach name $inputs {
        set net [string tolower $name]
        if {[dict exists $moving $name]} {
            lappend lines "v$net $net 0 pwl([dict get $moving $name])"
        } elseif {[dict exists $held $name]} {
            lappend lines "v$net $net 0 [expr {[dict get $held $name] * $vdd}]"
        } else {
            error "skelc: input $name of $cell neither moves nor is held"
        }
    }
    set nets [skelc::spice::dut_nets $ports]
    set out [string tolower $output]
    lappend lines "xdut [join $nets] $cell"
    lappend lines "cload $out 0 [dict get $settings load]p"

    set step [dict get $settings step]
    set probes [list v([string tolower $first]) v($out) i(vdd)]
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "stop after $skelc::charac::steps"
    lappend lines "tran ${step}n [dict get $settings stop]n 0 ${step}n"
    lappend lines "wrdata data.txt [join $probes]"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# reading a handshake
# ----------------------------------------------------------------------
# Figures of one handshake run: delay_rise and delay_fall (ps, 50 % of
# A to 50 % of Z), charge (fC, drawn from VDD from settings start to the
# end of the run) and energy (fJ, that charge times VDD). INPUT and
# OUTPUT name the probed nets.
proc skelc::compare::read_handshake {table settings vdd input output} {
    variable hold_share
    variable settle_share
    set time [skelc::charac::column $table time]
    set a [skelc::charac::column $table "v([string tolower $input])"]
    set z [skelc::charac::column $table "v([string tolower $output])"]
    set supply [skelc::charac::column $table i(vdd)]
    set stop [expr {[dict get $settings stop] * 1e-9}]
    if {[lindex $time end] < $stop * 0.999} {
        error "skelc: the handshake run ended at [lindex $time end] s, before [dict get $settings stop] ns"
    }
    set half [expr {$vdd / 2.0}]

    set figures [dict create]
    foreach {edge at stored direction} [list rise [dict get $settings a_up] 0 up \
                                             fall [dict get $settings a_down] 1 down] {
        set from [expr {$at * 1e-9}]
        set level [skelc::charac::value_at $time $z $from]
        if {abs($level - $stored * $vdd) > $hold_share * $vdd} {
            error "skelc: $output stood at [format %.4g $level] V when $input moved $direction at $at ns,\
                not at $stored"
        }
        set t_in [skelc::charac::crossing $time $a $half $from $direction]
        set t_out [skelc::charac::crossing $time $z $half $from $direction]
        if {$t_in eq ""} {
            error "skelc: $input never crossed VDD/2 after $at ns"
        }
        if {$t_out eq ""} {
            error "skelc: $output did not switch $direction after $input moved at $at ns"
        }
        dict set figures delay_$edge [expr {($t_out - $t_in) * 1e12}]
    }

    set final [lindex $z end]
    if {abs($final) > $settle_share * $vdd} {
        error "skelc: $output ended the handshake at [format %.4g $final] V, not settled at 0"
    }
    set start [expr {[dict get $settings start] * 1e-9}]
    set charge [expr {-[skelc::charac::integral $time $supply $start [lindex $time end]]}]
    dict set figures charge [expr {$charge * 1e15}]
    dict set figures energy [expr {$charge * $vdd * 1e15}]
    return $figures
}

# ----------------------------------------------------------------------
# subjects
# ----------------------------------------------------------------------
# Every compared cell as a dict: name, netlist, inputs, output,
# behaviour ("" for the latch), held, area and width.
proc skelc::compare::subjects {root kit_folder cells} {
    variable kit_c2_parts
    variable latch
    variable latch_inputs
    variable latch_held
    variable site_width
    set kit_lef [skelc::spice::kit_file libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

    set out {}
    foreach cell $cells {
        lassign [skelc::cell_parts $cell] function
        set info [skelc::circuits::info_of $function]
        set held {}
        foreach name [dict get $info inputs] {
            if {$name ni {A B}} {
                dict set held $name 1
            }
        }
        lassign [lef_size [file join $root lef $cell.lef] $cell] width
        lappend out [dict create name $cell netlist [skelc::extracted $cell] \
            inputs [dict get $info inputs] output [dict get $info output] \
            behaviour [dict get $skelc::threshold::behaviours $function] \
            asserting [skelc::circuits::asserting $function] held $held width $width]
    }

    set width 0.0
    foreach part $kit_c2_parts {
        set width [expr {$width + [lindex [lef_size $kit_lef $part] 0]}]
    }
    set composite [file join $root $kit_folder kit_c2.spice]
    skelc::spice::write_file $composite [kit_c2_text [file join $root $kit_folder]]
    lappend out [dict create name kit_c2 netlist $composite inputs {A B} output Z \
        behaviour symmetric asserting {} held {} width $width]

    lappend out [dict create name $latch netlist [file join $root $kit_folder $latch.spice] \
        inputs $latch_inputs output Q behaviour "" asserting {} held $latch_held \
        width [lindex [lef_size $kit_lef $latch] 0]]

    set rows_height [dict get $skelc::template::row row_height]
    set result {}
    foreach subject $out {
        set width [dict get $subject width]
        dict set subject area [expr {$width * $rows_height}]
        dict set subject sites [expr {$width / $site_width}]
        lappend result $subject
    }
    return $result
}

# ----------------------------------------------------------------------
# jobs
# ----------------------------------------------------------------------
# The pool jobs of every figure of SUBJECTS, under FOLDER. Each job
# carries its cell and its part: gap, handshake or leak.
proc skelc::compare::jobs {subjects folder {settings ""}} {
    variable handshake
    variable gap_corner
    variable gap_supplies
    variable leak_points
    variable handshake_point
    if {$settings eq ""} {
        set settings $handshake
    }
    set jobs {}
    foreach subject $subjects {
        dict with subject {}
        set ports [skelc::spice::subckt_ports $netlist $name]
        set netlist [file normalize $netlist]

        if {$behaviour ne ""} {
            set header [skelc::spice::header $gap_corner]
            foreach job [skelc::threshold::jobs cell $name behaviour $behaviour \
                inputs $inputs output $output asserting $asserting \
                netlist $netlist header $header vdd_list $gap_supplies \
                folder [file join $folder gap $name]] {
                dict set job name "gap_[dict get $job name]"
                lappend jobs [dict merge $job [dict create cell $name part gap]]
            }
        }

        lassign $handshake_point corner vdd
        lappend jobs [dict create name handshake_$name folder [file join $folder handshake $name] \
            deck [deck cell $name ports $ports inputs $inputs output $output vdd $vdd \
                header [skelc::spice::header $corner] netlist $netlist settings $settings held $held] \
            cell $name part handshake vdd $vdd settings $settings input [lindex $inputs 0] \
            output $output]

        if {$behaviour ne ""} {
            set states [skelc::charac::held_states $behaviour $inputs]
        } else {
            set states [skelc::leakage::latch_states $inputs]
        }
        foreach {corner point_vdd} $leak_points {
            set point ${corner}_${point_vdd}
            set job [skelc::charac::leak_job cell $name inputs $inputs netlist $netlist \
                header [skelc::spice::header $corner] vdd $point_vdd states $states \
                folder [file join $folder leak $point] hold $skelc::leakage::hold]
            dict set job name leak_${point}_$name
            lappend jobs [dict merge $job [dict create cell $name part leak corner $corner \
                vdd $point_vdd states $states inputs $inputs output $output]]
        }
    }
    return $jobs
}

# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
# the row of ROWS (leakage rows of one cell) with the greatest power
proc skelc::compare::worst {rows} {
    skelc::leakage::worst $rows
}

# CSV rows {cell figure corner temp_c vdd value unit} of SUBJECTS from
# their FINISHED jobs
proc skelc::compare::figures {subjects finished} {
    variable gap_corner
    set rows {}
    foreach subject $subjects {
        set name [dict get $subject name]
        lappend rows [list $name area_um2 "" "" "" [format %.2f [dict get $subject area]] um2]
        lappend rows [list $name width_sites "" "" "" [format %.2f [dict get $subject sites]] sites]

        set mine {}
        foreach job $finished {
            if {[dict get $job cell] eq $name} {
                lappend mine $job
            }
        }
        set gap_jobs {}
        foreach job $mine {
            if {[dict get $job part] eq "gap"} {
                lappend gap_jobs $job
            }
        }
        if {[dict get $subject behaviour] ne "" && ![llength $gap_jobs]} {
            error "skelc: no threshold run of $name"
        }
        if {[llength $gap_jobs]} {
            set temp [dict get [skelc::spice::corner $gap_corner] temp]
            foreach run [skelc::threshold::results $gap_jobs] {
                set vdd [dict get $run vdd]
                set figures [dict get $run figures]
                if {![dict exists $figures gap_pct] ||
                    [dict get $figures gap_pct] == $skelc::threshold::no_threshold_pct} {
                    error "skelc: some threshold of $name at $gap_corner, $vdd V was not measured"
                }
                set gap [dict get $figures gap_pct]
                lappend rows [list $name gap_pct $gap_corner $temp $vdd [format %.2f $gap] %]
                lappend rows [list $name gap_mv $gap_corner $temp $vdd \
                    [format %.1f [expr {$gap * $vdd * 10.0}]] mV]
            }
        }

        foreach job $mine {
            switch -- [dict get $job part] {
                handshake { lappend rows {*}[handshake_rows $subject $job] }
                leak      { lappend rows {*}[leak_rows $subject $job] }
                gap       {}
                default   { error "skelc: unknown part [dict get $job part]" }
            }
        }
    }
    return $rows
}

proc skelc::compare::handshake_rows {subject job} {
    variable handshake_point
    set name [dict get $subject name]
    if {[dict get $job status] ne "ok"} {
        error "skelc: [dict get $job message]"
    }
    set path [file join [dict get $job folder] data.txt]
    set table [skelc::spice::read_table $path]
    set vdd [dict get $job vdd]
    if {[catch {read_handshake $table [dict get $job settings] $vdd [dict get $job input] \
            [dict get $job output]} figures]} {
        error "skelc: $name: $figures, in $path"
    }
    set corner [lindex $handshake_point 0]
    set temp [dict get [skelc::spice::corner $corner] temp]
    set rows {}
    foreach {key figure unit format} {
        delay_rise delay_rise_ps ps %.1f
        delay_fall delay_fall_ps ps %.1f
        charge     charge_fc     fC %.2f
        energy     energy_fj     fJ %.2f
    } {
        # a latch has no handshake, so its charge and energy are left out
        if {[dict get $subject behaviour] eq "" && $key in {charge energy}} continue
        lappend rows [list $name $figure $corner $temp $vdd [format $format [dict get $figures $key]] $unit]
    }
    return $rows
}

proc skelc::compare::leak_rows {subject job} {
    set name [dict get $subject name]
    set vdd [dict get $job vdd]
    set corner [dict get $job corner]
    set temp [dict get [skelc::spice::corner $corner] temp]
    set inputs [dict get $job inputs]
    set found [worst [skelc::charac::leak_result $job [dict get $job states] $vdd $inputs]]
    list [list $name leakage_worst_pa $corner $temp $vdd \
            [format %.2f [expr {[dict get $found power] / $vdd}]] pA] \
         [list $name leakage_worst_state $corner $temp $vdd \
            [skelc::leakage::state_label $inputs [dict get $job output] $found] ""]
}

# ----------------------------------------------------------------------
# output
# ----------------------------------------------------------------------
proc skelc::compare::csv {rows} {
    set lines [list cell,figure,corner,temp_c,vdd,value,unit]
    foreach row $rows {
        foreach field $row {
            if {[string first , $field] >= 0 || [string first \" $field] >= 0} {
                error "skelc: CSV field '$field' holds a comma or a quote"
            }
        }
        lappend lines [join $row ,]
    }
    return "[join $lines \n]\n"
}

# the value of FIGURE of CELL at CORNER and VDD in ROWS, or "-"
proc skelc::compare::value {rows cell figure {corner ""} {vdd ""}} {
    foreach row $rows {
        lassign $row name kind at - supply value
        if {$name eq $cell && $kind eq $figure && $at eq $corner &&
            ($vdd eq "" || ($supply ne "" && $supply == $vdd))} {
            return $value
        }
    }
    return -
}

# the short table printed by make compare
proc skelc::compare::table {rows} {
    variable gap_supplies
    variable leak_points
    set cells {}
    foreach row $rows {
        if {[lindex $row 0] ni $cells} {
            lappend cells [lindex $row 0]
        }
    }
    set head [list cell area sites]
    foreach vdd $gap_supplies {
        lappend head "gap@$vdd"
    }
    lappend head rise fall energy
    foreach {corner vdd} $leak_points {
        lappend head "leak@$corner/$vdd"
    }
    set lines [list [format "%-15s %6s %5s %8s %8s %8s %6s %6s %6s %12s %12s %12s %12s" {*}$head]]
    lappend lines [format "%-15s %6s %5s %8s %8s %8s %6s %6s %6s %12s %12s %12s %12s" \
        "" um2 "" % % % ps ps fJ pA pA pA pA]
    foreach cell $cells {
        set line [list $cell [value $rows $cell area_um2] [value $rows $cell width_sites]]
        foreach vdd $gap_supplies {
            lappend line [value $rows $cell gap_pct tt $vdd]
        }
        foreach figure {delay_rise_ps delay_fall_ps energy_fj} {
            lappend line [value $rows $cell $figure tt 1.2]
        }
        foreach {corner vdd} $leak_points {
            lappend line [value $rows $cell leakage_worst_pa $corner $vdd]
        }
        lappend lines [format "%-15s %6s %5s %8s %8s %8s %6s %6s %6s %12s %12s %12s %12s" {*}$line]
    }
    join $lines \n
}

# ----------------------------------------------------------------------
# the whole comparison
# ----------------------------------------------------------------------
# Extracts the kit cells, runs every figure of CELLS and the kit's cells
# in one pool and writes build/compare/compare.csv. Returns the rows.
proc skelc::compare::run {root cells} {
    set kit_folder [file join build kit]
    extract_kit $root $kit_folder
    set subjects [subjects $root $kit_folder $cells]
    set folder [file join $root build runs compare]
    set finished [skelc::spice::run [jobs $subjects $folder]]
    set rows [figures $subjects $finished]
    set path [file join $root build compare compare.csv]
    file mkdir [file dirname $path]
    skelc::spice::write_file $path [csv $rows]
    return $rows
}

package provide skelc::compare 0.1
