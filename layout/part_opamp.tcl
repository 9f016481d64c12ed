# Opamp section of the core, drawn with the PDK's device generators

namespace eval opamp {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Outline (um): the halves are mirrored about x = X
    variable W 188.0
    variable X 94.0

    # Routing: tracks 0.4 wide on met2, risers 0.4 wide on met3, stubs on met1 as wide as the strips
    variable pitch 0.8
    variable margin 0.7
    variable group_gap 1.6
    variable stub 0.23

    # Device types: model, generator parameters (w per finger)
    variable devices {
        pair   {pfet_01v8_lvt    {w 5 l 1 nf 1}}
        source {pfet_01v8_lvt    {w 4 l 3 nf 1}}
        stage  {nfet_01v8_lvt    {w 4.08 l 2 nf 26}}
        casc   {nfet_01v8_lvt    {w 5 l 1 nf 8}}
        load   {nfet_01v8_lvt    {w 4 l 2 nf 16}}
        switch {nfet_01v8        {w 2 l 0.15 nf 1}}
        sense  {res_high_po_0p35 {w 0.35 l 100 nx 30}}
        null   {res_high_po_0p69 {w 0.69 l 40 nx 2}}
        miller {cap_mim_m3_1     {w 25 l 25}}
        reset  {cap_mim_m3_1     {w 30 l 30}}
    }
    # Generated fets with gate contacts on one side: diffusion shift, gate pad and ring offsets
    variable offsets {p {shift 0.18 pad 0.32 ring 0.655} n {shift 0.155 pad 0.275 ring 0.63}}

    # Unit rows, D is a dummy: unit -> gate, left strip, right strip
    variable pair_rows {{D A B B A A B B A D} {D B A A B B A A B D}}
    variable pair_units {A {vgp tail firstn} B {vgn tail firstp}}
    variable tail_row {D T T T T T T T T D}
    variable source_row {D S S S S S S D}
    variable source_x0 7.5

    # Track groups: nets from their row outwards, p|n shares one track left and right
    variable groups {
        S1 {tail firstn firstp vdd}
        C1 {vgp vgn}
        S2 {tail firstn firstp vdd}
        G3 {pbias cmfb}
        S3 {tail vdd outp|outn}
        S4 {vss cascp|cascn outp|outn}
        S5 {firstp|firstn vss outp|outn switchp|switchn}
        G5 {loadgate ph1}
        T6 {firstp firstn}
    }

    # Left half: risers and the reset switch, *_dx from the axis and *_x from the edge
    variable stage_dx 2.4
    variable tail_dx 13.0
    variable first_dx 14.5
    variable vss_dx 28.0
    variable vdd_dx 20.0
    variable edge_x 3.5
    variable ph1_x 1.0
    variable switch_x 20.0
    variable miller_x 50.0
    variable stack_dx 5.0
    variable reset_switch_x 12.0

    # Capacitors: left edge of the outer column, gap between columns and rows
    variable cap_x0 4.0
    variable cap_gap 1.6

    variable ports {vdd vss vgp vgn outp outn tail cmfb pbias ph1 ph1b}
}

proc opamp::rect {layer x0 y0 x1 y1} {
    box values [format %.3f [min $x0 $x1]] [format %.3f [min $y0 $y1]] \
        [format %.3f [max $x0 $x1]] [format %.3f [max $y0 $y1]]
    paint $layer
}

proc opamp::vwire {layer x y0 y1 {width 0.4}} {
    set half [/ $width 2.0]
    rect $layer [- $x $half] $y0 [+ $x $half] $y1
}

proc opamp::hwire {layer y x0 x1 {width 0.4}} {
    set half [/ $width 2.0]
    rect $layer $x0 [- $y $half] $x1 [+ $y $half]
}

