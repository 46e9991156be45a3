# Timvra OTA layout, drawn with the kit's device generators and written to build/layout/ota.gds

# Devices as in the schematic: W is the total width and units > 1 splits a device into
# equal pieces for the common-centroid rows. Bodies go to the row's supply.
#   name     type   W     L    nf drain gate  source units
set devices {
    Mbias    nfet   8     1    2  ib    ib    vss   1
    Minp     nlvt   20    0.8  4  v1n   inp   tail  2
    Minn     nlvt   20    0.8  4  v1p   inn   tail  2
    Mtail    nfet   16    1    4  tail  ib    vss   1
    Mloadn   pfet   10    2    2  v1n   pfix  vdd   1
    Mloadp   pfet   10    2    2  v1p   pfix  vdd   1
    Mfixd    pfet   5     2    1  pfix  pfix  vdd   1
    Mfix     nfet   2     1    1  pfix  ib    vss   1
    Mcln     pfet   10    0.5  2  v1n   pcm   vdd   1
    Mclp     pfet   10    0.5  2  v1p   pcm   vdd   1
    Mcmd     pfet   10    0.5  2  pcm   pcm   vdd   1
    Mcm      nfet   4     1    1  pcm   ctrl  vss   1
    Moutp    plvt   40    1    8  outp  v1n   vdd   1
    Moutn    plvt   40    1    8  outn  v1p   vdd   1
    Msinkp   nfet   32    1    8  nsp   ib    vss   1
    Msinkn   nfet   32    1    8  nsn   ib    vss   1
    Mcasp    nfet   32    0.5  8  outp  ncas  nsp   1
    Mcasn    nfet   32    0.5  8  outn  ncas  nsn   1
    Mcasb    pfet   5     2    1  ncas  pfix  vdd   1
    Mcasd    nfet   0.5   2    1  ncas  ncas  vss   1
    Mzp      nnat   10    0.9  5  v1n   rzg   zcp   1
    Mzn      nnat   10    0.9  5  v1p   rzg   zcn   1
    Mrzr     plvt   5     1    1  rzs   rzs   vdd   1
    Mrzd     nnat   2     0.9  1  vdd   rzg   rzs   1
    Mrzs     nfet   6     1    1  rzsc  ib    vss   1
    Mrzsc    nfet   6     0.5  1  rzs   ncas  rzsc  1
    Mrzc     plvt   5     1    1  rzg   rzs   vdd   1
    Mrzg     nfet   3.6   1    1  rzgc  ib    vss   1
    Mrzgc    nfet   3.6   0.5  1  rzg   ncas  rzgc  1
    Mrzba    nfet   6     0.5  1  rzsc  difa  vss   1
    Mrzbb    nfet   6     0.5  1  rzsc  difb  vss   1
    Mrzga    nfet   4     0.5  1  rzgc  difa  vss   1
    Mrzgb    nfet   4     0.5  1  rzgc  difb  vss   1
    Msensp   nlvt   5     0.8  1  sena  senp  stail 1
    Msensn   nlvt   5     0.8  1  senb  senn  stail 1
    Mstail   nfet   8     1    2  stail ib    vss   1
    Mmira    plvt   10    1    2  sena  sena  vdd   1
    Mmirb    plvt   10    1    2  senb  senb  vdd   1
    Mcopa1   plvt   5     1    1  difa  sena  vdd   1
    Mcopa2   plvt   5     1    1  mira  sena  vdd   1
    Mcopb1   plvt   5     1    1  difb  senb  vdd   1
    Mcopb2   plvt   5     1    1  mirb  senb  vdd   1
    Mdioa    nfet   2     1    1  mira  mira  vss   1
    Mdiob    nfet   2     1    1  mirb  mirb  vss   1
    Msuba    nfet   2.2   1    1  difa  mirb  vss   1
    Msubb    nfet   2.2   1    1  difb  mira  vss   1
    Mdifa    nfet   4     1    1  difa  difa  vss   1
    Mdifb    nfet   4     1    1  difb  difb  vss   1
    Mtba     nfet   64    1    8  tail  difa  vss   4
    Mtbb     nfet   64    1    8  tail  difb  vss   4
    Mqa      nfet   16    1    2  qs    difa  vss   1
    Mqb      nfet   16    1    2  qs    difb  vss   1
    Mqc      nlvt   10    0.8  2  qb    vcm   qs    1
    Mqd      plvt   8     1    1  qb    qb    vdd   1
    Mlbn     plvt   16    1    2  v1n   qb    vdd   1
    Mlbp     plvt   16    1    2  v1p   qb    vdd   1
    Msbap    nfet   48    0.5  4  nsp   difa  vss   1
    Msbbp    nfet   48    0.5  4  nsp   difb  vss   1
    Msban    nfet   48    0.5  4  nsn   difa  vss   1
    Msbbn    nfet   48    0.5  4  nsn   difb  vss   1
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
    Mv1rp    plvt   40    1    8  v1ref v1ref vdd   1
    Mv1rc    nfet   32    0.5  8  v1ref ncas  v1rc  1
    Mv1ron   nfet   4     0.15 1  v1rc  pre   v1rs  1
    Mv1rs    nfet   32    1    8  v1rs  ib    vss   1
}

