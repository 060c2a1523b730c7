# sram_column layout

# cell device sizes
set pullup_model sky130_fd_pr__pfet_g5v0d10v5
set m1_w 0.64
set m1_l 0.15
set m2_w 0.42
set m2_l 0.15
set m3_w 0.84
set m3_l 0.8
set m4_w 0.84
set m4_l 0.15
set m5_w 0.84
set m5_l 0.8
set m6_w 0.64
set m6_l 0.15
set m7_w 0.42
set m7_l 0.15

set rows 16
set column_width 7.3

# power straps on metal4 and their via stacks
set vdd_x 2.1
set vss_x 4.9

set gds_file build/gds/sram_column.gds

# Snap every coordinate to the 5 nm grid before it reaches Magic.
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Widen metal1 east and west for a horizontal strap, or north and south on a
# vertical pad where two vias of one device sit 0.44 um apart.
proc via1 {x y {direction h}} {
    square via1 $x $y 0.13
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$direction eq "h"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
}

proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m4 $x $y 0.165
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    square viali $x $y 0.085
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc stack {x y} {
    via1 $x $y h
    via2 $x $y
    via3 $x $y

    # Metal3 is widened here only to meet its minimum area.
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
}

# tap with its metal1 landing
proc tap {diff contact x y} {
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.145}] [expr {$x + 0.205}] [expr {$y + 0.145}]
    square $contact $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
}

# device generators
# Each distinct device becomes its own cell, drawn by the kit's generator at the origin.
proc gate_to_contact {model} {
    if {[string match *pfet* $model]} {return 0.32}
    return 0.275
}

proc device_cell {model w l {gate top}} {
    set name [string map {sky130_fd_pr__ "" . p} "${model}_w${w}_l${l}_$gate"]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set top [expr {$gate eq "top"}]
    set params [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}]]]
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw $params
    return $name
}

