# akiden_mirror: reference and copies in one nfet row, the pfet mirrors in one row above, both common-centroid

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
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x y index} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
}

# One definition for each device size, placed by the device's own origin
proc generate {kind args} {
    box 0 0 0 0
    magic::gencell sky130::$kind scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {name def x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

# tap rail with metal1 over it, psubdiff for vss or nsubdiff for vdd
proc tap {kind x1 x2 y1 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        lassign {0.2 0.1} inset_x inset_y
    } else {
        lassign {0.1 0.2} inset_x inset_y
    }
    rect ${kind}diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect ${kind}diffcont [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]
    rect viali [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Tap ring 0.5 um wide around a row. The fingers are 16 um long, so a rail on one side alone
# leaves their far ends past the 15 um that the latch-up rules allow from a tap.
proc tapring {kind x1 x2 y1 y2} {
    tap $kind $x1 $x2 $y1 [expr {$y1 + 0.5}]
    tap $kind $x1 $x2 [expr {$y2 - 0.5}] $y2
    tap $kind $x1 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$y2 - 0.5}]
    tap $kind [expr {$x2 - 0.5}] $x2 [expr {$y1 + 0.5}] [expr {$y2 - 0.5}]
    rect locali [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x1 + 0.44}] [expr {$y2 - 0.06}]
    rect locali [expr {$x2 - 0.44}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# metal1 strip of a source or drain, from the device's strip at offset dx down to y
proc strip_down {x dx y_device y} {
    rect metal1 [expr {$x + $dx - 0.115}] $y [expr {$x + $dx + 0.115}] [expr {$y_device - 7.0}]
}

# A dummy ties its gate pad to its west strip, and both strips go to the rail
proc dummy {x y y_rail} {
    rect metal1 [expr {$x - 1.26}] [expr {$y + 7.6}] [expr {$x - 0.9}] [expr {$y + 8.2}]
    strip_down $x -1.145 $y $y_rail
    strip_down $x 1.145 $y $y_rail
}

set nfet [generate sky130_fd_pr__nfet_01v8 w 16 l 2 nf 1 guard 0 botc 0]
set pfet [generate sky130_fd_pr__pfet_01v8 w 16 l 2 nf 4 guard 0 botc 0]
set pfet_dummy [generate sky130_fd_pr__pfet_01v8 w 16 l 2 nf 1 guard 0 botc 0]

# nfet row: reference and copies, one 16 um finger each
# Sources are the west strips and go down to the vss rail; the gates share the iref bar on top.

set y_n 0.0
set pitch_n 3.0
set y_vss -9.3
set y_p1_n -3.0
set y_p3_n 3.0
set n_row {dummy c1 c3 ref ref c3 c1 dummy}
set x_n_east [expr {($pitch_n * ([llength $n_row] - 1))}]

set index 0
foreach role $n_row {
    set x [expr {$index * $pitch_n}]
    place n${index}_$role $nfet $x $y_n
    if {$role eq "dummy"} {
        dummy $x $y_n $y_vss
    } else {
        strip_down $x -1.145 $y_n $y_vss
    }
    switch $role {
        ref {rect metal1 [expr {$x + 0.9}] [expr {$y_n + 7.6}] [expr {$x + 1.26}] [expr {$y_n + 8.2}]}
        c1 {via1 [expr {$x + 1.145}] $y_p1_n}
        c3 {via1 [expr {$x + 1.145}] $y_p3_n}
    }
    incr index
}
tapring psub -2.2 [expr {$x_n_east + 2.2}] $y_vss [expr {$y_n + 9.5}]
rect metal1 [expr {$pitch_n - 0.98}] [expr {$y_n + 8.005}] [expr {$x_n_east - $pitch_n + 0.98}] [expr {$y_n + 8.5}]

# pfet row: four 16 um fingers a device, strips 0, 2 and 4 are sources on the vdd rail
# Diodes tie their drain strips into the gate bar of their group.

set y_p 20.0
set pitch_p 10.05
set y_vdd [expr {$y_p - 9.4}]
set y_p1_p [expr {$y_p - 5.0}]
set y_vb1 [expr {$y_p - 2.0}]
set y_vbgain [expr {$y_p + 1.5}]
set y_p3_p [expr {$y_p + 5.0}]
set p_row {p1d p1o p3d p3o p3o p3d p1o p1d}
set x_p_west [expr {$x_n_east / 2.0 - 3.5 * $pitch_p}]
set x_p_east [expr {$x_p_west + 7 * $pitch_p}]

set index 0
foreach role $p_row {
    set x [expr {$x_p_west + $index * $pitch_p}]
    place p${index}_$role $pfet $x $y_p
    foreach dx {-4.58 0.0 4.58} {
        strip_down $x $dx $y_p $y_vdd
    }
    foreach dx {-2.29 2.29} {
        set xs [expr {$x + $dx}]
        switch $role {
            p1d {rect metal1 [expr {$xs - 0.115}] [expr {$y_p + 7.6}] [expr {$xs + 0.115}] [expr {$y_p + 8.2}]; via1 $xs $y_p1_p}
            p3d {rect metal1 [expr {$xs - 0.115}] [expr {$y_p + 7.6}] [expr {$xs + 0.115}] [expr {$y_p + 8.2}]; via1 $xs $y_p3_p}
            p1o {via1 $xs $y_vb1}
            p3o {via1 $xs $y_vbgain}
        }
    }
    incr index
}
foreach {first last} {0 1 2 5 6 7} {
    rect metal1 [expr {$x_p_west + $first * $pitch_p - 4.415}] [expr {$y_p + 8.025}] \
        [expr {$x_p_west + $last * $pitch_p + 4.415}] [expr {$y_p + 8.5}]
}
set x_dummy_west [expr {$x_p_west - 6.615}]
set x_dummy_east [expr {$x_p_east + 6.615}]
place p_dummy_w $pfet_dummy $x_dummy_west $y_p
place p_dummy_e $pfet_dummy $x_dummy_east $y_p
dummy $x_dummy_west $y_p $y_vdd
dummy $x_dummy_east $y_p $y_vdd
tapring nsub [expr {$x_dummy_west - 2.2}] [expr {$x_dummy_east + 2.2}] $y_vdd [expr {$y_p + 9.5}]
rect nwell [expr {$x_dummy_west - 2.6}] [expr {$y_vdd - 0.4}] [expr {$x_dummy_east + 2.6}] [expr {$y_p + 9.9}]

# metal2 buses over the rows
rect metal2 -3.2 [expr {$y_p1_n - 0.2}] [expr {$x_n_east - $pitch_n + 1.4}] [expr {$y_p1_n + 0.2}]
rect metal2 [expr {2 * $pitch_n + 0.9}] [expr {$y_p3_n - 0.2}] [expr {$x_n_east + 3.2}] [expr {$y_p3_n + 0.2}]
foreach {y first last} [list $y_p1_p 0 7 $y_vb1 1 6 $y_vbgain 3 4 $y_p3_p 2 5] {
    rect metal2 [expr {$x_p_west + $first * $pitch_p - 2.45}] [expr {$y - 0.2}] \
        [expr {$x_p_west + $last * $pitch_p + 2.45}] [expr {$y + 0.2}]
}

# p1 joins the rows on metal2 at the west, p3 on metal3 at the east
rect metal2 -3.2 [expr {$y_p1_n - 0.2}] -2.8 [expr {$y_p1_p + 0.2}]
set x_p3 [expr {$x_n_east + 3.0}]
via2 $x_p3 $y_p3_n
via2 $x_p3 $y_p3_p
rect metal3 [expr {$x_p3 - 0.2}] $y_p3_n [expr {$x_p3 + 0.2}] $y_p3_p

# Ports

pin vdd metal1 [expr {$x_dummy_west}] [expr {$y_vdd + 0.25}] 1
pin vss metal1 0.0 [expr {$y_vss + 0.25}] 2
pin iref metal1 [expr {$x_n_east / 2.0}] [expr {$y_n + 8.3}] 3
pin vb1 metal2 [expr {$x_n_east / 2.0}] $y_vb1 4
pin vbgain metal2 [expr {$x_n_east / 2.0}] $y_vbgain 5

# Output

select top cell
drc on
drc check
drc catchup
puts "DRC count: [drc list count total]"
gds write akiden_mirror.gds
quit -noprompt
