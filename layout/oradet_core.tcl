# ORADET sensor core layout

# Line stage devices, starving widths are totals over both fingers
set stage_ps_w 6.0
set stage_ps_l 0.25
set stage_ns_w 6.0
set stage_ns_l 0.25
set stage_starve_nf 2
set stage_p_w 1.0
set stage_p_l 0.15
set stage_n_w 0.84
set stage_n_l 0.25

# Line output buffers and the dummy on out, all one size
set buffer_p_w 1.68
set buffer_n_w 1.2
set buffer_l 0.15

# Filter resistor, fixed part and binary sections as fingers of one length
set rfilt_l 0.15
set rfilt_fixed_finger 5.4
set rfilt_fixed_nf 9
set rfilt_section_finger 5.5
set rfilt_section_nf {16 8 4 2}

# Filter resistor gate divider and bit drivers
# Each diode is drawn as twenty 12.5 um devices in parallel, which keeps the
# gate block about 44 um tall.
set rfilt_diode_w 250.0
set rfilt_diode_l 0.25
set rfilt_diode_split 20
set rfilt_divider_top_l 5.75
set rfilt_divider_bottom_l 23
set rfilt_driver_w 0.42
set rfilt_driver_l 0.15

# Precharge switches and step bypass
set precharge_finger 4.5
set precharge_nf 16
set bypass_finger 3.75
set bypass_nf 16
set switch_l 0.15

# Poly resistor lengths in um
set step_l 1.58
set sink_cdl_l 50
set sink_vdl_l 50
set bias_r_l 30

# Bias devices
set bias_diode_w 1.0
set bias_diode_l 0.25
set bias_mirror_n_w 1.0
set bias_mirror_n_l 1.0
set bias_mirror_p_w 0.9
set bias_mirror_p_l 0.25
set bias_cap_w 4.0
set bias_cap_l 2.0

# Arbiter output trims, um of met3 track added at the outer end
# Wire inside the split and the StrongARM shifts each sampler's threshold,
# and the clock input's track is longer than the data input's. The trims
# load the line outputs until both thresholds match the schematic at tt.
set output_trim {cdl 0 vdl 25.0 cdlb 0 vdlb 0}

set lines_count 12
set out_dir build/layout

# Set up the cell
drc off
snap internal
units internal
cellname rename (UNNAMED) oradet_core
box values 0 0 0 0

# ---------------------------------------------------------------- drawing helpers
# Convert microns to internal units (5 nm)
proc u {x} {return [expr {int(round($x * 200.0))}]}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc hwire {layer xa xb y width} {
    set half [expr {$width / 2}]
    rect $layer $xa [expr {$y - $half}] $xb [expr {$y + $width - $half}]
}

proc vwire {layer x ya yb width} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $ya [expr {$x + $width - $half}] $yb
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $size - $half}] [expr {$y + $size - $half}]
}

# Vias with their landing pads, centred on x y
proc mcon {x y} {
    square mcon $x $y 34
    rect metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

proc via1 {x y} {
    square via1 $x $y 52
    square metal1 $x $y 64
    square metal2 $x $y 64
}

proc via2 {x y} {
    square via2 $x $y 56
    rect metal2 [expr {$x - 32}] [expr {$y - 40}] [expr {$x + 32}] [expr {$y + 40}]
    square metal3 $x $y 68
}

proc via3 {x y} {
    square via3 $x $y 64
    square metal3 $x $y 76
    square metal4 $x $y 76
}

proc stack12 {x y} {via1 $x $y; via2 $x $y}

# Via arrays over a rectangle, for the wide current paths
proc via1_area {x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    rect metal2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 10}] [expr {$y0 + 10}] [expr {$x1 - 10}] [expr {$y1 - 10}]
}

proc via2_area {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 10}] [expr {$y0 + 10}] [expr {$x1 - 10}] [expr {$y1 - 10}]
}

proc via3_area {x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    rect metal4 $x0 $y0 $x1 $y1
    rect via3 [expr {$x0 + 8}] [expr {$y0 + 8}] [expr {$x1 - 8}] [expr {$y1 - 8}]
}

proc via4_area {x0 y0 x1 y1} {
    rect metal4 $x0 $y0 $x1 $y1
    rect metal5 $x0 $y0 $x1 $y1
    rect via4 [expr {$x0 + 26}] [expr {$y0 + 26}] [expr {$x1 - 26}] [expr {$y1 - 26}]
}

proc up_to_m4 {x0 y0 x1 y1} {
    via2_area $x0 $y0 $x1 $y1
    via3_area $x0 $y0 $x1 $y1
}

# Bounding box of one layer's paint under a box, empty when none
proc layer_box {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[lindex $found 2] - [lindex $found 0] <= 1} {return {}}
    return $found
}

# Place one generator device centred on cx cy and read back its terminals
# A centre x given as {left X} or {right X} puts that edge at X instead
proc device {kind name cx cy params} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    lassign [box values] x0 y0 x1 y1
    if {[llength $cx] == 2} {
        set half [expr {($x1 - $x0) / 2}]
        set cx [expr {[lindex $cx 0] eq "left" ? [lindex $cx 1] + $half : [lindex $cx 1] - $half}]
    }
    set dx [expr {$cx - ($x0 + $x1) / 2}]
    set dy [expr {$cy - ($y0 + $y1) / 2}]
    select cell $name
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
    set bbox [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    set ring [layer_box locali {*}$bbox]
    set info [dict create bbox $bbox ring $ring kind $kind]
    if {[string match *res* $kind]} {
        lassign $ring rx0 ry0 rx1 ry1
        set mid [expr {($ry0 + $ry1) / 2}]
        dict set info top [layer_box metal1 $rx0 $mid $rx1 $ry1]
        dict set info bottom [layer_box metal1 $rx0 $ry0 $rx1 $mid]
        return $info
    }
    set nf [dict get $params nf]
    set info [read_mos $info $nf]

    # Align the diffusion, not the outline, on cy
    lassign [lindex [dict get $info strips] 0] - sy0 - sy1
    set shift [expr {$cy - ($sy0 + $sy1) / 2}]
    if {$shift != 0} {
        select cell $name
        if {$shift > 0} {move n $shift} else {move s [expr {-$shift}]}
        select clear
        set bbox [dict get $info bbox]
        dict set info bbox [list [lindex $bbox 0] [expr {[lindex $bbox 1] + $shift}] [lindex $bbox 2] [expr {[lindex $bbox 3] + $shift}]]
        dict set info ring [layer_box locali {*}[dict get $info bbox]]
        set info [read_mos $info $nf]
    }
    return $info
}

proc read_mos {info nf} {
    set ring [dict get $info ring]
    lassign $ring rx0 ry0 rx1 ry1
    lassign [layer_box pdiff,ndiff,pdiffc,ndiffc $rx0 $ry0 $rx1 $ry1] - dy0 - dy1
    set my [expr {($dy0 + $dy1) / 2}]
    lassign [layer_box metal1 $rx0 [expr {$my - 1}] $rx1 [expr {$my + 1}]] a - b -
    lassign [layer_box metal1 $a $ry0 [expr {$a + 10}] $ry1] - sy0 - sy1
    set pitch [expr {($b - $a - 46) / double($nf)}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {int(round($a + $i * $pitch))}]
        lappend strips [list $sx $sy0 [expr {$sx + 46}] $sy1]
    }
    dict set info strips $strips
    dict set info cy $my
    dict set info top [layer_box metal1 $rx0 [expr {$sy1 + 4}] $rx1 $ry1]
    dict set info bottom [layer_box metal1 $rx0 $ry0 $rx1 [expr {$sy0 - 4}]]
    return $info
}

proc strip_x {dev i} {
    lassign [lindex [dict get $dev strips] $i] x0 - x1 -
    return [expr {($x0 + $x1) / 2}]
}
proc strip_y {dev i} {
    lassign [lindex [dict get $dev strips] $i] - y0 - y1
    return [list $y0 $y1]
}
proc strip_height {dev} {
    lassign [strip_y $dev 0] y0 y1
    return [expr {$y1 - $y0}]
}
proc pad_centre {dev side} {
    lassign [dict get $dev $side] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}
proc width_of {dev} {lassign [dict get $dev bbox] x0 - x1 -; return [expr {$x1 - $x0}]}
proc height_of {dev} {lassign [dict get $dev bbox] - y0 - y1; return [expr {$y1 - $y0}]}