# Place a device with its diffusion bottom at ydb and gate centre at x, and
# return the x of its left and right terminals.
proc place {parent model w l x ydb {gate top}} {
    set name [device_cell $model $w $l $gate]
    load $parent -silent
    set reach [expr {[gate_to_contact $model] + 0.035}]
    if {$gate eq "top"} {
        set y [expr {$ydb + $w / 2.0 + $reach / 2.0}]
    } else {
        set y [expr {$ydb + $w / 2.0 - $reach / 2.0}]
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
    set side [expr {$l / 2.0 + 0.145}]
    return [list [expr {$x - $side}] [expr {$x + $side}]]
}

# bit cell
set cell_model_m1 sky130_fd_pr__nfet_01v8_lvt
set cell_model_m2 sky130_fd_pr__nfet_01v8
set cell_model_m4 sky130_fd_pr__nfet_01v8_lvt
set cell_model_m6 sky130_fd_pr__nfet_01v8
set cell_model_m7 sky130_fd_pr__nfet_01v8_lvt

set ydb 0.95
set strap_y [expr {$ydb + 0.21}]
set pmos_ydb 3.4
set cell_height [grid [expr {$pmos_ydb + max($m3_w, $m5_w) + 0.86}]]
set bl_x 0.3
set q_x 1.8
set blb_x 3.25
set qb_x 4.6
set wwl_y 2.35
set rwl_y 3.0
set qline_y 2.25
set qbline_y 2.685

puts "sram_column: drawing sram7t_cell, [format %.3f $column_width] x [format %.3f $cell_height] um"
load sram7t_cell -silent

# place the NMOS row
lassign [place sram7t_cell $cell_model_m4 $m4_w $m4_l 1.1 $ydb] m4_left m4_right
lassign [place sram7t_cell $cell_model_m7 $m7_w $m7_l 2.5 $ydb] m7_left m7_right
lassign [place sram7t_cell $cell_model_m2 $m2_w $m2_l 3.9 $ydb] m2_left m2_right
lassign [place sram7t_cell $cell_model_m1 $m1_w $m1_l 5.3 $ydb] m1_left m1_right
lassign [place sram7t_cell $cell_model_m6 $m6_w $m6_l 6.7 $ydb] m6_left m6_right

# place the pull-ups, gates contacted below
set m5_x [expr {3.2 - 0.2 - ($m5_l / 2.0 + 0.29)}]
set m3_x [expr {3.2 + 0.2 + ($m3_l / 2.0 + 0.29)}]
lassign [place sram7t_cell $pullup_model $m5_w $m5_l $m5_x $pmos_ydb bottom] m5_left m5_right
lassign [place sram7t_cell $pullup_model $m3_w $m3_l $m3_x $pmos_ydb bottom] m3_left m3_right
set pmos_gate_y [expr {$pmos_ydb - 0.32}]

# rails, wordlines and the pull-up well
rect m1 0 0 $column_width 0.36
rect m1 0 [expr {$cell_height - 0.36}] $column_width $cell_height
rect m3 0 [expr {$wwl_y - 0.165}] $column_width [expr {$wwl_y + 0.165}]
rect m3 0 [expr {$rwl_y - 0.165}] $column_width [expr {$rwl_y + 0.165}]
rect nwell 0 2.9 $column_width $cell_height

# strap the NMOS terminals
set strap_bottom [expr {$ydb + 0.08}]
set strap_top [expr {$ydb + 0.34}]
rect m1 $bl_x $strap_bottom $m4_left $strap_top
rect m1 $m4_right $strap_bottom $q_x $strap_top
rect m1 $m7_right $strap_bottom $m2_left $strap_top
rect m1 $m2_right $strap_bottom $m1_left $strap_top
rect m1 $m1_right $strap_bottom $m6_left $strap_top
foreach x [list $bl_x $q_x $blb_x $qb_x] {
    via1 $x $strap_y h
}

# join QB under the NMOS row on local interconnect
rect li [expr {$m7_left - 0.085}] 0.56 [expr {$m7_left + 0.085}] $ydb
rect li [expr {$m2_right - 0.085}] 0.56 [expr {$m2_right + 0.085}] $ydb
rect li [expr {$m7_left - 0.085}] 0.56 [expr {$m2_right + 0.085}] 0.73

# tie M6 to the VSS rail and substrate
rect li [expr {$m6_right - 0.085}] 0 [expr {$m6_right + 0.085}] $ydb
rect psd [expr {$m6_right - 0.205}] 0 [expr {$m6_right + 0.205}] 0.36
square psc $m6_right 0.2 0.085
mcon $m6_right 0.2

# wordline gate stacks
foreach {x w target} [list 1.1 $m4_w $wwl_y 2.5 $m7_w $wwl_y 3.9 $m2_w $rwl_y 6.7 $m6_w $rwl_y] {
    set gate_y [expr {$ydb + $w + 0.275}]
    via1 $x $gate_y h
    rect m2 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] $target
    via2 $x $target
}

# Q from M4 to the gates of M1 and M3
set q_bottom [expr {$qline_y - 0.13}]
set q_top [expr {$qline_y + 0.13}]
set m1_gate_y [expr {$ydb + $m1_w + 0.275}]
rect m1 $q_x $q_bottom 5.415 $q_top
rect m1 5.185 $m1_gate_y 5.415 $q_top
via1 $q_x $qline_y h
rect m1 [expr {$m3_x - 0.115}] $q_bottom [expr {$m3_x + 0.115}] $pmos_gate_y

# QB from M2 to the gate of M5
rect li [expr {$m5_x - 0.085}] 2.6 [expr {$m5_x + 0.085}] $pmos_gate_y
rect li [expr {$m5_x - 0.085}] 2.6 [expr {$qb_x + 0.085}] 2.77
square li $qb_x $qbline_y 0.085
mcon $qb_x $qbline_y
via1 $qb_x $qbline_y h

# pull-up drains to the Q and QB tracks
set m5_drain_y [expr {$pmos_ydb + $m5_w / 2.0}]
set m3_drain_y [expr {$pmos_ydb + $m3_w / 2.0}]
rect m1 $q_x [expr {$m5_drain_y - 0.13}] $m5_left [expr {$m5_drain_y + 0.13}]
rect m1 $m3_right [expr {$m3_drain_y - 0.13}] $qb_x [expr {$m3_drain_y + 0.13}]
via1 $q_x $m5_drain_y h
via1 $qb_x $m3_drain_y h
rect m2 [expr {$q_x - 0.13}] $strap_y [expr {$q_x + 0.13}] $m5_drain_y
rect m2 [expr {$qb_x - 0.13}] $strap_y [expr {$qb_x + 0.13}] $m3_drain_y

