# ota1 layout from the kit's device generators, written to build/layout/ota1.gds

# device sizes: total W (um), L (um), fingers
set size(xmref)   {20 4 8}
set size(xmbp)    {2.5 4 1}
set size(xmbpd)   {4.5 2 1}
set size(xmbpc)   {1.75 1 1}
set size(xmrb)    {23.4 2 1}
set size(xmrt)    {4.9 4 1}
set size(xmrc)    {5.4 1 1}
set size(xmrn)    {1.45 1 1}
set size(xmrs)    {2.54 4 1}
set size(xmrd)    {4.5 8 1}
set size(xmbn)    {5.5 2 1}
set size(xmbnd)   {0.5 8 1}
set size(xmbc)    {2.5 4 1}
set size(xmbcd)   {1 4 1}
set size(xmtail)  {390 4 13}
set size(xmin1)   {360 0.8 12}
set size(xmin2)   {360 0.8 12}
set size(xmtop1)  {936 2 12}
set size(xmtop2)  {936 2 12}
set size(xmcp1)   {216 1 12}
set size(xmcp2)   {216 1 12}
set size(xmcn1)   {58 1 2}
set size(xmcn2)   {58 1 2}
set size(xmsink1) {87 4 4}
set size(xmsink2) {87 4 4}
set size(xmcm1)   {44 2 2}
set size(xmcm2)   {44 2 2}
set size(xms1a)   {1 0.5 1}
set size(xms2a)   {1 0.5 1}
set size(xmr1a)   {1 0.5 1}
set size(xmr2a)   {1 0.5 1}
set size(xms1b)   {1 0.15 1}
set size(xms2b)   {1 0.15 1}
set size(xmr1b)   {1 0.15 1}
set size(xmr2b)   {1 0.15 1}
set size(xmdum)   {1 0.15 1}

# MIM caps: W, L (um)
set size(xcdec) {9.85 9.85}
set size(xcc1)  {9.85 9.85}
set size(xcc2)  {9.85 9.85}
set size(xcs1)  {6.92 6.92}
set size(xcs2)  {6.92 6.92}

# common-centroid units per side, and rows of each matched array (1 or 2)
set unitcount(in)   12
set rows(in)    1
set unitcount(sink) 4
set rows(sink)  2
set unitcount(top)  6
set rows(top)   1

# connections: model, drain, gate, source, bulk
set conn(xmref)   {nfet_01v8 iref iref vss vss}
set conn(xmbp)    {nfet_01v8 vbp iref vss vss}
set conn(xmbpd)   {pfet_01v8 xbp vbp vdd vdd}
set conn(xmbpc)   {pfet_01v8_lvt vbp vcp xbp vdd}
set conn(xmrb)    {pfet_01v8 rfold vbp vdd vdd}
set conn(xmrt)    {nfet_01v8 rfold iref vss vss}
set conn(xmrc)    {pfet_01v8_lvt vbr vcp rfold vdd}
set conn(xmrn)    {nfet_01v8 vbr vcn rbot vss}
set conn(xmrs)    {nfet_01v8 rbot iref vss vss}
set conn(xmrd)    {nfet_01v8 rbot vbr vss vss}
set conn(xmbn)    {pfet_01v8 vcn vbp vdd vdd}
set conn(xmbnd)   {nfet_01v8 vcn vcn vss vss}
set conn(xmbc)    {nfet_01v8 vcp iref vss vss}
set conn(xmbcd)   {pfet_01v8_lvt vcp vcp vdd vdd}
set conn(xmtail)  {nfet_01v8 tail iref vss vss}
set conn(xmin1)   {nfet_01v8_lvt foldn inp tail vss}
set conn(xmin2)   {nfet_01v8_lvt foldp inn tail vss}
set conn(xmtop1)  {pfet_01v8 foldn vbp vdd vdd}
set conn(xmtop2)  {pfet_01v8 foldp vbp vdd vdd}
set conn(xmcp1)   {pfet_01v8_lvt outn vcp foldn vdd}
set conn(xmcp2)   {pfet_01v8_lvt outp vcp foldp vdd}
set conn(xmcn1)   {nfet_01v8 outn vcn botn vss}
set conn(xmcn2)   {nfet_01v8 outp vcn botp vss}
set conn(xmsink1) {nfet_01v8 botn iref vss vss}
set conn(xmsink2) {nfet_01v8 botp iref vss vss}
set conn(xmcm1)   {nfet_01v8 botn cmfb vss vss}
set conn(xmcm2)   {nfet_01v8 botp cmfb vss vss}
set conn(xms1a)   {nfet_03v3_nvt outp ph1 sa1 vss}
set conn(xms2a)   {nfet_03v3_nvt outn ph1 sa2 vss}
set conn(xmr1a)   {nfet_03v3_nvt vcm ph2 sa1 vss}
set conn(xmr2a)   {nfet_03v3_nvt vcm ph2 sa2 vss}
set conn(xms1b)   {nfet_01v8_lvt cmfb ph1 sb1 vss}
set conn(xms2b)   {nfet_01v8_lvt cmfb ph1 sb2 vss}
set conn(xmr1b)   {nfet_01v8_lvt vbr ph2 sb1 vss}
set conn(xmr2b)   {nfet_01v8_lvt vbr ph2 sb2 vss}
set conn(xmdum)   {nfet_01v8_lvt cmfb ph2 cmfb vss}
# MIM caps: top plate, bottom plate
set conn(xcdec) {vbr vss}
set conn(xcc1)  {outp cmfb}
set conn(xcc2)  {outn cmfb}
set conn(xcs1)  {sa1 sb1}
set conn(xcs2)  {sa2 sb2}

