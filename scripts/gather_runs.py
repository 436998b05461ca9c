#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STATUS = re.compile(r"^row (\w+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
CLOSING = re.compile(r"^Not a sign-off\. (?:Schematic of (.+?)|Configured netlists|Extracted netlists); runs in ")

# CROSSING TABLE
COLUMNS = (  # heading, bench, figure, format
    ("f0 (kHz)", "centre", "f0_khz", ".4g"),
    ("Q 00", "response", "q_code00", ".3g"),
    ("Q 01", "response", "q_code01", ".3g"),
    ("Q 10", "response", "q_code10", ".3g"),
    ("Q 11", "response", "q_code11", ".3g"),
    ("Decay, high", "response", "decay_ratio", ".2g"),
    ("Decay, worst code", "response", "decay_worst", ".2g"),
    ("Decay, low", "response", "lo_decay_ratio", ".2g"),
    ("Follow error (mV)", "follow", "error_mv", ".3g"),
    ("Rz1/Rx1", "rz", "rz_ratio", ".3g"),
    ("Gyrator bottom (kHz)", "gyrator", "bottom_khz", ".3g"),
    ("Gyrator top (kHz)", "gyrator", "top_khz", ".3g"),
)
# f0_nominal holds at typical alone, so its verdict at a crossing is left out.
ROWS = {
    "response": ("q_at_40k", "step_decay", "step_decay_codes", "lo_decay"),
    "follow": ("follow_error",),
    "rz": ("rz1_ratio",),
    "gyrator": ("gyrator_range_bottom", "gyrator_range_top"),
}
BENCHES = ("centre", "response", "follow", "rz", "gyrator")

# MISMATCH TABLE
SAMPLED = (  # heading, bench, figure, format
    ("f0 (kHz)", "centre", "f0_khz", ".4g"),
    ("Q, default code", "response", "q", ".3g"),
)


# SIGNOFF OUTPUT
@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    schematic: list = field(default_factory=list)
    fault: str = ""


def read_summary(text):
    """Single figures of one summary line, or None where the line reports a failed run."""
    figures = {}
    for word in re.sub(r" and \d+ more$", "", text).split(", "):
        match = re.fullmatch(r"(\w+)=([^\s(]+)(?:\(sigma [^\s)]+\))?", word)
        if not match:
            return None
        if re.fullmatch(NUMBER, match[2]):
            figures[match[1]] = float(match[2])
    return figures