# pull-up sources to the VDD rail and well taps
foreach x [list $m5_right $m3_left] w [list $m5_w $m3_w] {
    rect li [expr {$x - 0.085}] [expr {$pmos_ydb + $w}] [expr {$x + 0.085}] $cell_height
    square mvnsc $x [expr {$cell_height - 0.2}] 0.085
    mcon $x [expr {$cell_height - 0.2}]
}
rect mvnsd [expr {$m5_right - 0.205}] [expr {$cell_height - 0.36}] [expr {$m3_left + 0.205}] $cell_height

# bitlines
rect m2 [expr {$bl_x - 0.13}] 0 [expr {$bl_x + 0.13}] $cell_height
rect m2 [expr {$blb_x - 0.13}] 0 [expr {$blb_x + 0.13}] $cell_height

# periphery
# Each row has its gates contacted on top, with stubs up to the channel above,
# and its drains and sources taken down to the channel below. Power terminals
# drop on local interconnect to the VSS line and VDD strip under that channel.
# A row lists name, model, w, l, left, gate, right, slot and an optional gate jog.
# sense_n sits at slot 4.15 with its gate stub straight up, because its 0.5 um
# gate leaves no room for a jogged stub beside its drain.
set periphery {
    {
        {nand_pa pfet_01v8_hvt 0.84 0.15 pull_bl wen vdd 0}
        {nand_pb pfet_01v8_hvt 0.84 0.15 pull_bl wdata vdd 1}
        {nand_na nfet_01v8 0.84 0.15 pull_bl wen nand_mid 2}
        {nand_nb nfet_01v8 0.84 0.15 nand_mid wdata vss 3}
        {wen_n nfet_01v8 0.42 0.15 wen_b wen vss 4}
    }
    {
        {wen_p pfet_01v8_hvt 0.84 0.15 wen_b wen vdd 0}
        {and_p pfet_01v8_hvt 1.26 0.15 pull_blb pull_bl vdd 1}
        {and_n nfet_01v8 0.64 0.15 pull_blb pull_bl vss 2}
        {bl_n nfet_01v8 1.0 0.15 bl pull_bl vss 3}
        {clr nfet_01v8 0.42 0.15 blb blb_clr vss 4}
    }
    {
        {head pfet_01v8_hvt 2.0 0.15 head wen_b vdd 0}
        {bl_p pfet_01v8_hvt 1.0 0.15 bl blb head 1}
        {blb_p pfet_01v8_hvt 1.0 0.15 blb bl head 2}
        {blb_n nfet_01v8 1.0 0.15 blb pull_blb vss 3}
        {latb_n nfet_01v8 0.84 0.15 lat_b lat vss 4}
    }
    {
        {pre pfet_01v8_hvt 0.84 0.15 blb pre_b vdd 0}
        {latb_p pfet_01v8_hvt 1.68 0.15 lat_b lat vdd 1}
        {late_p pfet_01v8_hvt 0.84 0.15 lat_late lat_b vdd 2}
        {late_n nfet_01v8 0.42 0.15 lat_late lat_b vss 3}
        {sense_n nfet_01v8 0.84 0.5 so blb vss 4.15 0}
    }
    {
        {sense_p pfet_01v8_lvt 0.84 0.35 so blb vdd 0 0.75}
        {mpass_p pfet_01v8_hvt 0.84 0.15 so lat_b master 1}
        {mkeep_p2 pfet_01v8_hvt 0.42 0.15 master lat_late mkeep_p 2}
        {mpass_n nfet_01v8 0.84 0.15 so lat_late master 3}
        {mkeep_n2 nfet_01v8 0.42 0.15 master lat_b mkeep_n 4}
    }
    {
        {mfwd_p pfet_01v8_hvt 1.68 0.15 master_b master vdd 0}
        {mkeep_p1 pfet_01v8_hvt 0.42 0.15 mkeep_p master_b vdd 1}
        {spass_p pfet_01v8_hvt 0.84 0.15 master_b lat slave 2}
        {mfwd_n nfet_01v8 0.84 0.15 master_b master vss 3}
        {mkeep_n1 nfet_01v8 0.42 0.15 mkeep_n master_b vss 4}
    }
    {
        {sfwd_p pfet_01v8_hvt 0.84 0.15 slave_b slave vdd 0}
        {skeep_p2 pfet_01v8_hvt 0.42 0.15 slave lat_b skeep_p 1}
        {skeep_p1 pfet_01v8_hvt 0.42 0.15 skeep_p slave_b vdd 2}
        {spass_n nfet_01v8 0.84 0.15 master_b lat_b slave 3}
        {sfwd_n nfet_01v8 0.42 0.15 slave_b slave vss 4}
    }
    {
        {out_p pfet_01v8_hvt 1.68 0.15 dout slave vdd 0}
        {skeep_n2 nfet_01v8 0.42 0.15 slave lat skeep_n 1}
        {skeep_n1 nfet_01v8 0.42 0.15 skeep_n slave_b vss 2}
        {out_n nfet_01v8 0.84 0.15 dout slave vss 3}
    }
}

