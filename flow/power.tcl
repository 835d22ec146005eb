# Routed logic at the typical Liberty corner, with the switching activity of a VCD

read_lef $::env(POWER_TECH_LEF)
read_lef $::env(POWER_CELL_LEF)
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design kaurel_logic

proc cell_drivers {net} {
  return [get_pins -quiet -of_objects $net -filter "direction == output"]
}

# nets and their drivers, for the VCD's names
if { $::env(POWER_STEP) eq "nets" } {
  set stream [open $::env(POWER_NETS) w]
  foreach net [get_nets *] {
    foreach pin [cell_drivers $net] {
      puts $stream "pin\t[get_full_name $net]\t[get_full_name $pin]"
    }
    foreach port [get_ports -quiet -of_objects $net -filter "direction == input"] {
      puts $stream "port\t[get_full_name $net]\t[get_full_name $port]"
    }
  }
  close $stream
  exit
}

read_sdc $::env(POWER_SDC)
if { $::env(POWER_SPEF) ne "" } {
  read_spef $::env(POWER_SPEF)
}
set_propagated_clock [all_clocks]

# The SDC times fb at the band search's fastest ring, while in lock fb runs at the
# reference rate, and a clock's power comes from its SDC period, not from the VCD. So
# every clock is set to the mean period of its port in the VCD.
set clocks {}
foreach clock [all_clocks] {
  lappend clocks [get_property $clock name] [get_full_name [lindex [get_property $clock sources] 0]]
}
foreach {name port} $clocks {
  if { ![dict exists $::env(POWER_PERIODS) $port] } {
    puts "power: clock $name has no period in the VCD"
    exit 1
  }
  create_clock -name $name -period [dict get $::env(POWER_PERIODS) $port] [get_ports $port]
  set_propagated_clock [get_clocks $name]
}

puts "\nvectorless report_power"
report_power -digits 4

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

puts "\nactivity annotation"
report_activity_annotation

# coverage of cell outputs and of register outputs
proc from_vcd {pins} {
  set count 0
  foreach pin $pins {
    if { [lindex [get_property $pin activity] 2] eq "vcd" } {
      incr count
    }
  }
  return $count
}
set outputs [get_pins -quiet -of_objects [get_cells *] -filter "direction == output"]
set register_outputs [get_pins -quiet -of_objects [all_registers -cells] -filter "direction == output"]
puts "\nactivity coverage"
puts "cell_outputs [llength $outputs]"
puts "cell_outputs_vcd [from_vcd $outputs]"
set inputs [all_inputs]
puts "inputs [llength $inputs]"
puts "inputs_vcd [from_vcd $inputs]"
puts "clocks [llength [all_clocks]]"
puts "registers [llength [all_registers -cells]]"
puts "register_outputs [llength $register_outputs]"
puts "register_outputs_vcd [from_vcd $register_outputs]"

puts "\nactivity report_power"
report_power -digits 4
