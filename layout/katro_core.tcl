# devices, one a line: name, kind, generator parameters, nets
# mos nets are drain gate source body, mim nets top bottom, the resistor's nets its two ends
set devices {
    {xc           mim   {w 23.4 l 23.4}            {vcap vss}}
    {xr           res   {l 19.6 segments 23}       {src vss}}
    {xcf          mim   {w 14 l 14}                {vf vss}}

    {xpo1         pfet  {w 8 l 4 nf 1}             {fold ifold vdd vdd}}
    {xpo2         pfet  {w 8 l 4 nf 1}             {fold ifold vdd vdd}}
    {xpo3         pfet  {w 8 l 4 nf 1}             {fold ifold vdd vdd}}
    {xpo4         pfet  {w 8 l 4 nf 1}             {fold ifold vdd vdd}}
    {xpd1         pfet  {w 8 l 4 nf 1}             {ifold ifold vdd vdd}}
    {xpd2         pfet  {w 8 l 4 nf 1}             {ifold ifold vdd vdd}}
    {xpo5         pfet  {w 8 l 4 nf 1}             {fold ifold vdd vdd}}
    {xpo6         pfet  {w 8 l 4 nf 1}             {fold ifold vdd vdd}}
    {xpo7         pfet  {w 8 l 4 nf 1}             {fold ifold vdd vdd}}
    {xpo8         pfet  {w 8 l 4 nf 1}             {fold ifold vdd vdd}}
    {xcg          pfet  {w 8 l 1 nf 1}             {ix vss fold fold}}
    {xn           nfet_isolated {w 5 l 0.5 nf 8}   {fold vcap src src}}

    {dummy_left   nfet  {w 0.5 l 0.15 nf 1}        {vss vss vss vss}}
    {xnfr         nfet  {w 2 l 0.15 nf 1}          {vf vf vr vss}}
    {xndr         nfet  {w 2 l 0.15 nf 1}          {vr vr vss vss}}
    {xnfa         nfet  {w 1 l 0.15 nf 1}          {vdd vf ix vss}}
    {xnda         nfet  {w 1 l 0.15 nf 1}          {ix ix vss vss}}
    {xnfb         nfet  {w 0.5 l 0.15 nf 1}        {vdd vf b vss}}
    {xndb         nfet  {w 0.5 l 0.15 nf 1}        {b b vss vss}}
    {dummy_right  nfet  {w 0.5 l 0.15 nf 1}        {vss vss vss vss}}
    {xng          nfet  {w 2 l 0.15 nf 2}          {b ix vss vss}}
    {xnh          nfet  {w 2 l 0.15 nf 4}          {c b vss vss}}
    {xnci         nfet  {w 0.42 l 2 nf 1}          {ix vf ii vss}}
    {xnpa         nfet  {w 1 l 0.5 nf 1}           {ix ga io vss}}
    {xnpv         nfet  {w 1 l 0.5 nf 1}           {vdd gv io vss}}
    {xnpd         nfet  {w 0.5 l 0.5 nf 1}         {ix gv ix vss}}

    {xpb1         pfet  {w 2 l 2 nf 1}             {ib1 ib1 vdd vdd}}
    {xpr          pfet  {w 2 l 2 nf 1}             {vf ib1 vdd vdd}}
    {xpb2         pfet  {w 2 l 2 nf 1}             {ib2 ib2 vdd vdd}}
    {xpl1a        pfet  {w 2 l 2 nf 1}             {b ib2 vdd vdd}}
    {xpl1b        pfet  {w 2 l 2 nf 1}             {b ib2 vdd vdd}}
    {xpl2         pfet  {w 2 l 1 nf 2}             {c ib2 vdd vdd}}
    {xinc_p       pfet  {w 0.84 l 0.15 nf 1}       {n1 c vdd vdd}}
    {xiup_p       pfet  {w 0.42 l 0.5 nf 1}        {up ga vdd vdd}}
    {xiub_p       pfet  {w 1.68 l 0.15 nf 1}       {upb up vdd vdd}}
    {xick_p       pfet  {w 0.42 l 0.5 nf 1}        {clk ga vdd vdd}}
    {xigv_p       pfet  {w 0.42 l 0.15 nf 1}       {gv n1 vf vdd}}
    {xiga_p       pfet  {w 0.84 l 0.15 nf 1}       {ga gv vf vdd}}

    {xinc_n       nfet  {w 0.42 l 0.15 nf 1}       {n1 c vss vss}}
    {xiup_n       nfet  {w 0.84 l 0.15 nf 1}       {up ga vss vss}}
    {xiub_n       nfet  {w 0.84 l 0.15 nf 1}       {upb up vss vss}}
    {xick_n       nfet  {w 1 l 0.15 nf 1}          {clk ga vss vss}}
    {xigv_n       nfet  {w 0.42 l 0.15 nf 1}       {gv n1 vss vss}}
    {xiga_n       nfet  {w 0.84 l 0.15 nf 1}       {ga gv vss vss}}

    {xpc          pfet  {w 2 l 0.5 nf 1}           {vcap upb ichg ichg}}
    {xpd          pfet  {w 2 l 0.5 nf 1}           {vss up ichg ichg}}
    {xnc          nfet  {w 1 l 0.5 nf 1}           {vcap upb sink vss}}
    {xnd          nfet  {w 1 l 0.5 nf 1}           {vdd up sink vss}}
    {xcas         nfet  {w 2 l 1 nf 1}             {sink ichg idis vss}}
    {xdum         nfet  {w 1 l 0.5 nf 1}           {vcap up vcap vss}}
}

