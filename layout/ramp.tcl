# ----------------------------------------------------------------------------
# ramp.tcl : ramp reference layout from the kit's generators
# ----------------------------------------------------------------------------

# Floor plan. Row 1 (transistors and ramp capacitors) stands above a channel
# of metal 3 tracks, row 2 (resistor string and divider) hangs below it, and
# the supply filter capacitor lies under row 2. Every pin drops a column to
# its net's track: metal 2 from row 1, metal 4 from row 2. Columns of one row
# never share an x, so no two columns can touch.

set out build/layout
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.ext *.gds] { file delete $old }
load ramp -force
snap internal

set x0      0.0
set pitch   0.48
set track_w 0.34
set track_p 0.70

# ----------------------------------------------------------------------------
# Channel tracks, top to bottom
# ----------------------------------------------------------------------------
# Nets on one line share a track: mirror pairs, one net in each half, and
# nets of the digital column, whose columns are kept short. The nets that
# run through the centre follow, with a VSS shield line between RACT and
# every switching net and between the mux and phase pairs.

set tracks {
    {A B ckc a.mk f.mk t.mk g.mk b.mk} {ga gb a.m f.m t.m g.m b.m} {na nb ckn}
    {ngax ngbx a.mb f.mb t.mb g.mb b.mb} {pad pbd ckp} {pax pbx a.s f.s t.s g.s b.s}
    {ra rb pham pfam pfbm phbm} {nrax nrbx qt} {nmax nmbx CKR} {ax0 bx0 qbt}
    {ay0 by0 phn phd} {ax1 bx1 PH} {ay1 by1 nkax nkbx} {ax2 bx2}
    {ay2 by2} {ax3 bx3} {ay3 by3}
    {ka kb} {shield} {pha phb} {shield} {pfa} {pfb} {shield} {ma} {mb} {shield} {RACT} {shield}
    {RIDL} {VTH}
    {sel0x sel1x sel2x sel3x sel4x sel5x sel6x sel7x}
    {sel0y sel1y sel2y sel3y sel4y sel5y sel6y sel7y}
    {pg0} {pg1} {pg2} {pg3} {pg4} {pg5} {pg6} {pg7}
    {TRIM0} {TRIM1} {TRIM2} {TRIM3} {TRIM4} {TRIM5} {TRIM6}
    {tb0} {tb1} {tb2} {tb3} {tb4} {tb5} {tb6}
    {VDD} {S} {T0} {T1} {T2} {T3} {T4} {T5} {T6} {T7}
    {vthi} {VLO} {vramp} {VSS}
    {du1} {du2} {du3} {du4} {du5}
}
set track_index 0
set shields {}
foreach line $tracks {
    if {$line eq "shield"} { lappend shields $track_index }
    foreach net $line { if {$net ne "shield"} { set track($net) $track_index } }
    incr track_index
}
proc line_y {index} { return [expr {-0.6 - $index * $::track_p}] }
proc track_y {net} { return [line_y $::track($net)] }

# ----------------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------------

proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {x y half} {
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

# The stripes sit 0.48 um apart, so via1 grows its metal 1 along the stripe only
proc via1 {x y} {
    square $x $y 0.13
    paint via1
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.19}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.19}]]
    paint metal1
    paint metal2
}
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw }

# A lone metal 3 landing needs the minimum area
proc landing {x y} { square $x $y 0.25; paint metal3 }

# pin NET X Y ROW: a column from (X, Y) to the net's track
proc pin {net x y row} { lappend ::pins($net) [list $x $y $row] }

# place GENERATOR PARAMETERS X Y MIRROR: an instance centred on (X, Y)
proc place {gen params x y mirror} {
    box 0 0 0 0
    set name dev[incr ::devices]
    magic::gencell sky130::$gen $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    set cx [expr {($llx + $urx) / 2.0 * 0.005}]
    set cy [expr {($lly + $ury) / 2.0 * 0.005}]
    move e [um [expr {$x - $cx}]]
    move n [um [expr {$y - $cy}]]
    if {$mirror} { sideways }
    select clear
    return $name
}

