import atexit
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "check", "layout.py")
DRAW = os.path.join(ROOT, "tests", "cases", "layout_cases.py")
SHIELD = "floating net top without vss metal beneath"

folder = None


# every case is drawn once, on first use, so a drawing failure fails each test
def drawn(name):
    global folder
    if folder is None:
        folder = tempfile.TemporaryDirectory()
        atexit.register(folder.cleanup)
        done = subprocess.run([sys.executable, DRAW, folder.name], capture_output=True, text=True)
        if done.returncode != 0:
            raise AssertionError("layout_cases.py failed:\n" + done.stdout + done.stderr)
    return os.path.join(folder.name, name + ".gds")


def check(name, *args):
    done = subprocess.run([sys.executable, SCRIPT, drawn(name), "--floating", "top", *args],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


class Layout(unittest.TestCase):
    def passes(self, name, *args):
        code, output = check(name, *args)
        self.assertEqual(code, 0, output)
        self.assertRegex(output, r"layout check \S+: .*: pass\n")
        return output

    def fails(self, name, lines, *args):
        code, output = check(name, *args)
        self.assertEqual(code, 1, output)
        for line in lines:
            self.assertIn("%s %s\n" % (name, line), output)
        self.assertIn(": %d violations\n" % len(lines), output)

    def cannot_run(self, name, message, *args):
        code, output = check(name, *args)
        self.assertEqual(code, 2, output)
        self.assertIn(message, output)

    def test_base_passes(self):
        output = self.passes("base")
        self.assertIn("1 floating nets, 1 arrays, 3 transistors", output)

    def test_base_with_net_count_passes(self):
        self.passes("base", "--nets", "1")

    def test_one_net_more_fails(self):
        self.fails("base", ["capm (-1.000, -9.100) (30.100, 15.000): 1 floating nets found, 2 expected"],
                   "--nets", "2")

    def test_one_net_less_fails(self):
        self.fails("base", ["capm (-1.000, -9.100) (30.100, 15.000): 1 floating nets found, 0 expected"],
                   "--nets", "0")

    def test_shield_one_step_short(self):
        self.fails("shield_short", ["met3 (5.000, 8.995) (9.000, 9.000): " + SHIELD])

    def test_shield_gaps_narrow_left(self):
        self.fails("shield_gaps_narrow_left", [
            "met3 (5.000, 5.000) (5.005, 9.000): " + SHIELD,
            "met3 (8.990, 5.000) (9.000, 9.000): " + SHIELD])

    def test_shield_gaps_narrow_right(self):
        self.fails("shield_gaps_narrow_right", [
            "met3 (5.000, 5.000) (5.010, 9.000): " + SHIELD,
            "met3 (8.995, 5.000) (9.000, 9.000): " + SHIELD])

    def test_dummy_missing_on_top_edge(self):
        self.fails("dummy_missing", [
            "capm (7.000, 12.000) (7.000, 12.000): no dummy unit on the top edge of the array "
            "at (-2.000, -2.000) (16.000, 16.000)"])

    def test_edge_column_missing(self):
        self.fails("edge_column_missing", [
            "capm (5.500, 5.500) (8.500, 8.500): unit on the right edge is not a dummy: "
            "plates on p and top"])

    def test_edge_unit_bottom_plate_on_p(self):
        self.fails("edge_unit_on_p", [
            "capm (0.500, 5.500) (3.500, 8.500): unit on the left edge is not a dummy: "
            "plates on vss and p"])

    def test_p_ring_gap(self):
        self.fails("p_ring_gap", [
            "tap (20.300, 5.000) (20.700, 7.000): nfet outside a closed P+ ring on vss",
            "tap (25.800, 5.000) (26.200, 7.000): pfet outside a closed P+ ring on vss"])

    def test_p_ring_on_vcm(self):
        self.fails("p_ring_vcm", [
            "tap (20.300, 5.000) (20.700, 7.000): nfet outside a closed P+ ring on vss",
            "tap (25.800, 5.000) (26.200, 7.000): pfet outside a closed P+ ring on vss"])

    def test_pfet_without_n_ring(self):
        self.fails("n_ring_missing", [
            "tap (25.800, 5.000) (26.200, 7.000): pfet outside a closed N-well ring on vdd"])

    def test_n_ring_on_vss(self):
        self.fails("n_ring_vss", [
            "tap (25.800, 5.000) (26.200, 7.000): pfet outside a closed N-well ring on vdd"])

    def test_reset_route_one_step_past_patch(self):
        self.fails("reset_route_long", ["met1 (7.400, -6.650) (7.405, -6.350): " + SHIELD])

    def test_reset_patch_missing(self):
        self.fails("reset_patch_missing", [
            "met1 (4.000, -6.750) (6.000, -6.250): " + SHIELD,
            "met2 (5.400, -6.850) (7.300, -3.000): " + SHIELD])

    def test_plate_on_always_on_nfet_passes(self):
        output = self.passes("nfet_on", "--nets", "1")
        self.assertIn("1 floating nets, 1 arrays, 4 transistors", output)

    def test_plate_on_always_on_nfet_without_pfet_passes(self):
        self.passes("nfet_on_without_pfet", "--nets", "1")

    def test_plate_on_always_on_pfet_passes(self):
        output = self.passes("pfet_on", "--nets", "1")
        self.assertIn("1 floating nets, 1 arrays, 3 transistors", output)

    def test_nfet_gate_on_signal_leaves_plate_floating(self):
        self.fails("nfet_gate_on_signal", ["capm (-1.000, -10.500) (30.100, 15.000): "
                                           "2 floating nets found, 1 expected"], "--nets", "1")

    def test_always_on_nfet_to_vcm_leaves_plate_floating(self):
        self.fails("nfet_on_to_vcm", ["capm (-1.000, -10.500) (30.100, 15.000): "
                                      "2 floating nets found, 1 expected"], "--nets", "1")

    def test_two_top_cells_named_passes(self):
        self.passes("two_top_cells", "--cell", "two_top_cells")

    def test_two_top_cells(self):
        self.cannot_run("two_top_cells", "has 2 top cells; name one with --cell")

    def test_missing_top_label(self):
        self.cannot_run("no_top_label", "no_top_label has no label top")

    def test_missing_vdd_label(self):
        self.cannot_run("no_vdd_label", "no_vdd_label has no label vdd")

    def test_missing_vdd_label_with_always_on_nfet(self):
        self.cannot_run("nfet_on_no_vdd_label", "nfet_on_no_vdd_label has no label vdd")

    def test_unknown_layer(self):
        self.cannot_run("unknown_layer", "unknown layer 99/0")

    def test_label_on_no_metal(self):
        self.cannot_run("label_off_metal", "label vcm at (40.000, 40.000) lies on no met1")

    def test_missing_file(self):
        self.cannot_run("none", "cannot read")

    def test_garbled_file(self):
        self.cannot_run("garbled", "cannot read")


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import summary
    sys.exit(summary.run(sys.modules[__name__]))
