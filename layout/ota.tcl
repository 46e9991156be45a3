# Timvra OTA layout, drawn with the kit's device generators and written to build/layout/ota.gds

# Devices as in the schematic: W is the total width and units > 1 splits a device into
# equal pieces for the common-centroid rows. Bodies go to the row's supply.
#   name     type   W     L    nf drain gate  source units
set devices {
    Mbias    nfet   2     1    1  ib    ib    vss   1
    Minp     nlvt   20    0.8  4  v1n   inp   tail  2
    Minn     nlvt   20    0.8  4  v1p   inn   tail  2
    Mtail    nfet   8     1    4  tail  ib    vss   1
    Mloadn   pfet   5     2    2  v1n   pfix  vdd   1
    Mloadp   pfet   5     2    2  v1p   pfix  vdd   1
    Mfixd    pfet   5     2    1  pfix  pfix  vdd   1
    Mfix     nfet   2     1    1  pfix  ib    vss   1
    Mcln     pfet   5     0.5  1  v1n   pcm   vdd   1
    Mclp     pfet   5     0.5  1  v1p   pcm   vdd   1
    Mcmd     pfet   5     0.5  1  pcm   pcm   vdd   1
    Mcm      nfet   2     1    1  pcm   ctrl  vss   1
    Moutp    plvt   14    1    4  outp  v1n   vdd   1
    Moutn    plvt   14    1    4  outn  v1p   vdd   1
    Msinkp   nfet   12    1    4  nsp   ib    vss   1
    Msinkn   nfet   12    1    4  nsn   ib    vss   1
    Mcasp    nfet   12    0.5  4  outp  ncas  nsp   1
    Mcasn    nfet   12    0.5  4  outn  ncas  nsn   1
    Mcasb    pfet   2.5   2    1  ncas  pfix  vdd   1
    Mcasd    nfet   0.42  4    1  ncas  ncas  vss   1
    Mzp      nnat   2.1   0.9  3  v1n   rzg   zcp   1
    Mzn      nnat   2.1   0.9  3  v1p   rzg   zcn   1
    Mrzr     plvt   0.875 1    1  rzs   rzs   vdd   1
    Mrzd     nnat   0.42  0.9  1  vdd   rzg   rzs   1
    Mrzs     nfet   1.125 1    1  rzsc  ib    vss   1
    Mrzsc    nfet   1.125 0.5  1  rzs   ncas  rzsc  1
    Mrzc     plvt   0.875 1    1  rzg   rzs   vdd   1
    Mrzg     nfet   0.75  1    1  rzgc  ib    vss   1
    Mrzgc    nfet   0.75  0.5  1  rzg   ncas  rzgc  1
    Mrzba    nfet   4.5   0.5  1  rzsc  difa  vss   1
    Mrzbb    nfet   4.5   0.5  1  rzsc  difb  vss   1
    Mrzga    nfet   1.9   0.5  1  rzgc  difa  vss   1
    Mrzgb    nfet   1.9   0.5  1  rzgc  difb  vss   1
    Msensp   nlvt   5     0.8  1  sena  senp  stail 1
    Msensn   nlvt   5     0.8  1  senb  senn  stail 1
    Mstail   nfet   1.6   1    1  stail ib    vss   1
    Mmira    plvt   4     1    1  sena  sena  vdd   1
    Mmirb    plvt   4     1    1  senb  senb  vdd   1
    Mcopa1   plvt   4     1    1  difa  sena  vdd   1
    Mcopa2   plvt   2     1    1  mira  sena  vdd   1
    Mcopb1   plvt   4     1    1  difb  senb  vdd   1
    Mcopb2   plvt   2     1    1  mirb  senb  vdd   1
    Mdioa    nfet   1     1    1  mira  mira  vss   1
    Mdiob    nfet   1     1    1  mirb  mirb  vss   1
    Msuba    nfet   4     1    1  difa  mirb  vss   1
    Msubb    nfet   4     1    1  difb  mira  vss   1
    Mdifa    nfet   1     0.5  1  difa  difa  vss   1
    Mdifb    nfet   1     0.5  1  difb  difb  vss   1
    Mtba     nfet   15    0.5  8  tail  difa  vss   4
    Mtbb     nfet   15    0.5  8  tail  difb  vss   4
    Mqa      nfet   3.5   0.5  2  qs    difa  vss   1
    Mqb      nfet   3.5   0.5  2  qs    difb  vss   1
    Mqc      nlvt   8     0.8  2  qb    vcm   qs    1
    Mqd      plvt   3     1    1  qb    qb    vdd   1
    Mlbn     plvt   6     1    2  v1n   qb    vdd   1
    Mlbp     plvt   6     1    2  v1p   qb    vdd   1
    Msbap    nfet   30    0.5  4  nsp   difa  vss   1
    Msbbp    nfet   30    0.5  4  nsp   difb  vss   1
    Msban    nfet   30    0.5  4  nsn   difa  vss   1
    Msbbn    nfet   30    0.5  4  nsn   difb  vss   1
    Mswpoen  nfet   0.42  0.15 1  crpo  phe   vcm   1
    Mswpoep  pfet   0.84  0.15 1  crpo  phe_b vcm   1
    Mswpoon  nfet   0.42  0.15 1  crpo  pho   outp  1
    Mswpoop  pfet   0.84  0.15 1  crpo  pho_b outp  1
    Mswpcen  nfet   0.42  0.15 1  crpc  phe   ib    1
    Mswpcep  pfet   0.84  0.15 1  crpc  phe_b ib    1
    Mswpcon  nfet   0.42  0.15 1  crpc  pho   ctrl  1
    Mswpcop  pfet   0.84  0.15 1  crpc  pho_b ctrl  1
    Mswnoen  nfet   0.42  0.15 1  crno  phe   vcm   1
    Mswnoep  pfet   0.84  0.15 1  crno  phe_b vcm   1
    Mswnoon  nfet   0.42  0.15 1  crno  pho   outn  1
    Mswnoop  pfet   0.84  0.15 1  crno  pho_b outn  1
    Mswncen  nfet   0.42  0.15 1  crnc  phe   ib    1
    Mswncep  pfet   0.84  0.15 1  crnc  phe_b ib    1
    Mswncon  nfet   0.42  0.15 1  crnc  pho   ctrl  1
    Mswncop  pfet   0.84  0.15 1  crnc  pho_b ctrl  1
    Mprecn   nfet   1     0.15 1  ctrl  pre   ib    1
    Mprecp   pfet   2     0.15 1  ib    pre_b ctrl  1
    Mprepn   nlvt   4     0.15 1  outp  pre   vcm   1
    Mprepp   plvt   16    0.35 2  vcm   pre_b outp  1
    Mprenn   nlvt   4     0.15 1  outn  pre   vcm   1
    Mprenp   plvt   16    0.35 2  vcm   pre_b outn  1
    Mprevp   plvt   4     0.35 1  v1ref pre_b v1n   1
    Mprewp   plvt   4     0.35 1  v1ref pre_b v1p   1
    Mpreda   nfet   1     0.15 1  difa  pre   vss   1
    Mpredb   nfet   1     0.15 1  difb  pre   vss   1
    Mv1rp    plvt   14    1    4  v1ref v1ref vdd   1
    Mv1rc    nfet   12    0.5  4  v1ref ncas  v1rc  1
    Mv1ron   nfet   2     0.15 1  v1rc  pre   v1rs  1
    Mv1rs    nfet   12    1    4  v1rs  ib    vss   1
}

