# ============================================================================
# core.tcl : 8T bitcell and the 18 x 22 array, sky130A
# ============================================================================

# Run from the output folder. Coordinates are in um, with the cell origin on
# the VSS boundary and the bitline contacts centred on the top edge, so that
# rows mirrored about either edge share those contacts.

# Start from empty cells, never from an earlier run's .mag files
file delete -force bitcell.mag array.mag bitcell.lef array.lef

tech unlock *
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Square cut of size s centred on (x, y)
proc cut {layer x y {s 0.17}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make
}

proc abutment {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    property FIXED_BBOX [box values]
}

# ----------------------------------------------------------------------------
# Cell plan
# ----------------------------------------------------------------------------

set gap      0.60
set xLeft    0.30
set xLeftR   [expr {$xLeft + 1.0}]
set xLeftN   [expr {$xLeftR - 0.6}]
set xPmos    [expr {$xLeftR + $gap}]
set xPmosR   [expr {$xPmos + 0.42}]
set xRight   [expr {$xPmosR + $gap}]
set xRightR  [expr {$xRight + 1.0}]
set xRightN  [expr {$xRight + 0.6}]
set xRead    [expr {$xRightR + 0.40}]
set xReadR   [expr {$xRead + 0.79}]

# The read gates' poly ends and the next cell's QB gate set the width
# (0.13 um end caps either side of a 0.21 um space).
set W        [expr {$xReadR + 0.13 + 0.21 + 0.13 - $xLeft}]

set yQ       0.675
set yQB      1.455
set yRWL     1.600
set yMRD     1.745
set yWWL     2.160
set yVDDA    1.065
set H        [expr {$yWWL + 0.43}]
set yMRA     [expr {$H - 0.295}]

# Substrate tap butted to the read stack's ground source. It lies wholly
# inside the cell, so mirrored neighbours join their taps and neither
# cell's select implant spills onto the other's diffusion.
set yTap     0.410
set yRdc     0.555

# track centres: bitlines, VDDA column and the poly contacts in the gaps
set xWBL     [expr {($xLeftN + $xLeftR) / 2.0}]
set xWBLB    [expr {$xRight + 0.3}]
set xRBL     [expr {($xRead + $xReadR) / 2.0}]
set xVDDA    [expr {($xPmos + $xPmosR) / 2.0}]
set xGapL    [expr {$xLeftR + 0.280}]
set xGapR    [expr {$xPmosR + 0.325}]
set xRWLc    [expr {$xRightN + 0.505}]

# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------

load bitcell -silent

# wells, diffusion and the tap
rect nwell [expr {$xVDDA - 0.42}] -0.10 [expr {$xVDDA + 0.42}] [expr {$H + 0.39}]
rect pdiff $xPmos 0.14 $xPmosR 1.99
rect ndiff $xLeft -0.145 $xLeftR 1.79
rect ndiff $xLeftN 1.79 $xLeftR [expr {$H + 0.145}]
rect ndiff $xRight -0.145 $xRightR 1.20
rect ndiff $xRight 1.20 $xRightN [expr {$H + 0.145}]
rect ndiff $xRead $yTap $xReadR [expr {$H + 0.145}]
rect psd $xRead 0 $xReadR $yTap
rect nsd [expr {$xVDDA - 0.145}] [expr {$H - 0.205}] [expr {$xVDDA + 0.145}] [expr {$H + 0.205}]

# QB gate: pull-down MPDQ at 0.15, pull-up MPUQ at 0.5, contact in the right gap
rect poly [expr {$xLeft - 0.13}] [expr {$yQB - 0.075}] [expr {$xLeftR + 0.075}] [expr {$yQB + 0.075}]
rect poly [expr {$xLeftR + 0.075}] [expr {$yQB - 0.25}] [expr {$xGapR + 0.165}] [expr {$yQB + 0.25}]

# Q gate: contact in the left gap, MPUQB at 0.5, MPDQB at 0.15, then up the
# gap to MRD at 0.30
rect poly [expr {$xGapL - 0.165}] [expr {$yQ - 0.25}] [expr {$xRight - 0.075}] [expr {$yQ + 0.25}]
rect poly [expr {$xRight - 0.075}] [expr {$yQ - 0.075}] [expr {$xRightR + 0.075}] [expr {$yQ + 0.075}]
rect poly [expr {$xRightR + 0.075}] [expr {$yQ - 0.075}] [expr {$xRead - 0.075}] [expr {$yMRD + 0.15}]
rect poly [expr {$xRead - 0.075}] [expr {$yMRD - 0.15}] [expr {$xReadR + 0.13}] [expr {$yMRD + 0.15}]

