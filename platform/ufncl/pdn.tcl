# Supplies of the taps, by the rules stored when the netlist was read
suppress_message ODB 383
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND

# Follow-pins on met1 over the rails, straps on met4 and met5
source $::env(UFNCL_TEMPLATE)
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width $ufncl(rail_width) -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 26.88 -offset 13.44
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 26.64 -offset 13.32
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
