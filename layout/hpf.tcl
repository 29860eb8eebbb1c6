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
# The lower half is the upper half upside down with each unit's twin, across a middle row of dummies,
# and its rows are wired upside down with each track's twin: each p-side net then has the same
# neighbours as its n-side twin. Each capacitor takes the units of the upper half and those of its
# twin, and the upper half puts as many row offsets under each as under its twin, so every capacitor
# of more than one unit has its centroid on the centre.
set map_cin_cf {
    i f I i F f i F I i F I F i I f i f I f I
    I i f I f F f I i F i F I F i F f F i I f
    F I F i F f I i I i F f i f F I i f F f I
    f i f I f I f F i F D F f i I f I F i I i
    I f F i I F i I D D T D D F f F f i I i F
    D D D D D D D D D D D D D D D D D D D D D
    i F f I i f I i D D t D D f F f F I i I f
    F I F i F i F f I f D f F I i F i f I i I
    f i f I f F i I i I f F I F f i I F f F i
    i I F i F f F i I f I f i f I f F f I i F
    I F i I f F I f i I f i f I i F I F i F i
}
set map_cg_c1 {
    G g G g G g G g G g G g G g G g G
    g G g G g G g G g g g G g G g G g
    G g G g G g G U G C G g G g G g G
    D D D D D D D D D D D D D D D D D
    g G g G g G g u g c g G g G g G g
    G g G g G g G g G G G g G g G g G
    g G g G g G g G g G g G g G g G g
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
# Twins lie side by side between vssa shields, so each bus sees its twin and one shield; with the
# pairs interleaved, a2_p's bus lay beside b2_n's: 7.9 fF between them against 0.2 fF from a2_n to b2_p.
set buses_cin_cf {shield sum_p sum_n shield b2_p b2_n shield a2_p a2_n shield float_p float_n shield inp inn
    shield vssa}
set buses_cg_c1 {shield sum_p sum_n shield g1_p g1_n shield c1_p c1_n shield g49_p g49_n shield vssa}

# name a net's twin on the other side, or the net itself
proc twin_of {net} {
    foreach {side other} {_p _n _n _p} {
        if {[string match *$side $net]} {return [string range $net 0 end-2]$other}
    }
    return [string map {inp inn inn inp} $net]
}

# set the box in microns
proc box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

# paint a box of a capacitor row based at y, upside down about the row's middle if flip is set
# Returns the box's top edge.
proc paint_face {layer x1 y1 x2 y2 y flip} {
    global unit_size
    if {$flip} {
        set mirror [expr {2 * $y + $unit_size}]
        lassign [list [expr {$mirror - $y2}] [expr {$mirror - $y1}]] y1 y2
    }
    box_um $x1 $y1 $x2 $y2
    paint $layer
    return $y2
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

    # check that the lower half mirrors the upper with twins
    dict for {letter capacitor} $capacitor_of {dict set letter_of $capacitor $letter}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set letter [lindex $grid $r $c]
            if {![dict exists $count $letter]} {error "$name: unknown unit $letter in row $r"}
            set twin [dict get $letter_of [twin_of [dict get $capacitor_of $letter]]]
            if {[lindex $grid [expr {$rows - 1 - $r}] $c] ne $twin} {
                error "$name: row $r column $c has no twin in the mirrored row"
            }
        }
    }

    # check unit counts and centroids
    # Offsets are counted in half pitches from the centre. A single unit cannot share its twin's centroid.
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set letter [lindex $grid $r $c]
            dict incr count $letter
            dict incr sum_x $letter [expr {2 * $c - $columns + 1}]
            dict incr sum_y $letter [expr {2 * $r - $rows + 1}]
        }
    }
    dict for {letter n} $count {
        set capacitor [dict get $capacitor_of $letter]
        if {$letter eq "D"} {
            puts "$name: $n dummies"
            continue
        }
        if {$n != [dict get $units_of $letter]} {error "$name: $capacitor has $n units, not [dict get $units_of $letter]"}
        set centre [list [expr {[dict get $sum_x $letter] / 2.0 / $n}] [expr {[dict get $sum_y $letter] / 2.0 / $n}]]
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
    # name each shield apart, so that it has a bus of its own
    set count 0
    set buses [lmap net $buses {expr {$net eq "shield" ? "shield_[incr count]" : $net}}]
    set shields [lsearch -all -inline -glob $buses shield_*]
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
    # Bottom plates go down to Metal4 tracks under the row, top plates up to Metal5 tracks in the channel
    # above. Rows below the middle are wired upside down, with the channel below, and take each
    # track's twin. With the twins' tracks swapped on alternate rows of 11, sum_p took 537 fF to vssa
    # and sum_n 493 fF.
    set swapped {}
    foreach net $buses {
        set twin [twin_of $net]
        lappend swapped [expr {$twin in $buses ? $twin : $net}]
    }
    set middle [expr {$rows / 2}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $pitch_y}]
        if {$r > $middle} {
            set faces {0}
        } elseif {$r < $middle} {
            set faces {1}
        } else {
            set faces {0 1}
        }
        foreach flip $faces {
            set row_buses [expr {$flip ? $swapped : $buses}]
            foreach plate {bottom top} {
                set k 0
                foreach net $row_buses {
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
                        set reach [expr {[paint_face m4 $left $low $right $high $y $flip] + 0.7}]
                        paint_face via3 [expr {$bx + 0.2}] [expr {$low + 0.1}] [expr {$bx + 0.8}] [expr {$high - 0.1}] $y $flip

                        # tie the shields to each vssa track they cross
                        if {$net eq "vssa"} {
                            foreach shield $shields {
                                set sx [dict get $bus_x $shield]
                                paint_face via3 [expr {$sx + 0.2}] [expr {$low + 0.1}] [expr {$sx + 0.8}] \
                                    [expr {$high - 0.1}] $y $flip
                            }
                        }
                    } else {
                        set low [expr {$y + $unit_size + $top_first + $k * $top_pitch}]
                        set high [expr {$low + $top_width}]
                        paint_face m5 $left $low $right $high $y $flip
                        set reach [paint_face m4 $bx [expr {$low - 0.7}] [expr {$bx + $bus_width}] [expr {$high + 0.7}] $y $flip]
                        paint_face via4 [expr {$bx + 0.2}] [expr {$low + 0.2}] [expr {$bx + 0.8}] [expr {$high - 0.2}] $y $flip
                        paint_face via3 [expr {$bx + 0.2}] [expr {$low - 0.6}] [expr {$bx + 0.8}] [expr {$low - 0.2}] $y $flip
                    }
                    dict set bus_top $net [expr {max([dict get $bus_top $net], $reach)}]

                    # tap each unit on the net
                    foreach cx $taps {
                        if {$plate eq "bottom"} {
                            paint_face via4 [expr {$cx - 0.8}] [expr {$low + 0.1}] [expr {$cx + 0.8}] [expr {$high - 0.1}] $y $flip
                        } else {
                            paint_face m6 [expr {$cx - $stub_width / 2}] [expr {$y + $unit_size - $plate_inset - 1.0}] \
                                [expr {$cx + $stub_width / 2}] [expr {$low + ($top_width + $top_via) / 2 + $top_via_cover}] $y $flip
                            set margin [expr {($top_width - $top_via) / 2}]
                            paint_face via5 [expr {$cx - $top_via / 2}] [expr {$low + $margin}] [expr {$cx + $top_via / 2}] \
                                [expr {$high - $margin}] $y $flip
                        }
                    }
                    incr k
                }
            }
        }
    }

    # draw the buses down to the bottom edge
    # The buses end below the array, where the fans of the middle section pick them up.
    # Twins' buses run as high as each other, so each runs beside its shield as far as its twin does.
    set highest [tcl::mathfunc::max {*}[dict values $bus_top]]
    foreach shield $shields {dict set bus_top $shield $highest}
    foreach net $buses {
        set twin [twin_of $net]
        if {$twin in $buses} {dict set bus_top $net [expr {max([dict get $bus_top $net], [dict get $bus_top $twin])}]}
    }
    foreach net $buses {
        set bx [dict get $bus_x $net]
        box_um $bx [expr {$y0 - 6.0}] [expr {$bx + $bus_width}] [dict get $bus_top $net]
        paint m3
    }
    set width [expr {$array_width + ([llength $buses] + 1) * $bus_pitch}]
    puts [format "%s: %d x %d units at %.1f x %.1f um pitch, array %.1f x %.1f um, %.1f um wide with buses" \
        $name $rows $columns $pitch_x $pitch_y $array_width $array_height $width]
    return [list $array_width $array_height $width $bus_x $buses]
}

