# bootswitch of xschem/bootswitch.sch, drawn on a 5 nm grid in um; metal1 tracks run in three channels
# between the rails and the two device rows, metal2 runs vertically, the capacitors sit on metal5 and topmetal1

proc bootswitch_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# via with 0.05 um of both metals around the cut
proc bootswitch_via {cut x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $cut]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $cut]
    set half [dict get {via1 0.145 via2 0.145 via3 0.15 via4 0.15} $cut]
    # Magic's via area includes a 5 nm border around the 0.19 um cut
    set cutsize 0.1
    bootswitch_rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    bootswitch_rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    bootswitch_rect $cut [expr {$x - $cutsize}] [expr {$y - $cutsize}] [expr {$x + $cutsize}] [expr {$y + $cutsize}]
}

# a via on a tap strip, where the contact row gives way to it: Magic stacks no via on a diffusion contact
proc bootswitch_tie {x y contact diffusion {left -1e9} {right 1e9}} {
    set x1 [expr {max($x - 0.3, $left)}]
    set x2 [expr {min($x + 0.3, $right)}]
    box values ${x1}um [expr {$y - 0.21}]um ${x2}um [expr {$y + 0.21}]um
    erase $contact
    paint $diffusion
    bootswitch_rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    bootswitch_via via1 $x $y
}

# metal2 up to metal5 at a point of a metal2 wire, with landings of 0.6 um on metal3 and metal4
proc bootswitch_stack {x y} {
    foreach cut {via2 via3 via4} {bootswitch_via $cut $x $y}
    bootswitch_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    bootswitch_rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# topvia1 from a metal5 landing to topmetal1, beside the capacitors
proc bootswitch_topvia {x y} {
    bootswitch_rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    bootswitch_rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    bootswitch_rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# mim capacitor drawn by hand, so that sizes under the generator's 2 um minimum stay as in the schematic;
# size is one side or a width and height, the bottom plate (metal5) is drawn by the caller and the top
# plate contact keeps inset inside the mim
proc bootswitch_mim {x y size {inset 0.3}} {
    lassign [concat $size $size] w h
    bootswitch_rect mimcap $x $y [expr {$x + $w}] [expr {$y + $h}]
    bootswitch_rect mimcc [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $w - $inset}] [expr {$y + $h - $inset}]
}

# one transistor from the kit generator with its bounding box's lower left at (x, y);
# short nmos gates are contacted at the top, short pmos gates at the bottom
proc bootswitch_mos {name type w l x y} {
    global terminal
    box values 0 0 0 0
    if {$l >= 1} {
        set contacts {topc 0 botc 0}
    } elseif {$type eq "sg13_lv_nmos"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    magic::gencell sg13g2::$type $name w $w l $l m 1 nf 1 guard 0 viagate 0 {*}$contacts
    select cell $name
    move to $x $y
    select cell $name
    set bbox [box values]
    foreach pin {D S} {
        findlabel $name/$pin
        set point [box values]
        set terminal($name,$pin) [list [lindex $point 0] [lindex $point 1]]
    }
    if {$l >= 1} {
        # the generator's gate contact on a narrow long device comes within 0.15 um of the drain
        # contact, so draw_bootswitch contacts the gate 0.6 um above the channel's centre instead
        lassign $terminal($name,D) x1 y
        set x [expr {($x1 + [lindex $terminal($name,S) 0]) / 2}]
        set terminal($name,G) [list $x [expr {$y + 0.6}]]
        set terminal($name,own) 1
    } else {
        findlabel $name/G
        set point [box values]
        set terminal($name,G) [list [lindex $point 0] [lindex $point 1]]
    }
    select clear
    return $bbox
}

# channel tracks: each net gets a metal1 track in each channel it uses, packed from the left edge
proc bootswitch_pack {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    set tracks {}
    foreach span $order {
        lassign $span net left right
        set slot -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.6 < $left} {
                set slot $i
                break
            }
        }
        if {$slot < 0} {
            lappend ends $right
            set slot [expr {[llength $ends] - 1}]
        } else {
            lset ends $slot $right
        }
        lappend tracks $net $slot
    }
    return [list [llength $ends] $tracks]
}

