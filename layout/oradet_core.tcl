# ORADET sensor core layout

# Line stage devices
set stage_ps_w 4.0
set stage_ps_l 0.25
set stage_ns_w 2.0
set stage_ns_l 0.25
set stage_p_w 0.42
set stage_p_l 0.15
set stage_n_w 0.42
set stage_n_l 0.15

# Line output buffers
set buffer_pa_w 0.84
set buffer_na_w 0.42
set buffer_pb_w 1.68
set buffer_nb_w 0.84
set buffer_l 0.15

# Filter resistor sections, finger width and finger counts
set rfilt_l 0.15
set rfilt_finger 2.75
set rfilt_base_w 2.5
set rfilt_base_nf 7
set rfilt_section_nf {16 8 4 2}

# Precharge switches and step bypass
set precharge_finger 3.0
set precharge_nf 8
set bypass_finger 3.75
set bypass_nf 16
set switch_l 0.15

# Poly resistors, width and length in um
set step_w 5.73
set step_l 2.3
set sink_cdl_l 50
set sink_vdl_l 50
set bias_r_l 40
set poly_w 0.35

# Bias devices
set bias_diode_w 0.5
set bias_diode_l 0.25
set bias_mirror_p_w 1.0
set bias_cap_w 4.0
set bias_cap_l 2.0

# Arbiter output trims, um of met3 track added at the outer end
# Wire inside the split and the StrongARM shifts each sampler's threshold,
# and the clock input's track is longer than the data input's. The trims
# load the data inputs until both thresholds match the schematic at tt.
set output_trim {cdl 0 vdl 49.4 cdlb 0 vdlb 7.6}

set lines_count 12
set out_dir build/layout

# Set up the cell
drc off
snap internal
units internal
cellname rename (UNNAMED) oradet_core
box values 0 0 0 0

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

# ---------------------------------------------------------------- delay lines
# Rows from the top: CDL stage 1, VDL stage 1, ... then both buffer rows.
# Each row runs left to right from the line supply to VSSV, so every
# source and drain joint is a short horizontal met1 bridge.

set stage_ps [mos p $stage_ps_w $stage_ps_l]
set stage_ns [mos n $stage_ns_w $stage_ns_l]
set stage_p [mos p $stage_p_w $stage_p_l]
set stage_n [mos n $stage_n_w $stage_n_l]

set row_names {}
for {set k 1} {$k <= $lines_count} {incr k} {
    lappend row_names [list cdl $k stage] [list vdl $k stage]
}
lappend row_names {cdl a buffer} {vdl a buffer} {cdl b buffer} {vdl b buffer}

# Measure the stage devices on the first row to fix the slots
set probe [device pfet_01v8 probe_ps {left 0} 0 $stage_ps]
set row_pitch [expr {[height_of $probe] + [u 1.3]}]
select cell probe_ps
delete

set slot_gap_pn [u 1.6]
set middle_gap [u 5.0]
set rows {}
set row_index 0
foreach row $row_names {
    lassign $row line k type
    set cy [expr {-$row_index * $row_pitch}]
    if {$row_index >= $lines_count} {set cy [expr {$cy - $middle_gap}]}
    set tag ${line}_$k
    if {$type eq "stage"} {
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
        dict set rows $row_index [dict create line $line type stage cy $cy ps $ps p $p n $n ns $ns]
    } else {
        if {$k eq "a"} {
            set pw $buffer_pa_w; set nw $buffer_na_w
        } else {
            set pw $buffer_pb_w; set nw $buffer_nb_w
        }
        set p [device pfet_01v8 ${tag}_p [list left $slot_p] $cy [mos p $pw $buffer_l]]
        set n [device nfet_01v8 ${tag}_n [list left $slot_n] $cy [mos n $nw $buffer_l]]
        dict set rows $row_index [dict create line $line type buffer cy $cy p $p n $n]
    }
    incr row_index
}
set row_count $row_index

