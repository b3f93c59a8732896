# akiden_dac: unit sinks and diodes in a common-centroid array, switches, Rref and Rdac in one row, Cbyp and Cbd

if {[file exists akiden_dac.mag]} {file delete akiden_dac.mag}
load akiden_dac
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Substrate tap strip with its metal1. Where strips cross, one of them
# takes its contacts back by trim, clear of the other's.
proc tap {x1 y1 x2 y2 {trim 0}} {
    set dx [expr {$x2 - $x1 > $y2 - $y1 ? 0.15 + $trim : 0.1}]
    set dy [expr {$x2 - $x1 > $y2 - $y1 ? 0.1 : 0.15 + $trim}]
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect psubdiffcont [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    rect viali [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# The generators put the lower left of a cell's box at the cursor, so each
# call is offset to land the device's own origin on (x, y).
proc device {name x y dx dy args} {
    box [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]] \
        [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]
    magic::gencell {*}$args
}

# Unit array

set pitch_x 5.0
set pitch_y 3.5

# Grid of the inner 5 x 9 units, top row first, columns c = -2 .. 2. Every
# bit, the half unit and the ten diodes (D) are point-symmetric about the
# centre unit, so each centroid lands on it.
set grid {
    {d  4  4  4  3}
    {4  3  4  3  4}
    {3  4  D  2  4}
    {1  D  D  D  2}
    {hb D  0  D  ha}
    {2  D  D  D  1}
    {4  2  D  4  3}
    {4  3  4  3  4}
    {3  4  4  4  d}
}

# M2 track of each net over its column
array set track {vbdac -1.75 n_mid_half -1.25 n0 -0.75 n1 -0.25 n2 0.25 n3 0.75 n4 1.25 n_half 1.75}
set drain_net {0 n0 1 n1 2 n2 3 n3 4 n4 ha n_half hb n_mid_half}

# M1 bus of each net below the array
set nets {vbdac n_mid_half n0 n1 n2 n3 n4 n_half}
set k 0
foreach net $nets {
    set bus_y($net) [expr {-2.45 - 0.6 * $k}]
    incr k
}

set x_left -3.0
set x_right [expr {6 * $pitch_x + 3.0}]

for {set row 0} {$row < 11} {incr row} {
    for {set col 0} {$col < 7} {incr col} {
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set kind d
        if {$row >= 1 && $row <= 9 && $col >= 1 && $col <= 5} {
            set kind [lindex $grid [expr {9 - $row}] [expr {$col - 1}]]
        }
        device u_${col}_${row} $x $y 2.29 1.285 \
            sky130::sky130_fd_pr__nfet_01v8 u_${col}_${row} w 2 l 4 nf 1 guard 0 botc 0

        if {$kind eq "d"} {
            # dummy, every terminal on vss
            rect metal1 [expr {$x - 2.26}] [expr {$y - 1.5}] [expr {$x - 2.03}] [expr {$y - 1.155}]
            rect metal1 [expr {$x + 2.03}] [expr {$y - 1.5}] [expr {$x + 2.26}] [expr {$y - 1.155}]
            rect metal1 [expr {$x - 2.26}] [expr {$y + 0.7}] [expr {$x - 1.9}] [expr {$y + 1.235}]
            continue
        }

        set gate_x [expr {$x + $track(vbdac)}]
        rect metal1 [expr {$gate_x - 0.16}] [expr {$y + 0.99}] [expr {$gate_x + 0.16}] [expr {$y + 1.31}]
        via1 $gate_x [expr {$y + 1.15}]
        lappend vias($col,vbdac) [expr {$y + 1.15}]

        if {$kind eq "D"} {
            # diode, drain up to the gate strip
            rect metal1 [expr {$x + 1.5}] [expr {$y + 0.3}] [expr {$x + 2.26}] [expr {$y + 1.235}]
            rect metal1 [expr {$x - 2.26}] [expr {$y - 1.5}] [expr {$x - 2.03}] [expr {$y - 1.155}]
            continue
        }

        set net [dict get $drain_net $kind]
        set drain_x [expr {$x + $track($net)}]
        rect metal1 [expr {$drain_x - 0.16}] [expr {$y + 0.3}] [expr {$x + 2.26}] [expr {$y + 0.62}]
        via1 $drain_x [expr {$y + 0.46}]
        lappend vias($col,$net) [expr {$y + 0.46}]

        if {$kind eq "ha"} {
            # upper half-unit device, source on the middle node
            set source_x [expr {$x + $track(n_mid_half)}]
            rect metal1 [expr {$x - 2.26}] [expr {$y - 0.8}] [expr {$source_x + 0.16}] [expr {$y - 0.48}]
            via1 $source_x [expr {$y - 0.64}]
            lappend vias($col,n_mid_half) [expr {$y - 0.64}]
        } else {
            rect metal1 [expr {$x - 2.26}] [expr {$y - 1.5}] [expr {$x - 2.03}] [expr {$y - 1.155}]
        }
    }
}

# Tracks down to the buses
foreach key [array names vias] {
    lassign [split $key ,] col net
    set x [expr {$col * $pitch_x + $track($net)}]
    set top [tcl::mathfunc::max {*}$vias($key)]
    rect metal2 [expr {$x - 0.16}] [expr {$bus_y($net) - 0.16}] [expr {$x + 0.16}] [expr {$top + 0.16}]
    via1 $x $bus_y($net)
    lappend bus_x($net) $x
}

# Rails with substrate taps under every row and above the top one
for {set row 0} {$row <= 11} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect psubdiff [expr {$x_left + 0.1}] [expr {$y - 1.82}] [expr {$x_right - 0.1}] [expr {$y - 1.45}]
    rect locali [expr {$x_left + 0.18}] [expr {$y - 1.76}] [expr {$x_right - 0.18}] [expr {$y - 1.51}]
    rect psubdiffcont [expr {$x_left + 0.3}] [expr {$y - 1.72}] [expr {$x_right - 0.3}] [expr {$y - 1.55}]
    rect viali [expr {$x_left + 0.3}] [expr {$y - 1.72}] [expr {$x_right - 0.3}] [expr {$y - 1.55}]
    rect metal1 $x_left [expr {$y - 1.82}] $x_right [expr {$y - 1.45}]
}
set rail_top [expr {11 * $pitch_y - 1.45}]
rect metal1 $x_left -1.82 [expr {$x_left + 0.4}] $rail_top
rect metal1 [expr {$x_right - 0.4}] -1.82 $x_right $rail_top

# Switches

# Each switch sits under a gap between columns, where its source can rise
# to its bus without meeting a track.
set switch_y -9.4
set switch_x {2.27 7.77 12.77 17.77 22.77 28.27}
set vg2_y1 [expr {$switch_y - 2.6}]
set vg2_y2 [expr {$switch_y - 2.0}]
set vss_y [expr {$switch_y + 1.285}]
set pin_y [expr {$switch_y - 3.4}]

foreach net {n0 n1 n2 n3 n4 n_half} gate {b0 b1 b2 b3 b4 half} x $switch_x {
    device s_$gate $x $switch_y 0.79 1.285 \
        sky130::sky130_fd_pr__nfet_01v8 s_$gate w 1 l 0.15 nf 1 guard 1

    # source up to its bus
    rect metal1 [expr {$x - 0.43}] [expr {$switch_y - 0.16}] [expr {$x - 0.105}] [expr {$switch_y + 0.16}]
    via1 [expr {$x - 0.27}] $switch_y
    rect metal2 [expr {$x - 0.43}] $switch_y [expr {$x - 0.11}] [expr {$bus_y($net) + 0.16}]
    via1 [expr {$x - 0.27}] $bus_y($net)
    lappend bus_x($net) [expr {$x - 0.27}]

    # drain down to vg2
    rect metal1 [expr {$x + 0.105}] [expr {$switch_y - 0.16}] [expr {$x + 0.43}] [expr {$switch_y + 0.16}]
    via1 [expr {$x + 0.27}] $switch_y
    rect metal2 [expr {$x + 0.11}] $vg2_y1 [expr {$x + 0.43}] $switch_y
    via2 [expr {$x + 0.27}] [expr {$switch_y - 2.3}]

    # gate out to its pin
    rect metal1 [expr {$x - 0.145}] $pin_y [expr {$x + 0.145}] [expr {$switch_y - 0.66}]
    pin $gate metal1 $x [expr {$pin_y + 0.15}]

    # The unused top gate contact is too small alone.
    rect metal1 [expr {$x - 0.3}] [expr {$switch_y + 0.66}] [expr {$x + 0.3}] [expr {$switch_y + 0.89}]

    # guard ring to vss
    rect viali [expr {$x - 0.6}] [expr {$switch_y + 1.2}] [expr {$x + 0.6}] [expr {$switch_y + 1.37}]
}

# Buses

# vbdac rises beside the array to the end of Rref and to Cbd
set riser_x 35.0
lappend bus_x(vbdac) $riser_x
foreach net $nets {
    set y $bus_y($net)
    set x1 [tcl::mathfunc::min {*}$bus_x($net)]
    set x2 [tcl::mathfunc::max {*}$bus_x($net)]
    rect metal1 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
}
via1 $riser_x $bus_y(vbdac)

# Resistor row

# Fifteen segments at the generator's own pitch, left to right: a dummy, Rref's
# last six, Rdac at the centre, Rref's first six, a dummy. All are centred on
# one line, so Rdac's extra 1.5 um splits over its two heads.
set seg_pitch 1.89
set row_x 38.0
set row_y 13.48
for {set i 0} {$i < 15} {incr i} {
    set seg_x($i) [expr {$row_x + $i * $seg_pitch}]
    set length [expr {$i == 7 ? 24.7 : 23.2}]
    device r_$i $seg_x($i) $row_y 0.705 [expr {$length / 2 + 2.08}] \
        sky130::sky130_fd_pr__res_high_po_1p41 r_$i l $length guard 0
}

# Rref runs from vdd beside Rdac out through the right six, crosses over to
# the left six and ends at the left end on vbdac.
set head_y [expr {$row_y + 12.9}]
set foot_y [expr {$row_y - 12.9}]
foreach pair {{7 8} {9 10} {11 12} {4 5} {2 3}} {
    lassign $pair a b
    rect metal1 $seg_x($a) [expr {$head_y - 0.5}] $seg_x($b) [expr {$head_y + 0.5}]
}
foreach pair {{8 9} {10 11} {12 13} {5 6} {3 4} {1 2}} {
    lassign $pair a b
    rect metal1 $seg_x($a) [expr {$foot_y - 0.5}] $seg_x($b) [expr {$foot_y + 0.5}]
}
via1 $seg_x(13) $head_y
via1 $seg_x(6) $head_y
rect metal2 $seg_x(6) [expr {$head_y - 0.16}] $seg_x(13) [expr {$head_y + 0.16}]
via1 $seg_x(1) $head_y
rect metal2 [expr {$riser_x - 0.16}] [expr {$head_y - 0.16}] $seg_x(1) [expr {$head_y + 0.16}]
pin vdd metal1 [expr {($seg_x(7) + $seg_x(8)) / 2}] $head_y

# tap ring, its foot joined to the array's bottom rail
set ring_x1 [expr {$seg_x(0) - 1.575}]
set ring_x2 [expr {$seg_x(14) + 1.575}]
set ring_y1 [expr {$row_y - 15.3}]
set ring_y2 [expr {$row_y + 15.3}]
tap [expr {$x_right - 0.5}] $ring_y1 $ring_x2 [expr {$ring_y1 + 0.37}]
tap $ring_x1 [expr {$ring_y2 - 0.37}] $ring_x2 $ring_y2
tap $ring_x1 $ring_y1 [expr {$ring_x1 + 0.37}] $ring_y2 0.37
tap [expr {$ring_x2 - 0.37}] $ring_y1 $ring_x2 $ring_y2 0.37

# dummies to the ring
foreach i {0 14} {
    rect metal1 [expr {$seg_x($i) - 0.3}] $head_y [expr {$seg_x($i) + 0.3}] [expr {$ring_y2 - 0.2}]
    rect metal1 [expr {$seg_x($i) - 0.3}] [expr {$ring_y1 + 0.2}] [expr {$seg_x($i) + 0.3}] $foot_y
}

# Rdac's lower head down to the vg2 line
set vg2_head [expr {$row_y - 13.35}]
via1 $seg_x(7) $vg2_head
via2 $seg_x(7) $vg2_head
rect metal3 [expr {$seg_x(7) - 0.3}] $vg2_y1 [expr {$seg_x(7) + 0.3}] [expr {$vg2_head + 0.17}]

# vbdac's capacitor above the row

set cbd_x 42.5
set cbd_y [expr {$ring_y2 + 6.4}]
device c_bd $cbd_x $cbd_y 5.93 5.2 \
    sky130::sky130_fd_pr__cap_mim_m3_1 c_bd w 10 l 10

# top plate from the riser, bottom plate to the ring
rect metal2 [expr {$riser_x - 0.16}] $bus_y(vbdac) [expr {$riser_x + 0.16}] [expr {$cbd_y + 0.2}]
via2 $riser_x $cbd_y
via3 $riser_x $cbd_y
rect metal3 [expr {$riser_x - 0.3}] [expr {$cbd_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$cbd_y + 0.3}]
rect metal4 [expr {$riser_x - 0.2}] [expr {$cbd_y - 0.3}] [expr {$cbd_x - 5.0}] [expr {$cbd_y + 0.3}]
set ring_mid [expr {$ring_y2 - 0.185}]
rect metal3 $cbd_x [expr {$ring_mid - 0.2}] [expr {$cbd_x + 1.0}] [expr {$cbd_y - 5.0}]
via1 [expr {$cbd_x + 0.5}] $ring_mid
via2 [expr {$cbd_x + 0.5}] $ring_mid

# Bypass capacitor

set cap_x 80.0
set cap_y [expr {-8.5 + 11.2}]
device c_byp $cap_x $cap_y 11.93 11.2 \
    sky130::sky130_fd_pr__cap_mim_m3_1 c_byp w 22 l 22

# bottom plate to vss through a tab left of the plate
set tab_x [expr {$cap_x - 12.43}]
rect metal3 [expr {$cap_x - 12.93}] -8.5 [expr {$cap_x - 11.9}] -7.0
via1 $tab_x $vss_y
via2 $tab_x $vss_y

# top plate from the vg2 line
set plate_x [expr {$cap_x - 8.0}]
via3 $plate_x [expr {($vg2_y1 + $vg2_y2) / 2}]
rect metal4 [expr {$plate_x - 0.3}] [expr {$vg2_y1 + 0.1}] [expr {$plate_x + 0.3}] [expr {$cap_y - 10.3}]

# vg2 and vss lines
set first_x [lindex $switch_x 0]
rect metal3 [expr {$first_x + 0.1}] $vg2_y1 [expr {$plate_x + 0.3}] $vg2_y2
pin vg2 metal3 [expr {$first_x + 0.5}] [expr {($vg2_y1 + $vg2_y2) / 2}]

rect metal1 [expr {$first_x - 0.7}] [expr {$vss_y - 0.145}] [expr {$tab_x + 0.16}] [expr {$vss_y + 0.145}]
set link_x [expr {$x_right - 0.2}]
via1 $link_x $vss_y
via1 $link_x -1.635
rect metal2 [expr {$link_x - 0.16}] $vss_y [expr {$link_x + 0.16}] -1.635
pin vss metal1 [expr {$x_left + 0.2}] 10.0

# Output

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
gds write akiden_dac.gds
quit -noprompt
