# akiden_mirror: reference finger, DAC resistor and diodes, gate filters, under the MIM capacitors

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
# device's own origin, turned with orient 90.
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

# metal1 strap over one vertical side of a resistor's guard ring
proc ring_strap {x y1 y2} {
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
}

set unit_n [generate sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 0 botc 0]
set finger_n [generate sky130_fd_pr__nfet_01v8 w 12 l 0.15 nf 1 guard 0 botc 0]
set dac_r [generate sky130_fd_pr__res_high_po_1p41 l 72 nx 4]
set filter_r [generate sky130_fd_pr__res_high_po_0p69 l 18 nx 2]
set filter_c [generate sky130_fd_pr__cap_mim_m3_1 w 16 l 16 nx 2 ny 2]
set hold_c [generate sky130_fd_pr__cap_mim_m3_1 w 10 l 10]

# Floor plan. The devices sit under the MIM capacitors, which use only
# metal3 and metal4. The strip below the capacitors (y under 2.0) holds
# the metal4 feeds and their vias down to metal2.

set x_west -35.8
set y_dac 1.6
set y_rref 7.8
set y_filter 14.3
set y_finger_rail 12.5
set y_cap 19.6
set y_feed 1.0

# DAC diodes: ten units in a row with a dummy at each end

set pitch_dac 5.0
set x_dac -12.5
for {set k 0} {$k < 12} {incr k} {
    set x [expr {$x_dac + $k * $pitch_dac}]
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
set bar_east [expr {$x_dac + 10 * $pitch_dac + 2.26}]
rect metal1 [expr {$x_dac + $pitch_dac - 1.96}] [expr {$y_dac + 1.005}] $bar_east [expr {$y_dac + 1.4}]
ptap $x_west [expr {$x_dac + 11 * $pitch_dac + 2.3}] [expr {$y_dac - 1.82}] [expr {$y_dac - 1.45}]

# DAC resistor: four 72 um segments turned to run along x. Segment
# heads are joined in metal1 so that the two ends of the chain, vdd
# (north) and vbdac (south), both come out at the east end.

set x_rref 3.0
place rref $dac_r $x_rref $y_rref 90
set head_west [expr {$x_rref - 38.05}]
set head_east [expr {$x_rref + 38.05}]
rect metal1 $head_west [expr {$y_rref + 0.29}] [expr {$head_west + 2.105}] [expr {$y_rref + 3.49}]
rect metal1 $head_west [expr {$y_rref - 3.49}] [expr {$head_west + 2.105}] [expr {$y_rref - 0.29}]
rect metal1 [expr {$head_east - 2.105}] [expr {$y_rref - 1.6}] $head_east [expr {$y_rref + 1.6}]
ring_strap [expr {$x_rref - 38.645}] [expr {$y_rref - 4.0}] [expr {$y_rref + 4.0}]

# vss strap along the west edge
rect metal1 [expr {$x_west}] [expr {$y_dac - 1.82}] [expr {$x_rref - 38.5}] [expr {$y_finger_rail + 0.37}]

# Reference finger with a dummy finger on each side, drain and gate up
# to the iref bus

set x_finger -16.5
set y_finger [expr {$y_finger_rail + 0.37 + 6.45}]
set y_iref [expr {$y_finger + 6.68}]
ptap $x_west -14.3 $y_finger_rail [expr {$y_finger_rail + 0.37}]
foreach {name offset} {finger_w -1.2 finger 0 finger_e 1.2} {
    set x [expr {$x_finger + $offset}]
    place $name $finger_n $x $y_finger
    rect metal1 [expr {$x - 0.335}] [expr {$y_finger_rail + 0.1}] [expr {$x - 0.105}] [expr {$y_finger - 6.1}]
    if {$name eq "finger"} {
        rect metal1 [expr {$x + 0.105}] [expr {$y_finger + 5.7}] [expr {$x + 0.335}] [expr {$y_finger + 6.235}]
        rect metal1 [expr {$x - 0.145}] [expr {$y_finger + 6.005}] [expr {$x + 0.335}] [expr {$y_iref + 0.16}]
    } else {
        rect metal1 [expr {$x + 0.105}] [expr {$y_finger_rail + 0.1}] [expr {$x + 0.335}] [expr {$y_finger - 6.1}]
        rect metal1 [expr {$x - 0.335}] [expr {$y_finger + 5.7}] [expr {$x + 0.145}] [expr {$y_finger + 6.235}]
    }
}

# Filter resistors, turned to run along x: iref at the west heads, vb1
# (north) and vbgain (south) at the east heads

set x_filter -2.0
place filters $filter_r $x_filter $y_filter 90
set x_drop [expr {$x_filter - 10.0}]
rect metal1 [expr {$x_finger - 0.145}] [expr {$y_iref - 0.16}] [expr {$x_drop + 0.2}] [expr {$y_iref + 0.16}]
rect metal1 [expr {$x_drop - 0.2}] [expr {$y_filter - 0.88}] [expr {$x_drop + 0.2}] [expr {$y_iref + 0.16}]
ring_strap [expr {$x_filter - 11.645}] [expr {$y_filter - 1.4}] [expr {$y_filter + 1.4}]
rect metal1 -14.3 $y_finger_rail [expr {$x_filter - 11.5}] [expr {$y_finger_rail + 0.37}]
rect metal1 [expr {$x_filter - 11.79}] $y_finger_rail [expr {$x_filter - 11.5}] [expr {$y_filter - 1.3}]

# Filter capacitors: XCf1 west, XCf2 east, four 16 um units each, and
# the vbdac hold capacitor east of them. The generator leaves the
# columns' bottom plates apart, so a metal3 sheet under the arrays
# joins them all.

set x_cf1 -18.6
set x_cf2 18.6
place cf1 $filter_c $x_cf1 $y_cap
place cf2 $filter_c $x_cf2 $y_cap
set cap_low [expr {$y_cap - 17.0}]
rect metal3 [expr {$x_cf1 - 18.46}] $cap_low [expr {$x_cf2 + 19.0}] [expr {$y_cap + 17.0}]

set x_hold 43.0
set y_hold [expr {$cap_low + 5.2}]
place hold $hold_c $x_hold $y_hold

# Top plates come out at the arrays' south ends only. Each column's end
# joins a metal4 feed in the strip below, which drops to metal2.
set x_vb1 [expr {$x_filter + 9.3}]
set x_vbgain [expr {$x_filter + 10.7}]
set x_vbdac [expr {$x_rref + 36.5}]
foreach x [list [expr {$x_cf1 - 10.52}] [expr {$x_cf1 + 8.54}] [expr {$x_cf2 - 10.52}] [expr {$x_cf2 + 8.54}]] {
    rect metal4 $x [expr {$y_feed - 0.25}] [expr {$x + 0.52}] [expr {$y_cap - 17.5}]
}
rect metal4 [expr {$x_cf1 - 10.52}] [expr {$y_feed - 0.25}] [expr {$x_vb1 + 0.2}] [expr {$y_feed + 0.25}]
rect metal4 [expr {$x_cf2 - 10.52}] [expr {$y_feed - 0.25}] [expr {$x_cf2 + 9.06}] [expr {$y_feed + 0.25}]
rect metal4 [expr {$x_vbdac - 0.3}] [expr {$y_feed - 0.25}] [expr {$x_vbdac + 0.3}] [expr {$y_hold - 4.5}]
foreach x [list $x_vb1 $x_vbgain $x_vbdac] {
    via3 $x $y_feed
    via2 $x $y_feed
    rect metal3 [expr {$x - 0.2}] [expr {$y_feed - 0.35}] [expr {$x + 0.2}] [expr {$y_feed + 0.35}]
}

# vb1 and vbgain run up on metal2 to the filter heads
rect metal2 [expr {$x_vb1 - 0.16}] $y_feed [expr {$x_vb1 + 0.16}] [expr {$y_filter + 0.585}]
via1 $x_vb1 [expr {$y_filter + 0.585}]
rect metal2 [expr {$x_vbgain - 0.16}] $y_feed [expr {$x_vbgain + 0.16}] [expr {$y_filter - 0.585}]
via1 $x_vbgain [expr {$y_filter - 0.585}]

# vbdac joins the hold capacitor, the diode bar and the resistor's south end
rect metal2 [expr {$x_vbdac - 0.16}] $y_feed [expr {$x_vbdac + 0.16}] [expr {$y_rref - 2.835}]
via1 $x_vbdac $bar_dac
via1 $x_vbdac [expr {$y_rref - 2.835}]

# Bottom plates to vss: a metal3 tab off the sheet drops to the DAC tap rail
foreach x {0.0 -4.9} {
    rect metal3 [expr {$x - 0.2}] $y_feed [expr {$x + 0.2}] [expr {$cap_low + 0.2}]
    via2 $x $y_feed
    rect metal2 [expr {$x - 0.16}] [expr {$y_dac - 1.635}] [expr {$x + 0.16}] $y_feed
    via1 $x [expr {$y_dac - 1.635}]
}

# Ports

pin vdd metal1 [expr {$head_east - 1.0}] [expr {$y_rref + 2.835}] 1
pin vss metal1 [expr {$x_west + 0.2}] [expr {$y_dac - 1.635}] 2
pin iref metal1 [expr {$x_drop}] $y_iref 3
pin vb1 metal4 [expr {$x_cf1}] $y_feed 4
pin vbgain metal4 [expr {$x_cf2}] $y_feed 5
pin vbdac metal1 [expr {$x_dac + 2 * $pitch_dac}] $bar_dac 6

# Output

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
gds write akiden_mirror.gds
quit -noprompt