# floorplan, bottom row first
set rows {
    {xc xr}
    {xpc xpd xnc xnd xdum xcas xn xcg}
    {xpo1 xpo2 xpo3 xpo4 xpd1 xpd2 xpo5 xpo6 xpo7 xpo8 xcf}
    {dummy_left xnfr xndr xnfa xnda xnfb xndb dummy_right xng xnh xnci xnpa xnpv xnpd xigv_n xigv_p xiga_p xiga_n xiup_n xiup_p xick_n xick_p}
    {xpb1 xpr xpb2 xpl1a xpl1b xpl2 xinc_p xinc_n xiub_p xiub_n}
}

set ports {vdd vss ichg idis io ii ifold ib1 ib2 isink clk}

# nets that swing rail to rail
set switching {up upb clk n1 ga gv}

# inner nets that benches probe by name
set probed {vcap ix up upb}

# the core's src port is the v-to-i source node
set aliases {isink src}

# grid in internal units of 5 nm
set um 200
set gap [expr {int(1.6 * $um)}]
set row_margin [expr {int(1.5 * $um)}]
set track_pitch [expr {int(1.4 * $um)}]
set track_width 80
set spine_pitch [expr {int(2.4 * $um)}]
set spine_width 100
set isolation_margin [expr {int(2.0 * $um)}]
set isolation_side [expr {int(6.5 * $um)}]

set generator {
    nfet sky130_fd_pr__nfet_01v8
    nfet_isolated sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8
    mim sky130_fd_pr__cap_mim_m3_1
    res sky130_fd_pr__res_high_po_0p35
}

file mkdir build/layout
cd build/layout
snap internal
drc off
load katro_core -silent
catch {cellname delete (UNNAMED)}

foreach device $devices {
    lassign $device name kind parameters nets
    dict set kind_of $name $kind
    dict set parameters_of $name $parameters
    dict set nets_of $name $nets
}

proc net_name {net} {
    global aliases
    if {[dict exists $aliases $net]} {return [dict get $aliases $net]}
    return $net
}

