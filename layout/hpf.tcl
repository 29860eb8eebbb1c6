# HPF stage layout

set gds_path build/gds/hpf.gds

# set unit pitch and wiring rules (um)
# The unit is the kit's cap_cmim: Metal5 bottom plate 16.42 um square, TopMetal1 top plate inset by 0.8 um.
# Magic draws a TopVia1 area of 0.62 um as one 0.42 um cut, and TopMetal1 must reach 0.32 um past that area.
set unit_size 16.42
set plate_inset 0.8
set pitch_x 17.1
set bottom_first 1.3
set bottom_pitch 2.0
set bottom_width 0.6
set top_first 0.6
set top_pitch 1.4
set top_width 0.8
set stub_width 1.64
set top_metal_space 1.64
set top_via 0.62
set top_via_cover 0.32
set bus_pitch 2.0
set bus_width 1.0

# Each letter is one unit, top row first; a ring of dummies is added around every map.
# Pairs of positions opposite the centre carry the same capacitor, so every capacitor of more than one
# unit has its centroid on the centre. The 49-unit capacitors add three units whose offsets sum to zero.
set map_cin_cf {
    F i I f F i I f F i I f F i I i F f I
    i I f F i I f F i I f F i I i F f I i
    I f F i I f F i I f F i I i F f I i F
    f F i I f F i I f F i I i F f I i F f
    D D I f F i I f F T f i F f I i F f I
    D I f F i I f f D D D F f I i F f I D
    I f F i I f F i F t f f I i F f I D D
    f F i I f F i I i F f I i F f I i F f
    F i I f F i I i F f I i F f I i F f I
    i I f F i I i F f I i F f I i F f I i
    I f F i I i F f I i F f I i F f I i F
}
set map_cg_c1 {
    G g G g G g G g G g G g G g G
    g G g G g G g G g G g G g G g
    G g G g G g G U g g G g G g G
    D G g G g g C D c G g G g G D
    G g G g G g G u g g G g G g G
    g G g G g G g G g G g G g G g
    G g G g G g G g G g G g G g G
}

# name each letter: capacitor, top plate, bottom plate, units
set legend_cin_cf {
    I cin_p sum_p inp 50
    i cin_n sum_n inn 50
    F cf_p sum_p float_p 49
    f cf_n sum_n float_n 49
    T c2_p b2_p a2_p 1
    t c2_n b2_n a2_n 1
    D dummy vssa vssa 0
}
set legend_cg_c1 {
    G cg49_p sum_p g49_p 49
    g cg49_n sum_n g49_n 49
    U cg1_p sum_p g1_p 1
    u cg1_n sum_n g1_n 1
    C c1_p sum_p c1_p 1
    c c1_n sum_n c1_n 1
    D dummy vssa vssa 0
}

# order the buses from the array outwards
set buses_cin_cf {sum_p sum_n b2_p b2_n a2_p a2_n float_p float_n inp inn vssa}
set buses_cg_c1 {sum_p sum_n g1_p g1_n c1_p c1_n g49_p g49_n vssa}

# set the box in microns
proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

