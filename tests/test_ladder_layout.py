# =============================================================================
# test_ladder_layout.py: placement rules of the ladder layout
# =============================================================================

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import nw_ladder  # noqa: E402

LAST = max(nw_ladder.COLUMNS)


def leg_columns(bit):
    """The two columns of a leg: the one at its switch and the one at its tap."""
    switch = [c for c, nets in nw_ladder.COLUMNS.items() if f"leg{bit}" in nets]
    mid = [n for n in nw_ladder.COLUMNS[switch[0]] if n.startswith("mid")][0]
    return sorted(c for c, nets in nw_ladder.COLUMNS.items() if mid in nets)


class Placement(unittest.TestCase):

    def test_legs_share_the_centre(self):
        for bit in [8, 7, 6, 5, 4, 3, 2, 1, 0, "term"]:
            first, second = leg_columns(bit)
            self.assertEqual(first + second, LAST, f"leg {bit} at {first} and {second}")

    def test_series_groups_are_symmetric(self):
        long_units = {c for c in nw_ladder.SERIES.values() if c in nw_ladder.LONG_COLUMNS}
        short_units = set(nw_ladder.SERIES.values()) - long_units
        for group in (long_units, short_units):
            self.assertEqual({LAST - c for c in group}, group)

    def test_dummies_at_both_ends(self):
        dummies = {c for c, nets in nw_ladder.COLUMNS.items() if nets == ("VSS", "VSS")}
        self.assertEqual(dummies, {0, 1, LAST - 1, LAST})

    def test_each_switch_sits_over_its_leg(self):
        for side, index in (("top", 1), ("bottom", 0)):
            for slot in nw_ladder.SLOTS[side]:
                column = [c for c, nets in nw_ladder.COLUMNS.items() if nets[index] == slot[1]][0]
                left, right = nw_ladder.drain_span(slot)
                x = nw_ladder.column_x(column)
                self.assertGreaterEqual(min(x + 3.48, right) - max(x + 0.02, left), 2.0, slot)

    def test_slots_do_not_overlap(self):
        for side in ("top", "bottom"):
            slots = sorted(nw_ladder.SLOTS[side], key=lambda slot: slot[5])
            for one, next_one in zip(slots, slots[1:]):
                self.assertLess(nw_ladder.drain_span(one)[1] + 0.5, next_one[5], (one, next_one))


if __name__ == "__main__":
    unittest.main()