set ports {vdd vss inp inn outp outn iref vcm ph1 ph2}
set labelled {vbr cmfb}

# drawing pitches (um)
set buspitch 1.0
set buswidth 0.5
set trunkwidth 1.6
set narrowtrunk 0.8
set trunkspace 0.6
set modelgap 2.0
set wellgap 4.0
set rowgap 1.5

# geometry helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y half {tall 0}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half - $tall}] [expr {$x + $half}] [expr {$y + $half + $tall}]
}

# via 1 is drawn tall, for the wider end enclosure of both metals
proc via1 {x y} {
    via via1 $x $y 0.13 0.03
}

proc class {model} {
    if {[string match pfet* $model]} {return p}
    if {[string match *nvt $model]} {return v}
    return n
}

# unit outline for the generator's drawing: finger pitch, ring offsets, gate pad top
proc unitgeom {model wf l nf} {
    set c [class $model]
    set dx [expr {$l + 0.29}]
    set ringx [expr {$nf * $dx / 2.0 + ($c eq "v" ? 0.67 : 0.57)}]
    set ringy [expr {$wf / 2.0 + ($c eq "p" ? 0.83 : ($c eq "v" ? 0.965 : 0.785))}]
    set padtop [expr {$wf / 2.0 + ($c eq "p" ? 0.435 : 0.39)}]
    return [list $dx $ringx $ringy $padtop]
}

proc unitcell {model wf l nf} {
    set name [string map {. p} "u_${model}_w${wf}_l${l}_n${nf}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $wf l $l nf $nf guard 1 viagb 100]]
        sky130::sky130_fd_pr__${model}_draw $params
        load ota1
    }
    return $name
}

# A row is a list of units {model wf l nf drain gate source bulk dummy}, with their ring
# bottoms on one line.  Drains and gates go north and sources south on metal 2, to buses
# on metal 3; a dummy takes every terminal south to its bulk bus.
proc unitspec {dev nf {dummy 0}} {
    global size conn
    lassign $size($dev) w l nftotal
    lassign $conn($dev) model d g s b
    set wf [expr {double($w) / $nftotal}]
    if {$dummy} {return [list $model $wf $l $nf $b $b $b $b 1]}
    return [list $model $wf $l $nf $d $g $s $b 0]
}

