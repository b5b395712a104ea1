# Routing violations and size of the routed sscg_ctrl
read_db $::env(SSCG_ODB)
set block [ord::get_db_block]

drt::check_drc -output_file $::env(SSCG_DRC)

# size, without fillers; flip-flops and latches by their cell names
set cells 0
set registers 0
set area 0.0
set units [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    if {[regexp {^sg13g2_(s?df|dl[hl])} [$master getName]]} { incr registers }
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $units / $units}]
puts "cells = $cells"
puts "flip_flops = $registers"
puts [format "cell_area_um2 = %.0f" $area]
puts [format "die_area_um2 = %.0f" $die_area]