proc opamp::via {level x y} {
    switch $level {
        1 {lassign {metal1 metal2 via1 0.13 0.16 0.16} below above cut half low high}
        2 {lassign {metal2 metal3 via2 0.14 0.185 0.2} below above cut half low high}
        3 {lassign {metal3 metal4 via3 0.16 0.25 0.2} below above cut half low high}
        4 {lassign {metal4 metal5 via4 0.59 0.8 0.8} below above cut half low high}
    }
    rect $below [- $x $low] [- $y $low] [+ $x $low] [+ $y $low]
    rect $above [- $x $high] [- $y $high] [+ $x $high] [+ $y $high]
    rect $cut [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc opamp::pin {name layer x0 y0 x1 y1} {
    variable ports
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

proc opamp::mirror {x} { variable W; expr {$W - $x} }

# Track y of every group's nets, stacked from the lowest track
proc opamp::group {name low direction} {
    variable groups; variable pitch; variable track_y
    set nets [dict get $groups $name]
    set n [llength $nets]
    for {set i 0} {$i < $n} {incr i} {
        set k [expr {$direction > 0 ? $i : $n - 1 - $i}]
        foreach net [split [lindex $nets $i] |] {dict set track_y $name,$net [expr {$low + $k * $pitch}]}
    }
    expr {$low + ($n - 1) * $pitch}
}

proc opamp::ty {group net} { variable track_y; dict get $track_y $group,$net }

proc opamp::tap {group net x} { variable taps; dict lappend taps $group,$net $x }

# Met1 stub from y to a track, with its via
proc opamp::drop {x y group net} {
    variable stub
    set t [ty $group $net]
    vwire metal1 $x $y $t $stub
    via 1 $x $t
    tap $group $net $x
}

# Met3 riser through its stops: a track, a met1 landing, a met4 landing, or a plain end
proc opamp::riser {net x stops} {
    set ys {}
    foreach {kind value} $stops {
        switch $kind {
            track {set y [ty $value $net]; via 2 $x $y; tap $value $net $x}
            land {set y $value; via 1 $x $y; via 2 $x $y}
            met2 {set y $value; via 2 $x $y}
            up {set y $value; via 3 $x $y}
            end {set y $value}
        }
        lappend ys $y
    }
    vwire metal3 $x [min {*}$ys] [max {*}$ys]
}

proc opamp::generate {type} {
    variable devices
    lassign [dict get $devices $type] model parameters
    if {[string match ?fet* $model]} {
        lappend parameters topc 1 botc 0 viagl 100 viagr 100
    } elseif {[string match res* $model]} {
        lappend parameters guard 0
    }
    set before [cellname list children opamp]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model opamp_new {*}$parameters
    set new [lmap cell [cellname list children opamp] {expr {$cell in $before ? [continue] : $cell}}]
    select cell opamp_new
    delete
    if {[llength $new] != 1} {error "opamp: no cell generated for $type"}
    return [lindex $new 0]
}

proc opamp::place {type name x y {orient 0}} {
    variable cells
    box values 0 0 0 0
    getcell [dict get $cells $type] $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# Geometry of a placed fet; flip -1 puts the gate contacts below
proc opamp::fet {type cx cy flip} {
    variable devices; variable offsets
    lassign [dict get $devices $type] model parameters
    dict with parameters {}
    dict with offsets [string index $model 0] {}
    set span [expr {$nf * $l + ($nf - 1) * 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$cx - $span / 2.0 - 0.145 + $k * ($l + 0.29)}]}
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {lappend gates [expr {$cx - $span / 2.0 + $l / 2.0 + $k * ($l + 0.29)}]}
    dict create cx $cx cy $cy flip $flip strips $strips gates $gates \
        edge [expr {$cy - $flip * ($w / 2.0 + $shift - 0.1)}] \
        pad [expr {$cy + $flip * ($w / 2.0 - $shift + $pad)}] \
        half_pad [max [- [/ $l 2.0] 0.02] 0.145] \
        ring_x [expr {$span / 2.0 + 0.715}] \
        outer [expr {$w / 2.0 + $ring + 0.085}]
}

proc opamp::ring_columns {g group supply {sides {-1 1}}} {
    dict with g {}
    foreach side $sides {drop [expr {$cx + $side * $ring_x}] $cy $group $supply}
}

# One unit of a row: a dummy ties its gate to the outer ring column and its strips to the supply
proc opamp::unit {g nets sd gate supply offset side} {
    dict with g {}
    if {$nets eq "D"} {
        rect metal1 [expr {$cx + $side * $ring_x}] [- $pad 0.115] $cx [+ $pad 0.115]
        foreach x $strips {drop $x $edge $sd $supply}
        return
    }
    lassign $nets gate_net left right
    drop [+ [lindex $gates 0] $offset] $pad $gate $gate_net
    drop [lindex $strips 0] $edge $sd $left
    drop [lindex $strips 1] $edge $sd $right
}

# A multi-finger device: even strips on one net, odd strips on the other, gates joined by a bar
proc opamp::fingers {type name cx cy flip even odd sd supply} {
    place $type $name $cx $cy [expr {$flip > 0 ? 0 : "v"}]
    set g [fet $type $cx $cy $flip]
    dict with g {}
    set k 0
    foreach x $strips {
        drop $x $edge $sd [expr {$k % 2 ? $odd : $even}]
        incr k
    }
    rect metal1 [- [lindex $gates 0] $half_pad] [- $pad 0.115] [+ [lindex $gates end] $half_pad] [+ $pad 0.115]
    ring_columns $g $sd $supply
    return $g
}

proc opamp::nearest {values target} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) < abs($best - $target)} {set best $value}
    }
    return $best
}

