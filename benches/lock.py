import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
HEADER = os.environ.get("SIGNOFF_HEADER", "")
SUPPLY = float(os.environ.get("SIGNOFF_VDD", "nan"))
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BANDPASS = ROOT / "cells" / "bandpass.spice"
FIXTURE = ROOT / "benches" / "fixture.inc"
TUNER = ROOT / "rtl" / "tuner.sv"
BENCH_LOGIC = ROOT / "tb" / "lock_bench.sv"

CENTRE = {"high": 40e3, "low": 10e3}              # CLK/12, Hz
AC_GRID = {"high": "dec 400 10k 160k", "low": "dec 400 2.5k 40k"}
SETTLE_PERIODS = {"high": 27, "low": 8}           # the tuner's settling counts
LOCK_LIMIT = 200                                  # drive periods from EN to DONE

# Ports of the tuner's bench wrapper in declaration order, as d_cosim maps its vectors. The wrapper
# holds the RANGE sequence too, since Icarus runs one simulation for each ngspice process.
TUNER_INPUTS = ["CLK", "RST_N", "EN", "START", "DECISION"]
TUNER_OUTPUTS = ["T6", "T5", "T4", "T3", "T2", "T1", "T0", "HALF", "BIAS_RANGE", "DRVP", "DRVN", "STROBE",
                 "AZ", "CAL", "MUTE", "DONE", "ERROR"]
# Filter pins that the tuner drives, and the pins of the bench's own sources that it replaces
DRIVEN_PINS = {"RANGE", "EN", "MUTE", "CAL", "DRVP", "DRVN", "AZ", "STROBE", "HALF",
               "T6", "T5", "T4", "T3", "T2", "T1", "T0"}
CODE_BITS = ["T6", "T5", "T4", "T3", "T2", "T1", "T0"]


def fail(message):
    print("lock: " + message, file=sys.stderr)
    sys.exit(1)


def expanded(path):
    """The lines of an include file with its own includes written out in place."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += expanded(path.parent / words[1])
        else:
            lines.append(line)
    return lines


# COMPLIANT REFERENCE SOURCES
# A pfet mirror on the bench's own supply stands in for each ideal reference of the fixture, so
# that the pins opened while EN is low stay within the supply.
REFERENCES = {"IIREF": "IREF", "IITUNE": "ITUNE"}
COMPLIANT = [
    "VBENCH VBENCH 0 {vdd}",
    "IREFBENCH REFDIODE 0 100n",
    "XMREFD REFDIODE REFDIODE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "XMREFO IREF REFDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "ITUNEBENCH TUNEDIODE 0 100n",
    "XMTUNED TUNEDIODE TUNEDIODE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "XMTUNEO ITUNE TUNEDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
]


FIXTURE_PARAMS = {}                               # .param defaults that the command line sets


def loop_fixture(driven):
    """The fixture of every filter bench with compliant references, less the driven pins' sources."""
    kept = []
    for line in expanded(FIXTURE):
        words = line.split()
        if words and words[0].upper() in REFERENCES:
            continue
        if len(words) >= 3 and words[0][:1].upper() in "VR":
            nets = {words[1].upper(), words[2].upper()}
            if any(net == pin or net == pin + "DRV" for net in nets for pin in driven):
                continue
        kept.append(line)
    found = {line.split()[0].upper() for line in expanded(FIXTURE) if line.split()}
    if not set(REFERENCES) <= found:
        fail("the fixture has no %s" % ", ".join(sorted(set(REFERENCES) - found)))
    kept = with_params(kept, **FIXTURE_PARAMS) if FIXTURE_PARAMS else kept
    return kept + COMPLIANT


def with_params(lines, **values):
    """Lines with the named .param defaults replaced."""
    out, seen = [], set()
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in values.items():
                line, count = re.subn(r"\b%s=\S+" % name, "%s=%s" % (name, value), line)
                seen |= {name} if count else set()
        out.append(line)
    if seen != set(values):
        fail("no .param default for %s" % ", ".join(sorted(set(values) - seen)))
    return out


