import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import netlist  # noqa: E402
from model.conveyor import Conveyor, admittance_from_drives  # noqa: E402
from model.data import (ModelError, element_value, joined_lines, mim_instances, read_subckt,  # noqa: E402
                        read_table, subckt_ports, wiring_capacitance)
from model.filter import MID, REF, A, T, Filter  # noqa: E402
from model.measure import band_rms, centre_and_q, harmonics, phasors  # noqa: E402
from model.reference import ReferenceTransfer  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")

FIXTURE = ROOT / "benches" / "fixture.inc"
SUPPLIES = ROOT / "benches" / "supplies.inc"
PINS = ROOT / "benches" / "pins.inc"
FRONTEND = ROOT / "benches" / "frontend.inc"
BANDPASS = ROOT / "cells" / "bandpass.spice"

# Each conveyor's cell and its nodes in the filter (Y, X, Z), as named in the whole-filter deck.
OPERATING_NAME = {"IN": "in", "XGYRATOR.A": "a", "VMID": "vmid", "VREF": "vref", "OUT": "out"}
MUTED = netlist.unmuted()
CONVEYORS = {name: (cell, *(OPERATING_NAME[MUTED.get(pins[port], pins[port])] for port in "YXZ"))
             for name, (cell, pins) in netlist.conveyors().items()}
BIAS_PINS = {name: pins["IB"] for name, (_, pins) in netlist.conveyors().items()}
OPERATING_NODES = {"in": "v(in)", "a": "v(xdut.xgyrator.a)", "vmid": "v(vmid)", "vref": "v(xdut.vref)",
                   "out": "v(out)"}

# Every point of the sweep needs gmin stepping on these nA nodes, so the grid is coarse.
SWEEP = (-0.15, 0.15, 0.005)                      # around the operating point, V
# The sweep moves the port that swings in the filter: X on T for CCII1 and CCII3, Y on A for CCII2.
SWEPT_PORT = {"ccii1": "x", "ccii2": "y", "ccii3": "x"}
AC_GRID = "dec 100 1k 1meg"
NOISE_GRID = "lin 33 32k 48k"
FILTER_GRID = "dec 400 10k 160k"                  # as the centre bench
BAND = (32e3, 48e3)
TONE_AMPLITUDE = 5e-9
THD_AMPLITUDES = (2e-9, 5e-9, 10e-9, 20e-9, 30e-9, 50e-9)
SELF_TUNING = ("calsource", "comparator")
# VMID peak amplitudes of the VREF runs, V: 0.25 mV is VMID's swing at a 5 nA input.
REFERENCE_AMPLITUDES = (0.125e-3, 0.25e-3, 0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3)
REFERENCE_PERIODS = (12, 4)                       # to settle, then analysed
REFERENCE_ORDERS = (1, 2, 3, 4, 5)


def sweep_points():
    return int(round((SWEEP[1] - SWEEP[0]) / SWEEP[2])) + 1


def fail(message):
    print("model: " + message, file=sys.stderr)
    sys.exit(1)


