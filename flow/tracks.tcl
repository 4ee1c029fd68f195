# Routing tracks on the standard cells' grid: the site is 0.48 um wide and the rows are 9 x 0.42 um
# high, and the cells' Metal1 pins sit on that grid. The platform's make_tracks.tcl swaps the pitches
# of Metal1 and Metal2, so many pins miss every track and pin access takes long detours.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# the top metals as the platform has them (power ring and stripes only)
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
