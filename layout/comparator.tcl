# comparator of xschem/comparator.sch, in um, symmetric about x = 0
# rows from the bottom: nmos, input pair, pmos, each transistor in its own guard ring;
# metal2 runs horizontally in the channels between rows, metal1 vertically between the rings

proc comparator_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc comparator_via {cut x y {half {}}} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $cut]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $cut]
    set pad [expr {$cut eq "via1" ? 0.16 : 0.2}]
    if {$half eq {}} {set half $pad}
    comparator_rect $lower [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    comparator_rect $upper [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    comparator_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal metal2 track, and a vertical metal1 riser with a via1 at either end
proc comparator_track {y x1 x2} {
    comparator_rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

proc comparator_riser {x y1 y2 {vias both}} {
    comparator_rect metal1 [expr {$x - 0.12}] $y1 [expr {$x + 0.12}] $y2
    if {$vias in {both first}} {comparator_via via1 $x $y1}
    if {$vias in {both second}} {comparator_via via1 $x $y2}
}

# one transistor from the kit generator, centred on (x, y); the geometry that
# the routing needs is kept in the array device(name,key)
proc comparator_mos {name type x y w l nf {flip 0}} {
    global device
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 set_y_to_guard 0.9 doports 0
    select cell $name
    if {$flip} {sideways}
    set bounds [box values]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]um \
        [expr {$y - $half_height}]um
    select clear

    # offsets as the generator draws with botc 0 and set_y_to_guard 0.9; under
    # 0.3 um it widens the active to 0.3 um at the contacts and moves them 0.03 um
    # further from the gate, so every route laps 0.05 um onto what it joins
    set sign [expr {$flip ? -1 : 1}]
    set narrow [expr {$w < 0.3}]
    set pitch [expr {$l + ($narrow ? 0.44 : 0.38)}]
    set centre [expr {$y - ($narrow ? 0.09 : 0.095)}]
    set device($name,x) $x
    set device($name,gate) [expr {$centre + max($w, 0.3) / 2.0 + ($narrow ? 0.25 : 0.30)}]
    set device($name,strip) [expr {$centre - max($w / 2.0 - 0.07, 0.08)}]
    # centre line of the guard ring's lower side
    set device($name,ring_low) [expr {$y - $half_height + 0.46}]
    switch $nf {
        1 {
            set device($name,D) [expr {$x - $sign * $pitch / 2.0}]
            set device($name,S) [expr {$x + $sign * $pitch / 2.0}]
            set outer [expr {$pitch / 2.0}]
        }
        2 {
            set device($name,D0) [expr {$x - $pitch}]
            set device($name,S) $x
            set device($name,D2) [expr {$x + $pitch}]
            set outer $pitch
        }
        4 {
            # sources on the outer strips and the centre, drains D0 and D2 between them
            set device($name,D0) [expr {$x - $pitch}]
            set device($name,S) [list [expr {$x - 2 * $pitch}] $x [expr {$x + 2 * $pitch}]]
            set device($name,D2) [expr {$x + $pitch}]
            set outer [expr {2 * $pitch}]
        }
        default {error "comparator_mos: no strip map for nf $nf"}
    }
    set device($name,ring) [expr {$outer + 0.51}]
}

# gate contact up to a metal2 stub that ends at y
proc comparator_gate {name y {half 0.16}} {
    global device
    set x $device($name,x)
    set top $device($name,gate)
    comparator_rect metal1 [expr {$x - $half}] [expr {$top - 0.05}] [expr {$x + $half}] [expr {$top + 0.42}]
    comparator_via via1 $x [expr {$top + 0.22}]
    comparator_rect metal2 [expr {$x - 0.16}] [expr {$top + 0.06}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# source or drain strip down to a metal2 stub that ends at y
proc comparator_drain {name terminal y} {
    global device
    set x $device($name,$terminal)
    set bottom $device($name,strip)
    comparator_rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.5}] [expr {$x + 0.13}] [expr {$bottom + 0.05}]
    comparator_via via1 $x [expr {$bottom - 0.3}] 0.13
    comparator_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$bottom - 0.15}]
}

# source to the guard ring under it, and the ring to the rail on both sides
proc comparator_tie {name} {
    global device
    set bottom $device($name,strip)
    foreach x $device($name,S) {
        comparator_rect metal1 [expr {$x - 0.13}] [expr {$bottom - 1.15}] [expr {$x + 0.13}] [expr {$bottom + 0.05}]
    }
}

