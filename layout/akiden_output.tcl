# akiden_output: current-reuse output stage
#
# Wire width rule: at least 1 um of metal width per mA of peak current (DC plus RF peak), on
# every layer. The stack carries 6 mA and out about 17 mA peak at P1dB, so d1, d2, mid, vss_pa,
# out and vdd are 10 um wide or more wherever they carry the stack or load current. At P1dB in
# and feed carry about 13 mA peak and each gate feed about 7 mA (ff_cold, from the model bench's
# input admittance and gout's swing), so in is 16.9 um wide, and the feed bar and the gate feeds
# from Cc1 and Cc2 through the rings carry metal2 over their metal1, 12 um and 8 um in all.

drc off
cellname rename (UNNAMED) akiden_output

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# one tap ring, 1 um of diffusion with a contact line and li along its middle
proc tapring {diff contact x1 y1 x2 y2} {
    ring $diff $x1 $y1 $x2 $y2 1.0
    ring locali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}] 0.6
    ring $contact [expr {$x1 + 0.415}] [expr {$y1 + 0.415}] [expr {$x2 - 0.415}] [expr {$y2 - 0.415}] 0.17
}

# metal1 over a straight piece of tap ring, with its mcon line
proc tapmetal {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect mcon [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.3}] [expr {$xc + 0.085}] [expr {$y2 - 0.3}]
    }
}

# via stack over one rectangle, from metal1 (1) up to metal4 (4)
proc stack {x1 y1 x2 y2 from to} {
    set metals {{} metal1 metal2 metal3 metal4}
    set vias {{} via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias $level] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# One MIM capacitor as columns x rows of equal units from the kit's generator. The bottom
# plates are joined by filling the gaps with metal3, and each column of top plates is one
# metal4 sheet. Returns the x spans of the top-plate sheets and the array's outline.
proc mimarray {name x y w columns rows} {
    set pitch_x [expr {$w + 3.06}]
    set pitch_y [expr {$w + 1.6}]
    set count 0
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            incr count
            set ux [expr {$x + $column * $pitch_x}]
            set uy [expr {$y + $row * $pitch_y}]
            box [format %.3fum $ux] [format %.3fum $uy] [format %.3fum $ux] [format %.3fum $uy]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_$count w $w l $w
        }
    }
    set x2 [expr {$x + $columns * $pitch_x - 1.2}]
    set y2 [expr {$y + $rows * $pitch_y - 1.2}]
    rect metal3 $x $y $x2 $y2
    set sheets {}
    for {set column 0} {$column < $columns} {incr column} {
        set ux [expr {$x + $column * $pitch_x}]
        rect metal4 [expr {$ux + 0.395}] [expr {$y + 0.395}] [expr {$ux + $w + 0.005}] [expr {$y2 - 0.395}]
        lappend sheets [list [expr {$ux + 0.395}] [expr {$ux + $w + 0.005}]]
    }
    return [list $sheets $x $y $x2 $y2]
}

# Extend every top-plate sheet of an array to a bar beyond its north or south end. The
# generator puts each unit's bottom-plate contact in metal4 along its east side, so top plates
# can only be joined past the ends of the columns.
proc topbar {array ybar1 ybar2} {
    lassign $array sheets x1 y1 x2 y2
    foreach sheet $sheets {
        lassign $sheet sx1 sx2
        if {$ybar1 > $y2} {
            rect metal4 $sx1 [expr {$y2 - 1.0}] $sx2 $ybar2
        } else {
            rect metal4 $sx1 $ybar1 $sx2 [expr {$y1 + 1.0}]
        }
    }
}

proc place_device {name x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}[dict merge {w 12 l 0.15 guard 0} $args]
}

