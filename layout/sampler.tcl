# ----------------------------------------------------------------------------
# sampler.tcl : draws the sampler from the kit's device generators
# ----------------------------------------------------------------------------
# The block is one PMOS row over one NMOS row with a wiring channel between
# them. Every device is one finger, gate contact towards the channel. Its
# terminals rise on via1 to metal2 stubs, which meet one metal3 track a net in
# the channel. The decision latch sits in the middle, mirrored about the axis,
# and the RACT and VTH checks are mirrored about it too, so RACT and VTH, dlp
# and dln, and the paths to the two Schmitt stages see the same wiring.
#
# PMOS slots lie on a 2.4 um grid and NMOS slots halfway between, and every
# stub lies 0.4 um or less from its slot, so no two stubs ever share a column.

set out [lindex $argv end]
if {$out eq "" || [string match *.tcl $out]} { set out build/layout }
file mkdir $out
cd $out

proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# Via1 with metal2 to 0.085 um along the stub and metal1 to 0.085 um across a
# gate contact or along a diffusion contact, via2 with metal2 along the stub
proc via1 {x y {metal1 along}} {
    if {$metal1 eq "across"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via2 $x $y 0.14
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# One cell a size, drawn by the kit's generator and read back from its .mag
# for the gate, contact and diffusion positions.
array set geometry {}
proc device_cell {type w l} {
    global geometry
    set name [format "sampler_%s_w%s_l%s" $type [string map {. p} $w] [string map {. p} $l]]
    if {[info exists geometry($name)]} { return $name }
    if {$type eq "nfet"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    load $name -quiet
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 full_metal 1] $contacts]
    sky130::sky130_fd_pr__${type}_01v8_draw $params
    save $name

    set layer ""
    set diff {}
    set fh [open $name.mag]
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            switch $layer {
                nmos - pmos { set gate [list $y1 $y2] }
                polycont    { set contact [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]] }
                ndiffc - pdiffc { lappend diff [expr {($x1 + $x2) / 2}] }
            }
        }
    }
    close $fh
    set geometry($name) [list {*}$gate {*}$contact [lindex [lsort -integer $diff] 0] [lindex [lsort -integer $diff] end]]
    return $name
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
set pitch      2.4
set stub       0.4
set n_top      3.4
set track_base 4.5
set track_step 0.7

