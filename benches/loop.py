import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import data, netlist  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
SUPPLIES = Path(__file__).resolve().parent / "supplies.inc"
FRONTEND = Path(__file__).resolve().parent / "frontend.inc"

CONVEYORS = ("ccii1", "ccii2", "ccii3")
RANGES = (1, 0)


def fail(message):
    print("loop: " + message, file=sys.stderr)
    sys.exit(1)


# SPLIT THE CONVEYOR
def read_subckt(path, name, needed=True):
    try:
        return data.read_subckt(path, name)
    except data.ModelError as error:
        if needed:
            fail(str(error))
        return None


# The X-side drains of the N and P pairs, by net. An extracted conveyor keeps the schematic's
# net names but renumbers its devices, so the pairs are found by these nets, never by name.
PAIR_DRAINS = {"nfet": "FB", "pfet": "DB"}


def fet_kind(words):
    if not words or words[0][0].upper() not in "XM" or len(words) < 6:
        return None
    for kind in PAIR_DRAINS:
        if re.search(kind, words[5], re.IGNORECASE):
            return kind
    return None


def split_conveyor(body, name="ccii"):
    ports = body[0].split()[2:]
    if [port.upper() for port in ports] != ["VDD", "VSS", "Y", "X", "Z", "IB"]:
        fail("unexpected %s ports %s" % (name, " ".join(ports)))
    x_node = ports[3].upper()
    split = [".subckt %s_split %s %s %s %s XI %s %s" % (name, ports[0], ports[1], ports[2], ports[3], ports[4], ports[5])]
    moved = []
    for line in body[1:]:
        words = line.split()
        kind = fet_kind(words)
        if kind and words[2].upper() == x_node:
            if x_node in (words[1].upper(), words[3].upper(), words[4].upper()):
                fail("%s: device %s has X on more than its gate" % (name, words[0]))
            # An extracted finger may list its source first, so the drain is either diffusion.
            drain = PAIR_DRAINS[kind]
            if drain not in (words[1].upper(), words[3].upper()):
                fail("%s: device %s has its gate on X but no terminal on %s, the X-side drain of the %s pair"
                     % (name, words[0], drain, kind))
            words[2] = "XI"
            moved.append((words[0], kind))
            line = " ".join(words)
        split.append(line)
    if not moved:
        fail("%s: no device has its gate on X" % name)
    for kind, drain in PAIR_DRAINS.items():
        if not any(found == kind for _, found in moved):
            fail("%s: no %s with its gate on X drains into %s" % (name, kind, drain))
    return split


def split_netlist(path):
    """Split subcircuits, and the subcircuit that each conveyor of the filter uses."""
    # CCII1 runs on the variant ccii1 where the netlist has one; CCII2 and CCII3 are always ccii.
    split = split_conveyor(read_subckt(path, "ccii"))
    cells = {name: "ccii" for name in CONVEYORS}
    variant = read_subckt(path, "ccii1", needed=False)
    if variant:
        split += split_conveyor(variant, "ccii1")
        cells["ccii1"] = "ccii1"
    return split, cells


# DECKS
# CCII1 and CCII3 see the tank (C2, the source's 2 pF and 10 MOhm); CCII2's X sits on VMID.
FILTER_LOADS = {
    "ccii1": ("X_ccii1", "tank"),
    "ccii2": ("VMID", None),
    "ccii3": ("X_ccii3", "tank"),
}
ONE_PF_LOADS = {
    "ccii1": ("X_ccii1", "1p"),
    "ccii2": ("X_ccii2", "1p"),
    "ccii3": ("X_ccii3", "1p"),
}
def bias_pins():
    try:
        return {name: pins["IB"] for name, (_, pins) in netlist.conveyors().items()}
    except data.ModelError as error:
        fail(str(error))


def tank_plates():
    try:
        return netlist.tank_plates()
    except data.ModelError as error:
        fail(str(error))


BIAS_PINS = bias_pins()


def load_lines(node, load):
    if load == "1p":
        return ["C%s %s 0 1p" % (node, node)]
    if load == "tank":
        lines = []
        for line in tank_plates():
            words = line.split()
            lines.append(" ".join(["%s_%s" % (words[0], node), node, "0"] + words[3:]))
        lines += ["CS%s %s 0 2p" % (node, node), "RS%s %s VMID 10meg" % (node, node)]
        return lines
    return []