# One output device in its own deep n-well tub, centred at (cx, cy). Drains go up to metal2
# over the upper half and leave north, sources over the lower half and leave south; the gate
# ring leaves on the given side (w or e) in metal1.
#
# Given a diode, the device is two 30-finger halves with the diode finger and a dummy on each
# side of it between them, which widens the tub by grow (2.1 um) on each side. The diode's
# drain leaves on metal2 through a gap in the drain sheet under a break in the gate ring's top
# bar. The middle fingers have gate contacts on top only, so the halves can share the bottom bar.
proc tub {name cx cy gate_side {diode ""} {grow 0.0} {diode_w 12.0}} {
    set xw [expr {$cx - $grow}]
    set xe [expr {$cx + $grow}]

    # isolated p-well and the device
    rect pwell [expr {$xw - 19.0}] [expr {$cy - 10.4}] [expr {$xe + 19.0}] [expr {$cy + 10.4}]
    set strips {}
    if {$diode eq ""} {
        place_device $name [expr {$cx - 14.545}] [expr {$cy - 6.44}] nf 60
        for {set strip 0} {$strip <= 60} {incr strip} {
            lappend strips [expr {$cx - 14.4 + 0.48 * $strip}] [expr {$strip % 2}]
        }
    } else {
        place_device ${name}_w [expr {$cx - 16.645}] [expr {$cy - 6.44}] nf 30
        place_device ${name}_e [expr {$cx + 1.955}] [expr {$cy - 6.44}] nf 30
        foreach half {-9.3 9.3} {
            for {set strip 0} {$strip <= 30} {incr strip} {
                lappend strips [expr {$cx + $half - 7.2 + 0.48 * $strip}] [expr {$strip % 2}]
            }
        }

        # middle fingers, each centred on the halves' diffusion
        foreach {finger offset width} [list ${diode}_dummy_w -1.16 12.0 $diode 0.0 $diode_w ${diode}_dummy_e 1.16 12.0] {
            set x [expr {$cx + $offset}]
            place_device $finger [expr {$x - 0.365}] [expr {$cy - 0.13 - $width / 2.0}] nf 1 botc 0 w $width
            lappend strips [expr {$x - 0.22}] 0
            if {$finger eq $diode} {
                set top [expr {$cy + $width / 2.0}]
                rect metal1 [expr {$x + 0.105}] [expr {$top - 0.3}] [expr {$x + 0.335}] [expr {$top + 0.5}]
                rect metal1 [expr {$x - 0.145}] [expr {$top + 0.16}] [expr {$x + 0.335}] [expr {$top + 0.5}]
                rect via1 [expr {$x + 0.09}] [expr {$cy + 1.0}] [expr {$x + 0.35}] [expr {$cy + 3.0}]
                rect metal2 [expr {$x + 0.02}] [expr {$cy + 0.6}] [expr {$x + 0.42}] [expr {$cy + 4.4}]
                rect via2 [expr {$x + 0.08}] [expr {$cy + 3.86}] [expr {$x + 0.36}] [expr {$cy + 4.14}]
            } else {
                # dummy: gate, source and drain on vss_pa
                rect metal1 [expr {$x - 0.335}] [expr {$cy + 5.7}] [expr {$x + 0.335}] [expr {$cy + 6.39}]
                lappend strips [expr {$x + 0.22}] 0
            }
        }
    }

    # gate ring over the alternate poly contacts
    if {$diode eq ""} {
        rect metal1 [expr {$xw - 16.8}] [expr {$cy + 6.16}] [expr {$xe + 16.8}] [expr {$cy + 8.16}]
    } else {
        rect metal1 [expr {$xw - 16.8}] [expr {$cy + 6.16}] [expr {$cx - 1.8}] [expr {$cy + 8.16}]
        rect metal1 [expr {$cx + 1.8}] [expr {$cy + 6.16}] [expr {$xe + 16.8}] [expr {$cy + 8.16}]
    }
    if {$diode eq ""} {
        rect metal1 [expr {$xw - 16.8}] [expr {$cy - 8.16}] [expr {$xe + 16.8}] [expr {$cy - 6.16}]
    } else {
        # The bottom bar dips under the taller diode finger into a gap in the body tap's metal, so
        # it stays 2 um tall for the east half's gate current.
        rect metal1 [expr {$xw - 16.8}] [expr {$cy - 8.16}] [expr {$cx - 0.5}] [expr {$cy - 6.16}]
        rect metal1 [expr {$cx + 0.5}] [expr {$cy - 8.16}] [expr {$xe + 16.8}] [expr {$cy - 6.16}]
        rect metal1 [expr {$cx - 1.5}] [expr {$cy - 9.2}] [expr {$cx + 1.5}] [expr {$cy - 0.16 - $diode_w / 2.0}]
    }
    rect metal1 [expr {$xw - 16.8}] [expr {$cy - 8.16}] [expr {$xw - 14.95}] [expr {$cy + 8.16}]
    rect metal1 [expr {$xe + 14.95}] [expr {$cy - 8.16}] [expr {$xe + 16.8}] [expr {$cy + 8.16}]

    # drain and source strips up to metal2
    foreach {xs drain} $strips {
        if {$drain} {
            rect via1 [expr {$xs - 0.13}] [expr {$cy + 0.25}] [expr {$xs + 0.13}] [expr {$cy + 5.85}]
        } else {
            rect via1 [expr {$xs - 0.13}] [expr {$cy - 5.85}] [expr {$xs + 0.13}] [expr {$cy - 0.25}]
        }
    }
    if {$diode eq ""} {
        rect metal2 [expr {$xw - 14.8}] [expr {$cy + 0.2}] [expr {$xe + 14.8}] [expr {$cy + 21.0}]
    } else {
        rect metal2 [expr {$xw - 14.8}] [expr {$cy + 0.2}] [expr {$cx - 0.35}] [expr {$cy + 21.0}]
        rect metal2 [expr {$cx + 0.8}] [expr {$cy + 0.2}] [expr {$xe + 14.8}] [expr {$cy + 21.0}]
    }
    rect metal2 [expr {$xw - 14.8}] [expr {$cy - 21.0}] [expr {$xe + 14.8}] [expr {$cy - 0.2}]
    stack [expr {$xw - 14.8}] [expr {$cy + 16.6}] [expr {$xe + 14.8}] [expr {$cy + 21.0}] 2 3
    stack [expr {$xw - 14.8}] [expr {$cy - 21.0}] [expr {$xe + 14.8}] [expr {$cy - 16.6}] 2 3

    # body tap, tied to the source along its south side
    tapring psd psc [expr {$xw - 18.0}] [expr {$cy - 9.4}] [expr {$xe + 18.0}] [expr {$cy + 9.4}]
    set spans [list [expr {$xw - 16.8}] [expr {$xe + 16.8}]]
    if {$diode ne ""} {
        set spans [linsert $spans 1 [expr {$cx - 2.0}] [expr {$cx + 2.0}]]
    }
    foreach {sx1 sx2} $spans {
        tapmetal $sx1 [expr {$cy - 9.2}] $sx2 [expr {$cy - 8.6}]
        rect via1 [expr {$sx1 + 2.3}] [expr {$cy - 9.03}] [expr {$sx2 - 2.3}] [expr {$cy - 8.77}]
    }

    # n-well ring and deep n-well
    ring nwell [expr {$xw - 22.0}] [expr {$cy - 13.4}] [expr {$xe + 22.0}] [expr {$cy + 13.4}] 3.0
    rect dnwell [expr {$xw - 21.2}] [expr {$cy - 12.6}] [expr {$xe + 21.2}] [expr {$cy + 12.6}]
    tapring nsd nsc [expr {$xw - 21.0}] [expr {$cy - 12.4}] [expr {$xe + 21.0}] [expr {$cy + 12.4}]
    tapmetal [expr {$xw - 20.8}] [expr {$cy - 12.2}] [expr {$xe + 20.8}] [expr {$cy - 11.6}]

    # substrate tap ring
    tapring psd psc [expr {$xw - 24.5}] [expr {$cy - 15.9}] [expr {$xe + 24.5}] [expr {$cy + 15.9}]
    tapmetal [expr {$xw - 24.3}] [expr {$cy - 15.7}] [expr {$xe + 24.3}] [expr {$cy - 15.1}]
    tapmetal [expr {$xw - 24.3}] [expr {$cy + 15.1}] [expr {$xe + 24.3}] [expr {$cy + 15.7}]

    # metal on the side away from the gate exit, gate exit through the rings in metal1
    if {$gate_side eq "w"} {
        lassign [list 1 $xe $xw] sign far_side near_side
    } else {
        lassign [list -1 $xw $xe] sign far_side near_side
    }
    set far [expr {$far_side + $sign * 20.5}]
    tapmetal [expr {$far - 0.3}] [expr {$cy - 12.2}] [expr {$far + 0.3}] [expr {$cy + 12.2}]
    set far [expr {$far_side + $sign * 24.0}]
    tapmetal [expr {$far - 0.3}] [expr {$cy - 15.7}] [expr {$far + 0.3}] [expr {$cy + 15.7}]
    set near [expr {$near_side - $sign * 20.5}]
    tapmetal [expr {$near - 0.3}] [expr {$cy - 12.2}] [expr {$near + 0.3}] [expr {$cy - 3.0}]
    set near [expr {$near_side - $sign * 24.0}]
    tapmetal [expr {$near - 0.3}] [expr {$cy - 15.7}] [expr {$near + 0.3}] [expr {$cy - 3.0}]
    tapmetal [expr {$near - 0.3}] [expr {$cy + 3.0}] [expr {$near + 0.3}] [expr {$cy + 15.7}]
    set xa [expr {$near_side - $sign * 16.8}]
    set xb [expr {$near_side - $sign * 25.5}]
    rect metal1 [expr {min($xa, $xb)}] [expr {$cy - 2.0}] [expr {max($xa, $xb)}] [expr {$cy + 2.0}]
}

