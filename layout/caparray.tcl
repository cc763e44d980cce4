# caparray: every ratio-critical MiM unit of both stages, from the kit's
# generator, placed in rows and wired by painted metal. Coordinates are in
# Magic's internal units of 5 nm.

set gds build/layout/caparray.gds
drc off
undo disable
load caparray
box 0 0 0 0

# one generated cell per unit size, placed below as copies
proc unit_cell {name side} {
    set before [cellname list children caparray]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    foreach cell [cellname list children caparray] {
        if {[lsearch -exact $before $cell] < 0} {
            set made $cell
        }
    }
    select cell $name
    delete
    return $made
}
set cell(u1) [unit_cell unit1 6.92]
set cell(u2) [unit_cell unit2 2.09]
units internal
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc tag {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# Unit geometry relative to the generated cell's origin: via positions, a
# vss m4 strip over the bottom plate between the top-plate patch and the
# bottom contact, and the vss m4 shields right of and below each unit. The
# top-plate via4 stands on a pad left of the patch, because Magic does not
# stack via4 on the MiM contact. Pitches hold capm.2b, Magic's 1.34 um from
# capm to a neighbour's m3, and 0.5 um from the wide vss m4.
array set geom {
    u1,pitchx 2200   u1,pitchy 1920
    u1,padx {-1036 -799}    u1,via2x {590 650}      u1,coverx {607 678}
    u1,shieldx {974 1064}   u1,shieldy {820 1100}
    u2,pitchx 1220   u2,pitchy 740
    u2,padx {-553 -316}     u2,via2x {120 180}      u2,coverx {124 195}
    u2,shieldx {491 567}    u2,shieldy {337 403}
}

# Draw one block. Each row is a list {units straps}: units are "dummy" or
# {top bottom offset}, where offset is the y of the unit's top-plate via
# and of its bottom-plate track; straps adds top straps {net offset} that
# no unit of the row uses, or {net offset half}, which carries the net over
# the left half of the row and vss over the right half. The top-plate
# buses (m4) stand on side topside,
# the bottom-plate buses (m3) on the other side, in the order of tops and
# bottoms.
proc block {kind x0 y0 rows topside tops bottoms} {
    global cell geom
    set px $geom($kind,pitchx)
    set py $geom($kind,pitchy)
    lassign $geom($kind,shieldx) sx1 sx2
    lassign $geom($kind,shieldy) sy1 sy2
    lassign $geom($kind,via2x) vx1 vx2
    lassign $geom($kind,coverx) cx1 cx2
    lassign $geom($kind,padx) ax1 ax2
    set columns [llength [lindex $rows 0 0]]
    set xlast [expr {$x0 + ($columns - 1) * $px}]
    set ytop [expr {$y0 + ([llength $rows] - 1) * $py}]
    set left [expr {$x0 + $sx1 - $px - 100}]
    set right [expr {$xlast + $sx2 + 100}]

    # top buses 300 wide on a 400 pitch, bottom buses 120 wide on 200; vss
    # among them is a shield line
    set shields {}
    set bottom_shields {}
    set i 0
    foreach net $tops {
        if {$topside eq "left"} {
            set span [list [expr {$left - $i * 400 - 300}] [expr {$left - $i * 400}]]
        } else {
            set span [list [expr {$right + $i * 400}] [expr {$right + $i * 400 + 300}]]
        }
        if {$net eq "vss"} {
            lappend shields $span
        } else {
            set bus($net) $span
        }
        incr i
    }
    set i 0
    foreach net $bottoms {
        if {$topside eq "left"} {
            set span [list [expr {$right + $i * 200}] [expr {$right + $i * 200 + 120}]]
        } else {
            set span [list [expr {$left - $i * 200 - 120}] [expr {$left - $i * 200}]]
        }
        if {$net eq "vss"} {
            lappend bottom_shields $span
        } else {
            set bus($net) $span
        }
        incr i
    }

    set r 0
    foreach row $rows {
        lassign $row units straps
        set y [expr {$ytop - $r * $py}]
        set tracks {}
        set c 0
        foreach unit $units {
            set x [expr {$x0 + $c * $px}]
            box values $x $y $x $y
            getcell $cell($kind) child 0 0
            if {$unit eq "dummy" && $c > 0 && $c < $columns - 1 && [llength [lsearch -all -exact $units dummy]] < $columns} {
                # A dummy among units: both plates on the mesh, clear of the
                # column shields, whose joints Magic's wide-metal rule
                # (met4.5a) refuses within 0.4 um of a wide plate.
                rect m4 [expr {$x + $sx2 - $px + 100}] [expr {$y - $sy2}] [expr {$x + $sx1 - 100}] [expr {$y + $sy2}]
            } elseif {$unit eq "dummy"} {
                # both plates on the vss mesh
                rect m4 [expr {$x + $sx1 - $px}] [expr {$y - $sy2}] [expr {$x + $sx2}] [expr {$y + $sy2}]
            } else {
                lassign $unit top bottom offset
                set yv [expr {$y + $offset}]
                rect m4 [expr {$x + $ax1}] [expr {$yv - 118}] [expr {$x + $ax2}] [expr {$yv + 118}]
                rect via4 [expr {$x + $ax1}] [expr {$yv - 118}] [expr {$x + $ax2 - 1}] [expr {$yv + 118}]
                rect via2 [expr {$x + $vx1}] [expr {$yv - 30}] [expr {$x + $vx2}] [expr {$yv + 30}]
                rect m4 [expr {$x + $cx1}] [expr {$y - $sy2}] [expr {$x + $cx2}] [expr {$y + $sy2}]
                lappend straps [list $top $offset]
                lappend tracks [list $bottom $offset]
            }
            incr c
        }

        # top straps (m5) over the whole row, bottom tracks (m2) under it
        foreach strap [lsort -unique $straps] {
            lassign $strap net offset half
            set ys [expr {$y + $offset}]
            lassign $bus($net) bx1 bx2
            set bx [expr {($bx1 + $bx2) / 2}]
            rect via4 [expr {$bx - 118}] [expr {$ys - 118}] [expr {$bx + 118}] [expr {$ys + 118}]
            if {$half eq ""} {
                if {$topside eq "left"} {
                    rect m5 $bx1 [expr {$ys - 160}] $xlast [expr {$ys + 160}]
                } else {
                    rect m5 $x0 [expr {$ys - 160}] $bx2 [expr {$ys + 160}]
                }
                continue
            }
            # the net up to the middle column gap, vss from there on, tied
            # to the outer dummy
            set xm [expr {$x0 + ($columns / 2 - 1) * $px + ($sx1 + $sx2) / 2}]
            rect m5 $bx1 [expr {$ys - 160}] [expr {$xm - 160}] [expr {$ys + 160}]
            rect m5 [expr {$xm + 160}] [expr {$ys - 160}] [expr {$xlast + 800}] [expr {$ys + 160}]
            rect via4 [expr {$xlast + 540}] [expr {$ys - 118}] [expr {$xlast + 776}] [expr {$ys + 118}]
        }
        foreach track [lsort -unique $tracks] {
            lassign $track net offset
            set yt [expr {$y + $offset}]
            lassign $bus($net) bx1 bx2
            if {$topside eq "left"} {
                rect m2 $x0 [expr {$yt - 50}] $bx2 [expr {$yt + 50}]
            } else {
                rect m2 $bx1 [expr {$yt - 50}] $xlast [expr {$yt + 50}]
            }
            set bx [expr {($bx1 + $bx2) / 2}]
            rect via2 [expr {$bx - 30}] [expr {$yt - 30}] [expr {$bx + 30}] [expr {$yt + 30}]
        }
        incr r
    }

    # vss mesh (m4) between columns and between rows
    for {set c 0} {$c < $columns - 1} {incr c} {
        set x [expr {$x0 + $c * $px}]
        rect m4 [expr {$x + $sx1}] [expr {$y0 - $sy2}] [expr {$x + $sx2}] [expr {$ytop + $sy2}]
    }
    for {set r 0} {$r < [llength $rows] - 1} {incr r} {
        set y [expr {$ytop - $r * $py}]
        rect m4 [expr {$x0 + $sx1 - $px}] [expr {$y - $sy2}] [expr {$xlast + $sx2}] [expr {$y - $sy1}]
        if {$kind eq "u1"} {
            # m5 between the two-strap rows, so a strap reaches no other row
            set ym [expr {$y - $py / 2}]
            rect m5 [expr {$x0 - 200}] [expr {$ym - 160}] [expr {$xlast + 200}] [expr {$ym + 160}]
            foreach x [list $x0 $xlast] {
                rect via4 [expr {$x - 118}] [expr {$ym - 118}] [expr {$x + 118}] [expr {$ym + 118}]
            }
        }
    }

    # shield lines, joined by m4 below the bus ends to the bottom dummy row
    set yj [expr {$y0 - $sy2}]
    foreach group [list $shields $bottom_shields] layer {m4 m3} {
        if {[llength $group] == 0} {
            continue
        }
        set xs [list $x0 $xlast]
        foreach span $group {
            lassign $span bx1 bx2
            rect $layer $bx1 [expr {$yj - 300}] $bx2 [expr {$ytop + 200}]
            if {$layer eq "m3"} {
                set bx [expr {($bx1 + $bx2) / 2}]
                rect via3 [expr {$bx - 40}] [expr {$yj - 180}] [expr {$bx + 40}] [expr {$yj - 100}]
            }
            lappend xs $bx1 $bx2
        }
        rect m4 [tcl::mathfunc::min {*}$xs] [expr {$yj - 300}] [tcl::mathfunc::max {*}$xs] [expr {$yj + 20}]
    }

    # buses with their pins at the upper end
    foreach net [lsearch -all -inline -not -exact $tops vss] {
        lassign $bus($net) bx1 bx2
        rect m4 $bx1 [expr {$y0 - 200}] $bx2 [expr {$ytop + 200}]
        tag $net m4 [expr {($bx1 + $bx2) / 2}] [expr {$ytop + 100}]
    }
    foreach net [lsearch -all -inline -not -exact $bottoms vss] {
        lassign $bus($net) bx1 bx2
        rect m3 $bx1 [expr {$y0 - 200}] $bx2 [expr {$ytop + 200}]
        tag $net m3 [expr {($bx1 + $bx2) / 2}] [expr {$ytop + 100}]
    }
    return [list $x0 $xlast $left $right]
}

# A row of count units of one capacitor side between outer dummies, the
# unused places split as dummies at both ends. Every via is on the upper
# strap. The lower strap is the same net over the left half of the row and
# vss over the right half, so that half the units have a second strap that
# transfers with them, as in the trio rows.
proc plain_row {width cap side count} {
    set spare [expr {$width - $count}]
    set units [list dummy]
    for {set i 0} {$i < $width} {incr i} {
        if {$i < $spare / 2 || $i >= $width - ($spare - $spare / 2)} {
            lappend units dummy
        } else {
            lappend units [list ${cap}${side}_t ${cap}${side}_b 320]
        }
    }
    lappend units dummy
    return [list $units [list [list ${cap}${side}_t -320 half]]]
}

# A row of dummies, with optional straps
proc dummy_row {width nets} {
    return [list [lrepeat [expr {$width + 2}] dummy] $nets]
}

# Stage 1, U1, 24 wide. Each row holds units whose top plates join one
# summing node in ph2 (C_fbp joins the other node than C_fbe and C_fbo),
# and the rows alternate between the nodes. A row has two straps, at +320
# and -320. The feedback trio takes three row types a node, each two of
# C_fbp, C_fbe and C_fbo interleaved unit by unit and mirrored about the
# middle: each capacitor then has half its units beside a strap that
# transfers with it, as the strap of C_fbe or C_fbo floats in the cycle
# that it holds.
proc trio_row {first second} {
    set half {}
    for {set i 0} {$i < 6} {incr i} {
        lappend half $first $second
    }
    set units [list dummy]
    foreach name [concat $half [lreverse $half]] {
        set offset [expr {$name eq $first ? 320 : -320}]
        lappend units [list ${name}_t ${name}_b $offset]
    }
    lappend units dummy
    return [list $units {}]
}
set stage1 {}
lappend stage1 [dummy_row 24 {}]
lappend stage1 [plain_row 24 s1 p 18]
lappend stage1 [plain_row 24 s1 n 18]
lappend stage1 [dummy_row 24 {}]
foreach pair {{fbpp fben} {fbep fbop} {fbpp fbon} {fbpn fbop} {fben fbon} {fbpn fbep}} {
    lappend stage1 [trio_row {*}$pair]
}
lappend stage1 [dummy_row 24 {}]
foreach {side count} {p 24 n 18 p 24 n 24 p 24 n 24 p 18 n 24} {
    lappend stage1 [plain_row 24 i1 $side $count]
}
lappend stage1 [dummy_row 24 {}]

# Stage 2, U2, 11 wide, one capacitor side a row with its strap in the
# middle. Rows alternate p and n sides, so they alternate summing nodes.
# The row types are spread evenly down the block; C_h's odd unit count
# leaves one row of 10 on each side.
# The summing nodes float from the end of ph2 to the end of ph1 while the
# other stage-2 plates step, and a neighbouring row couples about 5.5 fF top
# to top and 0.17 fF bottom to top. Next to C_I2 the alternation puts every
# n row by s2n and every p row by s2p, so a C_v2 neighbour added v1 to v2 in
# ph1. Each C_I2 slot is therefore fenced by dummy rows without a strap,
# and so are both ends of the block.
array set rows_per_side {v2 15 da 6 db 6 i2 4 h 4 x2 3}
set types {v2 da db i2 h x2}
foreach type $types {
    set used($type) 0
}
set stage2 {}
lappend stage2 [dummy_row 11 {}]
for {set slot 0} {$slot < 38} {incr slot} {
    set best ""
    foreach type $types {
        set lag [expr {$rows_per_side($type) * ($slot + 1) / 38.0 - $used($type)}]
        if {$best eq "" || $lag > $bestlag + 1e-9} {
            set best $type
            set bestlag $lag
        }
    }
    incr used($best)
    set count [expr {$best eq "h" && $used($best) == 3 ? 10 : 11}]
    foreach side {p n} {
        set units [list dummy]
        for {set i 0} {$i < 11} {incr i} {
            if {$count < 11 && $i == ($side eq "p" ? 0 : 10)} {
                lappend units dummy
            } else {
                lappend units [list ${best}${side}_t ${best}${side}_b 0]
            }
        }
        lappend units dummy
        lappend stage2 [list $units {}]
    }
    if {$best eq "i2"} {
        set stage2 [linsert $stage2 [expr {[llength $stage2] - 2}] [dummy_row 11 {}]]
        lappend stage2 [dummy_row 11 {}]
    }
}
lappend stage2 [dummy_row 11 {}]

# Stage 1 on the left with its top buses outside, stage 2 mirrored on the
# right, so the two banks of bottom-plate buses meet in the middle.
set tops1 {}
set bottoms1 {}
foreach cap {s1 fbp fbe fbo i1} {
    foreach side {p n} {
        lappend tops1 ${cap}${side}_t
        lappend bottoms1 ${cap}${side}_b
    }
}
set tops2 {}
set bottoms2 {}
foreach cap {x2 v2 da db h i2} {
    foreach side {p n} {
        lappend tops2 ${cap}${side}_t
        lappend bottoms2 ${cap}${side}_b
    }
}
# Shield lines on both sides of the C_I2 buses, top and bottom. Next to the
# C_h buses, the s2n bus took 25 fF from the floating C_h top plate and the
# v2p bus 27 fF from the C_h bottom plate, and their twins none.
foreach list {tops2 bottoms2} {
    set $list [linsert [set $list] end-2 vss]
    lappend $list vss
}
lassign [block u1 6000 0 $stage1 left $tops1 $bottoms1] first1 last1 left1 right1
set first2 [expr {$right1 + [llength $bottoms1] * 200 + 400 + [llength $bottoms2] * 200 + 100 + $geom(u2,pitchx) - [lindex $geom(u2,shieldx) 0]}]
lassign [block u2 $first2 0 $stage2 right $tops2 $bottoms2] first2 last2 left2 right2

# join the two vss meshes across the bus banks, inside the bottom dummy rows
rect m4 $last1 -300 $first2 300
tag vss m4 [expr {($right1 + $left2) / 2}] 0

# Substrate ties below the array, on vss. Without them the extracted
# substrate is a floating node coupled to every bottom plate, and ngspice
# lets it wander at a Newton tolerance of 1e-3.
select top cell
lassign [box values] bx1 by1 bx2 by2
set joinx [expr {($right1 + $left2) / 2}]
set ty [expr {$by1 - 600}]
box values [expr {$bx1 + 200}] $ty [expr {$bx2 - 200}] [expr {$ty + 34}]
sky130::subconn_draw
box values [expr {$bx1 + 200}] [expr {$ty - 20}] [expr {$bx2 - 200}] [expr {$ty + 54}]
paint mcon
paint m1
box values [expr {$joinx - 200}] [expr {$ty - 60}] [expr {$joinx + 200}] [expr {$ty + 94}]
paint m1
paint via1
paint m2
paint via2
paint m3
paint via3
paint m4
rect m4 [expr {$joinx - 200}] $ty [expr {$joinx + 200}] 0

select top cell
puts "caparray: [box values]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
