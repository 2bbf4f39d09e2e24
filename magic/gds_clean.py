"""Rewrite Magic's GDS without timestamps, so that the same layout gives the same bytes."""
import sys
import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(src)
opt = db.SaveLayoutOptions()
opt.format = "GDS2"
opt.gds2_write_timestamps = False
layout.write(dst, opt)
