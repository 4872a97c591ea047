# li1 to met2 on the cells' own grid, the upper layers on multiples of it
source $::env(UFNCL_TEMPLATE)
foreach {layer x_steps y_steps} {li1 1 1 met1 1 1 met2 1 1 met3 2 2 met4 2 3 met5 7 9} {
  make_tracks $layer -x_offset $ufncl(vertical_offset) -x_pitch [expr {$x_steps * $ufncl(vertical_pitch)}] \
    -y_offset $ufncl(met1_offset) -y_pitch [expr {$y_steps * $ufncl(met1_pitch)}]
}