proc opamp::draw_pair {y1 y2} {
    variable X; variable pair_rows; variable pair_units
    set pitch_x [* 2 [dict get [fet pair 0 0 1] ring_x]]
    set middle [expr {([llength [lindex $pair_rows 0]] - 1) / 2.0}]

    # Both rows take their gates to the channel between them. Their gate stubs sit 0.25 um
    # off the unit centre, on opposite sides, so a stub of one row never meets the other's.
    foreach row {0 1} y [list $y1 $y2] flip {1 -1} orient {0 v} offset {-0.25 0.25} sd {S1 S2} {
        set c 0
        foreach unit [lindex $pair_rows $row] {
            set cx [expr {$X + ($c - $middle) * $pitch_x}]
            place pair P${row}_$c $cx $y $orient
            set g [fet pair $cx $y $flip]
            set nets [expr {$unit eq "D" ? "D" : [dict get $pair_units $unit]}]
            set side [expr {$c < $middle ? -1 : 1}]
            unit $g $nets $sd C1 vdd $offset $side
            if {abs($c - $middle) > $middle - 1} {ring_columns $g $sd vdd $side}
            incr c
        }
    }

    # Rings of both rows joined and one n-well over the array
    set g [fet pair 0 0 1]
    set right [expr {$middle * $pitch_x + [dict get $g ring_x]}]
    foreach x [list [- $X $right] [+ $X $right]] {vwire metal1 $x $y1 $y2 0.23}
    set well [+ $right 0.265]
    rect nwell [- $X $well] [- $y1 [dict get $g outer] 0.18] [+ $X $well] [+ $y2 [dict get $g outer] 0.18]
}

proc opamp::draw_sources {y} {
    variable X; variable W; variable tail_row; variable source_row; variable source_x0
    set pitch_x [* 2 [dict get [fet source 0 0 1] ring_x]]
    set tail_x0 [expr {$X - ([llength $tail_row] - 1) / 2.0 * $pitch_x}]
    set right_x0 [expr {$W - $source_x0 - ([llength $source_row] - 1) * $pitch_x}]
    set rows [list MT $tail_x0 $tail_row {T {pbias vdd tail}} \
        MSP $source_x0 $source_row {S {cmfb vdd outp}} \
        MSN $right_x0 $source_row {S {cmfb outn vdd}}]
    foreach {prefix x0 pattern nets} $rows {
        set last [expr {[llength $pattern] - 1}]
        set c 0
        foreach unit $pattern {
            set cx [expr {$x0 + $c * $pitch_x}]
            place source $prefix$c $cx $y v
            set g [fet source $cx $y -1]
            unit $g [expr {$unit eq "D" ? "D" : [dict get $nets $unit]}] S3 G3 vdd 0 [expr {$c == 0 ? -1 : 1}]
            if {$c == 0 || $c == $last} {ring_columns $g S3 vdd [expr {$c == 0 ? -1 : 1}]}
            incr c
        }
    }
}

