# CDAC unit array layout

import os
import sys

import klayout.db as db

# Load the kit's PCell library
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401 (registers the SG13_dev library)

# Placement of the 132 units, top row first, columns 0 to 11 from the left
# The P half-caps hold columns 1, 3, 4, 5, 9 and 11, the only set with one
# column of each mirror pair whose centre lies on the array's centre, so
# TOPP and TOPN both centre there. The N half is the P half turned through
# 180 degrees about the centre, with pa becoming nb and pb becoming na. The
# two half-caps that one decision moves (pa with nb, pb with na) are then
# point-symmetric about the centre, and a linear gradient cancels in every
# step whatever the size of the half-cap. Each half-cap of 4 or 16 units
# also centres on its own. One of 2 or 7 units can't, because the centre
# falls between columns, and stays within half a column of it. The single
# units of steps 5 to 8 sit within two rows and four columns of the centre.
# A row holds at most four units of a half-cap and at most four half-caps a
# side, which is the number of bottom-plate tracks under a row.
PLACEMENT = """
    nb2 pb2 na1 pa3 pb1 pb1 nb2 na1 na4 pb4 na3 pb1
    nb1 pa1 na2 pa1 pa2 pa1 nb1 nb1 na2 pb3 na1 pb1
    nb1 pa2 nb3 pa2 pa1 pa1 nb1 na2 nb4 pa4 nb3 pa1
    na1 pb2 na1 pb3 pa1 pb8 na5 nb1 na1 pb2 na1 pb2
    nb1 pb1 na3 pb1 pa7 pa5 nb8 na6 nb1 pa3 nb1 pb1
    nb2 pb1 nb6 pb1 pa2 pb7 na7 nb2 na1 pa6 na1 pa2
    na1 pa1 nb3 pa1 pb6 pa8 nb5 nb7 na1 pb3 na1 pa1
    na2 pb1 na2 pb1 pa1 pb5 na8 nb1 na3 pb1 na2 pb1
    nb1 pa3 nb4 pa4 pb2 pa1 nb1 nb1 nb2 pa3 nb2 pa1
    na1 pb1 na3 pb2 pa1 pa1 nb1 nb2 nb1 pb2 nb1 pa1
    na1 pb3 na4 pb4 pb1 pa2 na1 na1 nb3 pb1 na2 pa2
"""
UNITS = {1: 16, 2: 7, 3: 4, 4: 2, 5: 1, 6: 1, 7: 1, 8: 1}
COLUMNS, ROWS = 12, 11
TURNED = {"pa": "nb", "pb": "na"}

# Geometry in um
# The columns stand 6 um apart because neighbouring TopMetal1 strips of TOPP
# and TOPN couple along their whole length: 17 fF between the two top plates
# at a 4.5 um pitch, 10 fF at 6 um.
PITCH_X = 6.0
PITCH_Y = 3.7
UNIT = 2.0
TAB = 1.1            # Metal5 plate beyond the MIM on the via side
EDGE = 0.6           # Metal5 plate beyond the MIM on the other side (MIM.c)
RISE = 0.7           # Metal5 plate beyond the MIM above and below
VIA4_GAP = 0.86      # Via4 to MIM: Magic's MIM.i asks for 0.81, the KLayout deck does not check it
TRACK = 0.2
TRACK_PITCH = 0.42
TRACKS = 8           # under the row's plates, which shield them from the strips: N lower, P upper
INSET = 0.18         # TopMetal1 inside the MIM edge, so a strip is 1.64 wide (TM1.a)
BUS = 0.3
BUS_PITCH = 0.6
VIA = 0.19
TOP_VIA1 = 0.42
TOP_VIA2 = 0.9

LAYERS = {
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal3.text": (30, 25), "Metal5.text": (67, 25), "TopMetal2.text": (134, 25),
}


def read_placement():
    rows = [line.split() for line in PLACEMENT.strip().splitlines()]
    if len(rows) != ROWS or any(len(row) != COLUMNS for row in rows):
        sys.exit("placement: the table must be 12 columns by 11 rows")
    return {(column, ROWS - 1 - index): name for index, row in enumerate(rows) for column, name in enumerate(row)}