def write_deck(case, loads, cells):
    deck = [
        "* Conveyor Y-to-X loop gain, %s loads" % case,
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        ".include ccii_split.spice",
        "",
        "* SOURCES OF EVERY BENCH",
        ".include %s" % SUPPLIES,
        ".include %s" % FRONTEND,
        "",
    ]
    for name in CONVEYORS:
        node, load = loads[name]
        deck += [
            "* %s" % name.upper(),
            "X%s VDD 0 VREF %s XI_%s VMID %s %s_split" % (name, node, name, BIAS_PINS[name], cells[name]),
            "VP_%s XI_%s %s dc 0 ac 0" % (name, name, node),
            "IP_%s 0 XI_%s dc 0 ac 0" % (name, name),
        ]
        deck += load_lines(node, load)
        deck.append("")

    # Each conveyor gets a voltage and a current injection run (Tian), one at a time.
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for range_on in RANGES:
        control.append("alterparam range_level=%s" % ("{vdd}" if range_on else "0"))
        control.append("reset")
        for name in CONVEYORS:
            node = loads[name][0]
            for injection, source in (("v", "vp_"), ("i", "ip_")):
                control += [
                    "alter %s%s acmag=1" % (source, name),
                    "ac dec 40 1 1g",
                    "let xr = real(v(%s))" % node,
                    "let xm = imag(v(%s))" % node,
                    "let ir = real(i(vp_%s))" % name,
                    "let im = imag(i(vp_%s))" % name,
                    "let xir = real(v(xi_%s))" % name,
                    "let xim = imag(v(xi_%s))" % name,
                    "wrdata %s xr xm xir xim ir im" % data_name(case, range_on, name, injection),
                    "alter %s%s acmag=0" % (source, name),
                ]
    control += [".endc", ".end"]
    path = os.path.join(RUN, "loop_%s.sp" % case)
    with open(path, "w") as handle:
        handle.write("\n".join(deck + control) + "\n")
    return path


def data_name(case, range_on, name, injection):
    return "loop_%s_r%d_%s_%s.data" % (case, range_on, name, injection)


def simulate(path):
    log = path[:-3] + ".log"
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=RUN, stdout=subprocess.DEVNULL)
    with open(log) as handle:
        errors = [line for line in handle if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        fail("ngspice failed on %s: %s" % (path, errors[0].strip() if errors else "exit %d" % result.returncode))


# LOOP GAIN
def read_data(case, range_on, name, injection):
    path = os.path.join(RUN, data_name(case, range_on, name, injection))
    if not os.path.isfile(path):
        fail("missing %s" % path)
    with open(path) as handle:
        rows = handle.read().split("\n")
    header = rows[0].split()
    if header != ["frequency", "xr", "xm", "xir", "xim", "ir", "im"]:
        fail("unexpected columns in %s" % path)
    table = []
    for row in rows[1:]:
        if row.strip():
            values = [float(word) for word in row.split()]
            if len(values) != 7:
                fail("short row in %s" % path)
            table.append(values)
    if len(table) < 300:
        fail("too few points in %s" % path)
    return table


def loop_gain(case, range_on, name):
    voltage = read_data(case, range_on, name, "v")
    current = read_data(case, range_on, name, "i")
    frequencies = []
    gains = []
    for row_v, row_i in zip(voltage, current):
        if row_v[0] != row_i[0]:
            fail("frequency grids differ for %s" % name)
        x = complex(row_v[1], row_v[2])
        xi = complex(row_v[3], row_v[4])
        probe = complex(row_i[5], row_i[6])
        tv = -x / xi
        ti = probe / (1 - probe)
        frequencies.append(row_v[0])
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return frequencies, gains


def phase_margin(frequencies, gains):
    if gains[0].real <= 0:
        fail("loop gain is not positive at %g Hz" % frequencies[0])
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    levels = [math.log(abs(gain)) for gain in gains]
    margins = []
    for k in range(1, len(gains)):
        if (levels[k - 1] > 0) != (levels[k] > 0):
            share = levels[k - 1] / (levels[k - 1] - levels[k])
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            margins.append(180 + phase)
    return min(margins) if margins else 180.0


def main():
    if not (HEADER and NETLIST):
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    split, cells = split_netlist(NETLIST)
    with open(os.path.join(RUN, "ccii_split.spice"), "w") as handle:
        handle.write("\n".join(split) + "\n")
    with open(os.path.join(RUN, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    margins = {}
    for case, loads in (("filter", FILTER_LOADS), ("1pf", ONE_PF_LOADS)):
        simulate(write_deck(case, loads, cells))
        for range_on in RANGES:
            for name in CONVEYORS:
                margins[case, range_on, name] = phase_margin(*loop_gain(case, range_on, name))

    for name in CONVEYORS:
        print("pm_%s_deg = %.2f" % (name, min(margins["filter", r, name] for r in RANGES)))
    print("pm_deg = %.2f" % min(margins["filter", r, n] for r in RANGES for n in CONVEYORS))
    print("pm_1pf_deg = %.2f" % min(margins["1pf", r, n] for r in RANGES for n in CONVEYORS))


if __name__ == "__main__":
    main()