# ----------------------------------------------------------------------------
# Row 1: transistors
# ----------------------------------------------------------------------------
# A device takes nf + 2 columns: its gate column, then one per diffusion
# stripe. Even stripes carry S, odd stripes D. Gates are joined by metal 1
# bars along the top and bottom contact rows.

set cursor 0.0
set row1_base 0.0
set groups {}

proc mos {type w nf d g s {mirror 0}} {
    global cursor row1_base pitch
    set yc [expr {$row1_base + 0.9 + $w / 2.0}]
    set lo [expr {-($nf / 2.0 + 1) * $pitch}]
    set hi [expr {($nf / 2.0) * $pitch}]
    if {$mirror} { lassign [list [expr {-$hi}] [expr {-$lo}]] lo hi }
    set xc [expr {$cursor - $lo}]
    set sign [expr {$mirror ? -1 : 1}]
    place sky130_fd_pr__${type}_01v8 [list w $w l 0.15 nf $nf guard 0] $xc $yc $mirror

    # diffusion stripes
    set ypin [expr {$yc - $w / 2.0 + 0.21}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + $sign * ($k - $nf / 2.0) * $pitch}]
        via1 $x $ypin
        pin [expr {$k % 2 ? $d : $s}] $x $ypin 1
    }

    # gate bars and column
    set xg [expr {$xc + $sign * (-$nf / 2.0 - 1) * $pitch}]
    set xa [expr {$xc - $sign * (($nf - 1) / 2.0 * $pitch + 0.145)}]
    set xb [expr {$xc + $sign * (($nf - 1) / 2.0 * $pitch + 0.145)}]
    set yb [expr {$yc - $w / 2.0 - 0.275}]
    set yt [expr {$yc + $w / 2.0 + 0.275}]
    rect metal1 [expr {$xg - $sign * 0.13}] [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
    if {$nf == 1} {
        rect metal1 [expr {$xc - 0.145}] [expr {$yt - 0.115}] [expr {$xc + 0.145}] [expr {$yt + 0.2}]
    } else {
        rect metal1 [expr {$xg - $sign * 0.13}] [expr {$yt - 0.115}] $xb [expr {$yt + 0.115}]
        rect metal1 [expr {$xg - 0.13}] $yb [expr {$xg + 0.13}] $yt
    }
    via1 $xg $yb
    pin $g $xg $yb 1
    set cursor [expr {$cursor + ($nf + 2) * $pitch}]
    return [expr {$yc + $w / 2.0 + 0.4}]
}

# Substrate and well taps take one column each
proc tap {kind} {
    global cursor row1_base pitch group_tap
    set x [expr {$cursor + $pitch}]
    set group_tap $x
    set y [expr {$row1_base + 0.9}]
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.25}]]
    if {$kind eq "n"} {
        sky130::subconn_draw
        set net VSS
    } else {
        paint nsc
        square $x $y 0.165
        paint li
        square $x $y 0.21
        paint nsd
        set net VDD
    }
    square $x $y 0.085
    sky130::mcon_draw
    via1 $x $y
    pin $net $x $y 1
    set cursor [expr {$cursor + 2.5 * $pitch}]
}

# group p|n ... end: a run of one device type, with its well and taps
set group_top 0.0
proc group {kind} {
    global cursor group_start group_kind group_top
    set cursor [expr {$cursor + 1.2}]
    set group_start $cursor
    set group_kind $kind
    set group_top 0.0
    tap $kind
}
proc dev {type w nf d g s {mirror 0}} {
    global group_top cursor group_tap group_kind
    if {$cursor - $group_tap > 12.0} { tap $group_kind }
    set top [mos $type $w $nf $d $g $s $mirror]
    if {$top > $group_top} { set group_top $top }
}
proc end {} {
    global cursor group_start group_kind group_top row1_base
    tap $group_kind
    if {$group_kind eq "p"} {
        rect nwell [expr {$group_start - 0.2}] [expr {$row1_base + 0.3}] \
            [expr {$cursor + 0.2}] [expr {$group_top + 0.4}]
    }
    set cursor [expr {$cursor + 1.2}]
}