proc draw {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a channel stacks the quiet nets lowest, then the supplies, then the switching nets, so that
# no riser of a quiet net passes under a switching track
proc row_nets {row} {
    global kind_of nets_of switching
    set nets {}
    foreach name $row {
        set kind [dict get $kind_of $name]
        set device_nets [dict get $nets_of $name]
        if {$kind eq "res"} {
            set device_nets [list [lindex $device_nets 0] [lindex $device_nets 1]]
        }
        if {$kind eq "nfet_isolated"} {lappend device_nets vdd}
        foreach net $device_nets {
            set net [net_name $net]
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set quiet {}
    set supplies {}
    set switched {}
    foreach net $nets {
        if {$net in {vss vdd}} {
            lappend supplies $net
        } elseif {$net in $switching} {
            lappend switched $net
        } else {
            lappend quiet $net
        }
    }
    return [concat $quiet $supplies $switched]
}

# place the devices and size each row's channel

set y 0
set row_index 0
set right_edge 0
foreach row $rows {
    set x 0
    set row_top $y
    foreach name $row {
        set kind [dict get $kind_of $name]
        set parameters [dict get $parameters_of $name]
        set options {}
        switch $kind {
            res {
                set segments [dict get $parameters segments]
                set options [list l [dict get $parameters l] nx [expr {$segments + 2}] viagt 100]
            }
            mim {set options $parameters}
            default {set options [concat $parameters {viagt 100}]}
        }
        set base_x $x
        set base_y $y
        if {$kind eq "nfet_isolated"} {
            incr base_x $isolation_side
            incr base_y $isolation_margin
        }
        box $base_x $base_y $base_x $base_y
        magic::gencell sky130::[dict get $generator $kind] $name {*}$options
        select cell $name
        set bounds [box values]
        dict set bounds_of $name $bounds
        lassign $bounds x1 y1 x2 y2
        if {$kind eq "nfet_isolated"} {
            incr x2 $isolation_side
            incr y2 $isolation_margin
        }
        set x [expr {$x2 + $gap}]
        set row_top [expr {max($row_top, $y2)}]
    }
    set right_edge [expr {max($right_edge, $x)}]
    set nets [row_nets $row]
    set channel_base [expr {$row_top + $row_margin}]
    set track_index 0
    foreach net $nets {
        dict set track_y $row_index $net [expr {$channel_base + $track_index * $track_pitch + $track_width / 2}]
        incr track_index
    }
    dict set channel_nets $row_index $nets
    set y [expr {$channel_base + [llength $nets] * $track_pitch + $row_margin}]
    incr row_index
}
set layout_top $y

# read back the generated cells, in the project's layers

select top cell
writeall force

proc read_mag {file} {
    set layers {}
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $layers
}

proc read_uses {file} {
    set uses {}
    set handle [open $file]
    set name ""
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^use (\S+) +(\S+)} $line -> cell name]} {continue}
        if {[regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)} $line -> tx ty]} {
            dict set uses $name [list $tx $ty]
        }
    }
    close $handle
    return $uses
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc shifted {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# bounding box of the metal1 tiles that touch a rectangle
proc metal1_around {layers rect} {
    set result $rect
    foreach tile [dict get $layers metal1] {
        if {[overlaps $tile $rect]} {
            lassign $result x1 y1 x2 y2
            lassign $tile tx1 ty1 tx2 ty2
            set result [list [expr {min($x1, $tx1)}] [expr {min($y1, $ty1)}] [expr {max($x2, $tx2)}] [expr {max($y2, $ty2)}]]
        }
    }
    return $result
}

proc by_x {a b} {
    return [expr {[lindex $a 0] - [lindex $b 0]}]
}

set uses [read_uses katro_core.mag]
box 0 0 0 0

# via1 of 0.26 um with the 0.03 um extension of both metals along y
proc via1 {x y} {
    draw metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    draw metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    draw via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# a terminal is a net, an x, the y where its riser starts, and the riser's layer
set terminals {}
proc terminal {row net x y layer} {
    global terminals
    lappend terminals [list $row [net_name $net] $x $y $layer]
}

proc mos_terminals {row name kind nets layers dx dy} {
    lassign $nets drain gate source body
    set contact [expr {$kind eq "pfet" ? "pdiffc" : "ndiffc"}]
    set tap [expr {$kind eq "pfet" ? "nsubdiffcont" : "psubdiffcont"}]

    # source and drain stripes alternate, sources outermost
    set stripes [lsort -command by_x [lmap rect [dict get $layers $contact] {metal1_around $layers $rect}]]
    set index 0
    foreach stripe $stripes {
        lassign [shifted $stripe $dx $dy] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {$y2 - 32}]
        via1 $x $y
        terminal $row [expr {$index % 2 ? $drain : $source}] $x $y metal2
        incr index
    }
    set first_x [expr {[lindex [center [shifted [lindex $stripes 0] $dx $dy]] 0]}]
    set last_x [expr {[lindex [center [shifted [lindex $stripes end] $dx $dy]] 0]}]

    # gate contacts joined by a metal1 bar on each side, the bars linked and picked up beside the last stripe
    # narrow fingers get their contacts on alternate sides, so both bars are needed
    set gate_x [expr {$last_x + 150}]
    set bars {}
    foreach side {1 -1} {
        set pads {}
        foreach rect [dict get $layers polycont] {
            if {[lindex [center $rect] 1] * $side > 0} {lappend pads [shifted [metal1_around $layers $rect] $dx $dy]}
        }
        if {$pads eq ""} continue
        set pad_x1 [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 0}]]
        set pad_y1 [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 1}]]
        set pad_y2 [tcl::mathfunc::max {*}[lmap pad $pads {lindex $pad 3}]]
        draw metal1 $pad_x1 $pad_y1 [expr {$gate_x + 32}] $pad_y2
        lappend bars [expr {($pad_y1 + $pad_y2) / 2}]
    }
    set gate_y [lindex $bars 0]
    draw metal1 [expr {$gate_x - 32}] [expr {[tcl::mathfunc::min {*}$bars] - 26}] [expr {$gate_x + 32}] [expr {[tcl::mathfunc::max {*}$bars] + 26}]
    draw via1 [expr {$gate_x - 26}] [expr {$gate_y - 26}] [expr {$gate_x + 26}] [expr {$gate_y + 26}]
    draw metal2 [expr {$gate_x - 26}] [expr {$gate_y - 32}] [expr {$gate_x + 26}] [expr {$gate_y + 32}]
    terminal $row $gate $gate_x $gate_y metal2

    # guard ring, tied on its upper side
    set ring_top {}
    foreach rect [dict get $layers $tap] {
        if {$ring_top eq "" || [lindex [center $rect] 1] > [lindex [center $ring_top] 1]} {set ring_top $rect}
    }
    lassign [shifted [metal1_around $layers $ring_top] $dx $dy] rx1 ry1 rx2 ry2
    set ring_x [expr {$first_x - 88}]
    set ring_y [expr {($ry1 + $ry2) / 2}]
    draw metal1 [expr {$ring_x - 32}] [expr {$ring_y - 26}] [expr {$ring_x + 32}] [expr {$ring_y + 26}]
    draw via1 [expr {$ring_x - 26}] [expr {$ring_y - 26}] [expr {$ring_x + 26}] [expr {$ring_y + 26}]
    draw metal2 [expr {$ring_x - 26}] [expr {$ring_y - 32}] [expr {$ring_x + 26}] [expr {$ring_y + 32}]
    terminal $row $body $ring_x $ring_y metal2
}