# Bus and track positions
set bus_width [u 2.4]
set vcdl_x [expr {-[u 2.0]}]
set vvdl_x [expr {$vcdl_x - $bus_width - [u 0.6]}]
set vssv_x [expr {$slot_end + [u 1.2] + $bus_width / 2}]
set p_right [lindex [dict get [dict get $rows 0] p bbox] 2]
set hop_x(cdl) [expr {$p_right + [u 0.45]}]
set hop_x(vdl) [expr {$p_right + [u 1.05]}]
set vbp_x [lindex [pad_centre [dict get [dict get $rows 0] ps] top] 0]
set vbn_x [lindex [pad_centre [dict get [dict get $rows 0] ns] top] 0]

proc bridge {da ia db ib cy height} {
    hwire metal1 [strip_x $da $ia] [strip_x $db $ib] $cy $height
}

proc strip_height {dev} {
    lassign [strip_y $dev 0] y0 y1
    return [expr {$y1 - $y0}]
}

# Wire each row and remember where its input and output land
foreach row_index [dict keys $rows] {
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
        bridge $first 1 $p 0 $cy [expr {min([strip_height $first], [strip_height $p])}]
        bridge $n 1 $last 0 $cy [expr {min([strip_height $n], [strip_height $last])}]
    } else {
        set first $p
        set last $n
    }
    # Stage supply stub: 1 um met1, 3 um to the bus, 3 squares, 0.4 ohm at
    # one stage's share of the line current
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

    # Output bridge between the switching pair
    bridge $p 1 $n 0 $cy 64
    set x [set hop_x($line)]
    via1 $x $cy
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

    # Starving gates onto the bias tracks
    if {[dict get $row type] eq "stage"} {
        foreach {dev} [list [dict get $row ps] [dict get $row ns]] {
            lassign [pad_centre $dev top] gx gy
            set vy [expr {[lindex [dict get $dev top] 3] + [u 0.3]}]
            vwire metal1 $gx $gy [expr {$vy + 32}] 58
            via1 $gx $vy
        }
    }
}

# Signal hops, each line on its own met2 track, output down to the next input
set column_top [expr {[lindex [dict get [dict get $rows 0] ps bbox] 3] + [u 1.5]}]
set last_row [dict get $rows [expr {$row_count - 1}]]
set column_bottom [expr {[lindex [dict get $last_row p bbox] 1] - [u 1.5]}]
foreach line {cdl vdl} {
    set previous_out {}
    foreach row_index [dict keys $rows] {
        set row [dict get $rows $row_index]
        if {[dict get $row line] ne $line} continue
        set x $hop_x($line)
        if {$previous_out eq ""} {
            vwire metal2 $x [dict get $row in_y] $column_top 64
        } else {
            vwire metal2 $x $previous_out [dict get $row in_y] 64
        }
        set previous_out [dict get $row out_y]
        dict set last_of $line $row_index
    }
    vwire metal2 $x $previous_out $column_bottom 64
}

# Bias tracks over every stage row
set first_stage [dict get $rows 0]
set last_stage [dict get $rows [expr {2 * $lines_count - 1}]]
foreach {name slot} {vbp ps vbn ns} {
    set x [lindex [pad_centre [dict get $first_stage $slot] top] 0]
    set y0 [expr {[lindex [dict get $last_stage $slot top] 3] + [u 0.3]}]
    set y1 [expr {[lindex [dict get $first_stage $slot top] 3] + [u 0.3]}]
    vwire metal2 $x $y0 $y1 64
    set track_x($name) $x
}

# Complementary outputs, from the second buffers' input bars
set complement_x(cdl) [expr {$track_x(vbn) + [u 0.6]}]
set complement_x(vdl) $track_x(vbn)
foreach line {cdl vdl} {
    set row [dict get $rows [dict get $last_of $line]]
    set y [dict get $row in_y]
    set x $complement_x($line)
    hwire metal1 [lindex [pad_centre [dict get $row n] top] 0] [expr {$x + 32}] $y 46
    via1 $x $y
    vwire metal2 $x $y $column_bottom 64
}

