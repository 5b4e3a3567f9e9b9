# =============================================================================
# test_drawing.py: tests of the layout scripts' shared drawing
# =============================================================================

import sys
import unittest
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import drawing  # noqa: E402


def canvas(strict=False):
    return drawing.Canvas(gdstk.Cell("test"), strict)


def boxes(c, layer, datatype=0):
    found = [p.bounding_box() for p in c.cell.polygons if p.layer == layer and p.datatype == datatype]
    return sorted((round(a[0], 6), round(a[1], 6), round(b[0], 6), round(b[1], 6)) for a, b in found)


class Grid(unittest.TestCase):

    def test_rect_snaps_and_sorts(self):
        c = canvas()
        c.rect(drawing.METAL1, 1.0012, 2.0, 0.0, 0.9987)
        self.assertEqual(boxes(c, drawing.METAL1), [(0.0, 1.0, 1.0, 2.0)])

    def test_pin_label_at_the_centre(self):
        c = canvas()
        c.pin(drawing.METAL2, "OUT", 0.0, 0.0, 1.0, 0.6)
        self.assertEqual(boxes(c, drawing.METAL2, drawing.PIN), [(0.0, 0.0, 1.0, 0.6)])
        (label,) = c.cell.labels
        self.assertEqual((label.text, label.layer, label.texttype), ("OUT", drawing.METAL2, drawing.LABEL))
        self.assertAlmostEqual(label.origin[0], 0.5)
        self.assertAlmostEqual(label.origin[1], 0.3)


class Vias(unittest.TestCase):

    def test_cuts_centred_inside_the_margin(self):
        c = canvas()
        count = c.vias(drawing.VIA1, 0.0, 0.0, 2.0, 0.5)
        cuts = boxes(c, drawing.VIA1)
        self.assertEqual(count, len(cuts))
        self.assertEqual(count, 4)   # (2.0 - 0.12 - 0.19) / 0.48 + 1 columns, one row
        self.assertEqual(len(c.cut_columns), 4)
        self.assertEqual(len(c.cut_rows), 1)
        self.assertAlmostEqual(cuts[0][0] - 0.0, 2.0 - cuts[-1][2], places=3)
        for x0, y0, x1, y1 in cuts:
            self.assertAlmostEqual(x1 - x0, 0.19)
            self.assertGreaterEqual(x0, 0.06 - 1e-9)
            self.assertLessEqual(x1, 2.0 - 0.06 + 1e-9)

    def test_strict_refuses_what_lenient_draws(self):
        # 0.25 um wide: one cut and its margins take 0.31
        canvas().vias(drawing.VIA1, 0.0, 0.0, 0.25, 1.0)
        with self.assertRaises(ValueError):
            canvas(strict=True).vias(drawing.VIA1, 0.0, 0.0, 0.25, 1.0)

    def test_lenient_refuses_a_whole_pitch_short(self):
        # TopVia1 at 0.42 um, 0.42 apart and 0.42 inside: 1.26 um for one cut, 0.84 a pitch
        options = {"size": 0.42, "space": 0.42, "margin": 0.42}
        canvas().vias(drawing.TOPVIA1, 0.0, 0.0, 0.45, 2.0, **options)
        with self.assertRaises(ValueError):
            canvas().vias(drawing.TOPVIA1, 0.0, 0.0, 0.4, 2.0, **options)


class Stack(unittest.TestCase):

    def test_metal2_to_topmetal1(self):
        c = canvas()
        c.stack(0.0, 0.0, 2.6, 2.6, 2, 6)
        layers = {p.layer for p in c.cell.polygons}
        self.assertEqual(layers, {drawing.METAL2, drawing.METAL3, drawing.METAL4, drawing.METAL5, drawing.TOPMETAL1,
                                  drawing.VIA2, drawing.VIA3, drawing.VIA4, drawing.TOPVIA1})
        for x0, y0, x1, y1 in boxes(c, drawing.TOPVIA1):
            self.assertAlmostEqual(x1 - x0, 0.42)
            self.assertGreaterEqual(x0, 0.42 - 1e-9)


if __name__ == "__main__":
    unittest.main()
