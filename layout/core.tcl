# Core of the stage: the opamp above the sampling network, the common-mode feedback below,
# and the wiring between them. Run from layout/ with Magic in batch (make layout).

namespace eval core {
    # Outline (um): sections in the middle, a routing channel on each side
    variable channel 9.0
    variable section_width 188.0
    variable opamp_height 149.6
    variable sampler_height 118.0
    variable cmfb_width 126.42
    variable cmfb_height 54.56
    variable bottom_band 5.5
    variable gap_band 7.0

    # Channel slots, distance from the section edge, mirrored about the axis. The phases run
    # outermost, behind a vss guard, away from the outputs and the bias lines.
    variable slots {shield 1.8 out 2.2 vdd 3.4 cmfb 3.4 pbias 4.6 tail 5.8 guard 6.8 phase 7.8}

    # Tracks (met2): height in the bottom band, and height above the cmfb's top edge. The
    # tracks above the cmfb on its right (tail, cmfb) and on its left (phases) share heights.
    variable bottom_tracks {ph1b 1.5 ph1 3.0 ph2 4.5 pbias 4.5}
    variable gap_tracks {out 1 tail 4 cmfb 5 ph2 4 ph1 5 ph1e 6}

    # Bottom pins of the cmfb (x from its left edge), carried down to the core's edge
    variable cmfb_pins {
        ph1 19.785 ph1b 22.395 ph2 25.005 ph2b 27.515 vcm 30.025 precharge 32.535
        q2 42.775 q2b 45.385 q1 47.995 q1b 50.605 vg_ref 96.4 pbias 107.28
    }

    # Phase pins of the sampler (x from its left edge) and their drops left of the cmfb
    variable sampler_phases {ph1e 90 7 ph1 94 6 ph2 98 5}

    # Side pins of the sections, height above each section's origin
    variable sampler_sides {outp 35 outn 35 xp 32 xn 29}
    variable opamp_sides {oap 34.44 oan 34.44 tail 32.84 cmfb 25.16 pbias 25.96}

    # Top pins of the cmfb (x from its left edge)
    variable cmfb_top {outp 0.2 outn 126.22 tail 124.32 cmfb 120.72}

    # vgp and vgn: pins where the opamp meets the sampler (x), and the sampler's spines,
    # which the side pins leave in the gap between unit rows 1 and 2
    variable vg_pins {89.7 98.3}
    variable spine_x 11.8
    variable spine_y 66

    variable ports {vdd vss vgp vgn oap oan outp outn xp xn tail cmfb pbias vg_ref vcm
        precharge ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b}
}

# Drawing primitives shared by the sections, in um

namespace eval shapes {namespace path {::tcl::mathop ::tcl::mathfunc}}

# The um suffix holds whatever units the caller left set
proc shapes::rect {layer x0 y0 x1 y1} {
    box values [format %.3fum [min $x0 $x1]] [format %.3fum [min $y0 $y1]] \
        [format %.3fum [max $x0 $x1]] [format %.3fum [max $y0 $y1]]
    paint $layer
}

proc shapes::vwire {layer x y0 y1 {width 0.4}} {
    set half [/ $width 2.0]
    rect $layer [- $x $half] $y0 [+ $x $half] $y1
}

proc shapes::hwire {layer y x0 x1 {width 0.4}} {
    set half [/ $width 2.0]
    rect $layer $x0 [- $y $half] $x1 [+ $y $half]
}