def check_placement(placement):
    """Stop on a table that breaks the rules given beside it."""
    problems = []
    for (column, row), name in placement.items():
        if name[:2] in TURNED:
            twin = placement[(COLUMNS - 1 - column, ROWS - 1 - row)]
            if twin != TURNED[name[:2]] + name[2:]:
                problems.append(f"{name} at column {column}, row {row} faces {twin}, not {TURNED[name[:2]]}{name[2:]}")
    for half in ("pa", "pb", "na", "nb"):
        for step, count in UNITS.items():
            found = sum(1 for name in placement.values() if name == f"{half}{step}")
            if found != count:
                problems.append(f"{half}{step} has {found} units, not {count}")
    for row in range(ROWS):
        names = [placement[(column, row)] for column in range(COLUMNS)]
        for name in set(names):
            if names.count(name) > 4:
                problems.append(f"row {row} holds {names.count(name)} units of {name}")
        for side in "pn":
            if len({name for name in names if name[0] == side}) > TRACKS // 2:
                problems.append(f"row {row} needs more than {TRACKS // 2} {side} tracks")
    if problems:
        sys.exit("placement: " + "; ".join(problems))


def report_centroids(placement):
    centre_column, centre_row = (COLUMNS - 1) / 2, (ROWS - 1) / 2
    print("cdac_array: half-cap centroids from the array centre, in columns and rows (x, y)")
    for half in ("pa", "pb", "na", "nb"):
        parts = []
        for step in UNITS:
            spots = [place for place, name in placement.items() if name == f"{half}{step}"]
            x = sum(column for column, _ in spots) / len(spots) - centre_column
            y = sum(row for _, row in spots) / len(spots) - centre_row
            parts.append(f"{half}{step} ({x:+.2f}, {y:+.2f})")
        print("  " + "  ".join(parts))


