# numpy nodal solve of the extracted ladder against the weights bench: every
# capacitor of the netlist plus the devices' .op capacitances, each weight
# within 1 % (the architecture, Own checks and cross-checks; DR7)

import argparse
import math
import os
import re
import sys

# the solve is small, and a thread pool would only take cores from others
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOLERANCE = 0.01
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM_KEYS = {"w", "l", "m", "mult"}
SECTION_START = "device capacitances at the reset state"
SECTION_END = "end of device capacitances"
# junction and overlap capacitances, by the terminals they join
DEVICE_KEYS = {"capbd": "db", "capbs": "sb", "cgdo": "gd", "cgso": "gs", "cgbo": "gb"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CheckError(Exception):
    pass


def read_text(path, what):
    if not os.path.isfile(path):
        raise CheckError(f"{what} {path} not found")
    with open(path) as handle:
        return handle.read()


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise CheckError(f"{what} is not a number: \"{text}\"")
    value = float(text)
    if not math.isfinite(value):
        raise CheckError(f"{what} is out of range: \"{text}\"")
    return value


def spice_value(text, what):
    match = re.fullmatch(f"({NUMBER})(meg|mil|[tgkmunpfa])?f?", text, re.IGNORECASE)
    if not match:
        raise CheckError(f"{what} is not a value: \"{text}\"")
    scale = SCALES[(match.group(2) or "").lower()]
    return number(match.group(1), what) * scale


# netlist

# comment lines may sit between a line and its + continuation, as spice
# allows, so they are dropped before joining
def logical_lines(text, path):
    result = []
    for line_number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise CheckError(f"{path}:{line_number}: continuation with no line before it")
            result[-1][1] += " " + line[1:]
            continue
        result.append([line_number, line])
    return result


def read_netlist(path, cell):
    text = read_text(path, "netlist")
    ports = None
    inside = False
    skipping = False
    capacitors = []
    mims = []
    devices = []
    names = set()
    for line_number, line in logical_lines(text, path):
        where = f"{path}:{line_number}"
        fields = line.split()
        first = fields[0].lower()
        if first == ".subckt":
            if inside or skipping or len(fields) < 2:
                raise CheckError(f"{where}: unexpected \"{line}\"")
            if fields[1] != cell:
                skipping = True
                continue
            if ports is not None:
                raise CheckError(f"{where}: a second .subckt {cell}")
            ports = [net.lower() for net in fields[2:]]
            inside = True
            continue
        if first == ".ends":
            if not (inside or skipping) or len(fields) > 2:
                raise CheckError(f"{where}: unexpected \"{line}\"")
            inside = skipping = False
            continue
        if skipping:
            continue
        if first == ".end" and len(fields) == 1 and not inside:
            continue
        if not inside or first[0] not in "cx":
            raise CheckError(f"{where}: can't parse \"{line}\"")
        name = fields[0]
        if first in names:
            raise CheckError(f"{where}: {name} appears twice")
        names.add(first)

        if first[0] == "c":
            if len(fields) != 4:
                raise CheckError(f"{where}: can't parse capacitor \"{line}\"")
            capacitors.append((fields[1].lower(), fields[2].lower(),
                               spice_value(fields[3], f"{where}: {fields[0]}"), where))
            continue

        # instance: nets, model, then key=value parameters
        positional = [field for field in fields if "=" not in field]
        if len(positional) < 3 or fields[:len(positional)] != positional:
            raise CheckError(f"{where}: can't parse instance \"{line}\"")
        nets = [net.lower() for net in positional[1:-1]]
        model = positional[-1]
        params = {}
        for field in fields[len(positional):]:
            key, _, value = field.partition("=")
            if not key or not value or key.lower() in params:
                raise CheckError(f"{where}: can't parse parameter \"{field}\"")
            params[key.lower()] = value
        if model == MIM_MODEL:
            if len(nets) != 2:
                raise CheckError(f"{where}: MIM {fields[0]} has {len(nets)} terminals")
            unknown = sorted(set(params) - MIM_KEYS)
            if unknown:
                raise CheckError(f"{where}: MIM {fields[0]} has parameter {unknown[0]}")
            size = {}
            for key in ("w", "l"):
                if key not in params:
                    raise CheckError(f"{where}: MIM {fields[0]} has no {key}")
                size[key] = number(params[key], f"{where}: {fields[0]} {key}")
                if size[key] <= 0:
                    raise CheckError(f"{where}: MIM {fields[0]} has {key} = {params[key]}")
            count = params.get("m", "1")
            if not re.fullmatch(r"\d+", count) or int(count) < 1:
                raise CheckError(f"{where}: MIM {fields[0]} has m = {count}")
            mims.append((nets[0], nets[1], size["w"], size["l"], int(count), where))
        elif MOS_MODEL.match(model):
            if len(nets) != 4:
                raise CheckError(f"{where}: {fields[0]} has {len(nets)} terminals")
            devices.append((name, dict(zip("dgsb", nets)), where))
        else:
            raise CheckError(f"{where}: {fields[0]} is a {model}, which the check can't evaluate")

    if ports is None:
        raise CheckError(f"{path} has no .subckt {cell}")
    if inside:
        raise CheckError(f"{path} has no .ends for {cell}")
    return {"ports": ports, "capacitors": capacitors, "mims": mims, "devices": devices}


# kit parameters

def deck_params(text, path):
    params = {}
    for line in text.split("\n"):
        if not line.lower().startswith(".param"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if key in params and params[key] != value:
                raise CheckError(f"{path}: {key} is set to {params[key]} and to {value}")
            params[key] = value
    return params


def mim_parameters(deck_path):
    text = read_text(deck_path, "bench deck")
    params = deck_params(text, deck_path)
    for key, want in (("MC_PR_SWITCH", 0.0), ("MC_MM_SWITCH", 0.0)):
        if key not in params:
            raise CheckError(f"{deck_path} sets no {key}")
        if number(params[key], f"{deck_path}: {key}") != want:
            raise CheckError(f"{deck_path}: {key} = {params[key]}, a Monte Carlo draw "
                             "the solve can't follow")
    if "corner_factor" not in params:
        raise CheckError(f"{deck_path} sets no corner_factor")
    corner_factor = number(params["corner_factor"], f"{deck_path}: corner_factor")

    includes = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", text,
                          re.MULTILINE | re.IGNORECASE)
    if len(includes) != 1:
        raise CheckError(f"{deck_path} includes {len(includes)} parameters_cap files, "
                         "expected one")
    path = os.path.join(os.path.dirname(deck_path), includes[0])
    text = read_text(path, "kit capacitor parameters")
    result = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.findall(
            rf"^\.param\s+{key}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
            rf"\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*.*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"{path}: {key} is set {len(found)} times in the expected form")
        nominal, step = found[0]
        result[key] = number(nominal, key) + corner_factor * number(step, key)
    result["path"] = path
    return result


def mim_farads(w, l, kit):
    dw = kit["sw_cap_mim_dw"] * 1e6
    return kit["sw_cap_mim_ca"] * (w + dw) * (l + dw)


# bench log

def read_weights(text, path, bits):
    weights = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"w(\d+)\s*=\s*(.*)", line.strip())
        if not match:
            continue
        index = int(match.group(1))
        if index in weights:
            raise CheckError(f"{path}: w{index} is printed twice")
        weights[index] = number(match.group(2).strip(), f"{path}: w{index}")
    for k in range(bits):
        if k not in weights:
            raise CheckError(f"{path}: no w{k}")
    if len(weights) != bits:
        raise CheckError(f"{path}: weights beyond w{bits - 1}")
    return [weights[k] for k in range(bits)]


# ngspice names a kit device m.<bench instance>.<netlist instance>.m<model>,
# and show cuts long names short
def instance_of(device, path):
    parts = device.lower().split(".")
    if len(parts) < 4 or parts[0] != "m" or not parts[-1].startswith("m") or \
            len(parts[-1]) < 2 or not all(parts):
        raise CheckError(f"{path}: can't tell the instance of device {device}")
    return parts[1], ".".join(parts[2:-1])


def read_devices(text, path, instance=None):
    """Capacitances of the devices of one bench instance, by their instance
    in the netlist; without instance the log must hold only one."""
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if line.strip() == SECTION_START]
    ends = [k for k, line in enumerate(lines) if line.strip() == SECTION_END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CheckError(f"{path}: no single section \"{SECTION_START}\" to "
                         f"\"{SECTION_END}\"")
    devices = {}
    bench = set()
    block = None
    for k in range(starts[0] + 1, ends[0]):
        fields = lines[k].split()
        where = f"{path}:{k + 1}"
        if not fields:
            block = None
            continue
        if fields[0].endswith(":") and block is None:
            continue
        if fields[0] == "device":
            block = []
            for device in fields[1:]:
                owner, name = instance_of(device, path)
                bench.add(owner)
                if instance is not None and owner != instance:
                    block.append(None)
                    continue
                if (owner, name) in devices:
                    raise CheckError(f"{where}: device {device} is printed twice")
                devices[owner, name] = {}
                block.append((owner, name))
            continue
        if block is None or len(fields) != len(block) + 1:
            raise CheckError(f"{where}: can't parse \"{lines[k].strip()}\"")
        if fields[0] == "model":
            continue
        if fields[0] not in DEVICE_KEYS:
            raise CheckError(f"{where}: unexpected device parameter {fields[0]}")
        for key, value in zip(block, fields[1:]):
            if key is None:
                continue
            name = key[1]
            if fields[0] in devices[key]:
                raise CheckError(f"{where}: {fields[0]} of {name} is printed twice")
            farads = number(value, f"{where}: {fields[0]} of {name}")
            if farads < 0:
                raise CheckError(f"{where}: {fields[0]} of {name} is negative: {value}")
            devices[key][fields[0]] = farads
    if instance is None and len(bench) > 1:
        raise CheckError(f"{path}: devices of more than one bench instance: {sorted(bench)}; "
                         "name one with --instance")
    if instance is not None and instance not in bench:
        raise CheckError(f"{path}: no device of bench instance {instance}, only of "
                         f"{sorted(bench)}")
    for (_, name), values in devices.items():
        for key in DEVICE_KEYS:
            if key not in values:
                raise CheckError(f"{path}: device {name} has no {key}")
    return {name: values for (_, name), values in devices.items()}


# comparator load

# "corner step fF" lines of design/load.tcl: the comparator's load on top
# against the step of top in units of vref
def read_load(path, corner):
    text = read_text(path, "load file")
    rows = {}
    for line_number, line in enumerate(text.split("\n"), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != 3:
            raise CheckError(f"{where}: expected \"corner step fF\", got \"{line}\"")
        if fields[0] != corner:
            continue
        step = number(fields[1], f"{where}: step")
        load = number(fields[2], f"{where}: load at step {fields[1]}")
        if step <= 0 or load <= 0:
            raise CheckError(f"{where}: step and load must be positive: \"{line}\"")
        if step in rows:
            raise CheckError(f"{where}: step {fields[1]} at {corner} is listed twice")
        rows[step] = load
    if not rows:
        raise CheckError(f"{path} has no load at corner {corner}")
    # the small-signal load at the reset level; a linear solve can't follow
    # its few percent of change over the larger steps
    step = min(rows)
    return step, rows[step] * 1e-15


def deck_corner(deck_path):
    text = read_text(deck_path, "bench deck")
    found = re.findall(r"^\.include\s+\S*/corners/(\w+)\.spice\s*$", text,
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CheckError(f"{deck_path} includes {len(found)} corner files, expected one")
    return found[0].lower()


# nodal solve

def capacitors(netlist, kit, devices, held):
    """Two-terminal capacitors (a, b, farads) of the MIMs, the plain C lines
    and, where devices is not None, the devices on floating nets."""
    result = [(a, b, farads) for a, b, farads, _ in netlist["capacitors"]]
    for a, b, w, l, count, _ in netlist["mims"]:
        result.append((a, b, count * mim_farads(w, l, kit)))
    if devices is None:
        return result

    # The op is taken at the reset state, which holds every node at vcm as
    # before each step. The reset devices are open during the steps, so the
    # channel's charge is left out and only the junction and overlap
    # capacitances count; a floating gate or body would need the channel.
    for name, nets, where in netlist["devices"]:
        for terminal, part in (("g", "gate"), ("b", "body")):
            if nets[terminal] not in held:
                raise CheckError(f"{where}: device {name} has its {part} on floating net "
                                 f"{nets[terminal]}, which the solve doesn't model")

    # the log names every device that ngspice simulated
    listed = {name.lower() for name, _, _ in netlist["devices"]}
    extra = sorted(set(devices) - listed)
    if extra:
        raise CheckError(f"the bench log has device {extra[0]}, which the netlist has not; "
                         "the bench simulated another netlist")
    for name, nets, where in netlist["devices"]:
        if name.lower() not in devices:
            raise CheckError(f"{where}: device {name} has no capacitances in the bench log")
        for key, (one, two) in DEVICE_KEYS.items():
            result.append((nets[one], nets[two], devices[name.lower()][key]))
    return result


def netlist_nets(netlist):
    nets = set(netlist["ports"])
    for a, b, _, _ in netlist["capacitors"]:
        nets |= {a, b}
    for a, b, *_ in netlist["mims"]:
        nets |= {a, b}
    for _, terminals, _ in netlist["devices"]:
        nets |= set(terminals.values())
    return nets


def solve(netlist, kit, devices, plates, out, held, load=0.0):
    """Weights at out; load is a capacitance from out to ground."""
    known = netlist_nets(netlist)
    for net in plates + [out]:
        if net not in known:
            raise CheckError(f"the netlist has no net {net}")
    if out in held:
        raise CheckError(f"output {out} is a held net")
    parts = capacitors(netlist, kit, devices, held)
    if load:
        parts.append((out, "0", load))
        held = held | {"0"}
    nets = sorted({net for a, b, _ in parts for net in (a, b)} | set(netlist["ports"]))
    index = {net: k for k, net in enumerate(nets)}
    matrix = numpy.zeros((len(nets), len(nets)))
    for a, b, farads in parts:
        if a == b:
            continue
        i, j = index[a], index[b]
        matrix[i, i] += farads
        matrix[j, j] += farads
        matrix[i, j] -= farads
        matrix[j, i] -= farads

    floating = [index[net] for net in nets if net not in held]
    driven = [index[net] for net in plates]
    inner = matrix[numpy.ix_(floating, floating)]
    empty = [nets[k] for k in floating if matrix[k, k] <= 0]
    if empty:
        raise CheckError(f"floating net {empty[0]} has no capacitance")
    if numpy.linalg.cond(inner) > 1e12:
        raise CheckError("the floating nets hold a group with no capacitance to a held net")
    voltages = numpy.linalg.solve(inner, -matrix[numpy.ix_(floating, driven)])
    return list(voltages[floating.index(index[out])])


# comparison

def compare(bench, model):
    """Relative errors of model against bench, and the index of the worst."""
    if len(bench) != len(model) or not bench:
        raise CheckError(f"bench has {len(bench)} weights, solve {len(model)}")
    errors = []
    for k, (reference, value) in enumerate(zip(bench, model)):
        if reference == 0:
            raise CheckError(f"bench weight w{k} is zero")
        errors.append(value / reference - 1.0)
    worst = 0
    for k, error in enumerate(errors):
        if abs(error) > abs(errors[worst]):
            worst = k
    return errors, worst


def report(bench, model):
    errors, worst = compare(bench, model)
    lines = []
    misses = 0
    for k, (reference, value, error) in enumerate(zip(bench, model, errors)):
        verdict = "ok"
        if abs(error) > TOLERANCE:
            verdict = "MISS"
            misses += 1
        lines.append(f"w{k:<3d} bench {reference:.6e}  solve {value:.6e}  "
                     f"{100 * error:+7.3f} %  {verdict}")
    lines.append(f"worst w{worst} at {100 * errors[worst]:+.3f} %, limit "
                 f"{100 * TOLERANCE:g} %")
    return lines, misses


def options(argv):
    folder = os.path.join(ROOT, "build", "signoff", "cxdac.sim.weights", "spec", "weights", "tt")
    parser = argparse.ArgumentParser(prog="python3 xcheck/weights.py")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "extracted",
                                                          "cxc_ladder.spice"))
    parser.add_argument("--cell", default="cxc_ladder")
    parser.add_argument("--run", default=folder, help="run folder of the weights bench")
    parser.add_argument("--log", help="bench log, default RUN/run.log")
    parser.add_argument("--deck", help="bench deck, default RUN/run.sp")
    parser.add_argument("--plates", default="p[{k}]",
                        help="bottom-plate port names, {k} is the bit")
    parser.add_argument("--bits", type=int, default=11)
    parser.add_argument("--out", default="top")
    parser.add_argument("--held", default="vss,vcm,rst",
                        help="driven nets besides the plates, comma separated")
    parser.add_argument("--floating",
                        help="the floating nets, comma separated; every other net is held")
    parser.add_argument("--instance",
                        help="bench instance of the cell; devices of other instances are skipped")
    parser.add_argument("--load", help="comparator load on out, as design/load.tcl writes it")
    parser.add_argument("--corner", choices=["tt", "ss", "ff"], help="corner of the load")
    args = parser.parse_args(argv)
    if (args.load is None) != (args.corner is None):
        parser.error("--load and --corner go together")
    if args.bits < 1:
        parser.error("--bits must be at least 1")
    if "{k}" not in args.plates:
        parser.error("--plates needs {k}")
    args.log = args.log or os.path.join(args.run, "run.log")
    args.deck = args.deck or os.path.join(args.run, "run.sp")
    return args


def main(argv):
    args = options(argv)
    plates = [args.plates.replace("{k}", str(k)).lower() for k in range(args.bits)]
    held = set(plates) | {net.lower() for net in args.held.split(",") if net} | {"0"}

    netlist = read_netlist(args.netlist, args.cell)
    if args.floating:
        floating = {net.lower() for net in args.floating.split(",") if net}
        missing = sorted(floating - netlist_nets(netlist))
        if missing:
            raise CheckError(f"the netlist has no floating net {missing[0]}")
        held = netlist_nets(netlist) - floating
    kit = mim_parameters(args.deck)
    load = 0.0
    if args.load:
        step, load = read_load(args.load, args.corner)
        corner = deck_corner(args.deck)
        if corner != args.corner:
            raise CheckError(f"{args.deck} runs corner {corner}, the load is taken at "
                             f"{args.corner}")
    text = read_text(args.log, "bench log")
    bench = read_weights(text, args.log, args.bits)
    devices = read_devices(text, args.log, args.instance and args.instance.lower())

    out = args.out.lower()
    model = solve(netlist, kit, devices, plates, out, held, load)
    bare = solve(netlist, kit, None, plates, out, held, load)
    lines, misses = report(bench, model)
    errors, worst = compare(bench, bare)
    print(f"netlist {args.netlist}, {len(netlist['mims'])} MIM, "
          f"{len(netlist['capacitors'])} C, {len(netlist['devices'])} devices")
    print(f"bench log {args.log}")
    print(f"MIM {1e15 * kit['sw_cap_mim_ca']:.4f} fF/um2 and dw {1e6 * kit['sw_cap_mim_dw']:.4f} um "
          f"from {kit['path']}")
    if load:
        print(f"comparator load {1e15 * load:.4f} fF on {out} at {args.corner}, "
              f"step {step:g} vref, from {args.load}")
    print("\n".join(lines))
    print(f"without the devices' capacitance: worst w{worst} at {100 * errors[worst]:+.3f} %")
    if load:
        errors, worst = compare(bench, solve(netlist, kit, devices, plates, out, held))
        print(f"without the comparator load: worst w{worst} at {100 * errors[worst]:+.3f} %")
    if misses:
        raise CheckError(f"{misses} weights differ from the bench by more than "
                         f"{100 * TOLERANCE:g} %")
    print("numpy solve agrees with the weights bench")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CheckError as error:
        print(f"weights: {error}", file=sys.stderr)
        sys.exit(1)