# Device rows, one entry a slot: name, width, length, left, gate and right
# nets. "-" leaves a slot empty.
set nrow {
    {cb1n  0.84 0.15  VSS   CKR   ckn}
    {cb2n  0.84 0.15  VSS   ckn   ckp}
    {cd0n  0.42 0.35  VSS   ckp   cd0}
    {cd1n  0.42 0.35  VSS   cd0   cd1}
    {cd2n  0.42 0.35  VSS   cd1   cd2}
    {cd3n  0.42 0.35  VSS   cd2   cd3}
    {cd4n  0.42 0.35  VSS   cd3   cd4}
    {cd5n  0.42 0.35  VSS   cd4   cd5}
    {cln   2    0.15  VSS   cd5   clb}
    {kblp  0.42 0.15  VSS   bad2  good2}
    {kbln  0.42 0.15  VSS   good2 bad2}
    {kbrp  0.42 0.15  VSS   clb   kbp}
    {kbrn  0.42 0.15  VSS   clb   kbn}
    {kbro  0.42 0.15  VSS   clb   good2}
    {kbrq  0.42 0.15  VSS   clb   bad2}
    {sdn1  0.84 0.15  VSS   ldn   sdnx}
    {sdn2  0.84 0.15  sdnx  ldn   dnb}
    {sdnf  0.42 0.15  sdnx  dnb   VDD}
    {odn   1    0.15  VSS   dnb   DN}
    {kalp  0.42 0.15  VSS   good1 bad1}
    {kaln  0.42 0.15  VSS   bad1  good1}
    {karp  0.42 0.15  VSS   clb   kap}
    {karn  0.42 0.15  VSS   clb   kan}
    {karo  0.42 0.15  VSS   clb   bad1}
    {karq  0.42 0.15  VSS   clb   good1}
    {dlrp  0.42 0.15  VSS   clb   dlp}
    {dlro  0.42 0.15  VSS   clb   ldn}
    {dllp  2    0.15  VSS   lup   ldn}
    -
    {dlln  2    0.15  lup   ldn   VSS}
    {dlrq  0.42 0.15  lup   clb   VSS}
    {dlrn  0.42 0.15  dln   clb   VSS}
    {kcrq  0.42 0.15  spare2 clb  VSS}
    {kcro  0.42 0.15  spare1 clb  VSS}
    {kcrn  0.42 0.15  kcn   clb   VSS}
    {kcrp  0.42 0.15  kcp   clb   VSS}
    {kcln  0.42 0.15  spare2 spare1 VSS}
    {kclp  0.42 0.15  spare1 spare2 VSS}
    {oun   1    0.15  UP    upb   VSS}
    {sunf  0.42 0.15  VDD   upb   sunx}
    {sun2  0.84 0.15  upb   lup   sunx}
    {sun1  0.84 0.15  sunx  lup   VSS}
    {dqna  0.42 0.15  VSS   DN    decq}
    {dqnb  0.42 0.15  decq  decb  VSS}
    {dqbna 0.42 0.15  VSS   UP    decb}
    {dqbnb 0.42 0.15  decb  decq  VSS}
    {don   0.42 0.15  VSS   decb  DEC}
    {aq4   0.42 0.15  VSS   bad1  aq}
    {aq5   0.42 0.15  aq    bad2  VSS}
    {aq6   0.42 0.15  VSS   aqb   aq}
    {ab4   0.42 0.15  aqb   good1 aby}
    {ab5   0.42 0.15  aby   good2 VSS}
    {ab6   0.42 0.15  VSS   aq    aqb}
    {aon   0.42 0.15  VSS   aqb   ALIVE}
}
set prow {
    {cb1p  1.68 0.15  VDD   CKR   ckn}
    {cb2p  1.68 0.15  VDD   ckn   ckp}
    {cd0p  0.84 0.35  VDD   ckp   cd0}
    {cd1p  0.84 0.35  VDD   cd0   cd1}
    {cd2p  0.84 0.35  VDD   cd1   cd2}
    {cd3p  0.84 0.35  VDD   cd2   cd3}
    {cd4p  0.84 0.35  VDD   cd3   cd4}
    {cd5p  0.84 0.35  VDD   cd4   cd5}
    {clp   4    0.15  VDD   cd5   clb}
    {kbt   1    0.15  VDD   clb   kbtl}
    {kbip  1    0.15  kbtl  RIDL  kbp}
    {kbin  1    0.15  kbtl  VLO   kbn}
    {kbcp  0.5  0.15  kbp   bad2  good2}
    {kbcn  0.5  0.15  kbn   good2 bad2}
    -
    -
    {sdp1  1.68 0.15  VDD   ldn   sdpx}
    {sdp2  1.68 0.15  sdpx  ldn   dnb}
    {sdpf  0.84 0.15  sdpx  dnb   VSS}
    {odp   2    0.15  VDD   dnb   DN}
    {kat   1    0.15  VDD   clb   katl}
    {kaip  1    0.15  katl  RACT  kap}
    {kain  1    0.15  katl  VLO   kan}
    {kacp  0.5  0.15  kap   good1 bad1}
    {kacn  0.5  0.15  kan   bad1  good1}
    -
    {dlcp  4    0.15  ldn   lup   dlp}
    {dlip  8    0.15  dlp   RACT  dltl}
    {dlta  4    0.15  VDD   clb   dltl}
    {dltb  4    0.15  dltl  clb   VDD}
    {dlin  8    0.15  dltl  VTH   dln}
    {dlcn  4    0.15  dln   ldn   lup}
    -
    {kccn  0.5  0.15  spare2 spare1 kcn}
    {kccp  0.5  0.15  spare1 spare2 kcp}
    {kcin  1    0.15  kcn   VLO   kctl}
    {kcip  1    0.15  kcp   VTH   kctl}
    {kct   1    0.15  kctl  clb   VDD}
    {oup   2    0.15  UP    upb   VDD}
    {supf  0.84 0.15  VSS   upb   supx}
    {sup2  1.68 0.15  upb   lup   supx}
    {sup1  1.68 0.15  supx  lup   VDD}
    {dqpa  0.84 0.15  VDD   DN    dqx}
    {dqpb  0.84 0.15  dqx   decb  decq}
    {dqbpa 0.84 0.15  VDD   UP    dqbx}
    {dqbpb 0.84 0.15  dqbx  decq  decb}
    {dop   0.84 0.15  VDD   decb  DEC}
    {aq1   0.84 0.15  VDD   bad1  aqx}
    {aq2   0.84 0.15  aqx   bad2  aqy}
    {aq3   0.84 0.15  aqy   aqb   aq}
    {ab1   0.84 0.15  VDD   good1 abx}
    {ab2   0.84 0.15  abx   good2 VDD}
    {ab3   0.84 0.15  abx   aq    aqb}
    {aop   0.84 0.15  VDD   aqb   ALIVE}
}

