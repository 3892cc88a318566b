# ------------------------------------------------------------------------------
# word_slice.tcl  draws one NANTA word slice in Magic
# ------------------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc fmt {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
               [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal or vertical wire between two points, extended by half its width
proc wire {layer x1 y1 x2 y2 {width 0.16}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias from metal lo up to metal hi, with pads that meet the minimum areas
# (M1 0.09 um2, M2 to M5 0.144 um2)
proc stack {x y lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        square metal$level $x $y [expr {$level == 1 ? 0.30 : 0.38}]
        if {$level < $hi} { square via$level $x $y 0.21 }
    }
}

# Metal1 onto a Metal2 line or rail, landing on it without a pad
proc line_tie {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    square via1 $x $y 0.21
}

# Metal5 plate onto a Metal2 rail, landing on the rail without a pad
proc plate_tie {x y} {
    square via2 $x $y 0.21
    stack $x $y 3 5
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Terminal of a placed device: the point of its generator's label
proc term {name terminal} {
    findlabel $name/$terminal
    lassign [box values] x y
    return [list $x $y]
}

# Place a kit device so that terminal ref lands on (x, y). orient lists the
# flips (sideways, upsidedown) applied before the move.
proc device {name type params x y {orient {}} {ref D}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    foreach flip $orient { $flip }
    lassign [term $name $ref] rx ry
    select cell $name
    lassign [box values] lx ly
    move to [fmt [expr {$x - ($rx - $lx)}]] [fmt [expr {$y - ($ry - $ly)}]]
    select clear
}

proc flips {sign base} {
    if {$sign > 0} { return $base }
    return [concat $base upsidedown]
}

set plain     {guard 0 viasrc 0 viadrn 0 viagate 0 nf 1}
set gate_up   [concat $plain {topc 1 botc 0}]
set gate_down [concat $plain {topc 0 botc 1}]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# ML lies above the axis y = 0 and RL below it, with VSS shields on the axis
# and on their outer sides, so both lines have the same neighbours and do
# not couple to each other. Everything that loads a line is drawn above the
# axis for ML and mirrored below it for RL.
#
# Each line runs halfway between its shields, 1.04 um from either. At 0.39 um
# the shields took 44.5 fF of the 49 fF on each line; the wider channel costs
# 2.4 um of slice height.

set bits      16
set pitch     6.6
set ml_y      1.25
set shield_y  2.50
set line_w    0.21
set row_y     2.90
set write_y   4.50
set wl_y      4.87
set island_y  5.95
set mim_y     3.68
set plate_lo  [expr {$mim_y - 1.6}]
set plate_hi  [expr {$mim_y + 1.6}]
set tap_y     -3.85
set rail_y    6.50
set strip_y   7.05
set top_y     7.30

cellname create word_slice
load word_slice
catch {cellname delete "(UNNAMED)"}

# ------------------------------------------------------------------------------
# Stack row
# ------------------------------------------------------------------------------
# Value storage and search device, then the complement's mirrored, so both
# search drains meet at the column centre and share one drop to the line.
# With complement 0 the right-hand search device is left out and the storage
# device's drain is turned outwards, as the trim stack uses it.

proc search_stacks {prefix x0 sign {complement 1}} {
    global row_y shield_y ml_y gate_up
    set y [expr {$sign * $row_y}]
    set search [concat $gate_up {w 0.15 l 1.0}]
    set store  [concat $gate_up {w 0.15 l 0.13}]
    device ${prefix}_search_v sg13_lv_nmos $search [expr {$x0 + 2.92}] $y [flips $sign sideways]
    device ${prefix}_store_v  sg13_lv_nmos $store  [expr {$x0 + 0.885}] $y [flips $sign sideways]
    wire metal1 [expr {$x0 + 0.885}] $y [expr {$x0 + 1.48}] $y
    set sources [list [expr {$x0 + 0.315}]]
    stack [expr {$x0 + 2.2}] [expr {$sign * ($row_y + 0.305)}] 1 3

    if {$complement} {
        device ${prefix}_search_c sg13_lv_nmos $search [expr {$x0 + 3.68}] $y [flips $sign {}]
        device ${prefix}_store_c  sg13_lv_nmos $store  [expr {$x0 + 5.715}] $y [flips $sign {}]
        wire metal1 [expr {$x0 + 5.12}] $y [expr {$x0 + 5.715}] $y
        wire metal1 [expr {$x0 + 2.92}] $y [expr {$x0 + 3.68}] $y
        lappend sources [expr {$x0 + 6.285}]
        stack [expr {$x0 + 4.4}] [expr {$sign * ($row_y + 0.305)}] 1 3
    } else {
        device ${prefix}_store_c  sg13_lv_nmos $store  [expr {$x0 + 6.285}] $y [flips $sign sideways]
        wire metal1 [expr {$x0 + 2.92}] $y [expr {$x0 + 3.3}] $y
        lappend sources [expr {$x0 + 5.715}]
    }

    # drains to the line
    set line [expr {$sign * $ml_y}]
    wire metal1 [expr {$x0 + 3.3}] $y [expr {$x0 + 3.3}] $line
    line_tie [expr {$x0 + 3.3}] $line

    # sources to the shield
    set shield [expr {$sign * $shield_y}]
    foreach x $sources {
        rect metal1 [expr {$x - 0.15}] $shield [expr {$x + 0.15}] [expr {$y + $sign * 0.08}]
        line_tie $x $shield
    }
}

# ------------------------------------------------------------------------------
# Gain cell
# ------------------------------------------------------------------------------
# Write device above the stack row, storage node taken up to a Metal5 island
# and across on TopMetal1 to the MIM top plate. The MIM bottom plates form
# one Metal5 plate on VSS. side 1 is the value cell, -1 the complement.

proc gain_cell {name x0 sign side} {
    global row_y write_y wl_y island_y mim_y gate_up
    set mid [expr {$x0 + 3.3}]
    set at  [list apply {{mid side d} { expr {$mid - $side * $d} }} $mid $side]
    set sy  [list apply {{sign y} { expr {$sign * $y} }} $sign]
    set write [concat $gate_up {w 0.3 l 0.6}]
    device ${name}_write sg13_hv_nmos $write [{*}$at 2.63] [{*}$sy $write_y] \
        [flips $sign [expr {$side > 0 ? {} : "sideways"}]]

    # write gate onto WL
    stack [{*}$at 2.14] [{*}$sy $wl_y] 1 2

    # write drain to a Metal3 landing
    rect metal1 [{*}$at 2.48] [{*}$sy [expr {$write_y - 0.45}]] [{*}$at 2.78] [{*}$sy $write_y]
    stack [{*}$at 2.63] [{*}$sy [expr {$write_y - 0.3}]] 1 3

    # storage node: write source, storage gate and MIM top plate
    set sn [{*}$at 1.6]
    set low  [expr {$row_y + 0.72}]
    set high [expr {$row_y + 0.88}]
    rect metal1 [{*}$at 2.78] [{*}$sy [expr {$row_y + 0.3}]] [{*}$at 2.62] [{*}$sy $high]
    rect metal1 [{*}$at 2.78] [{*}$sy $low] [expr {$sn + $side * 0.08}] [{*}$sy $high]
    rect metal1 [expr {$sn - 0.08}] [{*}$sy $low] [expr {$sn + 0.08}] [{*}$sy [expr {$island_y + 0.15}]]
    stack $sn [{*}$sy $island_y] 1 5
    square via5 $sn [{*}$sy $island_y] 0.62

    set mim [{*}$at 1.65]
    set bottom [expr {$sign > 0 ? $mim_y - 1.6 : -$mim_y - 1.6}]
    box values [fmt [expr {$mim - 1.6}]] [fmt $bottom] [fmt [expr {$mim - 1.6}]] [fmt $bottom]
    magic::gencell sg13g2::cap_cmim ${name}_mim w 2.0 l 2.0
    rect metal6 [expr {$mim - 0.82}] [{*}$sy [expr {$mim_y - 0.82}]] [expr {$mim + 0.82}] [{*}$sy [expr {$island_y + 0.63}]]
}

# ------------------------------------------------------------------------------
# Bit array
# ------------------------------------------------------------------------------
# Each column holds the tcam_bit above the axis and its mirror_bit below it.

for {set k 0} {$k < $bits} {incr k} {
    set x0 [expr {$k * $pitch}]
    search_stacks bit$k $x0 1
    search_stacks mirror$k $x0 -1
    gain_cell bit${k}_value $x0 1 1
    gain_cell bit${k}_complement $x0 1 -1

    # mirror storage gates to the tap rail, which is tied to the bottom strip
    foreach x [list [expr {$x0 + 0.6}] [expr {$x0 + 6.0}]] {
        wire metal1 $x [expr {-$row_y - 0.37}] $x $tap_y
    }
    wire metal1 $x0 $tap_y $x0 -$strip_y 0.30

    # column lines
    foreach {name x} [list WD$k 0.67 SLBI$k 2.2 SLI$k 4.4 WDB$k 5.93] {
        set x [expr {$x0 + $x}]
        pin $name metal3 [expr {$x - 0.1}] -$top_y [expr {$x + 0.1}] $top_y
    }

    # plates to the shields
    plate_tie [expr {$x0 + 3.3}] $shield_y
    plate_tie [expr {$x0 + 3.3}] -$shield_y
}

set array_end [expr {$bits * $pitch}]
rect psubdiff 0 [expr {$tap_y - 0.17}] [expr {$array_end - 0.3}] [expr {$tap_y + 0.17}]
rect psc 0.1 [expr {$tap_y - 0.08}] [expr {$array_end - 0.4}] [expr {$tap_y + 0.08}]
rect metal1 0 [expr {$tap_y - 0.15}] [expr {$array_end - 0.3}] [expr {$tap_y + 0.15}]

# ------------------------------------------------------------------------------
# Test stacks
# ------------------------------------------------------------------------------
# One half-unit stack runs outwards from a shared line drop at the centre:
# two search devices abutted in series, then two storage devices under the
# replica's gain cell, whose storage stub lands on the upper storage gate.
# side 1 runs to the left, -1 to the right. Returns the upper search gate,
# where the test pin comes down, and the replica's bit-line landing.

proc test_stack {prefix centre sign side length} {
    global row_y shield_y gate_up
    set y [expr {$sign * $row_y}]
    set search [concat $gate_up [list w 0.15 l $length]]
    set store  [concat $gate_up {w 0.15 l 0.13}]
    set turn   [flips $sign [expr {$side > 0 ? "sideways" : {}}]]
    set at $centre
    foreach {device params} [list search_upper $search search_lower $search store_upper $store store $store] {
        device ${prefix}_$device sg13_lv_nmos $params $at $y $turn
        set gate($device) [lindex [term ${prefix}_$device G] 0]
        set at [lindex [term ${prefix}_$device S] 0]
        if {$device ne "store"} { lappend joints $at }
    }

    # The abutted joints carry only their contact's Metal1, under the minimum
    # area, so each gets a strip towards the shield, clear of the gate contacts
    foreach x $joints {
        rect metal1 [expr {$x - 0.09}] [expr {$y - $sign * 0.45}] [expr {$x + 0.09}] [expr {$y + $sign * 0.1}]
    }

    # source to the shield
    set shield [expr {$sign * $shield_y}]
    rect metal1 [expr {$at - 0.15}] $shield [expr {$at + 0.15}] [expr {$y + $sign * 0.08}]
    line_tie $at $shield

    # search gates joined on Metal2
    set gy [expr {$sign * ($row_y + 0.305)}]
    stack $gate(search_lower) $gy 1 2
    wire metal2 $gate(search_lower) $gy $gate(search_upper) $gy 0.2
    stack $gate(search_upper) $gy 1 3

    # replica, and the lower storage gate onto its storage stub
    set mid [expr {$gate(store_upper) + $side * 2.7}]
    gain_cell $prefix [expr {$mid - 3.3}] $sign $side
    set low  [expr {$sign * ($row_y + 0.72)}]
    set high [expr {$sign * ($row_y + 0.88)}]
    rect metal1 [expr {$gate(store) - 0.08}] [expr {$sign * ($row_y + 0.3)}] [expr {$gate(store) + 0.08}] $high
    rect metal1 [expr {$gate(store) + $side * 0.08}] $low [expr {$mid - $side * 2.7}] $high
    return [list $gate(search_upper) [expr {$mid - $side * 2.63}]]
}

# Mirrored about the line pair, as every other stack: on the left the ML's
# test stack (TMMI) over its copy held off on the RL, on the right the RL's
# test stack (TMRI) under its copy held off on the ML. A stack switched on
# by its pin has its replica written from VDD, a held copy from VSS. The
# ML's test replica takes VDD from the rail below, and the RL's held copy
# takes VSS from its own shield, because each needs the rail of the other
# side.

set test_w      9.2
set test_c      [expr {$array_end + $test_w / 2.0}]
set test_length {ml 1.08 rl 1.03}
foreach sign {1 -1} line {ml rl} {
    set left  [expr {$line eq "ml" ? "test_ml" : "hold_rl"}]
    set right [expr {$line eq "ml" ? "hold_ml" : "test_rl"}]
    lassign [test_stack $left $test_c $sign 1 [dict get $test_length ml]] tmm_x left_bl
    lassign [test_stack $right $test_c $sign -1 [dict get $test_length rl]] tmr_x right_bl
    set line_y [expr {$sign * $ml_y}]
    wire metal1 $test_c [expr {$sign * $row_y}] $test_c $line_y
    line_tie $test_c $line_y
    plate_tie $test_c [expr {$sign * $shield_y}]

    set landing [expr {$sign * ($write_y - 0.3)}]
    if {$line eq "ml"} {
        # down on Metal4 under the RL's replicas, then on Metal3 across the
        # RL pull-up track to the rail
        set drop  [expr {$test_c - 1.5}]
        set cross [expr {-$write_y - 0.2}]
        stack $left_bl $landing 3 4
        wire metal4 $left_bl $landing $left_bl $cross 0.2
        wire metal4 $left_bl $cross $drop $cross 0.2
        stack $drop $cross 3 4
        wire metal3 $drop $cross $drop -$rail_y 0.2
        stack $drop -$rail_y 2 3
    } else {
        wire metal3 $left_bl $landing $left_bl -$shield_y 0.2
        stack $left_bl -$shield_y 2 3
    }
    wire metal3 $right_bl $landing $right_bl [expr {$sign * $rail_y}] 0.2
    stack $right_bl [expr {$sign * $rail_y}] 2 3
}
pin TMMI metal3 [expr {$tmm_x - 0.1}] -$top_y [expr {$tmm_x + 0.1}] $top_y
pin TMRI metal3 [expr {$tmr_x - 0.1}] -$top_y [expr {$tmr_x + 0.1}] $top_y

# ------------------------------------------------------------------------------
# Reference and trim replicas
# ------------------------------------------------------------------------------
# Two columns drawn as the bit columns but mirrored whole, gain cells
# included: RF1 and RF2 in the first, RF3 and the trim stack's replica cell
# in the second. Replicas on ML are written from VSS, those on RL from VDD,
# through the rail on their own side.

set ref_start [expr {$array_end + $test_w}]
set ref_end [expr {$ref_start + 2 * $pitch}]
foreach column {1 2} {
    set x0 [expr {$ref_start + ($column - 1) * $pitch}]
    foreach sign {1 -1} line {ml rl} {
        search_stacks ref${column}_$line $x0 $sign [expr {$column == 1}]
        gain_cell ref${column}_${line}_value $x0 $sign 1
        gain_cell ref${column}_${line}_complement $x0 $sign -1
        foreach x [list [expr {$x0 + 0.67}] [expr {$x0 + 5.93}]] {
            wire metal3 $x [expr {$sign * ($write_y - 0.3)}] $x [expr {$sign * $rail_y}] 0.2
            stack $x [expr {$sign * $rail_y}] 2 3
        }
        plate_tie [expr {$x0 + 3.3}] [expr {$sign * $shield_y}]
    }

    # word line down to the RL replicas
    wire metal3 [expr {$x0 + 1.2}] $wl_y [expr {$x0 + 1.2}] -$wl_y 0.2
    stack [expr {$x0 + 1.2}] $wl_y 2 3
    stack [expr {$x0 + 1.2}] -$wl_y 2 3
}
pin RFI1 metal3 [expr {$ref_start + 2.1}] -$top_y [expr {$ref_start + 2.3}] $top_y
pin RFI2 metal3 [expr {$ref_start + 4.3}] -$top_y [expr {$ref_start + 4.5}] $top_y
pin RFI3 metal3 [expr {$ref_start + $pitch + 2.1}] -$top_y [expr {$ref_start + $pitch + 2.3}] $top_y

# ------------------------------------------------------------------------------
# Trim stack
# ------------------------------------------------------------------------------
# The core lies in row A, next to the line, and the three legs in row B
# beyond it, all from the line to the replica's storage drain. The legs are
# thick-oxide devices; Magic's thick-oxide marker closes gaps under 0.86 um,
# so no thin device may sit beside them in their row. On ML every gate goes
# to the shield; on RL the core gate goes to VDD and the legs to TRI.

set legs_x $ref_end
foreach sign {1 -1} line {ml rl} {
    set x0 $legs_x
    set row_a [expr {$sign * $row_y}]
    set row_b [expr {$sign * ($row_y + 1.2)}]
    device trim_${line}_core sg13_lv_nmos [concat $gate_up {w 0.15 l 3.9 polycov 20}] \
        [expr {$x0 + 0.6}] $row_a [flips $sign sideways] S
    device trim_${line}_leg4 sg13_hv_nmos [concat $gate_up {w 0.15 l 1.0}] \
        [expr {$x0 + 0.6}] $row_b [flips $sign sideways] S
    device trim_${line}_leg2 sg13_hv_nmos [concat $gate_up {w 0.15 l 2.0}] \
        [expr {$x0 + 2.84}] $row_b [flips $sign {}] D
    device trim_${line}_leg1 sg13_hv_nmos [concat $gate_up {w 0.15 l 4.0 polycov 20}] \
        [expr {$x0 + 6.08}] $row_b [flips $sign sideways] S

    # storage drain to the core and every leg, on Metal2 below row B
    set far [lindex [term trim_${line}_leg2 S] 0]
    set strap [expr {$row_b - $sign * 0.3}]
    wire metal1 [expr {$x0 - 0.315}] $row_a [expr {$x0 + 0.6}] $row_a
    wire metal1 [expr {$x0 + 0.6}] $row_a [expr {$x0 + 0.6}] $row_b
    wire metal1 $far $row_b [expr {$x0 + 6.08}] $row_b
    wire metal1 $far $row_b $far $strap
    foreach x [list [expr {$x0 + 0.6}] $far] {
        rect metal1 [expr {$x - 0.15}] $strap [expr {$x + 0.15}] $row_b
        stack $x $strap 1 2
    }
    wire metal2 [expr {$x0 + 0.6}] $strap $far $strap 0.3

    # drains to the line
    set target [expr {$sign * $ml_y}]
    set joint [lindex [term trim_${line}_leg4 D] 0]
    wire metal1 [lindex [term trim_${line}_leg4 D] 0] $row_b [expr {$x0 + 2.84}] $row_b
    foreach {x y} [list $joint $row_b [lindex [term trim_${line}_core D] 0] $row_a \
                        [lindex [term trim_${line}_leg1 D] 0] $row_b] {
        wire metal1 $x $y $x $target
        line_tie $x $target
    }

    # gates
    foreach device {core leg4 leg2 leg1} {
        lassign [term trim_${line}_$device G] x y
        set trim_gate($device) $x
        if {$sign > 0} {
            wire metal1 $x $y $x $shield_y
            line_tie $x $shield_y
        } elseif {$device eq "core"} {
            stack $x $y 1 3
        } else {
            set out [expr {$y - 0.45}]
            wire metal1 $x $y $x $out
            stack $x $out 1 3
        }
    }
}
foreach {name device} {TRI0 leg1 TRI1 leg2 TRI2 leg4} {
    pin $name metal3 [expr {$trim_gate($device) - 0.1}] -$top_y [expr {$trim_gate($device) + 0.1}] $top_y
}
lassign [term trim_rl_core G] x y
wire metal3 $x $y $x -$rail_y 0.2
stack $x -$rail_y 2 3
set trim_end [expr {[lindex [term trim_ml_leg1 D] 0] + 0.6}]

# ------------------------------------------------------------------------------
# Resets
# ------------------------------------------------------------------------------

set reset_x [expr {$trim_end + 0.6}]
foreach sign {1 -1} line {ml rl} {
    set x0 $reset_x
    set y [expr {$sign * $row_y}]
    device reset_$line sg13_lv_nmos [concat $gate_up {w 0.5 l 0.13}] [expr {$x0 + 0.4}] $y [flips $sign {}]
    wire metal1 [expr {$x0 + 0.4}] $y [expr {$x0 + 0.4}] [expr {$sign * $ml_y}]
    line_tie [expr {$x0 + 0.4}] [expr {$sign * $ml_y}]
    rect metal1 [expr {$x0 + 0.76}] [expr {$sign * $shield_y}] [expr {$x0 + 1.06}] [expr {$y + $sign * 0.18}]
    line_tie [expr {$x0 + 0.91}] [expr {$sign * $shield_y}]
    rect metal1 [expr {$x0 + 0.525}] [expr {$sign * ($row_y + 0.47)}] [expr {$x0 + 0.785}] [expr {$sign * ($row_y + 0.8)}]
    stack [expr {$x0 + 0.655}] [expr {$sign * ($row_y + 0.8)}] 1 3
}
pin RSI metal3 [expr {$reset_x + 0.555}] -$top_y [expr {$reset_x + 0.755}] $top_y
set latch_x [expr {$reset_x + 2.4}]

# ------------------------------------------------------------------------------
# Pull-up resistors
# ------------------------------------------------------------------------------
# Each pull-up is a 28 um rppd, drawn left of the bit array with its line end
# next to the first column, so that the line does not run along it. Its far
# end reaches the pMOS switch beside the preamplifier on Metal4, 5.4 um from
# the axis. The kit's GDS writer leaves EXTBlock off rppd, so its outline is
# kept and given to the EXTBLOCK mask hints at the end.

set line_start -1.0
set pull_y     [expr {$row_y + 2.5}]
set resistors  {}
foreach sign {1 -1} line {ml rl} {
    set y [expr {$sign * ($row_y + 0.9)}]
    box values 0 0 0 0
    magic::gencell sg13g2::rppd pull_$line w 1.0 l 28 bar 0 guard 0 vias 0
    select cell pull_$line
    clockwise 90
    if {$sign < 0} { upsidedown }
    lassign [term pull_$line R1] rx ry
    select cell pull_$line
    lassign [box values] lx ly
    move to [fmt [expr {$line_start - ($rx - $lx)}]] [fmt [expr {$y - ($ry - $ly)}]]
    lappend resistors {*}[box values]
    select clear
    wire metal1 $line_start $y $line_start [expr {$sign * $ml_y}]
    line_tie $line_start [expr {$sign * $ml_y}]

    set pull_end($line) [lindex [term pull_$line R2] 0]
    stack $pull_end($line) $y 1 4
    wire metal4 $pull_end($line) $y $pull_end($line) [expr {$sign * $pull_y}] 0.2
}
set slice_start [expr {$pull_end(ml) - 1.0}]

# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------
# The preamplifier and StrongARM input pairs are rows of single-finger units
# centred on the axis, common-centroid (ABBAABBA and ABBA) with a dummy at
# each end. A units take their gate contact above the row, B units below, so
# each line or preamplifier output reaches its gates along a Metal2 track on
# its own side. The load resistors sit between the two pairs as a
# common-centroid block. The rest of the latch is drawn as single-finger
# units in one row on each side of the axis, with their diffusion tops in
# line and their gate contacts outwards. Nets of the StrongARM and the SR
# latch run on Metal2 tracks between the rows and the axis, reached from the
# columns on Metal1; supplies, clock and buffer outputs run beyond the rows
# on Metal2 and Metal4, reached on Metal3. Nets on both sides are joined by
# Metal3 bridges in gap columns.

set unit_top 4.30

# Track heights on each side: up to 1.9 um the inner tracks, from 5.15 um the
# outer ones. Nets share a height where their spans do not overlap. outn and
# outp keep 1 um apart, because their coupling slows the regeneration.
set tracks(1)  {outn {2 0.70} qb {2 0.70} di_p {2 1.30} q {2 1.30}
                tail {2 1.90} outp {2 1.90}
                set {2 5.15} en {2 5.15} CPI {4 5.15} VDD {4 6.05}
                VSS {rail 6.50}}
set tracks(-1) {outp {2 0.70} q {2 0.70} di_n {2 1.30} qb {2 1.30}
                tail {2 1.90} outn {2 1.90}
                reset {2 5.15} CPI {4 5.15} VSS {4 6.05}
                VDD {rail 6.50}}

proc track {sign net} {
    global tracks
    lassign [dict get $tracks($sign) $net] metal y
    return [list $metal [expr {$sign * $y}]]
}

# Metal3 from (x, y) to the net's track, with the via that lands on it
proc reach {x y sign net} {
    global spans
    lassign [track $sign $net] metal ty
    rect metal3 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.16}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.16}]
    square [expr {$metal == 4 ? "via3" : "via2"}] $x $ty 0.21
    lappend spans($sign,$net) $x
}