proc shapes::via {level x y} {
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

proc shapes::place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# Opamp section of the core, drawn with the PDK's device generators

namespace eval opamp {
    namespace path {::tcl::mathop ::tcl::mathfunc ::shapes}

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
        stage  {nfet_01v8_lvt    {w 6.115 l 2 nf 26}}
        casc   {nfet_01v8_lvt    {w 7.5 l 1 nf 8}}
        load   {nfet_01v8_lvt    {w 6 l 2 nf 16}}
        switch {nfet_01v8        {w 2 l 0.15 nf 1}}
        sense  {res_high_po_0p35 {w 0.35 l 70 nx 30}}
        null   {res_high_po_0p69 {w 0.69 l 40 nx 2}}
        miller {cap_mim_m3_1     {w 31.5 l 31.5}}
        reset  {cap_mim_m3_1     {w 40 l 40}}
        bias_source {pfet_01v8_lvt {w 4 l 12 nf 1}}
        bias_diode  {nfet_01v8     {w 1 l 4 nf 1}}
        bias_cap    {nfet_01v8     {w 10 l 10 nf 1}}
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
        B4 {vss ncasc}
        S4 {vss cascp|cascn outp|outn}
        S5 {firstp|firstn vss outp|outn switchp|switchn}
        G5 {loadgate ph1}
        T6 {firstp firstn}
    }

    # Left half: risers and the reset switch, *_dx from the axis and *_x from the edge
    variable stage_dx 23.0
    variable head_dx 2.4
    variable tail_dx 13.0
    variable first_dx 14.5
    variable pbias_dx 17.0
    variable vss_dx 28.0
    variable vdd_dx 10.0
    variable edge_x 3.5
    variable ph1_x 1.0
    variable switch_x 20.0
    variable miller_x 50.0
    variable stack_dx 5.0
    variable reset_switch_x 12.0

    # Capacitors: left edge of the outer one, gap between the two
    variable cap_x0 4.0
    variable cap_gap 1.6

    variable ports {vdd vss vgp vgn outp outn tail cmfb pbias ph1 ph1b}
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
    } else {
        # The generator stops a plate at 30 um, but the rules allow up to 40 um.
        lappend parameters wmax 40 lmax 40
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
    shapes::place [dict get $cells $type] $name $x $y $orient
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

# Tie strip k of a single-finger device to its ring column on one side
proc opamp::tie {g k side} {
    dict with g {}
    rect metal1 [lindex $strips $k] [- $cy 0.3] [expr {$cx + $side * $ring_x}] [+ $cy 0.3]
}

# Cascode bias on the axis: source MCB, MOS capacitor MCC and diode MCD side by side over the
# ncasc track. Returns the height of the source's gate pad, which pbias reaches from below.
proc opamp::draw_bias {y} {
    variable X
    set cap [fet bias_cap $X $y -1]
    set source_x [expr {$X - [dict get $cap ring_x] - [dict get [fet bias_source 0 0 1] ring_x] - 1.5}]
    set diode_x [expr {$X + [dict get $cap ring_x] + [dict get [fet bias_diode 0 0 1] ring_x] + 1.0}]

    place bias_source MCB $source_x $y
    set g [fet bias_source $source_x $y 1]
    set gate_pad [dict get $g pad]
    drop [lindex [dict get $g strips] 0] [dict get $g edge] S3 vdd
    drop [lindex [dict get $g strips] 1] [dict get $g edge] B4 ncasc
    ring_columns $g S3 vdd

    place bias_cap MCC $X $y v
    drop $X [dict get $cap pad] B4 ncasc
    foreach k {0 1} side {-1 1} {tie $cap $k $side}
    ring_columns $cap B4 vss

    # diode: drain strip joined to the gate pad on met1
    place bias_diode MCD $diode_x $y v
    set g [fet bias_diode $diode_x $y -1]
    dict with g {}
    drop $diode_x $pad B4 ncasc
    rect metal1 [- [lindex $strips 0] 0.115] [- $pad 0.115] $diode_x $y
    tie $g 1 1
    ring_columns $g B4 vss

    return $gate_pad
}

# Capacitors of one half side by side: the reset capacitor outside, the Miller capacitor
# inside. The bottom-plate strips face away from the gap between them, so the top plates join
# across it. A generated unit of size s spans s + 1.86 by s + 0.4 on metal3, and its top plate
# sits 0.73 off centre, away from the strip.
proc opamp::draw_capacitors {side base} {
    variable cap_x0; variable cap_gap
    set s [param reset w]
    set m [param miller w]
    set half [+ [/ $s 2.0] 0.93]
    set xa [expr {$cap_x0 + $half}]
    set xb [expr {$xa + $half + $cap_gap + $m / 2.0 + 0.93}]
    set y_reset [expr {$base + $s / 2.0 + 0.2}]
    set ym [expr {$base + $m / 2.0 + 0.2}]
    if {$side > 0} {
        lassign {h 0 P} oa ob tag
    } else {
        lassign {0 h N} oa ob tag
        set xa [mirror $xa]; set xb [mirror $xb]
    }
    place reset CX$tag $xa $y_reset $oa
    place miller CC$tag $xb $ym $ob
    set pa [expr {$xa + $side * 0.73}]
    set pb [expr {$xb - $side * 0.73}]

    # Top plates on miller
    rect metal4 [expr {$pa + $side * ($s / 2.0 - 1.2)}] [- $ym 1] [expr {$pb - $side * ($m / 2.0 - 1.2)}] [+ $ym 1]

    return [list $pb $ym]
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
        set top [group B4 [+ $top $pitch] 1]
        set outer [dict get [fet bias_cap 0 0 1] outer]
        set y_bias [expr {$top + $margin + $outer}]
        set top [+ $y_bias $outer]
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
        # The upper heads of the nulling resistors reach above the reset capacitors.
        set rz_head [+ [/ [param null l] 2.0] 1.0]
        set y_head [+ $y_miller [* 2 $rz_head]]
        set y_top [+ [max [expr {$base + [param reset w] + 0.4}] $y_head] 1.0]
        set H [+ $y_top 3.1]

        # --- devices --------------------------------------------------------------------------
        draw_pair $y1 $y2
        draw_sources $y3
        set pad [draw_bias $y_bias]
        riser pbias [- $X $pbias_dx] [list track G3 land $pad]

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

            # Second-stage gate on the first-stage riser, cascode gate on ncasc, loads on loadgate
            set x_first [nearest [dict get $gs gates] [expr {$X - $side * $stage_dx}]]
            set land_stage [expr {$y4 - [dict get $gs outer] - 0.6}]
            vwire metal1 $x_first [dict get $gs pad] $land_stage $stub
            set x_casc [lindex [dict get $gc gates] [expr {$side > 0 ? 4 : 3}]]
            drop $x_casc [dict get $gc pad] B4 ncasc
            tap B4 vss [expr {$x_casc - $side * 1.0}]
            drop [nearest [dict get $gl gates] $X] [dict get $gl pad] G5 loadgate
            drop [lindex [dict get $gw gates] 0] [dict get $gw pad] G5 ph1
            dict set first $net [list $x_first $land_stage]
        }

        draw_sense $y6
        # nulling resistors: bottom heads on the Miller nodes, top heads on the first-stage outputs
        place null RZ $X [+ $y_miller $rz_head]

        # --- risers -----------------------------------------------------------------------------
        foreach side {1 -1} net {p n} {
            set x [expr {$X - $side * $tail_dx}]
            riser tail $x {track S1 track S2 track S3}
            riser first$net [expr {$X - $side * $first_dx}] {track S1 track S2}
            riser vss [expr {$X - $side * $vss_dx}] {land 0.7 track B4 track S4 track S5}
            riser vdd [expr {$X - $side * $vdd_dx}] [list track S3 end [+ $y_top 1.6]]
            set xe [expr {$side > 0 ? $edge_x : [mirror $edge_x]}]
            riser out$net $xe {track S3 track S4 track S5}
        }
        riser vdd $X {track S2 track S3}

        # --- compensation and reset capacitors -------------------------------------------------
        foreach side {1 -1} net {p n} {
            lassign [draw_capacitors $side $base] pb ym
            lassign [dict get $first $net] x_first land_stage
            set x_res [expr {$X - $side * ([param null w] + 0.48) / 2.0}]
            set x_stack [expr {$X - $side * $stack_dx}]

            # first-stage output: pair, second-stage gate, load and sense resistor, then up the
            # middle to the nulling resistor
            set x_head [expr {$X - $side * $head_dx}]
            hwire metal1 $y_head $x_head $x_res 0.32
            riser first$net $x_first [list track S2 land $land_stage track S5 track T6]
            riser first$net $x_head [list track T6 land $y_head]

            # Miller node: nulling resistor to the capacitors' top plates, entered from below
            hwire metal1 $y_miller $x_stack $x_res 0.32
            via 1 $x_stack $y_miller; via 2 $x_stack $y_miller; via 3 $x_stack $y_miller
            hwire metal4 $y_miller $pb $x_stack 1.0
            vwire metal4 $pb [- $y_miller 0.5] [expr {$ym - [param miller w] / 2.0 + 1.7}] 2.0

            # Miller capacitor's bottom plate on the output, reset capacitor's on the switch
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
            if {$key eq "B4,ncasc"} continue
            lassign [split $key ,] group net
            set y [ty $group $net]
            hwire metal2 $y [max 0 [- [min {*}$xs] 0.3]] [min $W [+ [max {*}$xs] 0.3]]
        }

        # ncasc passes under each first-stage riser on met1, below a vss bridge
        set y [ty B4 ncasc]
        set xs [dict get $taps B4,ncasc]
        set ends [list [- [min {*}$xs] 0.3]]
        foreach net {p n} {
            set x [lindex [dict get $first $net] 0]
            lappend ends [- $x 1.0] [+ $x 1.0]
            via 1 [- $x 1.0] $y
            via 1 [+ $x 1.0] $y
            hwire metal1 $y [- $x 1.0] [+ $x 1.0]
            rect metal2 [- $x 0.5] [- [ty B4 vss] 0.2] [+ $x 0.5] [+ $y 0.5]
        }
        lappend ends [+ [max {*}$xs] 0.3]
        foreach {x0 x1} $ends {hwire metal2 $y $x0 $x1}

        pin outp metal2 0 [- [ty S3 outp] 0.2] 1.0 [+ [ty S3 outp] 0.2]
        foreach {group net} {S3 outn S3 tail G3 cmfb G3 pbias} {
            set y [ty $group $net]
            pin $net metal2 [- $W 1.0] [- $y 0.2] $W [+ $y 0.2]
        }
        rect metal1 0 0 $W 1.4
        pin vss metal1 0 0 $W 1.4
        pin vdd metal3 0 [+ $y_top 1.5] $W $H

        # Inner nets whose names must stay fixed
        foreach {net group x} [list firstp S2 [- $X $head_dx] firstn S2 [+ $X $head_dx] ncasc B4 $X] {
            set y [ty $group $net]
            rect metal2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
            label $net c metal2
        }
    }

    set children [cellname list children opamp]
    writeall force opamp {*}$children
    units {*}$units
    if {$checking} {drc on}
}

# Sampler section of the core: ten MIM units in a common-centroid 2 x 5 array inside a
# ring of dummies (4 x 7 units), and six nfet_01v8_lvt switches under it.
# Schematic: cells/sampler.sch (ports vss vgp vgn outp outn xp xn ph1 ph1e ph2).
#
#   row 3   D   D   D   D   D   D   D        vgp, vgn pins on met5 at the top edge
#   row 2   D  C1p C2p Cfp C2n C1n  D        top plates (met4) on vgp / vgn, strapped on met5
#   row 1   D  C1n C2n Cfn C2p C1p  D        bottom plates (met3) taken down on met2 under the array
#   row 0   D   D   D   D   D   D   D        bus (met1) under this row, shielded by the dummies
#           switches: Mresetp Mgroundp Mcrossp Mcrossn Mgroundn Mresetn, vss strap above them
#           phase lines (met2) below them, ph1e ph1 ph2 pins on met1 at the bottom edge
#
# Every unit has the generator's orientation: its top plate is contacted to met5 in the
# gap on its left, its bottom plate to met2 under its right margin (beside the via3 strip).
# All coordinates are in um; the cell spans (0, 0) to (188, 118).