# set the middle section's rules (um)
# Every device terminal rises on Metal2 to a Metal3 track in the channel above its row; nets that
# leave a channel run on Metal4 spines beside the rows, and Metal5 fans below the arrays join the
# spines to the capacitor buses. Devices stand 6 um apart, so that each gate couples to its own
# switch alone: at 2.1 um one switch's gate contact lay beside the next one's drain, ph2 took 0.68 fF
# to g49_p against 0.56 fF to g49_n, and the drawn offset read -21 mV at typ.
set track_pitch 0.8
set track_width 0.4
set spine_pitch 1.2
set spine_width 0.6
set fan_pitch 1.2
set fan_width 0.6
set via_size 0.2
set device_gap 6.0
set device_lift 1.3
set channel_gap 1.5
set row_width 200.0
set mag_folder build/layout/cells
set file_unit 0.005

# list the rows from the bottom
# A row is its well (n, p, d for NMOS on the digital substrate, c for capacitors), its bulk net and its
# devices. The OTA's inputs are the summing nodes: its inp is sum_n. A transistor is: name, model, finger width, length,
# fingers, drain, gate, source. A capacitor is: name, cap, top plate, bottom plate.
# Devices split into several instances keep one name; pairs alternate or mirror about their group's centre.
set rows {
    {n vssa
        {Sc2br_p sg13_lv_nmos 0.3 0.5 1 b2_p ph2e vcm}
        {Sc2a_p sg13_lv_nmos 0.15 0.3 1 a2_p ph2 outn}
        {Sc2ar sg13_lv_nmos 0.3 0.5 1 a2_p ph1e a2_n}
        {Sc2a_n sg13_lv_nmos 0.15 0.3 1 a2_n ph2 outp}
        {Sc2br_n sg13_lv_nmos 0.3 0.5 1 b2_n ph2e vcm}
        {Srst_p sg13_lv_nmos 0.3 0.5 1 float_p rst sum_p}
        {Sf_p sg13_lv_nmos 0.15 0.3 1 float_p ph1 outp}
        {Sf_n sg13_lv_nmos 0.15 0.3 1 float_n ph1 outn}
        {Srst_n sg13_lv_nmos 0.3 0.5 1 float_n rst sum_n}
        {Sc1o_p sg13_lv_nmos 0.15 0.3 1 c1_p ph1 outp}
        {Sc1r sg13_lv_nmos 0.3 0.5 1 c1_p ph2 c1_n}
        {Sc1o_n sg13_lv_nmos 0.15 0.3 1 c1_n ph1 outn}
        {Sg1o_p sg13_lv_nmos 0.15 0.3 1 g1_p ph2 outp}
        {Sg1r sg13_lv_nmos 0.3 0.5 1 g1_p ph1 g1_n}
        {Sg1o_n sg13_lv_nmos 0.15 0.3 1 g1_n ph2 outn}
        {Sg49o_p sg13_lv_nmos 0.15 0.3 1 g49_p ph2 mid_p}
        {Sg49s_p sg13_lv_nmos 0.15 0.3 1 mid_p slow outp}
        {Sg49r sg13_lv_nmos 0.3 0.5 1 g49_p ph1 g49_n}
        {Sg49s_n sg13_lv_nmos 0.15 0.3 1 mid_n slow outn}
        {Sg49o_n sg13_lv_nmos 0.15 0.3 1 g49_n ph2 mid_n}
        {Sg49f sg13_lv_nmos 0.3 0.5 1 g49_p fast g49_n}
    }
    {p vdda
        {Sc2b_p sg13_lv_pmos 0.15 0.13 1 b2_p ph1_bar sum_p}
        {Sc2b_n sg13_lv_pmos 0.15 0.13 1 b2_n ph1_bar sum_n}
        {Sinput_a_p sg13_lv_pmos 0.15 0.13 1 gate_a chop_inverted sum_n}
        {Sinput_b_p sg13_lv_pmos 0.15 0.13 1 gate_b chop_bar_inverted sum_n}
        {Sinput_a_n sg13_lv_pmos 0.15 0.13 1 gate_a chop_bar_inverted sum_p}
        {Sinput_b_n sg13_lv_pmos 0.15 0.13 1 gate_b chop_inverted sum_p}
        {Sfold_a_p sg13_lv_pmos 0.15 0.13 1 fold_a chop upper_p}
        {Sfold_b_p sg13_lv_pmos 0.15 0.13 1 fold_b chop_bar upper_p}
        {Sfold_a_n sg13_lv_pmos 0.15 0.13 1 fold_a chop_bar upper_n}
        {Sfold_b_n sg13_lv_pmos 0.15 0.13 1 fold_b chop upper_n}
        {Sshare_top_p sg13_lv_pmos 0.15 0.13 1 refresh_top_p ph1 outp}
        {Sshare_top_n sg13_lv_pmos 0.15 0.13 1 refresh_top_n ph1 outn}
        {Mpark_p sg13_lv_pmos 0.3 0.13 1 outp en vcm}
        {Mpark_n sg13_lv_pmos 0.3 0.13 1 outn en vcm}
        {Minvert_chop_p sg13_hv_pmos 0.3 0.4 1 chop_inverted chop vdda}
        {Minvert_chop_bar_p sg13_hv_pmos 0.3 0.4 1 chop_bar_inverted chop_bar vdda}
        {Mpark_reference sg13_hv_pmos 0.3 0.45 1 ib en vdda}
    }
    {p vddd
        {Mph1_bar_p sg13_lv_pmos 0.3 1 1 ph1_bar ph1 vddd}
        {Mslow_p sg13_lv_pmos 0.3 0.13 1 slow fast vddd}
    }
    {d vssd
        {Mph1_bar_n sg13_lv_nmos 0.15 1 1 ph1_bar ph1 vssd}
        {Mslow_n sg13_lv_nmos 0.3 0.13 1 slow fast vssd}
    }
    {n vssa
        {Ssink_a_p sg13_lv_nmos 0.15 0.13 1 sink_a chop_bar_inverted lower_p}
        {Ssink_b_p sg13_lv_nmos 0.15 0.13 1 sink_b chop_inverted lower_p}
        {Ssink_a_n sg13_lv_nmos 0.15 0.13 1 sink_a chop_inverted lower_n}
        {Ssink_b_n sg13_lv_nmos 0.15 0.13 1 sink_b chop_bar_inverted lower_n}
        {Ssample_top_p sg13_lv_nmos 0.3 0.5 1 refresh_top_p ph1 vcm}
        {Ssample_top_n sg13_lv_nmos 0.3 0.5 1 refresh_top_n ph1 vcm}
        {Ssample_bottom sg13_lv_nmos 0.15 0.13 1 refresh_bottom ph1 nominal}
        {Sshare_bottom sg13_lv_nmos 0.15 0.13 1 refresh_bottom ph2 cmfb}
        {Minvert_chop_n sg13_hv_nmos 0.3 0.45 1 chop_inverted chop vssa}
        {Minvert_chop_bar_n sg13_hv_nmos 0.3 0.45 1 chop_bar_inverted chop_bar vssa}
        {Mfoot sg13_hv_nmos 2 0.45 1 foot en vssa}
    }
    {n vssa
        {Minput_a sg13_lv_nmos 8 2 1 fold_a gate_a tail}
        {Minput_b sg13_lv_nmos 8 2 1 fold_b gate_b tail}
        {Mcascode_np sg13_lv_nmos 4 10 1 outp bias_cascode_n lower_p}
        {Mcascode_nn sg13_lv_nmos 4 10 1 outn bias_cascode_n lower_n}
        {Mcascode_nn sg13_lv_nmos 4 10 1 outn bias_cascode_n lower_n}
        {Mcascode_np sg13_lv_nmos 4 10 1 outp bias_cascode_n lower_p}
        {Mcascode_replica sg13_lv_nmos 0.15 10 1 bias_cascode_n bias_cascode_n nominal}
    }
    {n vssa
        {Msink_a sg13_lv_nmos 0.15 20 1 sink_a cmfb foot}
        {Msink_b sg13_lv_nmos 0.15 20 1 sink_b cmfb foot}
        {Msink_a sg13_lv_nmos 0.15 20 1 sink_a cmfb foot}
        {Msink_b sg13_lv_nmos 0.15 20 1 sink_b cmfb foot}
        {Msink_a sg13_lv_nmos 0.15 20 1 sink_a cmfb foot}
        {Msink_b sg13_lv_nmos 0.15 20 1 sink_b cmfb foot}
    }
    {n vssa {Mtail sg13_lv_nmos 0.15 20 9 tail nominal foot}}
    {n vssa {Mtail sg13_lv_nmos 0.15 20 8 tail nominal foot}}
    {n vssa {Mtail sg13_lv_nmos 0.15 20 8 tail nominal foot}}
    {n vssa
        {Mnominal_1 sg13_lv_nmos 0.15 20 4 nominal nominal nominal_1}
        {Mnominal_2 sg13_lv_nmos 0.15 20 4 nominal_1 nominal nominal_2}
    }
    {n vssa
        {Mnominal_3 sg13_lv_nmos 0.15 20 4 nominal_2 nominal nominal_3}
        {Mnominal_4 sg13_lv_nmos 0.15 20 4 nominal_3 nominal foot}
    }
    {p vdda
        {Mcascode_pp sg13_lv_pmos 5 5 2 outp ib upper_p}
        {Mcascode_pn sg13_lv_pmos 5 5 2 outn ib upper_n}
        {Mcascode_pn sg13_lv_pmos 5 5 2 outn ib upper_n}
        {Mcascode_pp sg13_lv_pmos 5 5 2 outp ib upper_p}
        {Mcascode_pp sg13_lv_pmos 5 5 2 outp ib upper_p}
        {Mcascode_pn sg13_lv_pmos 5 5 2 outn ib upper_n}
        {Mcascode_pn sg13_lv_pmos 5 5 2 outn ib upper_n}
        {Mcascode_pp sg13_lv_pmos 5 5 2 outp ib upper_p}
    }
    {p vdda {Mfold_a sg13_lv_pmos 0.5 40 2 fold_a ib vdda} {Mfold_b sg13_lv_pmos 0.5 40 2 fold_b ib vdda}}
    {p vdda {Mfold_b sg13_lv_pmos 0.5 40 2 fold_b ib vdda} {Mfold_a sg13_lv_pmos 0.5 40 2 fold_a ib vdda}}
    {p vdda {Mfold_a sg13_lv_pmos 0.5 40 2 fold_a ib vdda} {Mfold_b sg13_lv_pmos 0.5 40 2 fold_b ib vdda}}
    {p vdda {Mfold_b sg13_lv_pmos 0.5 40 2 fold_b ib vdda} {Mfold_a sg13_lv_pmos 0.5 40 2 fold_a ib vdda}}
    {p vdda {Mfold_b sg13_lv_pmos 0.5 40 2 fold_b ib vdda} {Mfold_a sg13_lv_pmos 0.5 40 2 fold_a ib vdda}}
    {p vdda {Mfold_a sg13_lv_pmos 0.5 40 2 fold_a ib vdda} {Mfold_b sg13_lv_pmos 0.5 40 2 fold_b ib vdda}}
    {p vdda {Mfold_b sg13_lv_pmos 0.5 40 2 fold_b ib vdda} {Mfold_a sg13_lv_pmos 0.5 40 2 fold_a ib vdda}}
    {p vdda {Mfold_a sg13_lv_pmos 0.5 40 2 fold_a ib vdda} {Mfold_b sg13_lv_pmos 0.5 40 2 fold_b ib vdda}}
    {p vdda
        {Mib_upper sg13_lv_pmos 0.5 40 2 ib_middle ib vdda}
        {Mbias_source_upper sg13_lv_pmos 0.5 40 2 source_middle ib vdda}
    }
    {p vdda
        {Mib_lower sg13_lv_pmos 0.5 40 2 ib ib ib_middle}
        {Mbias_source_lower sg13_lv_pmos 0.5 40 2 bias_cascode_n ib source_middle}
    }
    {c vssa
        {Csense_p cap cmfb outp}
        {Crefresh_p cap refresh_top_p refresh_bottom}
        {Crefresh_n cap refresh_top_n refresh_bottom}
        {Csense_n cap cmfb outn}
    }
    {c vssa
        {Cdecouple cap nominal vssa}
        {Cdecouple cap nominal vssa}
        {Cdecouple cap nominal vssa}
        {Cdecouple cap nominal vssa}
        {Cdecouple cap nominal vssa}
        {Cdecouple cap nominal vssa}
    }
}

