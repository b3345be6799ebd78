# ORIVA pump layout

set out [expr {[info exists env(PUMP_OUT)] ? $env(PUMP_OUT) : "build/layout"}]
file mkdir $out
cd $out

# Geometry helpers, in microns
proc um {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.2; square m3 $x $y 0.2; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.22; square m4 $x $y 0.22; square via3 $x $y 0.16 }
proc via4 {x y} { square m4 $x $y 0.65; square m5 $x $y 0.8; square via4 $x $y 0.59 }

proc place {cell name x y {orient ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

proc port_label {name layer x y} {
    square $layer $x $y 0.4
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Keep a list of vias per horizontal track
set tracks [dict create]

proc track_add {key y x} {
    global tracks
    dict lappend tracks $key [list $y $x]
}

proc track_draw {key w} {
    global tracks
    set xs {}
    foreach point [dict get $tracks $key] {
        lassign $point y x
        lappend xs $x
    }
    hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y $w
}

# Run an m2 riser from a terminal to its track
proc riser {key x y ty} {
    vwire m2 $x $y $ty 0.3
    via2 $x $ty
    track_add $key $ty $x
}

# Cache the generated devices
set cells [dict create]

proc device {kind w l} {
    global cells
    set key "$kind $w $l"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_g5v0d10v5 \
            w $w l $l nf 1 botc 0 viagb 100]
    }
    return [dict get $cells $key]
}

# Place one MOS and bring its terminals out on m2
# Each terminal is {net} or {net down} to tie it to the guard ring instead.
# Returns the via points as {net x y} triples.
proc mos {name kind w l x y left right gate} {
    place [device $kind $w $l] $name $x $y
    set h [expr {$w / 2.0}]
    if {$kind eq "pfet"} {
        set sy0 [expr {$y - $h - 0.18}]
        set sy1 [expr {$y + $h - 0.18}]
        set gy1 [expr {$y + $h + 0.255}]
        set ry [expr {$y - $h - 0.835}]
    } else {
        set sy0 [expr {$y - $h - 0.155}]
        set sy1 [expr {$y + $h - 0.155}]
        set gy1 [expr {$y + $h + 0.235}]
        set ry [expr {$y - $h - 0.81}]
    }
    set sx0 [expr {$l / 2.0 + 0.03}]
    set sx1 [expr {$l / 2.0 + 0.26}]
    set yc [expr {($sy0 + $sy1) / 2.0}]
    set points {}

    # Jog each strip out to its via, or drop it to the ring
    foreach {terminal side} [list $left -1 $right 1] {
        set inner [expr {$x + $side * $sx0}]
        set outer [expr {$x + $side * $sx1}]
        if {[lindex $terminal 1] eq "down"} {
            rect m1 $inner [expr {$ry - 0.05}] $outer [expr {$sy0 + 0.1}]
        }
        if {[lindex $terminal 0] ne ""} {
            set vx [expr {$x + $side * 1.15}]
            rect m1 $inner [expr {$yc - 0.16}] $vx [expr {$yc + 0.16}]
            via1 $vx $yc
            lappend points [list [lindex $terminal 0] $vx $yc]
        }
    }

    # Lift the gate contact to m2
    set gv [expr {$gy1 + 0.3}]
    rect m1 [expr {$x - 0.16}] [expr {$gy1 - 0.2}] [expr {$x + 0.16}] [expr {$gv + 0.16}]
    via1 $x $gv
    lappend points [list $gate $x $gv]
    return $points
}

# Ring via for a bulk that no strip reaches
proc ring_tap {x y w} {
    set ry [expr {$y - $w / 2.0 - 0.835}]
    via1 [expr {$x - 0.6}] $ry
    return [list [expr {$x - 0.6}] $ry]
}

load pump -silent
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

# Diodes

set pitch 30.0
set t_odd 5.3
set t_even 6.8
proc stage_x {k} { global pitch; return [expr {40.0 + ($k - 1) * $pitch}] }
proc node_x {k} { global pitch; return [expr {55.0 + ($k - 1) * $pitch}] }
proc node_name {k} {
    if {$k == 0} { return vdda }
    if {$k == 10} { return vpump }
    return n$k
}
proc node_track {k} {
    global t_odd t_even
    return [expr {$k % 2 ? $t_odd : $t_even}]
}

for {set k 1} {$k <= 10} {incr k} {
    set xs [stage_x $k]
    set a [node_name [expr {$k - 1}]]
    set b [node_name $k]
    set w w$k

    # Place the switches either side of the diode in one well
    set points [mos xmsa$k pfet 4 0.5 [expr {$xs - 3.0}] 0 [list $a] [list "" down] $b]
    lappend points {*}[mos xmd$k pfet 2 0.7 $xs 0 [list $a] [list $b] $b]
    lappend points {*}[mos xmsb$k pfet 4 0.5 [expr {$xs + 3.0}] 0 [list "" down] [list $b] $a]
    rect nwell [expr {$xs - 4.54}] -3.31 [expr {$xs + 4.54}] 3.31

    # Join the three guard rings as the well node
    rect m1 [expr {$xs - 4.04}] -2.95 [expr {$xs + 4.04}] -2.72
    rect m1 [expr {$xs - 0.3}] -2.8 [expr {$xs + 0.3}] -1.8

    # Lift every terminal to its node track
    foreach point $points {
        lassign $point net x y
        set node [expr {$net eq $a ? $k - 1 : $k}]
        riser $net $x $y [node_track $node]
    }
}

# Pump capacitors

set row_a 30.0
set row_b -30.0
set shift 2.125
set cap1 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]
set lower [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4]
set upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w 22.0 l 22.0]