proc draw_bootswitch {} {
    global terminal
    load bootswitch
    select top cell
    delete

    # columns left to right: name type w l drain gate source bulk, nmos row first;
    # the empty column leaves room for c2 and c4 above and takes kick up to c2; the next five stand in the
    # switch's isolbox, the first three of them under the well at top, and the last in the kick diode's isolbox
    set columns {
        {{xm2 sg13_lv_nmos 0.3 0.13 hold sample vss vss} {xm1 sg13_lv_pmos 0.5 0.13 hold sample vdd vdd}}
        {{xm4 sg13_lv_nmos 0.3 0.13 ready hold vss vss} {xm3 sg13_lv_pmos 0.5 0.13 ready hold vdd vdd}}
        {{xm6 sg13_lv_nmos 0.3 0.13 delay1 hold vss vss} {xm5 sg13_lv_pmos 0.5 0.13 delay1 hold vdd vdd}}
        {{xm8 sg13_lv_nmos 0.8 0.13 kick delay1 vss vss} {xm7 sg13_lv_pmos 1.5 0.13 kick delay1 vdd vdd}}
        {{xm10 sg13_lv_nmos 0.3 0.13 delay2 kick vss vss} {xm9 sg13_lv_pmos 0.5 0.13 delay2 kick vdd vdd}}
        {{xm12 sg13_lv_nmos 0.3 0.13 delay3 delay2 vss vss} {xm11 sg13_lv_pmos 0.5 0.13 delay3 delay2 vdd vdd}}
        {{xm15 sg13_lv_nmos 0.5 0.13 timer delay3 vss vss} {xm14 sg13_lv_pmos 0.15 0.13 timer delay3 charge vdd}}
        {{xm27 sg13_lv_nmos 0.5 0.13 stack boost_b vss vss} {xm13 sg13_lv_pmos 0.15 4 charge vss vdd vdd}}
        {{xm26 sg13_lv_nmos 0.5 0.13 direct_b ready stack vss} {}}
        {{xm17 sg13_lv_nmos 0.3 0.13 boost_b timer vss vss} {xm16 sg13_lv_pmos 0.5 0.13 boost_b timer vdd vdd}}
        {{xm19 sg13_lv_nmos 0.3 0.13 boost boost_b vss vss} {xm18 sg13_lv_pmos 0.5 0.13 boost boost_b vdd vdd}}
        {{xm21 sg13_lv_nmos 0.3 0.13 delay4 boost_b vss vss} {xm20 sg13_lv_pmos 0.5 0.13 delay4 boost_b vdd vdd}}
        {{xm23 sg13_lv_nmos 0.3 0.13 discharge delay4 vss vss} {xm22 sg13_lv_pmos 0.5 0.13 discharge delay4 vdd vdd}}
        {{xm29 sg13_lv_nmos 0.15 1 vin boost bottom vss} {xm24 sg13_lv_pmos 1.5 0.13 direct_b ready vdd vdd}}
        {{xm31 sg13_lv_nmos 0.3 1 bottom discharge vss vss} {xm25 sg13_lv_pmos 1.5 0.13 direct_b boost_b vdd vdd}}
        {{} {xm30 sg13_lv_pmos 0.15 1 bottom boost_b vin vdd}}
        {{} {xm28 sg13_lv_pmos 1 0.13 vout direct_b vin vdd}}
        {{} {}}
        {{xm36 sg13_lv_nmos 0.3 1 control gate bottom bottom} {xm35 sg13_lv_pmos 0.3 0.5 control gate top top}}
        {{xm34 sg13_lv_nmos 2 0.13 gate control bottom bottom} {xm33 sg13_lv_pmos 2 0.13 gate control top top}}
        {{xm32 sg13_lv_nmos 6 0.13 middle gate vin bottom} {xm37 sg13_lv_pmos 0.3 1 top gate vdd top}}
        {{xm39 sg13_lv_nmos 0.3 0.13 middle hold bottom bottom} {}}
        {{xm38 sg13_lv_nmos 6 0.13 vout gate middle bottom} {}}
        {{xm41 sg13_lv_nmos 0.3 0.5 kick kick control kick} {}}
    }
    # isolboxes by column: first, last, p-well net, n-ring net
    set isolboxes {{18 22 bottom vdd} {23 23 kick kick}}
    set topwell {18 20}
    set boxed {}
    foreach box $isolboxes {
        lassign $box first last
        for {set c $first} {$c <= $last} {incr c} {lappend boxed $c}
    }

    set pitch 0.6
    set gap 0.7
    set ring 1.05
    set inset 0.6
    set strip 0.42

    # horizontal placement, rows at a provisional height; an isolbox takes its ring and margins
    # on both sides, and the pmos of a column is shifted when its gate net differs from the nmos
    set x 1.6
    set gaps [list 1.0]
    set hole {}
    set place {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        foreach box $isolboxes {
            lassign $box first last net
            if {$c == $first} {
                set x [expr {$x + 0.9 + $ring + $inset}]
                dict set hole $first left [expr {$x - $inset}]
            }
        }
        lassign [lindex $columns $c] nmos pmos
        set right [expr {$nmos eq {} && $pmos eq {} ? $x + 6.4 : $x}]
        set nmos_gate {}
        if {$nmos ne {}} {
            lassign $nmos name type w l
            set bbox [bootswitch_mos $name $type $w $l $x 0]
            set right [lindex $bbox 2]
            set nmos_gate [lindex $terminal($name,G) 0]
        }
        if {$pmos ne {}} {
            lassign $pmos name type w l
            set bbox [bootswitch_mos $name $type $w $l [expr {$x - 0.31}] 20]
            set bbox [list [expr {[lindex $bbox 0] + 0.31}] [lindex $bbox 1] [expr {[lindex $bbox 2] - 0.31}] [lindex $bbox 3]]
            if {$nmos_gate ne {}} {
                set shift [expr {$nmos_gate - [lindex $terminal($name,G) 0]}]
                if {[lindex $nmos 5] ne [lindex $pmos 5]} {set shift [expr {$shift + 0.6}]}
                if {$shift < 0} {set shift 0}
                if {$shift > 0} {
                    select cell $name
                    move e $shift
                    select clear
                }
                foreach pin {D G S} {lset terminal($name,$pin) 0 [expr {[lindex $terminal($name,$pin) 0] + $shift}]}
                set bbox [list [expr {[lindex $bbox 0] + $shift}] [lindex $bbox 1] [expr {[lindex $bbox 2] + $shift}] [lindex $bbox 3]]
            }
            set right [expr {max($right, [lindex $bbox 2])}]
        }
        lappend place [list $x $right]
        foreach box $isolboxes {
            lassign $box first last net
            if {$c == $last} {
                dict set hole $first right [expr {$right + $inset}]
                set right [expr {$right + $inset + $ring + 1.7}]
            }
        }
        set x [expr {$right + $gap}]
        lappend gaps [expr {$x - $gap / 2}]
    }
    set width [expr {$x + 0.6}]

    # which channel each terminal reaches: nmos source and drain down to A, gates to B,
    # pmos source and drain up to C; vss and vdd sources go to the rails instead
    set drops {}
    foreach column $columns {
        lassign $column nmos pmos
        foreach device [list $nmos $pmos] kind {n p} {
            if {$device eq {}} continue
            lassign $device name type w l drain gate source
            foreach pin {D G S} net [list $drain $gate $source] {
                if {$pin eq "G"} {
                    set channel [expr {$kind eq "p" && $l >= 1 ? "C" : "B"}]
                } elseif {$kind eq "n"} {
                    set channel [expr {$net eq "vss" ? "rail_n" : "A"}]
                } else {
                    set channel [expr {$net eq "vdd" ? "rail_p" : "C"}]
                }
                lappend drops [list $name $pin $net $channel $kind $l]
            }
        }
    }

    # nets by channel with the x of each drop
    array set reach {}
    foreach drop $drops {
        lassign $drop name pin net channel
        if {$channel in {A B C}} {
            lappend reach($net,$channel) [lindex $terminal($name,$pin) 0]
        }
    }
    # pins: vin at the left edge and vout at the right edge on channel A, sample at the bottom from channel B
    lappend reach(vin,A) 0.3
    lappend reach(vout,A) [expr {$width - 0.3}]
    lappend reach(sample,B) [lindex $gaps 0]

    # feedthroughs in the gaps between columns, for nets on more than one channel and for vss in B
    # the long nets of the switch's core keep the gaps after these columns, which the capacitors above
    # are placed against; the others take the free gap nearest their middle
    set fixed {hold 0 kick 3 vss 8 vin 9 bottom 16 vout 17 control 18 gate 19}
    set free [lrange $gaps 1 end-1]
    dict for {net column} $fixed {
        set free [lsearch -all -inline -not -exact $free [lindex $gaps [expr {$column + 1}]]]
    }
    set through {}
    set nets [lsort -unique [lmap key [array names reach] {lindex [split $key ,] 0}]]
    set nets [concat [dict keys $fixed] [lmap net $nets {expr {[dict exists $fixed $net] ? [continue] : $net}}]]
    foreach net $nets {
        set channels [lsort [lmap key [array names reach $net,*] {lindex [split $key ,] 1}]]
        if {[llength $channels] < 2 && $net ne "vss"} continue
        set xs {}
        foreach channel $channels {lappend xs {*}$reach($net,$channel)}
        set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best {}
        if {[dict exists $fixed $net]} {
            set best [lindex $gaps [expr {[dict get $fixed $net] + 1}]]
        } else {
            foreach candidate $free {
                if {$best eq {} || abs($candidate - $mean) < abs($best - $mean)} {set best $candidate}
            }
        }
        set free [lsearch -all -inline -not -exact $free $best]
        dict set through $net $best
        foreach channel $channels {lappend reach($net,$channel) $best}
    }

    # kick reaches the empty column, where c2 takes it up to metal5
    set kick_x [expr {[lindex [lindex $place 17] 0] + 2.6}]
    lappend reach(kick,B) $kick_x

    # delay1 reaches the free gap nearest the well net on its left, where c4 takes it up to metal5
    set beside [dict get $through bottom]
    set spare {}
    foreach candidate $free {
        if {$candidate < $beside && ($spare eq {} || $candidate > $spare)} {set spare $candidate}
    }
    lappend reach(delay1,B) $spare

    # tracks per channel
    foreach channel {A B C} {
        set spans {}
        foreach key [array names reach *,$channel] {
            set net [lindex [split $key ,] 0]
            set xs $reach($key)
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
        }
        lassign [bootswitch_pack $spans] count slots
        set tracks($channel) $count
        set slot($channel) $slots
        set span($channel) $spans
    }

    # heights of the rows, with the isolbox holes, their p-well taps and rings below and above
    set top_n 0
    set top_p 0
    set lift [expr {$ring + $inset + $strip + 0.5}]
    for {set c 0} {$c < [llength $columns]} {incr c} {
        lassign [lindex $columns $c] nmos pmos
        if {$nmos ne {}} {
            select cell [lindex $nmos 0]
            set height [expr {[lindex [box values] 3] - [lindex [box values] 1]}]
            if {$c in $boxed} {set height [expr {$height + $lift + $inset + $ring}]}
            set top_n [expr {max($top_n, $height)}]
        }
        if {$pmos ne {}} {
            select cell [lindex $pmos 0]
            set top_p [expr {max($top_p, [lindex [box values] 3] - [lindex [box values] 1])}]
        }
    }
    select clear

    set rail_n 0.6
    set base_a [expr {$rail_n + 0.45}]
    set strip_n [expr {$base_a + $tracks(A) * $pitch}]
    set row_n [expr {$strip_n + $strip + 0.45}]
    set base_b [expr {$row_n + $top_n + 0.5}]
    set row_p [expr {max($base_b + $tracks(B) * $pitch + 0.45, $row_n + $top_n + 1.9)}]
    set strip_p [expr {$row_p + $top_p + 0.1}]
    set base_c [expr {$strip_p + $strip + 0.45}]
    set rail_p [expr {$base_c + $tracks(C) * $pitch}]
    set height [expr {$rail_p + 0.6}]

    # rows to their heights
    for {set c 0} {$c < [llength $columns]} {incr c} {
        lassign [lindex $columns $c] nmos pmos
        foreach device [list $nmos $pmos] y [list [expr {$row_n + ($c in $boxed ? $lift : 0)}] $row_p] {
            if {$device eq {}} continue
            set name [lindex $device 0]
            select cell $name
            set dy [expr {$y - [lindex [box values] 1]}]
            move n $dy
            foreach pin {D G S} {lset terminal($name,$pin) 1 [expr {[lindex $terminal($name,$pin) 1] + $dy}]}
        }
    }
    select clear

    # track heights
    foreach channel {A B C} base [list $base_a $base_b $base_c] {
        foreach {net index} $slot($channel) {set level($net,$channel) [expr {$base + 0.15 + $index * $pitch}]}
    }
    set level_rail(rail_n) [expr {$rail_n / 2}]
    set level_rail(rail_p) [expr {$rail_p + 0.3}]

    # the generator's gate vias and small contacts break the spacing and area rules on short and narrow
    # devices: gates of short devices are led 0.4 um away from the channel on metal1 before their via,
    # and every source and drain gets a larger metal1 patch on the side away from the gate
    foreach drop $drops {
        lassign $drop name pin net channel kind l
        lassign $terminal($name,$pin) x y
        set up [expr {$kind eq "n" || $l >= 1}]
        if {$pin eq "G"} {
            if {[info exists terminal($name,own)]} {
                bootswitch_rect poly [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                bootswitch_rect polycont [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
            if {$l < 1} {
                set end [expr {$up ? $y + 0.4 : $y - 0.4}]
                bootswitch_rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $end
                set y $end
                set terminal($name,$pin) [list $x $y]
            }
            bootswitch_via via1 $x $y
        } elseif {$up} {
            bootswitch_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.35}] [expr {$x + 0.13}] [expr {$y + 0.1}]
        } else {
            bootswitch_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.35}]
        }
    }

    # drops from each terminal to its track or rail, with a via at the track
    foreach drop $drops {
        lassign $drop name pin net channel kind
        lassign $terminal($name,$pin) x y
        if {$channel in {rail_n rail_p}} {
            set target $level_rail($channel)
        } else {
            set target $level($net,$channel)
            bootswitch_via via1 $x $target
        }
        bootswitch_rect metal2 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $target
    }

    # tracks
    foreach channel {A B C} {
        foreach item $span($channel) {
            lassign $item net left right
            set y $level($net,$channel)
            bootswitch_rect metal1 [expr {$left + 0.05}] [expr {$y - 0.145}] [expr {$right - 0.05}] [expr {$y + 0.145}]
        }
    }

    # feedthroughs between the channels of a net
    dict for {net x} $through {
        set ys {}
        foreach channel {A B C} {
            if {[info exists level($net,$channel)]} {
                lappend ys $level($net,$channel)
                bootswitch_via via1 $x $level($net,$channel)
            }
        }
        if {$net eq "vss"} {lappend ys $level_rail(rail_n)}
        bootswitch_rect metal2 [expr {$x - 0.145}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.145}] [tcl::mathfunc::max {*}$ys]
    }

    # rails and substrate and well taps
    set first_box [dict get $hole 18 left]
    bootswitch_rect metal2 1.6 0 $width $rail_n
    bootswitch_rect metal2 0 $rail_p $width $height
    set tap_end [expr {$first_box - $inset - $ring - 0.9}]
    bootswitch_rect psd 0.4 $strip_n $tap_end [expr {$strip_n + $strip}]
    bootswitch_rect psc 0.5 [expr {$strip_n + 0.13}] [expr {$tap_end - 0.1}] [expr {$strip_n + 0.29}]
    bootswitch_rect metal1 0.4 [expr {$strip_n + 0.06}] $tap_end [expr {$strip_n + 0.36}]
    set well_end [lindex [lindex $place 16] 1]
    bootswitch_rect nwell 0.1 [expr {$row_p - 0.35}] [expr {$well_end + 0.4}] [expr {$strip_p + $strip + 0.3}]
    bootswitch_rect nsd 0.4 $strip_p [expr {$well_end + 0.1}] [expr {$strip_p + $strip}]
    bootswitch_rect nsc 0.5 [expr {$strip_p + 0.13}] $well_end [expr {$strip_p + 0.29}]
    bootswitch_rect metal1 0.4 [expr {$strip_p + 0.06}] [expr {$well_end + 0.1}] [expr {$strip_p + 0.36}]

    # sources on the rails tie the tap strips where they cross them
    foreach drop $drops {
        lassign $drop name pin net channel kind
        lassign $terminal($name,$pin) x y
        if {$channel eq "rail_n" && $x < $tap_end - 0.2} {bootswitch_tie $x [expr {$strip_n + $strip / 2}] psc psd}
        if {$channel eq "rail_p" && $x < $well_end} {bootswitch_tie $x [expr {$strip_p + $strip / 2}] nsc nsd}
    }

    # isolboxes: hole, p-well tap, n-ring on every side, nBuLay 0.4 um inside the ring's outer edge,
    # the diode recognition layer over the ring as the kit's own isolbox draws it
    foreach box $isolboxes {
        lassign $box first last net ringnet
        set left [dict get $hole $first left]
        set right [dict get $hole $first right]
        set bottom [expr {$row_n + $ring}]
        set top $bottom
        for {set c $first} {$c <= $last} {incr c} {
            set nmos [lindex [lindex $columns $c] 0]
            if {$nmos eq {}} continue
            select cell [lindex $nmos 0]
            set top [expr {max($top, [lindex [box values] 3] + $inset)}]
        }
        select clear
        dict set hole $first top $top
        set outer [list [expr {$left - $ring}] [expr {$bottom - $ring}] [expr {$right + $ring}] [expr {$top + $ring}]]
        lassign $outer x1 y1 x2 y2
        bootswitch_rect pwell $left $bottom $right $top
        bootswitch_rect dnwell [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
        foreach side [list [list $x1 $y1 $x2 $bottom] [list $x1 $top $x2 $y2] [list $x1 $bottom $left $top] [list $right $bottom $x2 $top]] {
            bootswitch_rect nwell {*}$side
            bootswitch_rect diodeid {*}$side
        }
        set a1 [expr {$x1 + 0.24}]
        set b1 [expr {$y1 + 0.24}]
        set a2 [expr {$x2 - 0.24}]
        set b2 [expr {$y2 - 0.24}]
        foreach side [list [list $a1 $b1 $a2 [expr {$b1 + 0.57}]] [list $a1 [expr {$b2 - 0.57}] $a2 $b2] \
                [list $a1 $b1 [expr {$a1 + 0.57}] $b2] [list [expr {$a2 - 0.57}] $b1 $a2 $b2]] {
            bootswitch_rect nsd {*}$side
        }
        set m1 [expr {$x1 + 0.525}]
        set n1 [expr {$y1 + 0.525}]
        set m2 [expr {$x2 - 0.525}]
        set n2 [expr {$y2 - 0.525}]
        foreach side [list [list [expr {$m1 + 0.4}] [expr {$n1 - 0.085}] [expr {$m2 - 0.4}] [expr {$n1 + 0.085}]] \
                [list [expr {$m1 + 0.4}] [expr {$n2 - 0.085}] [expr {$m2 - 0.4}] [expr {$n2 + 0.085}]] \
                [list [expr {$m1 - 0.085}] [expr {$n1 + 0.4}] [expr {$m1 + 0.085}] [expr {$n2 - 0.4}]] \
                [list [expr {$m2 - 0.085}] [expr {$n1 + 0.4}] [expr {$m2 + 0.085}] [expr {$n2 - 0.4}]]] {
            bootswitch_rect nsc {*}$side
        }
        foreach side [list [list $m1 $n1 $m2 $n1] [list $m1 $n2 $m2 $n2] [list $m1 $n1 $m1 $n2] [list $m2 $n1 $m2 $n2]] {
            lassign $side p1 q1 p2 q2
            bootswitch_rect metal1 [expr {$p1 - 0.15}] [expr {$q1 - 0.15}] [expr {$p2 + 0.15}] [expr {$q2 + 0.15}]
        }

        # p-well tap, joined to the drops of the well net that cross it
        set tap [expr {$bottom + $inset}]
        bootswitch_rect psd [expr {$left + $inset}] $tap [expr {$right - $inset}] [expr {$tap + $strip}]
        bootswitch_rect psc [expr {$left + $inset + 0.1}] [expr {$tap + 0.13}] [expr {$right - $inset - 0.1}] [expr {$tap + 0.29}]
        bootswitch_rect metal1 [expr {$left + $inset}] [expr {$tap + 0.06}] [expr {$right - $inset}] [expr {$tap + 0.36}]
        foreach drop $drops {
            lassign $drop name pin dropnet channel kind
            lassign $terminal($name,$pin) x y
            if {$kind eq "n" && $dropnet eq $net && $pin ne "G" && $x > $left && $x < $right} {
                bootswitch_tie $x [expr {$tap + $strip / 2}] psc psd [expr {$left + $inset}] [expr {$right - $inset}]
            }
        }

        # n-ring to the vdd rail up its right side, or across to the p-well tap when both are on one net
        if {$ringnet eq "vdd"} {
            bootswitch_via via1 $m2 [expr {$top + 0.3}]
            bootswitch_rect metal2 [expr {$m2 - 0.1}] [expr {$top + 0.3}] [expr {$m2 + 0.1}] $rail_p
        } else {
            bootswitch_rect metal1 [expr {$m1 - 0.15}] [expr {$tap + 0.06}] [expr {$left + $inset}] [expr {$tap + 0.36}]
        }
    }

    # well at top over the pmos of the switch's latch, with its own tap strip
    lassign $topwell first last
    set left 1e9
    set right -1e9
    for {set c $first} {$c <= $last} {incr c} {
        set pmos [lindex [lindex $columns $c] 1]
        select cell [lindex $pmos 0]
        set left [expr {min($left, [lindex [box values] 0])}]
        set right [expr {max($right, [lindex [box values] 2])}]
    }
    select clear
    bootswitch_rect nwell [expr {$left - 0.1}] [expr {$row_p - 0.35}] [expr {$right + 0.1}] [expr {$strip_p + $strip + 0.3}]
    bootswitch_rect nsd [expr {$left + 0.3}] $strip_p [expr {$right - 0.3}] [expr {$strip_p + $strip}]
    bootswitch_rect nsc [expr {$left + 0.4}] [expr {$strip_p + 0.13}] [expr {$right - 0.4}] [expr {$strip_p + 0.29}]
    bootswitch_rect metal1 [expr {$left + 0.3}] [expr {$strip_p + 0.06}] [expr {$right - 0.3}] [expr {$strip_p + 0.36}]
    foreach drop $drops {
        lassign $drop name pin net channel kind
        lassign $terminal($name,$pin) x y
        if {$kind eq "p" && $net eq "top" && $pin ne "G"} {bootswitch_tie $x [expr {$strip_p + $strip / 2}] nsc nsd}
    }

    # capacitors above the devices: the vss plane on topmetal1 over c3, c5 and the eleven small ones,
    # whose bottom plates take their nets up from the feedthroughs; c1, c2 and c4 at the right
    set low [expr {$row_n + 0.5}]
    set high [expr {$row_n + 4.1}]
    set small {
        sample 0 0.7 hold 1 1.5 delay1 0 1.5 delay2 1 1.5 delay3 0 1.5 ready 0 1.5
        boost_b 0 1.5 boost 1 1.5 delay4 0 1.0 direct_b 1 1.5 discharge 0 1.5
    }
    set edge(0) -1e9
    set edge(1) -1e9
    set order {}
    foreach {net row offset} $small {
        lappend order [list $net $row $offset [expr {$net eq "sample" ? [lindex $gaps 0] : [dict get $through $net]}]]
    }
    foreach item [lsort -real -index 3 $order] {
        lassign $item net row offset x
        set y [expr {$row ? $high : $low}]
        # a plate that would come within 0.3 um of its neighbour moves right, as far as its via stack allows
        set left [expr {max($x - $offset, min($edge($row) + 0.3, $x - 0.35))}]
        if {$left < $edge($row) + 0.3} {error "small capacitor of $net overlaps its neighbour"}
        set edge($row) [expr {$left + 3.0}]
        bootswitch_rect metal5 $left $y [expr {$left + 3.0}] [expr {$y + 3.0}]
        bootswitch_mim [expr {$left + 0.6}] [expr {$y + 0.6}] 1.8
        bootswitch_stack $x [expr {$y + 0.3}]
    }

    # c5 on timer above the pmos row
    set x [dict get $through timer]
    set y [expr {$row_p + 0.2}]
    bootswitch_rect metal5 [expr {$x - 3.1}] $y [expr {$x + 3.1}] [expr {$y + 6.2}]
    bootswitch_mim [expr {$x - 2.5}] [expr {$y + 0.6}] 5
    bootswitch_stack $x [expr {$y + 0.3}]
    set timer_box [list [expr {$x - 2.5}] [expr {$y + 0.6}] [expr {$x + 2.5}] [expr {$y + 5.6}]]

    # c3 and c1 share their bottom plate, the well net, taken up at its feedthrough in channel A
    set x0 [dict get $through bottom]
    bootswitch_rect metal5 [expr {$x0 - 0.37}] 0.3 $width 11.5
    bootswitch_stack $x0 $level(bottom,A)
    set c3 [list [expr {$x0 + 0.23}] 0.9]
    bootswitch_mim {*}$c3 8
    # c1 beside c3, under the riser of its top plate
    set c1 [list [expr {[lindex $c3 0] + 8.94}] 0.9]
    bootswitch_mim {*}$c1 10 0.8

    # vss plane, landed on the vss feedthrough above the upper row of small capacitors
    set vss_x [dict get $through vss]
    set plane_top [expr {$high + 4.5}]
    bootswitch_stack $vss_x [expr {$high + 3.6}]
    bootswitch_topvia $vss_x [expr {$high + 3.6}]
    bootswitch_rect metal6 0.3 $low [expr {[lindex $c3 0] + 7.7}] $plane_top
    bootswitch_rect metal6 [lindex $c3 0] 0.9 [expr {[lindex $c3 0] + 7.7}] $plane_top
    bootswitch_rect metal6 [expr {[lindex $timer_box 0] + 0.2}] $plane_top [expr {[lindex $timer_box 2] - 0.2}] [lindex $timer_box 3]

    # c1's top plate, up to a drain of top in the well at top
    lassign $terminal(xm37,D) x y
    set y [expr {$strip_p + $strip + 0.5}]
    bootswitch_stack $x $y
    bootswitch_topvia $x $y
    set c1_left [expr {[lindex $c1 0] + 0.7}]
    bootswitch_rect metal6 $c1_left 0.9 [expr {[lindex $c1 0] + 10}] 10.9
    bootswitch_rect metal6 [expr {$x - 0.92}] 10.9 [expr {$x + 0.92}] [expr {$y + 0.82}]

    # c2 from kick, taken up in the empty column, to control at m35's drain; the mim fills the width
    # between c4's topmetal1 and the landing of control, and the height of the pmos row and above,
    # with kick's via stack below its lower edge
    set c2_size {6.5 8.5}
    lassign $c2_size c2_w c2_h
    set c2 [list [expr {$x0 + 2.5}] [expr {$height - 0.65 - $c2_h}]]
    lassign $c2 c2_x c2_y
    set x $kick_x
    set y [expr {$c2_y - 0.3}]
    bootswitch_via via1 $x $level(kick,B)
    bootswitch_rect metal2 [expr {$x - 0.145}] $level(kick,B) [expr {$x + 0.145}] $y
    bootswitch_stack $x $y
    bootswitch_rect metal5 [expr {min($x - 0.35, $c2_x - 0.6)}] [expr {$y - 0.3}] [expr {$c2_x + $c2_w + 0.6}] [expr {$c2_y + $c2_h + 0.6}]
    bootswitch_mim $c2_x $c2_y $c2_size
    lassign $terminal(xm35,D) cx cy
    set cy [expr {$row_p + 2.7}]
    bootswitch_stack $cx $cy
    bootswitch_topvia $cx $cy
    bootswitch_rect metal6 $c2_x $c2_y [expr {$cx + 0.82}] [expr {$c2_y + $c2_h}]

    # c4 from delay1 at the spare gap to the well net at its feedthrough
    set c4_size 4.2
    set y [expr {$row_p + 0.2}]
    bootswitch_via via1 $spare $level(delay1,B)
    bootswitch_rect metal2 [expr {$spare - 0.145}] $level(delay1,B) [expr {$spare + 0.145}] [expr {$y + 0.3}]
    bootswitch_stack $spare [expr {$y + 0.3}]
    set c4 [list [expr {$spare - 0.65 - $c4_size}] [expr {$y + 0.6}]]
    bootswitch_rect metal5 [expr {[lindex $c4 0] - 0.6}] $y [expr {$spare + 0.35}] [expr {[lindex $c4 1] + $c4_size + 0.6}]
    bootswitch_mim {*}$c4 $c4_size
    set wy [expr {[lindex $c4 1] + $c4_size / 2}]
    bootswitch_stack $x0 $wy
    bootswitch_topvia $x0 $wy
    bootswitch_rect metal6 [lindex $c4 0] [lindex $c4 1] [expr {$x0 + 0.82}] [expr {[lindex $c4 1] + $c4_size}]

    # pins on metal2 at the edges
    bootswitch_via via1 0.3 $level(vin,A)
    bootswitch_via via1 [expr {$width - 0.3}] $level(vout,A)
    bootswitch_via via1 [lindex $gaps 0] $level(sample,B)
    bootswitch_rect metal2 [expr {[lindex $gaps 0] - 0.1}] 0 [expr {[lindex $gaps 0] + 0.1}] $level(sample,B)
    set pins [list \
        vin [list 0 [expr {$level(vin,A) - 0.3}] 0.6 [expr {$level(vin,A) + 0.3}]] \
        vout [list [expr {$width - 0.6}] [expr {$level(vout,A) - 0.3}] $width [expr {$level(vout,A) + 0.3}]] \
        sample [list [expr {[lindex $gaps 0] - 0.25}] 0 [expr {[lindex $gaps 0] + 0.25}] 0.6] \
        vdd [list 0 $rail_p $width $height] \
        vss [list 1.6 0 $width $rail_n]]
    set index 1
    foreach {name area} $pins {
        bootswitch_rect metal2 {*}$area
        box values [lindex $area 0]um [lindex $area 1]um [lindex $area 2]um [lindex $area 3]um
        label $name c metal2
        port make $index
        incr index
    }
    select clear
    return [list $width $height]
}