# flip the right-hand device of each mirrored pair, and contact each switch between twins in its middle
# A flipped device has its drain and gate contact on the right, so each twin has its gate contact beside
# its own drain and the same neighbours as the other.
set flipped {Sc2a_n Sc2br_n Sf_n Srst_n Sc1o_n Sg1o_n Sg49s_n Sg49o_n Sc2b_n Sinput_a_n Sinput_b_n Sfold_a_n
    Sfold_b_n Sshare_top_n Mpark_n Minvert_chop_bar_p Ssink_a_n Ssink_b_n Ssample_top_n Minvert_chop_bar_n Minput_b}
set centred {Sc2ar Sc1r Sg1r Sg49r Sg49f}

# give the spines their sides, from the left edge rightwards
# Twins lie side by side between vssa shields, so each spine sees its twin and one shield; the single
# nets lie next to the rows, so that no single net's track crosses one twin's spine and not the other's.
# With twins mirrored about the single nets in the middle, b2_n lay beside vdda and b2_p beside vssa
# (6.9 against 1.7 fF to vdda), and each clock track crossed the p-side spines on its way to its own.
set spines_left {shield inp inn shield float_p float_n shield a2_p a2_n shield sum_p sum_n shield gate_a gate_b
    shield b2_p b2_n shield vssa vcm vdda}
