set top cml_div23
set gds build/gds/cml_div23.gds

# HELPERS
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 on a vertical source or drain stripe
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# via1 on a pad that is wider than tall
proc via1_flat {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc column {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.18}] [expr {$x + 0.13}] [expr {$y2 + 0.18}]
}

proc track {y x1 x2} {
    if {$x2 - $x1 < 1.0} { set x2 [expr {$x1 + 1.0}] }
    rect m3 [expr {$x1 - 0.19}] [expr {$y - 0.165}] [expr {$x2 + 0.19}] [expr {$y + 0.165}]
}

# m2 column from a terminal to its m3 track
proc strap {x y track_y} {
    column $x $y $track_y
    via2 $x $track_y
}

# psc or nsc row with li and m1 over it
proc tap {contact diffusion x1 x2 y} {
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# DEVICE CELLS
# Each kit generator draws into its own cell, centred on the origin.
proc device {name generator args} {
    global top bbox
    set cell ${top}_$name
    load $cell -force
    set parameters [dict merge [sky130::${generator}_defaults] $args]
    sky130::${generator}_draw $parameters
    select top cell
    set bbox($cell) [box values]
    if {![catch {property FIXED_BBOX} fixed] && [llength $fixed] == 4} {
        set bbox($cell) $fixed
    }
    return $cell
}

proc place {cell x y {orient 0}} {
    global bbox
    lassign $bbox($cell) llx lly urx ury
    set dx [expr {round($x * 200)}]
    set dy [expr {round($y * 200)}]
    switch -- $orient {
        0 { box position [expr {$dx + $llx}] [expr {$dy + $lly}] }
        90 { box position [expr {$dx - $ury}] [expr {$dy + $llx}] }
        180 { box position [expr {$dx - $urx}] [expr {$dy - $ury}] }
    }
    getcell $cell $orient
}

set mos {nf 1 guard 0 topc 1 botc 0 full_metal 1}
foreach w {4 6 8 12} {
    device nlvt_$w sky130_fd_pr__nfet_01v8_lvt w $w l 0.15 {*}$mos
}
device nlvt_10x2 sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 2 guard 0 topc 1 botc 1 full_metal 1
foreach w {0.5 0.84 1.5 3 4.5} {
    device n_[string map {. p} $w] sky130_fd_pr__nfet_01v8 w $w l 0.15 {*}$mos
}
foreach w {1 1.5 3 9} {
    device p_[string map {. p} $w] sky130_fd_pr__pfet_01v8 w $w l 0.15 {*}$mos
}
device tail sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 16 guard 0 topc 0 botc 1 full_metal 1
device mirror sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 0 botc 1 full_metal 1
device load sky130_fd_pr__res_high_po_0p69 l 1.45 guard 0
device bias sky130_fd_pr__res_high_po_0p35 l 12.5 guard 0
device coupling sky130_fd_pr__cap_mim_m3_1 w 6 l 6 bconnect 0

load $top -force
box 0 0 0 0

# FLOORPLAN
# Device bottoms sit on y = 0. Sources and drains drop to the lower channel,
# gates rise to the upper channel, and nets that are both pass the row in a gap.
set pitch 1.6
set lower {}
for {set k 0} {$k < 15} {incr k} {
    lappend lower b$k [expr {-1.4 - 0.8 * $k}]
}
set upper {}
for {set k 0} {$k < 16} {incr k} {
    lappend upper t$k [expr {13.8 + 0.8 * $k}] c$k [expr {8.0 + 0.8 * $k}]
}
lappend upper k0 4.6 k1 5.4 k2 7.6 k3 3.8
set load_y 29.2
set vdd_y 31.0
set tap_y -0.8

# terminals of each net: x and either pass or {y low|high}
array set taps {}
proc tie {net x where} {
    global taps
    lappend taps($net) [list $x $where]
}

# one transistor: its cell, centre x, width, kind and the nets of the left and
# right stripes and of the gate
proc fet {cell x w kind left right gate {fingers 1}} {
    global tap_y
    set offset [expr {$fingers == 2 ? 0.0 : $kind eq "p" ? 0.18 : 0.155}]
    place $cell $x [expr {$w / 2.0 + $offset}]
    set gate_y [expr {$w + 0.75}]
    # The generator contacts the two fingers at opposite ends, so a poly strap
    # carries the left finger to the top contact and its own pad is widened.
    if {$fingers == 2} {
        rect poly [expr {$x - 0.315}] [expr {$w + 0.11}] [expr {$x + 0.155}] [expr {$w + 0.26}]
        rect m1 [expr {$x - 0.6}] -0.39 [expr {$x - 0.095}] -0.16
        rect m1 [expr {$x - 0.145}] [expr {$w + 0.16}] [expr {$x + 0.385}] [expr {$w + 0.39}]
    }
    rect m1 [expr {$x - 0.145}] [expr {$w + 0.3}] [expr {$x + 0.145}] [expr {$gate_y}]
    via1_flat $x $gate_y
    tie $gate $x [list $gate_y high]
    set spacing [expr {$fingers == 2 ? 0.48 : 0.44}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$x + ($k - $fingers / 2.0) * $spacing}]
        set net [expr {$k % 2 ? $right : $left}]
        if {$net in {vss vdd}} {
            rect m1 [expr {$sx - 0.115}] $tap_y [expr {$sx + 0.115}] 0.2
        } elseif {$net eq "vdd_routed"} {
            via1 $sx 0.18
            tie vdd $sx {0.18 low}
        } else {
            via1 $sx 0.18
            tie $net $sx {0.18 low}
        }
    }
}

