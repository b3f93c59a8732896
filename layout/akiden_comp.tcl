# akiden_comp: StrongARM comparator, input filter and half-supply divider

cellname rename (UNNAMED) akiden_comp

# Drawing helpers, all coordinates in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# the metal beside a via reaches 0.03 um past it along one axis: m1
# along y, m2 along x
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.21}] [expr {$y - 0.17}] [expr {$x + 0.21}] [expr {$y + 0.17}]
    square m3 $x $y 0.18
    square via2 $x $y 0.14
}

# m1 to m3, for a drain that leaves its row on m3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc hline {layer y x1 x2 {half 0.07}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# m2 track between the outermost vias on it
proc track {y x1 x2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    hline m2 $y [expr {$x1 - 0.19}] [expr {$x2 + 0.19}]
}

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

# MOS devices, one finger each, gate contact on one side only. With the
# second contact left out the generator puts the diffusion 0.155 um (n)
# or 0.18 um (p) off the device origin, so mos places a device by its
# diffusion edge instead.

array set kit {}
array set dev {}

proc mosdef {type w l} {
    global kit
    set key $type/$w/$l
    if {![info exists kit($key)]} {
        set kit($key) [generate sky130_fd_pr__${type}_01v8 w $w l $l nf 1 guard 0 botc 0]
    }
    return $kit($key)
}

