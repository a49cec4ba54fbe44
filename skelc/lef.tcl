# ----------------------------------------------------------------------
# lef.tcl    Via1 landings on the pins of a LEF abstract
# ----------------------------------------------------------------------

namespace eval skelc::lef {
    # track grid of the kit's tech LEF in nm, offsets 0
    variable pitch_x 480
    variable pitch_y 420

    # Via1 cut and Metal1 enclosure in nm (V1.c, V1.c1)
    variable cut       190
    variable enclosure {10 50}
}

# ----------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------
# LEF micrometres to integer nm. A value finer than 1 nm is refused, as
# rounding it could move an edge across a limit.
proc skelc::lef::nm {value} {
    if {![regexp {^(-?)([0-9]+)(?:\.([0-9]+))?$} $value -> sign whole fraction]} {
        error "not a number: '$value'"
    }
    set fraction [string trimright $fraction 0]
    if {[string length $fraction] > 3} {
        error "finer than 1 nm: '$value'"
    }
    set fraction [string range ${fraction}000 0 2]
    set magnitude [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
    expr {$sign eq "-" ? -$magnitude : $magnitude}
}

# parse PATH -> dict MACRO -> dict PIN -> {use USE rects {{x1 y1 x2 y2}...}}
# with the Metal1 rectangles in nm. Every line the reader does not know
# raises an error.
proc skelc::lef::parse {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "skelc: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set macros [dict create]
    set stack {}
    set index 0
    foreach line [split $text \n] {
        incr index
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        set statement [expr {[lindex $words end] eq ";"}]
        set where [lindex $stack end]
        set known 1
        try {
            switch -- [lindex $where 0] {
                "" {
                    switch -- $keyword {
                        VERSION - BUSBITCHARS - DIVIDERCHAR - NAMESCASESENSITIVE {
                            set known $statement
                        }
                        UNITS - PROPERTYDEFINITIONS {
                            set known [expr {[llength $words] == 1}]
                            lappend stack [list SKIP $keyword]
                        }
                        SITE {
                            set known [expr {[llength $words] == 2}]
                            lappend stack [list SKIP [lindex $words 1]]
                        }
                        MACRO {
                            set macro [lindex $words 1]
                            if {[llength $words] != 2 || [dict exists $macros $macro]} {
                                set known 0
                            } else {
                                dict set macros $macro {}
                                lappend stack [list MACRO $macro]
                            }
                        }
                        END {
                            if {$words ne {END LIBRARY}} {
                                set known 0
                            } else {
                                lappend stack LIBRARY
                            }
                        }
                        default { set known 0 }
                    }
                }
                SKIP {
                    if {$keyword eq "END" && [lindex $words 1] eq [lindex $where 1]} {
                        set known [expr {[llength $words] == 2}]
                        set stack [lrange $stack 0 end-1]
                    } else {
                        set known $statement
                    }
                }
                MACRO {
                    set macro [lindex $where 1]
                    switch -- $keyword {
                        CLASS - FOREIGN - SIZE - SYMMETRY - SITE - PROPERTY - SOURCE - EEQ {
                            set known $statement
                        }
                        ORIGIN {
                            # geometry is read in cell coordinates, so a
                            # shifted origin is refused, not applied
                            set known [expr {$statement && [llength $words] == 4}]
                            if {$known && ([nm [lindex $words 1]] != 0 || [nm [lindex $words 2]] != 0)} {
                                error "ORIGIN other than 0 0 is not read"
                            }
                        }
                        PIN {
                            set pin [lindex $words 1]
                            if {[llength $words] != 2 || [dict exists $macros $macro $pin]} {
                                set known 0
                            } else {
                                dict set macros $macro $pin {use SIGNAL rects {}}
                                lappend stack [list PIN $macro $pin]
                            }
                        }
                        OBS {
                            set known [expr {[llength $words] == 1}]
                            lappend stack OBS
                        }
                        END {
                            set known [expr {$words eq [list END $macro]}]
                            set stack [lrange $stack 0 end-1]
                        }
                        default { set known 0 }
                    }
                }
                PIN {
                    lassign $where - macro pin
                    switch -glob -- $keyword {
                        DIRECTION - SHAPE - NETEXPR - MUSTJOIN - TAPERRULE - ANTENNA* {
                            set known $statement
                        }
                        USE {
                            set known [expr {$statement && [llength $words] == 3}]
                            dict set macros $macro $pin use [lindex $words 1]
                        }
                        PORT {
                            set known [expr {[llength $words] == 1}]
                            lappend stack [list PORT $macro $pin]
                        }
                        END {
                            set known [expr {$words eq [list END $pin]}]
                            set stack [lrange $stack 0 end-1]
                        }
                        default { set known 0 }
                    }
                }
                PORT - OBS {
                    switch -- $keyword {
                        LAYER {
                            set known [expr {$statement && [llength $words] == 3}]
                            set layer [lindex $words 1]
                        }
                        RECT {
                            if {!$statement || [llength $words] != 6 || ![info exists layer]} {
                                set known 0
                            } else {
                                lassign [lmap value [lrange $words 1 4] {nm $value}] x1 y1 x2 y2
                                if {[lindex $where 0] eq "PORT" && $layer eq "Metal1"} {
                                    lassign $where - macro pin
                                    dict with macros $macro $pin {
                                        lappend rects [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                                            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
                                    }
                                }
                            }
                        }
                        CLASS {
                            set known [expr {[lindex $where 0] eq "PORT" && $statement}]
                        }
                        END {
                            set known [expr {[llength $words] == 1}]
                            set stack [lrange $stack 0 end-1]
                            unset -nocomplain layer
                        }
                        default { set known 0 }
                    }
                }
                LIBRARY { set known 0 }
            }
        } on error message {
            error "skelc: $path line $index: $message"
        }
        if {!$known} {
            error "skelc: $path line $index: cannot read '$line'"
        }
    }
    if {$stack ne "LIBRARY"} {
        error "skelc: $path ends without END LIBRARY"
    }
    if {![dict size $macros]} {
        error "skelc: $path holds no MACRO"
    }
    return $macros
}

# ----------------------------------------------------------------------
# coverage
# ----------------------------------------------------------------------
# covers RECTS BOX -> 1 when the union of RECTS holds BOX, all in nm.
# The rectangles are cut at every edge inside BOX, and each piece must
# lie under one of them.
proc skelc::lef::covers {rects box} {
    lassign $box left bottom right top
    set xs [list $left $right]
    set ys [list $bottom $top]
    set clipped {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $left)}]
        set y1 [expr {max($y1, $bottom)}]
        set x2 [expr {min($x2, $right)}]
        set y2 [expr {min($y2, $top)}]
        if {$x1 >= $x2 || $y1 >= $y2} continue
        lappend clipped [list $x1 $y1 $x2 $y2]
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # piece centres, doubled to stay in integers
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        set middle_x [expr {$x0 + $x1}]
        foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
            set middle_y [expr {$y0 + $y1}]
            set under 0
            foreach rect $clipped {
                lassign $rect rx1 ry1 rx2 ry2
                if {2 * $rx1 < $middle_x && $middle_x < 2 * $rx2 &&
                    2 * $ry1 < $middle_y && $middle_y < 2 * $ry2} {
                    set under 1
                    break
                }
            }
            if {!$under} { return 0 }
        }
    }
    return 1
}

