# ==============================================================================
# cells.py          Signed-off primitive cells and their sizes
# ==============================================================================

from .primitives import GuardRing, HbtPair

# The filter's quad and input diode size first, then the ends of the field ranges
CELLS = (
    HbtPair(name="hbt_pair", emitters=2, dummies=1, spacing=1.0),
    HbtPair(name="hbt_pair_least", emitters=1, dummies=0, spacing=0.31),
    HbtPair(name="hbt_pair_most", emitters=10, dummies=4, spacing=20.0),
    GuardRing(name="guard_ring", box=(0.0, 0.0, 20.0, 20.0), width=0.5, nwell=True),
)


def cell(name):
    for primitive in CELLS:
        if primitive.name == name:
            return primitive
    raise ValueError(f"no cell named {name!r} (known: {', '.join(c.name for c in CELLS)})")
