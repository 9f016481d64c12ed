# Draw the sampler alone: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc run_sampler.tcl
# Run it in a build folder; it writes sampler.mag and its device cells there, then checks Magic's full DRC.
source [file join [file dirname [info script]] part_sampler.tcl]
set us [lindex [time draw_sampler] 0]
puts "sampler drawn in [expr {$us / 1e6}] s"
load sampler
select top cell
puts "sampler bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lrange $boxes 0 2]" }
quit -noprompt