def main(path):
    placement = read_placement()
    check_placement(placement)
    report_centroids(placement)

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cdac_array")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    # Make the one unit capacitor
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"})
    if unit is None:
        sys.exit("cdac_array: the kit's cmim PCell did not load")

    # Draw every P shape twice: as it is and turned about the array's centre for the N half
    centre = db.DPoint((PITCH_X * (COLUMNS - 1) + UNIT) / 2, (PITCH_Y * (ROWS - 1) + UNIT) / 2)
    turn = db.DTrans(db.DTrans.R180, db.DVector(2 * centre.x, 2 * centre.y))
    nets = {"TOPP": "TOPN"}
    nets.update({f"bp{part}{step}": f"bn{TURNED['p' + part][1]}{step}" for part in "ab" for step in UNITS})

    def box(name, left, bottom, right, upper):
        shape = db.DBox(left, bottom, right, upper)
        top.shapes(layer[name]).insert(shape)
        top.shapes(layer[name]).insert(turn * shape)

    def label(name, text, x, y):
        turned = turn * db.DPoint(x, y)
        top.shapes(layer[name]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        top.shapes(layer[name]).insert(db.DText(nets[text], db.DTrans(db.DVector(turned.x, turned.y))))

    def place_unit(x, y):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))

    # Place the P units, each with its Metal5 plate and the via tab on its left
    p_units = sorted(place for place, name in placement.items() if name[0] == "p")
    for column, row in p_units:
        x, y = column * PITCH_X, row * PITCH_Y
        place_unit(x, y)
        box("Metal5", x - TAB, y - RISE, x + UNIT + EDGE, y + UNIT + RISE)

    # Place the N units where the turn puts them (the unit is symmetric)
    for column, row in p_units:
        corner = turn * db.DPoint(column * PITCH_X + UNIT, row * PITCH_Y + UNIT)
        place_unit(corner.x, corner.y)

    # Draw the P bottom-plate buses on Metal3, outward from the array, and label them
    order = [f"bp{part}{step}" for step in UNITS for part in "ab"]
    frame = -PITCH_X - TAB
    bus_x = {net: frame - BUS_PITCH * (index + 1) for index, net in enumerate(order)}
    for net, x in bus_x.items():
        box("Metal3", x - BUS / 2, -RISE, x + BUS / 2, (ROWS - 1) * PITCH_Y + UNIT + RISE)
        label("Metal3.text", net, x, 0.0)

    # Run a Metal4 track for each P half-cap of a row from its bus to its last unit
    margin = (UNIT + 2 * RISE - TRACKS * TRACK_PITCH + TRACK_PITCH - TRACK) / 2
    for row in range(ROWS):
        here = sorted({"b" + placement[(column, row)][:3] for column in range(COLUMNS) if placement[(column, row)][0] == "p"},
                      key=order.index)
        for slot, net in enumerate(here):
            bottom = row * PITCH_Y - RISE + margin + (TRACKS // 2 + slot) * TRACK_PITCH
            middle = bottom + TRACK / 2
            vias = [column * PITCH_X - VIA4_GAP - VIA for column in range(COLUMNS) if "b" + placement[(column, row)][:3] == net]
            box("Metal4", bus_x[net] - VIA / 2 - 0.05, bottom, max(vias) + VIA + 0.05, bottom + TRACK)
            box("Via3", bus_x[net] - VIA / 2, middle - VIA / 2, bus_x[net] + VIA / 2, middle + VIA / 2)
            for left in vias:
                box("Via4", left, middle - VIA / 2, left + VIA, middle + VIA / 2)

    # Join each P column's top plates with a TopMetal1 strip
    p_columns = sorted({column for column, _ in p_units})
    top_row = (ROWS - 1) * PITCH_Y
    for column in p_columns:
        x = column * PITCH_X
        box("TopMetal1", x + INSET, INSET, x + UNIT - INSET, top_row + UNIT - INSET)

    # Lift each strip to TopMetal2 at its top unit and join them over the top dummy row
    bus_low = top_row + PITCH_Y - 0.5
    for column in p_columns:
        x = column * PITCH_X
        pad = (UNIT - TOP_VIA2) / 2 - 0.5
        box("TopMetal1", x + pad, top_row + pad, x + UNIT - pad, top_row + UNIT - pad)
        box("TopVia2", x + (UNIT - TOP_VIA2) / 2, top_row + (UNIT - TOP_VIA2) / 2,
            x + (UNIT + TOP_VIA2) / 2, top_row + (UNIT + TOP_VIA2) / 2)
        box("TopMetal2", x, top_row, x + UNIT, bus_low)
    box("TopMetal2", p_columns[0] * PITCH_X, bus_low, p_columns[-1] * PITCH_X + UNIT, bus_low + UNIT + 1.0)
    label("TopMetal2.text", "TOPP", centre.x, bus_low + (UNIT + 1.0) / 2)

    # Place the ring of dummies
    ring = [(column, row) for column in range(-1, COLUMNS + 1) for row in range(-1, ROWS + 1)
            if column in (-1, COLUMNS) or row in (-1, ROWS)]
    for column, row in ring:
        place_unit(column * PITCH_X, row * PITCH_Y)

    # Tie the dummies' plates to VSS through Metal5 and TopMetal1 frames (the turn draws the top and right)
    left, right = -PITCH_X, COLUMNS * PITCH_X + UNIT
    low, high = -PITCH_Y, ROWS * PITCH_Y + UNIT
    box("Metal5", left - TAB, low - RISE, right + TAB, low + UNIT + RISE)
    box("Metal5", left - TAB, low - RISE, left + UNIT + EDGE, high + RISE)
    box("TopMetal1", left + INSET, low + INSET, right - INSET, low + UNIT - INSET)
    box("TopMetal1", left + INSET, low + INSET, left + UNIT - INSET, high - INSET)

    # Join the two frames with a TopVia1 in every gap of the ring
    for column in range(-1, COLUMNS):
        x, y = column * PITCH_X + (PITCH_X + UNIT) / 2, low + UNIT / 2
        box("TopVia1", x - TOP_VIA1 / 2, y - TOP_VIA1 / 2, x + TOP_VIA1 / 2, y + TOP_VIA1 / 2)
    for row in range(-1, ROWS):
        x, y = left + UNIT / 2, row * PITCH_Y + (PITCH_Y + UNIT) / 2
        box("TopVia1", x - TOP_VIA1 / 2, y - TOP_VIA1 / 2, x + TOP_VIA1 / 2, y + TOP_VIA1 / 2)
    top.shapes(layer["Metal5.text"]).insert(db.DText("VSS", db.DTrans(db.DVector(left, low))))

    # Move the lower-left corner to the origin and write the GDS
    extent = top.dbbox()
    top.transform(db.DTrans(db.DVector(-extent.left, -extent.bottom)))
    print(f"cdac_array: {extent.width():.2f} x {extent.height():.2f} um, "
          f"{len(p_units) * 2} units and {len(ring)} dummies")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"cdac_array: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdac_array.gds")