namespace eval sampler {
    namespace path ::shapes
    variable CAP_W 23.5      ;# unit MIM size (w = l)
    variable PX 27.0         ;# unit pitch in x
    variable PY 26.0         ;# unit pitch in y
    variable X0 13.0         ;# centre of column 0
    variable Y0 27.0         ;# centre of row 0
    variable W 188.0         ;# cell width
    variable H 118.0         ;# cell height
    variable YS 8.0          ;# switch row (device origin)
    variable SW 3.2          ;# met5 strap width over the units' own top plates
    variable WV 1.6          ;# met5 wire width over the dummies (less coupling to vss)
    # the pin order of the schematic
    variable PORTS {vss vgp vgn outp outn xp xn ph1 ph1e ph2}
    # net of each active unit: {row col} -> {instance net}
    variable UNITS {
        {2 1} {C1pa xp}       {2 2} {C2pa bottom_p} {2 3} {Cfp outp}  {2 4} {C2na bottom_n} {2 5} {C1na xn}
        {1 1} {C1nb xn}       {1 2} {C2nb bottom_n} {1 3} {Cfn outn}  {1 4} {C2pb bottom_p} {1 5} {C1pb xp}
    }
    # bus tracks under row 0 (met1): net -> {y x1 x2}
    variable TRACKS {
        outp     {35.0   0.0  104.3}
        outn     {35.0 105.05 188.0}
        xp       {32.0   0.0  159.8}
        xn       {29.0  50.8  188.0}
        bottom_p {26.0  43.0  132.8}
        bottom_n {23.0  77.8  145.0}
    }
    # switches: name x gate {left-terminal net} {right-terminal net}; the vss terminal joins the guard ring
    variable SWITCHES {
        Mresetp   15 ph1e {vgp      11.0} {outp     16.5}
        Mgroundp  42 ph1  {vss      {}}   {bottom_p 43.5}
        Mcrossp   69 ph2  {bottom_p 67.5} {xn       70.5}
        Mcrossn  119 ph2  {xp      117.5} {bottom_n 120.5}
        Mgroundn 146 ph1  {bottom_n 144.5} {vss     {}}
        Mresetn  173 ph1e {outn    171.5} {vgn      177.0}
    }
    # phase lines (met2) below the switches: net -> {y x1 x2 pin-x}
    variable PHASES {
        ph2  {5.0  68.5 119.5 98.0}
        ph1  {3.5  41.5 146.5 94.0}
        ph1e {2.0  14.5 173.5 90.0}
    }
}


# Metals from..to over one rectangle, with each via between them inset by 0.2 um.
proc sampler::stack {x1 y1 x2 y2 from to} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
        if {$m < $to} { rect via$m [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}] }
    }
}

# A labelled rectangle of metal; a port when index is given.
proc sampler::pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} { port make $index }
}

proc sampler::ux {c} { variable X0; variable PX; expr {$X0 + $c * $PX} }
proc sampler::uy {r} { variable Y0; variable PY; expr {$Y0 + $r * $PY} }


