# Fascil routing tracks (sourced by flow.tcl; docs/block.md).  Not the kit platform's
# make_tracks.tcl: every layer gets the tech LEF pitch with offset 0 from the die
# origin (horizontal Metal1/3/5: 0.42; vertical Metal2/4: 0.48 = FascilSite), and the
# core origin is a multiple of both, so the tracks line up with the cells' pins.
step "tracks (ours: horizontal 0.42 / vertical 0.48, offset 0 from the die origin)"
# 7.56 = 18 x 0.42: the horizontal tracks fall at the same place in every row.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

