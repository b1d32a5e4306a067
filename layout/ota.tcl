# ota: folded-cascode OTA with SC CMFB, drawn from the kit's device generators.
# Run by make in build/layout: writes ota.gds, exits non-zero on any error or generator clamp.

file delete -force ota.gds

# the generators report clamps and bad sizes only on stderr, so any stderr line fails the run
set ::stderr_lines {}
rename ::puts ::puts_unchecked
proc ::puts {args} {
    if {[lsearch -exact [lrange $args 0 1] stderr] >= 0} {
        lappend ::stderr_lines [lindex $args end]
    }
    uplevel 1 [list ::puts_unchecked {*}$args]
}

proc fail {message} {
    puts_unchecked stderr "ota.tcl: $message"
    file delete -force ota.gds
    exit 1
}

# geometry helpers (um, on the 5 nm grid)
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 must overhang a via by 0.03 um across a whole side: v along a stripe, h along a gate contact
proc via1 {x y {dir v}} {
    square via1 $x $y 0.13
    if {$dir eq "v"} { rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] } \
    else { rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc via2 {x y} { square via2 $x $y 0.14; square m3 $x $y 0.2 }
proc via3 {x y} { square via3 $x $y 0.16; square m4 $x $y 0.2 }

# devices
set gate_to_pad(nfet) 0.275
set gate_to_pad(pfet) 0.32

proc place {name model params x y} {
    box 0 0 0 0
    magic::gencell sky130::$model ${name}_tmp {*}$params
    set def [instance list celldef ${name}_tmp]
    select cell ${name}_tmp
    delete
    set id [getcell $def child 0 0 parent [g $x]um [g $y]um]
    select cell $id
    identify $name
    select clear
}

# mos NAME MODEL W L NF X Y: X is the left stripe, Y the channel centre; both gate contacts drawn
proc mos {name model w l nf x y} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 1
    dict set p botc 1
    set pitch [expr {$l + 0.29}]
    set cx [expr {$x + $nf * $pitch / 2.0}]
    place $name $model $p $cx $y
    set kind [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
    set ::dev($name,kind) $kind
    set ::dev($name,w) $w
    set ::dev($name,l) $l
    set ::dev($name,nf) $nf
    set ::dev($name,y) $y
    set ::dev($name,pad) [expr {$w / 2.0 + $::gate_to_pad($kind)}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} { lappend stripes [expr {$x + $i * $pitch}] }
    set ::dev($name,stripes) $stripes
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$x + ($i + 0.5) * $pitch}] }
    set ::dev($name,gates) $gates
    grow_extent $x $y $nf $pitch $w $kind
    return [expr {$x + $nf * $pitch}]
}

proc grow_extent {x y nf pitch w kind} {
    set top [expr {$y + $w / 2.0 + $::gate_to_pad($kind) + 0.165}]
    set bottom [expr {$y - $w / 2.0 - $::gate_to_pad($kind) - 0.165}]
    set left [expr {$x - 0.145}]
    set right [expr {$x + $nf * $pitch + 0.145}]
    if {$kind eq "pfet"} {
        set top [expr {max($top, $y + $w / 2.0 + 0.18)}]
        set bottom [expr {min($bottom, $y - $w / 2.0 - 0.18)}]
        set left [expr {$left - 0.18}]
        set right [expr {$right + 0.18}]
    }
    set e [list $left $bottom $right $top]
    if {[info exists ::extent]} {
        lassign $::extent l0 b0 r0 t0
        set e [list [expr {min($l0, $left)}] [expr {min($b0, $bottom)}] \
                   [expr {max($r0, $right)}] [expr {max($t0, $top)}]]
    }
    set ::extent $e
}

# m2 tracks: a track is a net at one height; vias are collected and the track painted at the end
proc track_point {net y x} {
    set key "$net [g $y]"
    lappend ::tracks($key) $x
}

proc stripe {name index net dy} {
    set x [lindex $::dev($name,stripes) $index]
    set y [expr {$::dev($name,y) + $dy}]
    set half [expr {$::dev($name,w) / 2.0 - 0.16}]
    if {abs($dy) > $half + 1e-6} { fail "$name stripe $index: track $net at $dy is off the diffusion" }
    via1 $x $y
    track_point $net $y $x
}

# stripe assignment: nets for stripes 0..nf, each to the track offset of that net in the row
proc stripes {name nets row} {
    set i 0
    foreach net $nets {
        # net:key takes a second track of the same net
        if {$net ne "-"} {
            lassign [split $net :] real key
            if {$key eq ""} { set key $real }
            stripe $name $i $real [dict get $::rows($row) $key]
        }
        incr i
    }
}