proc draw_sampler {} {
    namespace eval sampler {
        # start from an empty cell, also where an older sampler.mag lies in the folder
        load sampler
        box values -1000um -1000um 1000um 1000um
        catch {select area; delete}
        box values 0 0 0 0

        # --- devices, from the kit's generators -------------------------------------------
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 sampler_cap w $CAP_W l $CAP_W
        set cap [lindex [cellname list children sampler] 0]
        select cell sampler_cap
        delete
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt sampler_fet w 1 l 0.15 nf 1 topc 0
        set fet [lindex [lsearch -all -inline -not [cellname list children sampler] $cap] 0]
        select cell sampler_fet
        delete

        set unit [dict create {*}$UNITS]
        for {set r 0} {$r < 4} {incr r} {
            for {set c 0} {$c < 7} {incr c} {
                set x [ux $c]; set y [uy $r]
                if {[dict exists $unit [list $r $c]]} {
                    lassign [dict get $unit [list $r $c]] name net
                    place $cap X$name $x $y
                    # top plate: met4 out into the left gap, via4 to the met5 strap
                    rect metal4 [expr {$x - 13.55}] [expr {$y - 1.5}] [expr {$x - 12.0}] [expr {$y + 1.5}]
                    rect via4 [expr {$x - 13.51}] [expr {$y - 1.4}] [expr {$x - 12.33}] [expr {$y + 1.4}]
                    rect metal5 [expr {$x - 13.7}] [expr {$y - $SW / 2}] [expr {$x - 12.0}] [expr {$y + $SW / 2}]
                    # bottom plate: via2 under the right margin, met2 down to the bus
                    rect via2 [expr {$x + 11.15}] [expr {$y - 11.0}] [expr {$x + 11.43}] [expr {$y + 11.0}]
                    rect metal2 [expr {$x + 11.05}] [expr {$y - 11.1}] [expr {$x + 11.55}] [expr {$y + 11.1}]
                    set ty [lindex [dict get $TRACKS $net] 0]
                    if {$r == 1} {
                        set tx [expr {$x + 11.05}]
                    } else {
                        # row 2 passes row 1 under that unit's plate, left of its own via2
                        set tx [expr {$x + 9.8}]
                        rect metal2 $tx [expr {$y - 11.1}] [expr {$x + 11.55}] [expr {$y - 10.6}]
                    }
                    rect metal2 $tx [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$y - 10.6}]
                    rect via1 [expr {$tx + 0.1}] [expr {$ty - 0.4}] [expr {$tx + 0.4}] [expr {$ty + 0.4}]
                } else {
                    place $cap D_${r}_$c $x $y
                    # dummy: top plate joined to its bottom plate through the via3 strip
                    rect metal4 [expr {$x + 10.7}] [expr {$y - 3.0}] [expr {$x + 12.3}] [expr {$y + 3.0}]
                    # met3 bridges make the ring one vss net
                    if {($r == 0 || $r == 3) && $c < 6} {
                        rect metal3 [expr {$x + 12.6}] [expr {$y - 11.9}] [expr {$x + 14.4}] [expr {$y + 11.9}]
                    }
                    if {($c == 0 || $c == 6) && $r < 3} {
                        rect metal3 [expr {$x - 12.6}] [expr {$y + 11.9}] [expr {$x + 12.6}] [expr {$y + 14.1}]
                    }
                }
            }
        }
        # ring to the vss strap at both bottom corners
        foreach c {0 6} {
            set x [ux $c]
            rect via2 [expr {$x + 11.15}] 16.0 [expr {$x + 11.43}] 20.0
            rect metal2 [expr {$x + 11.05}] 12.0 [expr {$x + 11.55}] 20.1
            rect via1 [expr {$x + 11.15}] 12.2 [expr {$x + 11.45}] 12.8
        }

        # --- bus under row 0 --------------------------------------------------------------
        dict for {net t} $TRACKS {
            lassign $t y x1 x2
            rect metal1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        }

        # --- switches ---------------------------------------------------------------------
        set gates {}
        foreach {name xs gate left right} $SWITCHES {
            place $fet $name $xs $YS
            # guard ring (the substrate tap) to the vss strap, from both sides
            foreach s {-1 1} {
                rect mcon [expr {$xs + $s * 0.875}] [expr {$YS - 0.4}] [expr {$xs + $s * 0.705}] [expr {$YS + 0.4}]
                rect metal1 [expr {$xs + $s * 0.905}] [expr {$YS - 0.46}] [expr {$xs + $s * 0.675}] [expr {$YS + 0.46}]
                rect metal1 [expr {$xs + $s * 0.675}] [expr {$YS - 0.3}] [expr {$xs + $s * 3.0}] [expr {$YS + 0.3}]
                rect metal1 [expr {$xs + $s * 2.6}] [expr {$YS - 0.3}] [expr {$xs + $s * 3.0}] 12.5
            }
            foreach s {-1 1} term [list $left $right] {
                lassign $term net xd
                if {$net eq "vss"} {
                    rect metal1 [expr {$xs + $s * 0.905}] [expr {$YS - 0.3}] [expr {$xs + $s * 0.105}] [expr {$YS + 0.3}]
                    continue
                }
                # source/drain up over the guard ring, via1, met2 across to its drop
                rect metal1 [expr {$xs + $s * 0.335}] [expr {$YS + 0.5}] [expr {$xs + $s * 0.105}] [expr {$YS + 1.9}]
                rect metal1 [expr {$xs + $s * 0.6}] [expr {$YS + 1.4}] [expr {$xs + $s * 0.105}] [expr {$YS + 1.9}]
                rect via1 [expr {$xs + $s * 0.55}] [expr {$YS + 1.52}] [expr {$xs + $s * 0.29}] [expr {$YS + 1.78}]
                rect metal2 [expr {$xs + $s * 0.6}] [expr {$YS + 1.4}] [expr {$xs + $s * 0.24}] [expr {$YS + 1.9}]
                set yb [expr {$YS + 1.4}]
                if {$net eq "vgp" || $net eq "vgn"} {
                    # to the via stack under the met5 spine
                    rect metal2 [expr {$xd - 0.8}] $yb [expr {$xs + $s * 0.24}] [expr {$YS + 1.9}]
                    stack [expr {$xd - 0.8}] 11.2 [expr {$xd + 0.8}] 12.8 2 5
                    rect metal2 [expr {$xd - 0.8}] $yb [expr {$xd + 0.8}] 12.8
                } else {
                    set ty [lindex [dict get $TRACKS $net] 0]
                    rect metal2 [expr {$xd - 0.25}] $yb [expr {$xs + $s * 0.24}] [expr {$YS + 1.9}]
                    rect metal2 [expr {$xd - 0.25}] $yb [expr {$xd + 0.25}] [expr {$ty + 0.5}]
                    rect via1 [expr {$xd - 0.15}] [expr {$ty - 0.4}] [expr {$xd + 0.15}] [expr {$ty + 0.4}]
                }
            }
            # gate down to its phase line
            set ly [lindex [dict get $PHASES $gate] 0]
            rect metal1 [expr {$xs - 0.145}] [expr {$ly - 0.3}] [expr {$xs + 0.145}] [expr {$YS - 0.6}]
            rect via1 [expr {$xs - 0.13}] [expr {$ly - 0.13}] [expr {$xs + 0.13}] [expr {$ly + 0.13}]
        }
        rect metal1 0 12.0 $W 13.0

        # --- phase lines and their pins ---------------------------------------------------
        dict for {net p} $PHASES {
            lassign $p y x1 x2 xp
            rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
            rect metal1 [expr {$xp - 0.4}] 0 [expr {$xp + 0.4}] [expr {$y + 0.3}]
            rect via1 [expr {$xp - 0.3}] [expr {$y - 0.2}] [expr {$xp + 0.3}] [expr {$y + 0.2}]
        }

        # --- virtual grounds on met5 -----------------------------------------------------
        # Straps over the units' own top plates are SW wide, wires over the dummies WV wide.
        set h [expr {$SW / 2}]; set v [expr {$WV / 2}]
        set y1 [uy 1]; set y2 [uy 2]; set y3 [uy 3]
        set ya 31.5; set yb 22.5            ;# links over the bottom dummy row: vgp on A, vgn on B
        rect metal5  10.2 [expr {$y2 - $h}]  82.0 [expr {$y2 + $h}]   ;# vgp, row 2: C1pa C2pa Cfp
        rect metal5  26.3 [expr {$y1 - $h}]  82.0 [expr {$y1 + $h}]   ;# vgn, row 1: C1nb C2nb Cfn
        rect metal5 107.3 [expr {$y2 - $h}] 177.8 [expr {$y2 + $h}]   ;# vgn, row 2: C2na C1na
        rect metal5 107.3 [expr {$y1 - $h}] 136.0 [expr {$y1 + $h}]   ;# vgp, row 1: C2pb C1pb
        # spines over the dummy columns, down to the via stacks of the reset switches
        rect metal5  10.2 10.8  11.8 [expr {$y2 + $h}]
        rect metal5 176.2 10.8 177.8 [expr {$y2 + $h}]
        # links between the rows, rising in mirrored gaps (c4|c5 for vgp, c1|c2 for vgn)
        set xa [expr {[ux 5] - 14.1}]; set xb [expr {[ux 2] - 14.1}]
        rect metal5  10.2 [expr {$ya - $v}] [expr {$xa + 1.6}] [expr {$ya + $v}]
        rect metal5 $xa [expr {$ya - $v}] [expr {$xa + 1.6}] [expr {$y1 + $h}]
        rect metal5 $xb [expr {$yb - $v}] 177.8 [expr {$yb + $v}]
        # vgn passes under link A on met4, in the gap between two dummies
        set lo [expr {$ya - $v - 1.6}]; set hi [expr {$ya + $v + 1.6}]
        rect metal5 $xb [expr {$yb - $v}] [expr {$xb + 1.6}] $lo
        rect via4   [expr {$xb + 0.2}] [expr {$lo - 1.3}] [expr {$xb + 1.38}] [expr {$lo - 0.12}]
        rect metal4 [expr {$xb + 0.18}] [expr {$lo - 1.3}] [expr {$xb + 1.4}] [expr {$hi + 1.3}]
        rect via4   [expr {$xb + 0.2}] [expr {$hi + 0.12}] [expr {$xb + 1.38}] [expr {$hi + 1.3}]
        rect metal5 $xb $hi [expr {$xb + 1.6}] [expr {$y1 + $h}]
        # up to the pins over the top dummy row, mirrored about the centre column
        rect metal5  74.4 [expr {$y2 - $h}]  76.0 [expr {$y3 + $v}]
        rect metal5  74.4 [expr {$y3 - $v}]  90.5 [expr {$y3 + $v}]
        rect metal5  88.9 [expr {$y3 - $v}]  90.5 $H
        rect metal5 112.0 [expr {$y2 - $h}] 113.6 [expr {$y3 + $v}]
        rect metal5  97.5 [expr {$y3 - $v}] 113.6 [expr {$y3 + $v}]
        rect metal5  97.5 [expr {$y3 - $v}]  99.1 $H

        # --- pins: a labelled rectangle of metal on the cell's edge -----------------------
        set n 0
        foreach port $PORTS { dict set index $port [incr n] }
        pin vgp metal5 88.9 [expr {$H - 1.6}] 90.5 $H [dict get $index vgp]
        pin vgn metal5 97.5 [expr {$H - 1.6}] 99.1 $H [dict get $index vgn]
        foreach net {outp xp} {
            set y [lindex [dict get $TRACKS $net] 0]
            pin $net metal1 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}] [dict get $index $net]
        }
        foreach net {outn xn} {
            set y [lindex [dict get $TRACKS $net] 0]
            pin $net metal1 [expr {$W - 1.0}] [expr {$y - 0.5}] $W [expr {$y + 0.5}] [dict get $index $net]
        }
        dict for {net p} $PHASES {
            set xp [lindex $p 3]
            pin $net metal1 [expr {$xp - 0.4}] 0 [expr {$xp + 0.4}] 1.0 [dict get $index $net]
        }
        pin vss metal1 90.0 12.0 98.0 13.0 [dict get $index vss]
        # inner nets whose names must stay fixed
        pin bottom_p metal1 88.0 25.5 92.0 26.5
        pin bottom_n metal1 96.0 22.5 100.0 23.5

        select top cell
        writeall force sampler $cap $fet
    }
}

# Common-mode feedback network of the core, drawn with the PDK's device generators

namespace eval cmfb {
    namespace path {::tcl::mathop ::tcl::mathfunc ::shapes}

    # Routing grid (um): tracks, straps and risers are 0.4 wide, stubs as wide as the source strips
    variable pitch 0.8
    variable stub 0.23
    variable gate_y0 1.0
    variable row_y 6.2
    # Left end of the transistor row, which centres the row under the capacitor array, so that
    # the outp and outn tracks run equally far along it
    variable row_x 11.0
    variable device_gap 0.4
    variable sd_clearance 0.9
    variable cap_clearance 1.6