# ----------------------------------------------------------------------------
# Row 1: capacitors
# ----------------------------------------------------------------------------
# The generator brings the bottom plate to a metal 4 strip on one side, so
# the top plate leaves through a metal 4 tongue on the other side, and the
# bottom plate through metal 3 below the capacitor. Top-plate vias cover 20%
# of the plate, because Magic counts metal 4 over the plate as more
# capacitance to the bottom plate (59 fF on a 25.8 um capacitor at full
# cover, 9 fF at 10%).

proc mim {w l top bottom {mirror 0}} {
    global cursor row1_base pitch
    set width [expr {$w + 1.86}]
    set xc [expr {$cursor + 1.5 + $width / 2.0}]
    set yc [expr {$row1_base + 3.2 + ($l + 0.4) / 2.0}]
    place sky130_fd_pr__cap_mim_m3_1 [list w $w l $l ccov 20] $xc $yc $mirror
    set sign [expr {$mirror ? -1 : 1}]
    set ybot [expr {$yc - ($l + 0.4) / 2.0}]

    # bottom plate
    set xb [expr {$xc + $sign * ($width / 2.0 - 0.8)}]
    rect metal3 [expr {$xb - 0.25}] [expr {$row1_base + 0.6}] [expr {$xb + 0.25}] [expr {$ybot + 0.3}]
    via2 $xb [expr {$row1_base + 0.9}]
    pin $bottom $xb [expr {$row1_base + 0.9}] 1

    # top plate
    set xs [expr {$xc - $sign * ($width / 2.0 - 0.2 - $w / 2.0)}]
    set xt [expr {$xc - $sign * ($width / 2.0 + 0.8)}]
    set yt $yc
    rect metal4 $xs [expr {$yt - 0.5}] [expr {$xt - $sign * 0.2}] [expr {$yt + 0.5}]
    rect metal4 [expr {$xt - 0.2}] [expr {$row1_base + 0.7}] [expr {$xt + 0.2}] $yt
    landing $xt [expr {$row1_base + 1.0}]
    via3 $xt [expr {$row1_base + 1.0}]
    via2 $xt [expr {$row1_base + 1.0}]
    pin $top $xt [expr {$row1_base + 1.0}] 1
    set cursor [expr {$cursor + $width + 3.0}]
    return [expr {$yc + $l / 2.0 + 0.5}]
}

# ----------------------------------------------------------------------------
# Row 2: resistors
# ----------------------------------------------------------------------------
# Pieces hang from the channel with their top contacts level. A chain joins
# neighbours in metal 1, alternately at the top and the bottom, and a node
# named in the chain drops a metal 4 column from its own gap.

set cursor2 0.0
set row2_top [expr {-0.6 - $track_index * $track_p - 0.6}]
set row2_bottom 0.0
set gap 2.4

# piece KIND W L X: returns {left right ytop ybottom} of the pads
proc piece {kind w l x} {
    global row2_top row2_bottom
    if {$kind eq "high"} {
        set half [expr {($l - 0.16) / 2.0}]
        set gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        set params [list l $l guard 0]
    } else {
        set half [expr {$l / 2.0}]
        set gen sky130_fd_pr__res_generic_po
        set params [list w $w l $l guard 0]
    }
    set yc [expr {$row2_top - $half - 2.13}]
    place $gen $params $x $yc 0
    set ybottom [expr {$yc - $half - 1.075}]
    if {$ybottom - 1.2 < $row2_bottom} { set row2_bottom [expr {$ybottom - 1.2}] }
    return [list [expr {$x - $w / 2.0 + 0.05}] [expr {$x + $w / 2.0 - 0.05}] \
                [expr {$yc + $half + 1.075}] $ybottom]
}

proc stack {net x y} {
    via1 $x $y
    landing $x $y
    via2 $x $y
    via3 $x $y
    pin $net $x $y 2
}