proc pad_y {name side} {
    if {$side eq "top"} { return [expr {$::dev($name,y) + $::dev($name,pad)}] }
    return [expr {$::dev($name,y) - $::dev($name,pad)}]
}

proc gates {name side net} {
    set y [pad_y $name $side]
    foreach x $::dev($name,gates) {
        via1 $x $y h
        track_point $net $y $x
    }
}

# a dummy or a diode: join the top gate contact of a one-finger device to its outer stripe
proc tie_gate {name {side left}} {
    set l $::dev($name,l)
    set gx [lindex $::dev($name,gates) 0]
    set y $::dev($name,y)
    set w $::dev($name,w)
    set top [expr {[pad_y $name top] + 0.115}]
    if {$side eq "left"} {
        set x [lindex $::dev($name,stripes) 0]
        rect m1 [expr {$x - 0.115}] [expr {$y + $w / 2.0 - 0.3}] [expr {$gx - $l / 2.0 + 0.3}] $top
    } else {
        set x [lindex $::dev($name,stripes) end]
        rect m1 [expr {$gx + $l / 2.0 - 0.3}] [expr {$y + $w / 2.0 - 0.3}] [expr {$x + 0.115}] $top
    }
}

# a tap strip across a ring, li only, so that no device lies far from a tap
proc tap_strip {type ring y} {
    lassign $ring x1 y1 x2 y2
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $cont [expr {$x1 + 0.9}] [expr {$y - 0.085}] [expr {$x2 - 0.9}] [expr {$y + 0.085}]
}

# guard rings: tap diffusion, contacts, li and metal1; sides listed in bare carry li only
proc ring {type x1 y1 x2 y2 {bare {}}} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    set t 0.41
    set sides [list \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $t}] h] \
        top    [list $x1 [expr {$y2 - $t}] $x2 $y2 h] \
        left   [list $x1 $y1 [expr {$x1 + $t}] $y2 v] \
        right  [list [expr {$x2 - $t}] $y1 $x2 $y2 v]]
    foreach {side r} $sides {
        lassign $r a b c d dir
        rect $diff $a $b $c $d
        rect li $a $b $c $d
        if {$dir eq "h"} {
            set m [expr {($b + $d) / 2.0}]
            rect $cont [expr {$a + 0.5}] [expr {$m - 0.085}] [expr {$c - 0.5}] [expr {$m + 0.085}]
            if {[lsearch $bare $side] < 0} {
                rect m1 $a $b $c $d
                rect mcon [expr {$a + 0.5}] [expr {$m - 0.085}] [expr {$c - 0.5}] [expr {$m + 0.085}]
            }
        } else {
            set m [expr {($a + $c) / 2.0}]
            rect $cont [expr {$m - 0.085}] [expr {$b + 0.5}] [expr {$m + 0.085}] [expr {$d - 0.5}]
            if {[lsearch $bare $side] < 0} {
                rect m1 $a $b $c $d
                rect mcon [expr {$m - 0.085}] [expr {$b + 0.5}] [expr {$m + 0.085}] [expr {$d - 0.5}]
            }
        }
    }
    if {$type eq "n"} { rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}] }
    return [expr {$x1 + $t / 2.0}]
}

# ring around the devices placed since the extent was cleared, tied to net on the given tracks
proc group_ring {type net ys {bare {}}} {
    lassign $::extent l b r t
    unset ::extent
    set x1 [expr {$l - 0.9}]
    set y1 [expr {$b - 0.9}]
    set x2 [expr {$r + 0.9}]
    set y2 [expr {$t + 0.9}]
    set xm [ring $type $x1 $y1 $x2 $y2 $bare]
    foreach y $ys {
        via1 $xm $y
        track_point $net $y $xm
    }
    return [list $x1 $y1 $x2 $y2]
}

cellname rename (UNNAMED) ota
load ota

# channel of metal3 columns on the left, one a net
set columns {VDD VSS IB VCMR P1 P1B P2 P2B INP INN OUTP OUTN cmfb tail fn fp pp pn py1 vbp vcp vcn vbp0 nx1 nx5}
set k 0
foreach net $columns {
    set column($net) [expr {1.0 + $k * 1.0}]
    incr k
}
set x0 28.0
set gap 0.89

