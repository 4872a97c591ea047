# Nets of the hand netlist, before the supplies exist
set netlist_nets [get_nets *]

# Supplies first, because global_connect skips an instance or net marked dont_touch
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
global_connect

# Every instance and net of the hand netlist is kept
set_dont_touch [get_cells *]
set_dont_touch $netlist_nets
puts "ufncl: dont_touch on [llength [get_cells *]] instances and [llength $netlist_nets] nets"