# draw one cluster with its dummy ring, wiring and pins
proc draw_cluster {name map legend buses x0 y0 side} {
    global unit_size plate_inset pitch_x bottom_first bottom_pitch bottom_width
    global top_first top_pitch top_width stub_width top_metal_space top_via top_via_cover bus_pitch bus_width

    # read the legend
    foreach {letter capacitor top bottom units} $legend {
        dict set capacitor_of $letter $capacitor
        dict set net_of top $letter $top
        dict set net_of bottom $letter $bottom
        dict set units_of $letter $units
        dict set count $letter 0
        dict set sum_x $letter 0
        dict set sum_y $letter 0
    }

    # add the dummy ring
    set core [split [string trim $map] "\n"]
    foreach line $core {
        if {[llength $line] != [llength [lindex $core 0]]} {error "$name: map rows differ in length"}
    }
    set ring [lrepeat [expr {[llength [lindex $core 0]] + 2}] D]
    set grid [list $ring]
    foreach line $core {lappend grid [concat D $line D]}
    lappend grid $ring
    set grid [lreverse $grid]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]

    # check unit counts and centroids
    # Offsets are counted in pitches from the centre unit. A single unit cannot share its twin's centroid.
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set letter [lindex $grid $r $c]
            if {![dict exists $count $letter]} {error "$name: unknown unit $letter in row $r"}
            dict incr count $letter
            dict incr sum_x $letter [expr {$c - $columns / 2}]
            dict incr sum_y $letter [expr {$r - $rows / 2}]
        }
    }
    dict for {letter n} $count {
        set capacitor [dict get $capacitor_of $letter]
        if {$letter eq "D"} {
            puts "$name: $n dummies"
            continue
        }
        if {$n != [dict get $units_of $letter]} {error "$name: $capacitor has $n units, not [dict get $units_of $letter]"}
        set centre [list [expr {double([dict get $sum_x $letter]) / $n}] [expr {double([dict get $sum_y $letter]) / $n}]]
        dict set centroid $letter $centre
        puts [format "%s: %-7s %2d units, centroid %+.3f %+.3f pitches" $name $capacitor $n {*}$centre]
        if {$n > 1 && $centre ne {0.0 0.0}} {error "$name: $capacitor is off the centre"}
    }
    dict for {letter centre} $centroid {
        set twin [string tolower $letter]
        if {$letter ne $twin && [dict get $units_of $letter] > 1 && $centre ne [dict get $centroid $twin]} {
            error "$name: [dict get $capacitor_of $letter] and its twin have different centroids"
        }
    }

    # size the channel for the most top-plate nets in one row
    set most_top 0
    foreach line $grid {
        set nets {}
        foreach letter $line {
            set net [dict get $net_of top $letter]
            if {$net ni $nets} {lappend nets $net}
        }
        set most_top [expr {max($most_top, [llength $nets])}]
    }
    set stub_reach [expr {$top_first + ($most_top - 1) * $top_pitch + ($top_width + $top_via) / 2 + $top_via_cover}]
    set pitch_y [expr {ceil(($unit_size + $stub_reach + $top_metal_space - $plate_inset) * 10) / 10.0}]

    # place the buses beside the array
    set array_width [expr {($columns - 1) * $pitch_x + $unit_size}]
    set array_height [expr {($rows - 1) * $pitch_y + $unit_size}]
    set index 0
    foreach net $buses {
        if {$side eq "right"} {
            dict set bus_x $net [expr {$x0 + $array_width + $bus_pitch + $index * $bus_pitch}]
        } else {
            dict set bus_x $net [expr {$x0 - $bus_pitch - $bus_width - $index * $bus_pitch}]
        }
        dict set bus_top $net $y0
        incr index
    }

    # place the units
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$x0 + $c * $pitch_x}]
            set y [expr {$y0 + $r * $pitch_y}]
            box_um $x $y $x $y
            getcell hpf_unit
            identify ${name}_[dict get $capacitor_of [lindex $grid $r $c]]_r${r}_c${c}
        }
    }

    # wire each row
    # Bottom plates go down to Metal4 tracks under the row, top plates up to Metal5 tracks in the channel above.
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $pitch_y}]
        foreach plate {bottom top} {
            set k 0
            foreach net $buses {
                set taps {}
                for {set c 0} {$c < $columns} {incr c} {
                    if {[dict get $net_of $plate [lindex $grid $r $c]] eq $net} {
                        lappend taps [expr {$x0 + $c * $pitch_x + $unit_size / 2}]
                    }
                }
                if {$taps eq {}} continue
                set bx [dict get $bus_x $net]
                set left [expr {min($bx, [tcl::mathfunc::min {*}$taps] - 0.8)}]
                set right [expr {max($bx + $bus_width, [tcl::mathfunc::max {*}$taps] + 0.8)}]

                # run the track to its bus
                if {$plate eq "bottom"} {
                    set low [expr {$y + $bottom_first + $k * $bottom_pitch}]
                    set high [expr {$low + $bottom_width}]
                    box_um $left $low $right $high
                    paint m4
                    box_um [expr {$bx + 0.2}] [expr {$low + 0.1}] [expr {$bx + 0.8}] [expr {$high - 0.1}]
                    paint via3
                } else {
                    set low [expr {$y + $unit_size + $top_first + $k * $top_pitch}]
                    set high [expr {$low + $top_width}]
                    box_um $left $low $right $high
                    paint m5
                    box_um $bx [expr {$low - 0.7}] [expr {$bx + $bus_width}] [expr {$high + 0.7}]
                    paint m4
                    box_um [expr {$bx + 0.2}] [expr {$low + 0.2}] [expr {$bx + 0.8}] [expr {$high - 0.2}]
                    paint via4
                    box_um [expr {$bx + 0.2}] [expr {$low - 0.6}] [expr {$bx + 0.8}] [expr {$low - 0.2}]
                    paint via3
                }
                dict set bus_top $net [expr {max([dict get $bus_top $net], $high + 0.7)}]

                # tap each unit on the net
                foreach cx $taps {
                    if {$plate eq "bottom"} {
                        box_um [expr {$cx - 0.8}] [expr {$low + 0.1}] [expr {$cx + 0.8}] [expr {$high - 0.1}]
                        paint via4
                    } else {
                        box_um [expr {$cx - $stub_width / 2}] [expr {$y + $unit_size - $plate_inset - 1.0}] \
                            [expr {$cx + $stub_width / 2}] [expr {$low + ($top_width + $top_via) / 2 + $top_via_cover}]
                        paint m6
                        set margin [expr {($top_width - $top_via) / 2}]
                        box_um [expr {$cx - $top_via / 2}] [expr {$low + $margin}] [expr {$cx + $top_via / 2}] [expr {$high - $margin}]
                        paint via5
                    }
                }
                incr k
            }
        }
    }

    # draw the buses and label their pins at the bottom edge
    foreach net $buses {
        set bx [dict get $bus_x $net]
        box_um $bx [expr {$y0 - 6.0}] [expr {$bx + $bus_width}] [dict get $bus_top $net]
        paint m3
        box_um $bx [expr {$y0 - 6.0}] [expr {$bx + $bus_width}] [expr {$y0 - 4.0}]
        label $net s m3
        select area label
        port make
    }
    select clear

    set width [expr {$array_width + ([llength $buses] + 1) * $bus_pitch}]
    puts [format "%s: %d x %d units at %.1f x %.1f um pitch, array %.1f x %.1f um, %.1f um wide with buses" \
        $name $rows $columns $pitch_x $pitch_y $array_width $array_height $width]
    return [list $array_width $array_height $width]
}