# MIM capacitors: name, W, L, top plate, bottom plate, the side of the block and the row
# beside whose top the capacitor goes
set capacitors {
    Crp  5   5   crpc  crpo  left   1
    Csp  7   7   ctrl  outp  left   1
    Ccp  20  20  zcp   outp  left   4
    Crn  5   5   crnc  crno  right  1
    Csn  7   7   ctrl  outn  right  1
    Ccn  20  20  zcn   outn  right  4
}

set ports {vdd vss inp inn senp senn outp outn vcm ib phe phe_b pho pho_b pre pre_b}

# Nets of the two halves, the one on the left first. The block is drawn as a mirror image about
# x = 0 that swaps the nets of each pair, and every other net is shared by the halves.
set pairs {
    inp  inn
    senp senn
    v1n  v1p
    outp outn
    zcp  zcn
    nsp  nsn
    difa difb
    sena senb
    mira mirb
    crpo crno
    crpc crnc
}

# Rows from top to bottom, each with the supply of its bodies. A row is placed in slots that
# are symmetric about the block's axis, so the device in a slot faces the mirror of its
# neighbour across the axis, or shares its nets with it, or is the same common-centroid unit.
# A "dummy:NAME" is a unit of NAME with every terminal on the supply, and "gap:X" leaves X um
# free.
set rows {
    vdd {Mprepp Mswpcep Mswpcop Mswpoep Mswpoop Mprecp Mswnoop Mswnoep Mswncop Mswncep Mprenp}
    vss {Mprepn Mswpcen Mswpcon Mswpoen Mswpoon Mprecn Mswnoon Mswnoen Mswncon Mswncen Mprenn}
    vdd {Moutp Mlbn Mcln Mloadn Mprevp Mfixd Mcasb Mv1rp Mcmd Mqd Mprewp Mloadp Mclp Mlbp Moutn}
    vss {Mcasp Msinkp Msbap Msbbp Mv1rc Mv1ron Mv1rs Msban Msbbn Msinkn Mcasn}
    vss {Mzp Mqa Mqc dummy:Minp Minp Minn Minn Minp dummy:Minp dummy:Mqc Mqb Mzn}
    vss {dummy:Mtba Mtba Mtbb Mtba Mtbb Mtail Mtbb Mtba Mtbb Mtba dummy:Mtba}
    vdd {Mmira Mcopa1 Mcopa2 Mrzr Mrzc Mcopb2 Mcopb1 Mmirb}
    vss {Mbias Mfix Mdioa Msuba Mdifa Mpreda Msensp Mstail Msensn Mpredb Mdifb Msubb Mdiob Mcm Mcasd}
    vss {Mrzs Mrzsc Mrzba Mrzga gap:2 Mrzd gap:2 Mrzgb Mrzbb Mrzgc Mrzg}
}