# Channel tracks from the NMOS side up. Nets on one track never overlap, which
# is checked below. Mirrored nets share a track, so their wires are equal. The
# latch outputs and the latch inputs lie between VSS shields, because a
# switching neighbour on one side only (clb, a check latch output) put 23 mV
# of offset on the first drawing. The latch outputs also swap tracks at the
# axis, so each runs the same lengths at either height.
set tracks {
    {ckn cd0 cd2 cd4 kbp sdnx kap   kcp  sunx aby}
    {ckp cd1 cd3 cd5 kbn dnb  kan   kcn  upb  decq aq}
    {CKR dlp dln spare1}
    {good2}
    {bad1}
    {shield:ldn:lup}
    {twist:lup:ldn}
    {}
    {shield:ldn:lup}
    {clb}
    {good1}
    {bad2}
    {DN decb}
    {UP aqb spare2}
    {DEC ALIVE}
    {VLO}
    {shield:RACT:VTH}
    {RIDL RACT VTH}
    {kbtl sdpx katl dltl kctl supx dqx dqbx aqx aqy abx}
}

set p_bottom [expr {$track_base + [llength $tracks] * $track_step + 0.3}]

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
foreach {row kind} [list $nrow nfet $prow pfet] {
    foreach entry $row {
        if {$entry ne "-"} { device_cell $kind [lindex $entry 1] [lindex $entry 2] }
    }
}

load sampler -quiet
select top cell
erase *

array set pins {}
set n_low  $n_top
set p_high $p_bottom

# place ROW KIND: devices, supply straps and stubs to the channel
proc place {row kind} {
    global pitch stub n_top p_bottom pins geometry n_low p_high
    set offset [expr {$kind eq "nfet" ? $pitch / 2 : 0}]
    set slot 0
    foreach entry $row {
        set x [expr {$slot * $pitch + $offset}]
        incr slot
        if {$entry eq "-"} { continue }
        lassign $entry name w l left gate right
        set cell [device_cell $kind $w $l]
        lassign $geometry($cell) g1 g2 cx cy dl dr
        if {$kind eq "nfet"} {
            set dy [expr {[u $n_top] - $g2}]
            set edge [expr {$n_top - 0.21}]
            set n_low [expr {min($n_low, $n_top - $w)}]
            set own VSS
        } else {
            set dy [expr {[u $p_bottom] - $g1}]
            set edge [expr {$p_bottom + 0.21}]
            set p_high [expr {max($p_high, $p_bottom + $w)}]
            set own VDD
        }
        box values [u $x] [expr {$dy}] [u $x] [expr {$dy}]
        getcell $cell child 0 0
        identify $name

        # gate
        set gy [expr {($dy + $cy) / 200.0}]
        via1 $x $gy across
        lappend pins($gate) [list $x $gy $kind]

        # source and drain
        foreach net [list $left $right] side {-1 1} diff [list $dl $dr] {
            set sx [expr {$x + $diff / 200.0}]
            if {$net eq $own} {
                lappend pins(strap_$kind) [list $sx $w]
                continue
            }
            set px [expr {$x + $side * $stub}]
            via1 $sx $edge
            rect metal2 [expr {min($sx, $px) - 0.13}] [expr {$edge - 0.13}] [expr {max($sx, $px) + 0.13}] [expr {$edge + 0.13}]
            lappend pins($net) [list $px $edge $kind]
        }
    }
    return [expr {$slot * $pitch + $offset}]
}