set spines_right {vddd ph1 ph2 ph1e ph2e rst fast slow ph1_bar en ib tail foot nominal nominal_1 nominal_2 nominal_3
    bias_cascode_n cmfb refresh_bottom ib_middle source_middle vssd
    shield chop chop_bar shield chop_inverted chop_bar_inverted shield refresh_top_p refresh_top_n
    shield sink_a sink_b shield lower_p lower_n shield upper_p upper_n shield fold_a fold_b shield outp outn
    shield mid_p mid_n shield g49_p g49_n shield c1_p c1_n shield g1_p g1_n shield}

# pair each net with its twin on the other side
set twins {b2_p b2_n a2_p a2_n sum_p sum_n gate_a gate_b outp outn float_p float_n c1_p c1_n g1_p g1_n
    g49_p g49_n mid_p mid_n fold_a fold_b upper_p upper_n lower_p lower_n sink_a sink_b
    refresh_top_p refresh_top_n chop chop_bar chop_inverted chop_bar_inverted inp inn}

# stack the single nets low in each channel, then each pair of twins between shields
# Twins lie side by side between two shields, so each sees one shield and its twin, and the rises
# to both cross the same tracks below them. A mirrored channel made one twin's rises cross all the
# clock tracks: about 1 fF more from ph1_bar and ph2e onto b2_n than onto b2_p.
set twins_first {b2_p a2_p sum_p gate_a}
set ports {inp inn outp outn ph1 ph2 ph1e ph2e chop chop_bar vcm ib en rst fast vdda vssa vddd vssd}

