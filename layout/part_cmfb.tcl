# Common-mode feedback network of the core, drawn with the PDK's device generators

namespace eval cmfb {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Routing grid (um): tracks, straps and risers are 0.4 wide, stubs as wide as the source strips
    variable pitch 0.8
    variable stub 0.23
    variable gate_y0 1.0
    variable row_y 6.2
    variable device_gap 0.4
    variable sd_clearance 0.9
    variable cap_clearance 1.6

    # Capacitors (um)
    variable unit 6.9
    variable big 22.2
    variable array_gap 1.2
    variable band_gap 1.3
    variable cap_x0 2.8
    variable top_margin 1.4

    # Transistors from left to right: name, model, W, L, mirrored, left strip, gate, right strip.
    # A strip on vdd or vss is tied to the device's own guard ring, a gate named like a strip is a diode.
    variable devices {
        Mclampp              nfet_01v8     1    0.15 0 vss            precharge   outp
        Mplate_ref_enable    nfet_01v8_lvt 0.42 0.15 0 vg_ref         precharge_b series_ref
        Mplate_ref           nfet_01v8_lvt 0.42 0.15 0 series_ref     ph1         plate
        Mplate_ground        nfet_01v8_lvt 0.42 0.15 0 plate          ph2         series_ground
        Mplate_ground_enable nfet_01v8_lvt 0.42 0.15 0 series_ground  precharge_b vss
        Mplate_preset        nfet_01v8_lvt 0.42 0.15 0 plate          precharge   plate_preset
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
        Mrefp                pfet_01v8_lvt 5    1    0 ref_drain_p    vg_ref      tail_ref
        Mrefn                pfet_01v8_lvt 5    1    1 tail_ref       vg_ref      ref_drain_n
        Mreftail             pfet_01v8_lvt 4.95 3    0 tail_ref       pbias       vdd
        Mclampn              nfet_01v8     1    0.15 0 outn           precharge   vss
    }

    # Track of each net, counted from the row outwards
    variable source_tracks {
        outp 0 outn 0 series_ref 1 series_ground 1 plate_preset 1 precharge_b 1 ref_drain_p 1
        plate 2 vg_ref 3 refresh_top 4 hold_bottom 4
        refresh_bottom 5 ref_drain_n 5 pbias 6 cmfb 7 tail 7 tail_ref 8
    }
    variable gate_tracks {
        precharge 0 precharge_b 1 q1 2 ph1 2 vg_ref 2 q1b 3 ph2 3 pbias 3 q2 4 q2b 5
    }

    # Bottom pins: name, devices whose centre it sits under, gate and source/drain track it lands on
    variable bottom_pins {
        ph1b         Mplate_ref_enable    {}  {}
        ph1          Mplate_ref           ph1 {}
        ph2          Mplate_ground        ph2 {}
        ph2b         Mplate_ground_enable {}  {}
        plate_preset Mplate_preset        {}  plate_preset
        precharge    Mprecharge_invn      precharge {}
        q2           Mcharge_topn         q2  {}
        q2b          Mcharge_topp         q2b {}
        q1           Mshare_topn          q1  {}
        q1b          Mshare_topp          q1b {}
        vg_ref       {Mrefp Mrefn}        vg_ref vg_ref
        pbias        Mreftail             pbias pbias
    }

    variable ports {vdd vss tail cmfb outp outn pbias vg_ref precharge ph1 ph1b ph2 ph2b
        q1 q1b q2 q2b plate_preset}
}

proc cmfb::rect {layer x0 y0 x1 y1} {
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    paint $layer
}