proc mim_terminals {row nets layers dx dy} {
    lassign $nets top bottom
    set plate {}
    foreach rect [dict get $layers mimcapcontact] {set plate [shifted $rect $dx $dy]}
    lassign [center $plate] x y
    terminal $row $top $x $y metal4
    lassign [shifted [lindex [dict get $layers via3] 0] $dx $dy] x1 y1 x2 y2
    terminal $row $bottom [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] metal4
}

# the segments are joined in series by metal1 across alternate ends, the outer two are dummies
proc res_terminals {row nets segments layers dx dy} {
    lassign $nets first last
    set top {}
    set bottom {}
    foreach rect [dict get $layers xpolycontact] {
        set head [shifted [metal1_around $layers $rect] $dx $dy]
        if {[lindex [center $rect] 1] > 0} {lappend top $head} else {lappend bottom $head}
    }
    set top [lsort -command by_x $top]
    set bottom [lsort -command by_x $bottom]
    for {set i 1} {$i <= $segments} {incr i} {
        set heads [expr {$i % 2 ? $bottom : $top}]
        lassign [lindex $heads $i] ax1 ay1 ax2 ay2
        lassign [lindex $heads [expr {$i + 1}]] bx1 by1 bx2 by2
        set y [expr {($ay1 + $ay2) / 2}]
        draw metal1 $ax1 [expr {$y - 30}] $bx2 [expr {$y + 30}]
    }
    lassign [lindex $top 1] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    via1 $x [expr {$y2 - 32}]
    terminal $row $first $x [expr {$y2 - 32}] metal2

    # dummies and the guard ring on one riser each side
    set ring {}
    foreach rect [dict get $layers psubdiffcont] {
        if {$ring eq "" || [lindex [center $rect] 1] > [lindex [center $ring] 1]} {set ring $rect}
    }
    lassign [shifted [metal1_around $layers $ring] $dx $dy] rx1 ry1 rx2 ry2
    foreach index [list 0 [expr {$segments + 1}]] {
        lassign [lindex $bottom $index] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {$y1 + 32}]
        via1 $x $y
        lassign [lindex $top $index] x1 y1 x2 y2
        via1 $x [expr {$y2 - 32}]
        via1 $x [expr {($ry1 + $ry2) / 2}]
        terminal $row $last $x $y metal2
    }
}