# Vertical trunks of the left side, listed from the rows outward. The right side holds the
# mirror net of each at the same distance, so a shared net has a trunk on both sides and a net
# of a pair has one, on its own half. The vss trunk is kept between pre and ctrl, because the
# preset edge coupled into ctrl shifts the output common mode.
set trunks {
    tail v1n outp zcp vcm sena mira pre_b difa pre vss crpo crpc ctrl ib pfix qb v1ref ncas pcm
    rzs rzg vdd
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

proc mirror {net} {
    global partner
    if {[info exists partner($net)]} { return $partner($net) }
    return $net
}

proc shared {net} { return [expr {[mirror $net] eq $net}] }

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

# Finger straps of one device, drawn as the mirror image when side is -1. Returns its stubs
# as {net x y}, each a via2 on metal2 that the channel below reaches with a metal3 drop.
proc strap {type xc yc finger_width length fingers drain gate source side} {
    global gate_contact contact_to_gate
    set pitch [expr {$length + 2 * $contact_to_gate}]
    set gate_y [expr {$yc + $finger_width / 2.0 + $gate_contact($type)}]
    set first [expr {-$fingers * $pitch / 2.0}]
    set last [expr {-$first}]
    set at [list apply {{xc side offset} { expr {$xc + $side * $offset} }} $xc $side]
    set stubs {}
    if {$fingers == 1} {
        set drain_x [{*}$at [expr {$first - 0.55}]]
        set source_x [{*}$at [expr {$last + 0.55}]]
        hwire m1 [{*}$at $first] $drain_x $yc 0.23
        hwire m1 [{*}$at $last] $source_x $yc 0.23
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
            set x [{*}$at [expr {$first + $k * $pitch}]]
            if {$k % 2 == 0} { via 1 $x $drain_y } else { via 1 $x $source_y }
        }
        hwire m2 [{*}$at $first] [{*}$at $last] $drain_y 0.32
        hwire m2 [{*}$at $first] [{*}$at $last] $source_y 0.32
        set gate_offset [expr {$first + 2 * $pitch}]
        set gate_x [{*}$at $gate_offset]
        hwire m1 [{*}$at [expr {$first + $pitch / 2.0}]] \
            [{*}$at [expr {max($last - $pitch / 2.0, $gate_offset)}]] $gate_y 0.23
        hwire m1 [{*}$at [expr {$first + $pitch / 2.0}]] [{*}$at [expr {$last - $pitch / 2.0}]] \
            [expr {2 * $yc - $gate_y}] 0.23

        # short fingers are too close for three metal3 drops, so the source strap leaves sideways
        set source_x [{*}$at [expr {$first + $pitch}]]
        if {$pitch < 0.7} {
            set source_x [{*}$at [expr {$last + 0.75}]]
            hwire m2 [{*}$at $last] $source_x $source_y 0.32
        }
        lappend stubs [list $drain [{*}$at $first] $drain_y] [list $source $source_x $source_y]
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

# Table lookups
foreach {name type width length fingers drain gate source units} $devices {
    set device($name) [list $type $width $length $fingers $drain $gate $source $units]
    set used($name) 0
}
foreach {left right} $pairs {
    set partner($left) $right
    set partner($right) $left
}

# Pairs whose nets reach both halves of a row (the common-centroid rows, the sense subtractor).
# There each net of the pair gets a track of its own across the whole row, next to the devices,
# and joins its trunk on its own half only. The two tracks span the same width, so both nets
# keep equal lengths, and no net needs a second trunk or a bridge.
set row_index 0
foreach {supply entries} $rows {
    incr row_index
    set count [llength $entries]
    for {set k 0} {$k < $count} {incr k} {
        set entry [lindex $entries $k]
        if {![info exists device($entry)]} { continue }
        lassign $device($entry) type width length fingers drain gate source
        set half [expr {$k < $count - 1 - $k ? "left" : "right"}]
        foreach net [list $drain $gate $source] {
            set seen($row_index,$net,$half) 1
        }
    }
}
set row_count $row_index
foreach {left right} $pairs {
    set home($left) left
    set home($right) right
    for {set row_index 1} {$row_index <= $row_count} {incr row_index} {
        if {[info exists seen($row_index,$left,right)] || [info exists seen($row_index,$right,left)]} {
            lappend crossing($row_index) $left $right
            set crosses($row_index,$left) 1
            set crosses($row_index,$right) 1
        }
    }
}

# Track of a stub: a right-half stub counts for the mirror net, except on a crossing track
proc track_net {row_index net sx} {
    global crosses
    if {[info exists crosses($row_index,$net)] || $sx < 0.001} { return $net }
    return [mirror $net]
}

# Rows and their channels. Each net of the left half gets a track in the channel, and its
# mirror net uses the same track on the right half, so the two are drawn as mirror images.
set ytop 0.0
set row_index 0
foreach {supply entries} $rows {
    incr row_index

    # devices drawn apart first, to learn their widths. Magic moved the wrong one of two equal
    # generator cells that were drawn on top of each other.
    set ybase [expr {$ytop - 40.0}]
    set slots {}
    set x 1000.0
    foreach entry $entries {
        if {[string match gap:* $entry]} {
            lappend slots [list {} [string range $entry 4 end]]
            continue
        }
        set name $entry
        set terminals {}
        if {[string match dummy:* $entry]} {
            set name [string range $entry 6 end]
            set instance "dummy_${row_index}_[llength $slots]"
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
        set x [expr {$x + $size_x + 10.0}]
        lappend slots [list $instance $size_x $xc $yc $size_y $type $finger_width $length $unit_fingers $terminals]
    }

    # slots as wide as the wider of each mirrored pair, centred on the axis
    set count [llength $slots]
    set row_width [expr {$device_gap * ($count - 1)}]
    for {set k 0} {$k < $count} {incr k} {
        set slot_width($k) [expr {max([lindex $slots $k 1], [lindex $slots [expr {$count - 1 - $k}] 1])}]
        set row_width [expr {$row_width + $slot_width($k)}]
    }
    set x [expr {-$row_width / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set mirrored [expr {$count - 1 - $k}]
        if {$k < $mirrored} {
            set center($k) [grid [expr {$x + $slot_width($k) / 2.0}]]
        } elseif {$k == $mirrored} {
            set center($k) 0.0
        } else {
            set center($k) [expr {-$center($mirrored)}]
        }
        set x [expr {$x + $slot_width($k) + $device_gap}]
    }

    # then moved there and up against the channel above
    set row_top -1e9
    set row_bottom 1e9
    foreach slot $slots {
        lassign $slot instance size_x xc yc size_y
        if {$instance eq {}} { continue }
        set row_top [expr {max($row_top, $yc + $size_y / 2.0)}]
        set row_bottom [expr {min($row_bottom, $yc - $size_y / 2.0)}]
    }
    set rise [grid [expr {$ytop - $row_top}]]
    set placed {}
    for {set k 0} {$k < $count} {incr k} {
        set slot [lindex $slots $k]
        lassign $slot instance size_x xc yc size_y type finger_width length fingers terminals
        if {$instance eq {}} { continue }
        select cell $instance
        set dx [grid [expr {$center($k) - $xc}]]
        if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
        move n $rise
        set side [expr {$center($k) > 0.001 ? -1 : 1}]
        lappend placed [list $instance $type [expr {$xc + $dx}] [expr {$yc + $rise}] \
            $finger_width $length $fingers {*}$terminals $side]
    }
    select clear
    set ybase [expr {$ybase + $rise}]
    set row_bottom [expr {$row_bottom + $rise}]
    set half_row [expr {$row_width / 2.0}]
    set row_span($row_index) [list $ytop 0.0 [expr {$half_row + 0.5}]]

    # wells of one row merged into one
    if {$supply eq "vdd"} {
        rect nwell [expr {-$half_row - 0.5}] $row_bottom [expr {$half_row + 0.5}] $ytop
    }

    # straps, ring taps and the supply rail on the ring bottoms
    set stubs {}
    foreach device_row $placed {
        lassign $device_row instance type xc yc finger_width length fingers drain gate source side
        lappend stubs {*}[strap $type $xc $yc $finger_width $length $fingers $drain $gate $source $side]
        via 1 $xc $ybase
    }

    # stubs on the right are counted for the mirror net of the left half
    set counts [dict create]
    foreach stub $stubs {
        lassign $stub net sx
        if {abs($sx) < 0.001 && ![shared $net]} { error "net $net of a pair has a stub on the axis" }
        set left_net [track_net $row_index $net $sx]
        if {$left_net ne $supply && ![info exists crosses($row_index,$left_net)]} {
            dict incr counts $left_net
        }
    }

    # The supply rail, the crossing tracks, a vss shield, then the nets with the most drops.
    # Crossing tracks go in mirror order (inp v1n v1p inn), so that the last one sees the shield
    # as the first sees the rail. They are a free track apart, because every fF on the summing
    # nodes costs settling.
    set channel_nets [list $supply]
    if {[info exists crossing($row_index)]} {
        set block {}
        foreach {left right} $crossing($row_index) {
            set block [linsert $block [expr {[llength $block] / 2}] $left $right]
        }
        foreach net $block {
            if {$net ne [lindex $block 0]} { lappend channel_nets gap:[llength $channel_nets] }
            lappend channel_nets $net
        }
        lappend channel_nets shield:[llength $channel_nets]
    }
    set ordered [lsort -index 0 [lmap {net number} $counts {list $net $number}]]
    foreach entry [lsort -decreasing -integer -index 1 $ordered] {
        lappend channel_nets [lindex $entry 0]
    }
    set track_y($row_index,$supply) $ybase
    set reach_x($row_index,$supply) [list [expr {-$half_row - 0.5}]]
    foreach net [lrange $channel_nets 1 end] {
        set track_y($row_index,$net) [expr {$ybase - 0.2 - $track_pitch * [lsearch -exact $channel_nets $net]}]
        set reach_x($row_index,$net) {}
    }

    # drops, and the extent of each track on the left, where a mirrored stub counts as well
    foreach stub $stubs {
        lassign $stub net sx sy
        set left_net [track_net $row_index $net $sx]
        set ty $track_y($row_index,$left_net)
        via 2 $sx $sy
        vwire m3 $sx $sy $ty $drop_width
        via 2 $sx $ty
        if {[info exists crosses($row_index,$net)]} {
            lappend reach_x($row_index,$net) $sx
            continue
        }
        lappend reach_x($row_index,$left_net) [expr {-abs($sx)}]
        if {$sx < 0.001} { set on_track($row_index,left,$net) 1 }
        if {$sx > -0.001} { set on_track($row_index,right,$net) 1 }
    }
    set channel($row_index) $channel_nets
    set ytop [expr {$ybase - 0.2 - $track_pitch * [llength $channel_nets] - 1.0}]
    lset row_span($row_index) 1 $ytop
}

# Where each net lies: rows and sides, the capacitors' sides, and the ports
foreach {name width length top bottom side row} $capacitors {
    foreach net [list $top $bottom] {
        lappend places($net) "cap $side"
    }
}
foreach net $ports { lappend places($net) port }
for {set row_index 1} {$row_index <= $row_count} {incr row_index} {
    foreach net $channel($row_index) {
        if {[string match shield:* $net] || [string match gap:* $net]} { continue }
        if {[info exists crosses($row_index,$net)]} {
            lappend places($net) "$row_index $home($net)"
        } elseif {[shared $net]} {
            lappend places($net) "$row_index left" "$row_index right"
        } else {
            lappend places($net) "$row_index left"
            lappend places([mirror $net]) "$row_index right"
        }
    }
}

# A net that lies in one row only needs no trunk, and a port there is labelled on its track.
# Any other net has a trunk on each side it reaches.
foreach net [array names places] {
    set spots [lsort -unique $places($net)]
    set rows_reached [lsort -unique [lmap spot $spots {lindex $spot 0}]]
    if {[llength [lsearch -all -inline -not $rows_reached port]] < 2 && [lsearch -glob $spots cap*] < 0} {
        continue
    }
    foreach side {left right} {
        if {[lsearch -glob $spots "* $side"] >= 0} {
            set trunk($side,$net) 1
            set trunk_low($side,$net) 1e9
            set trunk_high($side,$net) -1e9
        }
    }
}
set needed [lsort [lmap name [array names trunk left,*] {string range $name 5 end}]]
if {$needed ne [lsort $trunks]} {
    error "left trunks needed: $needed"
}

# Every track piece must reach a stub of its own net or its trunk
for {set row_index 1} {$row_index <= $row_count} {incr row_index} {
    foreach net [lrange $channel($row_index) 1 end] {
        if {[shared $net] || [info exists crosses($row_index,$net)]} { continue }
        foreach side {left right} piece [list $net [mirror $net]] {
            if {![info exists on_track($row_index,$side,$piece)] && ![info exists trunk($side,$piece)]} {
                error "net $piece floats on the $side of row $row_index"
            }
        }
    }
}

proc reach {side net y} {
    global trunk_low trunk_high
    set trunk_low($side,$net) [expr {min($trunk_low($side,$net), $y)}]
    set trunk_high($side,$net) [expr {max($trunk_high($side,$net), $y)}]
}

# Capacitors in a column on each side, drawn at x = 0 and moved out once the trunks are placed.
# Those on the left are mirrored, so that on both sides the bottom plate's contact strip faces
# away from the trunks.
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
    reach $side $top $center_y
    reach $side $bottom $over_y
}
for {set row_index 1} {$row_index <= $row_count} {incr row_index} {
    foreach net $channel($row_index) {
        set ty $track_y($row_index,$net)
        if {[string match shield:* $net]} {
            reach left vss $ty
            reach right vss $ty
        } elseif {[string match gap:* $net]} {
            continue
        } elseif {[info exists crosses($row_index,$net)]} {
            if {[info exists trunk($home($net),$net)]} { reach $home($net) $net $ty }
        } else {
            foreach side {left right} piece [list $net [mirror $net]] {
                if {[info exists trunk($side,$piece)]} { reach $side $piece $ty }
            }
        }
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
set beside {}
foreach net $trunks {
    if {$trunk_high(left,$net) < $trunk_low(left,$net)} { error "trunk $net reaches nothing" }
    set low [expr {$trunk_low(left,$net) - 1.0}]
    set high [expr {$trunk_high(left,$net) + 2.0}]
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
    set trunk_x(left,$net) [expr {-$distance}]
    set trunk_x(right,[mirror $net]) $distance
}

# Capacitors moved out past the rows and trunks at their height, then wired: the top plate
# straight to its trunk, the bottom plate from its contact strip over the top
foreach {name width length top bottom side row} $capacitors {
    set direction [expr {$side eq "left" ? -1 : 1}]
    lassign $cap_place($name) x1 x2 y1 center_y over_y
    set low [expr {$y1 - 1.0}]
    set high [expr {$over_y + 1.0}]
    set distance [expr {[clearance $low $high] + 3.0}]
    foreach other $beside {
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
    hwire m4 $plate_x $trunk_x($side,$top) $center_y 0.6
    set strip_x [expr {$center_x + $direction * ($width / 2.0 + 0.67)}]
    vwire m4 $strip_x [expr {$center_y + $length / 2.0 - 0.2}] $over_y 0.48
    hwire m4 $strip_x $trunk_x($side,$bottom) $over_y 0.6
    via 3 $trunk_x($side,$top) $center_y
    via 3 $trunk_x($side,$bottom) $over_y
}

# Channel tracks out to their trunks. A shared net's track spans the row symmetrically and
# joins its two trunks. A net of a pair has its piece on the left and its mirror net the
# mirrored piece on the right, on the same track.
for {set row_index 1} {$row_index <= $row_count} {incr row_index} {
    set supply [lindex $channel($row_index) 0]
    foreach net $channel($row_index) {
        set ty $track_y($row_index,$net)
        if {[string match gap:* $net]} { continue }
        if {[string match shield:* $net]} {
            hwire m2 $trunk_x(left,vss) $trunk_x(right,vss) $ty 0.32
            via 2 $trunk_x(left,vss) $ty
            via 2 $trunk_x(right,vss) $ty
            continue
        }
        if {[info exists crosses($row_index,$net)]} {
            set ends $reach_x($row_index,$net)

            # the span of both nets of the pair, so that the two tracks stay equally long
            foreach x $reach_x($row_index,[mirror $net]) { lappend ends [expr {-$x}] }
            if {[info exists trunk($home($net),$net)]} {
                lappend ends $trunk_x($home($net),$net)
                via 2 $trunk_x($home($net),$net) $ty
            }
            set low [tcl::mathfunc::min {*}$ends]
            set high [tcl::mathfunc::max {*}$ends]
            hwire m2 $low $high $ty $track_width
            set track_end($net) [list [expr {$home($net) eq "left" ? $low : $high}] $ty]
            continue
        }
        set wire [expr {$net eq $supply ? 0.32 : $track_width}]
        set low [tcl::mathfunc::min {*}$reach_x($row_index,$net)]
        set high [tcl::mathfunc::max {*}$reach_x($row_index,$net)]
        if {[info exists trunk(left,$net)]} {
            set low [expr {min($low, $trunk_x(left,$net))}]
            via 2 $trunk_x(left,$net) $ty
        }
        if {[info exists trunk(right,[mirror $net])]} {
            via 2 $trunk_x(right,[mirror $net]) $ty
        }
        set track_end($net) [list $low $ty]
        set track_end([mirror $net]) [list [expr {-$low}] $ty]
        if {[shared $net]} {
            hwire m2 $low [expr {-$low}] $ty $wire
        } else {
            if {$high > -0.35} { error "net $net crosses the axis in row $row_index" }
            hwire m2 $low $high $ty $wire
            hwire m2 [expr {-$high}] [expr {-$low}] $ty $wire
        }
    }
}

# Trunks, with the port labels at the top of the left one, or of the right one for a net
# of the right half. A port without a trunk is labelled at the outer end of its track.
foreach name [array names trunk] {
    lassign [split $name ,] side net
    set trunk_top($side,$net) [expr {$trunk_high($side,$net) + 1.0}]
    vwire m3 $trunk_x($side,$net) $trunk_low($side,$net) $trunk_top($side,$net) $trunk_width
}
foreach {cut x y half} [join $cuts] { square $cut $x $y $half }
set port_index 0
foreach net $ports {
    if {![info exists trunk(left,$net)] && ![info exists trunk(right,$net)]} {
        lassign $track_end($net) x y
        box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
        label $net c metal2
        port make [incr port_index]
        continue
    }
    set side left
    if {![info exists trunk(left,$net)]} { set side right }
    if {[info exists trunk(right,$net)] && [lsearch -exact $pairs $net] % 2 == 1 && ![shared $net]} {
        set side right
    }
    set top $trunk_top($side,$net)
    box values [grid [expr {$trunk_x($side,$net) - 0.2}]] [grid [expr {$top - 0.4}]] \
        [grid [expr {$trunk_x($side,$net) + 0.2}]] [grid [expr {$top + 0.2}]]
    label $net c metal3
    port make [incr port_index]
}

# Output
select top cell
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
