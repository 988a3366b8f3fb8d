# Metal1, Metal3 and Metal5 run along the rows on the row's own pitch from the row origin. Metal2 and
# Metal4 cross them through the site centres, so that no access via sits on a cell boundary.
set core [[ord::get_db_block] getCoreArea]
set row_x [ord::dbu_to_microns [$core xMin]]
set row_y [ord::dbu_to_microns [$core yMin]]
set across [expr {fmod($row_y, 0.42)}]
set along [expr {fmod($row_x + 0.24, 0.48)}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $along -x_pitch 0.48 -y_offset $across -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