# paint a layer on a box in microns
proc paint_um {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# read a generated cell's shapes
# Magic has no query for a cell's rectangles, so the cell is saved and its file read back. Saving
# under a path would rename the cell, so it is saved from inside the folder.
proc cell_shapes {cell} {
    global mag_folder file_unit
    file mkdir $mag_folder
    load $cell
    set here [pwd]
    cd $mag_folder
    save $cell
    cd $here
    load hpf
    set shapes [dict create]
    set layer ""
    set handle [open $mag_folder/$cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [list [expr {$x1 * $file_unit}] [expr {$y1 * $file_unit}] \
                [expr {$x2 * $file_unit}] [expr {$y2 * $file_unit}]]
        }
    }
    close $handle
    return $shapes
}

# bound a list of rectangles
proc bounds {rectangles} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rectangles {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# make a transistor cell once and measure it
# Gate contacts are left off: the kit's contact on a narrow device sits too close to the source and
# drain metal (M1.b), so each row draws its own poly bar and one contact per device.
proc transistor_cell {model w l nf} {
    global cell_info
    set cell [string map {. p} "${model}_w${w}_l${l}_f${nf}"]
    if {[dict exists $cell_info $cell]} {return $cell}
    box values 0 0 0 0
    magic::gencell sg13g2::$model scratch w $w l $l nf $nf topc 0 botc 0 viagate 0 doports 0
    set generated [instance list celldef scratch]
    select cell scratch
    delete
    cellname rename $generated $cell
    set shapes [cell_shapes $cell]
    set all {}
    dict for {layer rectangles} $shapes {set all [concat $all $rectangles]}
    set gates {}
    set diffusion {}
    set contacts {}
    foreach layer {nmos pmos hvnmos hvpmos} {
        if {[dict exists $shapes $layer]} {set gates [concat $gates [dict get $shapes $layer]]}
    }
    foreach layer {ndiff pdiff hvndiff hvpdiff ndiffc pdiffc hvndiffc hvpdiffc} {
        if {[dict exists $shapes $layer]} {set diffusion [concat $diffusion [dict get $shapes $layer]]}
    }
    foreach layer {ndiffc pdiffc hvndiffc hvpdiffc} {
        if {[dict exists $shapes $layer]} {set contacts [concat $contacts [dict get $shapes $layer]]}
    }
    # group the contacts into source and drain columns
    set columns [dict create]
    foreach r $contacts {
        set key [format %.3f [expr {([lindex $r 0] + [lindex $r 2]) / 2}]]
        dict lappend columns $key $r
    }
    set column_list {}
    foreach key [lsort -real [dict keys $columns]] {
        set column_bounds [bounds [dict get $columns $key]]
        lappend column_list [list $key [lindex $column_bounds 1] [lindex $column_bounds 3]]
    }
    if {[llength $column_list] != $nf + 1} {error "$cell: [llength $column_list] contact columns for $nf fingers"}
    dict set cell_info $cell [dict create bbox [bounds $all] gates [lsort -real -index 0 $gates] \
        diffusion [bounds $diffusion] columns $column_list]
    return $cell
}

# place a transistor with its diffusion's lower left corner at x y
# Returns the terminals as x, y, net, layer; columns alternate drain and source from the left.
proc place_transistor {device x y} {
    global cell_info instance_count flipped centred
    lassign $device name model w l nf drain gate source
    set flip [expr {$name in $flipped}]
    set centre [expr {$name in $centred}]
    if {($flip || $centre) && $nf != 1} {error "$name: only a single finger can be flipped or contacted in the middle"}
    set cell [transistor_cell $model $w $l $nf]
    set info [dict get $cell_info $cell]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
    set ox [expr {$x - $dx1}]
    set oy [expr {$y - $dy1}]
    box_um [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx1}] [expr {$oy + $by1}]
    getcell $cell
    dict incr instance_count $name
    identify ${name}_[dict get $instance_count $name]
    set terminals {}

    # tap each source and drain column
    # Narrow columns get more first metal to meet its minimum area. A flipped device has its drain on the right.
    set index 0
    set columns [dict get $info columns]
    if {$flip} {set columns [lreverse $columns]}
    foreach column $columns {
        lassign $column cx cy1 cy2
        set cx [expr {$ox + $cx}]
        set cy1 [expr {$oy + $cy1}]
        set cy2 [expr {$oy + $cy2}]
        if {$cy2 - $cy1 < 0.3} {paint_um m1 [expr {$cx - 0.15}] [expr {$cy1 - 0.2}] [expr {$cx + 0.15}] [expr {$cy2 + 0.05}]}
        lappend terminals [list $cx [expr {($cy1 + $cy2) / 2}] [expr {$index % 2 ? $source : $drain}] m2]
        incr index
    }

    # join the gates with a poly bar and contact it at the left, the right or the middle
    # Contacting a switch between twins in its middle keeps its gate as far from one twin as from the
    # other: at the left, 0.78 fF of ph1 went to g1_p and 0.13 fF to g1_n.
    set bar [expr {$oy + $dy2 + 0.3}]
    foreach g [dict get $info gates] {
        lassign $g gx1 gy1 gx2 gy2
        paint_um poly [expr {$ox + $gx1}] [expr {$oy + $gy2}] [expr {$ox + $gx2}] [expr {$bar + 0.3}]
    }
    set first [lindex [dict get $info gates] 0]
    set last [lindex [dict get $info gates] end]
    if {$centre} {
        set px [expr {$ox + ([lindex $first 0] + [lindex $first 2]) / 2}]
        paint_um poly [expr {$ox + [lindex $first 0]}] [expr {$bar - 0.03}] [expr {$ox + [lindex $first 2]}] [expr {$bar + 0.33}]
    } elseif {$flip} {
        set px [expr {$ox + $dx2 + 0.5}]
        paint_um poly [expr {$ox + [lindex $first 0]}] [expr {$bar - 0.03}] [expr {$px + 0.18}] [expr {$bar + 0.33}]
    } else {
        set px [expr {$x - 0.5}]
        paint_um poly [expr {$px - 0.18}] [expr {$bar - 0.03}] [expr {$ox + [lindex $last 2]}] [expr {$bar + 0.33}]
    }
    set py [expr {$bar + 0.15}]
    paint_um m1 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.6}]
    paint_um pc [expr {$px - 0.08}] [expr {$py - 0.08}] [expr {$px + 0.08}] [expr {$py + 0.08}]
    paint_um via1 [expr {$px - 0.1}] [expr {$py + 0.3}] [expr {$px + 0.1}] [expr {$py + 0.5}]
    lappend terminals [list $px [expr {$py + 0.4}] $gate m2]
    return [list $terminals [expr {$ox + $dx2}] [expr {$py + 0.6}] [expr {$oy + $dy2}]]
}