# The CM sense pair as one block of segments turned to run along x (nx must be 2 modulo 4).
# Order from the bottom: P N N P P N N P ..., joined at the left end (E1) and the right end (E2).
proc opamp::draw_sense {y} {
    variable X
    set nx [param sense nx]
    set head [/ [param sense l] 2.0]
    place sense RC $X $y 270
    set e1a [- $X $head 1.5]; set e1b [- $X $head 0.5]
    set e2a [+ $X $head 0.5]; set e2b [+ $X $head 1.5]
    for {set a 0} {$a + 5 < $nx} {incr a 4} {
        # E1: P on met2 across the N pair, which is joined on met1
        head_via $e1a $y $a; head_via $e1a $y [+ $a 3]
        vwire metal2 $e1a [segment_y $y $a] [segment_y $y [+ $a 3]]
        vwire metal1 $e1b [segment_y $y [+ $a 1]] [segment_y $y [+ $a 2]] 0.3
        # E2: the same with P and N exchanged
        head_via $e2a $y [+ $a 2]; head_via $e2a $y [+ $a 5]
        vwire metal2 $e2a [segment_y $y [+ $a 2]] [segment_y $y [+ $a 5]]
        vwire metal1 $e2b [segment_y $y [+ $a 3]] [segment_y $y [+ $a 4]] 0.3
    }

    # Free ends: both bottom segments on loadgate at E2, the top two on firstp and firstn at E1
    vwire metal1 $e2b [segment_y $y 1] [segment_y $y 0] 0.3
    drop $e2b [segment_y $y 0] G5 loadgate
    head_via $e1a $y [- $nx 2]
    vwire metal2 $e1a [segment_y $y [- $nx 2]] [ty T6 firstp]
    tap T6 firstp $e1a
    drop $e1b [segment_y $y [- $nx 1]] T6 firstn
}

proc opamp::param {type key} {
    variable devices
    dict get [lindex [dict get $devices $type] 1] $key
}

# Segment k of the sense block; the generator spaces segments 0.48 um apart
proc opamp::segment_y {y k} {
    expr {$y + ($k - ([param sense nx] - 1) / 2.0) * ([param sense w] + 0.48)}
}

proc opamp::head_via {x y k} {
    set s [segment_y $y $k]
    rect metal1 [- $x 0.16] [- $s 0.16] [+ $x 0.16] [+ $s 0.16]
    rect metal2 [- $x 0.16] [- $s 0.16] [+ $x 0.16] [+ $s 0.16]
    rect via1 [- $x 0.13] [- $s 0.13] [+ $x 0.13] [+ $s 0.13]
}

# Capacitors of one half: the reset capacitors on three corners of a 2 x 2 block, the Miller
# capacitor inside. The bottom-plate strips face away from the gap between the columns, so
# the plates join across it. A generated unit of size s spans s + 1.86 by s + 0.4 on metal3,
# and its top plate sits 0.73 off centre, away from the strip.
proc opamp::draw_capacitors {side base} {
    variable cap_x0; variable cap_gap
    set s [param reset w]
    set m [param miller w]
    set half [+ [/ $s 2.0] 0.93]
    set xa [expr {$cap_x0 + $half}]
    set xb [expr {$xa + 2 * $half + $cap_gap}]
    set ylow [expr {$base + $s / 2.0 + 0.2}]
    set yup [expr {$ylow + $s + 0.4 + $cap_gap}]
    set ym [expr {$base + $m / 2.0 + 0.2}]
    if {$side > 0} {
        lassign {h 0 P} oa ob tag
    } else {
        lassign {0 h N} oa ob tag
        set xa [mirror $xa]; set xb [mirror $xb]
    }
    place reset CX$tag $xa $ylow $oa
    place reset CX${tag}2 $xa $yup $oa
    place reset CX${tag}3 $xb $yup $ob
    place miller CC$tag $xb $ym $ob
    set pa [expr {$xa + $side * 0.73}]
    set pb [expr {$xb - $side * 0.73}]
    set plate [- [/ $s 2.0] 0.2]

    # Top plates on first
    rect metal4 [- $pa 1] [expr {$ylow + $plate - 1}] [+ $pa 1] [expr {$yup - $plate + 1}]
    rect metal4 [expr {$pa + $side * ($plate - 1)}] [- $yup 1] [expr {$pb - $side * ($plate - 1)}] [+ $yup 1]

    # Bottom plates on switch
    set x [expr {$xa - $side * 5}]
    rect metal3 [- $x 1] [expr {$ylow + $plate}] [+ $x 1] [expr {$yup - $plate}]
    rect metal3 [expr {$xa + $side * ($half - 0.5)}] [+ $yup 4] [expr {$xb - $side * ($half - 0.5)}] [+ $yup 6]

    return [list $pb $yup $ym]
}