# deep n-well under the isolated device, its n-well ring tapped on the upper side
proc isolation {row name bounds} {
    global um
    lassign $bounds x1 y1 x2 y2
    set margin [expr {int(1.5 * $um)}]
    set dx1 [expr {$x1 - $margin}]
    set dy1 [expr {$y1 - $margin}]
    set dx2 [expr {$x2 + $margin}]
    set dy2 [expr {$y2 + $margin}]
    draw dnwell $dx1 $dy1 $dx2 $dy2
    set outside 80
    set inside 206
    draw nwell [expr {$dx1 - $outside}] [expr {$dy1 - $outside}] [expr {$dx2 + $outside}] [expr {$dy1 + $inside}]
    draw nwell [expr {$dx1 - $outside}] [expr {$dy2 - $inside}] [expr {$dx2 + $outside}] [expr {$dy2 + $outside}]
    draw nwell [expr {$dx1 - $outside}] [expr {$dy1 - $outside}] [expr {$dx1 + $inside}] [expr {$dy2 + $outside}]
    draw nwell [expr {$dx2 - $inside}] [expr {$dy1 - $outside}] [expr {$dx2 + $outside}] [expr {$dy2 + $outside}]
    set y [expr {$dy2 - ($inside - $outside) / 2}]
    set tx1 [expr {$dx1 + 100}]
    set tx2 [expr {$dx2 - 100}]
    draw nsubdiff $tx1 [expr {$y - 50}] $tx2 [expr {$y + 50}]
    draw nsubdiffcont [expr {$tx1 + 30}] [expr {$y - 17}] [expr {$tx2 - 30}] [expr {$y + 17}]
    draw locali [expr {$tx1 + 14}] [expr {$y - 17}] [expr {$tx2 - 14}] [expr {$y + 17}]
    draw viali [expr {$tx1 + 50}] [expr {$y - 17}] [expr {$tx2 - 50}] [expr {$y + 17}]
    draw metal1 [expr {$tx1 + 30}] [expr {$y - 23}] [expr {$tx2 - 30}] [expr {$y + 23}]
    set x [expr {$tx1 + 60}]
    via1 $x $y
    terminal $row vdd $x $y metal2
}

set row_index 0
foreach row $rows {
    foreach name $row {
        set kind [dict get $kind_of $name]
        set nets [dict get $nets_of $name]
        set cell [instance list celldef $name]
        set layers [read_mag $cell.mag]
        lassign [dict get $uses $name] dx dy
        switch $kind {
            mim {mim_terminals $row_index $nets $layers $dx $dy}
            res {res_terminals $row_index $nets [dict get $parameters_of $name segments] $layers $dx $dy}
            nfet_isolated {
                mos_terminals $row_index $name nfet $nets $layers $dx $dy
                isolation $row_index $name [dict get $bounds_of $name]
            }
            default {mos_terminals $row_index $name $kind $nets $layers $dx $dy}
        }
    }
    incr row_index
}

# risers up to the channel tracks