set lvtp sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set lvtn sky130_fd_pr__nfet_01v8_lvt

# track offsets from each row's channel centre
set rows(R1) {VDD 4.0 tail 3.2 pp 2.4 pn 1.6 py1 0.8}
set rows(R2) {pp 7.4 pn 6.6 OUTP 5.8 OUTN 5.0 py1 4.2 vbp 3.6 vcp 1.32 VDD 0.1 py4 -0.6 vcn -1.6}
set rows(RI) {tail 5.0 fn 2.0 fp -1.0 tail2 -4.0}
set rows(R4) {OUTP 9.0 OUTN 8.2 fp 7.4 fn 6.6 IB 5.8 nx1 5.0 vbp 4.2 nx5 3.4 vcn 0.8 VSS -0.4}
set rows(R5) {fp 7.4 fn 6.6 nx1 3.8 nx5 3.0 vcp 2.2 VSS 1.2 vbp0 0.2}

# ---- PMOS on VDD: top sources, tail, bias references (gate vbp)
set y1 0.0
set x $x0
set x [mos XM9_0 $lvtp 10 2 1 $x $y1]
set x [mos XM10_0 $lvtp 10 2 1 $x $y1]
set x [mos XM10_1 $lvtp 10 2 1 $x $y1]
set x [mos XM9_1 $lvtp 10 2 1 $x $y1]
stripes XM9_0 {pp VDD} R1
stripes XM10_0 {- pn} R1
stripes XM10_1 {- VDD} R1
stripes XM9_1 {- pp} R1
set x [mos XMPB $lvtp 10 2 1 [expr {$x + $gap}] $y1]
stripes XMPB {py1 VDD} R1
set x [mos XMT $lvtp 10 2 12 [expr {$x + $gap}] $y1]
stripes XMT {VDD tail VDD tail VDD tail VDD tail VDD tail VDD tail VDD} R1
foreach d {XM9_0 XM10_0 XM10_1 XM9_1 XMPB XMT} { gates $d top vbp }

# ---- PMOS on VDD: cascodes and cascode bias (gate vcp), small references
set y2 -14.5
set x $x0
set x [mos XM7_0 $lvtp 16 2 2 $x $y2]
set x [mos XM8_0 $lvtp 16 2 2 [expr {$x + $gap}] $y2]
set x [mos XM8_1 $lvtp 16 2 2 [expr {$x + $gap}] $y2]
set x [mos XM7_1 $lvtp 16 2 2 [expr {$x + $gap}] $y2]
foreach d {XM7_0 XM7_1} { stripes $d {pp OUTP pp} R2 }
foreach d {XM8_0 XM8_1} { stripes $d {pn OUTN pn} R2 }
set x [mos XMPBC $lvtp 16 2 2 [expr {$x + $gap}] $y2]
stripes XMPBC {py1 vbp py1} R2
set x [mos XMP4A $lvtp 16 2 2 [expr {$x + $gap}] $y2]
stripes XMP4A {py4 vcp py4} R2
foreach d {XM7_0 XM8_0 XM8_1 XM7_1 XMPBC XMP4A} { gates $d top vcp }
set x [mos XMP4B $lvtp 2 2 1 [expr {$x + $gap}] $y2]
stripes XMP4B {py4 VDD} R2
gates XMP4B top vcp
set x [mos XMP0 $lvtp 5 2 1 [expr {$x + $gap}] $y2]
stripes XMP0 {- VDD} R2
tie_gate XMP0
set x [mos XMP3 $lvtp 5 2 3 [expr {$x + $gap}] $y2]
stripes XMP3 {vcn VDD vcn VDD} R2
foreach d {XMP0 XMP3} { gates $d top vbp0 }
set ring_vdd [group_ring n VDD [list [expr {$y1 + 4.0}] [expr {$y2 + 0.1}]]]