# Bottom plates of each row on its phase bus
hwire m3 20.0 322.0 18.25 1.5
hwire m3 20.0 322.0 -18.25 1.5

for {set k 1} {$k <= 9} {incr k} {
    set xn [node_x $k]
    set up [expr {$k % 2}]
    set cy [expr {$up ? $row_a : $row_b}]
    set side [expr {$up ? 1 : -1}]
    set ty [node_track $k]

    # Single plates for stages 1 to 3, top plate on m4
    if {$k <= 3} {
        place $cap1 xc$k $xn $cy
        via3 $xn $ty
        vwire m4 $xn $ty [expr {$cy - $side * 10.0}] 1.0
        track_add n$k $ty $xn
        continue
    }

    # Stack the second MIM over the first, two plates per half
    # The upper plate is 0.4 um smaller, mirrored and moved left, so that its contact lies
    # inside the lower one (cap2m.8) and it keeps 1.34 um from the lower bottom tab (cap2m.11).
    # The middle-plate neck has the plate's full width, since any m4 edge that faces the
    # upper cap within 1.34 um breaks cap2m.11.
    foreach half {a b} dx {-14.5 14.5} {
        set cx [expr {$xn + $dx}]
        place $lower xc${k}l$half $cx $cy
        place $upper xc${k}u$half [expr {$cx - $shift}] $cy h
        rect m5 [expr {$cx - 9.0}] [expr {$cy - $side * 10.5}] [expr {$cx + 8.0}] [expr {$cy - $side * 13.4}]
        set ux [expr {$cx - $shift}]
        rect m4 [expr {$ux - 12.745}] [expr {$cy + $side * 11.0}] [expr {$ux + 12.745}] [expr {$cy + $side * 13.8}]
    }

    # Join the top plates on the inner side and the middle plates on the outer side
    rect m5 [expr {$xn - 23.5}] [expr {$cy - $side * 13.4}] [expr {$xn + 22.5}] [expr {$cy - $side * 15.0}]
    rect m4 [expr {$xn - 14.5 - $shift - 12.745}] [expr {$cy + $side * 12.8}] \
        [expr {$xn + 14.5 - $shift + 12.745}] [expr {$cy + $side * 13.8}]

    # Drop the node to the top plates on m5
    via3 $xn $ty
    via4 $xn $ty
    vwire m5 $xn $ty [expr {$cy - $side * 14.0}] 1.6
    track_add n$k $ty $xn
}

# End-well couplers

set cw1_size 2.0
set cw10_size 2.2
set cw1 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw1_size l $cw1_size]
set cw10 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw10_size l $cw10_size]

# Widen the first well by 50 um2 (6 fF to the substrate)
# The coupler is already the smallest plate, so the extra well capacitance balances the two edges.
rect nwell [expr {[stage_x 1] - 4.54}] -8.81 [expr {[stage_x 1] + 4.54}] -3.0

set x1 [expr {[stage_x 1] + 8.5}]
place $cw1 xcw1 $x1 -9.0
hwire m3 [expr {[stage_x 1] + 3.84}] [expr {$x1 - $cw1_size / 2.0 - 0.6}] -9.0 0.6
via2 [expr {[stage_x 1] + 4.0}] -9.0
vwire m2 [expr {[stage_x 1] + 4.0}] -9.0 -2.835 0.3
via1 [expr {[stage_x 1] + 4.0}] -2.835
vwire m4 [expr {$x1 - 0.8}] -9.0 $t_odd 0.8
via3 [expr {$x1 - 0.8}] $t_odd
track_add n1 $t_odd [expr {$x1 - 0.8}]

