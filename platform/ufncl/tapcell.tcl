# One tap every 28.8 um of a row
tapcell -distance 14.4 -tapcell_master $::env(TAP_CELL_NAME)