proc rowplan {units} {
    global modelgap wellgap
    set x 0.0
    set top 0.0
    set last ""
    set centers {}
    set north {}
    set south {}
    set segments {}
    foreach u $units {
        lassign $u model wf l nf d g s b dummy
        lassign [unitgeom $model $wf $l $nf] dx ringx ringy padtop
        set well "[class $model] $b"
        if {$last ne ""} {
            lassign $last lmodel lringx lwell lwf
            if {$well ne $lwell} {
                # a new well or bulk starts a segment of its own rail and well
                lset segments end 1 [expr {$x + $lringx}]
                set x [expr {$x + $lringx + $ringx + $wellgap}]
                lappend segments [list [expr {$x - $ringx}] 0 $b [class $model]]
            } else {
                # units of one model and finger share their ring, except natives, whose
                # markers need 0.7 um; rings of other heights would misalign their contacts
                set abut [expr {$lmodel eq $model && $lwf == $wf && [class $model] ne "v"}]
                set x [expr {$x + $lringx + $ringx + ($abut ? 0 : $modelgap)}]
            }
        } else {
            set x $ringx
            lappend segments [list 0.0 0 $b [class $model]]
        }
        lappend centers $x
        set last [list $model $ringx $well $wf]
        set top [expr {max($top, 2 * $ringy)}]
        if {$dummy} {
            if {[lsearch $south $b] < 0} {lappend south $b}
        } else {
            foreach n [list $d $g] {if {[lsearch $north $n] < 0} {lappend north $n}}
            if {[lsearch $south $s] < 0} {lappend south $s}
        }
        if {[lsearch $south $b] < 0} {lappend south $b}
    }
    set width [expr {$x + [lindex $last 1]}]
    lset segments end 1 $width
    return [list $centers $width $top $north $south $segments]
}

# draws a row with its ring bottoms at yrail; returns the buses {net y}
proc rowdraw {units yrail} {
    global buspitch
    lassign [rowplan $units] centers width top north south segments
    set stubs {}
    foreach u $units cx $centers {
        lassign $u model wf l nf d g s b dummy
        lassign [unitgeom $model $wf $l $nf] dx ringx ringy padtop
        set cy [expr {$yrail + $ringy}]
        set cell [unitcell $model $wf $l $nf]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell $cell child 0 0 parent ${cx}um ${cy}um

        set x0 [expr {$cx - $nf * $dx / 2.0}]
        set ytop [expr {$cy + $wf / 2.0 - 0.16}]
        set ybot [expr {$cy - $wf / 2.0 + 0.16}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x0 + $i * $dx}]
            if {$i % 2 == 0 && !$dummy} {
                via1 $xs $ytop
                lappend stubs [list $d n $xs $ytop]
            } else {
                via1 $xs $ybot
                lappend stubs [list [expr {$dummy ? $b : $s}] s $xs $ybot]
            }
        }

        # gate bar over the top poly contacts, via left of the first stripe
        set yp [expr {$cy + $padtop}]
        rect metal1 [expr {$x0 - 0.68}] [expr {$yp - 0.23}] [expr {$x0 + $nf * $dx - 0.3}] $yp
        set xg [expr {$x0 - 0.55}]
        set yg [expr {$yp + 0.06}]
        via1 $xg $yg
        rect metal1 [expr {$x0 - 0.68}] [expr {$cy - $padtop}] [expr {$x0 + $nf * $dx - 0.3}] [expr {$cy - $padtop + 0.23}]
        if {$dummy} {
            rect metal1 [expr {$x0 - 0.68}] [expr {$yp - 0.23}] [expr {$x0 - 0.42}] [expr {$yp + 0.22}]
            lappend stubs [list $b s $xg $yg]
        } else {
            lappend stubs [list $g n $xg $yg]
        }
    }

    # bulk rail along the ring bottoms of each segment, tied at its left end
    foreach seg $segments {
        lassign $seg x1 x2 b c
        set xb [expr {$x1 - 1.0}]
        rect metal1 [expr {$xb - 0.2}] [expr {$yrail - 0.115}] $x2 [expr {$yrail + 0.115}]
        via1 $xb $yrail
        lappend stubs [list $b s $xb $yrail]

        # one well over the segment, so neighbouring units share it
        if {$c eq "p"} {
            rect nwell [expr {$x1 - 0.27}] [expr {$yrail - 0.355}] [expr {$x2 + 0.27}] [expr {$yrail + $top + 0.355}]
        }
    }

    # buses and stubs
    set buses {}
    set k 0
    foreach n $north {
        set y [expr {$yrail + $top + 1.0 + $k * $buspitch}]
        lappend buses [list $n $y]
        set ybus($n,n) $y
        incr k
    }
    set k 0
    foreach n $south {
        set y [expr {$yrail - 1.0 - $k * $buspitch}]
        lappend buses [list $n $y]
        set ybus($n,s) $y
        incr k
    }
    foreach st $stubs {
        lassign $st n side x y
        set yb $ybus($n,$side)
        rect metal2 [expr {$x - 0.13}] [expr {min($y, $yb)}] [expr {$x + 0.13}] [expr {max($y, $yb)}]
        via via2 $x $yb 0.19
    }
    return $buses
}