# strap NET XA YA XB YB XGAP: pads at YA and YB joined through the gap at XGAP
proc strap {net xa ya xb yb xgap} {
    rect metal1 $xa [expr {$ya - 0.3}] $xgap [expr {$ya + 0.3}]
    rect metal1 $xgap [expr {$yb - 0.3}] $xb [expr {$yb + 0.3}]
    rect metal1 [expr {$xgap - 0.3}] $ya [expr {$xgap + 0.3}] $yb
    if {$net ne ""} { stack $net $xgap [expr {($ya + $yb) / 2.0}] }
}

# chain PIECES NODES: PIECES is a list of {kind w l}, NODES one longer
proc chain {pieces nodes} {
    global cursor2 gap
    set pads {}
    set xgaps [list [expr {$cursor2 + $gap / 2.0}]]
    set cursor2 [expr {$cursor2 + $gap}]
    foreach p $pieces {
        lassign $p kind w l
        lappend pads [piece $kind $w $l [expr {$cursor2 + $w / 2.0}]]
        set cursor2 [expr {$cursor2 + $w}]
        lappend xgaps [expr {$cursor2 + $gap / 2.0}]
        set cursor2 [expr {$cursor2 + $gap}]
    }
    set count [llength $pieces]
    for {set i 0} {$i <= $count} {incr i} {
        set net [lindex $nodes $i]
        set top [expr {$i % 2}]
        set index [expr {$top ? 2 : 3}]
        set xg [lindex $xgaps $i]
        if {$i > 0} {
            set left [lindex $pads [expr {$i - 1}]]
            set xa [expr {([lindex $left 0] + [lindex $left 1]) / 2.0}]
            set ya [lindex $left $index]
        }
        if {$i < $count} {
            set right [lindex $pads $i]
            set xb [expr {([lindex $right 0] + [lindex $right 1]) / 2.0}]
            set yb [lindex $right $index]
        }
        if {$i == 0} { set xa $xg; set ya $yb }
        if {$i == $count} { set xb $xg; set yb $ya }
        strap $net $xa $ya $xb $yb $xg
    }
}

# A dummy has both contacts on VSS
proc dummy {kind w l} {
    global cursor2 gap
    set cursor2 [expr {$cursor2 + $gap}]
    lassign [piece $kind $w $l [expr {$cursor2 + $w / 2.0}]] left right ytop ybottom
    set x [expr {$cursor2 + $w / 2.0}]
    rect metal1 [expr {$x - 0.25}] $ybottom [expr {$x + 0.25}] $ytop
    stack VSS $x $ytop
    set cursor2 [expr {$cursor2 + $w}]
}

# ----------------------------------------------------------------------------
# Phase flop
# ----------------------------------------------------------------------------
# Transmission-gate master and slave as in the schematic, pfets then nfets.
# Returns the items for place_items.

proc flop {name d ck ckb q qb} {
    set m $name.m; set mb $name.mb; set mk $name.mk; set s $name.s
    return [list \
        {group p} \
        [list pfet 0.42 1 $d  $ck  $m] \
        [list pfet 0.84 1 $mb $m   VDD] \
        [list pfet 0.42 1 $mk $mb  VDD] \
        [list pfet 0.42 1 $mk $ckb $m] \
        [list pfet 0.42 1 $mb $ckb $s] \
        [list pfet 0.84 1 $q  $s   VDD] \
        [list pfet 0.84 1 $qb $q   VDD] \
        [list pfet 0.42 1 $qb $ck  $s] \
        {end p} \
        {group n} \
        [list nfet 0.42 1 $d  $ckb $m] \
        [list nfet 0.42 1 $mb $m   VSS] \
        [list nfet 0.42 1 $mk $mb  VSS] \
        [list nfet 0.42 1 $mk $ck  $m] \
        [list nfet 0.42 1 $mb $ck  $s] \
        [list nfet 0.42 1 $q  $s   VSS] \
        [list nfet 0.42 1 $qb $q   VSS] \
        [list nfet 0.42 1 $qb $ckb $s] \
        {end n}]
}