# Line supplies and VSSV, met3 buses beside the column
# vcdl and vvdl buses: 2.4 um met3, 215 um long, 90 squares at 0.047 ohm/sq,
# 4.2 ohm end to end and about 2 ohm seen by the line current spread along it
set bus_top [expr {$column_top + [u 1.0]}]
set bus_bottom $column_bottom
vwire metal3 $vcdl_x $bus_bottom $bus_top $bus_width
vwire metal3 $vvdl_x $bus_bottom $bus_top $bus_width
vwire metal3 $vssv_x $bus_bottom $bus_top $bus_width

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

# ---------------------------------------------------------------- channel blocks
# A row of nfets below a row of pfets, with one met3 track a net between
# them. Every drain and source leaves its strip on met1 into the gap beside
# the device and rises on met2, and every gate does so from its pad.
# A device is {name n|p w l gate left right}. Wells of a pfet row are
# merged, and a ring is tied where a strip sits on the body net.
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
    foreach d $devices {
        lassign $d name type w l gate left right
        if {$type ne "n"} continue
        set dev [device nfet_01v8 ${prefix}_$name [list $side $x(n)] $y0 [mos n $w $l]]
        set x(n) [next_slot $dev $gap $mirror]
        set top_n [expr {max($top_n, [lindex [dict get $dev bbox] 3])}]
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
    set outer [expr {$mirror ? min($x(n), $x(p)) + $gap : max($x(n), $x(p)) - $gap}]
    dict set result _outer $outer
    dict set result _right [expr {max($x0, $outer)}]
    dict set result _top [expr {$yp + [u [expr {$max_pw / 2.0 + 1.3}]]}]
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

# ---------------------------------------------------------------- bias
set gap_top [expr {-($lines_count - 1) * $row_pitch - $row_pitch / 2}]
set gap_bottom [expr {-$lines_count * $row_pitch - $middle_gap + $row_pitch / 2}]
set gap_mid [expr {($gap_top + $gap_bottom) / 2}]
set bias_x0 [expr {$vssv_x + $bus_width / 2 + [u 5.0]}]
set bias_devices [list \
    [list md n $bias_diode_w $bias_diode_l vbn VSSV vbn] \
    [list mm n $bias_diode_w $bias_diode_l vbn VSSV vbp] \
    [list cn n $bias_cap_w $bias_cap_l vbn VSSV VSSV] \
    [list mp p $bias_mirror_p_w $bias_diode_l vbp vcdl vbp] \
    [list cp p $bias_cap_w $bias_cap_l vbp vcdl vcdl]]
# The copy on vvdl is a load only, placed below the working bias
set bias_y0 [expr {$gap_mid - [u 6.0]}]
set bias [channel_block bias $bias_x0 $bias_y0 $bias_devices {vcdl vbp vbn VSSV} vcdl]
set copy_devices {}
foreach d $bias_devices {
    lappend copy_devices [string map {vcdl vvdl vbp vbpd vbn vbnd} $d]
}
set copy [channel_block biasd $bias_x0 [expr {$bias_y0 - [u 24.0]}] $copy_devices {vvdl vbpd vbnd VSSV} vvdl]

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
set rb_x [expr {[dict get $bias _right] + [u 3.0]}]
reference bias_rb $bias vcdl vbn $rb_x $gap_mid $bias_r_l
reference biasd_rb $copy vvdl vbnd [expr {$rb_x + [u 4.0]}] [expr {$gap_mid - [u 26.0]}] $bias_r_l

# Bias nets cross the column in the gap between stage 6 and stage 7
# vcdl feed to the bias: 1 um met1, about 25 um, 25 squares, 3.1 ohm at 20 uA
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
        via1 $x $y
    }
    incr k
}
foreach block [list $bias $copy] {
    lassign [dict get $block VSSV] xa - ty
    hwire metal3 $vssv_x $xa $ty 80
}

