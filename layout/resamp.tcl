load resamp -force
drc off

# PAIR AND REPLICA SIZES
# each input device is ten segments of pairw in ABBA order; md is two halves around mb
set pairw 4.5
set pairl 0.68
set mdw 0.8

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# TRACKS
# every net has one horizontal metal3 track in the channel above the row (drains,
# sources, guard rings) and one below it (gates); its extent grows with each strap
set top {vss outp x outn vbn vdd vbp nref tail sw d1 d2 vc vcm2 vb s1 nx gob go ampb enb}
set bottom {dtn vss x vbp vcm vbn inp inn go en enb vc vcm2 vb ampb amp s1 gob}
set pitch 0.72
set ytop 7.5
set ybottom -1.0

proc track {side net} {
    global top bottom pitch ytop ybottom
    set k [lsearch -exact [set $side] $net]
    if {$k < 0} {
        error "no $side track for $net"
    }
    if {$side eq "top"} {
        return [expr {$ytop + $pitch * $k}]
    }
    return [expr {$ybottom - $pitch * $k}]
}

proc reach {side net x} {
    global span
    set key $side,$net
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    }
    lassign $span($key) lo hi
    set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

proc strap {side net x y} {
    set t [track $side $net]
    rect m2 [expr {$x - 0.13}] [expr {min($y, $t)}] [expr {$x + 0.13}] [expr {max($y, $t)}]
    via2 $x $t
    reach $side $net $x
}

# DEVICES
# one finger each with its own guard ring, drains and sources strapped up, gates down;
# a device of 0.6 um or longer may take a drain down to keep that net in one channel
set x 0.6
set gate 0.465

proc device {name model w l a g b {tie ""} {down ""}} {
    global x gate
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    box ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    set y0 [expr {[string match p* $model] ? 0.83 : 0.785}]
    set ymid [expr {$y0 + $w / 2.0}]
    set xa [expr {$x + 0.455}]
    set xb [expr {$x + 0.745 + $l}]
    set xg [expr {$x + 0.57 + ($l + 0.29) / 2.0}]
    set height [expr {2 * $y0 + $w}]
    set side(a) top
    set side(b) top
    foreach term $down {
        set side($term) bottom
    }
    via1 [expr {$xa + 0.07}] $ymid
    strap $side(a) $a [expr {$xa + 0.07}] $ymid
    via1 [expr {$xb + 0.16}] $ymid
    strap $side(b) $b [expr {$xb + 0.16}] $ymid
    via1 $xg $gate
    strap bottom $g $xg $gate
    rect m1 [expr {$xg - 0.145}] [expr {$y0 + $w + 0.16}] [expr {$xg + 0.145}] [expr {$y0 + $w + 0.5}]
    if {$tie eq ""} {
        set tie [expr {[string match p* $model] ? "vdd" : "vss"}]
    }
    mcon $x $height
    via1 $x $height
    strap top $tie $x $height
    set x [expr {$x + $l + 1.93}]
}

proc link {net} {
    global x
    set xl [expr {$x - 0.3}]
    strap top $net $xl [track bottom $net]
    via2 $xl [track bottom $net]
    reach bottom $net $xl
    set x [expr {$x + 0.6}]
}

proc gap {size} {
    global x
    set x [expr {$x + $size}]
}

# BIAS AND TAIL
device mref nfet_01v8 0.42 2 nref vcm vss
device men nfet_01v8 1 0.15 vbp en nref
link enb
device mtoff nfet_01v8 0.42 0.15 vbn enb vss
device mtd nfet_01v8 0.5 0.5 vbn vbn vss
link vbn
foreach k {1 2 3 4 5 6 7 8 9} {
    device mtail$k nfet_01v8 5 0.5 sw vbn vss
}
device mcd2 nfet_01v8 0.42 1 vcm2 vcm2 vss
link vcm2
device mcd1 nfet_01v8 0.42 1 vc vc vcm2
link go
foreach k {1 2 3 4} {
    device msw$k nfet_01v8 5 0.15 tail go sw
}

# INPUT PAIR
# ABBA five times between dummies
link vss
device mdum1 nfet_01v8_lvt $pairw $pairl vss vss vss
foreach k {1 2 3 4 5} {
    device min1_${k}a nfet_01v8_lvt $pairw $pairl d1 inp tail
    device min2_${k}a nfet_01v8_lvt $pairw $pairl tail inn d2
    device min2_${k}b nfet_01v8_lvt $pairw $pairl d2 inn tail
    device min1_${k}b nfet_01v8_lvt $pairw $pairl tail inp d1
}
device mdum2 nfet_01v8_lvt $pairw $pairl vss vss vss