proc cmfb::via {level x y} {
    switch $level {
        1 {set below metal1; set above metal2; set cut via1; set half 0.13; set pads {0.16 0.16}}
        2 {set below metal2; set above metal3; set cut via2; set half 0.14; set pads {0.185 0.2}}
        3 {set below metal3; set above metal4; set cut via3; set half 0.16; set pads {0.25 0.2}}
    }
    lassign $pads low high
    rect $below [- $x $low] [- $y $low] [+ $x $low] [+ $y $low]
    rect $above [- $x $high] [- $y $high] [+ $x $high] [+ $y $high]
    rect $cut [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc cmfb::vwire {layer x y0 y1 {width 0.4}} {
    set half [/ $width 2.0]
    rect $layer [- $x $half] [min $y0 $y1] [+ $x $half] [max $y0 $y1]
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
    variable devices; variable row_y; variable device_gap; variable stub
    variable geometry [dict create]

    # Row, ring bottoms aligned, wells of neighbouring pfets merged
    set x 1.0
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

proc cmfb::draw_capacitors {} {
    variable unit; variable big; variable array_gap; variable band_gap; variable cap_x0
    variable cap_clearance; variable top_margin

    set band_y [expr {[source_y tail_ref] + $cap_clearance}]

    # Refresh capacitor. The bottom-plate strips of the outer array columns face the strips of
    # Crefresh and Chold, so that outp and outn see no top plate on cmfb from beside.
    lassign [capacitor Crefresh $big $cap_x0 $band_y 0] refresh refresh_capm
    set x [+ [lindex $refresh 2] $band_gap]

    # O-CMEC array: C3p and C3n mirrored on the bottom row, C4 units around them
    set names {C3p C4u1 C3n C4u2 C4u3 C4u4 C4u5 C4u6 C4u7}
    set array_x $x
    for {set i 0} {$i < 9} {incr i} {
        set column [expr {$i % 3}]
        set row [expr {$i / 3}]
        lassign [capacitor [lindex $names $i] $unit $x [expr {$band_y + $row * (7.3 + $array_gap)}] \
            [expr {$column == 0}]] bbox capm
        set cells($column,$row) $bbox
        set plates($column,$row) $capm
        if {$column == 2} {set x $array_x} else {set x [+ [lindex $bbox 2] $array_gap]}
    }
    set x [+ [lindex $cells(2,0) 2] $band_gap]

    # Hold capacitor
    lassign [capacitor Chold $big $x $band_y 1] hold hold_capm
    # Margin above the array, so that metal3 of a cell abutted on top keeps clear of the capm
    variable cell_top [+ [lindex $cells(0,2) 3] $top_margin]

    # Top plates of the array and Chold on cmfb
    for {set column 0} {$column < 3} {incr column} {
        set cx [expr {([lindex $plates($column,0) 0] + [lindex $plates($column,0) 2]) / 2.0}]
        set centres($column) $cx
        rect metal4 [- $cx 1.0] [- $band_y 1.3] [+ $cx 1.0] [+ $band_y 0.9]
        for {set row 0} {$row < 2} {incr row} {
            rect metal4 [- $cx 1.0] [- [lindex $plates($column,$row) 3] 0.7] \
                [+ $cx 1.0] [+ [lindex $plates($column,[expr {$row + 1}]) 1] 0.7]
        }
    }
    set x [+ [lindex $hold_capm 0] 2.0]
    rect metal4 [- $x 1.0] [- $band_y 1.3] [+ $x 1.0] [+ $band_y 0.9]
    rect metal4 [- $centres(0) 1.0] [- $band_y 1.3] [+ $x 1.0] [- $band_y 0.3]

    # Bottom plates of the seven C4 units on plate
    foreach row {1 2} {
        set y [expr {([lindex $cells(0,$row) 1] + [lindex $cells(0,$row) 3]) / 2.0}]
        foreach column {0 1} {
            rect metal3 [- [lindex $cells($column,$row) 2] 0.5] [- $y 1.0] \
                [+ [lindex $cells([expr {$column + 1}],$row) 0] 0.5] [+ $y 1.0]
        }
    }
    foreach row {0 1} {
        set x [+ $centres(1) 2.5]
        rect metal3 [- $x 1.0] [- [lindex $cells(1,$row) 3] 0.5] \
            [+ $x 1.0] [+ [lindex $cells(1,[expr {$row + 1}]) 1] 0.5]
    }

    # Plates down to their tracks
    foreach {net x} [list outp [+ $centres(0) 2.5] plate [+ $centres(1) 2.5] outn [- $centres(2) 2.5] \
            refresh_bottom [+ [lindex $refresh_capm 0] 8.0] hold_bottom [+ [lindex $hold_capm 0] 6.0]] {
        vwire metal3 $x [+ $band_y 0.5] [- [source_y $net] 0.2]
        via 2 $x [source_y $net]
        tap source $net $x
    }
    set cmfb_x [expr {([lindex $cells(1,0) 2] + [lindex $cells(2,0) 0]) / 2.0}]
    foreach {net x top} [list refresh_top [+ [lindex $refresh_capm 0] 3.0] [+ $band_y 0.9] \
            cmfb $cmfb_x [- $band_y 0.5]] {
        vwire metal4 $x [- [source_y $net] 0.25] $top 0.8
        via 3 $x [source_y $net]
        via 2 $x [source_y $net]
        tap source $net $x
    }

    # cmfb leaves through the top of Chold
    set x [- [lindex $hold_capm 2] 2.5]
    rect metal4 $x [- [lindex $hold_capm 3] 0.5] [+ $x 1.0] $cell_top
    pin cmfb metal4 $x [- $cell_top 1.0] [+ $x 1.0] $cell_top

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