# MIM capacitors: name, W, L, top plate, bottom plate, the side of the block and the row
# beside whose top the capacitor goes
set capacitors {
    Crp  5   5   crpc  crpo  left   1
    Csp  7   7   ctrl  outp  left   1
    Ccp  14  14  zcp   outp  left   4
    Crn  5   5   crnc  crno  right  1
    Csn  7   7   ctrl  outn  right  1
    Ccn  14  14  zcn   outn  right  4
}

set ports {vdd vss inp inn senp senn outp outn vcm ib phe phe_b pho pho_b pre pre_b}

# Rows from top to bottom, each centred on the block's axis and with the supply of its bodies.
# The half circuit of outp is on the left and that of outn on the right. A "dummy:NAME" is a
# unit of NAME with every terminal on the supply, and "gap:X" leaves X um free.
set rows {
    vdd {Mprepp Mswpcep Mswpcop Mswpoep Mswpoop Mprecp Mswnoop Mswnoep Mswncop Mswncep Mprenp}
    vss {Mprepn Mswpcen Mswpcon Mswpoen Mswpoon Mprecn Mswnoon Mswnoen Mswncon Mswncen Mprenn}
    vdd {Moutp Mlbn Mcln Mloadn Mprevp Mfixd Mcasb Mv1rp Mcmd Mqd Mprewp Mloadp Mclp Mlbp Moutn}
    vss {Mcasp Msinkp Msbap Msbbp Mv1rc Mv1ron Mv1rs Msbbn Msban Msinkn Mcasn}
    vss {Mzp Mqa dummy:Minp Minp Minn Minn Minp dummy:Minp Mqb Mqc Mzn}
    vss {dummy:Mtba Mtba Mtbb Mtba Mtbb Mtail Mtbb Mtba Mtbb Mtba dummy:Mtba}
    vdd {Mmira Mcopa1 Mcopa2 Mcopb2 Mcopb1 Mmirb Mrzr Mrzc}
    vss {Mbias Mfix Mdioa Msuba Mdifa Mpreda Msensp Mstail Msensn Mpredb Mdifb Msubb Mdiob Mcm Mcasd}
    vss {Mrzs Mrzsc Mrzg Mrzgc Mrzba Mrzga Mrzgb Mrzbb gap:2 Mrzd}
}