# ---------------------------------------------------------------- filter resistors, precharge, step
# A wide pfet carries its two terminals on met2 buses over the fingers, one
# over the upper half of every strip and one over the lower half. Gate pads
# alternate top and bottom, so both bars are joined on the right.
proc bigfet {name finger nf left cy upper_odd} {
    global switch_l
    set dev [device pfet_01v8 $name [list left $left] $cy [list w $finger l $switch_l nf $nf]]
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
    # Each bus is about 1.1 um of met2 over 0.48 um a finger, so a 16 finger
    # section is 7 squares, 0.9 ohm end to end and about 0.3 ohm as the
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

# Stack a met2 area up to met4
proc up_to_m4 {x0 y0 x1 y1} {
    via2_area $x0 $y0 $x1 $y1
    via3_area $x0 $y0 $x1 $y1
}

# One row: a precharge switch, then the fixed section and the four binary
# sections, each net alternating between the upper and the lower bus.
# Gate nets go to met3 tracks above the row.
proc filter_row {tag left cy codes} {
    global rfilt_base_w rfilt_base_nf rfilt_finger rfilt_section_nf precharge_finger precharge_nf
    set gap [u 1.2]
    set parts [list [list pc $precharge_finger $precharge_nf precharge_n 0] \
                    [list mb $rfilt_base_w $rfilt_base_nf VSSV 0]]
    set k 0
    foreach nf $rfilt_section_nf code $codes {
        set upper [expr {$k % 2 == 0}]
        lappend parts [list m${k}a $rfilt_finger $nf VSSV $upper] [list m${k}b $rfilt_finger $nf $code $upper]
        incr k
    }
    set x $left
    set devices {}
    foreach part $parts {
        lassign $part name finger nf gate upper_odd
        set dev [bigfet ${tag}_$name $finger $nf $x $cy $upper_odd]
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
    return $devices
}

proc via4_area {x0 y0 x1 y1} {
    rect metal4 $x0 $y0 $x1 $y1
    rect metal5 $x0 $y0 $x1 $y1
    rect via4 [expr {$x0 + 26}] [expr {$y0 + 26}] [expr {$x1 - 26}] [expr {$y1 - 26}]
}

# Join the buses of neighbours that share a net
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

set filter_left [expr {$vssv_x + $bus_width / 2 + [u 3.0]}]
set row_c_cy [expr {$bus_top + [u 10.0]}]
set row_v_cy [expr {$row_c_cy + [u 17.0]}]
set chain_upper {a a n2 n2 n2 n2 n4 n4 n4 n4}
set chain_lower {b n1 n1 n1 n3 n3 n3 n3 b b}
set row_c [filter_row fc $filter_left $row_c_cy {trim0 trim1 trim2 trim3}]
set row_v [filter_row fv $filter_left $row_v_cy {vin_vdl vin_vdl vin_vdl VSSV}]
set row_end [lindex [dict get [lindex $row_v end] bbox] 2]

# Step bypass in its own well, then the step resistor
set bypass [bigfet st_bypass $bypass_finger $bypass_nf [expr {$row_end + [u 1.6]}] $row_v_cy 0]
dict set bypass gate step_on
set step_x [expr {[lindex [dict get $bypass bbox] 2] + [u 4.0]}]
set step [device res_high_po_5p73 st_res $step_x $row_v_cy [list l $step_l]]

foreach row [list $row_c $row_v] {
    bridge_buses $row upper $chain_upper
    bridge_buses $row lower $chain_lower
}
set tracks_c [gate_tracks $row_c [expr {$row_c_cy - [u 4.0]}] {VSSV precharge_n trim0 trim1 trim2 trim3}]
set tracks_v [gate_tracks [concat $row_v [list $bypass]] [expr {$row_v_cy - [u 4.0]}] {VSSV precharge_n vin_vdl step_on}]
# Filter inputs enter at the left end of each row's upper bus, 5 um of
# 1.3 um met2 across the precharge switch to the fixed section, 0.5 ohm
set tie_c [tie_ring [lindex $row_c 0] upper]
set tie_v [tie_ring [lindex $row_v 0] upper]
tie_ring $bypass lower

# Precharge gates of both rows, joined right of the CDL row
set pc_x [expr {[lindex [dict get [lindex $row_c end] bbox] 2] + [u 2.0]}]
lassign [dict get $tracks_c precharge_n] - xb yc
lassign [dict get $tracks_v precharge_n] - xbv yv
hwire metal3 $xb [expr {$pc_x + 34}] $yc 80
hwire metal3 $xbv [expr {$pc_x + 34}] $yv 80
via2 $pc_x $yc
via2 $pc_x $yv
vwire metal2 $pc_x $yc $yv 64

# VSSV gates: the CDL row's track drops onto the column bus on met4,
# the VDL row's track joins it on met2 left of the rows
set gx [expr {$filter_left - [u 1.5]}]
lassign [dict get $tracks_c VSSV] xa - yc
lassign [dict get $tracks_v VSSV] xav - yv
hwire metal3 [expr {$vssv_x - 40}] $xa $yc 80
via3_area [expr {$vssv_x - 40}] [expr {$yc - 40}] [expr {$vssv_x + 40}] [expr {$yc + 40}]
via3_area [expr {$vssv_x - 40}] [expr {$bus_top - 80}] [expr {$vssv_x + 40}] $bus_top
vwire metal4 $vssv_x [expr {$bus_top - 80}] [expr {$yc + 40}] 80
hwire metal3 [expr {$gx - 34}] $xav $yv 80
via2 $gx $yc
via2 $gx $yv
vwire metal2 $gx $yc $yv 64

# vin_vdl gates of the VDL row take the input bus
lassign $tie_v tx ty
lassign [dict get $tracks_v vin_vdl] xa - yt
set vx [expr {$tx - [u 0.6]}]
rect metal2 $vx [expr {$ty - 32}] $tx [expr {$ty + 32}]
vwire metal2 $vx $yt [expr {$ty + 32}] 64
via2 $vx $yt
hwire metal3 $vx $xa $yt 80

# ---------------------------------------------------------------- sinks
set sink_x [expr {[lindex [dict get $step bbox] 2] + [u 4.0]}]
set sink_top [expr {$row_c_cy + [u 2.0]}]
set sink_c [device res_high_po_0p35 sink_cdl $sink_x [expr {$sink_top - [u [expr {$sink_cdl_l / 2.0 + 3.0}]]}] [list l $sink_cdl_l]]
set sink_v_x [expr {$sink_x + [u 4.0]}]
set sink_v [device res_high_po_0p35 sink_vdl $sink_v_x [expr {$sink_top - [u [expr {$sink_vdl_l / 2.0 + 3.0}]]}] [list l $sink_vdl_l]]

# Sink feet onto VSSV, met3 back to the column bus
foreach dev [list $sink_c $sink_v] {
    lassign [dict get $dev bottom] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    set y [expr {$y0 + 40}]
    via1 $x $y
    via2 $x $y
    # Sink return: 2 um met3, 80 um, 40 squares, 1.9 ohm at the sink's 35 uA
    hwire metal3 $vssv_x [expr {$x + 34}] $y 400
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

# vcdl, met4 over the CDL row
# vcdl strap: 4 um met4, 70 um from the last section to the column bus,
# 18 squares at 0.047 ohm/sq, 0.8 ohm
lassign [bus_to_m4 [lindex $row_c 0] lower] - y0 - y1
bus_to_m4 [lindex $row_c end-1] lower
bus_to_m4 [lindex $row_c end] lower
lassign [head_to $sink_c top metal4] hx0 hy0 hx1 hy1
set y1 [expr {$y0 + [u 4.0]}]
rect metal4 [expr {$vcdl_x - $bus_width / 2}] $y0 $hx1 $y1
rect metal4 $hx0 $hy0 $hx1 $y1
rect metal4 [expr {$vcdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vcdl_x + $bus_width / 2}] $y1
via3_area [expr {$vcdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vcdl_x + $bus_width / 2}] $bus_top

# vmid, met4 over the VDL row, narrowed to the lower bus over the bypass
# vmid strap: 4 um met4 over the row, then 1.1 um for the 10 um across the
# bypass to the step, 9 squares, 0.4 ohm from the last section to the step
lassign [bus_to_m4 [lindex $row_v 0] lower] - y0 - y1
bus_to_m4 [lindex $row_v end-1] lower
bus_to_m4 [lindex $row_v end] lower
bus_to_m4 $bypass lower
lassign [head_to $step bottom metal4] hx0 hy0 hx1 hy1
rect metal4 [lindex [dict get [lindex $row_v 0] lower] 0] $y0 $hx1 $y1
rect metal4 [lindex [dict get [lindex $row_v 0] lower] 0] $y0 [expr {[lindex [dict get $bypass bbox] 0] - [u 0.5]}] [expr {$y0 + [u 4.0]}]
rect metal4 $hx0 [expr {min($hy0, $y0)}] $hx1 [expr {max($hy1, $y1)}]

# vvdl, met5 from the bypass and the step down to the column bus
# vvdl strap: 3.2 um met5, 75 um across and 25 um down to the column bus,
# 31 squares at 0.029 ohm/sq, 0.9 ohm
proc up_to_m5 {x0 y0 x1 y1} {
    set w [expr {max($x1 - $x0, 320)}]
    set h [expr {max($y1 - $y0, 320)}]
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    via4_area [expr {$cx - $w / 2}] [expr {$cy - $h / 2}] [expr {$cx + $w / 2}] [expr {$cy + $h / 2}]
    return [list [expr {$cx - $w / 2}] [expr {$cy - $h / 2}] [expr {$cx + $w / 2}] [expr {$cy + $h / 2}]]
}
lassign [bus_to_m4 $bypass upper] bx0 by0 bx1 by1
lassign [up_to_m5 $bx0 $by0 $bx1 $by1] - m5y0 - m5y1
set m5y [expr {$m5y1 + [u 3.0]}]
lassign [head_to $step top metal5] sx0 sy0 sx1 sy1
lassign [up_to_m5 $sx0 $sy0 $sx1 $sy1] sx0 sy0 sx1 sy1
lassign [head_to $sink_v top metal5] vx0 vy0 vx1 vy1
lassign [up_to_m5 $vx0 $vy0 $vx1 $vy1] vx0 vy0 vx1 vy1
set strap_y0 $m5y
set strap_y1 [expr {$m5y + 640}]
rect metal5 [expr {$vvdl_x - $bus_width / 2}] $strap_y0 $vx1 $strap_y1
rect metal5 [expr {($bx0 + $bx1) / 2 - 160}] $m5y0 [expr {($bx0 + $bx1) / 2 + 160}] $strap_y1
rect metal5 $sx0 $sy0 $sx1 $strap_y1
rect metal5 $vx0 $vy0 $vx1 $strap_y1
rect metal5 [expr {$vvdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vvdl_x + $bus_width / 2}] $strap_y1
via3_area [expr {$vvdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vvdl_x + $bus_width / 2}] $bus_top
via4_area [expr {$vvdl_x - $bus_width / 2}] [expr {$bus_top - [u 2.0]}] [expr {$vvdl_x + $bus_width / 2}] $bus_top

# Clock into the first stage of both lines
hwire metal2 [expr {$hop_x(cdl) - 32}] [expr {$hop_x(vdl) + 32}] [expr {$column_top - 32}] 64


# ---------------------------------------------------------------- ports
proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}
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
foreach net {trim0 trim1 trim2 trim3} {
    lassign [dict get $tracks_c $net] xa - y
    pin $net metal3 $xa [expr {$y - 40}] [expr {$xa + 80}] [expr {$y + 40}]
}
foreach {net tracks} [list step_on $tracks_v precharge_n $tracks_v decision $or_gate] {
    lassign [dict get $tracks $net] xa - y
    pin $net metal3 $xa [expr {$y - 40}] [expr {$xa + 80}] [expr {$y + 40}]
}

# Sampler latch outputs, labelled for probing
foreach {net half} [list q_rise $rise q_fall $fall] {
    lassign [dict get $half $net] xa - y
    pin xa/$net metal3 $xa [expr {$y - 40}] [expr {$xa + 80}] [expr {$y + 40}]
}

# ---------------------------------------------------------------- write
select top cell
lassign [box values] x0 y0 x1 y1
puts "oradet_core: [expr {($x1 - $x0) / 200.0}] x [expr {($y1 - $y0) / 200.0}] um"
file mkdir $out_dir
gds write $out_dir/oradet_core.gds
puts "wrote $out_dir/oradet_core.gds"
quit -noprompt