# CML LATCHES
# Mirrored about the latch centre: clock pair outside, data pair, regeneration
# pair in the middle. The loads sit over the gaps where the outputs cross.
proc latch {start clk1 clk2 in1 in2 out1 out2 source hold tail} {
    global pitch
    set devices [list \
        0 nlvt_8 $tail $source $clk1 \
        1 nlvt_6 $source $out1 $in1 \
        2 nlvt_4 $out1 $hold $out2 \
        3 nlvt_4 $hold $out2 $out1 \
        4 nlvt_6 $out2 $source $in2 \
        5 nlvt_8 $hold $tail $clk2]
    foreach {index cell left right gate} $devices {
        set w [string range $cell 5 end]
        fet cml_div23_$cell [expr {$start + $index * $pitch}] $w n $left $right $gate
    }
    foreach net [list $out1 $out2] gap {1.5 3.5} {
        set x [expr {$start + $gap * $pitch}]
        tie $net $x pass
    }
}

# T master, T slave, M master, M slave
set start(D) 0.0
set start(C) 14.4
set start(A) 28.8
set start(B) 44.8
latch $start(B) in_p in_n xp xn tn tp sB hB tB
latch $start(A) in_n in_p tn tp xn xp sA hA tA
latch $start(D) in_p in_n yp yn mn mp sD hD tD
latch $start(C) in_n in_p tp tn yn yp sC hC tC

# swallow path of the T master and mod_in path of the M master
fet cml_div23_nlvt_10x2 [expr {$start(A) + 6 * $pitch}] 10 n fa xp mp 2
fet cml_div23_nlvt_10x2 [expr {$start(A) + 7 * $pitch}] 10 n sA fa p 2
fet cml_div23_nlvt_12 [expr {$start(C) + 6 * $pitch}] 12 n yp sC mod_inb

# TAILS AND MIRROR
set tail_y -7.555
foreach latch {D C A B} centre {4.79 19.19 33.59 49.59} {
    place cml_div23_tail $centre $tail_y
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {$centre - 6.32 + 0.79 * $k}]
        if {$k % 2} {
            via1 $x -6.58
            tie t$latch $x {-6.58 low}
        } else {
            via1 $x -7.4
        }
    }
}
place cml_div23_mirror -4.0 $tail_y
via1 -4.395 -7.4
rect m1 -4.0 -8.79 -3.49 -8.3
rect m1 -4.8 -8.79 56.2 -8.56
rect m2 -6.63 -7.58 56.2 -7.22
tap psc psd -6.7 56.1 -9.4