# Source or drain column up to Metal3; the Metal2 pad is narrow so that
# neighbouring columns 0.55 um apart keep their spacing
proc sd_via {x y {above 0.15} {below 0.55}} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    square via1 $x $y 0.21
    rect metal2 [expr {$x - 0.11}] [expr {$y - $below}] [expr {$x + 0.11}] [expr {$y + $above}]
    square via2 $x $y 0.21
}

# A column reaches an inner track on Metal1 and an outer one on Metal3
proc sd_pin {x y sign net} {
    global spans
    lassign [track $sign $net] metal ty
    if {$metal == 2 && abs($ty) < abs($y)} {
        rect metal1 [expr {$x - 0.13}] [expr {min($y, $ty - 0.2)}] [expr {$x + 0.13}] [expr {max($y, $ty + 0.2)}]
        square via1 $x $ty 0.21
        lappend spans($sign,$net) $x
        return
    }
    if {$sign > 0} { sd_via $x $y 0.15 0.55 } else { sd_via $x $y 0.55 0.15 }
    reach $x $y $sign $net
}

# Gate contact lifted 0.2 um off the device, then on Metal2 to the pin column
proc gate_pin {x y sign pin net} {
    set lift [expr {$y + $sign * 0.2}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $sign * 0.05}] [expr {$x + 0.13}] [expr {$lift + $sign * 0.2}]
    square via1 $x $lift 0.21
    if {$pin == $x} {
        rect metal2 [expr {$x - 0.15}] [expr {$lift - $sign * 0.45}] [expr {$x + 0.15}] [expr {$lift + $sign * 0.1}]
    } else {
        rect metal2 [expr {min($x, $pin) - 0.15}] [expr {$lift - 0.1}] [expr {max($x, $pin) + 0.15}] [expr {$lift + 0.1}]
    }
    square via2 $pin $lift 0.21
    reach $pin $lift $sign $net
}

