# Leakage of the routed sequencer in power-down, with one Liberty
read_liberty $::env(POWERDOWN_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
puts "liberty $::env(POWERDOWN_LIB_FILE)"

# Powered-down state
# The constraints are not read, because a defined clock would give CLK a duty of one half.
# Every input is held low instead, and each flop output at the value of its asynchronous
# clear or preset. Tie cells are roots of the activity graph, so they are set here too, or
# OpenSTA would give them the default input duty of one half.
set_power_activity -input_ports [all_inputs] -density 0 -duty 0
set_power_activity -pins [get_pins -quiet */HI] -density 0 -duty 1
set_power_activity -pins [get_pins -quiet */LO] -density 0 -duty 0

set registers {}
foreach register [all_registers] {
	set name [get_full_name $register]
	set clear [get_pins -quiet $name/RESET_B]
	set preset [get_pins -quiet $name/SET_B]
	if {[llength $clear] + [llength $preset] != 1} {
		error "register $name has no single asynchronous clear or preset"
	}
	set value [expr {[llength $clear] ? 0 : 1}]
	set_power_activity -pins [get_pins -quiet $name/Q] -density 0 -duty $value
	set_power_activity -pins [get_pins -quiet $name/Q_N] -density 0 -duty [expr {1 - $value}]
	lappend registers [list $name [get_property $register ref_name] [concat $clear $preset]]
}

# State check
# OpenSTA prints a duty to three places, so a pin also counts as undetermined when its
# activity comes from anything but the values set above.
puts "== state"
foreach port [get_ports *] {
	set direction [get_property $port direction]
	if {$direction in {input output}} {
		puts "port [get_full_name $port] $direction [lindex [get_property $port activity] 1]"
	}
}
foreach entry $registers {
	lassign $entry name cell reset_pin
	puts "register $name $cell [get_full_name $reset_pin] [lindex [get_property $reset_pin activity] 1]"
}
set undetermined 0
foreach pin [get_pins -hierarchical *] {
	lassign [get_property $pin activity] density duty origin
	if {$duty ni {0.000 1.000} || $origin ni {user propagated constant}} {
		puts "undetermined [get_full_name $pin] $duty $origin"
		incr undetermined
	}
}
puts "undetermined_pins $undetermined"

puts "== power"
report_power -digits 6