# Single fingers get one gate contact, so no stray pad is left below
proc mos {type w l {nf 1}} {
    if {$nf == 1 && $type eq "p_down"} {return [list w $w l $l nf 1 topc 0]}
    if {$nf == 1} {return [list w $w l $l nf 1 botc 0]}
    return [list w $w l $l nf $nf]
}

proc bridge {da ia db ib cy height} {
    hwire metal1 [strip_x $da $ia] [strip_x $db $ib] $cy $height
}

# Rise from met1 to a met3 track, nfets on met2 and pfets on met4, so the
# two rows never meet in the channel
proc riser {type x y track} {
    via1 $x $y
    if {$type eq "n"} {
        vwire metal2 $x $y $track 64
        via2 $x $track
    } else {
        via2 $x $y
        rect metal3 [expr {$x - 38}] [expr {$y - 65}] [expr {$x + 38}] [expr {$y + 65}]
        via3 $x $y
        vwire metal4 $x $y $track 64
        via3 $x $track
    }
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {lappend result $item}
    }
    return $result
}

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}

# ---------------------------------------------------------------- delay lines
# Rows from the top: CDL stage 1, VDL stage 1, ... then the output stage.
# Each row runs left to right from the line supply to VSSV. The joints of
# the switching pair are met1 bridges, and those of the two finger starving
# devices hop over their outer strips on met2.

proc row_y {row_index} {
    global row_pitch lines_count middle_gap
    set cy [expr {-$row_index * $row_pitch}]
    if {$row_index >= $lines_count} {set cy [expr {$cy - $middle_gap}]}
    return $cy
}

proc line_stage_rows {} {
    global lines_count rows row_pitch slot_gap_pn slot_p slot_n slot_end
    global stage_ps_w stage_ps_l stage_ns_w stage_ns_l stage_starve_nf stage_p_w stage_p_l stage_n_w stage_n_l
    set stage_ps [mos p [expr {$stage_ps_w / $stage_starve_nf}] $stage_ps_l $stage_starve_nf]
    set stage_ns [mos n [expr {$stage_ns_w / $stage_starve_nf}] $stage_ns_l $stage_starve_nf]
    set stage_p [mos p $stage_p_w $stage_p_l]
    set stage_n [mos n $stage_n_w $stage_n_l]

    # Measure the starving pfet to fix the row pitch
    # Rows stand 1.3 um apart, the well spacing between the two line supplies.
    set probe [device pfet_01v8 probe_ps {left 0} 0 $stage_ps]
    set row_pitch [expr {[height_of $probe] + [u 1.3]}]
    select cell probe_ps
    delete

    # Place both lines, stage by stage
    set row_index 0
    for {set k 1} {$k <= $lines_count} {incr k} {
        foreach line {cdl vdl} {
            set cy [row_y $row_index]
            set tag ${line}_$k
            set ps [device pfet_01v8 ${tag}_ps {left 0} $cy $stage_ps]
            set x [lindex [dict get $ps bbox] 2]
            set p [device pfet_01v8 ${tag}_p [list left $x] $cy $stage_p]
            set x [expr {[lindex [dict get $p bbox] 2] + $slot_gap_pn}]
            set n [device nfet_01v8 ${tag}_n [list left $x] $cy $stage_n]
            set x [expr {[lindex [dict get $n bbox] 2] + [u 0.3]}]
            set ns [device nfet_01v8 ${tag}_ns [list left $x] $cy $stage_ns]
            set slot_p [lindex [dict get $p bbox] 0]
            set slot_n [lindex [dict get $n bbox] 0]
            set slot_end [lindex [dict get $ns bbox] 2]
            dict set rows $row_index [dict create line $line k $k type stage cy $cy ps $ps p $p n $n ns $ns]
            incr row_index
        }
    }
}

# Join a two finger device's outer strips on met2 below the middle, and its
# middle strip to a neighbour's strip on met2 above the middle
proc two_finger_joins {dev neighbour strip cy} {
    set outer_y [expr {$cy - [u 0.6]}]
    set middle_y [expr {$cy + [u 0.2]}]
    via1 [strip_x $dev 0] $outer_y
    via1 [strip_x $dev 2] $outer_y
    hwire metal2 [strip_x $dev 0] [strip_x $dev 2] $outer_y 64
    via1 [strip_x $dev 1] $middle_y
    via1 [strip_x $neighbour $strip] $middle_y
    hwire metal2 [strip_x $dev 1] [strip_x $neighbour $strip] $middle_y 64
}

# The gate pads of two fingers alternate bottom and top. Carry the bottom
# pad across under the middle strip and lift both to met3 at the top pad's x,
# each through a via clear of the strip ends.
proc two_finger_gates {dev} {
    lassign [dict get $dev top] tx0 ty0 tx1 ty1
    lassign [dict get $dev bottom] bx0 by0 bx1 by1
    set x [expr {($tx0 + $tx1) / 2}]
    rect metal1 $bx0 $by0 $tx1 $by1
    set low [expr {$by0 - [u 0.3]}]
    set high [expr {$ty1 + [u 0.3]}]
    vwire metal1 $x [expr {$low - 32}] $by1 58
    vwire metal1 $x $ty0 [expr {$high + 32}] 58
    stack12 $x $low
    stack12 $x $high
    return [list $x $low $high]
}

# Wire one row and remember where its input and output land
proc wire_line_row {row_index} {
    global rows vcdl_x vvdl_x vssv_x hop_x
    set row [dict get $rows $row_index]
    set cy [dict get $row cy]
    set line [dict get $row line]
    set p [dict get $row p]
    set n [dict get $row n]
    set bus_x [expr {$line eq "cdl" ? $vcdl_x : $vvdl_x}]

    # Connect the supply end and the ring of the first pfet
    if {[dict get $row type] eq "stage"} {
        set first [dict get $row ps]
        set last [dict get $row ns]
        two_finger_joins $first $p 0 $cy
        two_finger_joins $last $n 1 $cy
    } else {
        set first $p
        set last $n
    }
    # Stage supply stub: 1 um met1, 2.5 um to the vcdl bus or 5.5 um to the
    # vvdl bus, 0.3 or 0.7 ohm at one stage's share of the line current
    set supply_h [expr {max(80, min([strip_height $first], [u 1.0]))}]
    hwire metal1 $bus_x [strip_x $first 0] $cy $supply_h
    mcon [expr {[lindex [dict get $first ring] 0] + 17}] $cy
    via1_area [expr {$bus_x - 40}] [expr {$cy - $supply_h / 2}] [expr {$bus_x + 40}] [expr {$cy + $supply_h / 2}]
    via2_area [expr {$bus_x - 40}] [expr {$cy - $supply_h / 2}] [expr {$bus_x + 40}] [expr {$cy + $supply_h / 2}]

    # Connect VSSV and the ring of the last nfet
    set ground_h [expr {max(80, min([strip_height $last], [u 1.0]))}]
    set last_strip [expr {[llength [dict get $last strips]] - 1}]
    hwire metal1 [strip_x $last $last_strip] $vssv_x $cy $ground_h
    mcon [expr {[lindex [dict get $last ring] 2] - 17}] $cy
    via1_area [expr {$vssv_x - 40}] [expr {$cy - $ground_h / 2}] [expr {$vssv_x + 40}] [expr {$cy + $ground_h / 2}]
    via2_area [expr {$vssv_x - 40}] [expr {$cy - $ground_h / 2}] [expr {$vssv_x + 40}] [expr {$cy + $ground_h / 2}]

    # Output bridge between the switching pair, left off the track on the dummy
    bridge $p 1 $n 0 $cy 64
    set x [set hop_x($line)]
    if {[dict get $row k] ne "d"} {via1 $x $cy}
    dict set rows $row_index out_y $cy

    # Input bar over both gates, lifted clear of the output via
    lassign [pad_centre $p top] pgx pgy
    lassign [pad_centre $n top] ngx ngy
    set in_y [expr {max([lindex [dict get $p top] 3], [lindex [dict get $n top] 3]) + [u 0.35]}]
    vwire metal1 $pgx $pgy [expr {$in_y + 23}] 58
    vwire metal1 $ngx $ngy [expr {$in_y + 23}] 58
    hwire metal1 [expr {$pgx - 29}] [expr {$ngx + 29}] $in_y 46
    via1 $x $in_y
    dict set rows $row_index in_y $in_y
    if {[dict get $row k] eq "d"} {dict set rows $row_index out_y $in_y}

    # Starving gates onto the bias tracks
    if {[dict get $row type] eq "stage"} {
        dict set rows $row_index vbp_tap [two_finger_gates [dict get $row ps]]
        dict set rows $row_index vbn_tap [two_finger_gates [dict get $row ns]]
    }
}