# Gate contact onto a Metal2 track that runs over it, its pad grown away
# from the device to the minimum Metal1 area
proc gate_tap {x y} {
    set out [expr {$y > 0 ? 0.2 : -0.2}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}]
    rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + $out}]
    square via1 $x $y 0.21
}

# Source or drain column onto a Metal2 track that runs over it
proc column_tap {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    square via1 $x $y 0.21
}

# ------------------------------------------------------------------------------
# Matched rows on the axis
# ------------------------------------------------------------------------------
# One row of single-finger units with their drains at y = 0. Each unit is
# {name side left gate right}: side up puts the gate contact above the row.
# A dummy has every terminal on VSS. Returns the x after the row.

proc axis_row {prefix x w l pitch units} {
    global gate_up gate_down row_units
    foreach spec $units {
        lassign $spec name side left gate right
        set params [concat [expr {$side eq "up" ? $gate_up : $gate_down}] [list w $w l $l]]
        device ${prefix}_$name sg13_lv_nmos $params $x 0
        lassign [term ${prefix}_$name G] gx gy
        lappend row_units [list $x [expr {$x + $l + 0.38}] $gx $gy $left $gate $right]
        set x [expr {$x + $pitch}]
    }
    return $x
}

# Dummy: gate and both columns joined by Metal1 over the device
proc dummy_tie {left right gy} {
    rect metal1 [expr {$left - 0.13}] [expr {min($gy, 0) - 0.105}] [expr {$right + 0.13}] [expr {max($gy, 0) + 0.105}]
}