def kit_inverter():
    text = KIT_CELLS.read_text()
    found = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", text, re.M | re.S)
    if not found:
        fail("no sky130_fd_sc_hd__inv_1 in %s" % KIT_CELLS)
    return found.group(0)


def doubled_cal_netlist():
    """The cells with the bias block's I_CAL leg in two copies, so the cal source runs at 2 I_CAL."""
    lines = Path(NETLIST).read_text().splitlines()
    out, inside, copies = [], False, 0
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "bias"
        if words and words[0].lower() == ".ends":
            inside = False
        out.append(line)
        if inside and words and words[0].upper() in ("XMKB", "XMKC"):
            nets = words[1:5]
            if words[0].upper() == "XMKC":
                nets[2] = "KCBOT2"
            else:
                nets[0] = "KCBOT2"
            out.append(" ".join([words[0] + "2"] + nets + words[5:]))
            copies += 1
    if copies != 2:
        fail("expected XMKB and XMKC in the bias block, found %d" % copies)
    path = RUN / "cells_cal2.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def run_ngspice(name, lines):
    deck = RUN / (name + ".sp")
    deck.write_text("\n".join(lines) + "\n")
    log = RUN / (name + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=RUN, stdout=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.is_file() else ""
    # Measure and print lines of vectors whose names begin with "error" are results, not errors.
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") and not re.match(r"[\w.]+\s*=", line)]
    if result.returncode != 0 or errors:
        fail("ngspice failed on %s: %s" % (deck, errors[0].strip() if errors else "exit %d" % result.returncode))
    if "Transient op finished" in text:
        fail("%s: the operating point failed and fell back to a transient one" % deck)
    return text


def figures(text, names):
    found = {}
    for name in names:
        match = re.findall(r"^%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text, re.M)
        if not match:
            fail("no figure %s in the log" % name)
        found[name] = float(match[-1])
    return found


# TUNER AND ITS INVERTERS
CLOCK_EDGE = 50e-9
OUTPUT_NETS = {"BIAS_RANGE": "RANGE", "DONE": "TUNER_DONE", "ERROR": "TUNER_ERROR"}


def clock_lines(band, reset_cycles=3):
    clock = 1 / (12 * CENTRE[band])
    edge = CLOCK_EDGE
    return [
        "VCLK CLK 0 pulse(0 {vdd} %.9g %g %g %.9g %.9g)" % (clock / 2, edge, edge, clock / 2 - edge, clock),
        "* RST_N is held over a few CLK edges, since its release passes through the tuner's synchroniser.",
        "VRST RST_N 0 pwl(0 0 %.9g 0 %.9g {vdd})" % (reset_cycles * clock, reset_cycles * clock + edge),
    ]


def tuner_lines():
    digital_in = ["d_%s" % name.lower() for name in TUNER_INPUTS]
    digital_out = ["d_%s" % name.lower() for name in TUNER_OUTPUTS]
    inverted = ["n_%s" % name.lower() for name in TUNER_OUTPUTS]
    lines = [
        "* TUNER",
        "ainputs [CLK RST_N EN START DECISION] [%s] to_logic" % " ".join(digital_in),
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)",
        "atuner [%s] [%s d_range_request d_finished] tuner_rtl" % (" ".join(digital_in), " ".join(digital_out)),
        ".model tuner_rtl d_cosim simulation=\"ivlng\" sim_args=[\"tuner\"]",
        "* The bridge inverts, and a kit inverter drives each pin with real edges.",
        "aoutputs [%s] [%s] to_analog_inverted" % (" ".join(digital_out), " ".join(inverted)),
        ".model to_analog_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=1n t_fall=1n)",
    ]
    for name, net in zip(TUNER_OUTPUTS, inverted):
        pin = OUTPUT_NETS.get(name, name)
        lines.append("XINV_%s %s 0 0 VDIG VDIG %s sky130_fd_sc_hd__inv_1" % (name, net, pin))
    return lines + [
        "CDONE TUNER_DONE 0 2f",
        "CERROR TUNER_ERROR 0 2f",
        "asequence [d_range_request d_finished] [RANGE_REQUEST FINISHED] to_analog",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)",
    ]