# Bias tracks on met3 through every stage row
proc bias_tracks {} {
    global rows lines_count track_x
    set first_stage [dict get $rows 0]
    set last_stage [dict get $rows [expr {2 * $lines_count - 1}]]
    foreach name {vbp vbn} {
        lassign [dict get $first_stage ${name}_tap] x - y1
        lassign [dict get $last_stage ${name}_tap] - y0 -
        vwire metal3 $x [expr {$y0 - 34}] [expr {$y1 + 34}] 68
        set track_x($name) $x
    }
}

# Output stage: two equal buffers in series and a dummy input on out, each
# a row in the slots of the switching pair, then the complementary outputs
# taken from the second buffers' input bars
proc output_stage {} {
    global rows lines_count slot_p slot_n buffer_p_w buffer_n_w buffer_l
    global track_x hop_pitch complement_x column_bottom

    # Place and wire the buffer rows
    set row_index [expr {2 * $lines_count}]
    foreach k {a b d} {
        foreach line {cdl vdl} {
            set cy [row_y $row_index]
            set tag ${line}_$k
            set p [device pfet_01v8 ${tag}_p [list left $slot_p] $cy [mos p $buffer_p_w $buffer_l]]
            set n [device nfet_01v8 ${tag}_n [list left $slot_n] $cy [mos n $buffer_n_w $buffer_l]]
            dict set rows $row_index [dict create line $line k $k type buffer cy $cy p $p n $n]
            wire_line_row $row_index
            if {$k eq "b"} {set second_of($line) $row_index}
            incr row_index
        }
    }
    set last_row [dict get $rows [expr {$row_index - 1}]]
    set column_bottom [expr {[lindex [dict get $last_row p bbox] 1] - [u 1.5]}]

    # Drop the complementary outputs beside the bias tracks
    set complement_x(cdl) [expr {$track_x(vbn) + $hop_pitch}]
    set complement_x(vdl) $track_x(vbn)
    foreach line {cdl vdl} {
        set row [dict get $rows $second_of($line)]
        set y [dict get $row in_y]
        set x $complement_x($line)
        hwire metal1 [lindex [pad_centre [dict get $row n] top] 0] [expr {$x + 32}] $y 46
        via1 $x $y
        vwire metal2 $x $y $column_bottom 64
    }
}

# Signal hops, each line on its own met2 track, output down to the next input
proc signal_hops {} {
    global rows hop_x column_top column_bottom
    foreach line {cdl vdl} {
        set previous_out {}
        set x $hop_x($line)
        foreach row_index [lsort -integer [dict keys $rows]] {
            set row [dict get $rows $row_index]
            if {[dict get $row line] ne $line} continue
            if {$previous_out eq ""} {
                vwire metal2 $x [dict get $row in_y] $column_top 64
            } else {
                vwire metal2 $x $previous_out [dict get $row in_y] 64
            }
            set previous_out [dict get $row out_y]
        }
        vwire metal2 $x $previous_out $column_bottom 64
    }

    # Clock into the first stage of both lines
    hwire metal2 [expr {$hop_x(cdl) - 32}] [expr {$hop_x(vdl) + 32}] [expr {$column_top - 32}] 64
}

# Line supplies and VSSV, met3 buses beside the column
# vcdl and vvdl buses: 2.4 um met3, 201 um long, 84 squares at 0.047 ohm/sq,
# 3.9 ohm end to end and about 2 ohm seen by the line current spread along
# it, 0.2 mV on each line alike
proc line_buses {} {
    global vcdl_x vvdl_x vssv_x bus_width bus_top bus_bottom column_top column_bottom
    set bus_top [expr {$column_top + [u 1.0]}]
    set bus_bottom $column_bottom
    vwire metal3 $vcdl_x $bus_bottom $bus_top $bus_width
    vwire metal3 $vvdl_x $bus_bottom $bus_top $bus_width
    vwire metal3 $vssv_x $bus_bottom $bus_top $bus_width
}

# ---------------------------------------------------------------- channel blocks
# A row of nfets below a row of pfets, with one met3 track a net between
# them. Every drain and source leaves its strip on met1 into the gap beside
# the device and rises on met2, and every gate does so from its pad.
# A device is {name n|p w l gate left right}. Wells of a pfet row are
# merged, and a ring is tied where a strip sits on the body net. A poly
# resistor {name r w l - top bottom} stands right of both rows, centred on
# the channel, and rises from its top pad on its left and from its bottom
# pad on its right.
# A mirrored block grows leftwards from x0 as the mirror image of the same
# list grown rightwards. Nets listed in equal get tracks of one span.
proc channel_block {prefix x0 y0 devices nets pbody {mirror 0} {equal {}}} {
    set pitch [u 0.8]
    set margin [u 1.0]
    set gap [u 1.6]
    set side [expr {$mirror ? "right" : "left"}]
    set placed {}
    set x(n) $x0
    set x(p) $x0
    set max_pw 0
    foreach d $devices {
        if {[lindex $d 1] eq "p"} {set max_pw [expr {max($max_pw, [lindex $d 2])}]}
    }

    # Place the nfet row, then the pfet row above the channel
    set top_n $y0
    set bottom $y0
    foreach d $devices {
        lassign $d name type w l gate left right
        if {$type ne "n"} continue
        set dev [device nfet_01v8 ${prefix}_$name [list $side $x(n)] $y0 [mos n $w $l]]
        set x(n) [next_slot $dev $gap $mirror]
        set top_n [expr {max($top_n, [lindex [dict get $dev bbox] 3])}]
        set bottom [expr {min($bottom, [lindex [dict get $dev bbox] 1])}]
        lappend placed [list $dev $d]
    }
    set channel_y0 [expr {$top_n + $margin}]
    set track 0
    foreach net $nets {
        set track_y($net) [expr {$channel_y0 + $track * $pitch}]
        incr track
    }
    set channel_y1 [expr {$channel_y0 + ($track - 1) * $pitch}]
    set yp [expr {$channel_y1 + $margin + [u [expr {$max_pw / 2.0 + 1.3}]]}]
    set p_devices {}
    foreach d $devices {
        lassign $d name type w l gate left right
        if {$type ne "p"} continue
        set dev [device pfet_01v8 ${prefix}_$name [list $side $x(p)] $yp [mos p_down $w $l]]
        set x(p) [next_slot $dev $gap $mirror]
        lappend placed [list $dev $d]
        lappend p_devices $dev
    }

    # Stand the resistors beside both rows
    set x(r) [expr {max($x(n), $x(p)) + [u 1.4]}]
    set top [expr {$yp + [u [expr {$max_pw / 2.0 + 1.3}]]}]
    foreach d $devices {
        lassign $d name type w l gate left right
        if {$type ne "r"} continue
        set kind res_high_po_[string map {. p} [format %.2f $w]]
        set cy [expr {($channel_y0 + $channel_y1) / 2}]
        set dev [device $kind ${prefix}_$name [list left $x(r)] $cy [list l $l]]
        set x(r) [next_slot $dev [expr {$gap + [u 1.4]}] 0]
        set top [expr {max($top, [lindex [dict get $dev bbox] 3])}]
        set bottom [expr {min($bottom, [lindex [dict get $dev bbox] 1])}]
        lappend placed [list $dev $d]
    }

    # Merge the pfet wells
    if {[llength $p_devices] > 0} {
        set first [dict get [lindex $p_devices 0] bbox]
        set last [dict get [lindex $p_devices end] bbox]
        set low [lindex $first 1]; set high [lindex $first 3]
        foreach dev $p_devices {
            set low [expr {min($low, [lindex [dict get $dev bbox] 1])}]
            set high [expr {max($high, [lindex [dict get $dev bbox] 3])}]
        }
        rect nwell [lindex $first 0] $low [lindex $last 2] $high
    }

    # Stubs from every terminal to its track
    foreach item $placed {
        lassign $item dev d
        lassign $d name type w l gate left right
        if {$type eq "r"} {
            lassign [dict get $dev bbox] bx0 - bx1 -
            foreach {net end sx} [list $left top [expr {$bx0 - [u 0.4]}] $right bottom [expr {$bx1 + [u 0.4]}]] {
                lassign [dict get $dev $end] - py0 - py1
                set hx [lindex [pad_centre $dev $end] 0]
                set py [expr {$end eq "top" ? $py1 - 40 : $py0 + 40}]
                via1 $hx $py
                hwire metal2 $hx $sx $py 64
                vwire metal2 $sx $py $track_y($net) 64
                via2 $sx $track_y($net)
                lappend spans($net) $sx
            }
            continue
        }
        if {$mirror} {lassign [list $right $left] left right}
        set cy [dict get $dev cy]
        lassign [dict get $dev bbox] bx0 by0 bx1 by1
        lassign [dict get $dev ring] rx0 ry0 rx1 ry1
        set body [expr {$type eq "n" ? "VSSV" : $pbody}]
        foreach {net strip sx ring_x} [list $left 0 [expr {$bx0 - [u 0.4]}] [expr {$rx0 + 17}] \
                                            $right 1 [expr {$bx1 + [u 0.4]}] [expr {$rx1 - 17}]] {
            hwire metal1 [strip_x $dev $strip] $sx $cy 64
            if {$net eq $body} {mcon $ring_x $cy}
            riser $type $sx $cy $track_y($net)
            lappend spans($net) $sx
        }
        if {$type eq "n"} {
            lassign [pad_centre $dev top] gx gy
            set vy [expr {[lindex [dict get $dev top] 3] + [u 0.3]}]
            vwire metal1 $gx $gy [expr {$vy + 32}] 58
        } else {
            lassign [pad_centre $dev bottom] gx gy
            set vy [expr {[lindex [dict get $dev bottom] 1] - [u 0.3]}]
            vwire metal1 $gx [expr {$vy - 32}] $gy 58
        }
        riser $type $gx $vy $track_y($gate)
        lappend spans($gate) $gx
    }

    # Tracks
    foreach group $equal {
        set xs {}
        foreach net $group {set xs [concat $xs $spans($net)]}
        foreach net $group {set spans($net) $xs}
    }
    set result [dict create]
    foreach net $nets {
        set xs [lsort -integer $spans($net)]
        set xa [expr {[lindex $xs 0] - 40}]
        set xb [expr {[lindex $xs end] + 40}]
        if {$xb - $xa < [u 1.0]} {
            if {$mirror} {set xa [expr {$xb - [u 1.0]}]} else {set xb [expr {$xa + [u 1.0]}]}
        }
        hwire metal3 $xa $xb $track_y($net) 80
        dict set result $net [list $xa $xb $track_y($net)]
    }
    set outer [expr {$mirror ? min($x(n), $x(p)) + $gap : max($x(n), $x(p), $x(r) - [u 1.4]) - $gap}]
    dict set result _outer $outer
    dict set result _right [expr {max($x0, $outer)}]
    dict set result _top $top
    dict set result _bottom $bottom
    return $result
}

