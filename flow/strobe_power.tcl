source [file join [file dirname [info script]] power.tcl]

# the strobe's flops keep their instance names through synthesis, and the cells in their input cones
# are counted whole, also where the loop logic shares them
set flops [get_cells -filter "name =~ strobe.*"]
set data_pins {}
foreach cell $flops {
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    if {[get_property $pin lib_pin_name] ne "CLK"} { lappend data_pins $pin }
  }
}
set cone {}
foreach cell [get_fanin -to $data_pins -flat -only_cells -trace_arcs timing] {
  if {![string match "strobe.*" [get_full_name $cell]] && ![string match "*DFF*" [get_property $cell ref_name]]} {
    lappend cone $cell
  }
}
puts "strobe flops [llength $flops], cone cells [llength $cone]"
puts "strobe instances begin"
report_power -instances [concat $flops $cone] -digits 6
puts "strobe instances end"
