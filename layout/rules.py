# Two of the kit's layout rules that the kit's KLayout deck, which signoff runs as the core's
# DRC, does not catch (README, section Layout):
#   M5.f  metal5 lines at least 0.6 um apart where one of them is wider than 10 um and the two
#         run side by side for more than 10 um
#   LU.b  every part of an N+ active area outside an n-well within 20 um of a substrate tie
#         (P+ active outside an n-well)
#
#   klayout -zz -r layout/rules.py -rd gds=build/gds/lavco_core.gds
#
# It prints one line per marker and then "rules: N markers", and exits 1 on any marker and 2
# when the GDS can't be read.
import sys

import pya

METAL5 = (67, 0)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
WIDE = 10.0          # M5.f: a line wider than this
RUN = 10.0           # M5.f: over a parallel run longer than this
WIDE_SPACE = 0.6     # M5.f: needs this space
TIE_REACH = 20.0     # LU.b
STEP = 0.5           # ties are grown in octagonal steps of this size, as the kit's deck grows them
OCTAGON = 1          # KLayout's sizing mode that cuts corners at 45 degrees (the deck's octagon_limit)


def main(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        print(f"rules: can't read {path}: {error}")
        return 2
    if len(list(layout.top_cells())) != 1:
        print(f"rules: {path} has {len(list(layout.top_cells()))} top cells, not one")
        return 2
    top = layout.top_cell()

    def um(value):
        return int(round(value / layout.dbu))

    def region(layer):
        return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    def where(box):
        centre = box.center()
        return f"({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f})"

    markers = []

    # M5.f: close pairs with a long projection, of which one edge bounds a part wider than 10 um
    metal5 = region(METAL5)
    wide_edges = (metal5.sized(-um(WIDE / 2)).sized(um(WIDE / 2)) & metal5).edges()
    pairs = metal5.space_check(um(WIDE_SPACE), False, pya.Metrics.Projection, None, um(RUN) + 1, None)
    for pair in pairs.each():
        if any(not (pya.Edges(edge) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            markers.append(f"M5.f {where(pair.bbox())}: metal5 lines {pair.distance() * layout.dbu:.3f} um apart")

    # LU.b: N+ active left over once the ties have grown by 20 um
    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    n_active = activ - psd - nwell
    reach = (activ & psd) - nwell
    for _ in range(int(round(TIE_REACH / STEP))):
        reach = reach.sized(um(STEP), um(STEP), OCTAGON)
    for part in (n_active - reach).each():
        markers.append(f"LU.b {where(part.bbox())}: N+ active more than {TIE_REACH:g} um from a substrate tie")

    for marker in markers:
        print(marker)
    print(f"rules: {len(markers)} markers")
    return 1 if markers else 0


gds = globals().get("gds")
if not gds:
    print("rules: no GDS given (-rd gds=FILE)")
    sys.exit(2)
sys.exit(main(gds))