# place_items ITEMS MIRROR: caps, groups and devices from left to right, or
# as their mirror image, so the list reads from the outside inwards
proc place_items {items mirror} {
    if {$mirror} { set items [lreverse $items] }
    foreach item $items {
        switch [lindex $item 0] {
            cap   { mim {*}[lrange $item 1 end] $mirror }
            group { if {$mirror} { end } else { group [lindex $item 1] } }
            end   { if {$mirror} { group [lindex $item 1] } else { end } }
            default { dev {*}$item $mirror }
        }
    }
}

# ----------------------------------------------------------------------------
# Row 1 contents
# ----------------------------------------------------------------------------

# Divider tap capacitors
set cursor 2.0
mim 17.61 17.61 vramp vthi
mim 25.04 25.04 vthi  VSS
mim 7.43  7.43  vramp VLO
mim 12.98 12.98 VLO   VSS

# Trim buffers, MSB decoder and tap switches
set selects {
    {tb4 tb5 tb6} {TRIM4 tb5 tb6} {tb4 TRIM5 tb6} {TRIM4 TRIM5 tb6}
    {tb4 tb5 TRIM6} {TRIM4 tb5 TRIM6} {tb4 TRIM5 TRIM6} {TRIM4 TRIM5 TRIM6}
}
group p
for {set b 0} {$b < 7} {incr b} { dev pfet 0.84 1 tb$b TRIM$b VDD }
for {set m 0} {$m < 8} {incr m} {
    foreach input [lindex $selects $m] { dev pfet 0.42 1 pg$m $input VDD }
}
for {set m 0} {$m < 8} {incr m} { dev pfet 15 4 T$m pg$m vramp }
end
group n
for {set b 0} {$b < 7} {incr b} { dev nfet 0.42 1 tb$b TRIM$b VSS }
for {set m 0} {$m < 8} {incr m} {
    lassign [lindex $selects $m] ia ib ic
    dev nfet 0.42 1 pg$m    $ia sel${m}x
    dev nfet 0.42 1 sel${m}x $ib sel${m}y
    dev nfet 0.42 1 sel${m}y $ic VSS
}
end

# Ramp half, outer to inner. The B half is its mirror image, with every A
# net renamed; ma and mb, pfa and pfb, pha and phb swap with it.
set half_a {
    {cap 25.8   25.8  A VSS}
    {cap 8      8     A ax0}
    {cap 10.032 5.968 A ay0}
    {cap 8      8     A ax1}
    {cap 10.874 5.126 A ay1}
    {cap 8      8     A ax2}
    {cap 12.064 3.936 A ay2}
    {cap 8      8     A ax3}
    {cap 13.748 2.252 A ay3}
    {group n}
    {nfet 2 1 ax0 TRIM0 VSS} {nfet 2 1 ay0 tb0 VSS}
    {nfet 2 1 ax1 TRIM1 VSS} {nfet 2 1 ay1 tb1 VSS}
    {nfet 2 1 ax2 TRIM2 VSS} {nfet 2 1 ay2 tb2 VSS}
    {nfet 2 1 ax3 TRIM3 VSS} {nfet 2 1 ay3 tb3 VSS}
    {nfet 0.42 1 ra pha VSS} {nfet 0.42 1 ra ma VSS}
    {nfet 1 1 ma pfb VSS} {nfet 1 1 ma mb VSS}
    {nfet 5 2 A ra VSS}
    {nfet 4 4 A ma RACT}
    {nfet 1 1 A mb RIDL}
    {nfet 10.25 8 S ga A}
    {nfet 6 1 ga na VSS}
    {nfet 4 1 na pad ngax} {nfet 4 1 ngax ka VSS}
    {nfet 0.42 1 pax pha VSS} {nfet 0.42 1 pad pax VSS}
    {end n}
    {group p}
    {pfet 0.84 1 pax pha VDD} {pfet 0.84 1 pad pax VDD}
    {pfet 0.84 1 nrax pha VDD} {pfet 0.84 1 ra ma nrax}
    {pfet 4 1 nmax pfb VDD} {pfet 4 1 ma mb nmax}
    {pfet 12 1 ga na VDD}
    {pfet 4 1 na pad VDD} {pfet 4 1 na ka VDD}
    {end p}
}
set rename {
    A B ax0 bx0 ay0 by0 ax1 bx1 ay1 by1 ax2 bx2 ay2 by2 ax3 bx3 ay3 by3
    ga gb na nb ka kb nkax nkbx ngax ngbx pad pbd pax pbx ra rb nrax nrbx
    ma mb mb ma nmax nmbx pha phb phb pha pfa pfb pfb pfa
}