# floorplan, in um from the lower-left corner
set ty 266.0
set x1 61.5
set x2 135.5
set grow 2.1
set diode_w 13.7
set vdd_x1 198.5
set vdd_x2 212.5
set yco 293.5

# decoupling and midpoint capacitors
# Too large for one MIM of the generator (30 um at most), so each is equal units in parallel.
set cdec2 [mimarray XCdec2 4.0 2.0 28.61 6 3]
set cdec1 [mimarray XCdec1 4.0 104.0 28.47 6 1]
set cmid [mimarray XCmid 4.0 134.47 29.32 6 3]
rect metal3 4.0 [lindex $cdec1 4] 197.08 [lindex $cmid 2]

# supply bar between the decoupling rows, with Rdamp under it
topbar $cdec2 92.3 103.4
topbar $cdec1 92.3 103.4
rect metal4 4.0 92.3 $vdd_x2 103.4
box 70.085um 94.16um 70.085um 94.16um
magic::gencell sky130::sky130_fd_pr__res_generic_po XRdamp w 56.1 l 1.65
stack 71.3 98.7 126.1 100.6 1 3
rect metal3 71.3 98.7 126.1 104.2
stack 71.3 94.8 126.1 96.7 1 3
rect metal3 71.3 91.2 126.1 96.7