set extent {}
foreach item $terminals {
    lassign $item row net x y layer
    set ty [dict get $track_y $row $net]
    if {$layer eq "metal2"} {
        draw metal2 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$ty + 37}]
        draw metal2 [expr {$x - 28}] [expr {$ty - 37}] [expr {$x + 28}] [expr {$ty + 37}]
        draw via2 [expr {$x - 28}] [expr {$ty - 28}] [expr {$x + 28}] [expr {$ty + 28}]
        set half 28
    } else {
        draw metal4 [expr {$x - 50}] $y [expr {$x + 50}] [expr {$ty + 40}]
        draw metal3 [expr {$x - 38}] [expr {$ty - 38}] [expr {$x + 38}] [expr {$ty + 38}]
        draw via3 [expr {$x - 32}] [expr {$ty - 32}] [expr {$x + 32}] [expr {$ty + 32}]
        set half 40
    }
    set key [list $row $net]
    if {![dict exists $extent $key]} {dict set extent $key [list $x $x]}
    lassign [dict get $extent $key] low high
    dict set extent $key [list [expr {min($low, $x - $half)}] [expr {max($high, $x + $half)}]]
}

# spines join a net's tracks across rows, each placed near the net's risers on a free column

dict for {key span} $extent {
    lassign $key row net
    dict lappend rows_of_net $net $row
}
set spines {}
foreach item $terminals {
    lassign $item row net x y layer
    if {$layer eq "metal4"} {lappend spines [list $x $y [dict get $track_y $row $net]]}
}

# the metal4 plates of the capacitors are kept clear of spines
set plates {}
dict for {name kind} $kind_of {
    if {$kind eq "mim"} {lappend plates [dict get $bounds_of $name]}
}
set spine_x {}
dict for {net indices} $rows_of_net {
    if {[llength $indices] < 2} {continue}
    set levels [lmap row $indices {dict get $track_y $row $net}]
    set low [expr {[tcl::mathfunc::min {*}$levels] - 40}]
    set high [expr {[tcl::mathfunc::max {*}$levels] + 40}]
    set xs [lsort -integer [lmap item $terminals {
        if {[lindex $item 1] ne $net} continue
        lindex $item 2
    }]]
    set start [lindex $xs [expr {[llength $xs] / 2}]]
    for {set try 0} {$try < 400} {incr try} {
        set step [expr {($try + 1) / 2 * ($try % 2 ? 1 : -1)}]
        set candidate [expr {$start + $step * $spine_pitch}]
        set free 1
        foreach spine $spines {
            lassign $spine sx slow shigh
            if {$slow < $high + 200 && $low - 200 < $shigh && abs($sx - $candidate) < $spine_pitch} {set free 0}
        }
        foreach plate $plates {
            lassign $plate px1 py1 px2 py2
            if {$py1 < $high + 200 && $low - 200 < $py2 && $px1 - $spine_pitch < $candidate && $candidate < $px2 + $spine_pitch} {set free 0}
        }
        if {$free} break
    }
    if {!$free} {error "no free column for the spine of $net"}
    lappend spines [list $candidate $low $high]
    dict set spine_x $net $candidate
    draw metal4 [expr {$candidate - $spine_width / 2}] $low [expr {$candidate + $spine_width / 2}] $high
}

# tracks, extended to their spines

dict for {key span} $extent {
    lassign $key row net
    lassign $span low high
    set ty [dict get $track_y $row $net]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set low [expr {min($low, $sx - 40)}]
        set high [expr {max($high, $sx + 40)}]
        draw via3 [expr {$sx - 32}] [expr {$ty - 32}] [expr {$sx + 32}] [expr {$ty + 32}]
        draw metal3 [expr {$sx - 40}] [expr {$ty - 40}] [expr {$sx + 40}] [expr {$ty + 40}]
    }
    if {$high - $low < 200} {set high [expr {$low + 200}]}
    draw metal3 [expr {$low - 12}] [expr {$ty - $track_width / 2}] [expr {$high + 12}] [expr {$ty + $track_width / 2}]
    dict set track_span $net [list [expr {$low - 12}] $ty]
}

# port labels on a track of each port, and names for the nets that benches probe

set port_index 1
foreach name [concat $ports $probed] {
    lassign [dict get $track_span [net_name $name]] x ty
    box $x [expr {$ty - $track_width / 2}] [expr {$x + 80}] [expr {$ty + $track_width / 2}]
    label $name c metal3
    if {$name in $ports} {
        port make $port_index
        incr port_index
    }
}

select top cell
writeall force
quit -noprompt
