# Tracks on the cells' own grid
make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met3 -x_offset 0.24 -x_pitch 0.96 -y_offset 0.185 -y_pitch 0.74
make_tracks met4 -x_offset 0.24 -x_pitch 0.96 -y_offset 0.185 -y_pitch 1.11
make_tracks met5 -x_offset 1.68 -x_pitch 3.36 -y_offset 1.665 -y_pitch 3.33
