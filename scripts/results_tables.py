import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow", "fast")


class TableError(Exception):
    pass


# TABLES
# Row: (row name, parameter, conditions, bench, netlist). Figure: (bench.figure, parameter, conditions, unit, netlist).
SPECIFICATION_ROWS = [
    ("hi_range_bottom", "Centre frequency, high range", "ITUNE = 50 nA", "tuning", "extracted"),
    ("hi_range_top", "", "ITUNE = 200 nA", "tuning", "extracted"),
    ("f0_nominal", "", "ITUNE = 100 nA, typical corner", "centre", "extracted"),
    ("lo_range_bottom", "Centre frequency, low range", "ITUNE = 50 nA", "tuning", "extracted"),
    ("lo_range_top", "", "ITUNE = 200 nA", "tuning", "extracted"),
    ("f0_mismatch", "Mismatch of the centre frequency, sigma/mean", "30 samples, typical corner", "centre", "extracted"),
    ("q_at_40k", "Q", "tuned to 40 kHz", "response", "extracted"),
    ("step_decay", "Step decay ratio, late ringing over first cycle", "tuned to 40 kHz, 5 nA step", "response", "extracted"),
    ("passband_gain", "Passband current gain", "5 nA peak at 40 kHz, tuned", "tone", "extracted"),
    ("hd3", "HD3", "5 nA peak at 40 kHz, tuned", "tone", "extracted"),
    ("output_noise", "Output noise current, 32 to 48 kHz", "tuned to 40 kHz, slow corner at 70 C", "noise", "extracted"),
    ("supply_current", "Supply current", "typical corner", "supply", "extracted"),
    ("supply_shift", "Centre-frequency shift, VDD from 1.62 to 1.98 V", "ITUNE = 100 nA", "supply_shift", "extracted"),
    ("loop_margin", "Conveyor loop phase margin, worst", "each conveyor at its filter bias and load, both ranges", "loop", "extracted ccii1 and ccii"),
    ("startup", "Start-up settling", "VDD from 0 V in 10 us", "startup", "extracted"),
    ("model_f0_error", "Model centre-frequency error", "ITUNE = 100 nA, model against transistors", "model", "model and extracted"),
    ("dynamic_range", "Dynamic range at 1% THD", "ITUNE = 100 nA, output at 1% THD over the noise from 32 to 48 kHz", "model", "model"),
]

