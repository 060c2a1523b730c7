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
# The periphery is drawn as diffusion strips, each a run of devices that share their
# source and drain contacts, in three rows: the bitline devices, the write driver's
# gating and the capture latch. A strip is aligned on one edge and has its gates
# contacted in the band beyond the other. Rows 2 and 3 pair an NMOS and a PMOS strip
# on common gates, contacted in the band between them.
set magic_type {
    sky130_fd_pr__nfet_01v8 nfet
    sky130_fd_pr__pfet_01v8_hvt pfethvt
    sky130_fd_pr__pfet_01v8_lvt pfetlvt
}

# Gate edges stand 0.18 um off the contacts, wider than the rule, so that a strip may
# change width at any contact and a metal1 wire on a contact clears the gate pads.
# The devices on BLB take the rule's 0.055 um on the BLB side instead, and 0.135 um
# where a narrower gate faces the wider diffusion, to keep BLB's junction small.
proc reach {l {gap 0.18}} {
    return [expr {0.085 + $gap + $l / 2.0}]
}

# Draw a strip from its first terminal at x0. The diffusion starts at edge and grows
# in direction dir (1 up, -1 down). Items alternate terminal and device
# {name model w l ?left_gap? ?right_gap?}; terminals named vdd or vss drop on local
# interconnect to the rail. A strip faced on its edge has its gates contacted on the
# aligned side instead of the far one.
proc strip {kind edge dir x0 rail items {face far}} {
    global magic_type gate_x gate_l gate_far
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]

    # terminal and gate positions
    set x $x0
    set terminals [list [list [lindex $items 0] $x]]
    set devices {}
    foreach {device terminal} [lrange $items 1 end] {
        lassign $device name model w l left_gap right_gap
        if {$left_gap eq ""} {set left_gap 0.18}
        if {$right_gap eq ""} {set right_gap 0.18}
        set gx [expr {$x + [reach $l $left_gap]}]
        set x [expr {$gx + [reach $l $right_gap]}]
        lappend devices [list $name $model $w $l $gx]
        lappend terminals [list $terminal $x]
    }

    # diffusion, channels and gate poly
    set index 0
    foreach device $devices {
        lassign $device name model w l gx
        set left [lindex $terminals $index 1]
        set right [lindex $terminals [expr {$index + 1}] 1]
        set far [expr {$edge + $dir * $w}]
        rect $diff [expr {$left - 0.145}] $edge [expr {$right + 0.145}] $far
        rect poly [expr {$gx - $l / 2.0}] [expr {$edge - $dir * 0.13}] \
            [expr {$gx + $l / 2.0}] [expr {$far + $dir * 0.13}]
        rect [dict get $magic_type sky130_fd_pr__$model] [expr {$gx - $l / 2.0}] $edge \
            [expr {$gx + $l / 2.0}] $far
        set gate_x($name) $gx
        set gate_l($name) $l
        set gate_far($name) [expr {$face eq "far" ? $far : $edge}]
        incr index
    }

    # contacts, as tall as the wider neighbour
    set index 0
    foreach terminal $terminals {
        lassign $terminal net x
        set w 0
        foreach k [list [expr {$index - 1}] $index] {
            if {$k >= 0 && $k < [llength $devices]} {
                set w [expr {max($w, [lindex $devices $k 2])}]
            }
        }
        set near [expr {$edge + $dir * 0.06}]
        set far [expr {$edge + $dir * ($w - 0.06)}]
        rect $contact [expr {$x - 0.085}] $near [expr {$x + 0.085}] $far
        rect li [expr {$x - 0.085}] [expr {$near - $dir * 0.08}] [expr {$x + 0.085}] [expr {$far + $dir * 0.08}]
        if {$net eq "vdd" || $net eq "vss"} {
            set beyond [expr {$rail > $edge ? $rail + 0.165 : $rail - 0.165}]
            rect li [expr {$x - 0.085}] $edge [expr {$x + 0.085}] $beyond
            mcon $x $rail
        }
        incr index
    }
}

# Contact a gate at y, carrying its poly out from the diffusion.
proc gate_pad {name y} {
    global gate_x gate_l gate_far
    set x $gate_x($name)
    set half [expr {$gate_l($name) / 2.0}]
    rect poly [expr {$x - $half}] $gate_far($name) [expr {$x + $half}] $y
    poly_contact $x $y [expr {max($half, 0.135)}]
}

