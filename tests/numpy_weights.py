import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "xcheck", "weights.py")
sys.path.insert(0, os.path.join(ROOT, "xcheck"))
sys.dont_write_bytecode = True

import weights  # noqa: E402

NETLIST = os.path.join(CASES, "weights_case.spice")
DECK = os.path.join(CASES, "weights_case_run.sp")
PLATES = ["p[0]", "p[1]", "p[2]"]
HELD = set(PLATES) | {"vss", "vcm", "rst", "0"}


def case(name):
    return os.path.join(CASES, name)


def determinant(m):
    return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
            - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))


def expected(device=0.4e-15, load=0.0):
    """Weights of the drawn case at top, by Cramer's rule on its three node
    equations, written out in this test; load is on top to ground."""
    unit = 2e-15 * 1.15 * 1.15
    wide = 2e-15 * 2.15 * 1.15
    c00 = unit + unit + 1e-15 + wide + device
    c11 = wide + unit + 0.5e-15 + wide
    c22 = wide + 2 * unit + 0.2e-15 + 1.5e-15 + load
    matrix = [[c00, -wide, 0.0], [-wide, c11, -wide], [0.0, -wide, c22]]
    steps = [[unit, 0.0, 0.0], [0.0, unit, 0.2e-15], [0.0, 0.0, 2 * unit]]
    result = []
    for step in steps:
        top = [row[:2] + [value] for row, value in zip(matrix, step)]
        result.append(determinant(top) / determinant(matrix))
    return result


def case_log(folder, values, show="weights_case_show.txt"):
    with open(case(show)) as handle:
        section = handle.read()
    lines = ["Circuit: * drawn case", "", section]
    lines += [f"w{k} = {value:.6g}" for k, value in enumerate(values)]
    lines.append("ratio_min = 1.87")
    path = os.path.join(folder, "run.log")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(*args):
    done = subprocess.run([sys.executable, SCRIPT, "--bits", "3", *args],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def case_inputs():
    netlist = weights.read_netlist(NETLIST, "cxc_ladder")
    kit = weights.mim_parameters(DECK)
    with open(case("weights_case_show.txt")) as handle:
        devices = weights.read_devices(handle.read(), "show")
    return netlist, kit, devices


class DrawnCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_kit_parameters_at_corner_factor(self):
        kit = weights.mim_parameters(DECK)
        self.assertAlmostEqual(kit["sw_cap_mim_ca"] / 2e-15, 1.0, places=12)
        self.assertAlmostEqual(kit["sw_cap_mim_dw"] / 1.5e-7, 1.0, places=12)

    def test_agrees_with_device_capacitance(self):
        netlist, kit, devices = case_inputs()
        model = weights.solve(netlist, kit, devices, PLATES, "top", HELD)
        errors, worst = weights.compare(expected(), model)
        self.assertLess(abs(errors[worst]), 0.001)

    def test_dropping_device_capacitance_fails(self):
        netlist, kit, _ = case_inputs()
        model = weights.solve(netlist, kit, None, PLATES, "top", HELD)
        lines, misses = weights.report(expected(), model)
        self.assertGreater(misses, 0, "\n".join(lines))

    def test_device_capacitance_is_past_the_limit(self):
        bare = expected(0.0)
        full = expected()
        self.assertGreater(max(abs(a / b - 1) for a, b in zip(bare, full)), 0.01)

    def test_command_passes(self):
        log = case_log(self.folder.name, expected())
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log)
        self.assertEqual(code, 0, output)
        self.assertIn("worst w", output)
        self.assertEqual(len(re.findall(r"^w\d+ .* ok$", output, re.MULTILINE)), 3)

    def test_just_past_limit_fails(self):
        values = expected()
        values[1] /= 1.0101
        log = case_log(self.folder.name, values)
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log)
        self.assertEqual(code, 1, output)
        self.assertIn("w1 ", output)
        self.assertIn("1 weights differ", output)

    def test_just_inside_limit_passes(self):
        values = expected()
        values[1] /= 1.0099
        values[2] /= 0.9901
        log = case_log(self.folder.name, values)
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log)
        self.assertEqual(code, 0, output)

    def test_just_past_limit_low_fails(self):
        values = expected()
        values[2] /= 0.9899
        log = case_log(self.folder.name, values)
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log)
        self.assertEqual(code, 1, output)

    def test_plate_names_are_an_option(self):
        log = case_log(self.folder.name, expected())
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--plates", "b[{k}]")
        self.assertEqual(code, 1)
        self.assertIn("no net b[0]", output)

    def test_floating_nets_hold_the_rest(self):
        log = case_log(self.folder.name, expected())
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--held", "", "--floating", "n0,n1,top,rep")
        self.assertEqual(code, 0, output)

    def test_floating_net_missing_fails(self):
        log = case_log(self.folder.name, expected())
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--floating", "n0,n1,n7,top,rep")
        self.assertEqual(code, 1)
        self.assertIn("no floating net n7", output)

    def test_floating_list_without_a_node_fails(self):
        log = case_log(self.folder.name, expected())
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--floating", "n1,top,rep")
        self.assertEqual(code, 1, output)

    def test_cell_is_an_option(self):
        log = case_log(self.folder.name, expected())
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--cell", "cxdac")
        self.assertEqual(code, 1)
        self.assertIn("no .subckt cxdac", output)

    def test_wrong_bit_count_fails(self):
        log = case_log(self.folder.name, expected())
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--bits", "4")
        self.assertEqual(code, 1)
        self.assertIn("no w3", output)