# ------------------------------------------------------------------------------
# Latch units
# ------------------------------------------------------------------------------

# One single-finger unit with its left column at x; returns the x where the
# next unit's left column may start. A net of - is joined by a jumper instead.
proc unit {name type w l x sign left gate right} {
    global gate_up placed unit_top
    set params [concat $gate_up [list w $w l $l]]
    set y [expr {$sign * ($unit_top - $w / 2.0)}]
    device $name sg13_lv_[expr {$type eq "p" ? "pmos" : "nmos"}] $params $x $y [flips $sign {}]
    set other [expr {$x + $l + 0.38}]
    lassign [term $name G] gx gy
    set placed($name) [list $x $other]

    # Pads for the outer tracks sit near the diffusion top, clear of the
    # inner tracks under wide units; below 0.5 um the gate contact comes
    # within reach of them, so they move down.
    set centre [expr {$unit_top - $w / 2.0 - ($w < 0.5 ? 0.1 : 0)}]
    set pad_y [expr {$sign * max($centre, $unit_top - 0.35)}]
    foreach {at net} [list $x $left $other $right] {
        if {$net ne "-"} { sd_pin $at $pad_y $sign $net }
    }
    set pin [expr {$l < 0.5 ? $other + 0.45 : $gx}]
    gate_pin $gx $gy $sign $pin $gate
    return [expr {max($other + 0.55, $pin + 0.5)}]
}

