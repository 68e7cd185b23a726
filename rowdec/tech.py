import math

GRID = 5

# active and poly
ACTIVE_WIDTH = 150          # Act.a
ACTIVE_SPACE = 210          # Act.b
ACTIVE_PAST_GATE = 230      # Act.c
POLY_WIDTH = 130            # Gat.a
POLY_SPACE = 180            # Gat.b
GATE_END = 180              # Gat.c, poly past active
POLY_TO_ACTIVE = 70         # Gat.d

# contacts
CONTACT = 160               # Cnt.a
CONTACT_SPACE = 180         # Cnt.b
ACTIVE_AROUND_CONTACT = 70  # Cnt.c
POLY_AROUND_CONTACT = 70    # Cnt.d
POLY_CONTACT_TO_ACTIVE = 140  # Cnt.e
CONTACT_TO_GATE = 110       # Cnt.f
METAL1_PAST_CONTACT = 50    # M1.c1, on two opposite sides

# metals and vias as Magic draws them (a via square includes its metal margin)
METAL1_WIDTH = 160          # M1.a
METAL1_SPACE = 180          # M1.b
METAL1_AREA = 90_000        # M1.d, nm2
VIA = 200                   # V1.a and V2.a with M2.c
VIA_SPACE = 210
METAL_AROUND_VIA = 5        # V1.c
METAL_PAST_VIA = 45         # V1.c1 and M2.c1, on two opposite sides
METAL2_WIDTH = 200          # M2.a, also Metal3
METAL2_SPACE = 210          # M2.b, also Metal3
METAL2_AREA = 144_000       # M2.d, nm2, also Metal3
METAL2_WIDE_SPACE = 240     # M2.e, beside a line wider than 0.39 um over a run above 1 um, also Metal3 to Metal5

# wells and ties
NWELL_WIDTH = 620           # NW.a
NWELL_AROUND_PDIFF = 310    # NW.c
NDIFF_TO_NWELL = 310        # NW.d
NWELL_AROUND_NTIE = 240     # NW.e
FET_TO_TIE = 330            # pSD.i and pSD.j with their implant margins
TIE_REACH = 20_000          # LU.a and LU.b


def on_grid(value):
    """The value in nm, which must lie on the manufacturing grid."""
    if round(value) != value or round(value) % GRID:
        raise ValueError(f"{value} nm is off the {GRID} nm grid")
    return int(round(value))


def up(value):
    """The least grid point at or above the value."""
    return -(-value // GRID) * GRID


def down(value):
    """The greatest grid point at or below the value."""
    return value // GRID * GRID


def half_for_area(area, other_half):
    """Least half side, on the grid, of a rectangle of the given area whose other half side is given."""
    return up(math.ceil(area / (4 * other_half)))
