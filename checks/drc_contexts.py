"""GDS contexts for DRC of one cell: 'tapped' (the cell with the kit's tap cell at both
ends of both rows) and 'array' (the cell beside its left-right mirror, a second pair
mirrored vertically on top sharing the VGND rail, taps at every row end).
Usage: drc_contexts.py CELL.gds CELL OUTDIR"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
import rules  # noqa: E402
import klayout.db as db  # noqa: E402

gds, cell, outdir = sys.argv[1:4]
kit = rules.kit()
tapname = rules.r("tap_cell")
row = rules.r("row_height")
site = rules.r("site_width")
height = rules.r("cell_height")

for ctx in ("tapped", "array"):
    ly = db.Layout()
    ly.read(gds)
    ly.read(os.path.join(kit, "libs.ref", rules.r("hd_lib"), "gds", rules.r("hd_lib") + ".gds"))
    dut = ly.cell(cell)
    tap = ly.cell(tapname)
    top = ly.create_cell("drc_" + ctx)
    dbu = ly.dbu
    # the cell's own width is its FIXED_BBOX; the GDS bbox also holds the nwell overhang
    w = round(dut.dbbox().width() - 2 * rules.r("nwell_overhang"), 3)

    def place(c, x, y, rot=0, mirror=False):
        t = db.DCplxTrans(1.0, rot, mirror, x, y)
        top.insert(db.DCellInstArray(c.cell_index(), t))

    if ctx == "tapped":
        place(dut, 0, 0)
        rows = 2
        right = w
    else:
        place(dut, 0, 0)
        place(dut, 2 * w, 0, 180, True)              # left-right mirror
        place(dut, 0, 2 * height, 0, True)           # vertical mirror on top
        place(dut, 2 * w, 2 * height, 180, False)    # both
        rows = 4
        right = 2 * w
    for r in range(rows):
        y = r * row
        if r % 2 == 0:
            place(tap, -site, y)
            place(tap, right, y)
        else:
            place(tap, -site, y + row, 0, True)
            place(tap, right, y + row, 0, True)
    # keep only the context's tree
    for c in list(ly.each_cell()):
        pass
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    opt.add_cell(top.cell_index())
    ly.write(os.path.join(outdir, "%s_%s.gds" % (cell, ctx)), opt)