set n_end [place $nrow nfet]
set p_end [place $prow pfet]
set left  -1.2
set right [expr {max($n_end, $p_end) + 0.2}]

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------
set vss_top [expr {$n_low - 0.6}]
set vdd_bottom [expr {$p_high + 0.6}]
# tap row ROW_Y TAP DIFF: a tap strip under a rail, contacts held back from
# the rail's ends
proc tap_row {y tap diff} {
    global left right
    rect metal1 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    rect $diff [expr {$left + 0.1}] [expr {$y - 0.205}] [expr {$right - 0.1}] [expr {$y + 0.205}]
    rect locali [expr {$left + 0.1}] [expr {$y - 0.165}] [expr {$right - 0.1}] [expr {$y + 0.165}]
    rect $tap [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    rect viali [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
}
tap_row [expr {$vss_top - 0.3}] psubdiffcont psubdiff
tap_row [expr {$vdd_bottom + 0.3}] nsubdiffcont nsubdiff
rect nwell [expr {$left - 0.3}] [expr {$p_bottom - 1.4}] [expr {$right + 0.3}] [expr {$vdd_bottom + 0.9}]

foreach strap $pins(strap_nfet) {
    lassign $strap x w
    rect metal1 [expr {$x - 0.115}] $vss_top [expr {$x + 0.115}] [expr {$n_top - $w + 0.05}]
}
foreach strap $pins(strap_pfet) {
    lassign $strap x w
    rect metal1 [expr {$x - 0.115}] [expr {$p_bottom + $w - 0.05}] [expr {$x + 0.115}] $vdd_bottom
}

# Terminals on the other row's supply run straight on to that rail between
# the other row's devices
foreach {net y_rail} [list VSS [expr {$vss_top - 0.3}] VDD [expr {$vdd_bottom + 0.3}]] {
    if {![info exists pins($net)]} { continue }
    foreach pin $pins($net) {
        lassign $pin x y
        rect metal2 [expr {$x - 0.07}] [expr {min($y, $y_rail)}] [expr {$x + 0.07}] [expr {max($y, $y_rail)}]
        via1 $x $y_rail
    }
    unset pins($net)
}

# ----------------------------------------------------------------------------
# Guard rings round the latch
# ----------------------------------------------------------------------------
# The axis lies on NMOS slot 28. The NMOS ring closes on the VSS tap and the
# PMOS ring, inside the well, on the VDD tap.
set axis [expr {28 * $pitch + $pitch / 2}]
set ring_x1 [expr {$axis - 8.4}]
set ring_x2 [expr {$axis + 8.4}]

# ring TAP DIFF X1 Y1 X2 Y2: three sides of a tap ring on contact centres,
# the fourth being the rail's own tap row
proc ring {tap diff x1 y1 x2 y2 open} {
    foreach {half layer} [list 0.205 $diff 0.165 locali 0.085 $tap] {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
        rect $layer [expr {$x2 - $half}] $y1 [expr {$x2 + $half}] $y2
        set y [expr {$open eq "bottom" ? $y2 : $y1}]
        rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
    }
}
ring psubdiffcont psubdiff $ring_x1 [expr {$vss_top - 0.3}] $ring_x2 [expr {$n_top + 0.9}] bottom
ring nsubdiffcont nsubdiff $ring_x1 [expr {$p_bottom - 0.9}] $ring_x2 [expr {$vdd_bottom + 0.3}] top

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# track NET Y PINS X1 X2: one metal3 track with its stubs and via2s
proc track {net y pins {x1 ""} {x2 ""}} {
    set xs {}
    foreach pin $pins {
        lassign $pin x py
        lappend xs $x
        rect metal2 [expr {$x - 0.07}] [expr {min($y, $py)}] [expr {$x + 0.07}] [expr {max($y, $py)}]
        via2 $x $y
    }
    set xs [lsort -real $xs]
    if {$x1 eq ""} { set x1 [expr {[lindex $xs 0] - 0.2}] }
    if {$x2 eq ""} { set x2 [expr {max([lindex $xs end] + 0.2, $x1 + 0.7)}] }
    rect metal3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.5} { rect metal2 $a [expr {$y - 0.185}] $b [expr {$y + 0.185}] }
    }
    return [list $y $x1 $x2]
}

# twist Y FIRST SECOND: mirrored nets on two tracks, FIRST on the lower track
# left of the axis and the upper one right of it, SECOND the other way. FIRST
# changes over on a metal2 jumper, SECOND on a metal4 bridge across it.
proc twist {y first second} {
    global pins track_of axis track_step
    set upper [expr {$y + $track_step}]
    foreach net [list $first $second] {
        set pins($net.left) {}
        set pins($net.right) {}
        foreach pin $pins($net) {
            if {[lindex $pin 0] < $axis} { lappend pins($net.left) $pin } else { lappend pins($net.right) $pin }
        }
        unset pins($net)
    }

    set jumper [expr {$axis - 0.4}]
    set a [track $first $y $pins($first.left) "" [expr {$jumper + 0.2}]]
    set b [track $first $upper $pins($first.right) [expr {$jumper - 0.2}] ""]
    via2 $jumper $y
    via2 $jumper $upper
    rect metal2 [expr {$jumper - 0.07}] $y [expr {$jumper + 0.07}] $upper
    set track_of($first) [list $y [lindex $a 1] [lindex $b 2]]

    set from [expr {$axis - 1.2}]
    set to [expr {$axis + 1.2}]
    set a [track $second $upper $pins($second.left) "" [expr {$from + 0.2}]]
    set b [track $second $y $pins($second.right) [expr {$to - 0.2}] ""]
    foreach {x yv} [list $from $upper $to $y] {
        square via3 $x $yv 0.16
        square metal3 $x $yv 0.2
        square metal4 $x $yv 0.2
    }
    rect metal4 [expr {$from - 0.2}] [expr {$upper - 0.2}] [expr {$to + 0.2}] [expr {$upper + 0.2}]
    rect metal4 [expr {$to - 0.2}] [expr {$y - 0.2}] [expr {$to + 0.2}] [expr {$upper + 0.2}]
    set track_of($second) [list $upper [lindex $a 1] [lindex $b 2]]
    unset pins($first.left) pins($first.right) pins($second.left) pins($second.right)
}