proc draw_opamp {} {
    set units [units]
    set checking [drc status]
    units microns
    drc off

    if {[file exists opamp.mag]} {file delete opamp.mag}
    cellname create opamp
    load opamp
    namespace eval opamp {
        set taps [dict create]
        set track_y [dict create]
        set cells [dict create]
        set first [dict create]
        foreach type [dict keys $devices] {dict set cells $type [generate $type]}

        # --- rows and channels from the bottom ------------------------------------------------
        set pg [fet pair 0 0 1]
        set top [group S1 2.2 -1]
        set y1 [expr {$top + $margin + [dict get $pg outer]}]
        set top [group C1 [expr {$y1 + [dict get $pg outer] + $margin}] 1]
        set y2 [expr {$top + $margin + [dict get $pg outer]}]
        set top [group S2 [expr {$y2 + [dict get $pg outer] + $margin}] 1]
        set top [group G3 [+ $top $group_gap] -1]
        set outer [dict get [fet source 0 0 1] outer]
        set y3 [expr {$top + $margin + $outer}]
        set top [group S3 [expr {$y3 + $outer + $margin}] 1]
        set outer [dict get [fet casc 0 0 1] outer]
        # the gap under the second stage holds its gate landings
        set y4 [expr {$top + 1.8 + $outer}]
        set top [group S4 [expr {$y4 + $outer + $margin}] 1]
        set top [group S5 [+ $top $group_gap] -1]
        set outer [dict get [fet load 0 0 1] outer]
        set y5 [expr {$top + $margin + $outer}]
        set top [group G5 [expr {$y5 + $outer + $margin}] 1]
        set y6 [expr {$top + 1.5 + [segment_y 0 [- [param sense nx] 1]] + [param sense w] / 2.0}]
        set top [group T6 [expr {[segment_y $y6 [- [param sense nx] 1]] + 0.125 + $margin}] 1]
        set y_miller [+ $top 1.3]
        set base [+ $y_miller 1.5]
        set y_top [expr {$base + 2 * ([param reset w] + 0.4) + $cap_gap + 1.0}]
        set H [+ $y_top 3.1]

        # --- devices --------------------------------------------------------------------------
        draw_pair $y1 $y2
        draw_sources $y3

        foreach side {1 -1} tag {P N} net {p n} {
            set ring_stage [+ [dict get [fet stage 0 0 1] ring_x] 0.085]
            set ring_casc [+ [dict get [fet casc 0 0 1] ring_x] 0.085]
            set ring_load [+ [dict get [fet load 0 0 1] ring_x] 0.085]
            set xs [expr {$X - $side * (0.6 + $ring_stage)}]
            set xc [expr {$X - $side * (0.6 + 2 * $ring_stage + 1.2 + $ring_casc)}]
            set xl [expr {$X - $side * (0.6 + $ring_load)}]
            set xw [expr {$side > 0 ? $reset_switch_x : [mirror $reset_switch_x]}]
            set gs [fingers stage MN$tag $xs $y4 -1 vss casc$net S4 vss]
            set gc [fingers casc MC$tag $xc $y4 -1 casc$net out$net S4 vss]
            set gl [fingers load ML$tag $xl $y5 1 vss first$net S5 vss]
            set sw [expr {$side > 0 ? [list outp switchp] : [list switchn outn]}]
            set gw [fingers switch MW$tag $xw $y5 1 {*}$sw S5 vss]

            # Second-stage gate on the first-stage riser, cascode gate on tail, loads on loadgate
            set x_first [nearest [dict get $gs gates] [expr {$X - $side * $stage_dx}]]
            set land_stage [expr {$y4 - [dict get $gs outer] - 0.6}]
            vwire metal1 $x_first [dict get $gs pad] $land_stage $stub
            set x_casc [lindex [dict get $gc gates] 4]
            set land_casc [expr {$y4 - [dict get $gc outer] - 0.6}]
            vwire metal1 $x_casc [dict get $gc pad] $land_casc $stub
            riser tail $x_casc [list track S3 land $land_casc]
            drop [nearest [dict get $gl gates] $X] [dict get $gl pad] G5 loadgate
            drop [lindex [dict get $gw gates] 0] [dict get $gw pad] G5 ph1
            dict set first $net [list $x_first $land_stage]
        }

        draw_sense $y6
        # nulling resistors: bottom heads on the Miller nodes, top heads on the first-stage outputs
        set rz_head [+ [/ [param null l] 2.0] 1.0]
        place null RZ $X [+ $y_miller $rz_head]

        # --- risers -----------------------------------------------------------------------------
        foreach side {1 -1} net {p n} {
            set x [expr {$X - $side * $tail_dx}]
            riser tail $x {track S1 track S2 track S3}
            riser first$net [expr {$X - $side * $first_dx}] {track S1 track S2}
            riser vss [expr {$X - $side * $vss_dx}] {land 0.7 track S4 track S5}
            riser vdd [expr {$X - $side * $vdd_dx}] [list track S3 end [+ $y_top 1.6]]
            set xe [expr {$side > 0 ? $edge_x : [mirror $edge_x]}]
            riser out$net $xe {track S3 track S4 track S5}
        }
        riser vdd $X {track S2 track S3}

        # --- compensation and reset capacitors -------------------------------------------------
        foreach side {1 -1} net {p n} {
            lassign [draw_capacitors $side $base] pb yup ym
            lassign [dict get $first $net] x_first land_stage
            set y_head [+ $y_miller [* 2 $rz_head]]
            set x_res [expr {$X - $side * ([param null w] + 0.48) / 2.0}]
            set x_stack [expr {$X - $side * $stack_dx}]

            # first-stage output: pair, second-stage gate, load, sense resistor, nulling resistor, plates
            hwire metal1 $y_head $x_first $x_res 0.32
            riser first$net $x_first [list track S2 land $land_stage track S5 track T6 land $y_head up $y_top]
            hwire metal4 $y_top $pb $x_first 1.0
            vwire metal4 $pb [expr {$yup + [param reset w] / 2.0 - 1.7}] [+ $y_top 0.5] 2.0

            # Miller node: nulling resistor to the Miller capacitor's top plate, entered from below
            hwire metal1 $y_miller $x_stack $x_res 0.32
            via 1 $x_stack $y_miller; via 2 $x_stack $y_miller; via 3 $x_stack $y_miller
            hwire metal4 $y_miller $pb $x_stack 1.0
            vwire metal4 $pb [- $y_miller 0.5] [expr {$ym - [param miller w] / 2.0 + 1.7}] 2.0

            # Miller capacitor's bottom plate on the output, reset capacitors' on the switch
            set xm [expr {$side > 0 ? $miller_x : [mirror $miller_x]}]
            riser out$net $xm [list track S4 end [+ $base 0.5]]
            set xs [expr {$side > 0 ? $switch_x : [mirror $switch_x]}]
            riser switch$net $xs [list track S5 end [+ $base 0.5]]
        }

        # --- phase, pins and straps -------------------------------------------------------------
        riser ph1 $ph1_x {met2 0.4 track G5}
        pin ph1 metal2 [- $ph1_x 0.4] 0 [+ $ph1_x 0.4] 0.8
        pin ph1b metal2 [mirror [+ $ph1_x 0.4]] 0 [mirror [- $ph1_x 0.4]] 0.8

        foreach net {vgp vgn} x [list [- $X 4.3] [+ $X 4.3]] {
            set y [ty C1 $net]
            via 2 $x $y; via 3 $x $y; via 4 $x $y
            tap C1 $net $x
            vwire metal5 $x 0 $y 1.6
            pin $net metal5 [- $x 0.8] 0 [+ $x 0.8] 1.6
        }

        foreach {group net} {S3 outp} {tap $group $net 0}
        foreach {group net} {S3 outn S3 tail G3 cmfb G3 pbias} {tap $group $net $W}

        # --- tracks -----------------------------------------------------------------------------
        dict for {key xs} $taps {
            lassign [split $key ,] group net
            set y [ty $group $net]
            hwire metal2 $y [max 0 [- [min {*}$xs] 0.3]] [min $W [+ [max {*}$xs] 0.3]]
        }

        pin outp metal2 0 [- [ty S3 outp] 0.2] 1.0 [+ [ty S3 outp] 0.2]
        foreach {group net} {S3 outn S3 tail G3 cmfb G3 pbias} {
            set y [ty $group $net]
            pin $net metal2 [- $W 1.0] [- $y 0.2] $W [+ $y 0.2]
        }
        rect metal1 0 0 $W 1.4
        pin vss metal1 0 0 $W 1.4
        pin vdd metal3 0 [+ $y_top 1.5] $W $H

        # Inner nets whose names must stay fixed
        foreach net {firstp firstn} x [list [- $X $stage_dx] [+ $X $stage_dx]] {
            set y [ty S2 $net]
            rect metal2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
            label $net c metal2
        }
    }

    set children [cellname list children opamp]
    writeall force opamp {*}$children
    units {*}$units
    if {$checking} {drc on}
}