# WHOLE LOOP
def loop_deck(band, netlist, tag="", switch=True):
    period = 1 / CENTRE[band]
    clock = period / 12
    en_time = 0.4 * period
    stop_time = en_time + (LOCK_LIMIT + 10 + SETTLE_PERIODS[band]) * period
    lines = [
        "* Whole loop, %s range: the tuner through d_cosim, every analog block as transistors" % band,
        ".include %s" % HEADER,
        ".include %s" % netlist,
        ".include %s" % BANDPASS,
        ".include kit_cells.spice",
        "",
        "* FILTER, SUPPLIES AND STATIC PINS",
    ] + loop_fixture(DRIVEN_PINS) + [
        "",
        "* SYSTEM INPUTS",
        "* EN and START rise together. The logic moves RANGE to the other range after the first DONE",
        "* and back, and the run ends once DONE has returned.",
    ] + clock_lines(band) + [
        "VEN ENDRV 0 pwl(0 0 %.9g 0 %.9g {vdd})" % (en_time, en_time + CLOCK_EDGE),
        "REN ENDRV EN 1k",
        "VSTART START 0 pwl(0 0 %.9g 0 %.9g {vdd})" % (en_time, en_time + CLOCK_EDGE),
        "",
    ] + tuner_lines() + [
        "VDIG VDIG 0 {vdd}",
        "",
        "* Gear at a quarter of a CLK period put the simulated tank's phase zero 0.45% above the AC",
        "* centre (a sine drive, no tuner); trapezoidal integration at a sixth of a CLK period is within",
        "* 0.07% of it at the same number of time points.",
        ".option method=trap klu",
        ".control",
        "* XSPICE would lower trtol to 1, which triples the time points; the filter benches run at 7.",
        "set xtrtol=7",
        "let half = %g" % (SUPPLY / 2),
        "save v(in) v(en) v(tuner_done) v(tuner_error) v(mute) v(range_request) v(finished) v(outload) v(vmid) i(vout) %s" % " ".join("v(%s)" % b for b in CODE_BITS),
        "stop when v(finished) gt %g" % (SUPPLY / 2),
        "tran %.6g %.9g 0 %.6g" % (clock / 8, stop_time, clock / 6),
        "let last = length(time) - 1",
        "let end_time = time[last]",
        "let code = 0",
    ]
    for weight, bit in zip((64, 32, 16, 8, 4, 2, 1), CODE_BITS):
        lines.append("let code = code + %d*(v(%s) gt half)" % (weight, bit))
    lines += [
        "meas tran en_rise when v(en)=$&half rise=1",
        "meas tran done_rise when v(tuner_done)=$&half rise=1",
        "let lock_periods = (done_rise - en_rise)*%.9g" % CENTRE[band],
        "* The window ends where MUTE starts to fall, at the clock edge that raises DONE.",
        "let mute_edge = %g" % (0.95 * SUPPLY),
        "meas tran mute_release when v(mute)=$&mute_edge fall=1 td=$&en_rise",
        "* As the mute bench: the excursion is the load resistor's current, and the ammeter's own peak,",
        "* which holds the nanosecond spikes into the 1 pF, is printed beside it.",
        "let iload = abs(v(outload) - v(vmid))/100k",
        "meas tran out_peak max iload from=$&en_rise to=$&mute_release",
        "let out_excursion_na = 1e9*out_peak",
        "let iout = abs(i(vout))",
        "meas tran spike_peak max iout from=$&en_rise to=$&mute_release",
        "let out_spike_na = 1e9*spike_peak",
        "let release_to = mute_release + %.9g" % clock,
        "meas tran release_charge integ i(vout) from=$&mute_release to=$&release_to",
        "let release_charge_fc = 1e15*release_charge",
        "let after_done = done_rise + %.9g" % (clock * 3),
        "meas tran code_locked find code at=$&after_done",
        "meas tran rail_locked find v(tuner_error) at=$&after_done",
        "let rail_flag = rail_locked gt half",
    ]
    if switch:
        lines += [
            "* DONE must fall while the uncalibrated range is selected and come back with the code kept.",
            "meas tran range_away when v(range_request)=$&half cross=1 td=$&done_rise",
            "meas tran range_back when v(range_request)=$&half cross=2 td=$&done_rise",
            "let away_from = range_away + %.9g" % (6 * clock),
            "meas tran done_away max v(tuner_done) from=$&away_from to=$&range_back",
            "let done_end = v(tuner_done)[last]",
            "let code_end = code[last]",
            "let finished = (end_time lt %.9g)" % (stop_time * 0.999),
            "let range_switch_ok = finished*(done_away lt half)*(done_end gt half)*(code_end eq code_locked)",
            "print range_switch_ok code_end",
        ]
    lines += [
        "print lock_periods out_excursion_na out_spike_na release_charge_fc code_locked rail_flag",
        "wrdata lock_wave%s.data v(in) code v(mute)" % tag,
        ".endc",
        ".end",
    ]
    return lines