proc poly_contact {x y half} {
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    square pc $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
}

# Join an NMOS and a PMOS gate with one poly line.
proc common_gate {upper lower} {
    global gate_x gate_l gate_far
    set half [expr {min($gate_l($upper), $gate_l($lower)) / 2.0}]
    set x $gate_x($upper)
    rect poly [expr {$x - $half}] $gate_far($lower) [expr {$x + $half}] $gate_far($upper)
}

# thin wires
proc wire_h {layer x1 x2 y {width 0}} {
    if {$width == 0} {set width [dict get {m1 0.14 m2 0.14 m3 0.3 li 0.17} $layer]}
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc wire_v {layer x y1 y2 {width 0}} {
    if {$width == 0} {set width [dict get {m1 0.14 m2 0.14 m3 0.3 li 0.17} $layer]}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Flatten the metal3 of a rail's via stack along the rail, so that a track may pass
# closer above or below it.
proc rail_stack {x y} {
    via1 $x $y h
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.165}] [expr {$x + 0.5}] [expr {$y + 0.165}]
}

# metal2 to metal4, with metal3 grown to its minimum area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
}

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

puts "sram_column: drawing the periphery"

# strip edges, from the array down
set bitline_p_top -1.15
set bitline_n_top -3.52
set write_n_top -5.965
set write_p_bottom -9.675
set capture_p_bottom -11.915
set capture_n_top -13.995

# rails, wells and taps
set rail_vdd1 -0.69
set rail_vss2 [expr {$write_n_top + 0.45}]
set rail_vdd3 [expr {$write_p_bottom - 0.42}]
set rail_vss4 [expr {$capture_n_top - 1.27}]
set bottom [expr {$rail_vss4 - 0.38}]
foreach {y net taps} [list $rail_vdd1 vdd {6.5} $rail_vss2 vss {1.5 6.5} $rail_vdd3 vdd {1.5} \
        $rail_vss4 vss {1.0}] {
    rect m1 0 [expr {$y - 0.17}] $column_width [expr {$y + 0.17}]
    foreach x $taps {
        if {$net eq "vdd"} {tap nsd nsc $x $y} else {tap psd psc $x $y}
    }
    rail_stack [set ${net}_x] $y
}
rect nwell 0 -2.40 $column_width -0.34
rect nwell 0 -3.45 1.5 -2.40
rect nwell 0 [expr {$capture_p_bottom - 0.55}] $column_width [expr {$write_p_bottom + 1.66}]

# bitline devices
# BLB meets its devices at the array's end, on the x of its array wire. The sense
# inverter shares the precharge's and clamp's diffusion, its gate 0.74 um from the
# precharge's for the LVTN rule.
set sense_x 4.54
strip p $bitline_p_top -1 0.40 $rail_vdd1 {
    vdd {head pfet_01v8_hvt 2.0 0.15} head
}
strip p $bitline_p_top -1 2.015 $rail_vdd1 {
    bl {bl_p pfet_01v8_hvt 1.0 0.15} head {blb_p pfet_01v8_hvt 1.0 0.15 0.18 0.055} blb
    {pre pfet_01v8_hvt 0.84 0.15 0.135} vdd {sense_p pfet_01v8_lvt 0.42 0.35 0.395} sense_out
}
# The bitline NMOS drop their sources past their gate contacts to the rail of row 2,
# which leaves the band above them free for the sense NMOS gate.
strip n $bitline_n_top -1 2.015 $rail_vss2 {
    bl {bl_n nfet_01v8 1.0 0.15} vss {blb_n nfet_01v8 1.0 0.15 0.18 0.055} blb
    {clr nfet_01v8 0.42 0.15 0.135} vss {sense_n nfet_01v8 0.42 0.5 0.32} sense_out
}
# check the sense gates line up
if {abs($gate_x(sense_p) - $sense_x) > 0.001 || abs($gate_x(sense_n) - $sense_x) > 0.001} {
    error "sense gates at $gate_x(sense_p) and $gate_x(sense_n), not $sense_x"
}

