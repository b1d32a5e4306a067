file delete -force integ1.gds integ1.mag

# the kit's generators clamp a size with only a line on stderr, so watch stderr
set clamps {}
rename puts tcl_puts
proc puts {args} {
    if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr" \
            && [string match "*must be*" [lindex $args end]]} {
        lappend ::clamps [lindex $args end]
    }
    uplevel 1 [list tcl_puts {*}$args]
}

proc um {v} {return [format "%.3fum" $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# vias with their metal enclosures
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# one generated cell for each device size, placed as often as needed
proc generate {device args} {
    set p [sky130::${device}_defaults]
    foreach {key value} $args {dict set p $key $value}
    box 0 0 0 0
    set name g[incr ::generated]
    magic::gencell sky130::$device $name {*}$p
    if {[llength $::clamps]} {error "generator clamped $device $args: $::clamps"}
    select cell $name
    set cell [instance list celldef]
    delete
    select clear
    return $cell
}

# track positions: one horizontal metal3 track a net in each channel
proc track {net} {return [dict get $::tracks $net]}
proc reach {net x} {dict lappend ::reaches $net $x}
set tracks [dict create]
set reaches [dict create]

proc stub_down {net x ytop} {
    set y [track $net]
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ytop
    via2 $x $y
    reach $net $x
}
proc stub_up {net x ybottom} {
    set y [track $net]
    rect m2 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] $y
    via2 $x $y
    reach $net $x
}
proc riser {net x1 x2 ybottom} {
    set y [track $net]
    rect m4 $x1 $ybottom $x2 [expr {$y + 0.25}]
    via3 [expr {($x1 + $x2) / 2.0}] $y
    reach $net [expr {($x1 + $x2) / 2.0}]
}

if {[catch {
    load integ1
    snap internal
    drc off

    # capacitor units (a MIM's top plate is its first terminal)
    set unit [generate sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]
    # Cfb1 unit: 7.63 um, not 125 fF's 7.74, since the drawn cell adds ~20 fF of wiring across Cfb1 a side
    set fside 7.63
    set small [generate sky130_fd_pr__cap_mim_m3_1 w $fside l $fside]

    # channels above the arrays, bottom to top
    set y 274.0
    foreach net {VDD P1B P2B P1EB S2PB S2NB RSTB P14B P23B} {dict set tracks $net $y; set y [expr {$y + 1.0}]}
    set ypmos 285.0
    # signal tracks 2 um apart with a VSS shield between each two: unshielded, neighbouring tracks
    # coupled E2 to E3 (6 fF) and FB to TA (16 fF), an offset of -12 fF and +4% on Cfb1
    set y 289.5
    set shields {}
    foreach net {VSS VREF VCM E1 E2 E3 E4 FA FB TA TB SA SB CA CB OUTN OUTP GA GB} {
        dict set tracks $net $y
        if {$net ne "GB"} {lappend shields [expr {$y + 1.0}]}
        set y [expr {$y + 2.0}]
    }
    set ynmos 330.0
    set y 334.5
    foreach net {P1 P2 P1E S2P S2N RST P14 P23} {dict set tracks $net $y; set y [expr {$y + 1.0}]}

    # Cint1 and Ch: one array, ABBA columns, Ch rows above Cint1 rows, a ring of dummies.
    # Both halves of a side share their bottom plate (SA or SB), so a column carries one side.
    set pitchx 30.1
    set pitchy 24.6
    set side {1 A 2 B 3 B 4 A}
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {12.03 + $c * $pitchx}]
        for {set r 0} {$r < 11} {incr r} {
            set y [expr {11.3 + $r * $pitchy}]
            place $unit $x $y
            if {$c == 0 || $c == 5 || $r == 0 || $r == 10} {
                rect m4 [expr {$x + 10.0}] [expr {$y - 2.0}] [expr {$x + 11.7}] [expr {$y + 2.0}]
            }
        }
    }
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {12.03 + $c * $pitchx}]
        foreach r {0 10} {
            set y [expr {11.3 + $r * $pitchy}]
            rect m3 [expr {$x + 12.0}] [expr {$y - 11.3}] [expr {$x + $pitchx - 12.0}] [expr {$y + 11.3}]
        }
    }
    foreach c {0 5} {
        set x [expr {12.03 + $c * $pitchx}]
        for {set r 0} {$r < 10} {incr r} {
            set y [expr {11.3 + $r * $pitchy}]
            rect m3 [expr {$x - 12.03}] [expr {$y + 11.2}] [expr {$x + 12.03}] [expr {$y + $pitchy - 11.2}]
        }
    }
    set x [expr {12.03 + 0 * $pitchx}]
    riser VSS [expr {$x - 5.0}] [expr {$x - 4.0}] [expr {11.3 + 10 * $pitchy + 10.0}]

    foreach {c s} $side {
        set x [expr {12.03 + $c * $pitchx}]
        for {set r 1} {$r < 9} {incr r} {
            set y [expr {11.3 + $r * $pitchy}]
            rect m3 [expr {$x - 12.03}] [expr {$y + 11.2}] [expr {$x + 12.03}] [expr {$y + $pitchy - 11.2}]
            if {$r != 5} {
                rect m4 [expr {$x - 3.73}] [expr {$y + 10.8}] [expr {$x + 2.27}] [expr {$y + $pitchy - 10.8}]
            }
        }
        set w1 [expr {$x + 13.03}]
        set w2 [expr {$x + 14.63}]
        set w3 [expr {$x + 16.23}]

        # Ch top plate (GA or GB) from the top row
        set y [expr {11.3 + 9 * $pitchy}]
        rect m4 [expr {$x + 6.0}] [expr {$y + 10.5}] [expr {$x + 7.0}] [expr {$y + 12.4}]
        rect m4 [expr {$x + 6.0}] [expr {$y + 11.6}] [expr {$w1 + 0.8}] [expr {$y + 12.4}]
        riser G$s $w1 [expr {$w1 + 0.8}] [expr {$y + 11.6}]

        # bottom plates (SA or SB) from the top row's contact strip
        rect m4 [expr {$x + 11.6}] [expr {$y + 8.0}] [expr {$w2 + 0.8}] [expr {$y + 9.0}]
        riser S$s $w2 [expr {$w2 + 0.8}] [expr {$y + 8.0}]

        # Cint1 top plate (CA or CB) from its top row, up the channel past Ch
        set y [expr {11.3 + 5 * $pitchy}]
        rect m4 [expr {$x + 6.0}] [expr {$y + 10.5}] [expr {$x + 7.0}] [expr {$y + 12.4}]
        rect m4 [expr {$x + 6.0}] [expr {$y + 11.6}] [expr {$w3 + 0.8}] [expr {$y + 12.4}]
        riser C$s $w3 [expr {$w3 + 0.8}] [expr {$y + 11.6}]
    }

    # Cfb1: one row ABBA between dummy rows and columns; edges are placed from the unit's half side e
    set e [expr {$fside / 2.0}]
    set fpitchx 15.6
    set fpitchy 10.14
    set fx0 185.36
    set fy0 237.02
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {$fx0 + $c * $fpitchx}]
        for {set r 0} {$r < 3} {incr r} {
            set y [expr {$fy0 + $r * $fpitchy}]
            place $small $x $y
            if {$c == 0 || $c == 5 || $r != 1} {
                rect m4 [expr {$x + $e - 1.07}] [expr {$y - 1.0}] [expr {$x + $e + 0.53}] [expr {$y + 1.0}]
            }
        }
    }
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {$fx0 + $c * $fpitchx}]
        foreach r {0 2} {
            set y [expr {$fy0 + $r * $fpitchy}]
            rect m3 [expr {$x + $e + 0.88}] [expr {$y - $e - 0.2}] [expr {$x + $fpitchx - $e - 0.88}] [expr {$y + $e + 0.2}]
        }
    }
    foreach c {0 5} {
        set x [expr {$fx0 + $c * $fpitchx}]
        for {set r 0} {$r < 2} {incr r} {
            set y [expr {$fy0 + $r * $fpitchy}]
            rect m3 [expr {$x - $e - 0.93}] [expr {$y + $e + 0.13}] [expr {$x + $e + 0.93}] [expr {$y + $fpitchy - $e - 0.13}]
        }
    }
    riser VSS [expr {$fx0 - 2.0}] [expr {$fx0 - 1.0}] [expr {$fy0 + 2 * $fpitchy + 3.0}]
    foreach {c s} $side {
        set x [expr {$fx0 + $c * $fpitchx}]
        set y [expr {$fy0 + $fpitchy}]
        set w1 [expr {$x + 5.8}]
        set w2 [expr {$x + 7.4}]
        rect m4 [expr {$x + 0.5}] [expr {$y + $e - 0.57}] [expr {$x + 1.3}] [expr {$y + $e + 1.3}]
        rect m4 [expr {$x + 0.5}] [expr {$y + $e + 0.5}] [expr {$w1 + 0.8}] [expr {$y + $e + 1.3}]
        riser T$s $w1 [expr {$w1 + 0.8}] [expr {$y + $e + 0.5}]
        rect m4 [expr {$x + $e + 0.43}] [expr {$y + 1.5}] [expr {$w2 + 0.8}] [expr {$y + 2.3}]
        riser F$s $w2 [expr {$w2 + 0.8}] [expr {$y + 1.5}]
    }

    # switches: name model w l drain gate source; nfets above the signal channel, pfets below it
    set nmos {
        MNE1 nfet_01v8_lvt 4 0.15 E1 P2 SA
        MNE2 nfet_01v8_lvt 4 0.15 E2 P2 SA
        MNE3 nfet_01v8_lvt 4 0.15 E3 P2 SB
        MNE4 nfet_01v8_lvt 4 0.15 E4 P2 SB
        MNCA nfet_01v8_lvt 4 0.15 CA P2 OUTN
        MNCB nfet_01v8_lvt 4 0.15 CB P2 OUTP
        MNSA nfet_01v8_lvt 2 0.15 SA P1E VCM
        MNSB nfet_01v8_lvt 2 0.15 SB P1E VCM
        MNAZA nfet_01v8_lvt 1 0.15 OUTN P1E GA
        MNAZB nfet_01v8_lvt 1 0.15 OUTP P1E GB
        MNRA nfet_01v8_lvt 1 0.15 CA RST SA
        MNRB nfet_01v8_lvt 1 0.15 CB RST SB
        MNFA nfet_01v8_lvt 1 0.15 FA P2 VCM
        MNFB nfet_01v8_lvt 1 0.15 FB P2 VCM
        MNTA nfet_01v8_lvt 1 0.15 TA P1E VCM
        MNTB nfet_01v8_lvt 1 0.15 TB P1E VCM
        MNTAP nfet_01v8_lvt 1 0.15 TA S2P SA
        MNTBP nfet_01v8_lvt 1 0.15 TB S2P SB
        MNTAN nfet_01v8_lvt 1 0.15 TA S2N SB
        MNTBN nfet_01v8_lvt 1 0.15 TB S2N SA
        MNGE2 nfet_01v8 2 0.15 E2 P23 VSS
        MNGE4 nfet_01v8 2 0.15 E4 P14 VSS
        MNGFB nfet_01v8 0.5 0.15 FB P1 VSS
    }
    set pmos {
        MPE1 pfet_01v8_lvt 4 0.35 E1 P2B SA
        MPE2 pfet_01v8_lvt 4 0.35 E2 P2B SA
        MPE3 pfet_01v8_lvt 4 0.35 E3 P2B SB
        MPE4 pfet_01v8_lvt 4 0.35 E4 P2B SB
        MPCA pfet_01v8_lvt 4 0.35 CA P2B OUTN
        MPCB pfet_01v8_lvt 4 0.35 CB P2B OUTP
        MPSA pfet_01v8_lvt 2 0.35 SA P1EB VCM
        MPSB pfet_01v8_lvt 2 0.35 SB P1EB VCM
        MPAZA pfet_01v8_lvt 1 0.35 OUTN P1EB GA
        MPAZB pfet_01v8_lvt 1 0.35 OUTP P1EB GB
        MPRA pfet_01v8_lvt 1 0.35 CA RSTB SA
        MPRB pfet_01v8_lvt 1 0.35 CB RSTB SB
        MPFA pfet_01v8_lvt 1 0.35 FA P2B VCM
        MPFB pfet_01v8_lvt 1 0.35 FB P2B VCM
        MPTA pfet_01v8_lvt 1 0.35 TA P1EB VCM
        MPTB pfet_01v8_lvt 1 0.35 TB P1EB VCM
        MPTAP pfet_01v8_lvt 1 0.35 TA S2PB SA
        MPTBP pfet_01v8_lvt 1 0.35 TB S2PB SB
        MPTAN pfet_01v8_lvt 1 0.35 TA S2NB SB
        MPTBN pfet_01v8_lvt 1 0.35 TB S2NB SA
        MPVE1 pfet_01v8 4 0.15 E1 P14B VREF
        MPVE1B pfet_01v8 4 0.15 E1 P14B VREF
        MPVE1C pfet_01v8 4 0.15 E1 P14B VREF
        MPVE3 pfet_01v8 4 0.15 E3 P23B VREF
        MPVE3B pfet_01v8 4 0.15 E3 P23B VREF
        MPVE3C pfet_01v8 4 0.15 E3 P23B VREF
        MPVFA pfet_01v8 1 0.15 FA P1B VREF
    }
    set cells [dict create]
    set xstart 5.0
    set pitch 3.4

    # nfets: gate contact on top to the clock channel, drain and source down, guard ring tied to VSS
    set i 0
    foreach {name model w l drain gate source} $nmos {
        set key $model/$w/$l
        if {![dict exists $cells $key]} {
            dict set cells $key [generate sky130_fd_pr__$model w $w l $l topc 1 botc 0 guard 1]
        }
        set x [expr {$xstart + $i * $pitch}]
        set y $ynmos
        place [dict get $cells $key] $x $y
        set dx [expr {$l / 2.0 + 0.145}]
        set ybottom [expr {$y - $w / 2.0 - 0.155}]
        set ygate [expr {$y + $w / 2.0 + 0.2}]
        set yring [expr {$y - $w / 2.0 - 0.715 + 0.085}]
        set xring [expr {$x - $l / 2.0 - 0.8 + 0.085}]
        via1 [expr {$x - $dx}] [expr {$ybottom + 0.16}]
        stub_down $drain [expr {$x - $dx}] [expr {$ybottom + 0.16}]
        via1 [expr {$x + $dx}] [expr {$ybottom + 0.16}]
        stub_down $source [expr {$x + $dx}] [expr {$ybottom + 0.16}]
        via1 $x $ygate
        stub_up $gate $x $ygate
        mcon $xring $yring
        via1 $xring $yring
        stub_down VSS $xring $yring
        incr i
    }

    # pfets: one well, gate contact below to the clock channel, drain and source up, ring tied to VDD
    set i 0
    set hmax 0
    foreach {name model w l drain gate source} $pmos {
        set key $model/$w/$l
        if {![dict exists $cells $key]} {
            dict set cells $key [generate sky130_fd_pr__$model w $w l $l topc 0 botc 1 guard 1]
        }
        set x [expr {$xstart + $pitch / 2.0 + $i * $pitch}]
        set y $ypmos
        place [dict get $cells $key] $x $y
        set dx [expr {$l / 2.0 + 0.145}]
        set ytop [expr {$y + $w / 2.0 + 0.18}]
        set ygate [expr {$y - $w / 2.0 - 0.2}]
        set yring [expr {$y - $w / 2.0 - 0.74 + 0.085}]
        set xring [expr {$x - $l / 2.0 - 0.8 + 0.085}]
        via1 [expr {$x - $dx}] [expr {$ytop - 0.16}]
        stub_up $drain [expr {$x - $dx}] [expr {$ytop - 0.16}]
        via1 [expr {$x + $dx}] [expr {$ytop - 0.16}]
        stub_up $source [expr {$x + $dx}] [expr {$ytop - 0.16}]
        via1 $x $ygate
        stub_down $gate $x $ygate
        mcon $xring $yring
        via1 $xring $yring
        stub_down VDD $xring $yring
        incr i
    }
    set xend [expr {$xstart + $pitch / 2.0 + ($i - 1) * $pitch}]
    rect nwell [expr {$xstart + $pitch / 2.0 - 1.6}] [expr {$ypmos - 3.2}] [expr {$xend + 1.6}] [expr {$ypmos + 3.2}]

    # tracks span their connections, the two (four) of a pair (the electrodes) alike, so that each
    # sees the same shield; ports start at the left edge and carry their labels
    set ports {VDD VSS VREF VCM E1 E2 E3 E4 SA SB GA GB OUTP OUTN P1 P1B P2 P2B P1E P1EB S2P S2PB S2N S2NB RST RSTB P14 P14B P23 P23B}
    set groups {{E1 E2 E3 E4} {FA FB} {TA TB} {SA SB} {CA CB} {OUTN OUTP} {GA GB}}
    dict for {net y} $tracks {
        set xs [dict get $reaches $net]
        foreach g $groups {
            if {$net in $g} {set xs {}; foreach n $g {lappend xs {*}[dict get $reaches $n]}}
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        if {$net in $ports} {set left -2.0}
        rect m3 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        lappend rights $right
    }
    # shields across the whole signal channel, tied to VSS by a metal2 strap at its left end
    set right [tcl::mathfunc::max {*}$rights]
    foreach y $shields {
        rect m3 -0.9 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        via2 -0.6 $y
    }
    via2 -0.6 [track VSS]
    rect m2 -0.73 [expr {[track VSS] - 0.2}] -0.47 [expr {[lindex $shields end] + 0.2}]
    foreach net $ports {
        set y [track $net]
        box [um -2.0] [um [expr {$y - 0.25}]] [um -1.0] [um [expr {$y + 0.25}]]
        label $net FreeSans 0.4um 0 0 0 c metal3
        port make
    }

    select top cell
    gds write integ1.gds
    if {[llength $clamps]} {error "generator clamped: $clamps"}
} message]} {
    tcl_puts stderr "integ1.tcl: $message"
    file delete -force integ1.gds
    exit 1
}
quit -noprompt