# Vertical trunks beside the rows, listed from the rows outward. Every net that leaves its
# row's channel, reaches a capacitor or is a port has one.
set trunks(left) {
    v1n outp zcp inp senp sena mira difa tail crpo crpc ctrl vcm phe pho pre ib pfix vss
}
set trunks(right) {
    v1p outn zcn inn senn senb mirb difb qb crno crnc phe_b pho_b pre_b v1ref ncas pcm rzs rzg vdd
}

array set generator {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    nnat sky130_fd_pr__nfet_03v3_nvt
}

# Gate contact offset beyond the diffusion, and diffusion contact to gate, as the kit draws them
array set gate_contact {nfet 0.275 nlvt 0.275 nnat 0.275 pfet 0.32 plvt 0.32}
set contact_to_gate 0.145

set device_gap 1.0
set track_pitch 0.8
set trunk_pitch 1.0

# Channel tracks and drops are drawn narrow, since no signal current is above a few hundred uA.
# Trunks stay as wide as their via pads, which would otherwise leave notches under 0.3 um.
set track_width 0.2
set drop_width 0.3
set trunk_width 0.4

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts are painted after every wire, so that no later metal lands on a contact.
set cuts {}
proc via {level x y} {
    global cuts
    switch $level {
        1 { square m1 $x $y 0.16; square m2 $x $y 0.16; lappend cuts [list via1 $x $y 0.13] }
        2 { square m2 $x $y 0.2; square m3 $x $y 0.2; lappend cuts [list via2 $x $y 0.14] }
        3 { square m3 $x $y 0.22; square m4 $x $y 0.22; lappend cuts [list via3 $x $y 0.16] }
    }
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Generator cell with its left side at x and the bottom of its guard ring at ybase.
# Returns its centre and size.
proc place {instance type finger_width length fingers x ybase} {
    global generator
    box values 0 0 0 0
    magic::gencell sky130::$generator($type) $instance w $finger_width l $length nf $fingers \
        guard 1 viagb 100
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / 2.0}]
    set ring_half_height [expr {($y1 + $y2) / 2.0}]
    set dx [grid [expr {$x + $half_width - ($x1 + $x2) / 2.0}]]
    set dy [grid [expr {$ybase + $ring_half_height - ($y1 + $y2) / 2.0}]]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
    return [list [grid [expr {$x + $half_width}]] [grid [expr {$ybase + $ring_half_height}]] \
        [expr {2 * $half_width}] [expr {$y2 - $y1}]]
}

