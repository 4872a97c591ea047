# Taps staggered between rows, one every tap_pitch in each row
source $::env(UFNCL_TEMPLATE)
tapcell -distance [expr {$ufncl(tap_pitch) / 2}] -tapcell_master $::env(TAP_CELL_NAME)