OWN_ROWS = [
    ("lo_nominal", "Centre frequency, low range", "ITUNE = 100 nA", "tuning", "extracted"),
    ("lo_gain", "Peak current gain, low range", "ITUNE = 100 nA", "tuning", "extracted"),
    ("step_decay_codes", "Step decay ratio, worst of the four Q codes", "tuned to 40 kHz", "response", "extracted"),
    ("lo_decay", "Step decay ratio, low range", "ITUNE = 100 nA", "response", "extracted"),
    ("follow_error", "Y-to-X error of each conveyor", "Y from 0.1 V to VDD - 0.1 V", "follow", "extracted, each conveyor"),
    ("rz1_ratio", "CCII1's Rz over its Rx", "40 kHz", "rz", "extracted ccii1"),
    ("supply_tuned", "Supply current, tuned, worst Q code", "ITUNE tuned to 40 kHz", "supply_tuned", "extracted"),
    ("off_current", "Supply current with EN low", "compliant ITUNE and IREF sources, fast corner", "off", "extracted"),
    ("tank_load", "Capacitance added to T by the cal source and comparator", "40 kHz, CAL low or high", "tank_load", "schematic"),
    ("trim_monotonic", "Trim, smallest step", "every code, in % of the scale", "trim", "schematic"),
    ("trim_monotonic_mismatch", "", "30 samples, typical corner", "trim", "schematic"),
    ("trim_step", "Trim, largest step", "every code, in % of the scale", "trim", "schematic"),
    ("trim_step_mismatch", "", "30 samples, typical corner", "trim", "schematic"),
    ("trim_supply", "Trim, supply current", "ITUNE = 100 nA, code 55, typical corner", "trim", "schematic"),
    ("cal_imbalance", "Cal source, +I_CAL against -I_CAL", "high range", "calsource", "schematic"),
    ("cal_charge", "Cal source, charge into T at one edge", "high range, worst edge", "calsource", "schematic"),
    ("mute_out_peak", "Mute, largest load current at a MUTE edge", "100 kOhm and 1 pF to VMID", "mute", "schematic"),
    ("trim_half_min", "Trim, half step taken away by HALF, least", "every code, in mean steps", "trim", "schematic"),
    ("trim_half_max", "Trim, half step taken away by HALF, largest", "every code, in mean steps", "trim", "schematic"),
    ("lock_error_high", "Lock error, high range", "CLK = 480 kHz, f0 by AC at the locked code", "lock_high", "extracted"),
    ("lock_error_low", "Lock error, low range", "CLK = 120 kHz, f0 by AC at the locked code", "lock_low", "extracted"),
    ("lock_time_high", "Lock time, high range", "EN and START together, to DONE", "lock_high", "extracted"),
    ("lock_time_low", "Lock time, low range", "EN and START together, to DONE", "lock_low", "extracted"),
    ("lock_out_high", "OUT excursion during enable and calibration, high range", "load resistor current, EN to MUTE's release", "lock_high", "extracted"),
    ("lock_out_low", "OUT excursion during enable and calibration, low range", "load resistor current, EN to MUTE's release", "lock_low", "extracted"),
    ("range_switch_high", "RANGE away and back after a high-range lock", "1: DONE low away, back with the code kept", "lock_high", "extracted"),
    ("range_switch_low", "RANGE away and back after a low-range lock", "1: DONE low away, back with the code kept", "lock_low", "extracted"),
    ("cal_shift", "Locked f0 at 2 I_CAL against I_CAL", "high range, typical corner", "lock_cal", "extracted"),
    ("lo_startup", "Start-up settling, low range, with the tuner", "VDD from 0 V in 10 us, CLK = 120 kHz", "lo_startup", "extracted"),
    ("tuner_failures", "Tuner testbench, failed checks", "Icarus, model of the filter's phase", "tuner_tb", "RTL"),
    ("tuner_unknowns", "Tuner reset test, unknown outputs", "Icarus, CLK running and stopped", "tuner_reset", "RTL"),
    ("tuner_setup_slow", "Tuner, setup slack", "routed, slow Liberty, 100 ns clock, 5% derate", "tuner_flow", "routed"),
    ("tuner_hold_slow", "Tuner, hold slack", "routed, slow Liberty", "tuner_flow", "routed"),
    ("tuner_setup_fast", "Tuner, setup slack", "routed, fast Liberty, 100 ns clock, 5% derate", "tuner_flow", "routed"),
    ("tuner_hold_fast", "Tuner, hold slack", "routed, fast Liberty", "tuner_flow", "routed"),
    ("tuner_route_violations", "Tuner, routing violations", "detailed router", "tuner_flow", "routed"),
    ("tuner_drc_violations", "Tuner, DRC violations", "KLayout deck of the kit on the final GDS", "tuner_flow", "routed"),
    ("tuner_antenna_violations", "Tuner, antenna violations", "routed", "tuner_flow", "routed"),
]

# Benches that no corner bears on run once; the run reports their figure at every corner.
SINGLE_RUN_BENCHES = {"tuner_tb", "tuner_reset", "tuner_flow"}

GYRATOR_ROWS = [
    ("gyrator_range_bottom", "Centre frequency of the drawn gyrator", "0.5 x the bias currents", "gyrator", "extracted"),
    ("gyrator_range_top", "", "2 x the bias currents", "gyrator", "extracted"),
]

FIGURES = [
    ("response.itune_na", "ITUNE for 40 kHz", "", "nA", "extracted"),
    ("response.q_code00", "Q, code 00", "tuned to 40 kHz", "", "extracted"),
    ("response.q_code01", "Q, code 01", "tuned to 40 kHz", "", "extracted"),
    ("response.q_code11", "Q, code 11", "tuned to 40 kHz", "", "extracted"),
    ("response.q_2x_itune", "Q at twice the tuned ITUNE", "default code", "", "extracted"),
    ("loop.pm_1pf_deg", "Loop phase margin with 1 pF alone at X, worst", "", "deg", "extracted ccii1 and ccii"),
    ("startup.out_peak_na", "Largest output excursion after power-up", "VDD from 0 V in 10 us", "nA", "extracted"),
    ("startup.out_settle_us", "Output within 1 nA of its final value after power-up", "VDD from 0 V in 10 us", "us", "extracted"),
    ("trim.scale_min", "Trim scale at code 0", "ITUNE = 100 nA", "", "schematic"),
    ("trim.scale_max", "Trim scale at code 127", "ITUNE = 100 nA", "", "schematic"),
    ("trim.unity_code", "Trim code nearest a scale of 1", "ITUNE = 100 nA", "", "schematic"),
    ("trim.trim_settle_us", "Trim settling after EN rises, to 0.5%", "ITUNE = 100 nA, code 55", "us", "schematic"),
    ("calsource.i_plus_na", "I_CAL", "high range", "nA", "schematic"),
    ("calsource.i_plus_lo_na", "", "low range", "nA", "schematic"),
    ("lock_high.code_locked", "Locked trim code, high range", "CLK = 480 kHz", "", "extracted"),
    ("lock_low.code_locked", "Locked trim code, low range", "CLK = 120 kHz", "", "extracted"),
    ("lock_high.f0_khz", "Centre frequency at the locked code, high range", "AC, HALF released", "kHz", "extracted"),
    ("lock_low.f0_khz", "Centre frequency at the locked code, low range", "AC, HALF released", "kHz", "extracted"),
    ("lock_high.out_spike_na", "OUT ammeter peak during enable and calibration, high range", "nanosecond spikes into the 1 pF load", "nA", "extracted"),
    ("lock_low.out_spike_na", "OUT ammeter peak during enable and calibration, low range", "nanosecond spikes into the 1 pF load", "nA", "extracted"),
    ("lock_cal.f0_cal_khz", "Centre frequency locked at I_CAL", "high range, typical corner", "kHz", "extracted", ("typical",)),
    ("lock_cal.f0_cal2_khz", "Centre frequency locked at 2 I_CAL", "high range, typical corner", "kHz", "extracted", ("typical",)),
    ("tuner_flow.registers", "Tuner, flip-flops", "routed", "", "routed", ("typical",)),
    ("tuner_flow.leakage_typical_nw", "Tuner leakage, Liberty", "tt, 25 C, 1.80 V", "nW", "routed", ("typical",)),
    ("tuner_flow.leakage_fast_nw", "Tuner leakage, Liberty", "ff, 100 C, 1.95 V", "nW", "routed", ("typical",)),
]