# Channel k lies under row k; channel 0 takes the bitlines from the array.
# A net ending in * runs the full width as a port shared by all columns.
set channels {
    {wen* wdata bl blb}
    {pull_bl nand_mid wen_b wen blb_clr*}
    {wen_b pull_blb bl blb lat*}
    {head bl blb lat_b pre_b* lat}
    {blb lat_b so lat_late}
    {so master mkeep_p mkeep_n master_b lat}
    {master_b mkeep_p mkeep_n slave lat_b slave_b}
    {slave_b slave skeep_p master_b lat}
    {dout slave skeep_n}
}

# metal4 risers between channels: net x first last (last may be bottom)
set risers {
    {bl 0.35 0 3}
    {blb 3.45 0 4}
    {wdata 6.9 0 bottom}
    {wen 1.0 0 1}
    {wen_b 2.8 1 2}
    {lat 4.1 2 7}
    {lat_b 5.6 3 6}
    {so 1.0 4 5}
    {master_b 6.25 5 7}
    {mkeep_p 2.8 5 6}
    {mkeep_n 0.35 5 6}
    {slave_b 1.0 6 7}
    {slave 3.45 6 8}
    {dout 2.8 8 bottom}
}

set slot_pitch 1.4
set slot_origin 0.75
set track_pitch 0.7

load sram_column -silent
puts "sram_column: placing the array"

# place the array, odd rows mirrored so neighbours share rails and wells
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        getcell sram7t_cell child 0 0 parent 0um [grid [expr {$row * $cell_height}]]um
    } else {
        getcell sram7t_cell v child 0 0 parent 0um [grid [expr {($row + 1) * $cell_height}]]um
    }
}
set array_top [expr {$rows * $cell_height}]

# tie array rails to the straps
for {set edge 0} {$edge <= $rows} {incr edge} {
    set y [expr {$edge * $cell_height}]
    if {$edge == 0} {set y 0.165}
    if {$edge == $rows} {set y [expr {$array_top - 0.165}]}
    if {$edge % 2 == 0} {stack $vss_x $y} else {stack $vdd_x $y}
}

# Collect every pin of every channel before drawing, so each track spans its pins.
puts "sram_column: placing the periphery"
set channel_count [llength $channels]
for {set k 0} {$k < $channel_count} {incr k} {
    set pins($k) {}
}
dict set pins(0) bl [list $bl_x]
dict set pins(0) blb [list $blb_x]

proc add_pin {channel net x} {
    upvar pins pins
    if {[dict exists $pins($channel) $net]} {
        dict lappend pins($channel) $net $x
    } else {
        dict set pins($channel) $net [list $x]
    }
}

# Lay out the channels and rows from the top down.
set y -0.75
set track_y(0) {}
foreach net [lindex $channels 0] {
    dict set track_y(0) [string trimright $net *] $y
    set y [expr {$y - $track_pitch}]
}
set line_vss {}
set line_vdd {}
set row_ydb {}
set row_index 0
foreach row $periphery {
    incr row_index
    set reach 0
    foreach device $row {
        lassign $device name model w l
        set reach [expr {max($reach, $w + [gate_to_contact sky130_fd_pr__$model])}]
    }
    if {$row_index == 1} {
        set ydb [expr {$y + $track_pitch - 0.19 - 0.6 - $reach}]
    } else {
        set ydb [expr {[lindex $line_vdd end] - 0.55 - $reach}]
    }
    lappend row_ydb $ydb
    puts "sram_column: row $row_index at y = [format %.2f $ydb]"
    set y [expr {$ydb - 0.45}]
    set track_y($row_index) {}
    foreach net [lindex $channels $row_index] {
        dict set track_y($row_index) [string trimright $net *] $y
        set y [expr {$y - $track_pitch}]
    }
    set vss_y [expr {$y + $track_pitch - 0.75}]
    set vdd_y [expr {$vss_y - 0.8}]
    lappend line_vss $vss_y
    lappend line_vdd $vdd_y
    set y $vdd_y
}
set bottom [expr {[lindex $line_vdd end] - 0.5}]

