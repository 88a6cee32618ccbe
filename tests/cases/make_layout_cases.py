# ------------------------------------------------------------------------------
# make_layout_cases.py : generates the GDS cases of test_layout_rules
# ------------------------------------------------------------------------------
#
# Every layout_*.gds in tests/cases was written by this script:
#   $PYTHON_EXE tests/cases/make_layout_cases.py

from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TM2    = (134, 0)


def write(name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for spec, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(HERE / ("layout_%s.gds" % name)))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.03, y - 0.03, x + 1.03, y + 1.03))]


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

# a 0.5 um Metal2 line and a 0.2 um line beside it over 5 um
write("m2_space_020", [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.70, 5, 0.90))])
write("m2_space_025", [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.75, 5, 0.95))])

# 0.38 um is not wide, 0.9 um is not a long run
write("m2_narrow", [(METAL2, (0, 0, 5, 0.38)), (METAL2, (0, 0.58, 5, 0.78))])
write("m2_short_run", [(METAL2, (0, 0, 5, 0.5)), (METAL2, (2, 0.70, 2.9, 0.90))])

# two neighbours, 0.20 and 0.22 um, in both orders
write("m2_two_020_below", [(METAL2, (0, 0, 5, 0.5)),
                           (METAL2, (0, -0.40, 5, -0.20)), (METAL2, (0, 0.72, 5, 0.92))])
write("m2_two_020_above", [(METAL2, (0, 0, 5, 0.5)),
                           (METAL2, (0, -0.42, 5, -0.22)), (METAL2, (0, 0.70, 5, 0.90))])

# Metal1 needs 0.22 um beside a 0.4 um line
write("m1_space_020", [(METAL1, (0, 0, 5, 0.4)), (METAL1, (0, 0.60, 5, 0.76))])
write("m1_space_023", [(METAL1, (0, 0, 5, 0.4)), (METAL1, (0, 0.63, 5, 0.79))])

# 12 um wide, 12 um run, 0.5 um apart on Metal3
write("m3_wide10", [(METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.5, 12, 13.0))])

# TopMetal2 6 um wide over 60 um, 4 um apart
write("tm2_space_4", [(TM2, (0, 0, 60, 6)), (TM2, (0, 10, 60, 12))])

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# N+ area whose far edge is 25 um from the tie, and one at 15 um
write("lub_25", tie(-1, 0) + [(ACTIV, (24, 0, 25, 1))])
write("lub_15", tie(-1, 0) + [(ACTIV, (14, 0, 15, 1))])

# two N+ areas at 25 and 18 um, in both orders
write("lub_two_25_left", tie(0, 0) + [(ACTIV, (-25, 0, -24, 1)), (ACTIV, (18, 0, 19, 1))])
write("lub_two_25_right", tie(0, 0) + [(ACTIV, (-18, 0, -17, 1)), (ACTIV, (25, 0, 26, 1))])

# far N+ inside an NWell is no concern of LU.b; no tie at all is a violation
write("lub_in_nwell", tie(-1, 0) + [(ACTIV, (30, 0, 31, 1)), (NWELL, (29, -1, 32, 2))])
write("lub_no_tie", [(ACTIV, (0, 0, 1, 1))])

# ------------------------------------------------------------------------------
# Input that must fail
# ------------------------------------------------------------------------------

(HERE / "layout_garbled.gds").write_text("This is not a GDS stream file.\n")