if {[catch {
    puts "hpf: drawing $gds_path"

    # make one unit with the kit's generator
    cellname create hpf
    load hpf
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim unit0 w 15.22 l 15.22
    set unit_cell [instance list celldef unit0]
    select cell unit0
    delete
    cellname rename $unit_cell hpf_unit

    # draw CIN, C2 and CF on the left
    set size_a [draw_cluster cin_cf $map_cin_cf $legend_cin_cf $buses_cin_cf 0 0 right]

    # keep the middle free for the switches and the OTA
    # The switches and the OTA are placed here later; the buses of both clusters face this gap.
    set gap 160.0
    set middle_left [expr {[lindex $size_a 2] + 2.0}]
    set middle_right [expr {$middle_left + $gap}]
    puts [format "hpf: switches and OTA go between x = %.1f and %.1f um" $middle_left $middle_right]

    # draw CG and C1 on the right
    set buses_width [expr {[llength $buses_cg_c1] * $bus_pitch + $bus_pitch}]
    draw_cluster cg_c1 $map_cg_c1 $legend_cg_c1 $buses_cg_c1 [expr {$middle_right + $buses_width}] 0 left

    # write the GDS
    select top cell
    file mkdir [file dirname $gds_path]
    gds write $gds_path
    puts "hpf: wrote $gds_path"
} message]} {
    puts stderr "hpf: $message"
    exit 1
}
quit -noprompt