    # Capacitors (um)
    variable unit 4.0
    variable big 22.2
    variable array_gap 1.2
    variable band_gap 1.3
    variable cap_x0 2.8
    variable top_margin 1.4

    # O-CMEC array, top row first: P a C3p unit, N a C3n unit, U a C4 unit, T the C4 trim unit
    # and D a dummy. The right half mirrors the left, but for the trim unit, whose place on the
    # right holds a full-size dummy; dummies fill the corners and ring the array.
    variable array_rows {
        {D D D D D D D D D D}
        {D D U P P N N U D D}
        {D U U P P N N U U D}
        {D T U P P N N U D D}
        {D D D D D D D D D D}
    }
    variable array_nets {P outp N outn U plate}
    # Side of the trim unit, set again after extraction. It sits centred in a unit's place.
    variable trim 2.95
    # Columns of the left half whose bottom plates go down to their tracks, and the column whose
    # top-plate strap goes down to the cmfb track
    variable drop_columns {2 3 4}
    variable cmfb_column 2

    # Transistors from left to right: name, model, W, L, mirrored, left strip, gate, right strip.
    # A strip on vdd or vss is tied to the device's own guard ring, a gate named like a strip is a diode.
    variable devices {
        Mclampp              nfet_01v8     1    0.15 0 vss            precharge   outp
        Mplate_ref_enable    nfet_01v8_lvt 0.42 0.15 0 vcm            precharge_b series_ref
        Mplate_ref_enablep   pfet_01v8_lvt 1    0.35 0 vcm            precharge   series_ref
        Mplate_ref           nfet_01v8_lvt 0.42 0.15 0 series_ref     ph1         plate
        Mplate_refp          pfet_01v8_lvt 1    0.35 0 series_ref     ph1b        plate
        Mplate_ground        nfet_01v8_lvt 0.42 0.15 0 plate          ph2         series_ground
        Mplate_ground_enable nfet_01v8_lvt 0.42 0.15 0 series_ground  precharge_b vss
        Mplate_preset        nfet_01v8_lvt 0.42 0.15 0 plate          precharge   vcm
        Mprecharge_invn      nfet_01v8     0.42 0.15 0 vss            precharge   precharge_b
        Mprecharge_invp      pfet_01v8     0.42 0.15 0 precharge_b    precharge   vdd
        Mprecharge_cmfbn     nfet_01v8_lvt 2    0.15 0 pbias          precharge   cmfb
        Mprecharge_cmfbp     pfet_01v8_lvt 4    0.35 0 cmfb           precharge_b pbias
        Mcharge_topn         nfet_01v8_lvt 2    0.15 0 pbias          q2          refresh_top
        Mcharge_topp         pfet_01v8_lvt 4    0.35 0 refresh_top    q2b         pbias
        Mshare_topn          nfet_01v8_lvt 2    0.15 0 cmfb           q1          refresh_top
        Mshare_topp          pfet_01v8_lvt 4    0.35 0 refresh_top    q1b         cmfb
        Mshare_bottomn       nfet_01v8_lvt 2    0.15 0 hold_bottom    q1          refresh_bottom
        Mshare_bottomp       pfet_01v8_lvt 4    0.35 0 refresh_bottom q1b         hold_bottom
        Mcharge_bottomn      nfet_01v8_lvt 2    0.15 0 tail_ref       q2          refresh_bottom
        Mcharge_bottomp      pfet_01v8_lvt 4    0.35 0 refresh_bottom q2b         tail_ref
        Mprecharge_holdn     nfet_01v8_lvt 2    0.15 0 tail_ref       precharge   hold_bottom
        Mprecharge_holdp     pfet_01v8_lvt 4    0.35 0 hold_bottom    precharge_b tail_ref
        Mlinkn               nfet_01v8_lvt 4    0.15 0 tail           precharge_b hold_bottom
        Mlinkp               pfet_01v8_lvt 8    0.35 0 hold_bottom    precharge   tail
        Mrefloadp            nfet_01v8_lvt 10   2    0 vss            ref_drain_p ref_drain_p
        Mrefloadn            nfet_01v8_lvt 10   2    1 ref_drain_n    ref_drain_n vss
        Mrefloadn2           nfet_01v8_lvt 10   2    0 vss            ref_drain_n ref_drain_n
        Mrefloadp2           nfet_01v8_lvt 10   2    1 ref_drain_p    ref_drain_p vss
        Mrefp                pfet_01v8_lvt 5    1    0 ref_drain_p    vg_ref      tail_ref
        Mrefn                pfet_01v8_lvt 5    1    1 tail_ref       vg_ref      ref_drain_n
        Mrefn2               pfet_01v8_lvt 5    1    0 ref_drain_n    vg_ref      tail_ref
        Mrefp2               pfet_01v8_lvt 5    1    1 tail_ref       vg_ref      ref_drain_p
        Mreftail             pfet_01v8_lvt 4    3    0 tail_ref       pbias       vdd
        Mreftail2            pfet_01v8_lvt 4    3    1 vdd            pbias       tail_ref
        Mclampn              nfet_01v8     1    0.15 0 outn           precharge   vss
    }

    # Track of each net, counted from the row outwards
    variable source_tracks {
        outp 0 outn 0 series_ref 1 series_ground 1 precharge_b 1 ref_drain_p 1
        plate 2 vcm 3 refresh_top 4 hold_bottom 4
        refresh_bottom 5 ref_drain_n 5 pbias 6 cmfb 7 tail 7 tail_ref 8
    }
    variable gate_tracks {
        precharge 0 precharge_b 1 q1 2 ph1 2 ph1b 2 vg_ref 2 q1b 3 ph2 3 pbias 3 q2 4 q2b 5
    }

    # Bottom pins: name, devices whose centre it sits under, gate and source/drain track it lands on
    variable bottom_pins {
        ph1b         Mplate_refp          ph1b {}
        ph1          Mplate_ref           ph1 {}
        ph2          Mplate_ground        ph2 {}
        ph2b         Mplate_ground_enable {}  {}
        vcm          Mplate_preset        {}  vcm
        precharge    Mprecharge_invn      precharge {}
        q2           Mcharge_topn         q2  {}
        q2b          Mcharge_topp         q2b {}
        q1           Mshare_topn          q1  {}
        q1b          Mshare_topp          q1b {}
        vg_ref       {Mrefn Mrefn2}       vg_ref {}
        pbias        {Mreftail Mreftail2} pbias pbias
    }

    variable ports {vdd vss tail cmfb outp outn pbias vg_ref precharge ph1 ph1b ph2 ph2b
        q1 q1b q2 q2b vcm}
}




proc cmfb::source_y {net} {
    variable source_tracks; variable top_row; variable sd_clearance; variable pitch
    expr {$top_row + $sd_clearance + [dict get $source_tracks $net] * $pitch}
}

proc cmfb::gate_y {net} {
    variable gate_tracks; variable gate_y0; variable pitch
    expr {$gate_y0 + [dict get $gate_tracks $net] * $pitch}
}

# Join a point to its track: remembered here, drawn once every point is known
proc cmfb::tap {channel net x} {
    variable points
    dict lappend points $channel,$net $x
}

proc cmfb::place {cell model parameters x y mirrored} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $cell {*}$parameters
    select cell $cell
    if {$mirrored} {sideways}
    move to [format %.3f $x] [format %.3f $y]
    set bbox [box values]
    select clear
    return $bbox
}