# ---- input pair in its own well on tail: 2 x 8 units, common-centroid, dummies at the ends
set yi1 -34.9
set yi2 -53.7
foreach {y pattern} [list $yi1 {A B B A A B B A} $yi2 {B A A B B A A B}] {
    set row [expr {$y == $yi1 ? 1 : 2}]
    set x $x0
    set x [mos XDP${row}_0 $lvtp 15 1.5 1 $x $y]
    tie_gate XDP${row}_0
    stripes XDP${row}_0 {tail tail} RI
    stripes XDP${row}_0 {tail:tail2 tail:tail2} RI
    set count(A) 0
    set count(B) 0
    foreach unit $pattern {
        if {$unit eq "A"} { set name XM1_[expr {($row - 1) * 4 + $count(A)}]; set drain fn } \
        else { set name XM2_[expr {($row - 1) * 4 + $count(B)}]; set drain fp }
        incr count($unit)
        set x [mos $name $lvtp 15 1.5 2 $x $y]
        stripes $name [list tail $drain tail] RI
        stripes $name {tail:tail2 - tail:tail2} RI
        if {$unit eq "A"} { gates $name [expr {$row == 1 ? "top" : "bottom"}] INP } \
        else { gates $name [expr {$row == 1 ? "bottom" : "top"}] INN }
    }
    set x [mos XDP${row}_1 $lvtp 15 1.5 1 $x $y]
    stripes XDP${row}_1 {tail tail} RI
    stripes XDP${row}_1 {tail:tail2 tail:tail2} RI
    tie_gate XDP${row}_1 right
}
set ring_tail [group_ring n tail [list [expr {$yi1 + 5.0}] [expr {$yi1 - 4.0}] [expr {$yi2 + 5.0}] [expr {$yi2 - 4.0}]]]
tap_strip n $ring_tail [expr {($yi1 + $yi2) / 2.0}]

# ---- NMOS cascodes and bias cascodes (gate vcn)
set y4 -75.2
set x $x0
set x [mos XM5_0 $nmos 20 2.5 2 $x $y4]
set x [mos XM6_0 $nmos 20 2.5 2 [expr {$x + $gap}] $y4]
set x [mos XM6_1 $nmos 20 2.5 2 [expr {$x + $gap}] $y4]
set x [mos XM5_1 $nmos 20 2.5 2 [expr {$x + $gap}] $y4]
foreach d {XM5_0 XM5_1} { stripes $d {fp OUTP fp} R4 }
foreach d {XM6_0 XM6_1} { stripes $d {fn OUTN fn} R4 }
set x [mos XMB1C $nmos 20 2.5 2 [expr {$x + $gap}] $y4]
stripes XMB1C {nx1 IB nx1} R4
set x [mos XMB5C $nmos 20 2.5 2 [expr {$x + $gap}] $y4]
stripes XMB5C {nx5 vbp nx5} R4
foreach d {XM5_0 XM6_0 XM6_1 XM5_1 XMB1C XMB5C} { gates $d top vcn }
set x [mos XMN3 $nmos 3 2.5 1 [expr {$x + $gap}] $y4]
stripes XMN3 {vcn VSS} R4
tie_gate XMN3

# ---- fold sinks: 2 x 4 units, common-centroid, dummies at the ends; IB mirrors beside
set y5a -98.2
set y5b -119.4
foreach {y pattern} [list $y5a {A B B A} $y5b {B A A B}] {
    set row [expr {$y == $y5a ? 1 : 2}]
    set x $x0
    set x [mos XDN${row}_0 $nmos 18 3 1 $x $y]
    tie_gate XDN${row}_0
    stripes XDN${row}_0 {VSS VSS} R5
    set count(A) 0
    set count(B) 0
    foreach unit $pattern {
        if {$unit eq "A"} { set name XM3_[expr {($row - 1) * 2 + $count(A)}]; set drain fp } \
        else { set name XM4_[expr {($row - 1) * 2 + $count(B)}]; set drain fn }
        incr count($unit)
        set x [mos $name $nmos 18 3 2 $x $y]
        stripes $name [list VSS $drain VSS] R5
        gates $name [expr {$row == 1 ? "top" : "bottom"}] cmfb
    }
    set x [mos XDN${row}_1 $nmos 18 3 1 $x $y]
    stripes XDN${row}_1 {VSS VSS} R5
    tie_gate XDN${row}_1 right
}
set x [expr {$x + 2.0}]
foreach {name drain} {XMB1 nx1 XMB5 nx5 XMB4 vcp} {
    set x [mos $name $nmos 18 3 1 [expr {$x + $gap}] $y5a]
    stripes $name [list $drain VSS] R5
    gates $name bottom IB
}
set x [mos XMB2 $nmos 9 3 1 [expr {$x + $gap}] $y5a]
stripes XMB2 {vbp0 VSS} R5
gates XMB2 bottom IB
set ring_nmos [group_ring p VSS [list [expr {$y4 - 0.4}] [expr {$y5a + 1.2}] [expr {$y5b + 1.2}]]]
tap_strip p $ring_nmos [expr {$y4 - 12.0}]
tap_strip p $ring_nmos [expr {$y5a - 10.6}]
unset -nocomplain ::extent