proc half {items mirror} {
    global rename
    if {$mirror} {
        set items [lmap item $items {
            lmap word $item { expr {[dict exists $rename $word] ? [dict get $rename $word] : $word} }
        }]
    }
    place_items $items $mirror
}

half $half_a 0
set analog_a_end $cursor

# Digital column inside a substrate ring. The phase flops of each ramp stand
# either side of a centre that holds the toggle, PH, the clock buffers and
# both cut-off NANDs beside the ckc inverter, which is split in two mirrored
# halves so that ckc stays short and reaches both NANDs alike. Right of the
# axis between the two ckc pfets, the phase flops and the B half stand at the
# mirror images of their partners' places.
set cursor [expr {$cursor + 3.0}]
set ring_left $cursor
set cursor [expr {$cursor + 1.5}]
set flops_left $cursor
place_items [flop a qt ckp ckn pha pham] 0
place_items [flop f qbt ckn ckp pfa pfam] 0
set centre_left $cursor
place_items [flop t qt ckp ckn qbt qt] 0
place_items {
    {group p} {pfet 1.68 1 PH phn VDD} {pfet 0.84 1 phn pha VDD} {end p}
    {group n} {nfet 0.84 1 PH phn VSS} {nfet 0.42 1 phn pha VSS}
    {nfet 4 1 nkax pfa VSS} {nfet 4 1 ka ckc nkax} {nfet 1 1 ckc ckn VSS} {end n}
    {group p} {pfet 2 1 ka pfa VDD} {pfet 2 1 ka ckc VDD} {pfet 2 1 ckc ckn VDD}
} 0
# One pitch at the axis keeps the two ckc pfets' diffusions apart
set cursor [expr {$cursor + $pitch}]
set axis [expr {$cursor - $pitch}]
place_items {
    {group p} {pfet 1.68 1 ckp ckn VDD} {pfet 1.68 1 ckn CKR VDD} {pfet 0.84 1 phd phb VDD} {end p}
    {group n} {nfet 4 4 vthi VDD VTH} {nfet 0.84 1 ckp ckn VSS} {nfet 0.84 1 ckn CKR VSS}
    {nfet 0.42 1 phd phb VSS} {nfet 4 1 nkbx pfb VSS} {nfet 4 1 kb ckc nkbx} {nfet 1 1 ckc ckn VSS} {end n}
    {group p} {pfet 2 1 kb pfb VDD} {pfet 2 1 kb ckc VDD} {pfet 2 1 ckc ckn VDD}
} 1

# mirror X: move the cursor to the image of X, which must lie ahead
proc mirror {x} {
    global cursor axis
    set image [expr {2.0 * $axis - $x}]
    if {$image < $cursor - 0.001} { error "right side overruns the image of $x by [expr {$cursor - $image}] um" }
    set cursor $image
}
mirror $centre_left
place_items [flop g qt ckn ckp pfb pfbm] 1
place_items [flop b qbt ckp ckn phb phbm] 1
mirror $flops_left
set cursor [expr {$cursor + 1.5}]
set ring_right $cursor
set cursor [expr {$cursor + 3.0}]

half $half_a 1
set row1_right $cursor

# ----------------------------------------------------------------------------
# Row 2 contents
# ----------------------------------------------------------------------------
# The string runs from T7 down to S in one chain with a dummy at each end.
# The divider is common-centroid: the lower leg in the middle, the two
# res_high_po pieces of the upper leg either side of it and the four
# res_generic_po pieces outside those, with dummies at both ends.