# CASCODES
link vc
device mc1a nfet_01v8_lvt 5 0.15 outn vc d1
device mc2a nfet_01v8_lvt 5 0.15 d2 vc outp
device mc2b nfet_01v8_lvt 5 0.15 outp vc d2
device mc1b nfet_01v8_lvt 5 0.15 d1 vc outn

# DETECTOR REPLICAS
# md halves either side of mb, between dummies of the same length
set capx $x
device mdum3 nfet_01v8_lvt 0.42 $pairl vss vss vss
device mda nfet_01v8_lvt $mdw $pairl dtn x vss vss a
link vb
device mb nfet_01v8_lvt 0.42 4 vb vb vss
link x
device mdb nfet_01v8_lvt $mdw $pairl vss x dtn vss b
device mdum4 nfet_01v8_lvt 0.42 $pairl vss vss vss
link ampb
device mrn nfet_01v8 0.42 0.15 x ampb vb
device mi1n nfet_01v8 0.84 0.15 s1 dtn vss

# PMOS
# the detector's load and the first inverter sit next to md: every fF on dtn delays the stop
gap 1.5
set pstart $x
device mrp pfet_01v8 0.42 0.15 x amp vb
device mpdl pfet_01v8 2.4 0.6 dtn vbp vdd vdd a
device mdoff pfet_01v8 0.42 0.6 dtn en vdd vdd a
device mi1p pfet_01v8 0.42 0.15 s1 dtn vdd
device mpb pfet_01v8 2 1 vb vbp vdd
device mpre1 pfet_01v8 4 0.15 outp amp vdd
device meq pfet_01v8 1 0.15 outp amp outn
device mpre2 pfet_01v8 4 0.15 vdd amp outn
device mpc pfet_01v8 2 1 vc vbp vdd
device mpt pfet_01v8 2 1 vbn vbp vdd
device mpd pfet_01v8 2 1 vbp vbp vdd
link vbp
device mpoff pfet_01v8 0.42 0.15 vbp en vdd
device mn4 pfet_01v8 0.84 0.15 gob s1 vdd
link s1
device mn3 pfet_01v8 0.84 0.15 vdd amp gob
device mgp pfet_01v8 2 0.15 go gob vdd
link gob
device mabp pfet_01v8 0.84 0.15 ampb amp vdd
device mebp pfet_01v8 0.84 0.15 enb en vdd

# ONE WELL OVER THE PMOS
set pend [expr {$x - 0.5}]
rect nwell [expr {$pstart - 0.4}] -0.4 [expr {$pend + 0.4}] 6.0

# STOP LOGIC NMOS
gap 1.5
device mn2 nfet_01v8 0.84 0.15 vss s1 nx
device mn1 nfet_01v8 0.84 0.15 nx amp gob
device mgn nfet_01v8 1 0.15 go gob vss
device mabn nfet_01v8 0.42 0.15 ampb amp vss
device mebn nfet_01v8 0.42 0.15 enb en vss

# SENSE CAPACITORS
# side by side above the replicas; top plates to outp and outn, bottom plates to x
set ycap [expr {$ytop + $pitch * [llength $top] + 1.0}]
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 5
dict set p l 5
foreach {name net dx} {xcs1 outp 0 xcs2 outn 8.5} {
    set cx [expr {$capx + $dx}]
    box ${cx}um ${ycap}um ${cx}um ${ycap}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set xt [expr {$cx + 1.7}]
    set xbp [expr {$cx + 6.6}]
    rect m4 [expr {$xt - 0.2}] [track top $net] [expr {$xt + 0.2}] [expr {$ycap + 0.8}]
    via3 $xt [track top $net]
    reach top $net $xt
    rect m4 [expr {$xbp - 0.2}] [track top x] [expr {$xbp + 0.2}] [expr {$ycap + 0.5}]
    via3 $xbp [track top x]
    reach top x $xbp
}

# PORTS
# labelled on their metal3 tracks at the left end
set n 0
foreach {net side} {inp bottom inn bottom outp top outn top amp bottom en bottom vcm bottom vdd top vss top} {
    incr n
    lassign $span($side,$net) lo hi
    reach $side $net [expr {$lo - 1.0}]
    set t [track $side $net]
    box [expr {$lo - 1.0}]um [expr {$t - 0.2}]um [expr {$lo - 0.6}]um [expr {$t + 0.2}]um
    label $net c metal3
    port make $n
}

foreach key [array names span] {
    lassign [split $key ,] side net
    lassign $span($key) lo hi
    set t [track $side $net]
    rect m3 [expr {$lo - 0.2}] [expr {$t - 0.2}] [expr {$hi + 0.2}] [expr {$t + 0.2}]
}

select top cell
gds write resamp.gds
quit -noprompt
