# Figures of one routed block: core, instances, wire length, parasitics and the worst path

# inputs: MEASURE_ODB, MEASURE_LIBS (a list), MEASURE_SDC, MEASURE_RULES, MEASURE_SPEF (written);
# each section below opens with a line "== name" for block/compare/report.py
foreach name {MEASURE_ODB MEASURE_LIBS MEASURE_SDC MEASURE_RULES MEASURE_SPEF} {
  if {![info exists ::env($name)]} { puts "measure: error: $name is not set"; exit 1 }
}
foreach path [concat $::env(MEASURE_ODB) $::env(MEASURE_LIBS) $::env(MEASURE_SDC) $::env(MEASURE_RULES)] {
  if {![file isfile $path]} { puts "measure: error: missing $path"; exit 1 }
}

# design and constraints
read_db $::env(MEASURE_ODB)
foreach lib $::env(MEASURE_LIBS) { read_liberty $lib }
read_sdc $::env(MEASURE_SDC)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

puts "== design [$block getName]"
set core [$block getCoreArea]
puts "== core [expr {double([$core xMin]) / $dbu}] [expr {double([$core yMin]) / $dbu}]\
 [expr {double([$core xMax]) / $dbu}] [expr {double([$core yMax]) / $dbu}]"

# instances with their masters' class and size
puts "== instances"
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  puts "inst [$inst getName] [$master getName] [$master getType]\
 [expr {double([$master getWidth]) / $dbu}] [expr {double([$master getHeight]) / $dbu}]"
}

# routed signal wire length by layer
puts "== wire_length"
report_wire_length -net * -detailed_route -summary

# parasitics from the routed shapes, written and read back
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MEASURE_RULES)
write_spef $::env(MEASURE_SPEF)
read_spef $::env(MEASURE_SPEF)
puts "== annotation"
report_parasitic_annotation -report_unannotated

# worst path at the corner of the Liberty read
puts "== worst_path"
report_checks -path_delay max -format full -fields {slew cap input_pins fanout} -digits 3
puts "== end"
