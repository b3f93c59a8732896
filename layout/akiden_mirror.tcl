# akiden_mirror: reference pair, PMOS copies, reference finger, DAC diodes, gate filters

if {[file exists akiden_mirror.mag]} {file delete akiden_mirror.mag}
load akiden_mirror
drc off
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x y index} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

# One definition for each device size; instances are placed by the
# device's own origin, flipped top to bottom with orient v.
proc generate {kind args} {
    box 0 0 0 0
    magic::gencell sky130::$kind scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {name def x y {orient {}}} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y] {*}$orient
    identify $name
}

# substrate tap rail with metal1 over it
proc ptap {x1 x2 y1 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.08}] [expr {$y1 + 0.06}] [expr {$x2 - 0.08}] [expr {$y2 - 0.06}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc ntap {x1 x2 y1 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.08}] [expr {$y1 + 0.06}] [expr {$x2 - 0.08}] [expr {$y2 - 0.06}]
    rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

set unit_n [generate sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 0 botc 0]
set pair_n [generate sky130_fd_pr__nfet_01v8 w 5 l 2 nf 1 guard 0 botc 0]
set finger_n [generate sky130_fd_pr__nfet_01v8 w 12 l 0.15 nf 1 guard 0 botc 0]
set copy_p [generate sky130_fd_pr__pfet_01v8 w 8 l 1 nf 1 guard 0 botc 0]
set filter_r [generate sky130_fd_pr__res_high_po_0p69 l 18 nx 2]
set filter_c [generate sky130_fd_pr__cap_mim_m3_1 w 16 l 16 nx 2 ny 2]
set hold_c [generate sky130_fd_pr__cap_mim_m3_1 w 10 l 10]

# Rows and rails

set x_left -31.5
set x_right 31.5
set y_dac 0.0
set y_pair 5.2
set y_copy 13.0
set y_ref 18.56

ptap $x_left $x_right [expr {$y_dac - 1.82}] [expr {$y_dac - 1.45}]
ptap $x_left $x_right [expr {$y_pair - 3.32}] [expr {$y_pair - 2.95}]
rect metal1 $x_left [expr {$y_dac - 1.82}] [expr {$x_left + 0.4}] 26.1
rect metal1 [expr {$x_right - 0.4}] [expr {$y_dac - 1.82}] $x_right [expr {$y_pair - 2.95}]

# DAC diodes: ten units in a row with a dummy at each end

set pitch_dac 5.0
for {set k 0} {$k < 12} {incr k} {
    set x [expr {($k - 5.5) * $pitch_dac}]
    place dac_$k $unit_n $x $y_dac
    rect metal1 [expr {$x - 2.26}] [expr {$y_dac - 1.5}] [expr {$x - 2.03}] [expr {$y_dac - 1.1}]
    if {$k == 0 || $k == 11} {
        rect metal1 [expr {$x + 2.03}] [expr {$y_dac - 1.5}] [expr {$x + 2.26}] [expr {$y_dac - 1.1}]
        rect metal1 [expr {$x - 2.26}] [expr {$y_dac + 0.7}] [expr {$x - 1.9}] [expr {$y_dac + 1.235}]
    } else {
        rect metal1 [expr {$x + 2.03}] [expr {$y_dac + 0.8}] [expr {$x + 2.26}] [expr {$y_dac + 1.1}]
    }
}
set bar_dac [expr {$y_dac + 1.2}]
rect metal1 [expr {-4.5 * $pitch_dac - 1.96}] [expr {$y_dac + 1.005}] \
    [expr {4.5 * $pitch_dac + 2.26}] [expr {$y_dac + 1.4}]

# Reference pair: XMr (a) and XMc (b) as a b b a a b b a, a dummy at each
# end. The gates are one net, so one bar serves both devices.

set pitch_pair 3.0
set pattern {d a b b a a b b a d}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {($k - 4.5) * $pitch_pair}]
    set kind [lindex $pattern $k]
    place pair_$k $pair_n $x $y_pair
    rect metal1 [expr {$x - 1.26}] [expr {$y_pair - 3.0}] [expr {$x - 1.03}] [expr {$y_pair - 2.6}]
    switch $kind {
        d {
            rect metal1 [expr {$x + 1.03}] [expr {$y_pair - 3.0}] [expr {$x + 1.26}] [expr {$y_pair - 2.6}]
            rect metal1 [expr {$x - 1.26}] [expr {$y_pair + 2.2}] [expr {$x - 0.9}] [expr {$y_pair + 2.735}]
        }
        a {
            rect metal1 [expr {$x + 1.03}] [expr {$y_pair + 2.3}] [expr {$x + 1.26}] [expr {$y_pair + 2.6}]
        }
        b {
            set drain_x [expr {$x + 1.145}]
            via1 $drain_x $y_pair
            rect metal2 [expr {$drain_x - 0.16}] $y_pair [expr {$drain_x + 0.16}] [expr {$y_copy - 4.225}]
            via1 $drain_x [expr {$y_copy - 4.225}]
        }
    }
}
rect metal1 [expr {-3.5 * $pitch_pair - 0.98}] [expr {$y_pair + 2.505}] \
    [expr {3.5 * $pitch_pair + 1.26}] [expr {$y_pair + 2.9}]