# CONVERTER AND MOD_OUT FLOP
# The converter inverters sit in pairs, each pfet in its own n-well with a tap
# beside it and a routed vdd, and the two drains of a pair are joined on m2
# right at the row, to keep ki, ka, kb and out short.
proc island {x w} {
    rect nwell [expr {$x - 0.6}] -0.25 [expr {$x + 1.4}] [expr {$w + 0.5}]
    set tap_x [expr {$x + 0.95}]
    rect nsc [expr {$tap_x - 0.085}] 0.3 [expr {$tap_x + 0.085}] [expr {$w - 0.3}]
    rect li [expr {$tap_x - 0.085}] 0.22 [expr {$tap_x + 0.085}] [expr {$w - 0.22}]
    rect nsd [expr {$tap_x - 0.205}] 0.18 [expr {$tap_x + 0.205}] [expr {$w - 0.18}]
    rect mcon [expr {$tap_x - 0.085}] 0.3 [expr {$tap_x + 0.085}] [expr {$w - 0.3}]
    rect m1 [expr {$tap_x - 0.115}] 0.24 [expr {$tap_x + 0.115}] [expr {$w - 0.24}]
    rect m1 [expr {$x + 0.22}] [expr {$w / 2.0 - 0.25}] $tap_x [expr {$w / 2.0 + 0.25}]
}

set cmos {
    n_4p5 n vss ka ki
    p_9 island ka vdd ki
    n_3 n vss kb ka
    p_3 island kb vdd ka
    n_1p5 n vss out kb
    p_3 island out vdd kb
    n_0p84 n vss qw out
    p_1 island qy vdd out
    n_0p84 n qz qb out
    p_1p5 p qx qu out
    p_1p5 island qu vdd mod_in
    n_0p84 n vss qx mod_in
    n_0p84 n qw qy qx
    n_0p84 n vss qz qy
    p_1 island qb vdd qy
    n_1p5 n vss mod_out qb
    p_3 island mod_out vdd qb
    n_0p5 n vss mod_inb mod_in
    p_1 island mod_inb vdd mod_in
}
set x 57.6
foreach {cell kind left right gate} $cmos {
    set w [string map {p .} [string range $cell 2 end]]
    if {$kind eq "island"} {
        island $x $w
        fet cml_div23_$cell $x $w p $left vdd_routed $gate
    } else {
        fet cml_div23_$cell $x $w $kind $left $right $gate
    }
    set x [expr {$x + 2.4}]
}

# the flop's clocked pfet shares the n-well of the pfet beside it
rect nwell 78.6 -0.25 81.0 2.0
foreach net {ka kb out qx qy qb mod_inb} x {58.8 63.6 68.4 85.2 87.6 92.4 99.6} {
    tie $net $x pass
}

# routed vdd of the n-wells, up to the rail at the right edge
tie vdd 105.0 [list $vdd_y low]

# LOADS, BIAS RESISTOR, COUPLING CAPACITOR
foreach latch {D C A B} outputs {{mn mp} {yn yp} {xn xp} {tn tp}} {
    foreach gap {1.5 3.5} net $outputs {
        set x [expr {$start($latch) + $gap * $pitch}]
        place cml_div23_load $x $load_y
        via1 $x 26.9
        tie $net $x {26.9 high}
    }
}
rect m1 -1.0 [expr {$vdd_y - 0.3}] 105.2 [expr {$vdd_y + 0.3}]

# The 28 kohm bias resistor is drawn as two 12.5 um halves joined at the top.
foreach x {60.0 62.4} net {ki ka} {
    place cml_div23_bias $x 19.25
    via1 $x 12.0
    tie $net $x {12.0 high}
}
rect m1 59.875 26.2 62.525 26.8