def simulate(name, lines):
    deck = RUN / (name + ".sp")
    deck.write_text("\n".join(lines) + "\n")
    log = RUN / (name + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=RUN, stdout=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ModelError("ngspice failed on %s: %s" % (deck, errors[0].strip() if errors else "exit %d" % result.returncode))
    if "Transient op finished" in text:
        raise ModelError("%s: the operating point failed and fell back to a transient one" % deck)


def held_pins():
    """Control lines that start every logic pin of pins.inc at its level rather than at 0 V.

    A transient starts from the sources' values at time zero, and from there the filter's power-up
    outlasts the tone's settling periods.
    """
    sources = [line.split()[0].lower() for line in joined_lines(PINS.read_text())
               if line[:1].upper() == "V" and "pwl" in line.lower()]
    if not sources:
        raise ModelError("no pin sources in %s" % PINS)
    lines = []
    for source in sources:
        lines += ["let level = @%s[dc]" % source, "alter @%s[pwl] = [ 0 $&level 1 $&level ]" % source]
    return lines


def pin_nets():
    """Nets that pins.inc drives, each through its resistor."""
    nets = set()
    for line in joined_lines(PINS.read_text()):
        words = line.split()
        if len(words) >= 4 and words[0][:1].upper() == "R" and words[1].upper().endswith("DRV"):
            nets.add(words[2].upper())
    return nets


# WHOLE FILTER
def filter_deck():
    return [
        "* Whole filter at nominal ITUNE, high range, default code",
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        ".include %s" % BANDPASS,
        ".include %s" % FIXTURE,
        "IIN VMID IN dc 0 ac 1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ] + ["let %s_dc = %s" % (name, vector) for name, vector in OPERATING_NODES.items()] + [
        "wrdata filter_op.data %s" % " ".join(name + "_dc" for name in OPERATING_NODES),
        "ac %s" % FILTER_GRID,
        "let gr = real(i(vout))",
        "let gi = imag(i(vout))",
        "wrdata filter_ac.data gr gi",
        "* The load resistor is made noiseless so that the figure is the filter's own noise.",
        "alter rload noisy=0",
        "noise v(outload, vmid) iin lin 321 %g %g" % BAND,
        "setplot previous",
        "let density = onoise_spectrum",
        "wrdata filter_noise.data density",
        ".endc",
        ".end",
    ]


def tone_deck(frequency):
    period = 1 / frequency
    return [
        "* Whole filter at nominal ITUNE, 5 nA peak tone at its own centre frequency",
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        ".include %s" % BANDPASS,
        ".include %s" % FIXTURE,
        "IIN VMID IN dc 0 sin(0 %g %.6g)" % (TONE_AMPLITUDE, frequency),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(vout) v(xdut.vref)",
    ] + held_pins() + [
        "* As the tone bench: 1/400 of a period, 40 periods to settle, the last 10 analysed.",
        "option reltol=1e-5",
        "tran %.6g %.6g %.6g %.6g" % (period / 400, 50 * period, 40 * period, period / 400),
        "linearize i(vout) v(xdut.vref)",
        "let iout = i(vout)",
        "let vref = v(xdut.vref)",
        "wrdata filter_tone.data iout vref",
        ".endc",
        ".end",
    ]


# CONVEYORS AT THEIR FILTER BIAS
def sources_lines(vmid, vref):
    """Fixture sources as in the filter benches, with VMID and VREF held at their filter voltages."""
    return [
        "VDD VDD 0 {vdd}",
        "VMIDV VMID 0 dc %.9g ac 0" % vmid,
        "VREFV VREF 0 dc %.9g ac 0" % vref,
        "IIREF VDD IREF 100n",
        "IITUNE VDD ITUNE 100n",
        ".include %s" % PINS,
        ".include %s" % FRONTEND,
    ]


def conveyor_deck(operating):
    deck = [
        "* Each conveyor alone at its filter bias, ports held at their filter voltages",
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        "",
    ] + sources_lines(operating["vmid"], operating["vref"]) + ["VSW SW 0 0", ""]
    for name, (cell, y, x, z) in CONVEYORS.items():
        y_return = "SW" if SWEPT_PORT[name] == "y" else "0"
        x_return = "SW" if SWEPT_PORT[name] == "x" else "0"
        deck += [
            "* %s" % name.upper(),
            "VY_%s Y_%s %s dc %.9g ac 0" % (name, name, y_return, operating[y]),
            "VX_%s X_%s %s dc %.9g ac 0" % (name, name, x_return, operating[x]),
            "VZ_%s Z_%s 0 dc %.9g ac 0" % (name, name, operating[z]),
            "X%s VDD 0 Y_%s X_%s Z_%s %s %s" % (name, name, name, name, BIAS_PINS[name], cell),
            "HX_%s NX_%s 0 VX_%s 1" % (name, name, name),
            "HZ_%s NZ_%s 0 VZ_%s 1" % (name, name, name),
            "HS_%s NS_%s NX_%s VZ_%s 1" % (name, name, name, name),
            "",
        ]
    deck += [
        "* BIAS PINS",
        "HM NM 0 VMIDV 1",
        "HR NR 0 VREFV 1",
        "HMR NMR NM VREFV 1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]

    # The current into a port is minus the current through its source.
    for port in "yxz":
        deck += ["alter v%s_%s acmag=1" % (port, name) for name in CONVEYORS]
        deck.append("ac %s" % AC_GRID)
        vectors = []
        for name in CONVEYORS:
            for measured in "yxz":
                vector = "%s_%s" % (name, measured)
                deck += ["let %sr = real(-i(v%s_%s))" % (vector, measured, name),
                         "let %si = imag(-i(v%s_%s))" % (vector, measured, name)]
                vectors += [vector + "r", vector + "i"]
        deck.append("wrdata conveyors_%s.data %s" % (port, " ".join(vectors)))
        deck += ["alter v%s_%s acmag=0" % (port, name) for name in CONVEYORS]
    for pin in ("mid", "ref"):
        deck += ["alter v%sv acmag=1" % pin, "ac %s" % AC_GRID,
                 "let mr = real(-i(vmidv))", "let mi = imag(-i(vmidv))",
                 "let rr = real(-i(vrefv))", "let ri = imag(-i(vrefv))",
                 "wrdata bias_%s.data mr mi rr ri" % pin,
                 "alter v%sv acmag=0" % pin]

    deck.append("dc vsw %g %g %g" % SWEEP)
    vectors = ["sweep"]
    deck.append("let sweep = v(sw)")
    for name in CONVEYORS:
        deck += ["let %s_x = -i(vx_%s)" % (name, name), "let %s_z = -i(vz_%s)" % (name, name)]
        vectors += [name + "_x", name + "_z"]
    deck.append("wrdata conveyors_dc.data %s" % " ".join(vectors))

    outputs = [("%s_%s" % (name, key), "v(n%s_%s)" % (key, name)) for name in CONVEYORS for key in "xzs"]
    outputs += [("bias_m", "v(nm)"), ("bias_r", "v(nr)"), ("bias_s", "v(nmr)")]
    deck.append("alter vy_ccii1 acmag=1")
    for label, output in outputs:
        deck += ["noise %s vy_ccii1 %s" % (output, NOISE_GRID), "setplot previous",
                 "let density = onoise_spectrum", "wrdata noise_%s.data density" % label]
    deck += [".endc", ".end"]
    return deck


# SELF-TUNING BLOCKS ALONE
def blocks_deck(operating):
    """The cal source and the comparator as bandpass wires them, on a T, VMID and VREF of their own."""
    bandpass = read_subckt(BANDPASS, "bandpass")
    deck = [
        "* Cal source and comparator alone, T, VMID and VREF held at their filter voltages",
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        "",
    ] + sources_lines(operating["vmid"], operating["vref"]) + [
        "VBT BT 0 dc %.9g ac 0" % operating["in"],
        "VBM BM 0 dc %.9g ac 0" % operating["vmid"],
        "VBR BR 0 dc %.9g ac 0" % operating["vref"],
        "CDECISION DECISION 0 %g" % element_value(FIXTURE, "CDECISION"),
    ]
    held = {"IN": "BT", "VMID": "BM", "VREF": "BR", "VSS": "0"}
    for cell in SELF_TUNING:
        name, nets, _ = netlist.instance_of(bandpass, cell)
        deck.append(" ".join([name] + [held.get(net, net) for net in nets] + [cell]))
    deck += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for pin in "tmr":
        deck += ["alter vb%s acmag=1" % pin, "ac %s" % AC_GRID]
        vectors = []
        for measured in "tmr":
            deck += ["let %sr = real(-i(vb%s))" % (measured, measured),
                     "let %si = imag(-i(vb%s))" % (measured, measured)]
            vectors += [measured + "r", measured + "i"]
        deck += ["wrdata blocks_%s.data %s" % (pin, " ".join(vectors)), "alter vb%s acmag=0" % pin]
    deck += [".endc", ".end"]
    return deck


# BIAS BLOCK ALONE, VMID CARRYING A TONE
def reference_deck(operating, frequency, load):
    """One bias block a VMID amplitude, VREF loaded as in the filter.

    The trim is left out and ITUNE fed straight, since nothing on the VREF path takes ITUNE.
    """
    ports = subckt_ports(read_subckt(NETLIST, "bias"))
    shared = pin_nets() | {"VDD"}
    period = 1 / frequency
    settle, analysed = REFERENCE_PERIODS
    deck = [
        "* Bias block alone, VMID driven by a tone at the filter's centre frequency",
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        "",
        "VDD VDD 0 {vdd}",
        ".include %s" % PINS,
    ]
    vectors = []
    for index, amplitude in enumerate(REFERENCE_AMPLITUDES):
        nets = {port: "0" if port == "VSS" else port if port in shared else "%s_%d" % (port, index) for port in ports}
        deck += [
            "",
            "VTONE_%d %s 0 dc %.9g sin(%.9g %g %.10g)" % (index, nets["VMID"], operating["vmid"], operating["vmid"],
                                                         amplitude, frequency),
            "IIREF_%d VDD %s 100n" % (index, nets["IREF"]),
            "IITUNE_%d VDD %s 100n" % (index, nets["ITUNE"]),
            "CLOAD_%d %s 0 %.6g" % (index, nets["VREF"], load),
            "XBIAS_%d %s bias" % (index, " ".join(nets[port] for port in ports)),
        ]
        vectors += [("vmid_%d" % index, "v(%s)" % nets["VMID"]), ("vref_%d" % index, "v(%s)" % nets["VREF"]),
                    ("pin_%d" % index, "-i(vtone_%d)" % index)]
    deck += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    deck.append("save " + " ".join(vector.lstrip("-") for _, vector in vectors))
    deck += held_pins() + [
        "option reltol=1e-5",
        "tran %.10g %.10g %.10g %.10g" % (period / 400, (settle + analysed) * period, settle * period, period / 400),
        "linearize",
    ]
    deck += ["let %s = %s" % item for item in vectors]
    deck += ["wrdata reference.data %s" % " ".join(name for name, _ in vectors), ".endc", ".end"]
    return deck


# CAPACITORS ALONE
def capacitor_deck(operating, c1_plates, c2_plates):
    deck = ["* C1 and C2 alone at the corner", ".include %s" % HEADER, "",
            "VC1 NC1 0 dc %.9g ac 1" % operating["a"], "VC2 NC2 0 dc %.9g ac 1" % operating["in"]]
    for node, plates in (("NC1", c1_plates), ("NC2", c2_plates)):
        for words in plates:
            deck.append(" ".join([words[0] + "_" + node, node, "0"] + words[3:]))
    deck += ["", ".control", "set wr_singlescale", "set wr_vecnames", "ac lin 3 30k 50k",
             "let c1 = imag(-i(vc1))/(2*pi*frequency)", "let c2 = imag(-i(vc2))/(2*pi*frequency)",
             "wrdata capacitors.data c1 c2", ".endc", ".end"]
    return deck


# READING
def complex_column(table, name):
    return table[name + "r"] + 1j * table[name + "i"]


def read_conveyors():
    drives = {}
    frequencies = None
    for port in "yxz":
        columns = ["frequency"] + ["%s_%s%s" % (name, measured, part) for name in CONVEYORS
                                   for measured in "yxz" for part in "ri"]
        table = read_table(RUN / ("conveyors_%s.data" % port), columns, least_rows=200)
        if frequencies is not None and not np.array_equal(frequencies, table["frequency"]):
            fail("the AC runs of the conveyors have different frequencies")
        frequencies = table["frequency"]
        drives[port] = {name: {measured: complex_column(table, "%s_%s" % (name, measured)) for measured in "yxz"}
                        for name in CONVEYORS}
    sweep = read_table(RUN / "conveyors_dc.data", ["sweep"] + ["%s_%s" % (name, port) for name in CONVEYORS
                                                                for port in "xz"], least_rows=sweep_points())
    conveyors = {}
    for name in CONVEYORS:
        noise = {}
        for key in "xzs":
            table = read_table(RUN / ("noise_%s_%s.data" % (name, key)), ["frequency", "density"], least_rows=10)
            noise[key] = table["density"] ** 2
        noise_frequencies = table["frequency"]
        conveyors[name] = Conveyor(
            name=name,
            frequencies=frequencies,
            admittance=admittance_from_drives({port: drives[port][name] for port in "yxz"}),
            sweep=sweep["sweep"] if SWEPT_PORT[name] == "y" else -sweep["sweep"][::-1],
            sweep_x=sweep[name + "_x"] if SWEPT_PORT[name] == "y" else sweep[name + "_x"][::-1],
            sweep_z=sweep[name + "_z"] if SWEPT_PORT[name] == "y" else sweep[name + "_z"][::-1],
            noise_frequencies=noise_frequencies,
            noise={"xx": noise["x"], "zz": noise["z"], "xz": (noise["s"] - noise["x"] - noise["z"]) / 2},
        )
    return conveyors


def read_bias():
    admittance = {"m": {}, "r": {}}
    frequencies = None
    for pin, key in (("mid", "m"), ("ref", "r")):
        table = read_table(RUN / ("bias_%s.data" % pin), ["frequency", "mr", "mi", "rr", "ri"], least_rows=200)
        frequencies = table["frequency"]
        admittance["m"][key] = complex_column(table, "m")
        admittance["r"][key] = complex_column(table, "r")
    noise = {}
    for key in "mrs":
        table = read_table(RUN / ("noise_bias_%s.data" % key), ["frequency", "density"], least_rows=10)
        noise[key] = table["density"] ** 2
    density = {"mm": noise["m"], "rr": noise["r"], "mr": (noise["s"] - noise["m"] - noise["r"]) / 2}
    return frequencies, admittance, table["frequency"], density


def read_blocks():
    """The self-tuning blocks' admittance among T, VMID and VREF: admittance[p][q], current into pin p per volt on q."""
    admittance = {p: {} for p in "tmr"}
    frequencies = None
    for q in "tmr":
        table = read_table(RUN / ("blocks_%s.data" % q), ["frequency"] + [p + part for p in "tmr" for part in "ri"],
                           least_rows=200)
        if frequencies is not None and not np.array_equal(frequencies, table["frequency"]):
            raise ModelError("the AC runs of the self-tuning blocks have different frequencies")
        frequencies = table["frequency"]
        for p in "tmr":
            admittance[p][q] = complex_column(table, p)
    return frequencies, admittance


def read_reference(frequency, load):
    """VREF's and the VMID pin's harmonics from the bias block's runs, turned to VMID's phase."""
    names = ["%s_%d" % (kind, index) for index in range(len(REFERENCE_AMPLITUDES)) for kind in ("vmid", "vref", "pin")]
    table = read_table(RUN / "reference.data", ["time"] + names, least_rows=400 * REFERENCE_PERIODS[1])
    vref = {order: [] for order in REFERENCE_ORDERS}
    pin = {order: [] for order in REFERENCE_ORDERS}
    for index, amplitude in enumerate(REFERENCE_AMPLITUDES):
        found = {kind: phasors(table["time"], table["%s_%d" % (kind, index)], frequency, REFERENCE_ORDERS)
                 for kind in ("vmid", "vref", "pin")}
        tone = found["vmid"][1]
        if abs(abs(tone) / amplitude - 1) > 0.01:
            raise ModelError("VMID carries %.4g mV in the VREF run of %.4g mV" % (1e3 * abs(tone), 1e3 * amplitude))
        turn = tone / abs(tone)
        for order in REFERENCE_ORDERS:
            vref[order].append(found["vref"][order] / turn ** order)
            pin[order].append(found["pin"][order] / turn ** order)
    return ReferenceTransfer(frequency=frequency, amplitudes=np.array(REFERENCE_AMPLITUDES),
                             vref={order: np.array(values) for order, values in vref.items()},
                             pin_current={order: np.array(values) for order, values in pin.items()}, load=load)


def route_capacitance(gyrator, leaves):
    """Wiring of the gyrator's nets beyond what the leaf cells carry on the ports that meet there."""
    ccii1, ccii = leaves
    return {
        A: wiring_capacitance(gyrator, "a") - wiring_capacitance(ccii1, "Z") - wiring_capacitance(ccii, "Y"),
        T: wiring_capacitance(gyrator, "T") - wiring_capacitance(ccii1, "X") - wiring_capacitance(ccii, "Z"),
        MID: wiring_capacitance(gyrator, "VMID") - wiring_capacitance(ccii, "X"),
        REF: wiring_capacitance(gyrator, "VREF") - wiring_capacitance(ccii1, "Y"),
    }


# TRANSISTORS
def operating_point():
    table = read_table(RUN / "filter_op.data", [name + "_dc" for name in OPERATING_NODES])
    return {name: float(table[name + "_dc"][0]) for name in OPERATING_NODES}


def transistors(run_tone=True):
    """f0, Q and noise of the whole filter from its AC and noise runs, then its tone at that f0."""
    ac = read_table(RUN / "filter_ac.data", ["frequency", "gr", "gi"], least_rows=400)
    f0, q = centre_and_q(ac["frequency"], ac["gr"] + 1j * ac["gi"])
    noise_table = read_table(RUN / "filter_noise.data", ["frequency", "density"], least_rows=300)
    load = 1 / np.abs(1 / element_value(FIXTURE, "RLOAD") + 2j * np.pi * noise_table["frequency"]
                      * element_value(FIXTURE, "CLOAD"))
    noise = band_rms(noise_table["frequency"], (noise_table["density"] / load) ** 2)
    if run_tone:
        simulate("filter_tone", tone_deck(f0))
    tone = read_table(RUN / "filter_tone.data", ["time", "iout", "vref"], least_rows=4000)
    tone_harmonics = harmonics(tone["time"], tone["iout"], f0, (1, 2, 3))
    vref_harmonics = harmonics(tone["time"], tone["vref"], f0, (2, 3))
    return {
        "frequencies": ac["frequency"],
        "f0": f0,
        "q": q,
        "noise": noise,
        "hd2_dbc": 20 * np.log10(tone_harmonics[2] / tone_harmonics[1]),
        "hd3_dbc": 20 * np.log10(tone_harmonics[3] / tone_harmonics[1]),
        "vref_hd2": vref_harmonics[2],
        "vref_hd3": vref_harmonics[3],
    }


# BLOCKS
def characterise(operating):
    gyrator = read_subckt(NETLIST, "gyrator")
    c1_plates = mim_instances(gyrator, "a")
    c2_plates = mim_instances(read_subckt(BANDPASS, "bandpass"), "IN")
    simulate("capacitors", capacitor_deck(operating, c1_plates, c2_plates))
    simulate("conveyors", conveyor_deck(operating))
    simulate("blocks", blocks_deck(operating))


def build_model(temperature):
    """The model from the block simulations in the run folder."""
    gyrator = read_subckt(NETLIST, "gyrator")
    leaves = (read_subckt(NETLIST, "ccii1"), read_subckt(NETLIST, "ccii"))
    capacitors = read_table(RUN / "capacitors.data", ["frequency", "c1", "c2"], least_rows=3)
    bias_frequencies, bias_admittance, bias_noise_frequencies, bias_noise = read_bias()
    blocks_frequencies, blocks_admittance = read_blocks()
    return Filter(
        conveyors=read_conveyors(),
        c1=float(np.interp(40e3, capacitors["frequency"], capacitors["c1"])),
        c2=float(np.interp(40e3, capacitors["frequency"], capacitors["c2"])) + element_value(FIXTURE, "CSOURCE"),
        r_source=element_value(FIXTURE, "RSOURCE"),
        r_mid=element_value(SUPPLIES, "rmid"),
        r_load=element_value(FIXTURE, "RLOAD"),
        c_load=element_value(FIXTURE, "CLOAD"),
        temperature=temperature,
        bias_frequencies=bias_frequencies,
        bias_admittance=bias_admittance,
        bias_noise_frequencies=bias_noise_frequencies,
        bias_noise=bias_noise,
        wiring=route_capacitance(gyrator, leaves),
        blocks_frequencies=blocks_frequencies,
        blocks_admittance=blocks_admittance,
    )


def add_reference(model, operating, frequencies):
    """The bias block's runs at the model's own centre frequency, VREF loaded as the model loads it."""
    f0, _ = model.centre_and_q(frequencies)
    load = model.reference_load(f0)
    simulate("reference", reference_deck(operating, f0, load))
    model.reference = read_reference(f0, load)
    return model


# FIGURES
def main():
    if not (HEADER and NETLIST):
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temperature):
        fail("SIGNOFF_TEMP must be set")
    (RUN / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    simulate("filter", filter_deck())
    measured = transistors()
    operating = operating_point()
    characterise(operating)
    model = add_reference(build_model(temperature), operating, measured["frequencies"])
    report(model, measured)


def report(model, measured):
    f0_transistors, q_transistors, noise_transistors = measured["f0"], measured["q"], measured["noise"]
    hd2_transistors, hd3_transistors = measured["hd2_dbc"], measured["hd3_dbc"]

    f0_model, q_model = model.centre_and_q(measured["frequencies"])
    noise_frequencies = np.linspace(*BAND, 321)
    noise_model = model.output_noise(noise_frequencies)
    tone_model = model.distortion(TONE_AMPLITUDE, f0_model)
    hd2_model = 20 * np.log10(tone_model[2])
    hd3_model = 20 * np.log10(tone_model[3])
    two_port = dataclasses.replace(model, reference=None).distortion(TONE_AMPLITUDE, f0_model)
    vref_model = {order: abs(voltages[REF]) for order, voltages in model.harmonic_voltages(TONE_AMPLITUDE, f0_model,
                                                                                             (2, 3)).items()}
    # The transient and the AC of the bias block agree within a few percent at the fundamental.
    gain_error = abs(model.reference.gain()[0] / model.reference_small_signal_gain(f0_model) - 1)
    if gain_error > 0.1:
        raise ModelError("VREF's fundamental in the VREF runs is %.0f%% off the two-port" % (100 * gain_error))
    peak_amplitude = model.amplitude_at_thd(f0_model)
    peak_gain = abs(model.gain([f0_model])[0])
    dr_db = 20 * np.log10(peak_gain * peak_amplitude / np.sqrt(2) / noise_model)

    with open(RUN / "model_thd.txt", "w") as handle:
        handle.write("amplitude_na thd_pct hd2_dbc hd3_dbc\n")
        for amplitude in THD_AMPLITUDES:
            try:
                orders = model.distortion(amplitude, f0_model)
            except ModelError as error:
                handle.write("# %.0f nA: %s\n" % (amplitude * 1e9, error))
                continue
            thd = np.sqrt(sum(value ** 2 for value in orders.values()))
            handle.write("%.1f %.4g %.2f %.2f\n" % (amplitude * 1e9, 100 * thd, 20 * np.log10(orders[2]),
                                                    20 * np.log10(orders[3])))

    # Parameters at the model's f0
    f = f0_model
    for name, conveyor in model.conveyors.items():
        rx = conveyor.rx(f)
        alpha = conveyor.alpha(f)
        print("%s_rx_kohm = %.2f" % (name, abs(rx) / 1e3))
        print("%s_rx_phase_mrad = %.2f" % (name, 1e3 * np.angle(rx)))
        print("%s_alpha = %.4f" % (name, abs(alpha)))
        print("%s_alpha_phase_mrad = %.2f" % (name, 1e3 * np.angle(alpha)))
        print("%s_rz_mohm = %.2f" % (name, conveyor.rz(f) / 1e6))
        print("%s_cy_ff = %.1f" % (name, 1e15 * conveyor.cy(f)))
        print("%s_cz_ff = %.1f" % (name, 1e15 * conveyor.cz(f)))
        print("%s_cx_ff = %.1f" % (name, 1e15 * conveyor.cx(f)))
        print("%s_cubic_per_v2 = %.2f" % (name, conveyor.cubic_ratio("x")))
        print("%s_reverse_error = %.3g" % (name, conveyor.reverse_error(f)))
    print("blocks_t_ff = %.1f" % (model.blocks_tank_admittance(f).imag / (2 * np.pi * f) * 1e15))
    print("vref_load_ff = %.1f" % (model.reference.load * 1e15))
    print("vref_gain = %.4f" % abs(model.reference.gain()[0]))
    print("vref_gain_error = %.4f" % gain_error)
    print("c1_pf = %.4f" % (model.c1 * 1e12))
    print("c2_pf = %.4f" % (model.c2 * 1e12))
    print("node_a_pf = %.4f" % (model.node_a_capacitance(f) * 1e12))
    print("tank_pf = %.4f" % (model.tank_capacitance(f) * 1e12))
    for node, label in ((A, "a"), (T, "t"), (MID, "vmid"), (REF, "vref")):
        print("route_%s_ff = %.1f" % (label, model.wiring[node] * 1e15))
    print("inductance_h = %.5g" % model.inductance(f).real)
    print("phi_rad = %.4f" % model.excess_phase(f))
    print("req1_mohm = %.2f" % (model.integrator_loss(f) / 1e6))
    print("f0_equation_khz = %.3f" % (model.centre_estimate() / 1e3))
    terms = model.inverse_q_terms(f)
    for term, value in terms.items():
        print("inverse_q_%s = %.4f" % (term, value))
    print("inverse_q_rest = %.4f" % (1 / q_model - sum(terms.values())))

    # Model beside the transistors
    print("model_f0_khz = %.3f" % (f0_model / 1e3))
    print("f0_khz = %.3f" % (f0_transistors / 1e3))
    print("f0_error_pct = %.3f" % (100 * abs(f0_model - f0_transistors) / f0_transistors))
    print("model_q = %.3f" % q_model)
    print("q = %.3f" % q_transistors)
    print("model_noise_na = %.4f" % (noise_model * 1e9))
    print("noise_na = %.4f" % (noise_transistors * 1e9))
    print("model_hd3_dbc = %.2f" % hd3_model)
    print("hd3_dbc = %.2f" % hd3_transistors)
    print("model_hd2_dbc = %.2f" % hd2_model)
    print("hd2_dbc = %.2f" % hd2_transistors)
    print("model_vref_hd2_nv = %.2f" % (vref_model[2] * 1e9))
    print("vref_hd2_nv = %.2f" % (measured["vref_hd2"] * 1e9))
    print("model_vref_hd3_nv = %.3f" % (vref_model[3] * 1e9))
    print("vref_hd3_nv = %.3f" % (measured["vref_hd3"] * 1e9))
    print("model_hd3_two_port_vref_dbc = %.2f" % (20 * np.log10(two_port[3])))
    print("model_hd2_two_port_vref_dbc = %.2f" % (20 * np.log10(two_port[2])))
    print("model_thd_amplitude_na = %.2f" % (peak_amplitude * 1e9))
    print("dr_db = %.2f" % dr_db)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        fail(str(error))