# write wordline across both access devices, contact in the right gap
rect poly [expr {$xLeftN - 0.13}] [expr {$yWWL - 0.075}] [expr {$xRightN + 0.13}] [expr {$yWWL + 0.075}]
rect poly [expr {$xGapR - 0.165}] [expr {$yWWL - 0.135}] [expr {$xGapR + 0.165}] [expr {$yWWL + 0.135}]

# Read wordline next to the RBL contact, which keeps the RBL junction small.
# Its contact sits between the access device and the read stack.
rect poly [expr {$xRWLc - 0.165}] [expr {$yMRA - 0.15}] [expr {$xReadR + 0.13}] [expr {$yMRA + 0.15}]

# diffusion contacts
foreach x [list [expr {$xLeft + 0.16}] [expr {$xLeft + 0.50}] [expr {$xLeft + 0.84}]] {
    cut ndc $x 0
}
foreach x [list [expr {$xRight + 0.16}] [expr {$xRight + 0.50}] [expr {$xRight + 0.84}]] {
    cut ndc $x 0
}
cut ndc [expr {$xRead + 0.225}] $yRdc
cut ndc [expr {$xReadR - 0.225}] $yRdc
cut psc $xRBL [expr {$yTap / 2.0}]
cut ndc $xWBL 1.68
cut ndc $xWBLB 0.90
cut ndc $xWBL $H
cut ndc $xWBLB $H
cut ndc $xRBL $H
cut pdc $xVDDA 0.285
cut pdc $xVDDA $yVDDA
cut pdc $xVDDA 1.845
cut nsc $xVDDA $H
cut pc $xGapL $yQ
cut pc $xGapR $yQB
cut pc $xGapR $yWWL
cut pc $xRWLc $yMRA

# local interconnect: supply bars, storage nodes, pads
rect li [expr {$xLeft + 0.075 - 0.08}] -0.085 [expr {$xLeftR - 0.075 + 0.08}] 0.085
rect li [expr {$xRight + 0.075 - 0.08}] -0.085 [expr {$xRightR - 0.075 + 0.08}] 0.085
rect li [expr {$xRead + 0.14 - 0.08}] -0.085 [expr {$xReadR - 0.14 + 0.08}] [expr {$yRdc + 0.085}]
rect li [expr {$xWBL - 0.165}] 1.595 [expr {$xVDDA + 0.165}] 1.93
rect li [expr {$xGapL - 0.085}] [expr {$yQ - 0.165}] [expr {$xGapL + 0.085}] 1.93
rect li [expr {$xVDDA - 0.165}] 0.20 [expr {$xGapR + 0.085}] 0.37
rect li [expr {$xGapR - 0.085}] 0.20 [expr {$xGapR + 0.085}] [expr {$yQB + 0.165}]
rect li [expr {$xGapR - 0.085}] 0.815 [expr {$xWBLB + 0.165}] 0.985
rect li [expr {$xVDDA - 0.085}] [expr {$yVDDA - 0.165}] [expr {$xVDDA + 0.085}] [expr {$yVDDA + 0.165}]
rect li [expr {$xGapR - 0.085}] [expr {$yWWL - 0.165}] [expr {$xGapR + 0.085}] [expr {$yWWL + 0.165}]
rect li [expr {$xRWLc - 0.085}] [expr {$yRWL - 0.165}] [expr {$xRWLc + 0.085}] [expr {$yMRA + 0.165}]
foreach x [list $xWBL $xWBLB $xRBL $xVDDA] {
    rect li [expr {$x - 0.085}] [expr {$H - 0.165}] [expr {$x + 0.085}] [expr {$H + 0.165}]
}

# li to metal1
foreach x [list [expr {$xLeft + 0.16}] [expr {$xLeft + 0.84}] [expr {$xRight + 0.16}] [expr {$xRight + 0.84}] \
               [expr {$xRead + 0.225}]] {
    cut mcon $x 0
}
foreach x [list $xWBL $xWBLB $xRBL $xVDDA] {
    cut mcon $x $H
}
cut mcon $xVDDA $yVDDA
cut mcon $xGapR $yWWL
cut mcon $xRWLc $yRWL

