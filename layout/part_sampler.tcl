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

# Paint one rectangle (um).
proc sampler::R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Metals from..to over one rectangle, with each via between them inset by 0.2 um.
proc sampler::stack {x1 y1 x2 y2 from to} {
    for {set m $from} {$m <= $to} {incr m} {
        R metal$m $x1 $y1 $x2 $y2
        if {$m < $to} { R via$m [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}] }
    }
}

# A labelled rectangle of metal; a port when index is given.
proc sampler::pin {name layer x1 y1 x2 y2 {index ""}} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} { port make $index }
}

proc sampler::ux {c} { variable X0; variable PX; expr {$X0 + $c * $PX} }
proc sampler::uy {r} { variable Y0; variable PY; expr {$Y0 + $r * $PY} }

proc sampler::place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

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
                    R metal4 [expr {$x - 13.55}] [expr {$y - 1.5}] [expr {$x - 12.0}] [expr {$y + 1.5}]
                    R via4 [expr {$x - 13.51}] [expr {$y - 1.4}] [expr {$x - 12.33}] [expr {$y + 1.4}]
                    R metal5 [expr {$x - 13.7}] [expr {$y - $SW / 2}] [expr {$x - 12.0}] [expr {$y + $SW / 2}]
                    # bottom plate: via2 under the right margin, met2 down to the bus
                    R via2 [expr {$x + 11.15}] [expr {$y - 11.0}] [expr {$x + 11.43}] [expr {$y + 11.0}]
                    R metal2 [expr {$x + 11.05}] [expr {$y - 11.1}] [expr {$x + 11.55}] [expr {$y + 11.1}]
                    set ty [lindex [dict get $TRACKS $net] 0]
                    if {$r == 1} {
                        set tx [expr {$x + 11.05}]
                    } else {
                        # row 2 passes row 1 under that unit's plate, left of its own via2
                        set tx [expr {$x + 9.8}]
                        R metal2 $tx [expr {$y - 11.1}] [expr {$x + 11.55}] [expr {$y - 10.6}]
                    }
                    R metal2 $tx [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$y - 10.6}]
                    R via1 [expr {$tx + 0.1}] [expr {$ty - 0.4}] [expr {$tx + 0.4}] [expr {$ty + 0.4}]
                } else {
                    place $cap D_${r}_$c $x $y
                    # dummy: top plate joined to its bottom plate through the via3 strip
                    R metal4 [expr {$x + 10.7}] [expr {$y - 3.0}] [expr {$x + 12.3}] [expr {$y + 3.0}]
                    # met3 bridges make the ring one vss net
                    if {($r == 0 || $r == 3) && $c < 6} {
                        R metal3 [expr {$x + 12.6}] [expr {$y - 11.9}] [expr {$x + 14.4}] [expr {$y + 11.9}]
                    }
                    if {($c == 0 || $c == 6) && $r < 3} {
                        R metal3 [expr {$x - 12.6}] [expr {$y + 11.9}] [expr {$x + 12.6}] [expr {$y + 14.1}]
                    }
                }
            }
        }
        # ring to the vss strap at both bottom corners
        foreach c {0 6} {
            set x [ux $c]
            R via2 [expr {$x + 11.15}] 16.0 [expr {$x + 11.43}] 20.0
            R metal2 [expr {$x + 11.05}] 12.0 [expr {$x + 11.55}] 20.1
            R via1 [expr {$x + 11.15}] 12.2 [expr {$x + 11.45}] 12.8
        }

        # --- bus under row 0 --------------------------------------------------------------
        dict for {net t} $TRACKS {
            lassign $t y x1 x2
            R metal1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        }

        # --- switches ---------------------------------------------------------------------
        set gates {}
        foreach {name xs gate left right} $SWITCHES {
            place $fet $name $xs $YS
            # guard ring (the substrate tap) to the vss strap, from both sides
            foreach s {-1 1} {
                R mcon [expr {$xs + $s * 0.875}] [expr {$YS - 0.4}] [expr {$xs + $s * 0.705}] [expr {$YS + 0.4}]
                R metal1 [expr {$xs + $s * 0.905}] [expr {$YS - 0.46}] [expr {$xs + $s * 0.675}] [expr {$YS + 0.46}]
                R metal1 [expr {$xs + $s * 0.675}] [expr {$YS - 0.3}] [expr {$xs + $s * 3.0}] [expr {$YS + 0.3}]
                R metal1 [expr {$xs + $s * 2.6}] [expr {$YS - 0.3}] [expr {$xs + $s * 3.0}] 12.5
            }
            foreach s {-1 1} term [list $left $right] {
                lassign $term net xd
                if {$net eq "vss"} {
                    R metal1 [expr {$xs + $s * 0.905}] [expr {$YS - 0.3}] [expr {$xs + $s * 0.105}] [expr {$YS + 0.3}]
                    continue
                }
                # source/drain up over the guard ring, via1, met2 across to its drop
                R metal1 [expr {$xs + $s * 0.335}] [expr {$YS + 0.5}] [expr {$xs + $s * 0.105}] [expr {$YS + 1.9}]
                R metal1 [expr {$xs + $s * 0.6}] [expr {$YS + 1.4}] [expr {$xs + $s * 0.105}] [expr {$YS + 1.9}]
                R via1 [expr {$xs + $s * 0.55}] [expr {$YS + 1.52}] [expr {$xs + $s * 0.29}] [expr {$YS + 1.78}]
                R metal2 [expr {$xs + $s * 0.6}] [expr {$YS + 1.4}] [expr {$xs + $s * 0.24}] [expr {$YS + 1.9}]
                set yb [expr {$YS + 1.4}]
                if {$net eq "vgp" || $net eq "vgn"} {
                    # to the via stack under the met5 spine
                    R metal2 [expr {$xd - 0.8}] $yb [expr {$xs + $s * 0.24}] [expr {$YS + 1.9}]
                    stack [expr {$xd - 0.8}] 11.2 [expr {$xd + 0.8}] 12.8 2 5
                    R metal2 [expr {$xd - 0.8}] $yb [expr {$xd + 0.8}] 12.8
                } else {
                    set ty [lindex [dict get $TRACKS $net] 0]
                    R metal2 [expr {$xd - 0.25}] $yb [expr {$xs + $s * 0.24}] [expr {$YS + 1.9}]
                    R metal2 [expr {$xd - 0.25}] $yb [expr {$xd + 0.25}] [expr {$ty + 0.5}]
                    R via1 [expr {$xd - 0.15}] [expr {$ty - 0.4}] [expr {$xd + 0.15}] [expr {$ty + 0.4}]
                }
            }
            # gate down to its phase line
            set ly [lindex [dict get $PHASES $gate] 0]
            R metal1 [expr {$xs - 0.145}] [expr {$ly - 0.3}] [expr {$xs + 0.145}] [expr {$YS - 0.6}]
            R via1 [expr {$xs - 0.13}] [expr {$ly - 0.13}] [expr {$xs + 0.13}] [expr {$ly + 0.13}]
        }
        R metal1 0 12.0 $W 13.0

        # --- phase lines and their pins ---------------------------------------------------
        dict for {net p} $PHASES {
            lassign $p y x1 x2 xp
            R metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
            R metal1 [expr {$xp - 0.4}] 0 [expr {$xp + 0.4}] [expr {$y + 0.3}]
            R via1 [expr {$xp - 0.3}] [expr {$y - 0.2}] [expr {$xp + 0.3}] [expr {$y + 0.2}]
        }

        # --- virtual grounds on met5 -----------------------------------------------------
        # Straps over the units' own top plates are SW wide, wires over the dummies WV wide.
        set h [expr {$SW / 2}]; set v [expr {$WV / 2}]
        set y1 [uy 1]; set y2 [uy 2]; set y3 [uy 3]
        set ya 31.5; set yb 22.5            ;# links over the bottom dummy row: vgp on A, vgn on B
        R metal5  10.2 [expr {$y2 - $h}]  82.0 [expr {$y2 + $h}]   ;# vgp, row 2: C1pa C2pa Cfp
        R metal5  26.3 [expr {$y1 - $h}]  82.0 [expr {$y1 + $h}]   ;# vgn, row 1: C1nb C2nb Cfn
        R metal5 107.3 [expr {$y2 - $h}] 177.8 [expr {$y2 + $h}]   ;# vgn, row 2: C2na C1na
        R metal5 107.3 [expr {$y1 - $h}] 136.0 [expr {$y1 + $h}]   ;# vgp, row 1: C2pb C1pb
        # spines over the dummy columns, down to the via stacks of the reset switches
        R metal5  10.2 10.8  11.8 [expr {$y2 + $h}]
        R metal5 176.2 10.8 177.8 [expr {$y2 + $h}]
        # links between the rows, rising in mirrored gaps (c4|c5 for vgp, c1|c2 for vgn)
        set xa [expr {[ux 5] - 14.1}]; set xb [expr {[ux 2] - 14.1}]
        R metal5  10.2 [expr {$ya - $v}] [expr {$xa + 1.6}] [expr {$ya + $v}]
        R metal5 $xa [expr {$ya - $v}] [expr {$xa + 1.6}] [expr {$y1 + $h}]
        R metal5 $xb [expr {$yb - $v}] 177.8 [expr {$yb + $v}]
        # vgn passes under link A on met4, in the gap between two dummies
        set lo [expr {$ya - $v - 1.6}]; set hi [expr {$ya + $v + 1.6}]
        R metal5 $xb [expr {$yb - $v}] [expr {$xb + 1.6}] $lo
        R via4   [expr {$xb + 0.2}] [expr {$lo - 1.3}] [expr {$xb + 1.38}] [expr {$lo - 0.12}]
        R metal4 [expr {$xb + 0.18}] [expr {$lo - 1.3}] [expr {$xb + 1.4}] [expr {$hi + 1.3}]
        R via4   [expr {$xb + 0.2}] [expr {$hi + 0.12}] [expr {$xb + 1.38}] [expr {$hi + 1.3}]
        R metal5 $xb $hi [expr {$xb + 1.6}] [expr {$y1 + $h}]
        # up to the pins over the top dummy row, mirrored about the centre column
        R metal5  74.4 [expr {$y2 - $h}]  76.0 [expr {$y3 + $v}]
        R metal5  74.4 [expr {$y3 - $v}]  90.5 [expr {$y3 + $v}]
        R metal5  88.9 [expr {$y3 - $v}]  90.5 $H
        R metal5 112.0 [expr {$y2 - $h}] 113.6 [expr {$y3 + $v}]
        R metal5  97.5 [expr {$y3 - $v}] 113.6 [expr {$y3 + $v}]
        R metal5  97.5 [expr {$y3 - $v}]  99.1 $H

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