# write driver gating, NMOS over PMOS on common gates
strip n $write_n_top -1 0.74 $rail_vss2 {
    wen_b {wen_n nfet_01v8 0.42 0.15} vss {nand_nb nfet_01v8 0.84 0.15} nand_mid
    {nand_na nfet_01v8 0.84 0.15} pull_bl
}
strip n $write_n_top -1 3.34 $rail_vss2 {
    vss {and_n nfet_01v8 0.64 0.15} pull_blb
}
strip p $write_p_bottom 1 0.74 $rail_vdd3 {
    wen_b {wen_p pfet_01v8_hvt 0.84 0.15} vdd {nand_pb pfet_01v8_hvt 0.84 0.15} pull_bl
    {nand_pa pfet_01v8_hvt 0.84 0.15} vdd
}
strip p $write_p_bottom 1 3.34 $rail_vdd3 {
    vdd {and_p pfet_01v8_hvt 1.26 0.15} pull_blb
}

# capture latch and output, PMOS over NMOS
# Both strips are aligned on the band between them, which keeps the gate poly short.
strip p $capture_p_bottom 1 2.52 $rail_vdd3 {
    lat_b {latb_p pfet_01v8_hvt 0.42 0.15} vdd {keep_pd pfet_01v8_hvt 0.42 0.15} keep_p
    {keep_pc pfet_01v8_hvt 0.42 0.15} x {fwd_pc pfet_01v8_hvt 0.84 0.15} fwd_p
    {fwd_pd pfet_01v8_hvt 0.84 0.15} vdd {out_p pfet_01v8_hvt 1.68 0.15} dout
} edge
strip n $capture_n_top -1 2.52 $rail_vss4 {
    lat_b {latb_n nfet_01v8 0.42 0.15} vss {keep_nd nfet_01v8 0.42 0.15} keep_n
    {keep_nc nfet_01v8 0.42 0.15} x {fwd_nc nfet_01v8 0.42 0.15} fwd_n
    {fwd_nd nfet_01v8 0.42 0.15} vss {out_n nfet_01v8 0.84 0.15} dout
} edge

# bitline columns
# BLB is thin between its vias, since its own wire is most of its load.
puts "sram_column: routing BL and BLB"
set bl_wire [expr {$gate_x(bl_p) - [reach 0.15]}]
set level_1 -2.47
set level_2 -3.01
set bitline_p_via [expr {$bitline_p_top - 0.25}]
set bitline_n_via [expr {$bitline_n_top - 0.30}]
wire_v m2 $bl_x 0 $bitline_p_via 0.26
wire_h m2 $bl_x $bl_wire $bitline_p_via 0.26
wire_v m2 $bl_wire $bitline_p_via $bitline_n_via 0.26
wire_v m2 $blb_x 0 $bitline_n_via
foreach x [list $bl_wire $blb_x] {
    foreach y [list $bitline_p_via $bitline_n_via] {
        mcon $x $y
        via1 $x $y v
    }
}

# band under the bitline PMOS
gate_pad bl_p $level_1
gate_pad blb_p $level_2
gate_pad pre $level_2
set head_pad -3.47
gate_pad head $head_pad
gate_pad sense_p $level_1
wire_h m1 $gate_x(bl_p) $sense_x $level_1
via1 $blb_x $level_1 h
set bl_strap -3.40
wire_v m1 $gate_x(blb_p) $level_2 $bl_strap
wire_h m1 $bl_wire $gate_x(blb_p) $bl_strap
wire_v m1 $bl_wire $bl_strap $bitline_n_via 0.26

# sense NMOS gate, contacted above its strip
set sense_n_pad [expr {$bitline_n_top + 0.275}]
rect poly [expr {$sense_x - 0.25}] $bitline_n_top [expr {$sense_x + 0.25}] $sense_n_pad
poly_contact $sense_x $sense_n_pad 0.25
wire_v m1 $sense_x $level_1 $sense_n_pad

# pre_b track, its via clear of BLB
set pre_b_y $level_2
set pre_b_via 3.70
wire_h m1 $gate_x(pre) $pre_b_via $level_2 0.26
via1 $pre_b_via $level_2 h
via2 $pre_b_via $level_2
rect m3 0 [expr {$pre_b_y - 0.165}] $column_width [expr {$pre_b_y + 0.165}]