proc cmfb::draw_devices {} {
    variable devices; variable row_x; variable row_y; variable device_gap; variable stub
    variable geometry [dict create]

    # Row, ring bottoms aligned, wells of neighbouring pfets merged
    set x $row_x
    set last ""
    foreach {name model w l mirrored left gate right} $devices {
        set kind [string index $model 0]
        if {$last ne "" && !($kind eq "p" && $last eq "p")} {set x [+ $x $device_gap]}
        set bbox [place $name $model \
            [list w $w l $l nf 1 topc 0 botc 1 viagl 100 viagr 100] $x [- $row_y 0.265] $mirrored]
        lassign $bbox x0 y0 x1 y1
        dict set geometry $name [list [expr {($x0 + $x1) / 2.0}] [expr {($x1 - $x0) / 2.0 - 0.265}] \
            [expr {$y1 - 0.265}]]
        set x $x1
        set last $kind
    }
    variable row_end $x
    variable top_row [max {*}[lmap {n g} $geometry {lindex $g 2}]]

    foreach {name model w l mirrored left gate right} $devices {
        lassign [dict get $geometry $name] cx ring_half ring_top
        set offset [expr {$l / 2.0 + 0.145}]
        set strip_top [- $ring_top 0.475]
        set strip_bottom [- $strip_top $w]
        set supply [expr {[string index $model 0] eq "n" ? "vss" : "vdd"}]

        # Guard ring to its supply strap
        foreach side {-1 1} {
            via 1 [expr {$cx + $side * $ring_half}] [supply_y $supply]
        }

        foreach side {-1 1} net [list $left $right] {
            set sx [expr {$cx + $side * $offset}]
            if {$net eq $supply} {
                set ring [+ $cx [* $side $ring_half]]
                rect metal1 [min $sx $ring] [- $strip_top 0.3] [max $sx $ring] $strip_top
                continue
            }
            set ty [source_y $net]
            vwire metal1 $sx [- $strip_top 0.3] [+ $ty 0.16] $stub
            via 1 $sx $ty
            tap source $net $sx
            if {$net eq $gate} {
                set inner [expr {$cx + $side * ($l / 2.0 - 0.1)}]
                set outer [expr {$sx + $side * 0.115}]
                rect metal1 [min $inner $outer] [+ $row_y 0.4] [max $inner $outer] [+ $strip_bottom 0.2]
            }
        }
        if {$gate ne $left && $gate ne $right} {
            set ty [gate_y $gate]
            vwire metal1 $cx [- $ty 0.16] [+ $row_y 0.5] $stub
            via 1 $cx $ty
            tap gate $gate $cx
        }
    }
}

proc cmfb::supply_y {net} {
    variable row_y
    expr {$row_y + ($net eq "vss" ? 0.35 : 1.25)}
}

proc cmfb::centre {names} {
    variable geometry
    set sum 0.0
    foreach name $names {set sum [+ $sum [lindex [dict get $geometry $name] 0]]}
    expr {$sum / [llength $names]}
}

proc cmfb::draw_pins {} {
    variable bottom_pins
    foreach {name devices gate_net source_net} $bottom_pins {
        set x [centre $devices]
        set top 1.0
        if {$gate_net ne ""} {
            set top [+ [gate_y $gate_net] 0.2]
            via 2 $x [gate_y $gate_net]
            tap gate $gate_net $x
        }
        if {$source_net ne ""} {
            set top [+ [source_y $source_net] 0.2]
            via 2 $x [source_y $source_net]
            tap source $source_net $x
        }
        vwire metal3 $x 0 $top
        pin $name metal3 [- $x 0.2] 0 [+ $x 0.2] 0.8
    }

    # precharge_b from the inverter down to the gate track
    set x [centre Mprecharge_invp]
    vwire metal3 $x [- [gate_y precharge_b] 0.2] [+ [source_y precharge_b] 0.2]
    via 2 $x [gate_y precharge_b]
    via 2 $x [source_y precharge_b]
    tap gate precharge_b $x
    tap source precharge_b $x
}

proc cmfb::pin {name layer x0 y0 x1 y1} {
    variable ports
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# Bounding box of a generated capacitor's metal3 and the capm inside it
proc cmfb::capacitor {name size x y mirrored} {
    set bbox [place $name cap_mim_m3_1 [list w $size l $size] $x $y $mirrored]
    lassign $bbox x0 y0 x1 y1
    if {$mirrored} {
        set capm [list [- $x1 [+ $size 0.2]] [+ $y0 0.2] [- $x1 0.2] [- $y1 0.2]]
    } else {
        set capm [list [+ $x0 0.2] [+ $y0 0.2] [+ $x0 [+ $size 0.2]] [- $y1 0.2]]
    }
    return [list $bbox $capm]
}

# Centre of a box along x or y
proc cmfb::middle {box axis} {
    set i [expr {$axis eq "x" ? 0 : 1}]
    expr {([lindex $box $i] + [lindex $box [+ $i 2]]) / 2.0}
}

proc cmfb::draw_capacitors {} {
    variable unit; variable big; variable array_gap; variable band_gap; variable cap_x0
    variable cap_clearance; variable top_margin; variable array_rows; variable array_nets
    variable drop_columns; variable cmfb_column; variable trim

    set band_y [expr {[source_y tail_ref] + $cap_clearance}]

    # Refresh capacitor, its bottom-plate strip facing the strips of the array's left column
    lassign [capacitor Crefresh $big $cap_x0 $band_y 0] refresh refresh_capm
    set array_x [+ [lindex $refresh 2] $band_gap]

    # O-CMEC array from the bottom row up. The left half is mirrored, so that every strip is on
    # the side away from the axis and C3p and C3n face each other with their top plates.
    set rows [llength $array_rows]
    set columns [llength [lindex $array_rows 0]]
    set serial [dict create P 0 N 0 U 0]
    set y $band_y
    for {set row 0} {$row < $rows} {incr row} {
        set x $array_x
        for {set column 0} {$column < $columns} {incr column} {
            set kind [lindex $array_rows end-$row $column]
            if {$kind eq "D"} {
                set name Cdummy_${row}_$column
            } elseif {$kind eq "T"} {
                set name C4trim
            } else {
                # names of the schematic: C3p, C3p2 to C3p6 and C4u1 to C4u8
                dict incr serial $kind
                set n [dict get $serial $kind]
                set name [dict get {P C3p N C3n U C4u} $kind][expr {$kind ne "U" && $n == 1 ? "" : $n}]
            }

            # A smaller unit is centred in its place, so that the straps cross its plates
            set size [expr {$kind eq "T" ? $trim : $unit}]
            set inset [expr {($unit - $size) / 2.0}]
            lassign [capacitor $name $size [+ $x $inset] [+ $y $inset] [expr {$column < $columns / 2}]] \
                bbox capm
            set cells($row,$column) $bbox
            set plates($row,$column) $capm
            set kinds($row,$column) [string map {T U} $kind]
            set x [+ [lindex $bbox 2] $inset $array_gap]
        }
        set y [+ [lindex $bbox 3] $array_gap]
    }
    set top_row [- $rows 1]

    # Hold capacitor, its strip facing the strips of the array's right column
    lassign [capacitor Chold $big [+ [lindex $bbox 2] $band_gap] $band_y 1] hold hold_capm
    # Margin above the array, so that metal3 of a cell abutted on top keeps clear of the capm
    variable cell_top [+ [lindex $bbox 3] $top_margin]

    # Top plates on cmfb: a met4 strap up each column, each dummy's strip joined to its top plate
    for {set column 0} {$column < $columns} {incr column} {
        set x [middle $plates(0,$column) x]
        rect metal4 [- $x 1.0] [middle $cells(0,$column) y] [+ $x 1.0] [middle $cells($top_row,$column) y]
        for {set row 0} {$row < $rows} {incr row} {
            if {$kinds($row,$column) ne "D"} continue
            lassign $cells($row,$column) x0 y0 x1 y1
            set y [middle $cells($row,$column) y]
            if {$column < $columns / 2} {
                rect metal4 [+ $x0 0.4] [- $y 1.5] [+ [lindex $plates($row,$column) 0] 0.3] [+ $y 1.5]
            } else {
                rect metal4 [- [lindex $plates($row,$column) 2] 0.3] [- $y 1.5] [- $x1 0.4] [+ $y 1.5]
            }
        }
    }

    # The top row of dummies joins the straps and runs on over Chold to the cmfb pin
    set pin_x [- [lindex $hold_capm 2] 2.5]
    set y [middle $cells($top_row,0) y]
    rect metal4 [+ $array_x 0.02] [- $y 1.0] [+ $pin_x 1.0] [+ $y 1.0]
    rect metal4 $pin_x [- [lindex $hold_capm 3] 0.5] [+ $pin_x 1.0] $cell_top
    pin cmfb metal4 $pin_x [- $cell_top 1.0] [+ $pin_x 1.0] $cell_top

    # Bottom plates of the C4 units joined on metal3 to their right and upper neighbours
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$kinds($row,$column) ne "U"} continue
            lassign $cells($row,$column) x0 y0 x1 y1
            set next [+ $column 1]
            if {$next < $columns && $kinds($row,$next) eq "U"} {
                set y [middle $cells($row,$column) y]
                rect metal3 [- $x1 0.5] [- $y 1.0] [+ [lindex $cells($row,$next) 0] 0.5] [+ $y 1.0]
            }
            set next [+ $row 1]
            if {$next < $rows && $kinds($next,$column) eq "U"} {
                set x [middle $plates($row,$column) x]
                rect metal3 [- $x 1.0] [- $y1 0.5] [+ $x 1.0] [+ [lindex $cells($next,$column) 1] 0.5]
            }
        }
    }

    # Plates down to their tracks. A dropped column and its mirror take a met4 wire down the gap
    # outside their strips, then metal3 from a via3 that keeps 1.34 um clear of the array's capm.
    set via_y [- $band_y 1.6]
    foreach column [concat $drop_columns [lmap c $drop_columns {expr {$columns - 1 - $c}}]] {
        set side [expr {$column < $columns / 2 ? -1 : 1}]
        set edge [lindex $cells(0,$column) [expr {$side < 0 ? 0 : 2}]]
        set x [+ $edge [* $side 0.6]]
        set inner [- $edge [* $side 0.4]]
        set top $via_y
        for {set row 0} {$row < $rows} {incr row} {
            if {$kinds($row,$column) eq "D"} continue
            set net [dict get $array_nets $kinds($row,$column)]
            set top [middle $cells($row,$column) y]
            rect metal4 [min $x $inner] [- $top 1.0] [max $x $inner] [+ $top 1.0]
        }
        vwire metal4 $x $via_y $top 0.5
        via 3 $x $via_y
        vwire metal3 $x $via_y [- [source_y $net] 0.2]
        via 2 $x [source_y $net]
        tap source $net $x
    }
    foreach {net x} [list refresh_bottom [+ [lindex $refresh_capm 0] 8.0] \
            hold_bottom [+ [lindex $hold_capm 0] 3.0]] {
        vwire metal3 $x [+ $band_y 0.5] [- [source_y $net] 0.2]
        via 2 $x [source_y $net]
        tap source $net $x
    }
    foreach {net x top} [list refresh_top [+ [lindex $refresh_capm 0] 3.0] [+ $band_y 0.9] \
            cmfb [middle $plates(0,$cmfb_column) x] [middle $cells(0,$cmfb_column) y]] {
        vwire metal4 $x [- [source_y $net] 0.25] $top 0.8
        via 3 $x [source_y $net]
        via 2 $x [source_y $net]
        tap source $net $x
    }

    variable hold_right [lindex $hold 2]
}