# midpoint bar over Cmid's top plates
topbar $cmid 227.5 237.5
rect metal4 4.0 227.5 197.0 237.5

# output devices
tub XM1 $x1 $ty w XMd1 $grow $diode_w
tub XM2 $x2 $ty e

# sources: vss_pa down into Cmid's bottom plate, mid over to the bar and to Ct1
rect metal3 [expr {$x1 - $grow - 15.0}] 225.0 [expr {$x1 + $grow + 15.0}] [expr {$ty - 16.6}]
rect metal3 88.0 228.0 [expr {$x2 + 15.0}] [expr {$ty - 16.6}]
rect via3 88.2 228.2 [expr {$x2 + 14.8}] 237.3

# body ties and supply of the two tubs
rect metal1 [expr {$x1 + $grow + 24.3}] [expr {$ty + 7.0}] [expr {$x2 - 24.3}] [expr {$ty + 9.0}]
stack [expr {$x1 + $grow + 20.2}] [expr {$ty - 9.0}] [expr {$x1 + $grow + 20.8}] [expr {$ty - 7.0}] 1 2
stack [expr {$x2 - 20.8}] [expr {$ty - 9.0}] [expr {$x2 - 20.2}] [expr {$ty - 7.0}] 1 2
rect metal2 [expr {$x1 + $grow + 20.2}] [expr {$ty - 9.0}] [expr {$x2 - 20.2}] [expr {$ty - 7.0}]
stack [expr {$x2 + 20.2}] [expr {$ty - 9.0}] [expr {$x2 + 20.8}] [expr {$ty - 7.0}] 1 2
rect metal2 [expr {$x2 + 20.2}] [expr {$ty - 9.0}] [expr {$vdd_x1 + 4.0}] [expr {$ty - 7.0}]
stack [expr {$vdd_x1 + 1.0}] [expr {$ty - 9.0}] [expr {$vdd_x1 + 4.0}] [expr {$ty - 7.0}] 2 4