# LOW RANGE POWER-UP
def startup_deck():
    """The start-up bench's power-up in the low range, with the tuner holding the bias high first."""
    band = "low"
    stop_time = 3e-3
    fixture = with_params(loop_fixture(DRIVEN_PINS - {"EN"}), vdd_start="0", en_start="0", logic_edge="10u")
    lines = [
        "* Power-up settling, low range, with the tuner",
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        ".include %s" % BANDPASS,
        ".include kit_cells.spice",
        "",
        "* FILTER, SUPPLIES AND STATIC PINS",
        "* VDD and EN ramp from 0 V together, as in the start-up bench.",
    ] + fixture + [
        "",
        "* SYSTEM INPUTS",
    ] + clock_lines(band) + [
        "VSTART START 0 0",
        "",
    ] + tuner_lines() + [
        "VDIG VDIG 0 dc {vdd} pwl(0 0 10u {vdd})",
        "",
        ".option method=gear klu",
        ".control",
        "set xtrtol=7",
        "save v(xdut.xgyrator.a) v(in) vdd#branch v(range) v(mute)",
        "tran 0.5u %g 0 0.5u uic" % stop_time,
        "",
        "* SETTLING",
        "* As the start-up bench: final values over the last 100 us, bands of 2 mV and 2%.",
        "let idd = -i(vdd)",
        "meas tran a_final avg v(xdut.xgyrator.a) from=2.9m to=3m",
        "meas tran in_final avg v(in) from=2.9m to=3m",
        "meas tran idd_final avg idd from=2.9m to=3m",
        "let a_error = abs(v(xdut.xgyrator.a) - a_final)/2m",
        "let in_error = abs(v(in) - in_final)/2m",
        "let idd_error = abs(idd - idd_final)/(0.02*idd_final)",
        "meas tran a_settle when a_error=1 fall=last",
        "meas tran in_settle when in_error=1 fall=last",
        "meas tran idd_settle when idd_error=1 fall=last",
        "let settle_us = 1e6*max(max(a_settle, in_settle), idd_settle)",
        "let half = %g" % (SUPPLY / 2),
        "meas tran range_fall when v(range)=$&half fall=1",
        "meas tran mute_fall when v(mute)=$&half fall=1",
        "let range_fall_us = 1e6*range_fall",
        "let mute_fall_us = 1e6*mute_fall",
        "print settle_us range_fall_us mute_fall_us",
        ".endc",
        ".end",
    ]
    return lines