# metal1: VSS rail, VDDA line, wordline and bitline pads
rect m1 0 -0.17 $W 0.17
rect m1 0 [expr {$yVDDA - 0.16}] $W [expr {$yVDDA + 0.16}]
foreach {x y} [list $xGapR $yWWL $xRWLc $yRWL $xWBL $H $xWBLB $H $xRBL $H $xVDDA $H] {
    cut m1 $x $y 0.32
}

# metal2 columns: bitlines and the VDDA strap
cut via1 $xVDDA $yVDDA 0.26
foreach x [list $xWBL $xWBLB $xRBL $xVDDA] {
    cut via1 $x $H 0.26
    rect m2 [expr {$x - 0.14}] -0.16 [expr {$x + 0.14}] [expr {$H + 0.16}]
}

# ports, in the order of the schematic
pin WWL  m1 [expr {$xGapR - 0.16}] [expr {$yWWL - 0.16}] [expr {$xGapR + 0.16}] [expr {$yWWL + 0.16}]
pin RWL  m1 [expr {$xRWLc - 0.16}] [expr {$yRWL - 0.16}] [expr {$xRWLc + 0.16}] [expr {$yRWL + 0.16}]
pin WBL  m2 [expr {$xWBL - 0.14}] 0.5 [expr {$xWBL + 0.14}] 0.8
pin WBLB m2 [expr {$xWBLB - 0.14}] 0.5 [expr {$xWBLB + 0.14}] 0.8
pin RBL  m2 [expr {$xRBL - 0.14}] 0.5 [expr {$xRBL + 0.14}] 0.8
pin VDDA m2 [expr {$xVDDA - 0.14}] 0.5 [expr {$xVDDA + 0.14}] 0.8
pin VSS  m1 0.1 -0.1 0.3 0.1

abutment 0 0 $W $H
save bitcell
gds write bitcell.gds
lef write bitcell -hide

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------

# Grid rows 0 and 17 are dummies, so data row r is grid row r + 1. Grid
# columns: 0 and 21 dummy, 1 to 16 data, 17 to 20 replica.
set rows         18
set columns      22
set replica      {17 18 19 20}
set dummy        {0 21}
set dummyRows    {0 17}
set replicaRows  {7 8}
set strapsVDDA   {3 7 11 15 19}
set strapsVSS    {5 9 13 21}

# abutment box: edge taps on the left, bitline pins and the RBLR strap below
set xBoxL   -0.50
set xBoxR   [expr {$columns * $W}]
set yBoxB   -0.60
set yBoxT   [expr {$rows * $H + 0.35}]
set top     [expr {$rows * $H}]

# Local y of a cell feature in grid row g; odd rows are mirrored.
proc rowy {g y} {
    global H
    if {$g % 2 == 0} {
        return [expr {$g * $H + $y}]
    }
    return [expr {($g + 1) * $H - $y}]
}