proc comparator_rail_taps {name y} {
    global device
    foreach side {-1 1} {
        comparator_via via1 [expr {$device($name,x) + $side * $device($name,ring)}] $y
    }
}

# metal2 pin with its label, at the cell edge
proc comparator_pin {name index x1 y1 x2 y2} {
    comparator_rect metal2 $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal2
    port make $index
}

# via stack from metal2 at (x, y) up to metal5, stepping right by sign * 0.45
proc comparator_stack {x y sign} {
    set cuts {via2 via3 via4}
    foreach cut $cuts {
        comparator_via $cut $x $y
        if {$cut eq [lindex $cuts end]} {break}
        set next [expr {$x + $sign * 0.45}]
        set layer [dict get {via2 metal3 via3 metal4} $cut]
        comparator_rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$next + 0.2}] [expr {$y + 0.2}]
        set x $next
    }
    return $x
}

proc draw_comparator {} {
    global device
    load comparator

    set yn 0.0
    set yb 13.2
    set yp 20.8
    set left -22.0
    set right 22.0
    set bottom -5.3

    # tracks: t above the pmos row, a between pmos and pair, c between pair and nmos, d below the nmos row;
    # t3 t6 and c3 c6 c9 are supply shields, so that each half of a differential net sees the same neighbours
    foreach index {1 2 3 4 5 6} {set t$index [expr {$yp + 2.7 + 0.6 * $index}]}
    foreach index {1 2 3 4 5 6 7 8 9} {set c$index [expr {3.7 + 0.6 * $index}]}
    set a1 [expr {$yb + 4.8}]; set a2 [expr {$yb + 4.2}]
    set d1 -4.1; set d2 -4.7
    set nvia 3.75
    set pvia [expr {$yp + 2.7}]
    set shield 21.5

    # second-stage inputs, first-stage risers beside them, and the reset devices
    set stage 11.07
    set riser 7.3
    set reset 5.61

    # pmos row
    comparator_mos M5 sg13_lv_pmos 0 $yp 2 1 1
    comparator_mos M2 sg13_lv_pmos -5.71 $yp 0.6 0.13 1
    comparator_mos M4 sg13_lv_pmos 5.71 $yp 2 0.13 1
    comparator_mos M14 sg13_lv_pmos -10.92 $yp 2 0.13 1
    comparator_mos M15 sg13_lv_pmos 10.92 $yp 2 0.13 1 1
    comparator_mos M16 sg13_lv_pmos -15.695 $yp 0.3 0.13 1
    comparator_mos M17 sg13_lv_pmos 15.695 $yp 0.3 0.13 1 1
    comparator_mos M18 sg13_lv_pmos -19.345 $yp 1 0.13 1
    comparator_mos M20 sg13_lv_pmos 19.345 $yp 1 0.13 1 1
    comparator_mos M23 sg13_lv_pmos -8.3 $yp 0.5 0.13 1
    comparator_mos M24 sg13_lv_pmos 8.3 $yp 0.5 0.13 1 1

    # nmos row
    comparator_mos M1 sg13_lv_nmos -1.625 $yn 2 0.13 1
    comparator_mos M3 sg13_lv_nmos 1.625 $yn 0.4 0.13 1 1
    comparator_mos M8 sg13_lv_nmos -$reset $yn 0.5 1 1
    comparator_mos M9 sg13_lv_nmos $reset $yn 0.5 1 1 1
    comparator_mos M10 sg13_lv_nmos -$stage $yn 4 1 4
    comparator_mos M11 sg13_lv_nmos $stage $yn 4 1 4
    comparator_mos M12 sg13_lv_nmos -15.695 $yn 2 0.13 1
    comparator_mos M13 sg13_lv_nmos 15.695 $yn 2 0.13 1 1
    comparator_mos M19 sg13_lv_nmos -19.345 $yn 0.5 0.13 1
    comparator_mos M21 sg13_lv_nmos 19.345 $yn 0.5 0.13 1 1

    # input pair: one row of ten 4 um fingers, dummy M6 M6 M7 M7 M7 M7 M6 M6 dummy,
    # with the tail between every two fingers and at both ends
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos M6M7 w 4 l 0.2 nf 10 conn_gates 0 guard 1 \
        viasrc 0 viadrn 0 viagate 0 set_y_to_guard 0.9 doports 0
    select cell M6M7
    set bounds [box values]
    move to [expr {-([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]um \
        [expr {$yb - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]um
    select clear

    foreach side {1 -1} {
        set edge [expr {$yb + $side * 2.14}]
        set rim [expr {$yb + $side * 2.30}]
        set strip [expr {$yb + $side * 1.93}]
        # dummy gates to the tail strip beside them
        comparator_rect metal1 -3.03 $strip -2.77 $rim
        comparator_rect metal1 -3.03 $edge -2.48 $rim
        comparator_rect metal1 3.03 $strip 2.77 $rim
        comparator_rect metal1 3.03 $edge 2.48 $rim
        # gate bars: M6 at the ends, M7 in the middle
        comparator_rect metal1 -2.16 $edge -1.32 $rim
        comparator_rect metal1 -1.00 $edge 1.00 $rim
        comparator_rect metal1 1.32 $edge 2.16 $rim
    }
    set inp_bar [expr {$yb + 2.42}]
    set inn_bar [expr {$yb - 2.42}]
    foreach x {-1.74 1.74} {
        comparator_rect metal1 [expr {$x - 0.16}] [expr {$yb + 2.14}] [expr {$x + 0.16}] [expr {$yb + 2.62}]
        comparator_via via1 $x $inp_bar
    }
    comparator_rect metal1 -0.16 [expr {$yb - 2.62}] 0.16 [expr {$yb - 2.14}]
    comparator_via via1 0 $inn_bar

    # strips: tail at the pair's centre line, first_p above and first_n below
    set yfirst_p [expr {$yb + 1.0}]
    set yfirst_n [expr {$yb - 1.0}]
    foreach k {0 1 3 5 7 9 10} {comparator_via via1 [expr {-2.90 + 0.58 * $k}] $yb}
    foreach k {2 8} {comparator_via via1 [expr {-2.90 + 0.58 * $k}] $yfirst_p}
    foreach k {4 6} {comparator_via via1 [expr {-2.90 + 0.58 * $k}] $yfirst_n}

    # inputs: one jog each, so both pins sit on the pair's centre line
    comparator_track $inp_bar -7.2 1.74
    comparator_riser -7.2 $yb $inp_bar first
    comparator_via via1 -7.2 $inp_bar
    comparator_track $inn_bar 0 7.2
    comparator_riser 7.2 $yb $inn_bar

    # tail: M5 drain to the pair
    comparator_drain M5 D $a1
    comparator_track $a1 -4.5 $device(M5,D)
    comparator_riser -4.5 $yb $a1
    comparator_track $yb -4.5 2.90

    # pair well to the M5 guard ring
    comparator_rect metal1 0.8 [expr {$yb + 3.19}] 1.2 [expr {$device(M5,ring_low) + 0.03}]

    # first stage outputs
    comparator_track $yfirst_p -6.6 1.74
    comparator_riser -6.6 $c4 $yfirst_p
    comparator_track $c4 -$riser $stage
    comparator_riser -$riser $d1 $c4
    comparator_gate M11 $nvia 2.55
    comparator_riser $stage $nvia $c4
    comparator_drain M8 D $d1
    comparator_track $d1 -$riser $device(M8,D)

    comparator_track $yfirst_n -0.58 6.6
    comparator_riser 6.6 $c5 $yfirst_n
    comparator_track $c5 -$stage $riser
    comparator_riser $riser $d1 $c5
    comparator_gate M10 $nvia 2.55
    comparator_riser -$stage $nvia $c5
    comparator_drain M9 D $d1
    comparator_track $d1 $device(M9,D) $riser

    # tail gate inverter, M1 and M2
    comparator_gate M5 $pvia
    comparator_riser 0 $pvia $t2
    comparator_track $t2 -3.45 0
    comparator_riser -3.45 $a2 $t2
    comparator_drain M2 D $a2
    comparator_track $a2 $device(M2,D) -3.45
    comparator_riser -5.1 $c1 $a2
    comparator_track $c1 -5.1 -3.15
    comparator_riser -3.15 $d1 $c1
    comparator_drain M1 D $d1
    comparator_track $d1 -3.15 $device(M1,D)

    # reset gate inverter, M3 and M4
    comparator_drain M4 D $a1
    comparator_track $a1 5.1 $device(M4,D)
    comparator_riser 5.1 $c2 $a1
    comparator_gate M8 $nvia
    comparator_riser -$reset $nvia $c2
    comparator_gate M9 $nvia
    comparator_riser $reset $nvia $c2
    comparator_track $c2 -$reset $reset
    comparator_riser 3.15 $d1 $c2
    comparator_drain M3 D $d1
    comparator_track $d1 $device(M3,D) 3.15

    # clock: pin at the bottom, M1 and M3 in the nmos row, M2 M4 M16 M17 above
    comparator_pin clk 3 -0.14 $bottom 0.14 [expr {$d2 + 0.3}]
    comparator_riser 0 [expr {$d2 + 0.3}] $c1
    comparator_gate M1 $c1
    comparator_gate M3 $c1
    comparator_track $c1 -1.625 4.5
    comparator_riser 4.5 $c1 $a1
    comparator_track $a1 3.45 4.5
    comparator_riser 3.45 $a1 $t1
    foreach name {M2 M4 M16 M17} {comparator_gate $name $t1}
    comparator_track $t1 -15.695 15.695

    # second stage and latch
    foreach {latch stage} {M12 M10 M13 M11} {
        comparator_drain $latch S $d2
        comparator_drain $stage D0 $d2
        comparator_drain $stage D2 $d2
    }
    comparator_track $d2 $device(M12,S) $device(M23,D)
    comparator_track $d2 $device(M24,D) $device(M13,S)

    # source equalizer, each latch source on metal3 to its own half, the halves joined across the axis
    # narrow via pads, because the two strips of each half are only 0.51 um apart
    set equal_drain 18.6
    set equal_mid 19.3
    foreach name {M23 M24} {
        set x $device($name,D)
        comparator_via via2 $x $d2 0.13
        comparator_rect metal3 [expr {$x - 0.13}] $d2 [expr {$x + 0.13}] $equal_drain
        comparator_via via2 $x $equal_drain 0.13
        comparator_drain $name D $equal_drain
        comparator_drain $name S $equal_mid
        comparator_via via2 $device($name,S) $equal_mid 0.13
        comparator_gate $name $t1
        comparator_rail_taps $name [expr {$yp + 0.05}]

        # one well with the neighbours, whose wells come within 0.2 um
        set side [expr {$device($name,x) < 0 ? -1 : 1}]
        comparator_rect nwell [expr {$side * 6.9}] [expr {$yp - 1.885}] [expr {$side * 9.75}] [expr {$yp + 1.885}]
    }
    comparator_rect metal3 [expr {$device(M23,S) - 0.13}] [expr {$equal_mid - 0.2}] \
        [expr {$device(M24,S) + 0.13}] [expr {$equal_mid + 0.2}]

    # latch_p on the left, latch_n its mirror image
    comparator_riser -17.52 $d1 $t4
    comparator_via via1 -17.52 $a1
    comparator_via via1 -17.52 $c7
    comparator_drain M12 D $d1
    comparator_track $d1 -17.52 $device(M12,D)
    comparator_drain M14 D $a1
    comparator_drain M16 D $a1
    comparator_track $a1 -17.52 $device(M14,D)
    comparator_gate M18 $pvia
    comparator_riser -19.345 $pvia $t4
    comparator_gate M15 $pvia
    comparator_riser 10.92 $pvia $t4
    comparator_track $t4 -19.345 10.92
    comparator_gate M19 $nvia
    comparator_riser -19.345 $nvia $c7
    comparator_gate M13 $nvia
    comparator_riser 15.695 $nvia $c7
    comparator_track $c7 -19.345 15.695

    comparator_riser 17.52 $d1 $t5
    comparator_via via1 17.52 $a1
    comparator_via via1 17.52 $c8
    comparator_drain M13 D $d1
    comparator_track $d1 $device(M13,D) 17.52
    comparator_drain M15 D $a1
    comparator_drain M17 D $a1
    comparator_track $a1 $device(M15,D) 17.52
    comparator_gate M20 $pvia
    comparator_riser 19.345 $pvia $t5
    comparator_gate M14 $pvia
    comparator_riser -10.92 $pvia $t5
    comparator_track $t5 -10.92 19.345
    comparator_gate M21 $nvia
    comparator_riser 19.345 $nvia $c8
    comparator_gate M12 $nvia
    comparator_riser -15.695 $nvia $c8
    comparator_track $c8 -15.695 19.345

    # output inverters, pins at the bottom edge
    comparator_drain M18 D $a1
    comparator_track $a1 -20.9 $device(M18,D)
    comparator_riser -20.9 $d1 $a1
    comparator_track $d1 -20.9 $device(M19,D)
    comparator_drain M19 D [expr {$bottom + 0.16}]
    comparator_pin outp 4 [expr {$device(M19,D) - 0.13}] $bottom [expr {$device(M19,D) + 0.13}] [expr {$bottom + 0.4}]

    comparator_drain M20 D $a1
    comparator_track $a1 $device(M20,D) 20.9
    comparator_riser 20.9 $d1 $a1
    comparator_track $d1 $device(M21,D) 20.9
    comparator_drain M21 D [expr {$bottom + 0.16}]
    comparator_pin outn 5 [expr {$device(M21,D) - 0.13}] $bottom [expr {$device(M21,D) + 0.13}] [expr {$bottom + 0.4}]

    # supplies: sources to their guard rings, rings to one metal2 rail a row
    set rail_p [expr {$yp + 0.05}]
    set rail_n [expr {$yn + 0.05}]
    foreach name {M2 M4 M5 M14 M15 M16 M17 M18 M20} {
        comparator_tie $name
        comparator_rail_taps $name $rail_p
    }
    foreach name {M1 M3 M8 M9 M10 M11 M19 M21} {comparator_tie $name}
    foreach name {M1 M3 M8 M9 M10 M11 M12 M13 M19 M21} {comparator_rail_taps $name $rail_n}
    comparator_rect metal2 $left [expr {$rail_p - 0.12}] $right [expr {$rail_p + 0.12}]
    comparator_rect metal2 $left [expr {$rail_n - 0.12}] $right [expr {$rail_n + 0.12}]

    # shields, tied to the rails at both cell edges
    foreach side {-1 1} {
        set x [expr {$side * $shield}]
        comparator_riser $x $rail_p $t6
        comparator_via via1 $x $t3
        comparator_riser $x $rail_n $c9
        comparator_via via1 $x $c3
        comparator_via via1 $x $c6
    }
    foreach y [list $t3 $t6 $c3 $c6 $c9] {comparator_track $y -$shield $shield}

    # integration capacitors over the nmos row: top plate to first_p or first_n
    # through a stack beside the plate, bottom plate down to the vss rail
    set size 3.5
    set contact [expr {$size / 2.0 - 0.2}]
    set plate [expr {$size / 2.0 + 0.6}]
    foreach {name x column sign} [list C1 -10.75 -$riser 1 C2 10.75 $riser -1] {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
        select cell $name
        set bounds [box values]
        move to [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]um \
            [expr {0.45 + $plate - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]um
        select clear

        comparator_via via1 $column 2.0
        set last [comparator_stack [expr {$column + $sign * 0.45}] 2.0 $sign]
        comparator_rect metal2 $column 1.84 [expr {$column + $sign * 0.45}] 2.16
        set centre [expr {$last + $sign * 0.55}]
        comparator_rect metal5 [expr {$last - $sign * 0.2}] 1.6 [expr {$centre + $sign * 0.31}] 2.4
        comparator_rect metal6 [expr {$x + $sign * $contact}] 1.2 [expr {$centre + $sign * 0.63}] 3.0
        comparator_rect via5 [expr {$centre - 0.31}] 1.69 [expr {$centre + 0.31}] 2.31

        # bottom plate contact on the vss rail, its via4 beside the M10 or M11 guard ring
        set tab [comparator_stack [expr {-$sign * 13.4}] $rail_n [expr {-$sign}]]
        comparator_rect metal5 [expr {$tab - $sign * 0.2}] -0.25 [expr {$x - $sign * ($plate - 0.4)}] 0.5
    }

    # inner nets that the noise testbench probes keep their names through extraction
    foreach {name x y} [list first_p -6.0 $yfirst_p first_n 6.0 $yfirst_n \
            latch_p [expr {(-17.52 + $device(M12,D)) / 2.0}] $d1 latch_n [expr {(17.52 + $device(M13,D)) / 2.0}] $d1] {
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c metal2
    }

    comparator_pin inp 1 $left [expr {$yb - 0.14}] [expr {$left + 0.4}] [expr {$yb + 0.14}]
    comparator_track $yb [expr {$left + 0.16}] -7.2
    comparator_pin inn 2 [expr {$right - 0.4}] [expr {$yb - 0.14}] $right [expr {$yb + 0.14}]
    comparator_track $yb 7.2 [expr {$right - 0.16}]
    comparator_pin vdd 6 $left [expr {$rail_p - 0.12}] [expr {$left + 0.4}] [expr {$rail_p + 0.12}]
    comparator_pin vss 7 $left [expr {$rail_n - 0.12}] [expr {$left + 0.4}] [expr {$rail_n + 0.12}]

    # pin places for the level above
    global comparator
    array set comparator [list input_y $yb input_x [expr {$right - 0.2}] rail_p $rail_p rail_n $rail_n \
        bottom $bottom top [expr {$t6 + 0.5}] left $left right $right clock_x 0 output_x [expr {-$device(M19,D)}]]
}