proc ntap {x sign net} {
    global unit_top
    set y [expr {$sign * ($unit_top - 0.5)}]
    square nsubdiff $x $y 0.36
    square nsc $x $y 0.16
    sd_pin $x $y $sign $net
    return [expr {$x + 0.75}]
}

proc bridge {x net} {
    global spans
    lassign [track 1 $net] top_metal top
    lassign [track -1 $net] bottom_metal bottom
    rect metal3 [expr {$x - 0.1}] [expr {$bottom - 0.16}] [expr {$x + 0.1}] [expr {$top + 0.16}]
    square [expr {$top_metal == 4 ? "via3" : "via2"}] $x $top 0.21
    square [expr {$bottom_metal == 4 ? "via3" : "via2"}] $x $bottom 0.21
    lappend spans(1,$net) $x
    lappend spans(-1,$net) $x
}

# Columns left to right: a unit above and below the axis (- for none), a well
# edge, a well tap, or a gap with the nets bridged in it. Units: name type w l
# left gate right. Wells and gaps are collected and drawn once all columns
# are placed.
proc draw_columns {x columns} {
    global wells gaps
    foreach {upper lower} $columns {
        switch -- $upper {
            gap {
                foreach net $lower { lappend gaps $x $net; set x [expr {$x + 0.6}] }
            }
            well {
                lappend wells [expr {[llength $wells] % 2 ? $x - 0.2 : $x}]
                set x [expr {$x + 0.5}]
            }
            tap {
                ntap $x 1 $lower
                set x [ntap $x -1 $lower]
            }
            default {
                set next $x
                foreach spec [list $upper $lower] sign {1 -1} {
                    if {$spec eq "-"} continue
                    set next [expr {max($next, [unit {*}[lrange $spec 0 3] $x $sign {*}[lrange $spec 4 6]])}]
                }
                set x $next
            }
        }
    }
    return $x
}
set wells {}
set gaps {}

# ------------------------------------------------------------------------------
# Preamplifier input pair
# ------------------------------------------------------------------------------
# Mamp_p (A, gate ML) and Mamp_n (B, gate RL), four 3/0.3 fingers each. The
# lines step out from their channel to gate tracks above and below the row,
# and the drains and sources meet Metal2 tracks inside it: amp_p above the
# axis, amp_tail just below it, amp_n below that.

set amp_y   0.72
set gate_y  1.72
set jog_x   [expr {$latch_x - 0.6}]
set row_units {}
set amp_units {}
foreach {name side left right} {
    d1 up VSS VSS   a1 up amp_n amp_tail   b1 down amp_p amp_tail
    b2 down amp_tail amp_p   a2 up amp_tail amp_n   a3 up amp_n amp_tail
    b3 down amp_p amp_tail   b4 down amp_tail amp_p   a4 up amp_tail amp_n
    d2 up VSS VSS
} {
    set gate [expr {$left eq "VSS" ? "VSS" : ($side eq "up" ? "ML" : "RL")}]
    lappend amp_units [list $name $side $left $gate $right]
}
set amp_end [axis_row amp $latch_x 3.0 0.3 1.23 $amp_units]