set n141 {high 1.41 0.51}
set n573 {high 5.73 0.51}
set string_pieces {}
set string_nodes {T7}
proc add {piece node} {
    lappend ::string_pieces $piece
    lappend ::string_nodes $node
}
# tap 7 to tap 6
add $n141 ""; add $n141 ""; add $n573 ""; add {high 5.73 1.08} ""; add {generic 2 3.62} T6
# tap 6 to tap 5
add $n141 ""; add $n141 ""; add {high 5.73 1.645} ""; add {generic 2 3.38} T5
# tap 5 to tap 4
add $n141 ""; add $n141 ""; add {high 5.73 0.51} ""; add {generic 2 3.15} T4
# tap 4 to tap 3
add $n141 ""; add $n573 ""; add $n573 ""; add $n573 ""; add {high 5.73 1.037} ""; add {generic 2 2.93} T3
# tap 3 to tap 2
add $n141 ""; add $n573 ""; add $n573 ""; add {high 5.73 1.835} ""; add {generic 2 2.73} T2
# tap 2 to tap 1
add $n141 ""; add $n573 ""; add $n573 ""; add {high 5.73 0.916} ""; add {generic 2 2.55} T1
# tap 1 to tap 0
add $n141 ""; add $n573 ""; add {high 5.73 1.842} ""; add {generic 2 2.37} T0
# tap 0 to S
for {set i 0} {$i < 22} {incr i} { add $n141 "" }
add $n573 ""; add $n573 ""; add {high 5.73 1.602} ""; add {generic 2 31.63} S

set cursor2 2.0
dummy high 1.41 0.51
chain $string_pieces $string_nodes
dummy high 1.41 0.51

set cursor2 [expr {$cursor2 + 4.0}]
dummy generic 3 199.6
chain {{generic 3 199.6}} {du4 du5}
chain {{generic 3 199.6}} {du2 du3}
chain {{high 5.73 94.5}} {vthi du1}
dummy high 2.85 2
set lower {}
for {set i 0} {$i < 32} {incr i} { lappend lower {high 2.85 2} }
set lower_nodes {VSS}
for {set i 1} {$i < 32} {incr i} { lappend lower_nodes [expr {$i == 24 ? "VLO" : ""}] }
lappend lower_nodes vthi
chain $lower $lower_nodes
dummy high 2.85 2
chain {{high 5.73 94.5}} {du1 du2}
chain {{generic 3 199.6}} {du3 du4}
chain {{generic 3 199.6}} {du5 vramp}
dummy generic 3 199.6

set cursor2 [expr {$cursor2 + 4.0}]
chain {{generic 20 33}} {VDD vramp}
set row2_right $cursor2

# ----------------------------------------------------------------------------
# Supply filter capacitor
# ----------------------------------------------------------------------------
# 68 units of 30 x 30 um under row 2. The top plates (vramp) are joined by a
# metal 4 bar over the top row, and the bottom plates (VSS) by a metal 3 bar
# under the bottom row.

set filter_x [expr {$row2_right / 2.0}]
set filter_top [expr {$row2_bottom - 4.0}]
set filter [place sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 17 ny 4} $filter_x 0 0]
select cell $filter
lassign [box values] llx lly urx ury
set filter_height [expr {($ury - $lly) * 0.005}]
move s [um [expr {$filter_height / 2.0 - $filter_top}]]
select cell $filter
lassign [box values] llx lly urx ury
set fl [expr {$llx * 0.005}]
set fr [expr {$urx * 0.005}]
set fb [expr {$lly * 0.005}]
set ft [expr {$ury * 0.005}]
select clear