# READING
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError("%s: not a number: %r" % (where, text))
    if not math.isfinite(value):
        raise TableError("%s: not finite: %r" % (where, text))
    return value


def read_values(path):
    """Row values of one run: {row: {where: value}}, with the row's unit."""
    path = Path(path)
    if not path.is_file():
        raise TableError("missing %s" % path)
    rows, units = {}, {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise TableError("%s: unexpected header %s" % (path, header))
        for number_of_line, fields in enumerate(reader, start=2):
            if len(fields) < 4:
                raise TableError("%s line %d: %d fields" % (path, number_of_line, len(fields)))
            row, where, value, unit = fields[:4]
            rows.setdefault(row, {})[where] = number(value, "%s line %d" % (path, number_of_line))
            units[row] = unit
    if not rows:
        raise TableError("%s holds no row" % path)
    return rows, units


def read_figure(run, bench, name, corner):
    """A figure that no row judges, from the bench's log of that corner in the same run."""
    folder = Path(run) / "spec" / bench / corner
    logs = [folder / "run.log", folder / "command.log"]
    log = next((path for path in logs if path.is_file()), None)
    if log is None:
        raise TableError("no log of %s at %s in %s" % (bench, corner, run))
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*%s\s*=\s*(\S+)\s*" % re.escape(name), line)
        if match:
            found = number(match[1], "%s: %s" % (log, name))
    if found is None:
        raise TableError("%s prints no %s" % (log, name))
    return found


def read_limits(paths):
    """Each row's limit text and stretch flag from the configurations' TOML files."""
    limits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError("missing %s" % path)
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            if low is not None and high is not None:
                text = "%s to %s" % (plain(low), plain(high))
            elif low is not None:
                text = "at least %s" % plain(low)
            elif high is not None:
                text = "at most %s" % plain(high)
            else:
                raise TableError("row %s in %s has no limit" % (spec["name"], path))
            limits[spec["name"]] = (text, bool(spec.get("stretch")), low, high)
    return limits


# FORMATTING
def plain(value):
    return ("%g" % value)


def shown(value):
    if value is None:
        return ""
    size = abs(value)
    if size >= 100:
        return "%.0f" % value
    if size >= 10:
        return "%.1f" % value
    if size >= 1:
        return "%.2f" % value
    return "%.3g" % value


def worst(values, low, high):
    """The value nearest to failing its limit: the least against a min, the greatest against a max."""
    if low is not None and high is None:
        return min(values)
    if high is not None and low is None:
        return max(values)
    middle = (low + high) / 2
    return max(values, key=lambda value: abs(value - middle))


def per_corner(values, low=None, high=None):
    """Value at each corner from a row's {where: value}. Other wheres (temp=70.0, a statistic) go to their
    corner, and the samples of one corner to the worst of them."""
    found, samples = {}, {}
    for where, value in values.items():
        corner = where.split()[0].rstrip(",")
        if corner not in CORNERS:
            raise TableError("unknown corner in %r" % where)
        if re.search(r"\bsample \d+$", where):
            samples.setdefault(corner, []).append(value)
            continue
        if corner in found:
            raise TableError("two values at %s" % corner)
        found[corner] = value
    for corner, sampled in samples.items():
        if corner in found:
            raise TableError("both samples and a single value at %s" % corner)
        if low is None and high is None:
            raise TableError("samples at %s but no limit to pick the worst by" % corner)
        found[corner] = worst(sampled, low, high)
    return found


def spread(corners):
    values = [corners[corner] for corner in CORNERS if corner in corners]
    if len(values) == 1:
        return None, values[0], None
    return min(values), corners.get("typical"), max(values)


def row_table(rows, units, limits, definition, columns):
    lines = []
    for name, parameter, conditions, bench, netlist in definition:
        if name not in rows:
            raise TableError("the run has no row %s" % name)
        if name not in limits:
            raise TableError("no limit for row %s" % name)
        limit, stretch, low, high = limits[name]
        corners = per_corner(rows[name], low, high)
        if bench in SINGLE_RUN_BENCHES:
            corners = {"typical": corners["typical"]}
        label = parameter + (" (stretch)" if stretch and parameter else "")
        if columns == "corners":
            cells = [label, conditions, limit] + [shown(corners.get(corner)) for corner in CORNERS]
            lines.append("| %s |" % " | ".join(cells + [units[name], bench, netlist]))
        else:
            low, typical, high = spread(corners)
            cells = [label, conditions, limit, shown(low), shown(typical), shown(high), units[name], bench, netlist]
            lines.append("| %s |" % " | ".join(cells))
    return lines


def figure_table(run, columns):
    lines = []
    for figure, parameter, conditions, unit, netlist, *only in FIGURES:
        bench, name = figure.split(".")
        # A bench that no corner bears on runs once, in the folder of the typical corner.
        corners = {corner: read_figure(run, bench, name, corner) for corner in (only[0] if only else CORNERS)}
        if columns == "corners":
            cells = [parameter, conditions] + [shown(corners.get(corner)) for corner in CORNERS] + [unit, bench, netlist]
        else:
            low, typical, high = spread(corners)
            cells = [parameter, conditions, shown(low), shown(typical), shown(high), unit, bench, netlist]
        lines.append("| %s |" % " | ".join(cells))
    return lines


ROW_HEADER = {
    "corners": ["| Parameter | Conditions | Limit | Typical | Slow | Fast | Unit | Bench | Netlist |",
                "|---|---|---|---|---|---|---|---|---|"],
    "spread": ["| Parameter | Conditions | Limit | Min | Typ | Max | Unit | Bench | Netlist |",
               "|---|---|---|---|---|---|---|---|---|"],
}
FIGURE_HEADER = {
    "corners": ["| Parameter | Conditions | Typical | Slow | Fast | Unit | Bench | Netlist |",
                "|---|---|---|---|---|---|---|---|"],
    "spread": ["| Parameter | Conditions | Min | Typ | Max | Unit | Bench | Netlist |",
               "|---|---|---|---|---|---|---|---|"],
}


def tables(run, gyrator_run, limits, source, columns):
    rows, units = read_values(Path(run) / "spec" / "values.csv")
    gyrator_rows, gyrator_units = read_values(Path(gyrator_run) / "spec" / "values.csv")
    note = ("Written by scripts/results_tables.py (`make tables`) from `signoff run signoff/bandpass.toml` "
            "and `signoff run signoff/gyrator.toml` on %s." % source)
    lines = [note, "", "Rows of the specification:", ""] + ROW_HEADER[columns]
    lines += row_table(rows, units, limits, SPECIFICATION_ROWS, columns)
    lines += ["", "Rows of our own:", ""] + ROW_HEADER[columns]
    lines += row_table(rows, units, limits, OWN_ROWS, columns)
    lines += ["", "The drawn gyrator alone:", ""] + ROW_HEADER[columns]
    lines += row_table(gyrator_rows, gyrator_units, limits, GYRATOR_ROWS, columns)
    lines += ["", "Figures that no row judges, from the same runs' logs:", ""] + FIGURE_HEADER[columns]
    lines += figure_table(run, columns)
    return lines


# WRITING
BEGIN = "<!-- results tables: begin -->"
END = "<!-- results tables: end -->"


def replace_between(path, lines):
    path = Path(path)
    if not path.is_file():
        raise TableError("missing %s" % path)
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("%s needs one %s and one %s, in that order" % (path, BEGIN, END))
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="folder of signoff run signoff/bandpass.toml")
    parser.add_argument("--gyrator-run", required=True, help="folder of signoff run signoff/gyrator.toml")
    parser.add_argument("--limits", nargs="+", required=True, help="configuration files holding the rows")
    parser.add_argument("--source", required=True, help="commit of the runs")
    parser.add_argument("--readme", required=True)
    parser.add_argument("--datasheet", required=True)
    options = parser.parse_args(argv)
    try:
        limits = read_limits(options.limits)
        readme = tables(options.run, options.gyrator_run, limits, options.source, "corners")
        datasheet = tables(options.run, options.gyrator_run, limits, options.source, "spread")
        replace_between(options.readme, readme)
        replace_between(options.datasheet, datasheet)
    except TableError as error:
        print("results_tables: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