proc next_slot {dev gap mirror} {
    lassign [dict get $dev bbox] x0 - x1 -
    return [expr {$mirror ? $x0 - $gap : $x1 + $gap}]
}

# ---------------------------------------------------------------- arbiter
# Each half holds a split, a StrongARM, a latch and the dummy loads of its
# two line outputs, the loads nearest the inner end. The rising half is the
# mirror image of the falling half about the column's output pairs, and the
# OR gate sits below the gap between them.
proc sampler_half {s clock data q} {
    return [list \
        [list ${s}dc_1 n 0.42 0.15 $clock VSSV VSSV] \
        [list ${s}dv_1 n 2 0.15 $data VSSV VSSV] \
        [list ${s}sp_n1 n 0.42 0.15 $data VSSV ${s}n1] \
        [list ${s}sp_n2 n 0.42 0.15 ${s}n1 VSSV ${s}vdlp] \
        [list ${s}sp_n3 n 0.42 0.15 VDDV ${s}n1 ${s}vdln] \
        [list ${s}sa_1 n 1 0.15 ${s}vdlp ${s}x1 ${s}t] \
        [list ${s}sa_t n 2 0.15 $clock ${s}t VSSV] \
        [list ${s}sa_2 n 1 0.15 ${s}vdln ${s}t ${s}x2] \
        [list ${s}sa_3 n 1 0.15 ${s}op ${s}x1 ${s}on] \
        [list ${s}sa_4 n 1 0.15 ${s}on ${s}x2 ${s}op] \
        [list ${s}la_i1n n 0.42 0.5 ${s}on VSSV ${s}s] \
        [list ${s}la_i2n n 0.42 0.5 ${s}op VSSV ${s}r] \
        [list ${s}la_a3 n 0.42 0.15 ${s}r VSSV $q] \
        [list ${s}la_a4 n 0.42 0.15 ${s}qb VSSV $q] \
        [list ${s}la_b3 n 0.42 0.15 ${s}s VSSV ${s}qb] \
        [list ${s}la_b4 n 0.42 0.15 $q VSSV ${s}qb] \
        [list ${s}dc_2 p 0.84 0.15 $clock VDDV VDDV] \
        [list ${s}dv_2 p 2 0.15 $data VDDV VDDV] \
        [list ${s}sp_p1 p 0.84 0.15 $data VDDV ${s}n1] \
        [list ${s}sp_p2 p 0.84 0.15 ${s}n1 VDDV ${s}vdlp] \
        [list ${s}sp_p3 p 0.84 0.15 VSSV ${s}n1 ${s}vdln] \
        [list ${s}sa_9 p 0.5 0.15 $clock VDDV ${s}x1] \
        [list ${s}sa_7 p 0.5 0.15 $clock VDDV ${s}on] \
        [list ${s}sa_8 p 0.5 0.15 $clock VDDV ${s}op] \
        [list ${s}sa_10 p 0.5 0.15 $clock VDDV ${s}x2] \
        [list ${s}sa_5 p 1 0.15 ${s}op VDDV ${s}on] \
        [list ${s}sa_6 p 1 0.15 ${s}on VDDV ${s}op] \
        [list ${s}la_i1p p 1 0.15 ${s}on VDDV ${s}s] \
        [list ${s}la_i2p p 1 0.15 ${s}op VDDV ${s}r] \
        [list ${s}la_a1 p 1.68 0.15 ${s}r VDDV ${s}na] \
        [list ${s}la_a2 p 1.68 0.15 ${s}qb ${s}na $q] \
        [list ${s}la_b1 p 1.68 0.15 ${s}s VDDV ${s}nb] \
        [list ${s}la_b2 p 1.68 0.15 $q ${s}nb ${s}qb]]
}

# Tracks from the bottom: the split, the StrongARM and the latch, then the
# data input between two supplies and the clock input at the top. Each pair
# of the split or the StrongARM sits around a shared middle net between
# quiet latch nets, so both sides of a pair see the same neighbours.
proc sampler_nets {s clock data q} {
    set nets {}
    foreach net {vdlp n1 vdln} {lappend nets $s$net}
    lappend nets $q
    foreach net {x1 t x2 qb on nb op na s r} {lappend nets $s$net}
    return [concat $nets [list VSSV $data VDDV $clock]]
}
proc sampler_pairs {s} {
    return [list [list ${s}vdlp ${s}vdln] [list ${s}x1 ${s}x2] [list ${s}on ${s}op]]
}