# head strap inside the PMOS strip, under the BL via
set head_y -1.945
set head_left [expr {$gate_x(head) + [reach 0.15]}]
set head_right [expr {$gate_x(bl_p) + [reach 0.15]}]
mcon $head_left $head_y
mcon $head_right $head_y
wire_h m1 $head_left $head_right $head_y 0.23

# sense output, kept 1 um off the BLB wire to the sense NMOS gate
set sense_wire 5.58
set sense_p_contact [expr {$bitline_p_top - 0.21}]
set sense_n_contact [expr {$bitline_n_top - 0.21}]
foreach x [list [expr {$sense_x + [reach 0.35]}] [expr {$sense_x + [reach 0.5]}]] \
        y [list $sense_p_contact $sense_n_contact] {
    mcon $x $y
    wire_h m1 $x $sense_wire $y
    via1 $sense_wire $y h
}

# band under the bitline NMOS
set level_n1 [expr {$bitline_n_top - 1.365}]
set blb_clr_y $level_n1
foreach name {bl_n blb_n clr} {
    gate_pad $name $level_n1
    via1 $gate_x($name) $level_n1 v
}
via2 $gate_x(clr) $level_n1
rect m3 0 [expr {$blb_clr_y - 0.165}] $column_width [expr {$blb_clr_y + 0.165}]

# row 2 gates
puts "sram_column: routing the write driver"
set level_2_pad [expr {$write_n_top - 1.115}]
foreach {upper lower} {wen_n wen_p nand_nb nand_pb nand_na nand_pa and_n and_p} {
    common_gate $upper $lower
    gate_pad $upper $level_2_pad
}

# wen on one track, the second gate joined over the NMOS
set wen_y $level_2_pad
set wen_join [expr {$write_n_top - 0.70}]
wire_v m1 $gate_x(wen_n) $level_2_pad $wen_join
wire_h m1 $gate_x(wen_n) $gate_x(nand_na) $wen_join
wire_v m1 $gate_x(nand_na) $wen_join $level_2_pad
via1 $gate_x(wen_n) $wen_y v
via2 $gate_x(wen_n) $wen_y
rect m3 0 [expr {$wen_y - 0.165}] $column_width [expr {$wen_y + 0.165}]

# wen_b from both strips up to the header
set wen_b_x [expr {$gate_x(wen_n) - [reach 0.15]}]
set write_n_contact [expr {$write_n_top - 0.21}]
set write_p_contact [expr {$write_p_bottom + 0.66}]
mcon $wen_b_x $write_n_contact
via1 $wen_b_x $write_n_contact v
mcon $wen_b_x $write_p_contact
wire_v m1 $wen_b_x $write_n_contact $write_p_contact
wire_v m2 $wen_b_x $write_n_contact $head_pad 0.26
via1 $gate_x(head) $head_pad h

# pull_bl from the NAND to the AND gate and up to the BL pull-down
set pull_bl_low [expr {$level_2_pad - 0.485}]
set pull_bl_n [expr {$gate_x(nand_na) + [reach 0.15]}]
set pull_bl_p [expr {$gate_x(nand_pb) + [reach 0.15]}]
mcon $pull_bl_n [expr {$write_n_top - 0.45}]
wire_v m1 $pull_bl_n [expr {$write_n_top - 0.45}] $pull_bl_low
mcon $pull_bl_p $write_p_contact
wire_v m1 $pull_bl_p $pull_bl_low $write_p_contact
wire_h m1 $pull_bl_p $gate_x(and_n) $pull_bl_low
wire_v m1 $gate_x(and_n) $pull_bl_low $level_2_pad
wire_v m2 $gate_x(bl_n) $level_n1 $pull_bl_low 0.26
via1 $gate_x(bl_n) $pull_bl_low h
wire_h m1 $pull_bl_p $gate_x(bl_n) $pull_bl_low 0.26

# pull_blb from the AND gate up to the BLB pull-down
set pull_blb_jog [expr {$level_2_pad - 0.985}]
set pull_blb_x [expr {$gate_x(and_n) + [reach 0.15]}]
set pull_blb_n [expr {$write_n_top - 0.32}]
set pull_blb_p [expr {$write_p_bottom + 1.06}]
mcon $pull_blb_x $pull_blb_n
mcon $pull_blb_x $pull_blb_p
wire_v m1 $pull_blb_x $pull_blb_n $pull_blb_p
wire_v m2 $gate_x(blb_n) $level_n1 $pull_blb_jog 0.26
wire_h m2 $gate_x(blb_n) $pull_blb_x $pull_blb_jog 0.26
via1 $pull_blb_x $pull_blb_jog v