# matched arrays: row patterns of A and B units, dummies at both ends
proc pattern {n} {
    set row {}
    for {set i 0} {$i < $n} {incr i} {
        lappend row [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    return $row
}

proc swapped {row} {
    return [lmap c $row {expr {$c eq "A" ? "B" : "A"}}]
}

proc matched {deva devb unitsper nrows} {
    global size
    set nf [lindex $size($deva) 2]
    if {$size($deva) ne $size($devb) || $nf % $unitsper != 0 || (2 * $unitsper) % (4 * $nrows) != 0} {
        error "$deva/$devb: $nf fingers do not split into $unitsper units on $nrows rows"
    }
    set row [pattern [expr {2 * $unitsper / $nrows}]]
    if {$nrows == 1} {
        set grid [list $row]
    } else {
        set grid [list $row [swapped $row]]
    }
    set dummy [unitspec $deva 1 1]
    set out {}
    foreach r $grid {
        set units [list $dummy]
        foreach c $r {
            lappend units [unitspec [expr {$c eq "A" ? $deva : $devb}] [expr {$nf / $unitsper}]]
        }
        lappend units $dummy
        lappend out $units
    }
    return $out
}

proc plain {devs} {
    global size
    return [lmap dev $devs {unitspec $dev [lindex $size($dev) 2]}]
}

# floor plan, top to bottom
load ota1
box values 0 0 0 0

set tops [matched xmtop1 xmtop2 $unitcount(top) $rows(top)]
set in [matched xmin1 xmin2 $unitcount(in) $rows(in)]
set sink [matched xmsink1 xmsink2 $unitcount(sink) $rows(sink)]
# The tail is split in two units, so that no finger is over 15 um from a guard ring contact (LU.3).
set tailsplit {7 6}
if {[tcl::mathop::+ {*}$tailsplit] != [lindex $size(xmtail) 2]} {
    error "xmtail: the units do not add up to [lindex $size(xmtail) 2] fingers"
}
set tail [lmap nf $tailsplit {unitspec xmtail $nf}]
set cascodes [plain {xmcp1 xmcp2 xmbpc xmrc xmbcd xmbpd xmrb xmbn}]
set allrows [list \
    [concat [lindex $tops 0] $cascodes] \
    [concat [lindex $in 0] $tail] \
    [concat [lindex $sink 0] [plain {xmcn1 xmcn2 xmcm1 xmcm2 xmrs xmrd xmrn xmbnd xms1b xms2b xmr1b xmr2b xmdum}]] \
    [concat [lindex $sink 1] [plain {xmref xmbp xmbc xmrt xms1a xms2a xmr1a xmr2a}]]]

# the top row's drain buses sit at y = 0 and rows go downwards
set ytop 0.0
set buses {}
set xright 0.0
foreach units $allrows {
    lassign [rowplan $units] centers width top north south segments
    set yrail [expr {$ytop - $rowgap - [llength $north] * $buspitch - $top - 1.0}]
    foreach bus [rowdraw $units $yrail] {lappend buses $bus}
    set ytop [expr {$yrail - 1.0 - ([llength $south] - 1) * $buspitch}]
    set xright [expr {max($xright, $width)}]

    # the caps go over the cascodes, in the height that the top sources leave free
    if {[lindex $units end] eq [lindex $cascodes end]} {
        set height 0.0
        foreach u $cascodes {
            lassign $u model wf l nf
            set height [expr {max($height, 2 * [lindex [unitgeom $model $wf $l $nf] 2])}]
        }
        set lead [expr {[llength $units] - [llength $cascodes]}]
        lassign [lindex $units $lead] model wf l nf
        set xfirst [expr {[lindex $centers $lead] - [lindex [unitgeom $model $wf $l $nf] 1]}]
        set capzone [list $xfirst [expr {$yrail + $height + 2.0}] [expr {$yrail + $top}]]
    }
}

# trunks on metal 4, one a net; cap top plates land on them with via 4 and get wide trunks
set nets {}
foreach bus $buses {
    if {[lsearch $nets [lindex $bus 0]] < 0} {lappend nets [lindex $bus 0]}
}
set platenets {}
foreach cap {xcdec xcc1 xcc2 xcs1 xcs2} {
    foreach n $conn($cap) {if {[lsearch $nets $n] < 0} {lappend nets $n}}
    lappend platenets [lindex $conn($cap) 0]
}
set x [expr {$xright + 2.0}]
foreach n $nets {
    set w [expr {[lsearch $platenets $n] >= 0 ? $trunkwidth : $narrowtrunk}]
    set trunkw($n) $w
    set xtrunk($n) [expr {$x + $w / 2}]
    set x [expr {$x + $w + $trunkspace}]
    set ylo($n) 1e9
    set yhi($n) -1e9
}

foreach bus $buses {
    lassign $bus n y
    rect metal3 -1.5 [expr {$y - $buswidth / 2}] [expr {$xtrunk($n) + 0.3}] [expr {$y + $buswidth / 2}]
    via via3 $xtrunk($n) $y 0.25
    set ylo($n) [expr {min($ylo($n), $y)}]
    set yhi($n) [expr {max($yhi($n), $y)}]
}

# MIM caps in two columns over the cascodes; the straps of the first column
# pass between the caps of the second
lassign $capzone xzone ylow yhigh
set columns {{xcdec xcc1 xcc2} {xcs1 xcs2}}
set xcol [expr {$xzone + 1.0}]
set first {}
foreach column $columns {
    set wmax 0.0
    foreach cap $column {set wmax [expr {max($wmax, [lindex $size($cap) 0])}]}
    set cx [expr {$xcol + $wmax / 2.0 + 0.93}]
    set k 0
    foreach cap $column {
        lassign $size($cap) w l
        lassign $conn($cap) top bottom
        set cell [string map {. p} "c_mim_w${w}_l${l}"]
        if {[lsearch [cellname list allcells] $cell] < 0} {
            load $cell
            box values 0 0 0 0
            sky130::sky130_fd_pr__cap_mim_m3_1_draw \
                [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
            load ota1
        }
        if {$first eq ""} {
            set cy [expr {$yhigh - $l / 2.0 - 1.5 - $k * ($l + 3.4)}]
            lappend ystrap $cy
        } else {
            set cy [expr {([lindex $ystrap $k] + [lindex $ystrap [expr {$k + 1}]]) / 2.0}]
        }
        if {$cy - $l / 2.0 - 1.0 < $ylow} {error "$cap does not fit over the cascodes"}
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell $cell child 0 0 parent ${cx}um ${cy}um

        rect metal3 [expr {$cx - $w / 2.0 - 0.9}] [expr {$cy - 0.5}] [expr {$xtrunk($bottom) + 0.3}] [expr {$cy + 0.5}]
        via via3 $xtrunk($bottom) $cy 0.25
        set xv [expr {$cx - 0.73}]
        via via4 $xv $cy 0.8
        rect metal5 $xv [expr {$cy - 0.8}] [expr {$xtrunk($top) + 0.8}] [expr {$cy + 0.8}]
        via via4 $xtrunk($top) $cy 0.8
        foreach n [list $top $bottom] {
            set ylo($n) [expr {min($ylo($n), $cy)}]
            set yhi($n) [expr {max($yhi($n), $cy)}]
        }
        incr k
    }
    set first $column
    set xcol [expr {$cx + $wmax / 2.0 + 3.0}]
}

foreach n $nets {
    set x $xtrunk($n)
    rect metal4 [expr {$x - $trunkw($n) / 2}] [expr {$ylo($n) - 0.8}] [expr {$x + $trunkw($n) / 2}] [expr {$yhi($n) + 0.8}]
}

# labels on the trunks, ports in the subcircuit's order
set index 1
foreach n [concat $ports $labelled] {
    set x $xtrunk($n)
    box values [expr {$x - 0.3}]um [expr {$yhi($n) + 0.2}]um [expr {$x + 0.3}]um [expr {$yhi($n) + 0.7}]um
    label $n n metal4
    if {[lsearch $ports $n] >= 0} {
        port make $index
        incr index
    }
}

select top cell
puts "ota1 size: [expr {[lindex [box values] 2] - [lindex [box values] 0]}] x [expr {[lindex [box values] 3] - [lindex [box values] 1]}] internal units"
file mkdir build/layout
gds write build/layout/ota1.gds
quit -noprompt