set tail_y  -0.2
set taps [dict create amp_p $amp_y amp_tail $tail_y amp_n -$amp_y]
set gates_x {}
foreach unit $row_units {
    lassign $unit left right gx gy left_net gate right_net
    if {$gate eq "VSS"} {
        dummy_tie $left $right $gy
        if {$left == $latch_x} {
            stack $left 0 1 3
            reach $left 0 1 VSS
        } else {
            stack $gx $gy 1 3
            reach $gx $gy 1 VSS
        }
        continue
    }
    foreach x [list $left $right] net [list $left_net $right_net] {
        column_tap $x [dict get $taps $net]
    }
    gate_tap $gx $gy
    lappend gates_x $gx
}
set gates_end [expr {[tcl::mathfunc::max {*}$gates_x] + 0.3}]
set first_tap [expr {$latch_x + 1.23 - 0.16}]

# line ends: steps to the gate tracks
foreach sign {1 -1} {
    wire metal2 $jog_x [expr {$sign * $ml_y}] $jog_x [expr {$sign * $gate_y}] $line_w
    rect metal2 [expr {$jog_x - $line_w / 2.0}] [expr {$sign * $gate_y - $line_w / 2.0}] \
                $gates_end [expr {$sign * $gate_y + $line_w / 2.0}]
}

# ------------------------------------------------------------------------------
# Preamplifier tail
# ------------------------------------------------------------------------------
# On the axis after the pair, drain on the amp_tail track. Its gate rises
# past the amp_p track to the en track. The amp_tail track and the source
# via sit 0.2 um below the axis, clear of the gate contact.

set tail_x [expr {$amp_end + 0.3}]
device amp_tail sg13_lv_nmos [concat $gate_up {w 0.22 l 0.87}] $tail_x 0
column_tap $tail_x $tail_y
lassign [term amp_tail G] gx gy
lassign [term amp_tail S] sx
wire metal1 $gx $gy $gx 1.3
stack $gx 1.3 1 3
reach $gx 1.3 1 en
stack $sx $tail_y 1 3
reach $sx $tail_y 1 VSS
rect metal2 $first_tap [expr {$tail_y - 0.1}] [expr {$tail_x + 0.16}] [expr {$tail_y + 0.1}]

# ------------------------------------------------------------------------------
# Pull-up switches and preamplifier enable
# ------------------------------------------------------------------------------
# The switches sit beside the IGB pin and the ENB inverter, so that IGB, which
# every slice loads, and en both stay short. The ENB inverter has its nMOS
# above the axis and its pMOS below, gates on the IGB pin.

set enable_x [expr {$sx + 1.0}]
set drop_x   [expr {$enable_x + 1.5}]
set switch   [expr {$drop_x + 1.0}]
set igb_x    [expr {$switch - 0.4}]
set tie      [expr {$switch + 1.2}]
foreach sign {1 -1} line {ml rl} {
    set y [expr {$sign * ($row_y + 0.9)}]

    # resistor end down from Metal4 to the drain
    set turn_y [expr {$sign * $pull_y}]
    set drop [expr {$sign * ($row_y + 0.3)}]
    wire metal4 $pull_end($line) $turn_y $drop_x $turn_y 0.2
    wire metal4 $drop_x $turn_y $drop_x $drop 0.2
    stack $drop_x $drop 1 4
    wire metal1 $drop_x $drop $switch $drop

    # switch in its well, tied to VDD beside it; the lower well takes in the
    # ENB inverter's pMOS too
    device switch_$line sg13_lv_pmos [concat $gate_up {w 2.0 l 0.13}] $switch $y [flips $sign {}]
    set source [expr {$switch + 0.51}]
    set well_x [expr {$sign > 0 ? $switch - 0.5 : $enable_x - 0.6}]
    rect nwell $well_x [expr {$sign * ($row_y - 0.5)}] [expr {$tie + 0.5}] [expr {$sign * ($row_y + 2.6)}]
    square nsubdiff $tie $y 0.36
    square nsc $tie $y 0.16
    wire metal1 $source $y $tie $y 0.3
    set turn [expr {$sign * ($row_y + 2.6)}]
    rect metal1 [expr {$switch + 0.125}] [expr {$y + $sign * 1.22}] [expr {$switch + 0.385}] $turn
    stack [expr {$switch + 0.255}] $turn 1 2
    wire metal2 [expr {$switch + 0.255}] $turn $igb_x $turn 0.3
    stack $igb_x $turn 2 3
    stack $tie $y 1 3

    # ENB inverter
    set name [expr {$sign > 0 ? "en_n" : "en_p"}]
    set type [expr {$sign > 0 ? "nmos" : "pmos"}]
    set w    [expr {$sign > 0 ? 0.3 : 0.6}]
    device $name sg13_lv_$type [concat $gate_up [list w $w l 0.13]] $enable_x $y [flips $sign {}]
    lassign [term $name G] gx gy
    set tap [expr {$gy + $sign * 0.08}]
    rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$tap + $sign * 0.2}]
    stack $gx $tap 1 2
    wire metal2 $gx $tap $igb_x $tap 0.3
    square via2 $igb_x $tap 0.21
    square metal3 $igb_x $tap 0.38

    # its drain and source down to staggered vias, the source on to its rail
    set source [expr {$enable_x + 0.51}]
    foreach x [list $enable_x $source] lower {0.4 1.0} {
        set low [expr {$y - $sign * $lower}]
        rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $y
        stack $x $low 1 3
    }
    set low [expr {$y - $sign * 1.0}]
    set rail [expr {$sign * ($rail_y + 0.16)}]
    rect metal3 [expr {$source - 0.1}] [expr {min($low, $rail)}] [expr {$source + 0.1}] [expr {max($low, $rail)}]
    square via2 $source [expr {$sign * $rail_y}] 0.21
}
pin IGB metal3 [expr {$igb_x - 0.1}] -$top_y [expr {$igb_x + 0.1}] $top_y
wire metal3 $tie [expr {$row_y + 0.9}] $tie -$rail_y 0.2
stack $tie -$rail_y 2 3

# en joins the two drains and runs to the preamplifier tail
lassign [track 1 en] - en_y
wire metal3 $enable_x [expr {-$row_y - 0.5}] $enable_x [expr {$en_y + 0.06}] 0.2
square via2 $enable_x $en_y 0.21
square metal2 $enable_x $en_y 0.38
lappend spans(1,en) $enable_x

