# Draws cmfb alone in the current directory, then counts Magic's full DRC errors
source [file join [file dirname [file normalize [info script]]] part_cmfb.tcl]

# Magic exits with status 0 after a script error, so every failure exits 1 here
if {[catch {
    draw_cmfb
    load cmfb
    select top cell
    units microns
    puts "cmfb size [box width] x [box height] um"

    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "cmfb DRC errors: $errors"
    foreach {rule boxes} [drc listall why] {puts "  $rule: [llength $boxes]"}
} message]} {
    puts "cmfb: $message"
    exit 1
}
exit [expr {$errors == 0 ? 0 : 1}]