# dir up: gate contact above the diffusion; edge is the diffusion edge
# on the gate side
proc mos {name type w l x edge dir} {
    global dev
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set top [expr {$w / 2.0 - $shift}]
    if {$dir eq "up"} {
        set y [expr {$edge - $top}]
        place $name [mosdef $type $w $l] $x $y
        set far [expr {$edge - $w}]
    } else {
        set y [expr {$edge + $top}]
        place $name [mosdef $type $w $l] $x $y v
        set far [expr {$edge + $w}]
    }
    set pad [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set sign [expr {$dir eq "up" ? 1 : -1}]
    set dev($name,x) $x
    set dev($name,l) $l
    set dev($name,far) $far
    set dev($name,pad) [expr {$edge + $sign * ($pad + 0.115)}]
}

# x of a source or drain strip: side -1 west, +1 east
proc sdx {name side} {
    global dev
    return [expr {$dev($name,x) + $side * ($dev($name,l) / 2.0 + 0.145)}]
}

# carry a source or drain strip away from the gate to y
proc sd {name side y} {
    global dev
    vline m1 [sdx $name $side] $dev($name,far) $y
}

# m1 across two strips at y
proc bridge {xa xb y} {
    if {$xa > $xb} {lassign [list $xb $xa] xa xb}
    rect m1 [expr {$xa - 0.115}] [expr {$y - 0.16}] [expr {$xb + 0.115}] [expr {$y + 0.16}]
}

# carry the gate contact towards the gate side to y
proc gate {name y} {
    global dev
    vline m1 $dev($name,x) $dev($name,pad) $y
}

# Floorplan: the resistor array at the bottom with the two capacitors
# over it on m3 and m4, then the input pair, the n row and the p row.

set rlen 54
set rpitch 1.89
set res [generate sky130_fd_pr__res_high_po_1p41 l $rlen nx 18 guard 1]
place resistors $res 0 0
set cap [generate sky130_fd_pr__cap_mim_m3_1 w 12.2 l 12.2]
place XCB $cap -7.7 0
place XCF $cap 7.7 0

proc rx {index} {
    global rpitch
    return [expr {($index - 8.5) * $rpitch}]
}

set headhigh 29.05
set ring 17.335
set tap 12.8

# input pair, one finger of each device a slot, with dummies
set pairw 8
set pairl 2
set pitch [expr {$pairl + 1.0}]
set tinp 30.35
set tinn 30.85
set pairedge 31.69
set pairtop [expr {$pairedge + $pairw}]

# Tracks above the pair: tail, drainp, drainn, tail again, vss. Both
# drains see the same neighbours this way. With drainp beside vss and
# drainn beside tail the drawn cell had 13 mV of offset of its own.
set ytail [expr {$pairtop + 0.41}]
set ydrainp [expr {$ytail + 0.5}]
set ydrainn [expr {$ytail + 1.0}]
set yshield [expr {$ytail + 1.5}]
set yvss [expr {$ytail + 2.0}]
set ybridge [expr {$yvss + 0.35}]
set ylow [expr {$yvss + 0.75}]
# the n row is as tall as XM3 and XM4 (4 um) with 0.35 um to the ylow stacks
set ntop [expr {$ylow + 4.35}]

# Tracks between the rows: clkb, q, latchp, latchn, qb, the buffers, clk.
# The latch nodes lie between q and qb for the same reason, and clk runs
# the full width so that its edge reaches both halves alike.
set t1 [expr {$ntop + 0.8}]
for {set k 1} {$k <= 7} {incr k} {
    set track($k) [expr {$t1 + 0.55 * ($k - 1)}]
}
set pbottom [expr {$track(7) + 0.8}]
set yhigh [expr {$pbottom + 2.47}]
set ylink [expr {$yhigh + 0.6}]
set rail [expr {$ylink + 0.45}]

# Resistor array: XRB, XRT, XRF1 and XRF2 as four segments each in the
# order A B C D D C B A A B C D D C B A, with a dummy at both ends.

# series links over the far heads
foreach {from to y} {1 8 -28.3 2 7 -27.8 3 6 -27.3 9 16 -28.3 10 15 -27.8 11 14 -27.3} {
    foreach index [list $from $to] {
        via1 [rx $index] $y
    }
    track $y [rx $from] [rx $to]
}
foreach {from to} {4 5 12 13} {
    rect m1 [rx $from] -28.9 [rx $to] -27.1
}

# series links and terminals over the near heads
foreach {from to y} {5 12 27.3 6 11 27.8 7 10 28.3} {
    foreach index [list $from $to] {
        via1 [rx $index] $y
    }
    track $y [rx $from] [rx $to]
}
foreach {from to} {8 9 1 2 3 4 13 14} {
    rect m1 [rx $from] 27.1 [rx $to] 28.9
}

# dummies and the vss terminal to the ring
rect m1 [rx 16] 27.1 [expr {$ring + 0.145}] 28.9
rect m1 [expr {-$ring - 0.145}] 27.1 [rx 0] 28.9
rect m1 [expr {-$ring - 0.145}] -28.9 [rx 0] -27.1
rect m1 [rx 17] -28.9 [expr {$ring + 0.145}] -27.1

# ring straps on both sides, up to the vss track
foreach side {-1 1} {
    set x [expr {$side * $ring}]
    rect viali [expr {$x - 0.085}] -29.0 [expr {$x + 0.085}] 29.0
    vline m1 $x -29.3 [expr {$yvss + 0.19}] 0.145
    via1 $x $yvss
}

# vdd up on m3
stack [rx 15] 28.0

# terminals up to the input tracks
vline m1 [rx 2] $headhigh [expr {$tinn + 0.19}]
via1 [rx 2] $tinn
vline m1 [rx 13] $headhigh [expr {$tinp + 0.19}]
via1 [rx 13] $tinp

# capacitor plates: top plates up to the input tracks on m4, bottom
# plates to the ring straps on m3
foreach {x y} [list -7.7 $tinn 7.7 $tinp] {
    rect m4 [expr {$x - 0.25}] 5.0 [expr {$x + 0.25}] [expr {$y + 0.2}]
    via2 $x $y
    square m3 $x $y 0.25
    square via3 $x $y 0.16
}
foreach side {-1 1} {
    set x [expr {$side * $ring}]
    rect m3 [expr {$side * 14.4}] -0.5 [expr {$x + $side * 0.18}] 0.5
    stack $x 0
}

# Input pair: dummy, XM1, XM2, XM2, XM1, dummy

set slots {DUMW -2.5 XM1A -1.5 XM2A -0.5 XM2B 0.5 XM1B 1.5 DUME 2.5}
foreach {name slot} $slots {
    mos $name nfet $pairw $pairl [expr {$slot * $pitch}] $pairedge down
}

# XM2 sources meet on the axis, XM1 drains face XM2 drains
bridge [sdx XM2A 1] [sdx XM2B -1] $ytail
via1 0 $ytail
foreach side {-1 1} {
    set one [expr {$side > 0 ? "XM1B" : "XM1A"}]
    set two [expr {$side > 0 ? "XM2B" : "XM2A"}]
    set dummy [expr {$side > 0 ? "DUME" : "DUMW"}]
    sd $two [expr {-$side}] [expr {$ytail + 0.16}]
    sd $two $side [expr {$ydrainn + 0.19}]
    via1 [sdx $two $side] $ydrainn
    sd $one [expr {-$side}] [expr {$ydrainp + 0.19}]
    via1 [sdx $one [expr {-$side}]] $ydrainp
    sd $one $side [expr {$ytail + 0.19}]
    via1 [sdx $one $side] $ytail

    # dummy tied to the substrate tap on every terminal
    set xi [sdx $dummy [expr {-$side}]]
    set xo [sdx $dummy $side]
    sd $dummy [expr {-$side}] [expr {$ytail + 0.16}]
    sd $dummy $side [expr {$ytail + 0.16}]
    bridge $xi $xo $ytail
    rect m1 [expr {$side * $tap}] [expr {$pairedge - 0.39}] [expr {$dev($dummy,x)}] [expr {$pairedge + 0.06}]

    # gates down to the input tracks
    gate $one [expr {$tinp - 0.19}]
    via1 $dev($one,x) $tinp
    gate $two [expr {$tinn - 0.19}]
    via1 $dev($two,x) $tinn
}
track $tinp $dev(XM1A,x) [rx 13]
track $tinn [rx 2] $dev(XM2B,x)

# Rows of the latch and logic. Columns from the centre out, each an
# optional p device over an optional n device; the east half mirrors the
# west half with the nets exchanged.

# name x p device (w l drain) n device (w l drain); drain is the side,
# 1 away from the centre, -1 towards it
set west {
    1 1.3  XM9 1 0.15 1      XMTW 2 0.15 -1
    2 2.4  XM7 1 0.15 1      {} 0 0 0
    3 3.75 XM5 2 0.3 -1      XM3 4 0.6 -1
    4 5.1  XMBP1 0.42 0.5 -1 XMBN1 0.84 0.15 -1
    5 6.4  XMBP2 0.84 0.15 1 XMBN2 0.42 0.15 1
    6 7.6  XMSP1 0.84 0.15 -1 XMSN1 0.84 0.15 -1
    7 8.8  XMSP2 0.84 0.15 -1 XMSN2 0.84 0.15 -1
    8 10.0 XMOP1 0.84 0.15 1 XMON1 0.42 0.15 1
    9 11.2 XMOP2 2 0.15 1    XMON2 1 0.15 1
}
set east {
    1 1.3  XM10 1 0.15 1     XMTE 2 0.15 -1
    2 2.4  XM8 1 0.15 1      {} 0 0 0
    3 3.75 XM6 2 0.3 -1      XM4 4 0.6 -1
    4 5.1  XMBP3 0.42 0.5 -1 XMBN3 0.84 0.15 -1
    5 6.4  XMBP4 0.84 0.15 1 XMBN4 0.42 0.15 1
    6 7.6  XMRP1 0.84 0.15 -1 XMRN1 0.84 0.15 -1
    7 8.8  XMRP2 0.84 0.15 -1 XMRN2 0.84 0.15 -1
}

foreach {side table} [list -1 $west 1 $east] {
    foreach {column x pname pw pl pd nname nw nl nd} $table {
        set x [expr {$side * $x}]
        mos $pname pfet $pw $pl $x $pbottom down
        set pdrain($column) [expr {$side * $pd}]
        if {$nname ne ""} {
            mos $nname nfet $nw $nl $x $ntop up
            set ndrain($column) [expr {$side * $nd}]
            gate $pname $dev($nname,pad)
        }
        set p($column) $pname
        set n($column) $nname
    }

    # p sources to the rail, drains up to their stacks or links
    foreach column [array names p] {
        sd $p($column) [expr {-$pdrain($column)}] [expr {$rail + 0.1}]
    }
    foreach column {1 4 5 8 9} {
        if {![info exists p($column)]} continue
        set x [sdx $p($column) $pdrain($column)]
        sd $p($column) $pdrain($column) [expr {$yhigh + 0.19}]
        stack $x $yhigh
    }
    foreach {column stacked} {2 0 3 1 6 1 7 0} {
        set x [sdx $p($column) $pdrain($column)]
        sd $p($column) $pdrain($column) [expr {$ylink + 0.19}]
        via1 $x $ylink
        if {$stacked} {stack $x $yhigh}
    }
    track $ylink [sdx $p(2) $pdrain(2)] [sdx $p(3) $pdrain(3)]
    track $ylink [sdx $p(6) $pdrain(6)] [sdx $p(7) $pdrain(7)]

    # n drains down to their stacks
    foreach column {3 4 5 6 8 9} {
        if {![info exists n($column)]} continue
        sd $n($column) $ndrain($column) [expr {$ylow - 0.19}]
        stack [sdx $n($column) $ndrain($column)] $ylow
    }

    # n sources: vss, the pair's drain or the stack node
    foreach column {1 4 5 7 8 9} {
        if {![info exists n($column)]} continue
        set s [expr {-$ndrain($column)}]
        sd $n($column) $s [expr {$yvss - 0.19}]
        via1 [sdx $n($column) $s] $yvss
    }
    set ydrain [expr {$side < 0 ? $ydrainp : $ydrainn}]
    sd $n(3) [expr {-$ndrain(3)}] [expr {$ydrain - 0.19}]
    via1 [sdx $n(3) [expr {-$ndrain(3)}]] $ydrain
    sd $n(1) $ndrain(1) [expr {$ytail - 0.19}]
    via1 [sdx $n(1) $ndrain(1)] $ytail
    via1 [sdx $n(1) $ndrain(1)] $yshield
    set xa [sdx $n(6) [expr {-$ndrain(6)}]]
    set xb [sdx $n(7) $ndrain(7)]
    sd $n(6) [expr {-$ndrain(6)}] [expr {$ybridge - 0.16}]
    sd $n(7) $ndrain(7) [expr {$ybridge - 0.16}]
    bridge $xa $xb $ybridge

    # drains that cross the rows on m3
    foreach column {3 4 5 6 8 9} {
        if {![info exists n($column)]} continue
        set xp [sdx $p($column) $pdrain($column)]
        set xn [sdx $n($column) $ndrain($column)]
        vline m3 $xp $ylow $yhigh 0.18
        rect m3 [expr {min($xp, $xn) - 0.18}] [expr {$ylow - 0.18}] [expr {max($xp, $xn) + 0.18}] [expr {$ylow + 0.18}]
    }
    set xd [sdx $p(1) $pdrain(1)]
    vline m3 $xd $ydrain $yhigh 0.18
    via2 $xd $ydrain

    # gate contacts of the p device alone
    gate $p(2) $track(1)

    # own latch node, the other latch node, own and other output node
    set own [expr {$side < 0 ? 3 : 4}]
    set other [expr {$side < 0 ? 4 : 3}]
    set ownq [expr {$side < 0 ? 2 : 5}]
    set otherq [expr {$side < 0 ? 5 : 2}]
    foreach {column k} [list 1 1 2 1 3 $other 4 $own 5 6 6 1 7 $otherq] {
        via1 $dev($p($column),x) $track($k)
    }
    foreach {column k} [list 3 $own 4 6 5 1 6 $ownq] {
        via2 [sdx $p($column) $pdrain($column)] $track($k)
    }
    track $track(6) [sdx $p(4) $pdrain(4)] $dev($p(5),x)
    track $track(1) [sdx $p(5) $pdrain(5)] $dev($p(6),x)
    array unset p
    array unset n
    array unset pdrain
    array unset ndrain
}

# west only: output buffer
via1 $dev(XMOP1,x) $track(2)
via1 $dev(XMOP2,x) $track(1)
via2 [sdx XMOP1 -1] $track(1)
track $track(1) [sdx XMOP1 -1] $dev(XMOP2,x)

# Clock inverter with its drain, clkb, on the axis
mos XMCP pfet 2 0.15 0.22 $pbottom down
mos XMCN nfet 1 0.15 0.22 $ntop up
gate XMCP $dev(XMCN,pad)
sd XMCP 1 [expr {$rail + 0.1}]
sd XMCP -1 [expr {$yhigh + 0.19}]
stack 0 $yhigh
sd XMCN -1 [expr {$ylow - 0.19}]
stack 0 $ylow
sd XMCN 1 [expr {$yvss - 0.19}]
via1 [sdx XMCN 1] $yvss
vline m3 0 $ylow $yhigh 0.18
via2 0 $track(1)
via1 0.22 $track(7)

# tracks between the rows
track $track(1) [expr {-2.4}] 2.4
track $track(2) [expr {-10.0}] 8.8
track $track(3) [expr {-5.1}] 3.75
track $track(4) [expr {-3.75}] 5.1
track $track(5) [expr {-8.8}] [sdx XMRP1 -1]
track $track(7) [expr {-$ring}] $ring

# tracks above the pair, drains of equal length
set xdrain [expr {abs([sdx XM3 -1])}]
set xtail [expr {abs([sdx XM1A -1])}]
track $ytail [expr {-$xtail}] $xtail
track $ydrainp [expr {-$xdrain}] $xdrain
track $ydrainn [expr {-$xdrain}] $xdrain
track $yshield [expr {-$xdrain}] $xdrain
track $yvss [expr {-$ring}] $ring

# cmp out to the west edge on m3
vline m3 [sdx XMOP2 -1] $track(7) $ylow 0.18
hline m3 $track(7) [expr {-$ring - 0.2}] [sdx XMOP2 -1] 0.18

# Substrate taps beside the rows, n-well tap under the rail

foreach side {-1 1} {
    set x [expr {$side * $tap}]
    rect psubdiff [expr {$x - 0.25}] [expr {$pairedge - 0.2}] [expr {$x + 0.25}] $ntop
    rect psc [expr {$x - 0.085}] [expr {$pairedge}] [expr {$x + 0.085}] [expr {$ntop - 0.2}]
    rect li [expr {$x - 0.085}] [expr {$pairedge - 0.08}] [expr {$x + 0.085}] [expr {$ntop - 0.12}]
    rect viali [expr {$x - 0.085}] [expr {$pairedge}] [expr {$x + 0.085}] [expr {$ntop - 0.2}]
    vline m1 $x [expr {$pairedge - 0.06}] [expr {$ntop - 0.14}] 0.145
    via1 $x $yvss
}

set nwell [expr {$pbottom - 0.6}]
rect nwell -12.1 $nwell 12.1 [expr {$rail + 0.9}]
rect nsubdiff -11.8 [expr {$rail + 0.05}] 11.8 [expr {$rail + 0.45}]
rect nsc -11.6 [expr {$rail + 0.165}] 11.6 [expr {$rail + 0.335}]
rect li -11.68 [expr {$rail + 0.085}] 11.68 [expr {$rail + 0.415}]
rect viali -11.6 [expr {$rail + 0.165}] 11.6 [expr {$rail + 0.335}]
rect m1 -12.9 $rail 12.9 [expr {$rail + 0.5}]
vline m3 [rx 15] 28.0 [expr {$rail + 0.25}] 0.18
stack [rx 15] [expr {$rail + 0.25}]

# Ports

proc pin {name layer x y index} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

pin vdd metal1 0 [expr {$rail + 0.25}] 1
pin vss metal1 [expr {-$ring}] 20 2
pin clk metal2 [expr {$ring - 0.1}] $track(7) 3
pin mid metal1 [expr {([rx 3] + [rx 4]) / 2}] 28.0 4
pin cmp metal3 [expr {-$ring - 0.1}] $track(7) 5

select top cell
gds write akiden_comp.gds
