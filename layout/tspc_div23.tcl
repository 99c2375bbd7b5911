# PLACEMENT GRID
# Gates sit on a 0.44 um pitch, so neighbouring devices of equal width share
# their source or drain column. Slot s is at x = x0 + 0.44 s.
set pitch 0.44
set x0 0.70
set width 14.20
set n_top 2.40     ;# top edge of every NMOS diffusion
set p_bottom 5.34  ;# bottom edge of every PMOS diffusion
set track_y0 2.85  ;# lowest channel track
set track_pitch 0.34
set vss_y 0.30
set vdd_y 8.94

# name, type, W, slot
set devices {
    MC1 p 0.42 0   MC2 n 0.42 0
    MA4 p 3 3      MA3 p 3 4      MA2 p 3 5      MA1 p 3 6
    MA7 n 1 3      MA6 n 1 4      MA5 n 1 5
    MA8 p 1.5 9    MA11 p 1.5 10
    MA9 n 1 8      MA10 n 1 9     MA13 n 1 10    MA12 n 1 11
    MA14 p 2 14    MB14 p 2 15    MA15 n 1 14    MB15 n 1 15
    MA16 p 3 18    MA17 n 1.5 18
    MB4 p 3 21     MB3 p 3 22     MB2 p 3 23     MB1 p 3 24
    MB7 n 1 21     MB6 n 1 22     MB5 n 1 23
    MB8 p 1.5 27   MB11 p 1.5 28
    MB9 n 1 26     MB10 n 1 27    MB13 n 1 28    MB12 n 1 29
}

# channel track of each net, counted up from the NMOS row
# Neighbouring gate contacts sit two tracks apart to keep their poly spacing.
set tracks {
    pb 0  clk 0  v1 1  mod_in 1  p 2  tb 2  v2 2  x1 3  ext 3  x2 3
    mb 4  u1 5  y1 5  u3 5  y2 5  t 6  out 3  mod_out 3
}

# gate contacts: slot, net
set gates {
    0 p     3 pb    4 mb    5 tb    6 clk
    8 x1    9 clk   10 y1   11 clk
    14 tb   15 mb   18 t
    21 ext  22 mod_in  23 t  24 clk
    26 x2   27 clk  28 y2   29 clk
}

# source and drain columns tied to the rails
set vdd_columns {0.5 4.5 9.5 14.5 17.5 22.5 27.5}
set vss_columns {0.5 3.5 9.5 14.5 17.5 21.5 27.5}

# source and drain columns taken into the channel: slot, row, net
set drops {
    -0.5 p pb    -0.5 n pb
    2.5 p u1     2.5 n v1     4.5 n v1     5.5 p u1     5.5 n x1     6.5 p x1
    7.5 n y1     8.5 p y1     10.5 p tb    11.5 n tb
    13.5 p t     13.5 n t     15.5 p mod_out  15.5 n mod_out  18.5 p out  18.5 n out
    20.5 p u3    20.5 n v2    22.5 n v2    23.5 p u3    23.5 n x2    24.5 p x2
    25.5 n y2    26.5 p y2    28.5 p mb    29.5 n mb
}

# port pads on metal1 for nets that only run in the channel
set port_pads {p 0.5 clk 12.5 mod_in 21.5 ext 21.5}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc slot_x {slot} {
    global pitch x0
    return [expr {$x0 + $pitch * $slot}]
}

proc track_y {net} {
    global track_y0 track_pitch tracks
    return [expr {$track_y0 + $track_pitch * [dict get $tracks $net]}]
}