# d1 tuning capacitor between the tubs
set ct1 [mimarray XCt1 88.0 256.3 17.1 1 1]
rect metal3 88.0 240.0 106.96 256.3
rect metal4 88.395 273.2 100.0 [expr {$yco - 0.5}]
rect via3 88.6 282.8 99.8 [expr {$yco - 0.7}]

# gate coupling capacitors, their bottom plates joined by the feed bar
set cc1 [mimarray XCc1 10.5 242.43 22.57 1 2]
rect metal3 10.5 238.3 34.93 242.43
stack 10.8 238.5 34.6 240.5 1 3
set cc2 [mimarray XCc2 163.0 240.31 24.69 1 2]
rect metal3 163.0 238.3 189.55 240.31
stack 163.3 238.5 189.2 240.5 1 3
rect metal1 10.8 234.5 189.2 240.5
stack 10.8 234.5 189.2 240.5 1 2

# stopper under the middle of the feed bar, upper head on the bar
box 90.985um 230.46um 90.985um 230.46um
magic::gencell sky130::sky130_fd_pr__res_generic_po XRstop w 16.9 l 1.65

# The in pad under the lower head is open on metal1 and metal2 eastwards to the cell's edge,
# so akiden_core's route can come in there below the midpoint bar.
stack 91.57 227.0 108.43 233.12 1 2

# gate feeds from the gate rings to the bias resistors, stacked up to the top plates
stack 7.6 [expr {$ty - 2.0}] 9.3 [expr {$ty + 2.0}] 1 4
rect metal4 7.6 [expr {$ty - 2.0}] 11.0 [expr {$ty + 2.0}]
rect metal1 5.9 [expr {$ty - 2.0}] 36.0 [expr {$ty + 2.0}]
stack 9.3 [expr {$ty - 2.0}] 42.6 [expr {$ty + 2.0}] 1 2
stack 160.1 [expr {$ty - 2.0}] 161.8 [expr {$ty + 2.0}] 1 4
rect metal4 160.1 [expr {$ty - 2.0}] 163.6 [expr {$ty + 2.0}]
rect metal1 161.0 [expr {$ty - 2.0}] 191.6 [expr {$ty + 2.0}]
stack 152.3 [expr {$ty - 2.0}] 161.8 [expr {$ty + 2.0}] 1 2

# bias resistors centred 4 um below the feed, so their upper contact lands on it
box 5.29um [format %.3fum [expr {$ty - 9.645}]] 5.29um [format %.3fum [expr {$ty - 9.645}]]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRb1 l 6
box 190.39um [format %.3fum [expr {$ty - 9.645}]] 190.39um [format %.3fum [expr {$ty - 9.645}]]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRb2 l 6

# output coupling, out bar on top
set co1 [mimarray XCo1 30.81 $yco 28.23 2 1]
set co2 [mimarray XCo2 104.81 $yco 28.23 2 1]
rect metal3 [expr {$x1 - $grow - 15.0}] [expr {$ty + 16.6}] 100.0 [expr {$yco + 0.5}]
rect metal3 [expr {$x2 - 15.0}] [expr {$ty + 16.6}] [expr {$x2 + 15.0}] [expr {$yco + 0.5}]
set out_y1 [expr {$yco + 29.5}]
set out_y2 [expr {$yco + 47.5}]
topbar $co1 $out_y1 $out_y2
topbar $co2 $out_y1 $out_y2
rect metal4 30.81 $out_y1 166.19 $out_y2