set x10 [expr {[stage_x 10] - 8.5}]
place $cw10 xcw10 $x10 -9.0
hwire m3 [expr {$x10 + $cw10_size / 2.0 + 0.6}] [expr {[stage_x 10] - 3.84}] -9.0 0.6
via2 [expr {[stage_x 10] - 4.0}] -9.0
vwire m2 [expr {[stage_x 10] - 4.0}] -9.0 -2.835 0.3
via1 [expr {[stage_x 10] - 4.0}] -2.835
vwire m4 [expr {$x10 - 0.7}] -9.0 $t_odd 0.8
via3 [expr {$x10 - 0.7}] $t_odd
track_add n9 $t_odd [expr {$x10 - 0.7}]

# Middle-plate ties

# Each tie is five res_high_po bars joined in a serpentine, stacked in one block.
# Ties of the row B plates end on the right at their plate and on the left at their node;
# ties of the row A plates the other way round.
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 141.5]
set xc 420.0
set bar0 -37.4
set bar_pitch 2.2
set pad 72.8
set jump 71.75
proc bar_y {j} { global bar0 bar_pitch; return [expr {$bar0 + $j * $bar_pitch}] }

# Join bars at one end
proc jumper {j side} {
    global xc jump
    vwire m1 [expr {$xc + $side * $jump}] [bar_y $j] [bar_y [expr {$j + 1}]] 0.3
}

# Run a stub from a bar end out to an m2 via
proc stub {y side x_from x_to} {
    global xc
    hwire m1 [expr {$xc + $side * $x_from}] [expr {$xc + $side * $x_to}] $y 0.3
    via1 [expr {$xc + $side * $x_to}] $y
}

# Bring an m3 line down to a bar end
proc line_to_bar {j side offset y_line} {
    global xc pad
    set xv [expr {$pad + $offset}]
    set x [expr {$xc + $side * $xv}]
    stub [bar_y $j] $side $pad $xv
    via2 $x [bar_y $j]
    vwire m3 $x [bar_y $j] $y_line 0.5
}

# Bring an m3 line to a bar end on an m2 riser, across the m3 lines of the plates
proc riser_to_bar {j side offset y_line} {
    global xc pad
    set xv [expr {$pad + $offset}]
    set x [expr {$xc + $side * $xv}]
    stub [bar_y $j] $side $pad $xv
    vwire m2 $x [bar_y $j] $y_line 0.3
    via2 $x $y_line
    return $x
}

# Ties: plate, its node, first bar, plate line, offset of the plate line, offset of the node riser
set ties {
    4 n2  0 -44.5  9.5 2.2
    6 n2  5 -46.0 11.0 3.7
    8 n4 10 -47.5 12.5 5.2
    5 n3 15  44.5 12.5 2.2
    7 n3 20  46.0 11.0 3.7
    9 n3 25  47.5  9.5 5.2
    9 n5 30  47.5  8.0 6.7
}
set node_line [dict create n2 -49.0 n4 -50.5 n3 49.0 n5 50.5]
set node_riser [dict create n2 88.0 n4 141.0 n3 132.0 n5 203.0]
set node_far [dict create]

foreach {k node j0 y_line xv xn} $ties {
    # Place the bars, the plate end first
    set names {a b c d e}
    set prefix [expr {$node eq "n5" ? "xru$k" : "xrt$k"}]
    for {set i 0} {$i < 5} {incr i} {
        set j [expr {$k % 2 ? $j0 + 4 - $i : $j0 + $i}]
        place $res $prefix[lindex $names $i] $xc [bar_y $j] 90
    }
    jumper $j0 -1
    jumper [expr {$j0 + 1}] 1
    jumper [expr {$j0 + 2}] -1
    jumper [expr {$j0 + 3}] 1

    # Plate end on an m3 line to the plate's riser, node end on an m2 riser to the node's line
    set riser_x [expr {[node_x $k] - 19.5}]
    if {$k % 2} {
        set cy $row_a
        set bar_edge [expr {$cy + 13.8}]
        line_to_bar [expr {$j0 + 4}] -1 $xv $y_line
        hwire m3 [expr {$riser_x - 0.25}] [expr {$xc - ($pad + $xv)}] $y_line 0.5
        set x_node [riser_to_bar $j0 1 $xn [dict get $node_line $node]]
    } else {
        set cy $row_b
        set bar_edge [expr {$cy - 13.8}]
        line_to_bar $j0 1 $xv $y_line
        hwire m3 [expr {$riser_x - 0.25}] [expr {$xc + ($pad + $xv)}] $y_line 0.5
        set x_node [riser_to_bar [expr {$j0 + 4}] -1 $xn [dict get $node_line $node]]
    }
    vwire m4 $riser_x $bar_edge $y_line 1.0
    via3 $riser_x $y_line
    dict lappend node_far $node $x_node
}