proc via_li_m1 {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

load tspc_div23 -force

# DEVICES
# gencell puts the lower-left corner of the instance at the box. That corner
# lies outside the diffusion by the gate poly end (NMOS) or the nwell (PMOS).
set rows {}
foreach {name type w slot} $devices {
    set x [slot_x $slot]
    if {$type eq "p"} {
        set model sky130::sky130_fd_pr__pfet_01v8
        set center [expr {$p_bottom + $w / 2.0}]
        set margin 0.31
        set x_half 0.545
    } else {
        set model sky130::sky130_fd_pr__nfet_01v8
        set center [expr {$n_top - $w / 2.0}]
        set margin 0.13
        set x_half 0.365
    }
    box [um [expr {$x - $x_half}]] [um [expr {$center - $w / 2.0 - $margin}]] \
        [um [expr {$x - $x_half}]] [um [expr {$center - $w / 2.0 - $margin}]]
    magic::gencell $model $name w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0
    dict lappend rows $slot $type
}

# GATE POLY AND CONTACTS
set spans {}
foreach {slot net} $gates {
    set x [slot_x $slot]
    set y [track_y $net]
    set low [expr {"n" in [dict get $rows $slot] ? $n_top : $y - 0.165}]
    set high [expr {"p" in [dict get $rows $slot] ? $p_bottom : $y + 0.165}]
    rect poly [expr {$x - 0.075}] $low [expr {$x + 0.075}] $high
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    dict lappend spans $net $x
}

# CHANNEL DROPS
# out and mod_out have no channel track. Their PMOS and NMOS columns meet in
# one metal1 strap across the channel, at the height of track 3.
foreach {slot row net} $drops {
    set x [slot_x $slot]
    set y [track_y $net]
    if {$row eq "p"} {
        set contact [expr {$p_bottom + 0.145}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$contact + 0.145}]
    } else {
        set contact [expr {$n_top - 0.145}]
        rect metal1 [expr {$x - 0.115}] [expr {$contact - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
    via_li_m1 $x $contact
    if {$net ni {out mod_out}} {
        via_li_m1 $x $y
        dict lappend spans $net $x
    }
}

# PORT PADS
foreach {net slot} $port_pads {
    set x [slot_x $slot]
    set y [track_y $net]
    via_li_m1 $x $y
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.205}] [expr {$x + 0.115}] [expr {$y + 0.205}]
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    label $net c metal1
    dict lappend spans $net $x
}

# CHANNEL TRACKS
dict for {net xs} $spans {
    set y [track_y $net]
    set xs [lsort -real $xs]
    rect locali [expr {[lindex $xs 0] - 0.17}] [expr {$y - 0.085}] [expr {[lindex $xs end] + 0.17}] [expr {$y + 0.085}]
}

# RAILS AND TAPS
# vss is the only substrate tie of the cell.
rect nwell 0 [expr {$p_bottom - 0.35}] $width [expr {$vdd_y + 0.385}]
foreach {y tap contact} [list $vss_y psubdiff psubdiffcont $vdd_y nsubdiff nsubdiffcont] {
    rect $tap 0.20 [expr {$y - 0.205}] [expr {$width - 0.20}] [expr {$y + 0.205}]
    rect $contact 0.35 [expr {$y - 0.085}] [expr {$width - 0.35}] [expr {$y + 0.085}]
    rect locali 0.20 [expr {$y - 0.14}] [expr {$width - 0.20}] [expr {$y + 0.14}]
    rect viali 0.35 [expr {$y - 0.085}] [expr {$width - 0.35}] [expr {$y + 0.085}]
    rect metal1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
}
foreach slot $vdd_columns {
    set x [slot_x $slot]
    rect locali [expr {$x - 0.085}] [expr {$p_bottom + 0.2}] [expr {$x + 0.085}] $vdd_y
}
foreach slot $vss_columns {
    set x [slot_x $slot]
    rect locali [expr {$x - 0.085}] $vss_y [expr {$x + 0.085}] [expr {$n_top - 0.2}]
}

# PORT LABELS
foreach {net slot} {out 18.5 mod_out 15.5} {
    set x [slot_x $slot]
    set y [track_y $net]
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    label $net c metal1
}
foreach {net y} [list vdd $vdd_y vss $vss_y] {
    box [um 0.4] [um [expr {$y - 0.1}]] [um 0.6] [um [expr {$y + 0.1}]]
    label $net c metal1
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/tspc_div23.gds
quit -noprompt