# Nets that switch with the latch cross the stubs of lup and ldn. Their tracks
# are extended so that they cover the same length either side of the axis
# over the reach of those stubs, because clb alone crossing two more stubs of
# ldn than of lup gave 1.2 mV of offset.
set balanced {clb good1 good2 spare2}
set reach 31.6

array set track_of {}
set shields {}
set index 0
foreach nets $tracks {
    set y [expr {$track_base + $index * $track_step}]
    set spans {}
    foreach net $nets {
        if {[string match twist:* $net]} {
            twist $y {*}[lrange [split $net :] 1 end]
            continue
        }
        if {[string match shield:* $net]} {
            lappend shields [list $y {*}[lrange [split $net :] 1 end]]
            continue
        }
        if {![info exists pins($net)]} { error "track net $net has no terminal" }
        set xs {}
        foreach pin $pins($net) { lappend xs [lindex $pin 0] }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {max([lindex $xs end] + 0.2, $x1 + 0.7)}]
        if {$net in $balanced} {
            set a [expr {max($x1, $axis - $reach)}]
            set b [expr {min($x2, $axis + $reach)}]
            if {$a < $b} {
                set x1 [expr {min($x1, 2 * $axis - $b)}]
                set x2 [expr {max($x2, 2 * $axis - $a)}]
            }
        }
        foreach span $spans {
            lassign $span other o1 o2
            if {$x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} { error "nets $net and $other overlap on track $index" }
        }
        lappend spans [list $net $x1 $x2]
        rect metal3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
        foreach pin $pins($net) {
            lassign $pin x py
            rect metal2 [expr {$x - 0.07}] [expr {min($y, $py)}] [expr {$x + 0.07}] [expr {max($y, $py)}]
            via2 $x $y
        }
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.5} { rect metal2 $a [expr {$y - 0.185}] $b [expr {$y + 0.185}] }
        }
        set track_of($net) [list $y $x1 $x2]
        unset pins($net)
    }
    incr index
}
foreach net [array names pins] {
    if {![string match strap_* $net]} { error "net $net has no track" }
}

# Shields span the nets they guard and drop to the VSS rail in the empty PMOS
# slot left of the latch, where no stub runs
set tie [expr {$axis - 8.4}]
foreach shield $shields {
    lassign $shield y first second
    set x1 [expr {min([lindex $track_of($first) 1], [lindex $track_of($second) 1])}]
    set x2 [expr {max([lindex $track_of($first) 2], [lindex $track_of($second) 2])}]
    rect metal3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    via2 $tie $y
    rect metal2 [expr {$tie - 0.07}] [expr {$vss_top - 0.3}] [expr {$tie + 0.07}] $y
}
via1 $tie [expr {$vss_top - 0.3}]

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports on their metal3 tracks, at each track's left end, and the
# supplies on their rails. The latch nets that benches probe are labelled too.
set order {VDD VSS CKR RACT VTH RIDL VLO UP DN DEC ALIVE}
set number 1
foreach net $order {
    switch $net {
        VDD { set y [expr {$vdd_bottom + 0.3}]; set x1 $left; set layer metal1 }
        VSS { set y [expr {$vss_top - 0.3}]; set x1 $left; set layer metal1 }
        default { lassign $track_of($net) y x1; set layer metal3 }
    }
    box values [u $x1] [u [expr {$y - 0.1}]] [u [expr {$x1 + 0.3}]] [u [expr {$y + 0.1}]]
    label $net c $layer
    port make $number
    incr number
}
foreach net {clb lup ldn dlp dln} {
    lassign $track_of($net) y x1
    box values [u $x1] [u [expr {$y - 0.1}]] [u [expr {$x1 + 0.3}]] [u [expr {$y + 0.1}]]
    label $net c metal3
}

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "sampler: [llength $nrow] NMOS slots, [llength $prow] PMOS slots, DRC errors $errors"
save sampler
gds write sampler
quit -noprompt