proc arbiter {} {
    global hop_x complement_x column_bottom output_trim vssv_x bus_bottom rise fall or_gate

    # Place both halves about the axis of the column's output pairs
    set axis2 [expr {$hop_x(vdl) + $complement_x(vdl)}]
    set inner [expr {$complement_x(cdl) + [u 5.5]}]
    set arbiter_y0 [expr {$column_bottom - [u 24.0]}]
    set fall [channel_block arb_f $inner $arbiter_y0 [sampler_half f_ cdlb vdlb q_fall] \
                  [sampler_nets f_ cdlb vdlb q_fall] VDDV 0 [sampler_pairs f_]]
    set rise [channel_block arb_r [expr {$axis2 - $inner}] $arbiter_y0 [sampler_half r_ cdl vdl q_rise] \
                  [sampler_nets r_ cdl vdl q_rise] VDDV 1 [sampler_pairs r_]]

    # Drop the line outputs straight down the gap onto their tracks
    foreach {half net x} [list $rise cdl $hop_x(cdl) $rise vdl $hop_x(vdl) \
                               $fall cdlb $complement_x(cdl) $fall vdlb $complement_x(vdl)] {
        lassign [dict get $half $net] xa xb y
        vwire metal2 $x $y $column_bottom 64
        via2 $x $y
        hwire metal3 [expr {min($x - 34, $xa)}] [expr {max($x + 34, $xb)}] $y 80
    }

    # Trim the line outputs outwards, each with the supply track beside it
    foreach {half sign net supply} [list $rise -1 cdl VDDV $rise -1 vdl VSSV $fall 1 cdlb VDDV $fall 1 vdlb VSSV] {
        lassign [dict get $half $net] xa xb
        set trim [u [dict get $output_trim $net]]
        set end [expr {$sign < 0 ? $xa - $trim : $xb + $trim}]
        foreach track [list $net $supply] {
            lassign [dict get $half $track] xa xb y
            hwire metal3 [expr {min($xa, $end)}] [expr {max($xb, $end)}] $y 80
        }
    }

    # Place the OR gate below the gap
    set or_devices {
        {or_3 n 0.42 0.15 q_rise VSSV nor}
        {or_6 n 1 0.15 nor decision VSSV}
        {or_4 n 0.42 0.15 q_fall nor VSSV}
        {or_1 p 1 0.15 q_rise VDDV nor1}
        {or_2 p 1 0.15 q_fall nor1 nor}
        {or_5 p 2 0.15 nor decision VDDV}
    }
    set or_gate [channel_block or [expr {$axis2 / 2 - [u 4.77]}] [expr {$arbiter_y0 - [u 19.0]}] \
                     $or_devices {VSSV q_rise nor nor1 decision q_fall VDDV} VDDV]

    # Run the latch outputs and OR supplies down the gap, outside the line outputs
    set side_x(q_fall) [expr {$inner - [u 1.2]}]
    set side_x(VDDV) [expr {$inner - [u 1.9]}]
    set side_x(q_rise) [expr {$axis2 - $side_x(q_fall)}]
    set side_x(VSSV) [expr {$axis2 - $side_x(VDDV)}]
    foreach {net half} [list q_rise $rise q_fall $fall VSSV $rise VDDV $fall] {
        set x $side_x($net)
        lassign [dict get $half $net] xa xb y
        lassign [dict get $or_gate $net] oa ob oy
        vwire metal2 $x $oy $y 64
        via2 $x $y
        via2 $x $oy
        hwire metal3 [expr {min($x - 34, $xa)}] [expr {max($x + 34, $xb)}] $y 80
        hwire metal3 [expr {min($x - 34, $oa)}] [expr {max($x + 34, $ob)}] $oy 80
    }

    # Join the supplies of both halves across the gap
    foreach net {VSSV VDDV} {
        lassign [dict get $rise $net] - xb y
        lassign [dict get $fall $net] xa - -
        hwire metal3 $xb $xa $y 80
    }

    # Bring VSSV from the column bus on met4 down the axis
    set axis_x [expr {$axis2 / 2}]
    set vssv_y [lindex [dict get $rise VSSV] 2]
    set turn [expr {$column_bottom - [u 1.0]}]
    via3_area [expr {$vssv_x - 40}] [expr {$turn - 40}] [expr {$vssv_x + 40}] $bus_bottom
    vwire metal3 $vssv_x [expr {$turn - 40}] $bus_bottom 80
    hwire metal4 [expr {$axis_x - 40}] [expr {$vssv_x + 40}] $turn 80
    vwire metal4 $axis_x [expr {$vssv_y - 40}] [expr {$turn + 40}] 80
    via3 $axis_x $vssv_y
}

# ---------------------------------------------------------------- bias
# Reference resistors beside the blocks, supply at the top, vbn at the bottom
proc reference {name block supply vbn x cy length} {
    set rb [device res_high_po_0p35 $name $x $cy [list l $length]]
    foreach {end net} [list top $supply bottom $vbn] {
        lassign [dict get $rb $end] x0 y0 x1 y1
        set hx [expr {($x0 + $x1) / 2}]
        set y [expr {$end eq "top" ? $y1 - 40 : $y0 + 40}]
        via1 $hx $y
        lassign [dict get $block $net] - xb ty
        set sx [expr {$hx + [u 1.0] + ($net eq $vbn ? [u 0.8] : 0)}]
        hwire metal2 $hx $sx $y 64
        vwire metal2 $sx $y $ty 64
        via2 $sx $ty
        hwire metal3 $xb [expr {$sx + 34}] $ty 80
    }
}

proc bias {} {
    global lines_count row_pitch middle_gap vssv_x vcdl_x vvdl_x bus_width track_x bias_r_l
    global bias_diode_w bias_diode_l bias_mirror_n_w bias_mirror_n_l bias_mirror_p_w bias_mirror_p_l bias_cap_w bias_cap_l

    set gap_top [expr {-($lines_count - 1) * $row_pitch - $row_pitch / 2}]
    set gap_bottom [expr {-$lines_count * $row_pitch - $middle_gap + $row_pitch / 2}]
    set gap_mid [expr {($gap_top + $gap_bottom) / 2}]
    set bias_x0 [expr {$vssv_x + $bus_width / 2 + [u 5.0]}]
    set bias_devices [list \
        [list md n $bias_diode_w $bias_diode_l vbn VSSV vbn] \
        [list mm n $bias_mirror_n_w $bias_mirror_n_l vbn VSSV vbp] \
        [list cn n $bias_cap_w $bias_cap_l vbn VSSV VSSV] \
        [list mp p $bias_mirror_p_w $bias_mirror_p_l vbp vcdl vbp] \
        [list cp p $bias_cap_w $bias_cap_l vbp vcdl vcdl]]
    # The copy on vvdl is a load only, placed below the working bias
    set bias_y0 [expr {$gap_mid - [u 6.0]}]
    set bias [channel_block bias $bias_x0 $bias_y0 $bias_devices {vcdl vbp vbn VSSV} vcdl]
    set copy_devices {}
    foreach d $bias_devices {
        lappend copy_devices [string map {vcdl vvdl vbp vbpd vbn vbnd} $d]
    }
    set copy [channel_block biasd $bias_x0 [expr {$bias_y0 - [u 24.0]}] $copy_devices {vvdl vbpd vbnd VSSV} vvdl]

    # Place the reference resistors
    set rb_x [expr {[dict get $bias _right] + [u 3.0]}]
    reference bias_rb $bias vcdl vbn $rb_x $gap_mid $bias_r_l
    reference biasd_rb $copy vvdl vbnd [expr {$rb_x + [u 4.0]}] [expr {$gap_mid - [u 26.0]}] $bias_r_l

    # Bias nets cross the column in the gap between stage 6 and stage 7
    # vcdl feed to the bias: 1 um met1, about 21 um, 21 squares, 2.6 ohm at
    # the bias's 30 uA, 0.08 mV
    set k 0
    foreach {net x width block} [list vbp $track_x(vbp) 64 $bias vbn $track_x(vbn) 64 $bias vcdl $vcdl_x 200 $bias vvdl $vvdl_x 200 $copy] {
        set y [expr {$gap_mid + ($k - 2) * [u 1.4] + [u 0.7]}]
        set drop [expr {$vssv_x + $bus_width / 2 + [u 1.0] + $k * [u 0.9]}]
        lassign [dict get $block $net] xa - ty
        hwire metal3 [expr {$drop - 34}] $xa $ty 80
        via2 $drop $ty
        vwire metal2 $drop $y $ty 64
        via1 $drop $y
        hwire metal1 $x $drop $y $width
        if {$width > 64} {
            via1_area [expr {$x - 40}] [expr {$y - 100}] [expr {$x + 40}] [expr {$y + 100}]
            via2_area [expr {$x - 40}] [expr {$y - 100}] [expr {$x + 40}] [expr {$y + 100}]
        } else {
            stack12 $x $y
        }
        incr k
    }
    foreach block [list $bias $copy] {
        lassign [dict get $block VSSV] xa - ty
        hwire metal3 $vssv_x $xa $ty 80
    }
}