# CENTRE AT THE LOCKED CODE
def ac_deck(band, netlist, code):
    return [
        "* Centre frequency at the locked code, %s range, half step released" % band,
        ".include %s" % HEADER,
        ".include %s" % netlist,
        ".include %s" % BANDPASS,
    ] + with_params(loop_fixture(set()), trim_code=str(code), range_level="{vdd}" if band == "high" else "0") + [
        "IIN VMID IN dc 0 ac 1",
        ".control",
        "ac %s" % AC_GRID[band],
        "let gain = mag(i(vout))",
        "let slope = deriv(gain)",
        "meas ac f0 when slope=0 fall=1",
        "print f0",
        ".endc",
        ".end",
    ]


def compile_logic(name, bench, *options):
    command = ["iverilog", "-g2012", "-s", "lock_bench", *options, "-o", str(RUN / name), str(TUNER), str(bench)]
    if subprocess.run(command).returncode != 0:
        fail("iverilog failed on %s" % bench)


def lock(band, netlist, tag="", switch=True):
    text = run_ngspice("loop_%s%s" % (band, tag), loop_deck(band, netlist, tag, switch))
    found = figures(text, ["lock_periods", "out_excursion_na", "out_spike_na", "release_charge_fc", "code_locked", "rail_flag"]
                    + (["range_switch_ok"] if switch else []))
    code = int(round(found["code_locked"]))
    text = run_ngspice("centre_%s%s" % (band, tag), ac_deck(band, netlist, code))
    f0 = figures(text, ["f0"])["f0"]
    found["f0_khz"] = f0 / 1e3
    found["lock_error_pct"] = 100 * abs(f0 - CENTRE[band]) / CENTRE[band]
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("band", choices=["high", "low", "cal", "startup"])
    parser.add_argument("--q-code", type=int, choices=range(4), help="Q1 Q0 as a number, default the fixture's")
    parser.add_argument("--centre-khz", type=float, help="CLK/12 in kHz, default 40 or 10 by range")
    args = parser.parse_args()
    if args.q_code is not None:
        FIXTURE_PARAMS.update(q1_level="{vdd}" if args.q_code & 2 else "0", q0_level="{vdd}" if args.q_code & 1 else "0")
    if args.centre_khz is not None:
        band = "low" if args.band == "low" else "high"
        CENTRE[band] = 1e3 * args.centre_khz
    if not HEADER or not NETLIST or SUPPLY != SUPPLY:
        fail("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    (RUN / "kit_cells.spice").write_text(kit_inverter() + "\n")

    if args.band == "startup":
        compile_logic("tuner", BENCH_LOGIC, "-Plock_bench.START_RANGE=0")
        text = run_ngspice("startup_low", startup_deck())
        for name, value in figures(text, ["settle_us", "range_fall_us", "mute_fall_us"]).items():
            print("%s = %.6g" % (name, value))
        return

    compile_logic("tuner", BENCH_LOGIC, "-Plock_bench.START_RANGE=%d" % (args.band != "low"),
                  "-Plock_bench.SWITCH=%d" % (args.band != "cal"))
    if args.band == "cal":
        # The two loops run side by side, one ngspice thread each.
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(lock, "high", NETLIST, "", False),
                    pool.submit(lock, "high", str(doubled_cal_netlist()), "_cal2", False)]
            single, double = [run.result() for run in runs]
        shift = 100 * abs(double["f0_khz"] / single["f0_khz"] - 1)
        print("f0_cal_khz = %.6g" % single["f0_khz"])
        print("f0_cal2_khz = %.6g" % double["f0_khz"])
        print("code_cal = %d" % single["code_locked"])
        print("code_cal2 = %d" % double["code_locked"])
        print("cal_shift_pct = %.4g" % shift)
        return

    found = lock(args.band, NETLIST)
    for name in ("lock_error_pct", "lock_periods", "out_excursion_na", "out_spike_na", "release_charge_fc", "f0_khz"):
        print("%s = %.6g" % (name, found[name]))
    for name in ("code_locked", "rail_flag", "range_switch_ok"):
        print("%s = %d" % (name, round(found[name])))


if __name__ == "__main__":
    main()