class BenchInstances(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        with open(case("weights_case_show_two.txt")) as handle:
            self.two = handle.read()

    def test_instance_keeps_its_own_devices(self):
        with open(case("weights_case_show.txt")) as handle:
            alone = weights.read_devices(handle.read(), "show")
        self.assertEqual(weights.read_devices(self.two, "show", "xdut"), alone)

    def test_other_instance_read_alone(self):
        devices = weights.read_devices(self.two, "show", "xcmp")
        self.assertEqual(sorted(devices), ["x10", "x3"])
        self.assertEqual(devices["x10"]["capbd"], 5e-15)

    def test_two_instances_without_a_name_fail(self):
        with self.assertRaisesRegex(weights.CheckError, "more than one bench instance"):
            weights.read_devices(self.two, "show")

    def test_command_with_instance_passes(self):
        log = case_log(self.folder.name, expected(), "weights_case_show_two.txt")
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--instance", "xdut")
        self.assertEqual(code, 0, output)

    def test_missing_instance_fails(self):
        log = case_log(self.folder.name, expected(), "weights_case_show_two.txt")
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--instance", "xtop")
        self.assertEqual(code, 1, output)
        self.assertIn("no device of bench instance xtop", output)

    def test_single_instance_named_passes(self):
        log = case_log(self.folder.name, expected())
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", log,
                           "--instance", "xdut")
        self.assertEqual(code, 0, output)