# ---- CMFB switches: four tiles of four transmission gates, refresh capacitor under each tile
set yp -133.8
set yn [expr {$yp - 6.9}]
set xs 29.0
set band {VCMR 1.75 IB 2.35 OUTP 2.95 OUTN 3.55 cmfb 4.15 local 4.75}
set phase_track(P1) [expr {$yn - 1.5}]
set phase_track(P2) [expr {$yn - 2.1}]
set phase_track(P1B) [expr {$yp + 1.5}]
set phase_track(P2B) [expr {$yp + 2.1}]

proc switch_pair {nname pname x la lb phase} {
    global yn yp lvtn lvtp band phase_track
    set p [sky130::${lvtn}_defaults]
    dict set p w 1
    dict set p l 0.15
    dict set p guard 0
    dict set p topc 0
    dict set p botc 1
    # the generator centres the cell on its contacts, so the channel sits 0.155 um above the origin
    place $nname $lvtn $p $x [expr {$yn - 0.155}]
    set p [sky130::${lvtp}_defaults]
    dict set p w 1
    dict set p l 0.35
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    place $pname $lvtp $p $x [expr {$yp + 0.18}]

    # source and drain lines from the nfet to the pfet
    rect m1 [expr {$x - 0.435}] [expr {$yn - 0.5}] [expr {$x - 0.105}] [expr {$yp + 0.5}]
    rect m1 [expr {$x + 0.105}] [expr {$yn - 0.5}] [expr {$x + 0.435}] [expr {$yp + 0.5}]
    foreach {net xv} [list $la [expr {$x - 0.27}] $lb [expr {$x + 0.27}]] {
        set key [expr {[string match r* $net] ? "local" : $net}]
        set y [expr {$yn + [dict get $band $key]}]
        via1 $xv $y
        track_point $net $y $xv
    }

    # gate risers to the phase tracks
    set ty $phase_track($phase)
    rect m1 [expr {$x - 0.16}] [expr {$ty - 0.13}] [expr {$x + 0.16}] [expr {$yn - 0.775 + 0.115}]
    via1 $x $ty
    track_point $phase $ty $x
    set ty $phase_track(${phase}B)
    rect m1 [expr {$x - 0.16}] [expr {$yp + 0.82 - 0.115}] [expr {$x + 0.16}] [expr {$ty + 0.13}]
    via1 $x $ty
    track_point ${phase}B $ty $x
}

set tiles {
    A1 ra1o ra1i OUTP P1 P2 {1 2 3 4}
    A2 ra2o ra2i OUTN P1 P2 {5 6 7 8}
    B1 rb1o rb1i OUTP P2 P1 {1 2 3 4}
    B2 rb2o rb2i OUTN P2 P1 {5 6 7 8}
}
set t 0
foreach {tile o i out pa pb index} $tiles {
    set xt [expr {$xs + 14.0 * $t}]
    set s [string index $tile 0]
    lassign $index k1 k2 k3 k4
    switch_pair XMNS${s}$k1 XMPS${s}$k1 $xt $o VCMR $pa
    switch_pair XMNS${s}$k3 XMPS${s}$k3 [expr {$xt + 1.6}] $o $out $pb
    switch_pair XMNS${s}$k4 XMPS${s}$k4 [expr {$xt + 3.2}] $i cmfb $pb
    switch_pair XMNS${s}$k2 XMPS${s}$k2 [expr {$xt + 4.8}] $i IB $pa

    # refresh capacitor: bottom plate (o) by metal3, top plate (i) by metal4
    set cap [string map {A XCRA B XCRB} $tile]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 11
    dict set p l 11
    set oy [expr {$yn - 10.7}]
    place $cap sky130_fd_pr__cap_mim_m3_1 $p [expr {$xt + 2.4}] $oy
    set ylocal [expr {$yn + [dict get $band local]}]
    via2 [expr {$xt + 0.8}] $ylocal
    track_point $o $ylocal [expr {$xt + 0.8}]
    rect m3 [expr {$xt + 0.6}] [expr {$oy + 5.5}] [expr {$xt + 1.0}] [expr {$ylocal + 0.2}]
    via2 [expr {$xt + 4.0}] $ylocal
    track_point $i $ylocal [expr {$xt + 4.0}]
    rect m3 [expr {$xt + 3.8}] [expr {$oy + 7.0}] [expr {$xt + 4.2}] [expr {$ylocal + 0.2}]
    via3 [expr {$xt + 4.0}] [expr {$oy + 7.2}]
    rect m4 [expr {$xt + 3.8}] [expr {$oy + 5.0}] [expr {$xt + 4.2}] [expr {$oy + 7.4}]
    incr t
}
set xe [expr {$xs + 14.0 * 3 + 4.8}]
ring p [expr {$xs - 1.5}] [expr {$yn - 3.0}] [expr {$xe + 1.5}] [expr {$yn + 1.3}] {top}
set xm [expr {$xs - 1.5 + 0.205}]
via1 $xm [expr {$yn - 0.6}]
track_point VSS [expr {$yn - 0.6}] $xm
ring n [expr {$xs - 1.5}] [expr {$yp - 1.4}] [expr {$xe + 1.5}] [expr {$yp + 3.26}] {bottom}
via1 $xm [expr {$yp + 0.6}]
track_point VDD [expr {$yp + 0.6}] $xm

