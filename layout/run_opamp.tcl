# Draws opamp alone in the current directory, then counts Magic's full DRC errors
set part [file join [file dirname [file normalize [info script]]] part_opamp.tcl]

# Magic exits with status 0 after a script error, so every failure exits 1 here
if {[catch {
    source $part
    set us [lindex [time draw_opamp] 0]
    puts "opamp drawn in [format %.1f [expr {$us / 1e6}]] s"
    load opamp
    select top cell
    units microns
    puts "opamp size [box width] x [box height] um"

    drc style drc(full)
    drc on
    set us [lindex [time {drc check; drc catchup}] 0]
    set errors [drc list count total]
    puts "opamp DRC errors: $errors ([format %.1f [expr {$us / 1e6}]] s)"
    foreach {rule boxes} [drc listall why] {puts "  $rule: [llength $boxes]"}
} message]} {
    puts "opamp: $message"
    exit 1
}
exit [expr {$errors == 0 ? 0 : 1}]