# Each column of units is joined by the generator; metal 5 joins the columns
# over the top row, clear of the bottom-plate strips in metal 4.
set unit_x 33.06
set ybar [expr {$ft - 15.2}]
for {set k 0} {$k < 17} {incr k} {
    set x [expr {$fl + $k * $unit_x + 15.2}]
    square $x $ybar 0.8
    paint metal4
    square $x $ybar 0.6
    sky130::via4_draw
}
set xf [expr {$row2_right - $gap - 10.0}]
rect metal5 [expr {$fl + 14.0}] [expr {$ybar - 0.8}] [expr {max($fl + 16 * $unit_x + 16.4, $xf + 0.8)}] [expr {$ybar + 0.8}]
square $xf [expr {$ft + 1.6}] 0.8
paint metal4
square $xf [expr {$ft + 1.6}] 0.6
sky130::via4_draw
rect metal5 [expr {$xf - 0.8}] $ybar [expr {$xf + 0.8}] [expr {$ft + 2.4}]
pin vramp $xf [expr {$ft + 1.6}] 2
rect metal3 [expr {$fl - 4.0}] [expr {$fb - 2.0}] [expr {$fr}] [expr {$fb + 1.5}]
rect metal3 [expr {$fl - 4.0}] [expr {$fb - 2.0}] [expr {$fl - 2.6}] [expr {$ft + 1.0}]
via3 [expr {$fl - 3.3}] [expr {$ft + 0.5}]
pin VSS [expr {$fl - 3.3}] [expr {$ft + 0.5}] 2

# ----------------------------------------------------------------------------
# Substrate ring round the digital column
# ----------------------------------------------------------------------------

set ring_top 0.0
foreach net [array names pins] {
    foreach p $pins($net) {
        lassign $p x y row
        if {$row == 1 && $x > $ring_left && $x < $ring_right && $y > $ring_top} { set ring_top $y }
    }
}
set ring_top [expr {$ring_top + 6.0}]
set ring_bottom -0.45
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}] \
        $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top \
        [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

set ports {VDD VSS CKR TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RACT RIDL VTH VLO PH}
# Each track spans its pins; nets sharing a track must not overlap.

foreach net [array names pins] {
    if {![info exists track($net)]} { error "net $net has no track" }
    set xs {}
    foreach p $pins($net) { lappend xs [lindex $p 0] }
    set xs [lsort -real $xs]
    set span($net) [list [lindex $xs 0] [lindex $xs end]]
}
foreach line $tracks {
    set spans {}
    foreach net $line {
        if {[info exists span($net)]} { lappend spans [concat $span($net) $net] }
    }
    set spans [lsort -real -index 0 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 1.5} {
            error "track of $line: [lindex $spans $i 2] overlaps [lindex $spans [expr {$i - 1}] 2]"
        }
    }
}
foreach net [array names pins] {
    set y [track_y $net]
    lassign $span($net) left right
    rect metal3 [expr {$left - 0.2}] [expr {$y - $track_w / 2.0}] [expr {$right + 0.2}] [expr {$y + $track_w / 2.0}]
    if {$net ni $ports} {
        box [um $right] [um $y] [um $right] [um $y]
        label [string map {. _} $net] c metal3
    }
    foreach p $pins($net) {
        lassign $p x yp row
        if {$row == 1} {
            rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yp
            via2 $x $y
        } else {
            rect metal4 [expr {$x - 0.15}] $yp [expr {$x + 0.15}] $y
            via3 $x $y
        }
    }
}

# Each shield line spans the lines either side of it and takes a via from
# every VSS column of row 1 that crosses it
foreach index $shields {
    set left {}; set right {}
    foreach net [array names span] {
        if {abs($track($net) - $index) == 1} {
            lappend left [lindex $span($net) 0]
            lappend right [lindex $span($net) 1]
        }
    }
    set left [tcl::mathfunc::min {*}$left]
    set right [tcl::mathfunc::max {*}$right]
    set y [line_y $index]
    rect metal3 [expr {$left - 0.2}] [expr {$y - $track_w / 2.0}] [expr {$right + 0.2}] [expr {$y + $track_w / 2.0}]
    foreach p $pins(VSS) {
        lassign $p x yp row
        if {$row == 1 && $x >= $left && $x <= $right} { via2 $x $y }
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Every port is labelled on its track, in the schematic's order

set index 0
foreach net $ports {
    set y [track_y $net]
    lassign $span($net) left right
    set x [expr {$net in {RACT VTH} ? ($left + $right) / 2.0 : $left}]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal3
    port make [incr index]
}

select top cell
writeall force
gds write ramp.gds
quit -noprompt