# d2 tuning capacitor against vdd
set ct2 [mimarray XCt2 167.5 [expr {$yco + 4.0}] 17.1 1 1]
rect metal4 165.69 [expr {$yco + 4.4}] 168.0 [expr {$yco + 21.1}]
rect metal4 185.96 [expr {$yco + 7.0}] $vdd_x2 [expr {$yco + 19.0}]
rect metal4 $vdd_x1 92.3 $vdd_x2 [expr {$yco + 20.0}]

# vss_pa shield under d1, d2 and out, tied to Cmid's bottom plate along the west edge
rect metal1 1.0 284.0 167.0 $out_y2
stack 1.0 284.0 3.0 286.0 1 2
rect metal2 1.0 180.0 3.0 286.0
rect metal3 1.0 180.0 4.5 184.0
stack 1.0 180.0 3.0 184.0 2 3

# diode node: M1's diode, Rb1's lower head, Riso's upper head and Cd1, which sits above Cc1 with
# its bottom plate on the vss_pa shield. The diode's feed runs under Cc1 on metal2 and over M1 on
# metal3.
stack 5.9 257.0 6.5 259.0 1 4
rect metal2 5.9 257.8 [expr {$x1 - $grow - 17.0}] 258.2
stack [expr {$x1 - $grow - 17.6}] 257.7 [expr {$x1 - $grow - 17.0}] 258.3 2 3
rect metal3 [expr {$x1 - $grow - 17.6}] 257.7 [expr {$x1 - $grow - 17.0}] [expr {$ty + 4.25}]
rect metal3 [expr {$x1 - $grow - 17.6}] [expr {$ty + 3.75}] [expr {$x1 + 0.5}] [expr {$ty + 4.25}]
set cd1 [mimarray XCd1 -8.0 291.0 16.0 2 2]
rect metal3 2.0 288.3 9.0 291.0
stack 2.0 288.3 9.0 290.3 1 3
topbar $cd1 325.9 327.9
rect metal4 -10.2 325.9 [lindex $cd1 3] 327.9
rect metal4 -10.2 257.0 -9.2 327.9
rect metal4 -10.2 257.0 6.5 259.0

# Riso below Rb1, vb1 on its lower head
box 5.29um [format %.3fum [expr {$ty - 21.935}]] 5.29um [format %.3fum [expr {$ty - 21.935}]]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRiso l 6
rect metal1 5.9 [expr {$ty - 11.5}] 6.5 [expr {$ty - 8.5}]
rect metal1 5.9 [expr {$ty - 21.3}] 6.5 [expr {$ty - 19.3}]

# ports
port_label vdd metal4 $vdd_x1 200.0 $vdd_x2 210.0
port_label vss metal1 [expr {$x1 + 30.0}] [expr {$ty + 7.0}] [expr {$x1 + 34.0}] [expr {$ty + 9.0}]
port_label vss_pa metal3 [expr {$x1 - 10.0}] 238.0 [expr {$x1 + 10.0}] 242.0
port_label in metal1 98.0 228.0 102.0 232.0
port_label vb1 metal1 5.9 [expr {$ty - 21.3}] 6.5 [expr {$ty - 19.3}]
port_label vg2 metal1 191.0 [expr {$ty - 9.0}] 191.6 [expr {$ty - 7.0}]
port_label d1 metal3 [expr {$x1 - 10.0}] 284.0 [expr {$x1 + 10.0}] 290.0
port_label d2 metal3 [expr {$x2 - 10.0}] 284.0 [expr {$x2 + 10.0}] 290.0
port_label mid metal3 [expr {$x2 - 10.0}] 238.0 [expr {$x2 + 10.0}] 242.0
port_label out metal4 88.0 [expr {$out_y1 + 4.0}] 109.0 [expr {$out_y2 - 4.0}]

# diode and feed nodes for probes, not ports
box 5.9um [format %.3fum [expr {$ty - 11.0}]] 6.5um [format %.3fum [expr {$ty - 9.5}]]
label diode c metal1
box 100.0um 238.5um 104.0um 240.5um
label feed c metal1

select top cell
gds write akiden_output.gds
quit -noprompt