# ---------------------------------------------------------------- filter resistors
# A wide pfet carries its two terminals on met2 buses over the fingers, one
# over the upper half of every strip and one over the lower half. Gate pads
# alternate top and bottom, so both bars are joined on the right.
proc bigfet {name finger nf l left cy upper_odd} {
    set dev [device pfet_01v8 $name [list left $left] $cy [list w $finger l $l nf $nf]]
    set cy [dict get $dev cy]
    lassign [dict get $dev ring] rx0 ry0 rx1 ry1
    lassign [strip_y $dev 0] sy0 sy1
    set strips [dict get $dev strips]
    set xa [expr {[lindex [lindex $strips 0] 0] - 10}]
    set xb [expr {[lindex [lindex $strips end] 2] + 10}]
    set i 0
    foreach strip $strips {
        lassign $strip x0 - x1 -
        if {($i % 2 == 1) == $upper_odd} {
            set y0 [expr {$cy + 40}]; set y1 [expr {$sy1 - 10}]
        } else {
            set y0 [expr {$sy0 + 10}]; set y1 [expr {$cy - 40}]
        }
        rect metal1 [expr {$x0 - 6}] $y0 [expr {$x1 + 6}] $y1
        rect via1 [expr {$x0 - 3}] [expr {$y0 + 6}] [expr {$x1 + 3}] [expr {$y1 - 6}]
        incr i
    }
    # Each bus is 2.0 to 2.5 um of met2 over 0.58 um a finger, so a 16 finger
    # section is 4 squares, 0.5 ohm end to end and about 0.2 ohm as the
    # fingers share the current. The two rows are drawn alike.
    rect metal2 $xa [expr {$cy + 40}] $xb $sy1
    rect metal2 $xa $sy0 $xb [expr {$cy - 40}]

    # Gate bars and their join
    set join [expr {$rx1 + [u 0.25]}]
    foreach side {top bottom} {
        lassign [dict get $dev $side] px0 py0 px1 py1
        rect metal1 $px0 $py0 [expr {$join + 29}] $py1
        set gate_y($side) [expr {($py0 + $py1) / 2}]
    }
    vwire metal1 $join [expr {$gate_y(bottom) - 23}] [expr {$gate_y(top) + 23}] 58
    dict set dev upper [list $xa [expr {$cy + 40}] $xb $sy1]
    dict set dev lower [list $xa $sy0 $xb [expr {$cy - 40}]]
    dict set dev join $join
    dict set dev gate_top $gate_y(top)
    return $dev
}

# One row: a precharge switch, then the fixed part and the four binary
# sections, each net alternating between the upper and the lower bus
proc filter_row {tag left cy} {
    global rfilt_l rfilt_fixed_finger rfilt_fixed_nf rfilt_section_finger rfilt_section_nf
    global precharge_finger precharge_nf switch_l
    set gap [u 1.2]
    set parts [list [list pc $precharge_finger $precharge_nf $switch_l precharge_n 0] \
                    [list mb $rfilt_fixed_finger $rfilt_fixed_nf $rfilt_l vg 0]]
    set k 0
    foreach nf $rfilt_section_nf {
        set upper [expr {$k % 2 == 0}]
        lappend parts [list m${k}a $rfilt_section_finger $nf $rfilt_l vg $upper] \
                      [list m${k}b $rfilt_section_finger $nf $rfilt_l g$k $upper]
        incr k
    }
    set x $left
    set devices {}
    foreach part $parts {
        lassign $part name finger nf l gate upper_odd
        set dev [bigfet ${tag}_$name $finger $nf $l $x $cy $upper_odd]
        dict set dev gate $gate
        dict set dev name $name
        lappend devices $dev
        set x [expr {[lindex [dict get $dev bbox] 2] + $gap}]
    }
    set low [lindex [dict get [lindex $devices 0] bbox] 1]
    set high [lindex [dict get [lindex $devices 0] bbox] 3]
    foreach dev $devices {
        set low [expr {min($low, [lindex [dict get $dev bbox] 1])}]
        set high [expr {max($high, [lindex [dict get $dev bbox] 3])}]
    }
    rect nwell [lindex [dict get [lindex $devices 0] bbox] 0] $low [expr {$x - $gap}] $high

    # Join the buses of neighbours that share a net
    bridge_buses $devices upper {a a n2 n2 n2 n2 n4 n4 n4 n4}
    bridge_buses $devices lower {b n1 n1 n1 n3 n3 n3 n3 b b}
    return $devices
}

proc bridge_buses {devices level nets} {
    for {set i 0} {$i < [llength $devices] - 1} {incr i} {
        if {[lindex $nets $i] ne [lindex $nets [expr {$i + 1}]]} continue
        lassign [dict get [lindex $devices $i] $level] - a0 x0 a1
        lassign [dict get [lindex $devices [expr {$i + 1}]] $level] x1 b0 - b1
        rect metal2 $x0 [expr {max($a0, $b0)}] $x1 [expr {min($a1, $b1)}]
    }
}

# Gate risers from each join down to the row's met3 tracks
proc gate_tracks {devices tracks_top nets} {
    set pitch [u 0.8]
    set k 0
    foreach net $nets {
        set y($net) [expr {$tracks_top - $k * $pitch}]
        incr k
    }
    foreach dev $devices {
        set net [dict get $dev gate]
        set x [dict get $dev join]
        lassign [dict get $dev bottom] - by0 - -
        set vy [expr {$by0 - [u 0.45]}]
        vwire metal1 $x [expr {$vy - 32}] $by0 58
        via1 $x $vy
        vwire metal2 $x $vy $y($net) 64
        via2 $x $y($net)
        lappend spans($net) $x
    }
    set result {}
    foreach net $nets {
        set xs [lsort -integer $spans($net)]
        set xa [expr {[lindex $xs 0] - 40}]
        set xb [expr {max([lindex $xs end] + 40, $xa + [u 1.0])}]
        hwire metal3 $xa $xb $y($net) 80
        dict set result $net [list $xa $xb $y($net)]
    }
    return $result
}

# Tie the first ring to the upper bus, through a via left of the ring
proc tie_ring {dev level} {
    lassign [dict get $dev ring] rx0 - - -
    lassign [dict get $dev $level] xa y0 xb y1
    set y [expr {($y0 + $y1) / 2}]
    set vx [expr {$rx0 - [u 0.35]}]
    rect metal2 $vx $y0 $xa $y1
    via1 $vx $y
    hwire metal1 $vx [expr {$rx0 + 17}] $y 64
    mcon [expr {$rx0 + 17}] $y
    return [list $vx $y]
}

# Gate block of one filter resistor. The diode pair and the poly divider set
# vg, and for each bit an inverter and a driver put the switched half's gate
# on vg or on the input.
proc filter_gate_block {prefix x0 y0 supply inputs} {
    global rfilt_diode_w rfilt_diode_l rfilt_diode_split rfilt_divider_top_l rfilt_divider_bottom_l
    global rfilt_driver_w rfilt_driver_l
    set dw [expr {$rfilt_diode_w / $rfilt_diode_split}]
    set generic {}
    for {set i 1} {$i <= $rfilt_diode_split} {incr i} {
        lappend generic [list gn$i n $dw $rfilt_diode_l nd nd ns]
    }
    foreach k {0 1 2 3} {
        lappend generic [list i${k}n n $rfilt_driver_w $rfilt_driver_l c$k VSSV cb$k] \
                        [list d${k}n n $rfilt_driver_w $rfilt_driver_l cb$k vg g$k]
    }
    for {set i 1} {$i <= $rfilt_diode_split} {incr i} {
        lappend generic [list gp$i p $dw $rfilt_diode_l nd a nd]
    }
    foreach k {0 1 2 3} {
        lappend generic [list i${k}p p $rfilt_driver_w $rfilt_driver_l c$k a cb$k] \
                        [list d${k}p p $rfilt_driver_w $rfilt_driver_l cb$k a g$k]
    }
    lappend generic [list rg1 r 0.35 $rfilt_divider_top_l - ns vg] \
                    [list rg2 r 0.35 $rfilt_divider_bottom_l - vg VSSV]

    # Put the supply and the bit inputs in place of a and c0 to c3
    set names [dict create a $supply]
    foreach k {0 1 2 3} input $inputs {dict set names c$k $input}
    set devices {}
    foreach d $generic {
        set fields [lrange $d 0 3]
        foreach net [lrange $d 4 6] {
            lappend fields [expr {[dict exists $names $net] ? [dict get $names $net] : $net}]
        }
        lappend devices $fields
    }
    set nets [unique [concat {VSSV ns nd vg g0 g1 g2 g3 cb0 cb1 cb2 cb3} $inputs [list $supply]]]
    return [channel_block $prefix $x0 $y0 $devices $nets $supply]
}