# Finger straps of one device. Returns its stubs as {net x y}, each a via2 on metal2
# that the channel below reaches with a metal3 drop.
proc strap {type xc yc finger_width length fingers drain gate source} {
    global gate_contact contact_to_gate
    set pitch [expr {$length + 2 * $contact_to_gate}]
    set gate_y [expr {$yc + $finger_width / 2.0 + $gate_contact($type)}]
    set first [expr {$xc - $fingers * $pitch / 2.0}]
    set stubs {}
    if {$fingers == 1} {
        set drain_x [expr {$first - 0.55}]
        set source_x [expr {$first + $pitch + 0.55}]
        hwire m1 $first $drain_x $yc 0.23
        hwire m1 [expr {$first + $pitch}] $source_x $yc 0.23
        via 1 $drain_x $yc
        via 1 $source_x $yc
        lappend stubs [list $drain $drain_x $yc] [list $source $source_x $yc]
        set gate_x $xc

        # the unused lower gate contact of a short gate is below the metal1 minimum area
        hwire m1 [expr {$xc - 0.105}] [expr {$xc + 0.105}] [expr {2 * $yc - $gate_y}] 0.23
    } else {
        set drain_y [expr {$yc + 0.5}]
        set source_y [expr {$yc - 0.5}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$first + $k * $pitch}]
            if {$k % 2 == 0} { via 1 $x $drain_y } else { via 1 $x $source_y }
        }
        set last [expr {$first + $fingers * $pitch}]
        hwire m2 $first $last $drain_y 0.32
        hwire m2 $first $last $source_y 0.32
        set gate_x [expr {$first + 2 * $pitch}]
        hwire m1 [expr {$first + $pitch / 2.0}] [expr {max($last - $pitch / 2.0, $gate_x)}] $gate_y 0.23
        hwire m1 [expr {$first + $pitch / 2.0}] [expr {$last - $pitch / 2.0}] [expr {2 * $yc - $gate_y}] 0.23

        # short fingers are too close for three metal3 drops, so the source strap leaves sideways
        set source_x [expr {$first + $pitch}]
        if {$pitch < 0.7} {
            set source_x [expr {$last + 0.75}]
            hwire m2 $last $source_x $source_y 0.32
        }
        lappend stubs [list $drain $first $drain_y] [list $source $source_x $source_y]
    }
    set gate_via_y [expr {$gate_y + 0.1}]
    vwire m1 $gate_x $gate_y $gate_via_y 0.23
    via 1 $gate_x $gate_via_y
    lappend stubs [list $gate $gate_x $gate_via_y]
    return $stubs
}

load ota -force
units microns
snap internal
drc off

# Device table lookup
foreach {name type width length fingers drain gate source units} $devices {
    set device($name) [list $type $width $length $fingers $drain $gate $source $units]
    set used($name) 0
}

