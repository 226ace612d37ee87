# front end: comparator centred on x = 0, top-level wiring on metal3 (horizontal)
# and metal4 (vertical); run from the project root, writes build/layout/
set root [pwd]

# fixed seed, so the generated device cells keep their names from run to run
random seed 1
source [file join $root layout comparator.tcl]
source [file join $root layout bootswitch.tcl]

proc frontend_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# via2 or via3 with 0.4 um pads on both metals
proc frontend_via {cut x y} {
    set lower [dict get {via2 metal2 via3 metal3} $cut]
    set upper [dict get {via2 metal3 via3 metal4} $cut]
    foreach layer [list $lower $upper] {
        frontend_rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    frontend_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc frontend_pin {name index x1 y1 x2 y2} {
    frontend_rect metal3 $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal3
    port make $index
}

# metal2 pin of a leaf cell, down to metal4 at the same point
proc frontend_drop {x y} {
    frontend_via via2 $x $y
    frontend_via via3 $x $y
}

proc frontend_vertical {x y1 y2} {
    frontend_rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc frontend_horizontal {y x1 x2} {
    frontend_rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc draw_frontend {} {
    global comparator
    draw_bootswitch
    draw_comparator

    # switch pins, in its own coordinates
    load bootswitch
    select top cell
    lassign [box values] switch_left switch_bottom switch_right switch_top
    foreach pin {vin vout sample vdd vss} {
        if {[catch {findlabel $pin}]} {error "bootswitch has no $pin pin"}
        lassign [box values] x1 y1 x2 y2
        set switch($pin) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    load frontend
    getcell comparator child 0 0 parent 0 0
    identify xcomparator
    select clear

    # xswitchp left of the comparator, its vout at the comparator's input height;
    # xswitchn its mirror image about x = 0
    set input_y $comparator(input_y)
    set input_x $comparator(input_x)
    set inner [expr {$comparator(right) + 2.0}]
    set junction [expr {$comparator(right) + 1.0}]
    set dx [expr {-$inner - $switch_right}]
    set dy [expr {$input_y - [lindex $switch(vout) 1]}]
    # getcell leaves the new instance selected
    getcell bootswitch child ${switch_right}um [lindex $switch(vout) 1]um parent -${inner}um ${input_y}um
    identify xswitchp
    select clear
    getcell bootswitch child ${switch_left}um [lindex $switch(vout) 1]um parent ${inner}um ${input_y}um
    identify xswitchn
    sideways
    set placed [box values]
    move to ${inner}um [lindex $placed 1]um
    select clear
    foreach pin {vin vout sample vdd vss} {
        lassign $switch($pin) x y
        set at($pin) [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }

    set outer [expr {$inner + $switch_right - $switch_left}]
    set left [expr {-$outer - 1.0}]
    set right [expr {$outer + 1.0}]
    set floor [expr {min($comparator(bottom), $switch_bottom + $dy) - 3.5}]
    set ceiling [expr {max($comparator(top), $switch_top + $dy) + 2.9}]
    set strap_p [expr {$ceiling - 1.2}]
    set strap_n [expr {$floor + 2.0}]
    set sample_y [expr {$floor + 0.9}]

    foreach {side top input} {-1 topp vinp 1 topn vinn} {
        set index [expr {$side < 0 ? 0 : 1}]

        # top plate: switch output to the comparator input, and up to the edge at the junction
        set x [expr {$side * $input_x}]
        set node [expr {$side * $junction}]
        set vout [expr {$side * -[lindex $at(vout) 0]}]
        frontend_via via2 $x $input_y
        frontend_via via2 $vout $input_y
        frontend_horizontal $input_y $vout $x
        frontend_via via3 $node $input_y
        frontend_vertical $node $input_y [expr {$ceiling - 0.2}]
        frontend_via via3 $node [expr {$ceiling - 0.2}]
        frontend_pin $top [expr {3 + $index}] [expr {$node - 0.2}] [expr {$ceiling - 0.4}] [expr {$node + 0.2}] $ceiling

        # input at the outer edge
        lassign $at(vin) x y
        set x [expr {$side * -$x}]
        frontend_via via2 $x $y
        set edge [expr {$side > 0 ? $right : $left}]
        frontend_horizontal $y $x [expr {$edge - $side * 0.4}]
        frontend_pin $input [expr {1 + $index}] [expr {min($edge, $edge - $side * 0.4)}] [expr {$y - 0.2}] \
            [expr {max($edge, $edge - $side * 0.4)}] [expr {$y + 0.2}]

        # switch supplies to the straps
        lassign $at(vdd) x y
        set x [expr {$side * -$x}]
        frontend_drop $x $y
        frontend_vertical $x $y $strap_p
        frontend_via via3 $x $strap_p
        lassign $at(vss) x y
        set x [expr {$side * -$x}]
        frontend_drop $x $y
        frontend_vertical $x $strap_n $y
        frontend_via via3 $x $strap_n

        # sample down to one bus along the bottom
        lassign $at(sample) x y
        set x [expr {$side * -$x}]
        set sample($side) $x
        frontend_drop $x $y
        frontend_vertical $x [expr {$side < 0 ? $floor + 0.2 : $sample_y}] $y
        frontend_via via3 $x $sample_y
    }
    frontend_horizontal $sample_y $sample(-1) $sample(1)
    frontend_via via3 $sample(-1) [expr {$floor + 0.2}]
    frontend_pin sample 5 [expr {$sample(-1) - 0.2}] $floor [expr {$sample(-1) + 0.2}] [expr {$floor + 0.4}]

    # comparator clock and outputs down to the bottom edge
    set bottom $comparator(bottom)
    set output $comparator(output_x)
    foreach {name index x} [list compclk 6 $comparator(clock_x) compp 7 -$output compn 8 $output] {
        set y [expr {$bottom + 0.2}]
        frontend_drop $x $y
        frontend_vertical $x [expr {$floor + 0.2}] $y
        frontend_via via3 $x [expr {$floor + 0.2}]
        frontend_pin $name $index [expr {$x - 0.2}] $floor [expr {$x + 0.2}] [expr {$floor + 0.4}]
    }

    # comparator rails to the straps at both ends
    foreach side {-1 1} {
        set x [expr {$side * ($comparator(right) - 0.4)}]
        frontend_drop $x $comparator(rail_p)
        frontend_vertical $x $comparator(rail_p) $strap_p
        frontend_via via3 $x $strap_p
        frontend_drop $x $comparator(rail_n)
        frontend_vertical $x $strap_n $comparator(rail_n)
        frontend_via via3 $x $strap_n
    }
    frontend_pin vdd 9 $left [expr {$strap_p - 0.4}] $right [expr {$strap_p + 0.4}]
    frontend_pin vss 10 $left [expr {$strap_n - 0.4}] $right [expr {$strap_n + 0.4}]
}

draw_frontend
file mkdir [file join $root build layout]
cd [file join $root build layout]
load frontend
writeall force
gds write frontend.gds
cd $root
