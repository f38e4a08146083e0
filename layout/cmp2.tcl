# Stage-2 comparator, drawn from the kit's device generators.
# Three rows of devices, each device in its own guard ring, the rings of a row
# joined by a strip of local interconnect so that one tie reaches them all.
# Row A holds the input pair as D A B B A D with the drains inside, so that
# xa and xb face each other and the dummies face the tail. Row B holds the
# other NMOS, row C every PMOS. Metal 1 drops run from each terminal to a metal 2 track in the band
# beside its row, metal 3 trunks join the bands, and metal 1 rails at the left
# edge carry vss and vdd.

load cmp2
box 0 0 0 0

# GRID AND PAINT
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# the track and the trunk give the metal around the cuts
proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# DEVICES
# Each device sits with its guard ring on its row line: rows A and C on the
# bottom edge of the ring, row B on the top edge, so that the gate pads of a
# row line up. Rings of unequal height may not overlap in part, so neighbours
# keep a gap. The source or drain stripes carry the nets named left and right.
set gap 0.5

proc half_height {type w} {
    if {$type eq "p"} { return [expr {$w / 2.0 + 0.655}] }
    return [expr {$w / 2.0 + 0.63}]
}

proc half_width {l} { return [expr {$l / 2.0 + 0.715}] }

proc device {row xc name type w l left gate right args} {
    global rowy dev
    switch $type {
        n  { set cell sky130::sky130_fd_pr__nfet_01v8 }
        nl { set cell sky130::sky130_fd_pr__nfet_01v8_lvt }
        p  { set cell sky130::sky130_fd_pr__pfet_01v8 }
    }
    set half [half_height $type $w]
    set p [${cell}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    if {$row eq "B"} {
        dict set p botc 0
        set yc [expr {$rowy($row) - $half}]
    } else {
        dict set p topc 0
        set yc [expr {$rowy($row) + $half}]
    }
    foreach {key value} $args { dict set p $key $value }

    box 0 0 0 0
    magic::gencell $cell $name {*}$p
    select cell $name
    set b [box values]
    set dx [expr {[g $xc] * 200 - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[g $yc] * 200 - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx != 0} { move e [expr {$dx / 200.0}]um }
    if {$dy != 0} { move n [expr {$dy / 200.0}]um }
    select clear

    # stripe x, gate x, and the y of the stripe ends and gate pad facing the bands
    set xs [expr {$l / 2.0 + 0.145}]
    if {$row eq "B"} {
        set send [expr {$yc - $half + 0.475}]
        set gend [expr {$yc + $half - 0.395}]
    } elseif {$type eq "p"} {
        set send [expr {$yc + $half - 0.475}]
        set gend [expr {$yc - $half + 0.4}]
    } else {
        set send [expr {$yc + $half - 0.475}]
        set gend [expr {$yc - $half + 0.395}]
    }
    set dev($name) [list [expr {$xc - $xs}] $left [expr {$xc + $xs}] $right $send \
                         $xc $gate $gend $yc [half_width $l]]
}

# a row of devices, placed so that the centre of the device named (or of the
# whole row) falls on x; a spec {space W} leaves W um empty
proc width {spec} {
    if {[lindex $spec 0] eq "space"} { return [lindex $spec 1] }
    return [expr {2 * [half_width [lindex $spec 3]]}]
}

proc row {row x centre specs} {
    global gap
    set before 0.0
    set total 0.0
    foreach spec $specs {
        set width [width $spec]
        if {[lindex $spec 0] eq $centre} { set before [expr {$total + $width / 2}] }
        set total [expr {$total + $width + $gap}]
    }
    if {$centre eq ""} { set before [expr {($total - $gap) / 2}] }
    set left [expr {$x - $before}]
    foreach spec $specs {
        set width [width $spec]
        if {[lindex $spec 0] ne "space"} {
            device $row [expr {$left + $width / 2}] {*}$spec
        }
        set left [expr {$left + $width + $gap}]
    }
}

proc devices {specs} {
    set names {}
    foreach spec $specs {
        if {[lindex $spec 0] ne "space"} { lappend names [lindex $spec 0] }
    }
    return $names
}

proc tallest {type specs} {
    set h 0
    foreach name [devices $specs] {
        set spec [lsearch -inline -index 0 $specs $name]
        set h [expr {max($h, [half_height $type [lindex $spec 2]])}]
    }
    return [expr {2 * $h}]
}

# TRACKS
# Each track has a slot in its band; nets that never overlap share a slot.
# Each drop and trunk records its x, so that a track spans exactly those.
proc tracks {band y0 slots} {
    global track span
    set top 0
    foreach {net slot} $slots {
        set track($band,$net) [expr {$y0 + 0.56 * $slot}]
        set span($band,$net) {}
        set top [expr {max($top, $slot)}]
    }
    return [expr {$y0 + 0.56 * $top}]
}

proc drop {x yend y} {
    if {$y > $yend} {
        rect metal1 [expr {$x - 0.115}] [expr {$yend - 0.1}] [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yend + 0.1}]
    }
    via1 $x $y
}

# a second track of a net in one band is named NET.2
proc net_of {key} { return [lindex [split $key .] 0] }

proc connect {name band which} {
    global dev track span
    lassign $dev($name) xl left xr right send xc gate gend
    switch $which {
        left  { set x $xl; set net $left; set yend $send }
        right { set x $xr; set net $right; set yend $send }
        gate  { set x $xc; set net $gate; set yend $gend }
    }
    drop $x $yend $track($band,$net)
    lappend span($band,$net) $x
}

proc draw_tracks {} {
    global track span
    foreach key [array names track] {
        if {[llength $span($key)] == 0} { continue }
        set xs [lsort -real $span($key)]
        set y $track($key)
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.17}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.17}]
    }
}