proc cmfb::draw_edges {} {
    variable cell_top; variable hold_right; variable row_end
    set tail_x [+ [max $hold_right $row_end] 1.4]
    set right [+ $tail_x 2.1]
    variable cell_right $right

    # Outputs down the sides, tail up the right, kept 1.5 um from outn to avoid coupling into the CM loop
    vwire metal3 0.2 [- [source_y outp] 0.2] $cell_top
    via 2 0.2 [source_y outp]
    tap source outp 0.2
    pin outp metal3 0 [- $cell_top 1.0] 0.4 $cell_top

    set x [- $right 0.2]
    vwire metal3 $x [- [source_y outn] 0.2] $cell_top
    via 2 $x [source_y outn]
    tap source outn $x
    pin outn metal3 [- $right 0.4] [- $cell_top 1.0] $right $cell_top

    set x $tail_x
    vwire metal3 $x [- [source_y tail] 0.2] $cell_top
    via 2 $x [source_y tail]
    tap source tail $x
    pin tail metal3 [- $x 0.2] [- $cell_top 1.0] [+ $x 0.2] $cell_top

    # Supply straps through the row
    foreach net {vss vdd} {
        set y [supply_y $net]
        rect metal2 0 [- $y 0.2] $right [+ $y 0.2]
        pin $net metal2 0 [- $y 0.2] 1.0 [+ $y 0.2]
    }
}

# One track per net segment, from its leftmost to its rightmost point
proc cmfb::draw_tracks {} {
    variable points; variable cell_right; variable source_tracks; variable gate_tracks
    foreach channel {source gate} {
        set tracks [expr {$channel eq "source" ? $source_tracks : $gate_tracks}]
        set used [dict create]
        dict for {net track} $tracks {
            if {![dict exists $points $channel,$net]} {error "cmfb: $net has no $channel points"}
            set xs [dict get $points $channel,$net]
            set x0 [max 0 [- [min {*}$xs] 0.3]]
            set x1 [min $cell_right [+ [max {*}$xs] 0.3]]
            if {[dict exists $used $track]} {
                foreach {a b other} [dict get $used $track] {
                    if {$x0 < $b + 0.3 && $x1 > $a - 0.3} {
                        error "cmfb: $net overlaps $other on $channel track $track"
                    }
                }
            }
            dict lappend used $track $x0 $x1 $net
            set y [expr {$channel eq "source" ? [source_y $net] : [gate_y $net]}]
            rect metal2 $x0 [- $y 0.2] $x1 [+ $y 0.2]
        }
    }

    # Internal nets named for the testbenches and probes
    foreach net {tail_ref hold_bottom plate} {
        set x [min {*}[dict get $points source,$net]]
        set y [source_y $net]
        rect metal2 $x [- $y 0.2] [+ $x 0.4] [+ $y 0.2]
        label $net c metal2
    }
}

proc draw_cmfb {} {
    set units [units]
    set checking [drc status]
    units microns
    drc off

    # A cmfb.mag left from an earlier run would be loaded instead of a new cell
    if {[file exists cmfb.mag]} {file delete cmfb.mag}
    cellname create cmfb
    load cmfb
    set cmfb::points [dict create]

    cmfb::draw_devices
    cmfb::draw_pins
    cmfb::draw_capacitors
    cmfb::draw_edges
    cmfb::draw_tracks

    set children [cellname list children cmfb]
    writeall force cmfb {*}$children
    units {*}$units
    if {$checking} {drc on}
}

# Wiring procs of the opamp section serve the core too
namespace eval core {namespace path {::tcl::mathop ::tcl::mathfunc ::shapes}}

proc core::slot {name} { variable slots; dict get $slots $name }

# x of a channel slot on one side (-1 left, 1 right)
proc core::side_x {side distance} {
    variable axis; variable section_width
    expr {$axis + $side * ($section_width / 2.0 + $distance)}
}

