# ============================================================================
# core.tcl : 8T bitcell and the 16 x 22 array, sky130A
# ============================================================================

# Run from the output folder. Coordinates are in um, with the cell origin on
# the VSS boundary and the bitline contacts centred on the top edge, so that
# rows mirrored about either edge share those contacts.

# Start from empty cells, never from an earlier run's .mag files
file delete -force bitcell.mag array.mag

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

# ----------------------------------------------------------------------------
# Cell plan
# ----------------------------------------------------------------------------

set gap      0.62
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
set xTap     [expr {$xReadR + 0.27}]
set xTapR    [expr {$xTap + 0.29}]
set W        [expr {$xTapR + 0.27 - $xLeft}]

set yQ       0.675
set yQB      1.455
set yRWL     1.600
set yMRD     1.745
set yWWL     2.160
set yVDDA    1.065
set H        [expr {$yWWL + 0.43}]
set yMRA     [expr {$H - 0.295}]

# track centres: bitlines, VDDA column and the poly contacts in the gaps
set xWBL     [expr {($xLeftN + $xLeftR) / 2.0}]
set xWBLB    [expr {$xRight + 0.3}]
set xRBL     [expr {($xRead + $xReadR) / 2.0}]
set xVDDA    [expr {($xPmos + $xPmosR) / 2.0}]
set xGapL    [expr {$xLeftR + 0.285}]
set xGapR    [expr {$xPmosR + 0.325}]
set xRWLc    [expr {$xRightN + 0.505}]

# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------

load bitcell -silent

# wells and diffusion
rect nwell [expr {$xVDDA - 0.42}] -0.10 [expr {$xVDDA + 0.42}] [expr {$H + 0.39}]
rect pdiff $xPmos 0.14 $xPmosR 1.99
rect ndiff $xLeft -0.145 $xLeftR 1.79
rect ndiff $xLeftN 1.79 $xLeftR [expr {$H + 0.145}]
rect ndiff $xRight -0.145 $xRightR 1.20
rect ndiff $xRight 1.20 $xRightN [expr {$H + 0.145}]
rect ndiff $xRead -0.145 $xReadR [expr {$H + 0.145}]
rect psd $xTap -0.205 $xTapR 0.205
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
cut ndc [expr {$xRead + 0.225}] 0
cut ndc [expr {$xReadR - 0.225}] 0
cut ndc $xWBL 1.68
cut ndc $xWBLB 0.90
cut ndc $xWBL $H
cut ndc $xWBLB $H
cut ndc $xRBL $H
cut pdc $xVDDA 0.285
cut pdc $xVDDA $yVDDA
cut pdc $xVDDA 1.845
cut psc [expr {($xTap + $xTapR) / 2.0}] 0
cut nsc $xVDDA $H
cut pc $xGapL $yQ
cut pc $xGapR $yQB
cut pc $xGapR $yWWL
cut pc $xRWLc $yMRA