class ComparatorLoad(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.log = case_log(self.folder.name, expected(load=0.5e-15))

    def command(self, load, *args):
        return run("--netlist", NETLIST, "--deck", DECK, "--log", self.log,
                   "--load", load, *args)

    def test_smallest_step_at_each_corner(self):
        path = case("weights_load_case.txt")
        for corner, step, farads in (("tt", 0.0005, 0.5e-15), ("ss", 0.0005, 0.55e-15),
                                     ("ff", 0.001, 0.48e-15)):
            found = weights.read_load(path, corner)
            self.assertEqual(found[0], step, corner)
            self.assertAlmostEqual(found[1] / farads, 1.0, places=12, msg=corner)

    def test_corner_without_rows_fails(self):
        with self.assertRaisesRegex(weights.CheckError, "no load at corner ss"):
            weights.read_load(case("weights_load_double.txt"), "ss")

    def test_load_passes(self):
        code, output = self.command(case("weights_load_case.txt"), "--corner", "tt")
        self.assertEqual(code, 0, output)
        self.assertIn("comparator load 0.5000 fF on top at tt", output)

    def test_dropping_the_load_fails(self):
        code, output = run("--netlist", NETLIST, "--deck", DECK, "--log", self.log)
        self.assertEqual(code, 1, output)
        self.assertIn("weights differ", output)

    def test_load_twice_too_large_fails(self):
        code, output = self.command(case("weights_load_double.txt"), "--corner", "tt")
        self.assertEqual(code, 1, output)
        self.assertIn("3 weights differ", output)

    def test_missing_load_fails(self):
        code, output = self.command(case("weights_load_none.txt"), "--corner", "tt")
        self.assertEqual(code, 1, output)
        self.assertIn("not found", output)

    def test_garbled_load_fails(self):
        code, output = self.command(case("weights_load_garbled.txt"), "--corner", "tt")
        self.assertEqual(code, 1, output)
        self.assertIn("weights_load_garbled.txt:3: load at step 0.002 is not a number", output)

    def test_load_without_corner_fails(self):
        code, output = self.command(case("weights_load_case.txt"))
        self.assertEqual(code, 2, output)
        self.assertIn("--load and --corner go together", output)

    def test_corner_other_than_the_deck_fails(self):
        code, output = self.command(case("weights_load_case.txt"), "--corner", "ss")
        self.assertEqual(code, 1, output)
        self.assertIn("runs corner tt, the load is taken at ss", output)


class Worst(unittest.TestCase):
    def test_larger_error_first(self):
        errors, worst = weights.compare([1.0, 1.0, 1.0], [1.003, 1.001, 1.0])
        self.assertEqual(worst, 0)

    def test_larger_error_last(self):
        errors, worst = weights.compare([1.0, 1.0, 1.0], [1.0, 1.001, 1.003])
        self.assertEqual(worst, 2)

    def test_negative_error_counts_by_size(self):
        errors, worst = weights.compare([1.0, 1.0, 1.0], [1.002, 0.996, 1.0])
        self.assertEqual(worst, 1)
        self.assertAlmostEqual(errors[worst], -0.004)

    def test_just_past_and_inside(self):
        self.assertEqual(weights.report([1.0, 1.0], [1.0101, 1.0])[1], 1)
        self.assertEqual(weights.report([1.0, 1.0], [1.0, 0.9899])[1], 1)
        self.assertEqual(weights.report([1.0, 1.0], [1.0099, 0.9901])[1], 0)

    def test_unequal_lengths_fail(self):
        with self.assertRaisesRegex(weights.CheckError, "bench has 3 weights, solve 2"):
            weights.compare([1.0, 2.0, 3.0], [1.0, 2.0])

    def test_zero_bench_weight_fails(self):
        with self.assertRaisesRegex(weights.CheckError, "w1 is zero"):
            weights.compare([1.0, 0.0], [1.0, 1.0])


class DeviceNames(unittest.TestCase):
    def test_cut_name_keeps_instance(self):
        self.assertEqual(weights.instance_of("m.xdut.x298.msky130_f", "log"), ("xdut", "x298"))

    def test_name_cut_inside_instance_fails(self):
        with self.assertRaisesRegex(weights.CheckError, "can't tell the instance"):
            weights.instance_of("m.xdut.x29812345678", "log")

    def test_name_cut_after_dot_fails(self):
        with self.assertRaisesRegex(weights.CheckError, "can't tell the instance"):
            weights.instance_of("m.xdut.x2981234567.", "log")


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.log = case_log(self.folder.name, expected())

    def fails(self, message, netlist=NETLIST, deck=DECK, log=None):
        code, output = run("--netlist", netlist, "--deck", deck, "--log", log or self.log)
        self.assertEqual(code, 1, output)
        self.assertIn(message, output)

    def test_missing_netlist(self):
        self.fails("not found", netlist=case("weights_netlist_none.spice"))

    def test_empty_netlist(self):
        self.fails("has no .subckt cxc_ladder", netlist=case("weights_netlist_empty.spice"))

    def test_garbled_netlist(self):
        self.fails("can't parse \"R1 n0 vss 1k\"", netlist=case("weights_netlist_garbled.spice"))

    def test_garbled_value(self):
        self.fails("C1 is not a value", netlist=case("weights_netlist_value.spice"))

    def test_netlist_without_ends(self):
        self.fails("no .ends", netlist=case("weights_netlist_no_ends.spice"))

    def test_mim_without_width(self):
        self.fails("MIM X3 has no w", netlist=case("weights_netlist_no_width.spice"))

    def test_unknown_device(self):
        self.fails("X11 is a sky130_fd_pr__res_generic_m1",
                   netlist=case("weights_netlist_resistor.spice"))

    def test_gate_on_floating_net(self):
        self.fails("gate on floating net n1", netlist=case("weights_netlist_gate.spice"))

    def test_floating_group_without_capacitance(self):
        self.fails("no capacitance to a held net", netlist=case("weights_netlist_island.spice"))

    def test_missing_log(self):
        self.fails("not found", log=case("weights_log_none.txt"))

    def test_garbled_weight(self):
        self.fails("w1 is not a number", log=case("weights_log_garbled.txt"))

    def test_missing_weight(self):
        self.fails("no w2", log=case("weights_log_missing.txt"))

    def test_weight_twice(self):
        self.fails("w0 is printed twice", log=case("weights_log_twice.txt"))

    def test_no_device_section(self):
        self.fails("no single section", log=case("weights_log_no_section.txt"))

    def test_garbled_device_line(self):
        self.fails("can't parse", log=case("weights_log_device_garbled.txt"))

    def test_garbled_device_value(self):
        self.fails("capbd of x9 is not a number", log=case("weights_log_device_value.txt"))

    def test_device_missing_from_log(self):
        self.fails("X9 has no capacitances in the bench log",
                   log=case("weights_log_device_missing.txt"))

    def test_device_the_netlist_lacks(self):
        self.fails("device x12, which the netlist has not",
                   log=case("weights_log_device_extra.txt"))

    def test_device_key_missing(self):
        self.fails("has no cgdo", log=case("weights_log_device_key.txt"))

    def test_monte_carlo_deck(self):
        self.fails("MC_PR_SWITCH = 1", deck=case("weights_case_run_mc.sp"))

    def test_deck_without_kit_parameters(self):
        self.fails("includes 0 parameters_cap files", deck=case("weights_case_run_no_kit.sp"))

    def test_missing_deck(self):
        self.fails("not found", deck=case("weights_case_run_none.sp"))


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import summary
    sys.exit(summary.run(sys.modules[__name__]))