# Rectangle given in a cell's local y
proc rowrect {layer g x1 y1 x2 y2} {
    set a [rowy $g $y1]
    set b [rowy $g $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc isDummyRow {g} {
    global dummyRows
    return [expr {[lsearch $dummyRows $g] >= 0}]
}

set replicaGrid {}
foreach r $replicaRows {
    lappend replicaGrid [expr {$r + 1}]
}
set replicaGrid [lsort -integer $replicaGrid]
if {[lindex $replicaGrid end] - [lindex $replicaGrid 0] != [llength $replicaGrid] - 1} {
    error "replica rows must be adjacent, since one metal2 piece joins their segments"
}

# VSS rails lie on the even row boundaries
set railsVSS {}
for {set g 0} {$g <= $rows} {incr g 2} {
    lappend railsVSS [expr {$g * $H}]
}

# Ports are labelled last, in the order of the schematic.
set pins {}
proc addPin {name layer x1 y1 x2 y2} {
    global pins
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
}

load array -silent

# ----------------------------------------------------------------------------
# Tiling
# ----------------------------------------------------------------------------

for {set g 0} {$g < $rows} {incr g} {
    for {set c 0} {$c < $columns} {incr c} {
        box values 0 0 0 0
        set x [format %.3fum [expr {$c * $W}]]
        if {$g % 2 == 0} {
            getcell bitcell child 0 0 parent $x [format %.3fum [expr {$g * $H}]]
        } else {
            getcell bitcell v child 0 0 parent $x [format %.3fum [expr {($g + 1) * $H}]]
        }
        select clear
    }
}

# ----------------------------------------------------------------------------
# Data rows: row lines to the left edge, cut before the replica columns
# ----------------------------------------------------------------------------

# Metal1 cannot pass the dummy column, whose own wordline pads sit on the
# row-line tracks, so each line climbs to metal3 in data column 0. The WWL
# climb is offset 0.06 um to keep the two metal3 lines of a row apart.
set xRowL  [expr {$W + 0.10}]
set xRowR  [expr {[lindex $replica 0] * $W}]
set xUpW   [expr {$W + $xGapR}]
set xUpR   [expr {$W + $xRWLc}]
set yWWL3  [expr {$yWWL + 0.06}]

# Row line up to metal 3 in data column 0, then out to its pin at the left edge
proc rowEscape {name g x yVia1 yVia3 yLow} {
    global xBoxL
    cut via1 $x [rowy $g $yVia1] 0.26
    cut via2 $x [rowy $g $yVia3] 0.28
    rowrect m2 $g [expr {$x - 0.14}] $yLow [expr {$x + 0.14}] [expr {$yVia3 + 0.185}]
    cut m3 $x [rowy $g $yVia3] 0.33
    rowrect m3 $g $xBoxL [expr {$yVia3 - 0.15}] $x [expr {$yVia3 + 0.15}]
    addPin $name m3 $xBoxL [expr {[rowy $g $yVia3] - 0.15}] [expr {$xBoxL + 0.30}] [expr {[rowy $g $yVia3] + 0.15}]
}

for {set r 0} {$r < 16} {incr r} {
    set g [expr {$r + 1}]

    rowrect m1 $g $xRowL [expr {$yWWL - 0.115}] $xRowR [expr {$yWWL + 0.115}]
    rowrect m1 $g $xRowL [expr {$yRWL - 0.115}] $xRowR [expr {$yRWL + 0.115}]

    rowEscape "WWL\[$r\]" $g $xUpW $yWWL $yWWL3 [expr {$yWWL - 0.16}]
    rowEscape "RWL\[$r\]" $g $xUpR $yRWL $yRWL [expr {$yRWL - 0.185}]
}

# ----------------------------------------------------------------------------
# Dummy rows and columns: every wordline on VSS
# ----------------------------------------------------------------------------

foreach c $dummy {
    set x0 [expr {$c * $W}]
    foreach x [list [expr {$x0 + $xGapR}] [expr {$x0 + $xRWLc}]] {
        rect m2 [expr {$x - 0.14}] -0.16 [expr {$x + 0.14}] [expr {$top + 0.16}]
        foreach y $railsVSS {
            cut via1 $x $y 0.26
        }
    }
    for {set g 0} {$g < $rows} {incr g} {
        cut via1 [expr {$x0 + $xGapR}] [rowy $g $yWWL] 0.26
        cut via1 [expr {$x0 + $xRWLc}] [rowy $g $yRWL] 0.26
    }
}

# The dummy rows' wordlines reach VSS through the dummy columns' ties.
set xLineL [expr {[lindex $dummy 0] * $W + $xGapR - 0.16}]
set xLineR [expr {[lindex $dummy end] * $W + $xRWLc + 0.16}]
foreach g $dummyRows {
    rowrect m1 $g $xLineL [expr {$yWWL - 0.115}] $xLineR [expr {$yWWL + 0.115}]
    rowrect m1 $g $xLineL [expr {$yRWL - 0.115}] $xLineR [expr {$yRWL + 0.115}]
}

# ----------------------------------------------------------------------------
# Replica columns
# ----------------------------------------------------------------------------

# Every data-row cell holds Q high: WWL and WBL on VDDA, WBLB on VSS. The
# read wordline segments of the replica rows join as RWLR on metal1; the
# others are tied to VSS by a metal2 strap in each column. In the first
# replica column that strap is broken around a metal2 piece that takes RWLR
# up to metal3. The other columns' straps pass over the RWLR pads without a
# via, so RBLR's neighbour there stays a quiet supply.
set yRwlrLo [expr {min([rowy [lindex $replicaGrid 0] $yRWL], [rowy [lindex $replicaGrid end] $yRWL]) - 0.16}]
set yRwlrHi [expr {max([rowy [lindex $replicaGrid 0] $yRWL], [rowy [lindex $replicaGrid end] $yRWL]) + 0.16}]

foreach c $replica {
    set x0 [expr {$c * $W}]
    set xW [expr {$x0 + $xGapR}]
    set xR [expr {$x0 + $xRWLc}]
    set climb [expr {$c == [lindex $replica 0]}]

    rect m2 [expr {$xW - 0.14}] -0.16 [expr {$xW + 0.14}] [expr {$top + 0.16}]
    if {$climb} {
        rect m2 [expr {$xR - 0.14}] -0.16 [expr {$xR + 0.14}] [expr {$yRwlrLo - 0.14}]
        rect m2 [expr {$xR - 0.14}] $yRwlrLo [expr {$xR + 0.14}] $yRwlrHi
        rect m2 [expr {$xR - 0.14}] [expr {$yRwlrHi + 0.14}] [expr {$xR + 0.14}] [expr {$top + 0.16}]
    } else {
        rect m2 [expr {$xR - 0.14}] -0.16 [expr {$xR + 0.14}] [expr {$top + 0.16}]
    }

    for {set g 0} {$g < $rows} {incr g} {
        cut via1 $xW [rowy $g $yVDDA] 0.26
        cut via1 [expr {$x0 + $xWBL}] [rowy $g $yVDDA] 0.26
        if {![isDummyRow $g]} {
            cut via1 $xW [rowy $g $yWWL] 0.26
        }
        if {$climb || [lsearch $replicaGrid $g] < 0} {
            cut via1 $xR [rowy $g $yRWL] 0.26
        }
    }
    foreach y $railsVSS {
        cut via1 [expr {$x0 + $xWBLB}] $y 0.26
        if {!$climb || $y < $yRwlrLo - 0.40 || $y > $yRwlrHi + 0.40} {
            cut via1 $xR $y 0.26
        }
    }
}

set xSegL [expr {[lindex $replica 0] * $W + 0.30}]
set xSegR [expr {[lindex $dummy end] * $W}]
foreach g $replicaGrid {
    rowrect m1 $g $xSegL [expr {$yRWL - 0.115}] $xSegR [expr {$yRWL + 0.115}]
}

# RWLR climbs to metal3 in the first replica column and steps over to the
# WWL contact's track, which is on VDDA there, so that its run to the bottom
# edge keeps away from the column's read bitline.
set xRwlr  [expr {[lindex $replica 0] * $W + $xRWLc}]
set xRwlrV [expr {[lindex $replica 0] * $W + $xGapR}]
set yRwlr  [expr {($yRwlrLo + $yRwlrHi) / 2.0}]
cut via2 $xRwlr $yRwlr 0.28
rect m3 [expr {$xRwlrV - 0.20}] [expr {$yRwlr - 0.20}] [expr {$xRwlr + 0.20}] [expr {$yRwlr + 0.20}]
rect m3 [expr {$xRwlrV - 0.20}] $yBoxB [expr {$xRwlrV + 0.20}] [expr {$yRwlr + 0.20}]
addPin RWLR m3 [expr {$xRwlrV - 0.20}] $yBoxB [expr {$xRwlrV + 0.20}] [expr {$yBoxB + 0.40}]

# ----------------------------------------------------------------------------
# Column ends: bitline pins and the RBLR strap
# ----------------------------------------------------------------------------

for {set k 0} {$k < 16} {incr k} {
    set x0 [expr {($k + 1) * $W}]
    foreach {name x} [list WBL $xWBL WBLB $xWBLB RBL $xRBL] {
        set xc [expr {$x0 + $x}]
        rect m2 [expr {$xc - 0.14}] $yBoxB [expr {$xc + 0.14}] 0
        addPin "$name\[$k\]" m2 [expr {$xc - 0.14}] $yBoxB [expr {$xc + 0.14}] [expr {$yBoxB + 0.30}]
    }
}

foreach c $replica {
    set xc [expr {$c * $W + $xRBL}]
    rect m2 [expr {$xc - 0.14}] $yBoxB [expr {$xc + 0.14}] 0
}
set xStrapL [expr {[lindex $replica 0] * $W + $xRBL - 0.14}]
set xStrapR [expr {[lindex $replica end] * $W + $xRBL + 0.14}]
rect m2 $xStrapL $yBoxB $xStrapR [expr {$yBoxB + 0.28}]
addPin RBLR m2 $xStrapL $yBoxB [expr {$xStrapL + 0.28}] [expr {$yBoxB + 0.28}]

# ----------------------------------------------------------------------------
# Supply straps on metal3
# ----------------------------------------------------------------------------

# VDDA lands on the cells' own VDDA column. VSS lands on the rails through
# metal2 pads on the WWL contact's track, which is free in the data columns
# and already on VSS in the dummy column. A VSS strap over the RWL contact's
# track added 1.3 fF to the read bitline beside it.
foreach c $strapsVDDA {
    set xV [expr {$c * $W + $xVDDA}]
    rect m3 [expr {$xV - 0.50}] $yBoxB [expr {$xV + 0.50}] $yBoxT
    for {set g 0} {$g < $rows} {incr g} {
        cut via2 $xV [rowy $g 1.80] 0.28
    }
    addPin VDDA m3 [expr {$xV - 0.50}] $yBoxB [expr {$xV + 0.50}] $yBoxT
}

foreach c $strapsVSS {
    set xS [expr {$c * $W + $xGapR}]
    rect m3 [expr {$xS - 0.20}] $yBoxB [expr {$xS + 0.20}] $yBoxT
    foreach y $railsVSS {
        rect m2 [expr {$xS - 0.14}] [expr {$y - 0.16}] [expr {$xS + 0.14}] [expr {$y + 0.21}]
        cut via1 $xS $y 0.26
        cut via2 $xS [expr {$y + 0.025}] 0.28
    }
    addPin VSS m3 [expr {$xS - 0.20}] $yBoxB [expr {$xS + 0.20}] $yBoxT
}

# ----------------------------------------------------------------------------
# Substrate taps left of column 0
# ----------------------------------------------------------------------------

# The n-well columns cut off the reach of the cells' own taps, so the strip
# left of the first n-well needs taps of its own.
set xEdgeTap  -0.32
set xEdgeTapR -0.03
set xEdgeTapC [expr {($xEdgeTap + $xEdgeTapR) / 2.0}]
foreach y $railsVSS {
    rect psd $xEdgeTap [expr {$y - 0.205}] $xEdgeTapR [expr {$y + 0.205}]
    cut psc $xEdgeTapC $y
    rect li [expr {$xEdgeTap - 0.02}] [expr {$y - 0.085}] [expr {$xEdgeTapR + 0.02}] [expr {$y + 0.085}]
    cut mcon $xEdgeTapC $y
    rect m1 [expr {$xEdgeTap - 0.10}] [expr {$y - 0.17}] 0 [expr {$y + 0.17}]
}

# ----------------------------------------------------------------------------
# Ports, abutment box and views
# ----------------------------------------------------------------------------

set order {}
foreach name {WWL RWL} {
    for {set r 15} {$r >= 0} {incr r -1} {
        lappend order "$name\[$r\]"
    }
}
foreach name {WBL WBLB RBL} {
    for {set k 15} {$k >= 0} {incr k -1} {
        lappend order "$name\[$k\]"
    }
}
lappend order RWLR RBLR VDDA VSS

set index 1
foreach name $order {
    foreach p $pins {
        if {[lindex $p 0] ne $name} {
            continue
        }
        lassign $p name layer x1 y1 x2 y2
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name center $layer
        port make $index
    }
    incr index
}

abutment $xBoxL $yBoxB $xBoxR $yBoxT
save array
gds write array.gds
lef write array -hide

puts [format "bitcell %.3f x %.3f um = %.3f um2" $W $H [expr {$W * $H}]]
puts [format "array   %.3f x %.3f um = %.1f um2" [expr {$xBoxR - $xBoxL}] [expr {$yBoxT - $yBoxB}] \
          [expr {($xBoxR - $xBoxL) * ($yBoxT - $yBoxB)}]]
quit -noprompt