def read_run(path, bench, corner):
    """What one `signoff sim` call printed for one bench at one corner."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        return Run(fault=f"no output ({error.strerror})")
    label = f"{bench} {corner}: "
    summaries = [line[len(label):] for line in lines if line.startswith(label)]
    closings = [match for match in map(CLOSING.match, lines) if match]
    if len(summaries) != 1 or len(closings) != 1:
        last = lines[-1] if lines else "nothing"
        return Run(fault=f"no summary of {bench} at {corner}; the output ends with: {last}")
    figures = read_summary(summaries[0])
    if figures is None:
        return Run(fault=summaries[0])
    run = Run(figures=figures)
    for match in map(STATUS.match, lines):
        if match:
            run.verdicts[match[1]] = (match[2], match[3])
    if closings[0][1]:
        run.schematic = closings[0][1].split(", ")
    return run


def has_bench(config, name):
    path = Path(config)
    if not path.is_file():
        return False
    with open(path, "rb") as handle:
        return any(bench.get("name") == name for bench in tomllib.load(handle).get("bench", []))


# CROSSINGS
def crossing_cells(runs):
    """Figure cells, the row verdict cell, the schematic cell and the number of problems of one crossing."""
    problems = 0
    cells = []
    for _, bench, figure, spec in COLUMNS:
        if bench not in runs:
            cells.append("not run")
        elif figure in runs[bench].figures and math.isfinite(runs[bench].figures[figure]):
            cells.append(format(runs[bench].figures[figure], spec))
        else:
            cells.append("failed")
            problems += 1
    met, other = 0, []
    for bench, rows in ROWS.items():
        if bench not in runs:
            continue
        for row in rows:
            status = runs[bench].verdicts.get(row, ("failed",))[0]
            if runs[bench].fault or status not in ("met", "missed"):
                status = "failed"
            if status == "met":
                met += 1
            else:
                other.append(f"{row} {status}")
                problems += 1
    verdict = ", ".join(other + [f"{met} met"]) if other else f"all {met} met"
    schematic = sorted({cell for run in runs.values() if not run.fault for cell in run.schematic})
    return cells, verdict, ", ".join(schematic) or "none", problems


def crossings(folder, corners_path, gyrator_config, source):
    with open(corners_path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    gyrator = has_bench(gyrator_config, "gyrator")
    benches = [bench for bench in BENCHES if bench != "gyrator" or gyrator]

    lines = [
        "# Corner crossings",
        "",
        f"Generated by scripts/gather_runs.py from `make crossings` on {source}. Do not edit.",
        "",
        "Each bench ran once at each crossing, by its own `signoff sim` call with no mismatch "
        "(sim/crossings.toml, which adds the crossings of sim/crossing_corners.toml to signoff/bandpass.toml). "
        "A run that failed, or a figure that a run did not print, shows as failed.",
        "",
        "| Crossing | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")

    lines += ["", "## Figures", "",
              "| Crossing | " + " | ".join(column[0] for column in COLUMNS) + " | Rows | Schematic |",
              "|---|" + "---|" * (len(COLUMNS) + 2)]
    problems = 0
    faults = []
    for corner in corners:
        name = corner["name"]
        runs = {bench: read_run(Path(folder) / name / bench / "signoff.out", bench, name) for bench in benches}
        cells, verdict, schematic, found = crossing_cells(runs)
        problems += found
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {verdict} | {schematic} |")
        faults += [f"- {bench} at {name}: {run.fault}" for bench, run in runs.items() if run.fault]

    judged = ", ".join(f"{row} ({bench})" for bench, rows in ROWS.items() if bench in benches for row in rows)
    lines += [
        "",
        f"Rows gives signoff's verdict on the rows that hold at every corner: {judged}. "
        "The centre frequency at nominal ITUNE is a figure only here, because its row holds at typical alone. "
        "Schematic lists the cells that ran from their schematic, and every other cell ran from its extracted layout.",
    ]
    if not gyrator:
        lines += ["", f"The gyrator bench was not run, because {gyrator_config} has no bench named gyrator."]
    if faults:
        lines += ["", "## Failed runs", ""] + faults
    return "\n".join(lines) + "\n", problems


# MISMATCH
def read_log_figure(path, name):
    """The one value printed as `name = number` in an ngspice log."""
    text = Path(path).read_text()
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines '{name} = ...', not one")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise ValueError(f"{path}: '{name} = {found[0]}' is no finite number")
    return float(found[0])


def summarise(samples):
    """Mean, sigma and extremes of (sample, value) pairs; the extremes name their sample."""
    if len(samples) < 2:
        raise ValueError("fewer than two samples")
    values = [value for _, value in samples]
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {
        "mean": mean,
        "sigma": sigma,
        "ratio": sigma / mean,
        "least": min(samples, key=lambda pair: pair[1]),
        "greatest": max(samples, key=lambda pair: pair[1]),
    }


def sampled_figure(folder, bench, figure, count):
    run = read_run(Path(folder) / "signoff.out", bench, "typical mismatch")
    if run.fault:
        raise ValueError(run.fault)
    spec = Path(folder) / "run" / "spec" / bench
    found = sorted(path.name for path in spec.glob("typical_sample_*"))
    expected = sorted(f"typical_sample_{n}" for n in range(1, count + 1))
    if found != expected:
        raise ValueError(f"{spec}: {len(found)} sample folders, not samples 1 to {count}")
    return [(n, read_log_figure(spec / f"typical_sample_{n}" / "run.log", figure)) for n in range(1, count + 1)], run


def mismatch(folder, count, source):
    lines = [
        f"# Mismatch, {count} samples at typical",
        "",
        f"Generated by scripts/gather_runs.py from `make mismatch` on {source}. Do not edit.",
        "",
        f"Both benches ran {count} mismatch samples at the typical corner in one `signoff sim` call, "
        f"with signoff's fixed seeds 1 to {count}. f0 is the centre bench's centre frequency at nominal ITUNE. "
        "Q is the response bench's Q of the default code, after the bench has tuned ITUNE to 40 kHz in each sample. "
        "Sigma is the sample standard deviation.",
        "",
        "| Figure | Bench | Netlist | Samples | Mean | Sigma | Sigma/mean | Minimum (sample) | Maximum (sample) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    problems = []
    signoff_row = None
    for heading, bench, figure, spec in SAMPLED:
        try:
            samples, run = sampled_figure(folder, bench, figure, count)
            result = summarise(samples)
        except (OSError, ValueError) as error:
            problems.append(f"- {heading}: {error}")
            lines.append(f"| {heading} | {bench} | failed | failed | failed | failed | failed | failed | failed |")
            continue
        netlist = "schematic of " + ", ".join(run.schematic) if run.schematic else "extracted"
        least, greatest = result["least"], result["greatest"]
        lines.append(f"| {heading} | {bench} | {netlist} | {len(samples)} | {format(result['mean'], spec)} "
                     f"| {format(result['sigma'], '.3g')} | {format(result['ratio'], '.3g')} "
                     f"| {format(least[1], spec)} ({least[0]}) | {format(greatest[1], spec)} ({greatest[0]}) |")
        signoff_row = signoff_row or run.verdicts.get("f0_mismatch")
    if signoff_row:
        lines += ["", f"signoff's own row f0_mismatch over the same run: {signoff_row[1]}, {signoff_row[0]}."]
    if problems:
        lines += ["", "## Failed figures", ""] + problems
    return "\n".join(lines) + "\n", len(problems)


def main(arguments):
    parser = argparse.ArgumentParser(description="tables of the crossing and mismatch runs")
    commands = parser.add_subparsers(dest="command", required=True)
    has = commands.add_parser("has-bench")
    has.add_argument("config")
    has.add_argument("bench")
    across = commands.add_parser("crossings")
    across.add_argument("folder")
    across.add_argument("--corners", required=True)
    across.add_argument("--gyrator", required=True)
    across.add_argument("--source", required=True)
    across.add_argument("-o", "--output", required=True)
    sampled = commands.add_parser("mismatch")
    sampled.add_argument("folder")
    sampled.add_argument("--samples", type=int, required=True)
    sampled.add_argument("--source", required=True)
    sampled.add_argument("-o", "--output", required=True)
    args = parser.parse_args(arguments)

    if args.command == "has-bench":
        return 0 if has_bench(args.config, args.bench) else 1
    if args.command == "crossings":
        text, problems = crossings(args.folder, args.corners, args.gyrator, args.source)
    else:
        text, problems = mismatch(args.folder, args.samples, args.source)
    Path(args.output).write_text(text)
    if problems:
        print(f"{args.output}: {problems} failed figures or missed rows", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