# Rows and their channels
set ytop 0.0
set row_index 0
foreach {supply entries} $rows {
    incr row_index

    # devices in a row first, so that every ring bottom sits on one line
    set x 0.0
    set placed {}
    set ybase [expr {$ytop - 40.0}]
    set row_top -1e9
    set row_bottom 1e9
    foreach entry $entries {
        if {[string match gap:* $entry]} {
            set x [expr {$x + [string range $entry 4 end]}]
            continue
        }
        set name $entry
        set terminals {}
        if {[string match dummy:* $entry]} {
            set name [string range $entry 6 end]
            set instance "dummy_${row_index}_[llength $placed]"
            set terminals [list $supply $supply $supply]
        } else {
            set instance "$name"
            if {[incr used($name)] > 1} { append instance "_$used($name)" }
        }
        lassign $device($name) type width length fingers drain gate source units
        if {$terminals eq {}} { set terminals [list $drain $gate $source] }
        set unit_fingers [expr {$fingers / $units}]
        set finger_width [expr {double($width) / $fingers}]
        lassign [place $instance $type $finger_width $length $unit_fingers $x $ybase] xc yc size_x size_y
        lappend placed [list $instance $type $xc $yc $finger_width $length $unit_fingers {*}$terminals]
        set row_top [expr {max($row_top, $yc + $size_y / 2.0)}]
        set row_bottom [expr {min($row_bottom, $yc - $size_y / 2.0)}]
        set x [expr {$x + $size_x + $device_gap}]
    }

    # then the row is centred and moved up against the channel above
    set row_width [expr {$x - $device_gap}]
    set shift [grid [expr {-$row_width / 2.0}]]
    set rise [grid [expr {$ytop - $row_top}]]
    foreach device_row $placed {
        select cell [lindex $device_row 0]
        move w [expr {-$shift}]
        move n $rise
    }
    select clear
    set ybase [expr {$ybase + $rise}]
    set row_bottom [expr {$row_bottom + $rise}]
    set row_left $shift
    set row_right [expr {$shift + $row_width}]
    set row_span($row_index) [list $ytop 0.0 [expr {max(-$row_left, $row_right) + 0.5}]]

    # wells of one row merged into one
    if {$supply eq "vdd"} {
        rect nwell [expr {$row_left - 0.5}] $row_bottom [expr {$row_right + 0.5}] $ytop
    }

    # straps, ring taps and the supply rail on the ring bottoms
    set stubs {}
    foreach device_row $placed {
        lassign $device_row instance type xc yc finger_width length fingers drain gate source
        set xc [expr {$xc + $shift}]
        set yc [expr {$yc + $rise}]
        lappend stubs {*}[strap $type $xc $yc $finger_width $length $fingers $drain $gate $source]
        via 1 $xc $ybase
    }

    # tracks of the nets with the most drops nearest the row, the supply rail first
    set counts [dict create]
    foreach stub $stubs {
        if {[lindex $stub 0] ne $supply} { dict incr counts [lindex $stub 0] }
    }
    set channel_nets [list $supply]
    foreach net [lsort -decreasing -integer -index 1 [lmap {net count} $counts {list $net $count}]] {
        lappend channel_nets [lindex $net 0]
    }
    set track_y($row_index,$supply) $ybase
    set track_low($row_index,$supply) [expr {$row_left - 0.5}]
    set track_high($row_index,$supply) [expr {$row_right + 0.5}]
    foreach net [lrange $channel_nets 1 end] {
        set track_y($row_index,$net) [expr {$ybase - 0.2 - $track_pitch * [lsearch -exact $channel_nets $net]}]
        set track_low($row_index,$net) 1e9
        set track_high($row_index,$net) -1e9
    }
    foreach stub $stubs {
        lassign $stub net sx sy
        set track_low($row_index,$net) [expr {min($track_low($row_index,$net), $sx)}]
        set track_high($row_index,$net) [expr {max($track_high($row_index,$net), $sx)}]
        set ty $track_y($row_index,$net)
        via 2 $sx $sy
        vwire m3 $sx $sy $ty $drop_width
        via 2 $sx $ty
    }
    set channel($row_index) $channel_nets
    set ytop [expr {$ybase - 0.2 - $track_pitch * [llength $channel_nets] - 1.0}]
    lset row_span($row_index) 1 $ytop
}
set row_count $row_index