# PMOS copies in one n-well, flipped so their gates face the pair. Six
# diodes (d) and six copies to ref (c) alternate about the vbdac copy (v)
# at the centre, with a dummy (x) at each end.

set pitch_copy 2.2
set pattern {x d c d c d c v c d c d c d x}
for {set k 0} {$k < 15} {incr k} {
    set x [expr {($k - 7) * $pitch_copy}]
    set kind [lindex $pattern $k]
    place copy_$k $copy_p $x $y_copy v
    rect metal1 [expr {$x - 0.76}] [expr {$y_copy + 4.1}] [expr {$x - 0.53}] [expr {$y_copy + 4.55}]
    set drain_x [expr {$x + 0.645}]
    switch $kind {
        x {
            rect metal1 [expr {$x + 0.53}] [expr {$y_copy + 4.1}] [expr {$x + 0.76}] [expr {$y_copy + 4.55}]
            rect metal1 [expr {$x - 0.76}] [expr {$y_copy - 4.255}] [expr {$x - 0.4}] [expr {$y_copy - 3.75}]
        }
        d {
            rect metal1 [expr {$x + 0.53}] [expr {$y_copy - 4.1}] [expr {$x + 0.76}] [expr {$y_copy - 3.75}]
        }
        c {
            via1 $drain_x $y_copy
            rect metal2 [expr {$drain_x - 0.16}] $y_copy [expr {$drain_x + 0.16}] $y_ref
            via1 $drain_x $y_ref
        }
        v {
            # vbdac drops to the diode bar on metal3, over the pair
            via1 $drain_x $y_copy
            via2 $drain_x $y_copy
            rect metal3 [expr {$drain_x - 0.2}] $bar_dac [expr {$drain_x + 0.2}] $y_copy
            via2 $drain_x $bar_dac
            via1 $drain_x $bar_dac
        }
    }
}
rect metal1 [expr {-6 * $pitch_copy - 0.48}] [expr {$y_copy - 4.425}] \
    [expr {6 * $pitch_copy + 0.76}] [expr {$y_copy - 4.025}]
rect nwell -17.2 [expr {$y_copy - 4.5}] 17.2 [expr {$y_copy + 5.2}]
ntap -16.5 16.5 [expr {$y_copy + 4.5}] [expr {$y_copy + 4.87}]

# Reference finger with a dummy finger on each side, drain and gate up
# to the ref bus

set x_finger 20.0
set y_finger [expr {$y_pair - 2.95 + 0.295 + 6.155}]
foreach {name offset} {finger_w -1.2 finger 0 finger_e 1.2} {
    set x [expr {$x_finger + $offset}]
    place $name $finger_n $x $y_finger
    rect metal1 [expr {$x - 0.335}] [expr {$y_pair - 3.0}] [expr {$x - 0.105}] [expr {$y_finger - 6.1}]
    if {$name eq "finger"} {
        rect metal1 [expr {$x + 0.105}] [expr {$y_finger + 5.7}] [expr {$x + 0.335}] [expr {$y_finger + 6.235}]
        rect metal1 [expr {$x - 0.145}] [expr {$y_finger + 6.005}] [expr {$x + 0.335}] [expr {$y_ref + 0.16}]
    } else {
        rect metal1 [expr {$x + 0.105}] [expr {$y_pair - 3.0}] [expr {$x + 0.335}] [expr {$y_finger - 6.1}]
        rect metal1 [expr {$x - 0.335}] [expr {$y_finger + 5.7}] [expr {$x + 0.145}] [expr {$y_finger + 6.235}]
    }
}
rect metal1 -10.6 [expr {$y_ref - 0.16}] [expr {$x_finger + 0.335}] [expr {$y_ref + 0.16}]

# Filter resistors, turned to run along x: ref at the west heads, vb1
# (north body) and vbgain (south body) at the east heads

set x_res 0.0
set y_res 21.0
place filters $filter_r $x_res $y_res 90

# ref heads down to the bus
rect metal1 [expr {$x_res - 10.2}] $y_ref [expr {$x_res - 9.8}] [expr {$y_res + 0.88}]