# lines and strips
foreach vss_y $line_vss vdd_y $line_vdd {
    rect m1 0 [expr {$vss_y - 0.17}] $column_width [expr {$vss_y + 0.17}]
    rect m1 0 [expr {$vdd_y - 0.17}] $column_width [expr {$vdd_y + 0.17}]
    rect nwell 0 [expr {$vdd_y - 0.45}] $column_width [expr {$vdd_y + 0.45}]
    stack $vss_x $vss_y
    stack $vdd_x $vdd_y
}

# devices, stubs and drops
set row_index 0
set taps_vss {}
set taps_vdd {}
set gate_stubs {}
set drain_stubs {}
foreach row $periphery ydb $row_ydb {
    incr row_index
    set vss_y [lindex $line_vss [expr {$row_index - 1}]]
    set vdd_y [lindex $line_vdd [expr {$row_index - 1}]]
    if {$row_index == 1} {
        set well_top ""
    } else {
        set well_top [lindex $line_vdd [expr {$row_index - 2}]]
    }
    set previous_well ""
    set reach_row 0
    foreach device $row {
        lassign $device name model w l
        set reach_row [expr {max($reach_row, $w + [gate_to_contact sky130_fd_pr__$model])}]
    }
    foreach device $row {
        lassign $device name model w l left gate right slot jog
        if {$jog eq ""} {set jog 0.65}
        set x [expr {$slot_origin + $slot * $slot_pitch}]
        lassign [place sram_column sky130_fd_pr__$model $w $l $x $ydb] left_x right_x

        # gate stub up to the channel above
        set gate_y [expr {$ydb + $w + [gate_to_contact sky130_fd_pr__$model]}]
        set stub_x [expr {$x + $jog}]
        rect m1 $x [expr {$gate_y - 0.115}] $stub_x [expr {$gate_y + 0.115}]
        via1 $stub_x $gate_y h
        add_pin [expr {$row_index - 1}] $gate $stub_x
        lappend gate_stubs [list $stub_x $gate_y [expr {$row_index - 1}] $gate]

        # drain and source stubs down to the channel below
        foreach net [list $left $right] tx [list $left_x $right_x] {
            if {$net eq "vss" || $net eq "vdd"} {
                set target [expr {$net eq "vss" ? $vss_y : $vdd_y}]
                rect li [expr {$tx - 0.085}] $target [expr {$tx + 0.085}] $ydb
                if {$net eq "vss"} {
                    tap psd psc $tx $target
                    lappend taps_vss [list $row_index $tx]
                } else {
                    tap nsd nsc $tx $target
                    lappend taps_vdd [list $row_index $tx]
                }
            } else {
                via1 $tx [expr {$ydb + 0.13}] v
                add_pin $row_index $net $tx
                lappend drain_stubs [list $tx [expr {$ydb + 0.13}] $row_index $net]
            }
        }

        # well column for a PMOS, joined to its neighbour
        if {[string match pfet* $model]} {
            set half [expr {$l / 2.0 + 0.29 + 0.18}]
            set top [expr {$well_top eq "" ? $ydb + $reach_row + 0.4 : $well_top}]
            rect nwell [expr {$x - $half}] $top [expr {$x + $half}] $vdd_y
            if {$previous_well ne ""} {
                rect nwell $previous_well $top [expr {$x - $half}] $vdd_y
            }
            set previous_well [expr {$x + $half}]
        } else {
            set previous_well ""
        }
    }
}

# Give every strip and line a tap even where no device drops onto it.
for {set k 1} {$k <= [llength $periphery]} {incr k} {
    set has_vss 0
    foreach tap_entry $taps_vss {if {[lindex $tap_entry 0] == $k} {set has_vss 1}}
    if {!$has_vss} {
        tap psd psc [expr {$vss_x + 0.6}] [lindex $line_vss [expr {$k - 1}]]
    }
    set has_vdd 0
    foreach tap_entry $taps_vdd {if {[lindex $tap_entry 0] == $k} {set has_vdd 1}}
    if {!$has_vdd} {
        tap nsd nsc [expr {$vdd_x + 0.6}] [lindex $line_vdd [expr {$k - 1}]]
    }
}

