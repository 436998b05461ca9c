import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.conveyor import Conveyor, admittance_from_drives  # noqa: E402
from model.data import (ModelError, element_value, mim_instances, read_subckt, read_table,  # noqa: E402
                        wiring_capacitance)
from model.filter import MID, REF, A, T, Filter  # noqa: E402
from model.measure import band_rms, centre_and_q, harmonics  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")

FIXTURE = ROOT / "benches" / "fixture.inc"
SUPPLIES = ROOT / "benches" / "supplies.inc"
BANDPASS = ROOT / "cells" / "bandpass.spice"

# Each conveyor's cell and its nodes in the filter (Y, X, Z), as named in the whole-filter deck.
CONVEYORS = {
    "ccii1": ("ccii1", "vref", "in", "a"),
    "ccii2": ("ccii", "a", "vmid", "in"),
    "ccii3": ("ccii", "vref", "in", "out"),
}
BIAS_PINS = {"ccii1": "IB1", "ccii2": "IB2", "ccii3": "IB3"}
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
        "save i(vout)",
        "* As the tone bench: 1/400 of a period, 40 periods to settle, the last 10 analysed.",
        "option reltol=1e-5",
        "tran %.6g %.6g %.6g %.6g" % (period / 400, 50 * period, 40 * period, period / 400),
        "linearize i(vout)",
        "let iout = i(vout)",
        "wrdata filter_tone.data iout",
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
        "VRANGE RANGEDRV 0 {vdd}",
        "RRANGE RANGEDRV RANGE 1k",
        "VQ1 Q1DRV 0 {vdd}",
        "RQ1 Q1DRV Q1 1k",
        "VQ0 Q0DRV 0 0",
        "RQ0 Q0DRV Q0 1k",
        "XBIAS VDD 0 VMID IREF ITUNE RANGE Q1 Q0 IB1 IB2 IB3 VREF bias",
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
    tone = read_table(RUN / "filter_tone.data", ["time", "iout"], least_rows=4000)
    tone_harmonics = harmonics(tone["time"], tone["iout"], f0, (1, 2, 3))
    return {
        "frequencies": ac["frequency"],
        "f0": f0,
        "q": q,
        "noise": noise,
        "hd2_dbc": 20 * np.log10(tone_harmonics[2] / tone_harmonics[1]),
        "hd3_dbc": 20 * np.log10(tone_harmonics[3] / tone_harmonics[1]),
    }


# BLOCKS
def characterise(operating):
    gyrator = read_subckt(NETLIST, "gyrator")
    c1_plates = mim_instances(gyrator, "a")
    c2_plates = mim_instances(read_subckt(BANDPASS, "bandpass"), "IN")
    simulate("capacitors", capacitor_deck(operating, c1_plates, c2_plates))
    simulate("conveyors", conveyor_deck(operating))


def build_model(temperature):
    """The model from the block simulations in the run folder."""
    gyrator = read_subckt(NETLIST, "gyrator")
    leaves = (read_subckt(NETLIST, "ccii1"), read_subckt(NETLIST, "ccii"))
    capacitors = read_table(RUN / "capacitors.data", ["frequency", "c1", "c2"], least_rows=3)
    bias_frequencies, bias_admittance, bias_noise_frequencies, bias_noise = read_bias()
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
    )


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
    characterise(operating_point())
    report(build_model(temperature), measured)


def report(model, measured):
    f0_transistors, q_transistors, noise_transistors = measured["f0"], measured["q"], measured["noise"]
    hd2_transistors, hd3_transistors = measured["hd2_dbc"], measured["hd3_dbc"]

    f0_model, q_model = model.centre_and_q(measured["frequencies"])
    noise_frequencies = np.linspace(*BAND, 321)
    noise_model = model.output_noise(noise_frequencies)
    tone_model = model.distortion(TONE_AMPLITUDE, f0_model)
    hd2_model = 20 * np.log10(tone_model[2])
    hd3_model = 20 * np.log10(tone_model[3])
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
    print("model_thd_amplitude_na = %.2f" % (peak_amplitude * 1e9))
    print("dr_db = %.2f" % dr_db)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        fail(str(error))