# points RECTS PITCH_X PITCH_Y -> every track crossing where a Via1 and
# its Metal1 enclosure, in either orientation, lie under RECTS, as {x y}
# in nm
proc skelc::lef::points {rects pitch_x pitch_y} {
    variable cut
    variable enclosure
    if {![llength $rects]} {
        return {}
    }
    lassign $enclosure narrow wide
    set short [expr {$cut / 2 + $narrow}]
    set long  [expr {$cut / 2 + $wide}]

    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left   [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right  [expr {max($right, $x2)}]
        set top    [expr {max($top, $y2)}]
    }

    # Tcl integer division floors, so -((-a) / b) is the ceiling
    set found {}
    for {set column [expr {-((-$left - $short) / $pitch_x)}]} \
            {$column * $pitch_x + $short <= $right} {incr column} {
        set x [expr {$column * $pitch_x}]
        for {set row [expr {-((-$bottom - $short) / $pitch_y)}]} \
                {$row * $pitch_y + $short <= $top} {incr row} {
            set y [expr {$row * $pitch_y}]
            foreach {half_x half_y} [list $long $short $short $long] {
                set box [list [expr {$x - $half_x}] [expr {$y - $half_y}] \
                    [expr {$x + $half_x}] [expr {$y + $half_y}]]
                if {[covers $rects $box]} {
                    lappend found [list $x $y]
                    break
                }
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# landings
# ----------------------------------------------------------------------
# landings PATH ?GRID? -> dict MACRO -> dict PIN -> {{x y}...} in um, for
# every pin but the POWER and GROUND ones, which the rails reach by
# abutment. GRID is {x-pitch y-pitch} in um, the tech LEF's by default.
# A pin with no landing has an empty list. A pin with no USE line is a
# SIGNAL pin, as LEF defines.
proc skelc::lef::landings {path {grid {}}} {
    variable pitch_x
    variable pitch_y
    set pitches [list $pitch_x $pitch_y]
    if {$grid ne ""} {
        if {[llength $grid] != 2 || [catch {lmap pitch $grid {nm $pitch}} pitches]
                || [lindex [lsort -integer $pitches] 0] <= 0} {
            error "skelc: track grid '$grid' is not an x and a y pitch"
        }
    }
    set result [dict create]
    dict for {macro pins} [parse $path] {
        dict set result $macro [dict create]
        dict for {pin entry} $pins {
            if {[dict get $entry use] in {POWER GROUND}} continue
            set points {}
            foreach point [points [dict get $entry rects] {*}$pitches] {
                lassign $point x y
                lappend points [list [format %.3f [expr {$x / 1000.0}]] \
                    [format %.3f [expr {$y / 1000.0}]]]
            }
            dict set result $macro $pin $points
        }
    }
    return $result
}

package provide skelc::lef 0.1