# Join each of a block's tracks to the row track of the same net, through a
# met2 jog right of both
proc join_tracks {row_tracks block_tracks nets x0} {
    set k 0
    foreach net $nets {
        set x [expr {$x0 + $k * [u 0.8]}]
        foreach tracks [list $row_tracks $block_tracks] {
            lassign [dict get $tracks $net] xa xb y
            hwire metal3 [expr {min($xa, $x - 40)}] [expr {max($xb, $x + 40)}] $y 80
            via2 $x $y
        }
        vwire metal2 $x [lindex [dict get $block_tracks $net] 2] [lindex [dict get $row_tracks $net] 2] 64
        incr k
    }
}

# Both filter resistors, each row above its gate block. The CDL block sits
# beside the column top and the VDL block between the two rows.
proc filter_resistors {} {
    global vssv_x bus_width bus_top filter_left row_c row_v row_c_cy row_v_cy tracks_c tracks_v
    global block_c block_v row_end rfilt_diode_w rfilt_diode_split
    set filter_left [expr {$vssv_x + $bus_width / 2 + [u 3.0]}]
    set block_x0 [expr {$filter_left + [u 1.0]}]
    set links {vg g0 g1 g2 g3}

    # Place the CDL gate block, then its row above it
    set block_c [filter_gate_block fcg $block_x0 [expr {$bus_top - [u 25.5]}] vin_cdl {trim0 trim1 trim2 trim3}]
    set row_c_cy [expr {max($bus_top + [u 10.0], [dict get $block_c _top] + [u 9.5])}]
    set row_c [filter_row fc $filter_left $row_c_cy]
    set tracks_c [gate_tracks $row_c [expr {$row_c_cy - [u 4.0]}] [concat precharge_n $links]]
    set row_top [lindex [dict get [lindex $row_c 0] bbox] 3]

    # Place the VDL gate block clear of the CDL row's met4 strap, then its row
    set diode_half [expr {$rfilt_diode_w / $rfilt_diode_split / 2.0}]
    set block_v [filter_gate_block fvg $block_x0 [expr {$row_top + [u [expr {5.5 + $diode_half}]]}] vin_vdl {vin_vdl vin_vdl vin_vdl VSSV}]
    if {[dict get $block_v _bottom] < $row_top + [u 2.5]} {error "VDL gate block overlaps the CDL row"}
    set row_v_cy [expr {[dict get $block_v _top] + [u 10.3]}]
    set row_v [filter_row fv $filter_left $row_v_cy]
    set tracks_v [gate_tracks $row_v [expr {$row_v_cy - [u 4.0]}] [concat precharge_n $links]]
    set row_end [lindex [dict get [lindex $row_v end] bbox] 2]
}

# Precharge, gate and supply links of both resistors
proc filter_links {} {
    global row_c row_v tracks_c tracks_v block_c block_v row_end filter_left vssv_x tie_c tie_v jog_x0
    set links {vg g0 g1 g2 g3}

    # Join the gate tracks right of the rows and blocks
    set right [expr {max($row_end, [dict get $block_c _right], [dict get $block_v _right])}]
    set jog_x0 [expr {$right + [u 2.8]}]
    join_tracks $tracks_c $block_c $links $jog_x0
    join_tracks $tracks_v $block_v $links $jog_x0

    # Join the precharge gates of both rows
    set pc_x [expr {$jog_x0 - [u 0.8]}]
    lassign [dict get $tracks_c precharge_n] - xb yc
    lassign [dict get $tracks_v precharge_n] - xbv yv
    hwire metal3 $xb [expr {$pc_x + 34}] $yc 80
    hwire metal3 $xbv [expr {$pc_x + 34}] $yv 80
    via2 $pc_x $yc
    via2 $pc_x $yv
    vwire metal2 $pc_x $yc $yv 64

    # Tie each row's input bus to its ring and feed its gate block from it
    # Filter input: 14 um of 2.0 to 2.5 um met2 from the pin across the
    # precharge switch to the fixed part, 6 squares, 0.75 ohm, 0.13 mV at 170 uA
    set tie_c [tie_ring [lindex $row_c 0] upper]
    set tie_v [tie_ring [lindex $row_v 0] upper]
    foreach tie [list $tie_c $tie_v] block [list $block_c $block_v] net {vin_cdl vin_vdl} {
        lassign $tie tx ty
        lassign [dict get $block $net] xa - yt
        set vx [expr {$tx - [u 0.6]}]
        rect metal2 $vx [expr {$ty - 32}] $tx [expr {$ty + 32}]
        vwire metal2 $vx $yt [expr {$ty + 32}] 64
        via2 $vx $yt
        hwire metal3 [expr {$vx - 34}] $xa $yt 80
    }

    # Run the CDL block's VSSV track onto the column bus, and drop the VDL
    # block's onto it on met2 left of the rows
    set gx [expr {$filter_left - [u 1.5]}]
    lassign [dict get $block_c VSSV] xa - yc
    lassign [dict get $block_v VSSV] xav - yv
    hwire metal3 [expr {$vssv_x - 40}] $xa $yc 80
    hwire metal3 [expr {$gx - 34}] $xav $yv 80
    via2 $gx $yc
    via2 $gx $yv
    vwire metal2 $gx $yc $yv 64
}

# ---------------------------------------------------------------- step and sinks
# Step bypass in its own well right of the VDL row, then the step resistor
proc step {} {
    global row_end row_v_cy bypass_finger bypass_nf switch_l step_l bypass step_res tracks_v row_v
    set bypass [bigfet st_bypass $bypass_finger $bypass_nf $switch_l [expr {$row_end + [u 1.6]}] $row_v_cy 0]
    dict set bypass gate step_on
    set step_x [expr {[lindex [dict get $bypass bbox] 2] + [u 4.0]}]
    set step_res [device res_high_po_5p73 st_res $step_x $row_v_cy [list l $step_l]]

    # Bypass gate onto its own track under the VDL row
    set step_track [gate_tracks [list $bypass] [expr {$row_v_cy - [u 4.0] - 6 * [u 0.8]}] step_on]
    dict set tracks_v step_on [dict get $step_track step_on]
    tie_ring $bypass lower
}

# Matched DC sinks right of the step and the gate jogs, hanging from the
# CDL row's level
proc sinks {} {
    global step_res row_c_cy sink_cdl_l sink_vdl_l vssv_x sink_c sink_v jog_x0
    set sink_x [expr {max([lindex [dict get $step_res bbox] 2], $jog_x0 + [u 4.0]) + [u 4.0]}]
    set sink_top [expr {$row_c_cy + [u 2.0]}]
    set sink_c [device res_high_po_0p35 sink_cdl $sink_x [expr {$sink_top - [u [expr {$sink_cdl_l / 2.0 + 3.0}]]}] [list l $sink_cdl_l]]
    set sink_v [device res_high_po_0p35 sink_vdl [expr {$sink_x + [u 4.0]}] [expr {$sink_top - [u [expr {$sink_vdl_l / 2.0 + 3.0}]]}] [list l $sink_vdl_l]]

    # Sink feet onto VSSV, met3 back to the column bus
    foreach dev [list $sink_c $sink_v] {
        lassign [dict get $dev bottom] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {$y0 + 40}]
        via1 $x $y
        via2 $x $y
        # Sink return: 2 um met3, 136 um, 68 squares, 3.2 ohm under both
        # sinks' 37 uA, which moves each sink's current by 0.01%
        hwire metal3 $vssv_x [expr {$x + 34}] $y 400
    }
}