# Carry each tied node from its track to its line on an m2 riser
foreach node {n2 n4 n3 n5} {
    set x [dict get $node_riser $node]
    set y [dict get $node_line $node]
    set ty [node_track [string range $node 1 end]]
    vwire m2 $x $ty $y 0.3
    via2 $x $ty
    via2 $x $y
    track_add $node $ty $x
    set xs [dict get $node_far $node]
    hwire m3 [expr {[tcl::mathfunc::min {*}$xs $x] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs $x] + 0.3}] $y 0.5
}

# Output port beside the last diode
set vpump_x 330.0
track_add vpump $t_even $vpump_x

# Two-phase driver

set row_da 14.0
set row_db -14.0
set dtrack_a {vdrv vss clk clkb a0 b0 astack a1 pha}
set dtrack_b {vdrv vss clkb clk b0 a0 bstack b1 phb}
proc dtrack_y {list net side} {
    set i [lsearch $list $net]
    return [expr {$side * (27.0 + 1.5 * $i)}]
}

# Phase A devices above the centre line, phase B mirrored below
set driver_a {
    xmpi  pfet 2  {vdrv down} clkb clk
    xmpa1 pfet 4  {vdrv down} astack clk
    xmpa2 pfet 4  astack a0 b0
    xmna1 nfet 1  {vss down} a0 clk
    xmna2 nfet 1  {vss down} a0 b0
    xmpa3 pfet 4  {vdrv down} a1 a0
    xmna3 nfet 2  {vss down} a1 a0
    xmpa4 pfet 16 {vdrv down} pha a1
    xmna4 nfet 8  {vss down} pha a1
}
set driver_b {
    xmni  nfet 1  {vss down} clkb clk
    xmpb1 pfet 4  {vdrv down} bstack clkb
    xmpb2 pfet 4  bstack b0 a0
    xmnb1 nfet 1  {vss down} b0 clkb
    xmnb2 nfet 1  {vss down} b0 a0
    xmpb3 pfet 4  {vdrv down} b1 b0
    xmnb3 nfet 2  {vss down} b1 b0
    xmpb4 pfet 16 {vdrv down} phb b1
    xmnb4 nfet 8  {vss down} phb b1
}

foreach {devices row list side} [list $driver_a $row_da $dtrack_a 1 $driver_b $row_db $dtrack_b -1] {
    set x -57.0
    foreach {name kind w left right gate} $devices {
        set y [expr {$side * $row_da}]
        set points [mos $name $kind $w 0.5 $x $y $left [list $right] $gate]
        if {$name eq "xmpa2" || $name eq "xmpb2"} {
            lassign [ring_tap $x $y $w] rx ry
            lappend points [list vdrv $rx $ry]
        }
        foreach point $points {
            lassign $point net px py
            riser [expr {$side > 0 ? "A" : "B"}]:$net $px $py [dtrack_y $list $net $side]
        }
        set x [expr {$x + 6.0}]
    }
}

# Cross the shared nets between the two sides on m4
foreach net {vdrv vss clk clkb a0 b0} x {-63.0 -64.5 -66.0 -67.5 -69.0 -70.5} {
    set ya [dtrack_y $dtrack_a $net 1]
    set yb [dtrack_y $dtrack_b $net -1]
    via3 $x $ya
    via3 $x $yb
    vwire m4 $x $yb $ya 0.8
    track_add A:$net $ya $x
    track_add B:$net $yb $x
}

# Route both phases the same way to their buses
foreach key {A:pha B:phb} side {1 -1} {
    set y [expr {$side * 39.0}]
    track_add $key $y 20.0
    vwire m3 20.0 $y [expr {$side * 18.25}] 0.6
}

# Take vss on m4 down to its rail
via3 -64.5 -52.0
vwire m4 -64.5 [dtrack_y $dtrack_b vss -1] -52.0 0.8
hwire m3 -64.8 -59.4 -52.0 0.6

# Run vdda in from the west
track_add vdda $t_even 25.0

# Tracks and ports

foreach key [dict keys $tracks] {
    track_draw $key 0.6
}

port_label vdda m3 25.4 $t_even
port_label vdrv m4 -63.0 0.0
port_label clk m4 -66.0 0.0
port_label vpump m3 $vpump_x $t_even
port_label vss m3 -60.0 -52.0

# Write

save pump
writeall force
gds write pump
puts "pump: wrote $out/pump.mag and $out/pump.gds"
quit -noprompt