# place a capacitor unit at x y
# The top plate leaves upwards through TopMetal1 and a TopVia1 onto Metal5; the bottom plate through a
# Via4 under its own corner. Both reach the channel above on Metal4.
proc place_capacitor {device x y} {
    global unit_size plate_inset top_via top_via_cover top_metal_space instance_count
    lassign $device name kind top bottom
    box_um $x $y $x $y
    getcell hpf_unit
    dict incr instance_count $name
    identify ${name}_[dict get $instance_count $name]
    set cx [expr {$x + $unit_size / 2}]
    set vy [expr {$y + $unit_size + $top_metal_space + 0.7}]
    paint_um m5 [expr {$cx - 0.6}] [expr {$vy - 0.6}] [expr {$cx + 0.6}] [expr {$vy + 1.6}]
    paint_um via5 [expr {$cx - $top_via / 2}] [expr {$vy - $top_via / 2}] [expr {$cx + $top_via / 2}] [expr {$vy + $top_via / 2}]
    paint_um m6 [expr {$cx - 0.82}] [expr {$y + $unit_size - $plate_inset - 1.0}] [expr {$cx + 0.82}] \
        [expr {$vy + $top_via / 2 + $top_via_cover}]
    paint_um via4 [expr {$cx - 0.1}] [expr {$vy + 1.0}] [expr {$cx + 0.1}] [expr {$vy + 1.2}]
    set bx [expr {$x + 2.0}]
    set by [expr {$y + $unit_size - 0.6}]
    paint_um via4 [expr {$bx - 0.1}] [expr {$by - 0.1}] [expr {$bx + 0.1}] [expr {$by + 0.1}]
    set terminals [list [list $cx [expr {$vy + 1.1}] $top m4] [list $bx $by $bottom m4]]
    return [list $terminals [expr {$x + $unit_size}] [expr {$vy + 1.6}] [expr {$y + $unit_size}]]
}