# risers join the channels on metal4
foreach riser $risers {
    lassign $riser net x first last
    if {$last eq "bottom"} {
        set y_end $bottom
        set last_channel $first
    } else {
        set y_end [dict get $track_y($last) $net]
        set last_channel $last
    }
    set y_start [dict get $track_y($first) $net]
    rect m4 [expr {$x - 0.165}] $y_start [expr {$x + 0.165}] $y_end
    for {set k $first} {$k <= $last_channel} {incr k} {
        if {[dict exists $track_y($k) $net]} {
            via3 $x [dict get $track_y($k) $net]
            add_pin $k $net $x
        }
    }
}

# tracks, and the stubs that end on them
for {set k 0} {$k < $channel_count} {incr k} {
    foreach entry [lindex $channels $k] {
        set net [string trimright $entry *]
        if {![dict exists $pins($k) $net]} {
            error "channel $k lists $net, which has no pin there"
        }
    }
    dict for {net xs} $pins($k) {
        if {![dict exists $track_y($k) $net]} {
            error "channel $k has no track for $net"
        }
        set ty [dict get $track_y($k) $net]
        if {[lsearch -exact [lindex $channels $k] "$net*"] >= 0} {
            set x1 0
            set x2 $column_width
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.21}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.21}]
            if {$x2 - $x1 < 0.9} {
                set middle [expr {($x1 + $x2) / 2.0}]
                set x1 [expr {max(0.0, $middle - 0.45)}]
                set x2 [expr {$x1 + 0.9}]
            }
        }
        rect m3 $x1 [expr {$ty - 0.165}] $x2 [expr {$ty + 0.165}]
    }
}
foreach stub [concat $gate_stubs $drain_stubs] {
    lassign $stub x y k net
    set ty [dict get $track_y($k) $net]
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    via2 $x $ty
}

# bitlines from the array into channel 0
foreach x [list $bl_x $blb_x] net {bl blb} {
    set ty [dict get $track_y(0) $net]
    rect m2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] 0
    via2 $x $ty
}

# straps
rect m4 [expr {$vdd_x - 0.2}] $bottom [expr {$vdd_x + 0.2}] $array_top
rect m4 [expr {$vss_x - 0.2}] $bottom [expr {$vss_x + 0.2}] $array_top

# port labels, in the order of the schematic
puts "sram_column: labelling ports"
set port_index 0
proc port_label {name layer x1 y1 x2 y2} {
    upvar port_index port_index
    incr port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $port_index
}
port_label bl m2 [expr {$bl_x - 0.13}] [expr {$array_top - 0.4}] [expr {$bl_x + 0.13}] $array_top
port_label blb m2 [expr {$blb_x - 0.13}] [expr {$array_top - 0.4}] [expr {$blb_x + 0.13}] $array_top
foreach line {wwl rwl} y_line [list $wwl_y $rwl_y] {
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            set y [expr {$row * $cell_height + $y_line}]
        } else {
            set y [expr {($row + 1) * $cell_height - $y_line}]
        }
        port_label $line$row m3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
}
foreach net {pre_b blb_clr lat wen} {
    for {set k 0} {$k < $channel_count} {incr k} {
        if {[lsearch -exact [lindex $channels $k] "$net*"] >= 0} {
            set ty [dict get $track_y($k) $net]
            port_label $net m3 0 [expr {$ty - 0.15}] 0.3 [expr {$ty + 0.15}]
        }
    }
}
port_label wdata m4 6.735 $bottom 7.065 [expr {$bottom + 0.4}]
port_label dout m4 2.635 $bottom 2.965 [expr {$bottom + 0.4}]
port_label vdd m4 [expr {$vdd_x - 0.2}] [expr {$array_top - 0.4}] [expr {$vdd_x + 0.2}] $array_top
port_label vss m4 [expr {$vss_x - 0.2}] [expr {$array_top - 0.4}] [expr {$vss_x + 0.2}] $array_top

puts "sram_column: [format %.2f $column_width] x [format %.2f [expr {$array_top - $bottom}]] um, writing $gds_file"
file mkdir [file dirname $gds_file]
select top cell
gds write $gds_file
quit -noprompt