# a track drawn longer than its drops, to match its mirror partner
proc extend {band net x1 x2} {
    global span
    lappend span($band,$net) $x1 $x2
}

# a metal 3 trunk at x through the tracks of a net in the bands listed
proc trunk {net x bands} {
    global track span
    set ys {}
    foreach band $bands {
        set y $track($band,$net)
        lappend ys $y
        lappend span($band,$net) $x
        via2 $x $y
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# a metal 1 rail at x, reached from the tracks listed as band,net
proc rail {x keys} {
    global track span
    set ys {}
    foreach key $keys {
        lappend span($key) $x
        via1 $x $track($key)
        lappend ys $track($key)
    }
    return [lsort -real $ys]
}

# ROWS
# The latch, precharge and output halves are mirrored about one axis; the
# clock gate sits to their left, far enough that the ckb gates at its end
# couple to la no more than to lb.
set axis 37.0
set rail_x -1.0

set rowA {
    {xmdum1 n 6 0.45 vss vss vss viagl 100}
    {xmin1a n 6 0.45 tail inp xa}
    {xmin2a n 6 0.45 xb inn tail}
    {xmin2b n 6 0.45 tail inn xb}
    {xmin1b n 6 0.45 xa inp tail}
    {xmdum2 n 6 0.45 vss vss vss viagr 100}
}
set rowB {
    {xmclkbn n 0.42 0.15 clkb clk vss viagl 100}
    {xmclkdn n 0.42 0.15 clkd clkb vss}
    {xmenbn n 0.42 0.15 enb en vss}
    {xmpassn n 0.42 0.15 enb clkb enx}
    {xmenln n 0.42 0.15 enl enx vss}
    {xmfbn n 0.42 0.15 enfb enl vss}
    {xmholdn n 0.42 0.15 enfb clkd enx}
    {xmnand1 n 1.26 0.15 ckb clk nandx}
    {xmnand2 n 1.26 0.15 nandx enl vss}
    {xmckn n 1.5 0.15 ck ckb.3 vss}
    {space 3.0}
    {xmoutpn n 1.5 0.15 outp la vss}
    {xmoutpr n 1 0.15 vss ckb outp}
    {xmlan nl 3 0.3 la lb xa}
    {xmtail n 1 0.15 tail ck vss}
    {xmlbn nl 3 0.3 xb la lb}
    {xmoutnr n 1 0.15 outn ckb vss}
    {xmoutnn n 1.5 0.15 vss lb outn}
}
set rowC {
    {xmclkbp p 0.42 0.15 clkb clk vdd viagl 100}
    {xmclkdp p 0.42 0.15 clkd clkb vdd}
    {xmenbp p 0.42 0.15 enb en vdd}
    {xmpassp p 0.42 0.15 enb clkd enx}
    {xmenlp p 0.42 0.15 enl enx vdd}
    {xmfbp p 0.42 0.15 enfb enl vdd}
    {xmholdp p 0.42 0.15 enfb clkb enx}
    {xmnand3 p 1.26 0.15 ckb clk vdd}
    {xmnand4 p 1.26 0.15 vdd enl ckb}
    {xmckp p 3 0.15 ck ckb.3 vdd}
    {space 3.0}
    {xmoutpp p 2 0.15 vdd la outpx}
    {xmoutpc p 2 0.15 outpx ckb outp}
    {xmrxa p 1 0.15 xa ck vdd}
    {xmrla p 1 0.15 la ck vdd}
    {xmlap p 3 0.3 vdd lb la}
    {xmoutmid p 0.42 0.15 outpx ck outnx}
    {xmlbp p 3 0.3 lb la vdd}
    {xmrlb p 1 0.15 vdd ck lb}
    {xmrxb p 1 0.15 vdd ck xb}
    {xmoutnc p 2 0.15 outn ckb outnx}
    {xmoutnp p 2 0.15 outnx lb vdd}
}

# Bands and rows from the bottom up. The mirror nets of the core share a slot
# where they do not overlap (la with lb, xa with xb, outp with outn), so that
# their drops match; where they overlap, la is nearer the row in band2a and
# lb in band2b. ckb falls as each decision starts, so in band2 it has a
# second track: one two slots below la, the other two above lb. The
# clock-gate nets fill the slots left of the core.
set y [tracks band0 0.6 {inp 0 inn 1}]
set rowy(A) [expr {$y + 0.9}]
row A $axis "" $rowA
set y [tracks band1a [expr {$rowy(A) + [tallest n $rowA] + 0.9}] {tail 0 xa 1 xb 2 tail.2 3}]
set y [tracks band1b [expr {$y + 0.86}] {
    vss 0 tail 1 enx 1 xa 2 xb 2 enfb 2 clkd 2 outp 3 outn 3 nandx 3 clkb 3
    enl 4 ck 4 la 5 lb 5 enb 5 ckb 5}]
set rowy(B) [expr {$y + 0.9 + [tallest n $rowB]}]
row B $axis xmtail $rowB
set y [tracks band2a [expr {$rowy(B) + 0.9}] {
    ckb 0 clk 1 la 2 clkb 2 ck 3 en 3 enl 3 lb 4 clkd 4 enx 5 ckb.3 5 ckb.2 6}]
set y [tracks band2b [expr {$y + 0.86}] {
    ckb.2 0 clk 0 clkb 1 la 2 en 2 enl 2 ck 3 enx 3 lb 4 clkd 4 ckb.3 5 ckb 6}]
set rowy(C) [expr {$y + 0.9}]
row C $axis xmoutmid $rowC
set y [tracks band3 [expr {$rowy(C) + [tallest p $rowC] + 0.9}] {
    la 0 lb 0 clkd 0 enfb 0 vdd 1 outp 2 outn 2 ck 2 clkb 2 xa 3 xb 3 enb 3 ckb 3
    outpx 4 enx 4 outnx 5 enl 5}]

# DROPS
# the dummies tie to their own rings below
foreach name {xmin1a xmin2a xmin2b xmin1b} {
    connect $name band0 gate
    connect $name band1a left
    connect $name band1a right
}
foreach name [devices $rowB] {
    connect $name band1b left
    connect $name band1b right
    connect $name band2a gate
}
foreach name [devices $rowC] {
    connect $name band2b gate
    connect $name band3 left
    connect $name band3 right
}

# TRUNKS
# Clock-gate trunks sit among their own drops to keep the clocked nets short.
trunk clkb 5.6 {band1b band2a band2b band3}
trunk clk 6.8 {band2a band2b}
trunk clkd 8.0 {band1b band2a band2b band3}
trunk en 8.8 {band2a band2b}
trunk enb 9.6 {band1b band3}
trunk enx 13.6 {band1b band2a band2b band3}
trunk enl 14.4 {band1b band2a band2b band3}
trunk enfb 15.9 {band1b band3}
trunk ckb 20.3 {band1b band3}
trunk ckb.3 20.3 {band2a band2b}
trunk ck 24.3 {band1b band3}
trunk outp [expr {$axis - 8.0}] {band1b band3}
trunk la [expr {$axis - 5.0}] {band1b band2a band2b band3}
trunk xa [expr {$axis - 4.2}] {band1a band1b band3}
trunk tail $axis {band1a band1b}
trunk tail.2 $axis {band1a}
trunk xb [expr {$axis + 4.2}] {band1a band1b band3}
trunk lb [expr {$axis + 5.0}] {band1b band2a band2b band3}
trunk outn [expr {$axis + 8.0}] {band1b band3}

# SYMMETRY
# ck and ckb switch as each decision starts. Their core tracks in band2 are
# fed on the axis over metal 4 from above the cell, and run equally far
# either side of it, over the whole of la and lb: fed from the clock gate's
# side, they coupled more to la, enough to turn a 1 mV decision at 1.6 V.
# In band1a the tail has a second track, so that xa and xb each
# lie between it and the other; the four run equally far, and inn as far as
# inp, whose outer units reach further.
set ends {}
foreach band {band2a band2b} { set ends [concat $ends $span($band,la) $span($band,lb)] }
set reach [expr {max($axis - [lindex [lsort -real $ends] 0], [lindex [lsort -real $ends] end] - $axis)}]
foreach band {band2a band2b} {
    foreach net {ck ckb ckb.2} { extend $band $net [expr {$axis - $reach}] [expr {$axis + $reach}] }
}
set feed_y [expr {$y + 0.4}]
foreach {net x source} [list ck [expr {$axis - 0.4}] 24.3 ckb [expr {$axis + 0.4}] 20.3] {
    set feed_y [expr {$feed_y + 0.8}]
    set ys {}
    foreach key [list band2a,$net band2b,$net band2a,ckb.2 band2b,ckb.2] {
        if {[net_of [lindex [split $key ,] 1]] ne $net} { continue }
        via2 $x $track($key)
        lappend ys $track($key)
        lappend span($key) $x
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] $feed_y
    rect metal3 [expr {$source - 0.2}] [expr {$track(band3,$net) - 0.2}] [expr {$source + 0.2}] $feed_y
    via3 $x $feed_y
    via3 $source $feed_y
    rect metal4 $source [expr {$feed_y - 0.25}] $x [expr {$feed_y + 0.25}]
}
foreach net {xa xb tail tail.2} { extend band1a $net [expr {$axis - 4.2}] [expr {$axis + 4.2}] }
extend band0 inn {*}[lrange [lsort -real $span(band0,inp)] 0 0] [lindex [lsort -real $span(band0,inp)] end]

# RAILS AND RING TIES
rail $rail_x {band1b,vss}
rail $rail_x {band3,vdd}
draw_tracks

foreach {first last row} {xmdum1 xmdum2 A xmclkbn xmoutnn B xmclkbp xmoutnp C} {
    set x1 [expr {[lindex $dev($first) 5] - [lindex $dev($first) 9]}]
    set x2 [expr {[lindex $dev($last) 5] + [lindex $dev($last) 9]}]
    rect locali $x1 [expr {$rowy($row) - 0.085}] $x2 [expr {$rowy($row) + 0.085}]
}

# one n-well over row C, so that no notch between rings is narrower than the well spacing
set x1 [expr {[lindex $dev(xmclkbp) 5] - [lindex $dev(xmclkbp) 9] - 0.265}]
set x2 [expr {[lindex $dev(xmoutnp) 5] + [lindex $dev(xmoutnp) 9] + 0.265}]
rect nwell $x1 [expr {$rowy(C) - 0.265}] $x2 [expr {$rowy(C) + [tallest p $rowC] + 0.265}]

set rail_ends(vss) [list $track(band1b,vss)]
set rail_ends(vdd) [list $track(band3,vdd)]
foreach {name net} {xmdum1 vss xmclkbn vss xmclkbp vdd} {
    lassign $dev($name) xl left xr right send xc gate gend yc halfx
    rect metal1 [expr {$rail_x - 0.2}] [expr {$yc - 0.2}] [expr {$xc - $halfx + 0.1}] [expr {$yc + 0.2}]
    lappend rail_ends($net) $yc
    set tie($net) $yc
}
foreach net {vss vdd} {
    set ends [lsort -real $rail_ends($net)]
    rect metal1 [expr {$rail_x - 0.2}] [expr {[lindex $ends 0] - 0.2}] [expr {$rail_x + 0.2}] [expr {[lindex $ends end] + 0.2}]
}

# dummies: drain, source and gate to the metal 1 on their outer ring side
foreach {name side} {xmdum1 -1 xmdum2 1} {
    lassign $dev($name) xl left xr right send xc gate gend yc halfx
    set ring [expr {$xc + $side * $halfx}]
    rect metal1 [expr {min($ring, $xl) - 0.115}] [expr {$send - 0.23}] [expr {max($ring, $xr) + 0.115}] $send
    rect metal1 [expr {min($ring, $xc) - 0.145}] $gend [expr {max($ring, $xc) + 0.145}] [expr {$gend + 0.23}]
}

# PORTS AND LABELS
proc pin {name layer x1 y1 x2 y2 index} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make $index
}

foreach {net index} {inp 1 inn 2} {
    set y $track(band0,$net)
    set x [lindex [lsort -real $span(band0,$net)] 0]
    pin $net metal2 $x [expr {$y - 0.17}] [expr {$x + 0.4}] [expr {$y + 0.17}] $index
}
foreach {net index band} {clk 3 band2a en 4 band2a outp 5 band3 outn 6 band3} {
    set y $track($band,$net)
    set x [lindex [lsort -real $span($band,$net)] end]
    pin $net metal2 [expr {$x - 0.4}] [expr {$y - 0.17}] $x [expr {$y + 0.17}] $index
}
pin vdd metal1 [expr {$rail_x - 0.2}] [expr {$tie(vdd) - 0.2}] [expr {$rail_x + 0.2}] [expr {$tie(vdd) + 0.2}] 7
pin vss metal1 [expr {$rail_x - 0.2}] [expr {$tie(vss) - 0.2}] [expr {$rail_x + 0.2}] [expr {$tie(vss) + 0.2}] 8

# inner nets that the benches probe
foreach net {ck ckb la lb xa xb tail} {
    set y $track(band1b,$net)
    set x [lindex [lsort -real $span(band1b,$net)] 0]
    box [g $x]um [g [expr {$y - 0.17}]]um [g [expr {$x + 0.4}]]um [g [expr {$y + 0.17}]]um
    label $net c metal2
}

select top cell
gds write cmp2.gds
quit -noprompt