# draw one row, its taps and its channel; returns the next row's base and the tracks used
proc draw_row {row x0 y0} {
    global device_gap device_lift track_pitch track_width via_size channel_gap spine_x twins twins_first shield_ys
    set rest [lassign $row well bulk]
    set terminals {}
    set cursor [expr {$x0 + 1.6}]
    set top $y0
    set device_top $y0
    set previous ""

    # place the devices from the left
    foreach device $rest {
        set model [lindex $device 1]
        if {$previous ne "" && $previous ne $model} {set cursor [expr {$cursor + 1.0}]}
        set previous $model
        if {$well eq "c"} {
            lassign [place_capacitor $device $cursor [expr {$y0 + 0.5}]] found right high device_high
            set cursor [expr {$right + 4.0}]
        } else {
            lassign [place_transistor $device $cursor [expr {$y0 + $device_lift}]] found right high device_high
            set cursor [expr {$right + $device_gap}]
        }
        set terminals [concat $terminals $found]
        set top [expr {max($top, $high)}]
        set device_top [expr {max($device_top, $device_high)}]
    }
    set x1 [expr {$cursor - $device_gap + 0.5}]

    # tap the substrate or the well along the bottom
    if {$well ne "c"} {
        set diffusion [expr {$well eq "p" ? "nsd" : "psd"}]
        set contact [expr {$well eq "p" ? "nsc" : "psc"}]
        paint_um $diffusion $x0 $y0 $x1 [expr {$y0 + 0.6}]
        paint_um $contact [expr {$x0 + 0.2}] [expr {$y0 + 0.22}] [expr {$x1 - 0.2}] [expr {$y0 + 0.38}]
        paint_um m1 $x0 [expr {$y0 + 0.15}] $x1 [expr {$y0 + 0.45}]
        set tx [expr {$x0 + 0.4}]
        paint_um via1 [expr {$tx - 0.1}] [expr {$y0 + 0.2}] [expr {$tx + 0.1}] [expr {$y0 + 0.4}]
        lappend terminals [list $tx [expr {$y0 + 0.3}] $bulk m2]
        # The digital substrate marker gives vssd's devices their own body net, as the schematic has.
        if {$well eq "d"} {paint_um digisub [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x1 + 1.0}] [expr {$device_top + 1.5}]}
        if {$well eq "p"} {paint_um nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$device_top + 0.5}]}
    }

    # stack the tracks: bulk, singles, shield, then twins and a shield for each pair
    set shield [expr {$well eq "c" ? "vssa" : $bulk}]
    set present [lmap t $terminals {lindex $t 2}]
    set first_side {}
    set second_side {}
    set singles {}
    foreach net [concat $twins_first $present] {
        if {$net ni $present || $net eq $shield || $net in $first_side || $net in $second_side || $net in $singles} continue
        if {[dict exists $twins $net] && [dict get $twins $net] in $present} {
            lappend first_side $net
            lappend second_side [dict get $twins $net]
        } elseif {[lsearch -exact [dict values $twins] $net] >= 0 && \
                [lindex [dict keys $twins] [lsearch -exact [dict values $twins] $net]] in $present} {
            continue
        } else {
            lappend singles $net
        }
    }
    set order [concat [list $shield] $singles [list $shield]]
    foreach net $first_side twin $second_side {lappend order $net $twin $shield}
    set channel [expr {$top + 1.0}]
    set tracks [dict create]
    set shields {}
    set index 0
    foreach net $order {
        set track_y [expr {$channel + $index * $track_pitch + $track_width / 2}]
        if {[dict exists $tracks $net]} {lappend shields $track_y} else {dict set tracks $net $track_y}
        incr index
    }
    set reach [dict create $shield [list $x0 $x1]]

    # rise from each terminal to its track
    set half [expr {$via_size / 2}]
    foreach t $terminals {
        lassign $t tx ty net layer
        set track_y [dict get $tracks $net]
        if {$layer eq "m2"} {
            paint_um m2 [expr {$tx - 0.1}] [expr {$ty - 0.15}] [expr {$tx + 0.1}] [expr {$track_y + 0.15}]
            paint_um via2 [expr {$tx - $half}] [expr {$track_y - $half}] [expr {$tx + $half}] [expr {$track_y + $half}]
        } else {
            paint_um m4 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$track_y + 0.2}]
            paint_um via3 [expr {$tx - $half}] [expr {$track_y - $half}] [expr {$tx + $half}] [expr {$track_y + $half}]
        }
        dict lappend reach $net $tx
    }

    # find how far the channel's tracks run
    set span [list $x0 $x1 [dict get $spine_x $shield]]
    dict for {net xs} $reach {
        set span [concat $span $xs]
        if {[dict exists $spine_x $net]} {lappend span [dict get $spine_x $net]}
    }

    # run the shields as far as the tracks
    # Shields that stopped at the row's end left twins of neighbouring pairs 1.2 um apart on their way
    # to the spines: 6.8 fF from c1_n to g1_p against 0.1 fF from c1_p to g1_n.
    foreach track_y $shields {
        paint_um m3 [expr {[tcl::mathfunc::min {*}$span] - 0.3}] [expr {$track_y - $track_width / 2}] \
            [expr {[tcl::mathfunc::max {*}$span] + 0.3}] [expr {$track_y + $track_width / 2}]
        set sx [dict get $spine_x $shield]
        paint_um via3 [expr {$sx - $half}] [expr {$track_y - $half}] [expr {$sx + $half}] [expr {$track_y + $half}]
        dict lappend shield_ys $shield $track_y
    }

    # run each track to its spine, if it has one
    # Twins' tracks span the same stretch, so each lies beside its shield as far as the other: outp's
    # track in the sense capacitors' channel ran 61 um further than outn's.
    set partner [dict create]
    foreach net $first_side twin $second_side {
        dict set partner $net $twin
        dict set partner $twin $net
    }
    # Single nets' tracks span the channel as the shields do, so that they cross every rise to a twin's
    # track: ph1e's track began at Sc2ar's gate and crossed the rises to a2_n but not those to a2_p.
    dict for {net track_y} $tracks {
        if {[dict exists $partner $net]} {
            set xs {}
            foreach member [list $net [dict get $partner $net]] {
                set xs [concat $xs [dict get $reach $member]]
                if {[dict exists $spine_x $member]} {lappend xs [dict get $spine_x $member]}
            }
        } else {
            set xs $span
        }
        paint_um m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$track_y - $track_width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$track_y + $track_width / 2}]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            paint_um via3 [expr {$sx - $half}] [expr {$track_y - $half}] [expr {$sx + $half}] [expr {$track_y + $half}]
        }
        box_um [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$track_y - $track_width / 2}] \
            [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {$track_y + $track_width / 2}]
        label $net c m3
    }
    set next [expr {$channel + [llength $order] * $track_pitch + $channel_gap}]
    return [list $next $tracks $x1]
}