proc core::pin {name layer x0 y0 x1 y1} {
    variable ports
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# Met3 riser between two met2 tracks or stubs
proc core::riser {x y0 y1} {
    via 2 $x $y0
    via 2 $x $y1
    vwire metal3 $x $y0 $y1
}


proc draw_core {} {
    foreach file [glob -nocomplain *.mag] {file delete $file}
    draw_opamp
    draw_sampler
    draw_cmfb

    units microns
    drc off
    cellname create core
    load core
    namespace eval core {
        set L $channel
        set W [expr {$section_width + 2 * $L}]
        variable axis [expr {$L + $section_width / 2.0}]
        set xc [expr {$axis - $cmfb_width / 2.0}]
        set yc $bottom_band
        set g0 [expr {$yc + $cmfb_height}]
        set ys [expr {$g0 + $gap_band}]
        set yo [expr {$ys + $sampler_height}]
        set top [expr {$yo + $opamp_height}]
        set half [/ $section_width 2.0]

        place opamp xopamp $L $yo
        place sampler xsampler $L $ys
        place cmfb xcmfb $xc $yc

        # vgp and vgn, where the opamp meets the sampler
        foreach x $vg_pins {rect metal5 [+ $L $x -0.8] [- $yo 1.0] [+ $L $x 0.8] [+ $yo 1.0]}

        # --- cmfb bottom pins down to the core's edge, bottom-band tracks ------------------
        dict for {net x} $cmfb_pins {
            set x [+ $xc $x]
            vwire metal3 $x 0 [+ $yc 0.4]
            pin $net metal3 [- $x 0.2] 0 [+ $x 0.2] 1.0
            if {[dict exists $bottom_tracks $net]} {via 2 $x [dict get $bottom_tracks $net]}
        }
        set y [dict get $bottom_tracks ph2]
        hwire metal2 $y [- $xc 5.2] [+ $xc [dict get $cmfb_pins ph2] 0.2]

        # --- sampler phases: over to the left of the cmfb, then down -------------------------
        foreach {net x drop} $sampler_phases {
            set x [+ $L $x]
            set y [+ $g0 [dict get $gap_tracks $net]]
            set xd [- $xc $drop]
            vwire metal1 $x [- $y 0.2] [+ $ys 0.5] 0.8
            via 1 $x $y
            hwire metal2 $y [- $xd 0.2] [+ $x 0.2]
            if {$net eq "ph1e"} {
                via 2 $xd $y
                vwire metal3 $xd 0 $y
                pin ph1e metal3 [- $xd 0.2] 0 [+ $xd 0.2] 1.0
            } else {
                riser $xd [dict get $bottom_tracks $net] $y
            }
        }

        # --- mirrored pairs: ph1 | ph1b up to the opamp's corners, outputs, side pins --------
        foreach side {-1 1} {
            set edge [expr {$side < 0 ? 0 : $W}]
            set inside [expr {$axis + $side * ($half - 1.0)}]

            # Phase from its cmfb pin along the bottom band, up the channel to the corner pin
            set net [expr {$side < 0 ? "ph1" : "ph1b"}]
            set y [dict get $bottom_tracks $net]
            set x [side_x $side [slot phase]]
            hwire metal2 $y $x [+ $xc [dict get $cmfb_pins $net]]
            riser $x $y [+ $yo 0.4]
            rect metal2 $x $yo [expr {$axis + $side * ($half - 1.4)}] [+ $yo 0.8]

            # Network output from the cmfb's top corner, up the channel to the sampler pin
            set net [expr {$side < 0 ? "outp" : "outn"}]
            set x0 [+ $xc [dict get $cmfb_top $net]]
            set y [+ $g0 [dict get $gap_tracks out]]
            set y1 [+ $ys [dict get $sampler_sides $net]]
            set x [side_x $side [slot out]]
            vwire metal3 $x0 [- $g0 0.5] $y
            via 2 $x0 $y
            hwire metal2 $y $x0 $x
            riser $x $y $y1
            via 1 $x $y1
            hwire metal1 $y1 $edge $inside 1.0
            pin $net metal1 $edge [- $y1 0.5] [expr {$edge - $side * 1.0}] [+ $y1 0.5]

            # Inputs of the sampler straight out to the edge
            set net [expr {$side < 0 ? "xp" : "xn"}]
            set y [+ $ys [dict get $sampler_sides $net]]
            hwire metal1 $y $edge $inside 1.0
            pin $net metal1 $edge [- $y 0.5] [expr {$edge - $side * 1.0}] [+ $y 0.5]

            # Virtual ground from the sampler's spine, over the shield, to the edge
            set net [expr {$side < 0 ? "vgp" : "vgn"}]
            set y [+ $ys $spine_y]
            hwire metal5 $y $edge [expr {$axis + $side * ($half - $spine_x)}] 1.6
            pin $net metal5 $edge [- $y 0.8] [expr {$edge - $side * 1.6}] [+ $y 0.8]

            # Opamp output straight out to the edge
            set net [expr {$side < 0 ? "oap" : "oan"}]
            set y [+ $yo [dict get $opamp_sides $net]]
            hwire metal2 $y $edge $inside
            pin $net metal2 $edge [- $y 0.2] [expr {$edge - $side * 1.0}] [+ $y 0.2]

            # vss: guard riser and met4 shield over the channel, which is the pin, joined to the
            # section straps. The opamp's strap is taken below its corner pin's phase stub.
            set x [side_x $side [slot guard]]
            vwire metal3 $x 0.5 [- $top 2.2]
            rect metal4 $edge 0 [side_x $side [slot shield]] $top
            hwire metal1 [+ $yo 0.7] $x [expr {$axis + $side * ($half - 0.5)}] 1.4
            vwire metal1 $x [- $yo 1.2] [+ $yo 0.7]
            hwire metal1 [+ $ys 12.5] $x [expr {$axis + $side * ($half - 0.5)}] 1.0
            foreach y [list [- $yo 1.2] [+ $ys 12.5]] {via 1 $x $y; via 2 $x $y; via 3 $x $y}
        }
        pin vss metal4 0 0 1.0 $top

        # --- cmfb supplies from its left end to the channel --------------------------------
        foreach net {vss vdd} y {6.55 7.45} to {guard vdd} {
            set y [+ $yc $y]
            set x [side_x -1 [slot $to]]
            hwire metal2 $y [- $xc 1.5] [+ $xc 0.5]
            via 1 [- $xc 1.3] $y
            hwire metal1 $y $x [- $xc 1.3]
            via 1 $x $y; via 2 $x $y
            if {$net eq "vss"} {via 3 $x $y}
        }
        vwire metal3 [side_x -1 [slot vdd]] [+ $yc 7.45] [- $top 0.8]
        rect metal3 0 [- $top 1.6] $W $top
        pin vdd metal3 0 [- $top 1.6] $W $top

        # --- right channel: tail and cmfb from the cmfb's top to the opamp, on to the edge --
        foreach net {tail cmfb} {
            set x0 [+ $xc [dict get $cmfb_top $net]]
            set y [+ $g0 [dict get $gap_tracks $net]]
            set y1 [+ $yo [dict get $opamp_sides $net]]
            set x [side_x 1 [slot $net]]
            if {$net eq "cmfb"} {
                vwire metal4 $x0 [- $g0 0.5] $y 1.0
                via 3 $x0 $y
            } else {
                vwire metal3 $x0 [- $g0 0.5] $y
            }
            via 2 $x0 $y
            hwire metal2 $y $x0 $x
            riser $x $y $y1
            hwire metal2 $y1 [+ $axis $half -1.0] $W
            pin $net metal2 [- $W 1.0] [- $y1 0.2] $W [+ $y1 0.2]
        }

        # pbias from its bottom pin up the right channel to the opamp
        set y [dict get $bottom_tracks pbias]
        set x [side_x 1 [slot pbias]]
        hwire metal2 $y [+ $xc [dict get $cmfb_pins pbias]] $x
        set y1 [+ $yo [dict get $opamp_sides pbias]]
        riser $x $y $y1
        hwire metal2 $y1 [+ $axis $half -1.0] $x
    }

    writeall force
}

# Magic exits with status 0 after a script error, so every failure exits 1 here
if {[catch {
    set us [lindex [time draw_core] 0]
    puts "core: drawn in [format %.1f [expr {$us / 1e6}]] s"
    load core
    select top cell
    puts "core: size [box width] x [box height] um"

    drc style drc(full)
    drc on
    set us [lindex [time {drc check; drc catchup}] 0]
    set errors [drc list count total]
    puts "core: $errors DRC errors in Magic's full rules ([format %.1f [expr {$us / 1e6}]] s)"
    foreach {rule boxes} [drc listall why] {puts "  $rule: [llength $boxes]"}
} message]} {
    puts "core: $message"
    exit 1
}
exit [expr {$errors == 0 ? 0 : 1}]