# ---- CMFB sense capacitors, top plates on cmfb by metal4
set oy [expr {$yn - 30.2}]
set ytop [expr {$yn - 16.9}]
foreach {cap net x ytrack} [list XCS1 OUTP [expr {$xs + 12.0}] [expr {$yn - 17.8}] \
                                 XCS2 OUTN [expr {$xs + 38.0}] [expr {$yn - 18.4}]] {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 22
    dict set p l 22
    place $cap sky130_fd_pr__cap_mim_m3_1 $p $x $oy
    via2 [expr {$x - 4.0}] $ytrack
    track_point $net $ytrack [expr {$x - 4.0}]
    rect m3 [expr {$x - 4.2}] [expr {$oy + 11.0}] [expr {$x - 3.8}] [expr {$ytrack + 0.2}]
    rect m4 [expr {$x + 3.8}] [expr {$oy + 10.6}] [expr {$x + 4.2}] [expr {$ytop + 0.2}]
    set xlast [expr {$x + 4.2}]
}
via3 $column(cmfb) $ytop
rect m4 [expr {$column(cmfb) - 0.2}] [expr {$ytop - 0.2}] $xlast [expr {$ytop + 0.2}]
set column_extra(cmfb) $ytop

# ---- tracks and columns
set spans {}
foreach key [array names tracks] {
    lassign $key net y
    set xs_ $tracks($key)
    if {[info exists column($net)]} {
        lappend xs_ $column($net)
        via2 $column($net) $y
        lappend column_y($net) $y
    } elseif {[llength $xs_] < 2} {
        fail "track $net at $y reaches one point only"
    }
    set left [expr {[tcl::mathfunc::min {*}$xs_] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs_] + 0.2}]
    rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    lappend spans [list $net $y $left $right]
}
foreach net [array names column_extra] { lappend column_y($net) $column_extra($net) }

# two tracks of different nets must clear each other by the metal2 spacing
set n [llength $spans]
for {set a 0} {$a < $n} {incr a} {
    lassign [lindex $spans $a] na ya la ra
    for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
        lassign [lindex $spans $b] nb yb lb rb
        if {$na eq $nb} continue
        if {abs($ya - $yb) < 0.3 + 0.14 && $la < $rb + 0.14 && $lb < $ra + 0.14} {
            fail "tracks $na and $nb collide at $ya / $yb"
        }
    }
}

foreach net [array names column] {
    if {![info exists column_y($net)]} { fail "column $net joins nothing" }
    set bottom [tcl::mathfunc::min {*}$column_y($net)]
    set top [tcl::mathfunc::max {*}$column_y($net)]
    rect m3 [expr {$column($net) - 0.2}] [expr {$bottom - 0.6}] [expr {$column($net) + 0.2}] [expr {$top + 0.2}]
    set column_bottom($net) $bottom
}

# ports on metal3, at the foot of each column
foreach net {VDD VSS INP INN OUTP OUTN IB VCMR P1 P1B P2 P2B} {
    set x $column($net)
    set y [expr {$column_bottom($net) - 0.4}]
    box [g [expr {$x - 0.2}]]um [g [expr {$y - 0.2}]]um [g [expr {$x + 0.2}]]um [g [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

if {[llength $::stderr_lines] > 0} {
    fail "generator messages: [join $::stderr_lines {; }]"
}

select top cell
writeall force
gds write ota.gds
if {![file exists ota.gds]} { fail "no ota.gds written" }
quit -noprompt