# ------------------------------------------------------------------------------
# Load resistors
# ------------------------------------------------------------------------------
# Rload_p and Rload_n, 1 x 64 um each, as two 32 um segments in series in
# four strips BAAB from the top, joined at their right ends: the inner pair
# (Rload_p) on Metal1, the outer pair (Rload_n) on Metal3. amp_p lands on the
# upper inner strip, amp_n steps down to the lower outer strip, and the other
# two left ends go to VDD. On their way on to the StrongARM pair the amp_p
# and amp_n tracks pass the block on Metal4, 0.5 um clear of its outer
# strips, so that neither couples into the other's load.

set load_x [expr {$tie + 3.2}]
set block {}
foreach {name y} {load_n1 1.98 load_p1 0.68 load_p2 -0.68 load_n2 -1.98} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 1.0 l 32 bar 0 guard 0 vias 0
    select cell $name
    clockwise 90
    lassign [term $name R2] rx ry
    select cell $name
    lassign [box values] lx ly
    move to [fmt [expr {$load_x - ($rx - $lx)}]] [fmt [expr {$y - ($ry - $ly)}]]
    lappend block {*}[box values]
    select clear
    set head($name) [lindex [term $name R1] 0]
}

# one EXTBlock outline for the four strips, whose gaps are under its
# 0.31 um spacing
lassign [lrange $block 0 1] left bottom
lassign [lrange $block end-1 end] right top
foreach {x1 y1 x2 y2} $block {
    set bottom [expr {min($bottom, $y1)}]
    set top [expr {max($top, $y2)}]
}
lappend resistors $left $bottom $right $top
set load_end $head(load_p1)

# series joints
wire metal1 $load_end 0.68 $load_end -0.68 0.3
stack $load_end 1.98 1 3
stack $load_end -1.98 1 3
wire metal3 $load_end 1.98 $load_end -1.98 0.2

# outputs
rect metal2 $first_tap [expr {$amp_y - 0.1}] [expr {$load_x + 0.16}] [expr {$amp_y + 0.1}]
gate_tap $load_x $amp_y
set step_x [expr {$load_x - 1.5}]
rect metal2 $first_tap [expr {-$amp_y - 0.1}] [expr {$step_x + 0.1}] [expr {-$amp_y + 0.1}]
wire metal2 $step_x -$amp_y $step_x -1.98 0.2
rect metal2 [expr {$step_x - 0.1}] -2.08 [expr {$load_x + 0.2}] -1.88
gate_tap $load_x -1.98

# supply ends
set vdd_x [expr {$load_x - 0.7}]
foreach y {1.98 -0.68} {
    wire metal1 $vdd_x $y $load_x $y 0.3
    stack $vdd_x $y 1 3
}
rect metal3 [expr {$vdd_x - 0.1}] [expr {-$rail_y - 0.16}] [expr {$vdd_x + 0.1}] 1.98
square via2 $vdd_x -$rail_y 0.21

# amp_p and amp_n over the block
set hop_in  [expr {$load_x - 2.5}]
set hop_out [expr {$load_end + 1.0}]
foreach sign {1 -1} {
    set low [expr {$sign * $amp_y}]
    set high [expr {$sign * 3.0}]
    foreach x [list $hop_in $hop_out] { stack $x $low 2 4 }
    wire metal4 $hop_in $low $hop_in $high 0.2
    wire metal4 $hop_in $high $hop_out $high 0.2
    wire metal4 $hop_out $high $hop_out $low 0.2
}

# ------------------------------------------------------------------------------
# Preamplifier output capacitors
# ------------------------------------------------------------------------------
# Mcap_p and Mcap_n, 1/2 um gates on the amp_p and amp_n tracks, drawn like
# the pair's units so that their gate contacts land on the tracks

set row_units {}
set cap_x [expr {$hop_out + 0.8}]
set cap_end [axis_row cap $cap_x 1.0 2.0 2.95 {{p up VSS amp_p VSS} {n down VSS amp_n VSS}}]
foreach unit $row_units {
    lassign $unit left right gx gy
    foreach x [list $left $right] {
        sd_via $x 0 0.35 0.35
        reach $x 0 1 VSS
    }
    gate_tap $gx $gy
}

# ------------------------------------------------------------------------------
# StrongARM input pair
# ------------------------------------------------------------------------------
# Min_p (A, gate amp_p above) and Min_n (B, gate amp_n below), four 1/0.15
# fingers each, ABBAABBA. Drains and sources rise to the latch tracks: di_p and the A
# sources above, di_n and the B sources below.

set row_units {}
set pair_x [expr {$cap_end + 0.2}]
set pair_end [axis_row in $pair_x 1.0 0.15 1.18 {
    {d1 up VSS VSS VSS}             {p1 up di_p amp_p tail}
    {n1 down di_n amp_n tail}       {n2 down tail amp_n di_n}
    {p2 up tail amp_p di_p}         {p3 up di_p amp_p tail}
    {n3 down di_n amp_n tail}       {n4 down tail amp_n di_n}
    {p4 up tail amp_p di_p}         {d2 up VSS VSS VSS}
}]
foreach unit $row_units {
    lassign $unit left right gx gy left_net gate right_net
    if {$gate eq "VSS"} {
        dummy_tie $left $right $gy
        foreach x [list $left $right] {
            sd_via $x 0 0.35 0.35
            reach $x 0 1 VSS
        }
        continue
    }
    set sign [expr {$gy > 0 ? 1 : -1}]
    foreach x [list $left $right] net [list $left_net $right_net] {
        sd_via $x 0 0.35 0.35
        reach $x 0 $sign $net
    }
    gate_tap $gx $gy
}