# wdata from its port
set wdata_y [expr {$level_2_pad - 0.735}]
set wdata_x 6.9
via1 $gate_x(nand_nb) $level_2_pad v
wire_v m2 $gate_x(nand_nb) $level_2_pad $wdata_y 0.26
via2 $gate_x(nand_nb) $wdata_y
wire_h m3 $gate_x(nand_nb) $wdata_x $wdata_y 0.33
via3 $wdata_x $wdata_y
wire_v m4 $wdata_x $wdata_y [expr {$bottom + 0.165}] 0.33

# row 3 gates
# The three lat gates are contacted on one level and joined on metal1 under their
# track. lat_b runs along the PMOS strip and drops across lat on metal2 to the NMOS
# keeper.
puts "sram_column: routing the capture latch"
set level_p [expr {$capture_p_bottom - 0.32}]
set level_m [expr {$level_p - 0.54}]
set level_n [expr {$level_m - 0.54}]
set level_dout [expr {$level_n - 0.40}]
foreach {upper lower} {latb_p latb_n keep_pd keep_nd fwd_pd fwd_nd out_p out_n} {
    common_gate $upper $lower
}
gate_pad latb_p $level_m
gate_pad keep_pc $level_m
gate_pad fwd_nc $level_m
gate_pad fwd_pc $level_p
gate_pad fwd_pd $level_p
gate_pad keep_nc $level_n
gate_pad out_p $level_n
gate_pad keep_pd $level_dout

# contacts that cross the band
set lat_b_x [expr {$gate_x(latb_p) - [reach 0.15]}]
set x_x [expr {$gate_x(keep_pc) + [reach 0.15]}]
set dout_x [expr {$gate_x(out_p) + [reach 0.15]}]
set lat_b_bar [expr {$capture_p_bottom + 0.18}]
set upper_contact [expr {$capture_p_bottom + 0.20}]
set x_upper [expr {$capture_p_bottom + 0.70}]
set lower_contact [expr {$capture_n_top - 0.21}]
foreach y [list $lat_b_bar $lower_contact] {
    mcon $lat_b_x $y
}
foreach y [list $upper_contact $lower_contact] {
    mcon $dout_x $y
}
foreach y [list $x_upper $lower_contact] {
    mcon $x_x $y
    via1 $x_x $y v
}
wire_v m1 $lat_b_x $lat_b_bar $lower_contact
wire_v m2 $x_x $x_upper $lower_contact
wire_v m1 $dout_x $upper_contact $lower_contact

# lat
set lat_y $level_m
wire_h m1 $gate_x(latb_p) $gate_x(fwd_nc) $level_m
via1 $gate_x(latb_p) $lat_y v
via2 $gate_x(latb_p) $lat_y
rect m3 0 [expr {$lat_y - 0.15}] $column_width [expr {$lat_y + 0.15}]

# lat_b, along the PMOS strip to keep it off lat
wire_h m1 $lat_b_x $gate_x(fwd_pc) $lat_b_bar
wire_v m1 $gate_x(fwd_pc) $lat_b_bar $level_p
via1 $gate_x(keep_nc) $lat_b_bar h
wire_v m2 $gate_x(keep_nc) $lat_b_bar $level_n 0.26
via1 $gate_x(keep_nc) $level_n v

# x to the output gates
wire_h m2 $x_x $gate_x(out_p) $level_n
via1 $gate_x(out_p) $level_n v

# sense output to the forward gates
wire_v m2 $sense_wire $sense_p_contact $level_p 0.26
via1 $gate_x(fwd_pd) $level_p h

# dout to the keeper gates and the port
set dout_port 2.8
wire_h m1 $gate_x(keep_pd) $dout_x $level_dout
via1 $gate_x(keep_pd) $level_dout h
wire_h m2 $dout_port $gate_x(keep_pd) $level_dout 0.26
via23 $dout_port $level_dout
wire_v m4 $dout_port $level_dout [expr {$bottom + 0.165}] 0.33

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
    set y [set ${net}_y]
    port_label $net m3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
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