# Capacitors in a column on each side, drawn at x = 0 and moved out once the trunks are placed.
# Those on the left are mirrored, so that on both sides the bottom plate's contact strip faces
# away from the trunks.
foreach net [concat $trunks(left) $trunks(right)] {
    if {[info exists trunk_low($net)]} { error "net $net has two trunks" }
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
}
proc reach {net y} {
    global trunk_low trunk_high
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}
set cap_top(left) 0.0
set cap_top(right) 0.0
foreach {name width length top bottom side row} $capacitors {
    set cap_y [expr {min($cap_top($side), [lindex $row_span($row) 0]) - $length - 4.0}]
    set cap_top($side) $cap_y
    box values 0 [grid $cap_y] 0 [grid $cap_y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length
    select cell $name
    if {$side eq "left"} { sideways }
    lassign [box values] x1 y1 x2 y2
    select clear
    set center_y [expr {($y1 + $y2) / 2.0}]
    set over_y [expr {$center_y + $length / 2.0 + 1.5}]
    set cap_place($name) [list $x1 $x2 $y1 $center_y $over_y]
    reach $top $center_y
    reach $bottom $over_y
}
for {set row_index 1} {$row_index <= $row_count} {incr row_index} {
    foreach net $channel($row_index) {
        if {[info exists trunk_low($net)]} { reach $net $track_y($row_index,$net) }
    }
}

# Trunk places. Each trunk goes as close to the rows beside it as the trunks already placed
# allow, so that a net of the narrow rows does not run out past the widest one.
proc clearance {low high} {
    global row_span row_count
    set distance 0.0
    for {set row_index 1} {$row_index <= $row_count} {incr row_index} {
        lassign $row_span($row_index) top bottom half
        if {$bottom < $high && $top > $low} { set distance [expr {max($distance, $half)}] }
    }
    return $distance
}
foreach side {left right} direction {-1 1} {
    set beside {}
    foreach net $trunks($side) {
        if {$trunk_high($net) < $trunk_low($net)} { error "trunk $net reaches nothing" }
        set low [expr {$trunk_low($net) - 1.0}]
        set high [expr {$trunk_high($net) + 2.0}]
        set distance [expr {[clearance $low $high] + 2.0}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $beside {
                lassign $other other_distance other_low other_high
                if {$other_low < $high && $other_high > $low
                        && abs($distance - $other_distance) < $trunk_pitch - 0.001} {
                    set distance [expr {$other_distance + $trunk_pitch}]
                    set moved 1
                }
            }
        }
        lappend beside [list $distance $low $high]
        set trunk_x($net) [expr {$direction * $distance}]
    }
    set side_trunks($side) $beside
}

# Capacitors moved out past the rows and trunks at their height, then wired: the top plate
# straight to its trunk, the bottom plate from its contact strip over the top
foreach {name width length top bottom side row} $capacitors {
    set direction [expr {$side eq "left" ? -1 : 1}]
    lassign $cap_place($name) x1 x2 y1 center_y over_y
    set low [expr {$y1 - 1.0}]
    set high [expr {$over_y + 1.0}]
    set distance [expr {[clearance $low $high] + 3.0}]
    foreach other $side_trunks($side) {
        lassign $other other_distance other_low other_high
        if {$other_low < $high && $other_high > $low} {
            set distance [expr {max($distance, $other_distance + 3.0)}]
        }
    }
    set dx [grid [expr {$side eq "left" ? -$distance - $x2 : $distance - $x1}]]
    select cell $name
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    select clear
    set center_x [expr {($x1 + $x2) / 2.0 + $dx}]

    set plate_x [expr {$center_x - $direction * 0.73}]
    hwire m4 $plate_x $trunk_x($top) $center_y 0.6
    set strip_x [expr {$center_x + $direction * ($width / 2.0 + 0.67)}]
    vwire m4 $strip_x [expr {$center_y + $length / 2.0 - 0.2}] $over_y 0.48
    hwire m4 $strip_x $trunk_x($bottom) $over_y 0.6
    via 3 $trunk_x($top) $center_y
    via 3 $trunk_x($bottom) $over_y
}

# Channel tracks, out to their trunks
for {set row_index 1} {$row_index <= $row_count} {incr row_index} {
    set single {}
    foreach net $channel($row_index) {
        set ty $track_y($row_index,$net)
        set low $track_low($row_index,$net)
        set high $track_high($row_index,$net)
        if {[info exists trunk_x($net)]} {
            set low [expr {min($low, $trunk_x($net))}]
            set high [expr {max($high, $trunk_x($net))}]
            via 2 $trunk_x($net) $ty
        } else {
            lappend single $net
        }
        hwire m2 $low $high $ty [expr {$net eq [lindex $channel($row_index) 0] ? 0.32 : $track_width}]
    }
    foreach net $single {
        for {set other 1} {$other <= $row_count} {incr other} {
            if {$other != $row_index && [lsearch -exact $channel($other) $net] >= 0} {
                error "net $net leaves row $row_index and has no trunk"
            }
        }
    }
}

# Trunks, with the port labels at their top ends
foreach net [concat $trunks(left) $trunks(right)] {
    set top [expr {$trunk_high($net) + 1.0}]
    vwire m3 $trunk_x($net) $trunk_low($net) $top $trunk_width
}
foreach {cut x y half} [join $cuts] { square $cut $x $y $half }
set port_index 0
foreach net $ports {
    set top [expr {$trunk_high($net) + 1.0}]
    box values [grid [expr {$trunk_x($net) - 0.2}]] [grid [expr {$top - 0.4}]] \
        [grid [expr {$trunk_x($net) + 0.2}]] [grid [expr {$top + 0.2}]]
    label $net c metal3
    port make [incr port_index]
}

# Output
select top cell
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