# amp_p and amp_n on to the pair's gates
foreach sign {1 -1} {
    set y [expr {$sign * $amp_y}]
    rect metal2 [expr {$hop_out - 0.2}] [expr {$y - 0.1}] [expr {$pair_end - 1.0}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Latch, buffers and flag
# ------------------------------------------------------------------------------
# The FLAG NOR's pull-ups (out_pr, out_p) are in series below the axis, where
# the reset track runs, and out_r sits below out_n after the well.

set latch_end [draw_columns [expr {$pair_end + 0.3}] {
    gap {tail CPI}
    {tail_p n 2.0 0.13 tail CPI VSS}    {tail_n n 2.0 0.13 tail CPI VSS}
    {latch_np n 4 0.25 outn outp di_p}  {latch_nn n 4 0.25 outp outn di_n}
    {buf_nn n 4 0.13 set outn VSS}      {buf_pn n 4 0.13 reset outp VSS}
    gap {outn outp}
    well {}
    tap VDD
    {latch_pp p 4 0.13 outn outp VDD}   {latch_pn p 4 0.13 outp outn VDD}
    {pre_outn p 0.5 0.13 outn CPI VDD}  {pre_outp p 0.5 0.13 outp CPI VDD}
    {pre_dip p 0.5 0.13 di_p CPI VDD}   {pre_din p 0.5 0.13 di_n CPI VDD}
    {buf_np p 1.6 0.13 set outn VDD}    {buf_pp p 1.6 0.13 reset outp VDD}
    {set_p p 0.5 0.13 VDD set -}        {reset_p p 0.5 0.13 VDD reset -}
    {set_fbp p 0.5 0.13 - q qb}         {reset_fbp p 0.5 0.13 - qb q}
    -                                   {out_pr p 4 0.13 VDD reset -}
    -                                   {out_p p 4 0.13 - qb -}
    well {}
    gap {FLAG}
    {out_n n 2 0.13 - qb VSS}           {out_r n 2 0.13 - reset VSS}
    gap {q qb VDD VSS}
    {set_fb n 0.5 0.13 VSS q qb}        {reset_fb n 0.5 0.13 VSS qb q}
    {set_n n 1.5 0.13 qb set VSS}       {reset_n n 1.5 0.13 q reset VSS}
}]

set reach [expr {$unit_top + 0.55}]
foreach {left right} $wells {
    rect nwell $left -$reach $right $reach
}
foreach {at net} $gaps {
    if {$net eq "CPI"} {
        pin CPI metal3 [expr {$at - 0.1}] -$top_y [expr {$at + 0.1}] $top_y
        foreach sign {1 -1} {
            square via3 $at [lindex [track $sign CPI] 1] 0.21
            lappend spans($sign,CPI) $at
        }
    } elseif {$net eq "FLAG"} {
        set flag $at
    } else {
        bridge $at $net
    }
}

# jumpers between neighbouring units, where every column overlaps
set joint [expr {$unit_top - 0.25}]
foreach {a b sign} {set_p set_fbp 1 reset_p reset_fbp -1 out_pr out_p -1 out_p out_r -1} {
    lassign $placed($a) - right
    lassign $placed($b) left
    wire metal1 $right [expr {$sign * $joint}] $left [expr {$sign * $joint}]
}

# FLAG joins the pull-ups and out_r below the axis to out_n above it
lassign $placed(out_n) left
wire metal1 $flag $joint $left $joint
stack $flag $joint 1 3
stack $flag -$joint 1 3
pin FLAG metal3 [expr {$flag - 0.1}] -$joint [expr {$flag + 0.1}] $top_y

# tracks, each checked against the others at its height
set drawn {}
foreach key [lsort [array names spans]] {
    lassign [split $key ,] sign net
    lassign [track $sign $net] metal y
    if {$metal eq "rail"} continue
    set xs [lsort -real $spans($key)]
    set lo [expr {[lindex $xs 0] - 0.16}]
    set hi [expr {[lindex $xs end] + 0.16}]
    foreach {other olo ohi} [dict get [dict merge [dict create $metal,$y {}] $drawn] $metal,$y] {
        if {$lo < $ohi + 0.3 && $olo < $hi + 0.3} {
            error "tracks $net and $other overlap on metal$metal at $y"
        }
    }
    dict lappend drawn $metal,$y $net $lo $hi
    rect metal$metal $lo [expr {$y - 0.1}] $hi [expr {$y + 0.1}]
}


# ------------------------------------------------------------------------------
# Lines, rails and plates
# ------------------------------------------------------------------------------

set slice_end [expr {$latch_end + 0.5}]
set half [expr {$line_w / 2.0}]
foreach sign {1 -1} {
    rect metal2 [expr {$line_start - 0.2}] [expr {$sign * $ml_y - $half}] $jog_x [expr {$sign * $ml_y + $half}]
}
foreach y [list $shield_y 0 -$shield_y] {
    rect metal2 0 [expr {$y - $half}] [expr {$jog_x - 0.5}] [expr {$y + $half}]
}
rect metal2 $slice_start [expr {$wl_y - 0.15}] [expr {$ref_end - 0.3}] [expr {$wl_y + 0.15}]
rect metal2 $array_end [expr {-$wl_y - 0.15}] [expr {$ref_end - 0.3}] [expr {-$wl_y + 0.15}]

# MIM bottom plates, with a plate over the mirror row as well so that both
# lines see the same Metal5 above them
rect metal5 -0.1 $plate_lo [expr {$ref_end + 0.1}] $plate_hi
rect metal5 -0.1 -$plate_hi [expr {$ref_end + 0.1}] -$plate_lo

# VSS above and VDD below on Metal2, substrate strips on both edges
foreach sign {1 -1} {
    rect metal2 $slice_start [expr {$sign * $rail_y - 0.15}] $slice_end [expr {$sign * $rail_y + 0.15}]
    set y [expr {$sign * $strip_y}]
    rect psubdiff $slice_start [expr {$y - 0.17}] $slice_end [expr {$y + 0.17}]
    rect psc [expr {$slice_start + 0.1}] [expr {$y - 0.08}] [expr {$slice_end - 0.1}] [expr {$y + 0.08}]
    rect metal1 $slice_start [expr {$y - 0.15}] $slice_end [expr {$y + 0.15}]
}
# shields, rail and strips joined at the left end and after the bit array
foreach x [list -0.3 $array_end] {
    rect metal3 [expr {$x - 0.1}] -$strip_y [expr {$x + 0.1}] [expr {$rail_y + 0.16}]
    foreach y [list $shield_y 0 -$shield_y $rail_y] { square via2 $x $y 0.21 }
    stack $x -$strip_y 1 3
}
foreach y [list $shield_y 0 -$shield_y] {
    rect metal2 -0.6 [expr {$y - $half}] 0 [expr {$y + $half}]
}

set ties [list $test_c [expr {$ref_start + 3.3}] [expr {$ref_start + $pitch + 3.3}]]
for {set k 0} {$k < $bits} {incr k} { lappend ties [expr {$k * $pitch + 3.3}] }
foreach x $ties {
    rect metal1 [expr {$x - 0.15}] [expr {$rail_y - 0.15}] [expr {$x + 0.15}] $strip_y
    square via1 $x $rail_y 0.21
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

box values [fmt $slice_start] [fmt [expr {$wl_y - 0.15}]] [fmt [expr {$slice_start + 0.6}]] [fmt [expr {$wl_y + 0.15}]]
label WL c metal2
port make
box values 0 [fmt [expr {$rail_y - 0.15}]] 1.0 [fmt [expr {$rail_y + 0.15}]]
label VSS c metal2
port make
box values [fmt $array_end] [fmt [expr {-$rail_y - 0.15}]] [fmt [expr {$array_end + 1.0}]] [fmt [expr {-$rail_y + 0.15}]]
label VDD c metal2
port make

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
property MASKHINTS_EXTBLOCK [join [lmap value $resistors { fmt $value }]]
writeall force
gds write word_slice.gds
puts "word_slice: [fmt [expr {$slice_end - $slice_start}]] x [fmt [expr {2 * $top_y}]] um"
quit -noprompt