# ---------------------------------------------------------------- current paths
# Via stacks from a bus up to met4, placed over the bus itself
proc bus_to_m4 {dev level} {
    lassign [dict get $dev $level] x0 y0 x1 y1
    up_to_m4 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

proc head_to {dev end layer} {
    lassign [dict get $dev $end] x0 y0 x1 y1
    if {$x1 - $x0 < 100} {
        set cx [expr {($x0 + $x1) / 2}]
        set x0 [expr {$cx - 50}]
        set x1 [expr {$cx + 50}]
    }
    via1_area $x0 $y0 $x1 $y1
    up_to_m4 $x0 $y0 $x1 $y1
    if {$layer eq "metal5"} {
        rect metal4 $x0 $y0 $x1 $y1
    }
    return [list $x0 $y0 $x1 $y1]
}

proc up_to_m5 {x0 y0 x1 y1} {
    set w [expr {max($x1 - $x0, 320)}]
    set h [expr {max($y1 - $y0, 320)}]
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    via4_area [expr {$cx - $w / 2}] [expr {$cy - $h / 2}] [expr {$cx + $w / 2}] [expr {$cy + $h / 2}]
    return [list [expr {$cx - $w / 2}] [expr {$cy - $h / 2}] [expr {$cx + $w / 2}] [expr {$cy + $h / 2}]]
}

proc current_paths {} {
    global row_c row_v bypass step_res sink_c sink_v vcdl_x vvdl_x bus_width bus_top

    # vcdl strap: 4 um met4, 86 um from the last sections to the column, then
    # 21 um of 2.4 um down to the bus, 30 squares at 0.047 ohm/sq, 1.4 ohm,
    # 0.2 mV at the lines' and bias's 130 uA
    lassign [bus_to_m4 [lindex $row_c 0] lower] - y0 - y1
    bus_to_m4 [lindex $row_c end-1] lower
    bus_to_m4 [lindex $row_c end] lower
    lassign [head_to $sink_c top metal4] hx0 hy0 hx1 hy1
    set y1 [expr {$y0 + [u 4.0]}]
    rect metal4 [expr {$vcdl_x - $bus_width / 2}] $y0 $hx1 $y1
    rect metal4 $hx0 $hy0 $hx1 $y1
    rect metal4 [expr {$vcdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vcdl_x + $bus_width / 2}] $y1
    via3_area [expr {$vcdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vcdl_x + $bus_width / 2}] $bus_top

    # vmid strap: 4 um met4 over the VDL row, then 2 um for the 15 um across
    # the bypass to the step, 8 squares, 0.4 ohm, 0.07 mV at 165 uA
    lassign [bus_to_m4 [lindex $row_v 0] lower] - y0 - y1
    bus_to_m4 [lindex $row_v end-1] lower
    bus_to_m4 [lindex $row_v end] lower
    bus_to_m4 $bypass lower
    lassign [head_to $step_res bottom metal4] hx0 hy0 hx1 hy1
    rect metal4 [lindex [dict get [lindex $row_v 0] lower] 0] $y0 $hx1 $y1
    rect metal4 [lindex [dict get [lindex $row_v 0] lower] 0] $y0 [expr {[lindex [dict get $bypass bbox] 0] - [u 0.5]}] [expr {$y0 + [u 4.0]}]
    rect metal4 $hx0 [expr {min($hy0, $y0)}] $hx1 [expr {max($hy1, $y1)}]

    # vvdl strap: 3.2 um met5, 109 um from the step to the column, then 88 um
    # of 5 um down to the bus, 52 squares at 0.029 ohm/sq, 1.5 ohm, 0.2 mV at
    # the line's and bias copy's 130 uA
    lassign [bus_to_m4 $bypass upper] bx0 by0 bx1 by1
    lassign [up_to_m5 $bx0 $by0 $bx1 $by1] - m5y0 - m5y1
    set m5y [expr {$m5y1 + [u 3.0]}]
    lassign [head_to $step_res top metal5] sx0 sy0 sx1 sy1
    lassign [up_to_m5 $sx0 $sy0 $sx1 $sy1] sx0 sy0 sx1 sy1
    lassign [head_to $sink_v top metal5] vx0 vy0 vx1 vy1
    lassign [up_to_m5 $vx0 $vy0 $vx1 $vy1] vx0 vy0 vx1 vy1
    set strap_y0 $m5y
    set strap_y1 [expr {$m5y + 640}]
    set riser_x0 [expr {$vvdl_x - $bus_width / 2 - [u 2.6]}]
    rect metal5 $riser_x0 $strap_y0 $vx1 $strap_y1
    rect metal5 [expr {($bx0 + $bx1) / 2 - 160}] $m5y0 [expr {($bx0 + $bx1) / 2 + 160}] $strap_y1
    rect metal5 $sx0 $sy0 $sx1 $strap_y1
    rect metal5 $vx0 $vy0 $vx1 $strap_y1
    rect metal5 $riser_x0 [expr {$bus_top - [u 2.0]}] [expr {$vvdl_x + $bus_width / 2}] $strap_y1
    via3_area [expr {$vvdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vvdl_x + $bus_width / 2}] $bus_top
    via4_area [expr {$vvdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vvdl_x + $bus_width / 2}] $bus_top
}

# ---------------------------------------------------------------- ports
proc ports {} {
    global tie_c tie_v fall or_gate rise block_c tracks_v vssv_x vcdl_x vvdl_x bus_top bypass hop_x column_top
    lassign $tie_c x y
    pin vin_cdl metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    lassign $tie_v x y
    pin vin_vdl metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    lassign [dict get $fall VDDV] xa - y
    pin VDDV metal3 $xa [expr {$y - 40}] [expr {$xa + 80}] [expr {$y + 40}]
    pin VSSV metal3 [expr {$vssv_x - 40}] [expr {$bus_top - 80}] [expr {$vssv_x + 40}] $bus_top
    pin vcdl metal4 [expr {$vcdl_x - 40}] [expr {$bus_top - 80}] [expr {$vcdl_x + 40}] $bus_top
    pin vvdl metal5 [expr {$vvdl_x - 40}] [expr {$bus_top - 80}] [expr {$vvdl_x + 40}] $bus_top
    lassign [dict get $bypass lower] x0 y0 x1 y1
    pin vmid metal4 $x0 $y0 [expr {$x0 + 80}] $y1
    pin clk metal2 [expr {$hop_x(cdl) - 32}] [expr {$column_top - 64}] [expr {$hop_x(cdl) + 32}] $column_top
    foreach {net tracks} [list trim0 $block_c trim1 $block_c trim2 $block_c trim3 $block_c \
                               step_on $tracks_v precharge_n $tracks_v decision $or_gate] {
        lassign [dict get $tracks $net] xa - y
        pin $net metal3 $xa [expr {$y - 40}] [expr {$xa + 80}] [expr {$y + 40}]
    }

    # Label the sampler latch outputs for probing
    foreach {net half} [list q_rise $rise q_fall $fall] {
        lassign [dict get $half $net] xa - y
        pin xa/$net metal3 $xa [expr {$y - 40}] [expr {$xa + 80}] [expr {$y + 40}]
    }
}

# ---------------------------------------------------------------- core
# Place and wire the lines
# Keep the two lines' hop tracks 1.6 um apart, because at 0.6 um each stage
# output coupled 1.3 fF onto the other line
set rows {}
set hop_pitch [u 1.6]
set slot_gap_pn [expr {$hop_pitch + [u 1.2]}]
set middle_gap [u 5.0]
line_stage_rows
set bus_width [u 2.4]
set vcdl_x [expr {-[u 2.0]}]
set vvdl_x [expr {$vcdl_x - $bus_width - [u 0.6]}]
set vssv_x [expr {$slot_end + [u 1.2] + $bus_width / 2}]
set p_right [lindex [dict get [dict get $rows 0] p bbox] 2]
set hop_x(cdl) [expr {$p_right + [u 0.45]}]
set hop_x(vdl) [expr {$hop_x(cdl) + $hop_pitch}]
set column_top [expr {[lindex [dict get [dict get $rows 0] ps bbox] 3] + [u 1.5]}]
foreach row_index [lsort -integer [dict keys $rows]] {
    wire_line_row $row_index
}
bias_tracks
output_stage
signal_hops
line_buses

# Place the blocks around the column
arbiter
bias
filter_resistors
step
filter_links
sinks
current_paths
ports

# ---------------------------------------------------------------- write
select top cell
lassign [box values] x0 y0 x1 y1
puts "oradet_core: [expr {($x1 - $x0) / 200.0}] x [expr {($y1 - $y0) / 200.0}] um"
file mkdir $out_dir
gds write $out_dir/oradet_core.gds
puts "wrote $out_dir/oradet_core.gds"
quit -noprompt