if {[catch {
    puts "hpf: drawing $gds_path"
    set cell_info [dict create]
    set instance_count [dict create]
    set shield_ys [dict create]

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

    # count the channels each net reaches
    foreach row $rows {
        set seen {}
        foreach device [lrange $row 2 end] {
            set nets [expr {[lindex $device 1] eq "cap" ? [lrange $device 2 3] : [lrange $device 5 7]}]
            foreach net [concat [lindex $row 1] $nets] {
                if {$net ni $seen} {lappend seen $net; dict incr channels $net}
            }
        }
    }

    # give a spine to every net that leaves its channel, meets an array or is a port
    dict for {net count} $channels {
        if {($count > 1 || $net in $ports) && $net ni $spines_left && $net ni $spines_right} {
            error "$net leaves its channel but has no place among the spines"
        }
    }
    set left [lmap net $spines_left {
        expr {$net eq "shield" || [dict exists $channels $net] || $net in $buses_cin_cf ? $net : [continue]}
    }]
    set right [lmap net $spines_right {
        expr {$net eq "shield" || [dict exists $channels $net] || $net in $ports ? $net : [continue]}
    }]

    # name each shield spine apart
    set count 0
    set left [lmap net $left {expr {$net eq "shield" ? "spine_shield_[incr count]" : $net}}]
    set right [lmap net $right {expr {$net eq "shield" ? "spine_shield_[incr count]" : $net}}]
    set middle_left [expr {[lindex $size_a 2] + 4.0}]
    set spine_x [dict create]
    set index 0
    foreach net $left {
        dict set spine_x $net [expr {$middle_left + $index * $spine_pitch}]
        incr index
    }
    set rows_left [expr {$middle_left + $index * $spine_pitch + 2.0}]
    set rows_right [expr {$rows_left + $row_width}]
    set index 0
    foreach net $right {
        dict set spine_x $net [expr {$rows_right + 2.0 + $index * $spine_pitch}]
        incr index
    }
    set middle_right [expr {$rows_right + 2.0 + $index * $spine_pitch + 2.0}]

    # draw the rows from the bottom
    set y 0.0
    set row_tracks {}
    foreach row $rows {
        lassign [draw_row $row $rows_left $y] y tracks x1
        if {$x1 > $rows_right} {error [format "row [llength $row_tracks] ends at %.1f, past %.1f um" $x1 $rows_right]}
        lappend row_tracks $tracks
    }
    puts [format "hpf: %d rows between x = %.1f and %.1f, up to y = %.1f um" [llength $rows] $rows_left $rows_right $y]
    puts "hpf: [llength $left] spines on the left, [llength $right] on the right"

    # draw CG and C1 on the right
    set buses_width [expr {[llength $buses_cg_c1] * $bus_pitch + $bus_pitch}]
    set size_b [draw_cluster cg_c1 $map_cg_c1 $legend_cg_c1 $buses_cg_c1 [expr {$middle_right + $buses_width}] 0 left]

    # give each fan its stretch
    # Twins span the same stretch, the one whose spine is nearer running on past it, so both cross the
    # same spines and run beside the same shields; each shield spans the fans beside it. Unshielded,
    # g1_p's fan lay beside sum_n's: 13.4 fF between them against 0.5 fF from g1_n to sum_p.
    set fans {}
    foreach {buses bus_x} [list [lindex $size_a 4] [lindex $size_a 3] [lindex $size_b 4] [lindex $size_b 3]] {
        foreach net $buses {
            set bx [expr {[dict get $bus_x $net] + $bus_width / 2}]
            set xs [list $bx]
            if {![string match shield_* $net]} {
                set twin [twin_of $net]
                lappend xs [dict get $spine_x $net]
                if {$twin in $buses} {lappend xs [expr {[dict get $bus_x $twin] + $bus_width / 2}] [dict get $spine_x $twin]}
            }
            lappend fans [list $net $bx [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
        }
    }
    for {set level 0} {$level < [llength $fans]} {incr level} {
        lassign [lindex $fans $level] net bx from to
        if {![string match shield_* $net]} continue
        foreach neighbour [list [expr {$level - 1}] [expr {$level + 1}]] {
            if {$neighbour < 0 || $neighbour >= [llength $fans]} continue
            set from [expr {min($from, [lindex $fans $neighbour 2])}]
            set to [expr {max($to, [lindex $fans $neighbour 3])}]
        }
        lset fans $level [list $net $bx $from $to]
    }

    # fan the array buses out below the arrays to their spines
    set half [expr {$via_size / 2}]
    set level 0
    foreach fan $fans {
        lassign $fan net bx from to
        set fy [expr {-8.0 - $level * $fan_pitch}]
        paint_um m3 [expr {$bx - $bus_width / 2}] [expr {$fy - 0.5}] [expr {$bx + $bus_width / 2}] -6.0
        paint_um m4 [expr {$bx - 0.3}] [expr {$fy - 0.3}] [expr {$bx + 0.3}] [expr {$fy + 0.3}]
        paint_um via3 [expr {$bx - $half}] [expr {$fy - $half}] [expr {$bx + $half}] [expr {$fy + $half}]
        paint_um via4 [expr {$bx - $half}] [expr {$fy - $half}] [expr {$bx + $half}] [expr {$fy + $half}]
        paint_um m5 $from [expr {$fy - $fan_width / 2}] $to [expr {$fy + $fan_width / 2}]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            paint_um via4 [expr {$sx - $half}] [expr {$fy - $half}] [expr {$sx + $half}] [expr {$fy + $half}]
            dict lappend spine_ys $net $fy
        }
        incr level
    }
    set bottom [expr {-8.0 - $level * $fan_pitch - 1.0}]

    # draw the spines over every track they serve
    foreach tracks $row_tracks {
        dict for {net track_y} $tracks {
            if {[dict exists $spine_x $net]} {dict lappend spine_ys $net $track_y}
        }
    }
    dict for {net ys} $shield_ys {
        foreach y $ys {dict lappend spine_ys $net $y}
    }

    # stretch each twin's spine as far as the other's
    foreach {net twin} $twins {
        if {[dict exists $spine_ys $net] && [dict exists $spine_ys $twin]} {
            set both [concat [dict get $spine_ys $net] [dict get $spine_ys $twin]]
            dict set spine_ys $net $both
            dict set spine_ys $twin $both
        }
    }

    # stretch each shield spine beside its neighbours and down to a vssa strap below the ports
    set strap [expr {$bottom - 1.5}]
    foreach side [list $left $right] {
        for {set index 0} {$index < [llength $side]} {incr index} {
            set net [lindex $side $index]
            if {![string match spine_shield_* $net]} continue
            set ys [list $strap]
            foreach neighbour [list [lindex $side [expr {$index - 1}]] [lindex $side [expr {$index + 1}]]] {
                if {[dict exists $spine_ys $neighbour]} {set ys [concat $ys [dict get $spine_ys $neighbour]]}
            }
            dict set spine_ys $net $ys
        }
    }
    dict lappend spine_ys vssa $strap
    set strap_xs [lmap net [concat $left $right] {
        expr {[string match spine_shield_* $net] || $net eq "vssa" ? [dict get $spine_x $net] : [continue]}
    }]
    paint_um m5 [expr {[tcl::mathfunc::min {*}$strap_xs] - 0.3}] [expr {$strap - $fan_width / 2}] \
        [expr {[tcl::mathfunc::max {*}$strap_xs] + 0.3}] [expr {$strap + $fan_width / 2}]
    foreach sx $strap_xs {
        paint_um via4 [expr {$sx - $half}] [expr {$strap - $half}] [expr {$sx + $half}] [expr {$strap + $half}]
    }

    # draw the spines
    dict for {net sx} $spine_x {
        set ys [dict get $spine_ys $net]
        if {$net in $ports} {lappend ys $bottom}
        paint_um m4 [expr {$sx - $spine_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$sx + $spine_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }

    # label the ports at the bottom edge
    foreach net $ports {
        set sx [dict get $spine_x $net]
        box_um [expr {$sx - $spine_width / 2}] [expr {$bottom - 0.3}] [expr {$sx + $spine_width / 2}] [expr {$bottom + 0.7}]
        label $net s m4
        select area label
        port make
        select clear
    }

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