# guard ring to the west vss strap
rect viali [expr {$x_res - 11.73}] [expr {$y_res - 1.1}] [expr {$x_res - 11.56}] [expr {$y_res + 1.1}]
rect metal1 [expr {$x_res - 11.79}] [expr {$y_res - 1.16}] [expr {$x_res - 11.5}] [expr {$y_res + 1.16}]
rect metal1 $x_left [expr {$y_res - 0.2}] [expr {$x_res - 11.5}] [expr {$y_res + 0.2}]

# east heads up to metal4
set x_vb1 [expr {$x_res + 9.5}]
set x_vbgain [expr {$x_res + 10.5}]
foreach {x y} [list $x_vb1 [expr {$y_res + 0.585}] $x_vbgain [expr {$y_res - 0.585}]] {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
}

# Filter capacitors: XCf1 west, XCf2 east, four 16 um units each. The
# generator leaves the columns' bottom plates apart, so one metal3 sheet
# under both arrays joins them all.

set y_cap 44.1
set x_cf1 -19.5
set x_cf2 19.5
place cf1 $filter_c $x_cf1 $y_cap
place cf2 $filter_c $x_cf2 $y_cap
set cap_low [expr {$y_cap - 17.6}]
rect metal3 [expr {$x_cf1 - 18.46}] [expr {$y_cap - 17.0}] [expr {$x_cf2 + 18.46}] [expr {$y_cap + 17.0}]

# The generator brings each column's top plate out to the array's ends
# only, beside the bottom-plate strips, so the two columns are joined
# by a metal4 bar 0.5 um past the south end.
set y_vb1 24.45
set y_vbgain 25.45
foreach x [list [expr {$x_cf1 - 10.52}] [expr {$x_cf1 + 8.54}]] {
    rect metal4 $x [expr {$y_vb1 - 0.25}] [expr {$x + 0.52}] [expr {$cap_low + 0.1}]
}
foreach x [list [expr {$x_cf2 - 10.52}] [expr {$x_cf2 + 8.54}]] {
    rect metal4 $x [expr {$y_vbgain - 0.25}] [expr {$x + 0.52}] [expr {$cap_low + 0.1}]
}
rect metal4 [expr {$x_cf1 - 10.52}] [expr {$y_vb1 - 0.25}] [expr {$x_vb1 + 0.2}] [expr {$y_vb1 + 0.25}]
rect metal4 [expr {$x_vb1 - 0.2}] [expr {$y_res + 0.585}] [expr {$x_vb1 + 0.2}] $y_vb1
rect metal4 [expr {$x_cf2 - 10.52}] [expr {$y_vbgain - 0.25}] [expr {$x_cf2 + 9.06}] [expr {$y_vbgain + 0.25}]
rect metal4 [expr {$x_vbgain - 0.2}] [expr {$y_res - 0.585}] [expr {$x_vbgain + 0.2}] $y_vbgain

# bottom plates to the west strap
set x_strap [expr {$x_left + 0.2}]
rect metal3 [expr {$x_strap - 0.3}] 25.6 [expr {$x_strap + 0.3}] [expr {$cap_low + 0.8}]
via1 $x_strap 25.9
via2 $x_strap 25.9

# vbdac hold capacitor west of the rows

set x_hold -24.3
set y_hold 9.5
place hold $hold_c $x_hold $y_hold
rect metal3 [expr {$x_strap - 0.3}] [expr {$y_hold - 0.5}] [expr {$x_hold - 5.8}] [expr {$y_hold + 0.5}]
via1 $x_strap $y_hold
via2 $x_strap $y_hold

# top plate down to the diode bar, its via 1.34 um clear of the MIM
set x_plate [expr {$x_hold + 0.3}]
set y_drop [expr {$y_hold - 6.9}]
rect metal4 [expr {$x_plate - 0.3}] [expr {$y_drop - 0.2}] [expr {$x_plate + 0.3}] [expr {$y_hold - 4.5}]
via3 $x_plate $y_drop
rect metal3 [expr {$x_plate - 0.2}] $bar_dac [expr {$x_plate + 0.2}] $y_drop
via2 $x_plate $bar_dac
via1 $x_plate $bar_dac

# Ports

pin vdd metal1 0 [expr {$y_copy + 4.685}] 1
pin vss metal1 [expr {$x_left + 0.2}] [expr {$y_dac - 1.635}] 2
pin iref metal1 0 [expr {$y_pair + 2.7}] 3
pin vb1 metal4 [expr {$x_cf1 - 5.0}] $y_vb1 4
pin vbgain metal4 [expr {$x_cf2 - 5.0}] $y_vbgain 5
pin vbdac metal1 -10.0 $bar_dac 6

# Output

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
gds write akiden_mirror.gds
quit -noprompt