# local interconnect: supply bars, storage nodes, pads
rect li [expr {$xLeft + 0.075 - 0.08}] -0.085 [expr {$xLeftR - 0.075 + 0.08}] 0.085
rect li [expr {$xRight + 0.075 - 0.08}] -0.085 [expr {$xRightR - 0.075 + 0.08}] 0.085
rect li [expr {$xRead + 0.14 - 0.08}] -0.085 [expr {$xReadR - 0.14 + 0.08}] 0.085
rect li [expr {$xTap + 0.06 - 0.08}] -0.085 [expr {$xTapR - 0.06 + 0.08}] 0.085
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
               [expr {$xRead + 0.225}] [expr {($xTap + $xTapR) / 2.0}]] {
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

save bitcell
gds write bitcell.gds

# ----------------------------------------------------------------------------
# Array: columns 0 and 21 dummy, 1 to 16 data, 17 to 20 replica
# ----------------------------------------------------------------------------

set rows      16
set columns   22
set replica   {17 18 19 20}
set dummy     {0 21}
set rowRWLR   15

# Local y of a cell feature in row r; odd rows are mirrored.
proc rowy {r y} {
    global H
    if {$r % 2 == 0} {
        return [expr {$r * $H + $y}]
    }
    return [expr {($r + 1) * $H - $y}]
}

load array -silent

for {set r 0} {$r < $rows} {incr r} {
    for {set g 0} {$g < $columns} {incr g} {
        box values 0 0 0 0
        set x [format %.3fum [expr {$g * $W}]]
        if {$r % 2 == 0} {
            getcell bitcell child 0 0 parent $x [format %.3fum [expr {$r * $H}]]
        } else {
            getcell bitcell v child 0 0 parent $x [format %.3fum [expr {($r + 1) * $H}]]
        }
        select clear
    }
}

set top [expr {$rows * $H}]

# data row lines, cut before the replica columns
set xRowL [expr {$W + 0.10}]
set xRowR [expr {17 * $W}]
for {set r 0} {$r < $rows} {incr r} {
    foreach {name y} [list WWL $yWWL RWL $yRWL] {
        set yc [rowy $r $y]
        rect m1 $xRowL [expr {$yc - 0.115}] $xRowR [expr {$yc + 0.115}]
        pin "$name\[$r\]" m1 $xRowL [expr {$yc - 0.115}] [expr {$xRowL + 0.3}] [expr {$yc + 0.115}]
    }
}

# replica read wordline segment
set yc [rowy $rowRWLR $yRWL]
set xSegL [expr {17 * $W + 0.30}]
set xSegR [expr {21 * $W}]
rect m1 $xSegL [expr {$yc - 0.115}] $xSegR [expr {$yc + 0.115}]
pin RWLR m1 $xSegL [expr {$yc - 0.115}] [expr {$xSegL + 0.3}] [expr {$yc + 0.115}]

# Replica and dummy columns: WWL and WBL on VDDA, WBLB on VSS, so every such
# cell holds Q high. Read wordlines on VSS except the RWLR row of the replica.
foreach g [concat $dummy $replica] {
    set x0 [expr {$g * $W}]
    set xWWLs [expr {$x0 + $xGapR}]
    set xRWLs [expr {$x0 + $xRWLc}]
    rect m2 [expr {$xWWLs - 0.14}] -0.16 [expr {$xWWLs + 0.14}] [expr {$top + 0.16}]
    rect m2 [expr {$xRWLs - 0.14}] -0.16 [expr {$xRWLs + 0.14}] [expr {$top + 0.16}]
    for {set r 0} {$r < $rows} {incr r} {
        cut via1 $xWWLs [rowy $r $yWWL] 0.26
        cut via1 $xWWLs [rowy $r $yVDDA] 0.26
        cut via1 [expr {$x0 + $xWBL}] [rowy $r $yVDDA] 0.26
        if {[lsearch $dummy $g] >= 0 || $r != $rowRWLR} {
            cut via1 $xRWLs [rowy $r $yRWL] 0.26
        }
    }
    for {set r 0} {$r <= $rows} {incr r 2} {
        set y [expr {$r * $H}]
        cut via1 [expr {$x0 + $xWBLB}] $y 0.26
        cut via1 $xRWLs $y 0.26
        if {[lsearch $dummy $g] >= 0} {
            cut via1 [expr {$x0 + $xRBL}] $y 0.26
        }
    }
}

# Substrate taps left of column 0. The n-well columns cut off the reach of
# the cells' own taps, so the first left-hand strip needs taps of its own.
set xEdgeTap [expr {$xTap - $W}]
set xEdgeTapR [expr {$xTapR - $W}]
for {set r 0} {$r <= $rows} {incr r 2} {
    set y [expr {$r * $H}]
    rect psd $xEdgeTap [expr {$y - 0.205}] $xEdgeTapR [expr {$y + 0.205}]
    cut psc [expr {($xEdgeTap + $xEdgeTapR) / 2.0}] $y
    rect li [expr {$xEdgeTap - 0.02}] [expr {$y - 0.085}] [expr {$xEdgeTapR + 0.02}] [expr {$y + 0.085}]
    cut mcon [expr {($xEdgeTap + $xEdgeTapR) / 2.0}] $y
    rect m1 [expr {$xEdgeTap - 0.10}] [expr {$y - 0.17}] 0 [expr {$y + 0.17}]
}

# bitline pins below the array
set yPin -1.20
for {set c 0} {$c < 16} {incr c} {
    set x0 [expr {($c + 1) * $W}]
    foreach {name x} [list WBL $xWBL WBLB $xWBLB RBL $xRBL] {
        set xc [expr {$x0 + $x}]
        rect m2 [expr {$xc - 0.14}] $yPin [expr {$xc + 0.14}] 0
        pin "$name\[$c\]" m2 [expr {$xc - 0.14}] $yPin [expr {$xc + 0.14}] [expr {$yPin + 0.3}]
    }
}

# RBLR strap joining the four replica read bitlines
foreach g $replica {
    set xc [expr {$g * $W + $xRBL}]
    rect m2 [expr {$xc - 0.14}] $yPin [expr {$xc + 0.14}] 0
}
set xStrapL [expr {[lindex $replica 0] * $W + $xRBL - 0.14}]
set xStrapR [expr {[lindex $replica end] * $W + $xRBL + 0.14}]
rect m2 $xStrapL $yPin $xStrapR [expr {$yPin + 0.28}]
pin RBLR m2 $xStrapL $yPin [expr {$xStrapL + 0.28}] [expr {$yPin + 0.28}]

# supply pins on the left dummy column
foreach {name x} [list VDDA $xWBL VSS $xRBL] {
    rect m2 [expr {$x - 0.14}] $yPin [expr {$x + 0.14}] 0
    pin $name m2 [expr {$x - 0.14}] $yPin [expr {$x + 0.14}] [expr {$yPin + 0.3}]
}

save array
gds write array.gds

puts [format "bitcell %.3f x %.3f um = %.2f um2" $W $H [expr {$W * $H}]]
puts [format "array   %.3f x %.3f um = %.1f um2" [expr {$columns * $W}] $top [expr {$columns * $W * $top}]]
quit -noprompt