# Turned over so that the top plate's m4 leaves on the side away from the
# bottom plate's own m4 strip.
set cap_x 60.0
set cap_y 15.2
place cml_div23_coupling $cap_x $cap_y 180
rect m4 [expr {$cap_x + 3.3}] [expr {$cap_y - 0.4}] [expr {$cap_x + 5.9}] [expr {$cap_y + 0.4}]
rect m3 [expr {$cap_x + 5.3}] [expr {$cap_y - 0.25}] [expr {$cap_x + 6.6}] [expr {$cap_y + 0.25}]
box [um [expr {$cap_x + 5.44}]] [um [expr {$cap_y - 0.16}]] [um [expr {$cap_x + 5.76}]] [um [expr {$cap_y + 0.16}]]
sky130::via3_draw
via2 [expr {$cap_x + 6.2}] $cap_y
tie ki [expr {$cap_x + 6.2}] [list $cap_y high]
set tp_y [dict get $upper t0]
rect m3 [expr {$start(B) + 5.6}] [expr {$tp_y - 0.165}] [expr {$cap_x - 3.6}] [expr {$tp_y + 0.165}]

# TRACKS
# net, lower and upper track; nets whose spans do not meet share a track.
# Every clock and latch output track over the latches has a free track on
# each side. At the 0.47 um gap the T master and T slave outputs coupled
# through about 2 fF each, and the extracted cell lost the divide-by-3 cycle.
set routes {
    xn b0 t6  xp b1 t4  sB b2 -  hB b3 -  tB b5 -
    tn b0 t2  tp b1 t0  sA b2 -  hA b3 -  fa b4 -  tA b5 -
    mn b0 t14  mp b1 t12  sD b2 -  hD b3 -  tD b5 -
    yn b0 t6  yp b1 t4  sC b2 -  hC b3 -  tC b5 -
    in_p - t8  in_n - t10  p - t14
    ka link k1  kb link k0  out link k3  vdd b6 -  ki - k2
    qu b0 -  mod_out b0 -  mod_inb b1 t15  qx b2 c2  qz b3 -  qy b4 c4  qw b5 -
    qb b7 c6  mod_in - c0
}

foreach {net low high} $routes {
    set low_y [expr {$low eq "-" ? "" : $low eq "link" ? 0.18 : [dict get $lower $low]}]
    set high_y [expr {$high eq "-" ? "" : [dict get $upper $high]}]
    set lows {}
    set highs {}
    foreach item $taps($net) {
        lassign $item x where
        if {$where eq "pass"} {
            column $x $low_y $high_y
            if {$low ne "link"} { via2 $x $low_y }
            via2 $x $high_y
            lappend lows $x
            lappend highs $x
        } else {
            lassign $where y channel
            if {$channel eq "low"} {
                if {$low ne "link"} { strap $x $y $low_y }
                lappend lows $x
            } else {
                strap $x $y $high_y
                lappend highs $x
            }
        }
    }
    if {[llength $lows] && $low eq "link"} {
        rect m2 [expr {[tcl::mathfunc::min {*}$lows] - 0.13}] 0.0 [expr {[tcl::mathfunc::max {*}$lows] + 0.13}] 0.36
    } elseif {[llength $lows]} {
        set start_x($net) [tcl::mathfunc::min {*}$lows]
        set start_y($net) $low_y
        track $low_y $start_x($net) [tcl::mathfunc::max {*}$lows]
    }
    if {[llength $highs]} {
        set start_x($net) [tcl::mathfunc::min {*}$highs]
        set start_y($net) $high_y
        track $high_y $start_x($net) [tcl::mathfunc::max {*}$highs]
    }
}

# SUPPLIES
tap psc psd -6.7 99.0 $tap_y
column -6.5 -9.4 $tap_y
via1_flat -6.5 -9.4
via1_flat -6.5 $tap_y
via1_flat 105.0 $vdd_y

# PORTS
proc port {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
}
foreach net {in_p in_n p mod_in out mod_out} {
    port $net m3 $start_x($net) $start_y($net)
}
port ibias m1 -4.6 -8.675
port vdd m1 -0.8 $vdd_y
port vss m1 -2.0 $tap_y

gds write $gds
quit -noprompt
