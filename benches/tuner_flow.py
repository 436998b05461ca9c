#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path.cwd()
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_DRC = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"

# Timing at the flow's own corners, leakage at typical and at fast and hot
TIMING_CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
LEAKAGE_CORNERS = {"typical": "tt_025C_1v80", "fast": "ff_100C_1v95"}

SESSION = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
set ::clock_tree_built 1
source {sdc}
# The SDC sets loads after the first read, so the parasitics are read again.
read_spef {results}/6_final.spef
set sta_recovery_removal_checks_enabled 1

proc figure {{name value}} {{ puts "FIGURE $name $value" }}
figure setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]
figure hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]
figure leakage_nw [expr {{[lindex [sta::design_power [sta::cmd_scene]] 2] * 1e9}}]
figure registers [llength [all_registers -cells]]

set cells 0
foreach inst [[ord::get_db_block] getInsts] {{
    set master [$inst getMaster]
    if {{[$master getType] ne "CORE"}} continue
    if {{[regexp {{__(fill|decap|tapvpwrvgnd)}} [$master getName]]}} continue
    incr cells
}}
figure cells $cells

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
check_antennas
report_power
"""


class BenchError(Exception):
    pass


def run(command, log, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return Path(log).read_text()


def number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    return float(found[0])


def session(work, results, name, library):
    liberty = LIBERTY / f"sky130_fd_sc_hd__{library}.lib"
    if not liberty.is_file():
        raise BenchError(f"no Liberty {liberty}")
    script = work / f"sta_{name}.tcl"
    script.write_text(SESSION.format(liberty=liberty, results=results, sdc=SDC))
    log = run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], work / f"sta_{name}.log")
    if re.search(r"^\[ERROR|^Error", log, re.MULTILINE):
        raise BenchError(f"OpenROAD reported an error, see {work}/sta_{name}.log")
    figures = {}
    for key, value in re.findall(r"^FIGURE (\S+) (\S+)$", log, re.MULTILINE):
        value = float(value)
        if not math.isfinite(value) or abs(value) > 1e6:
            raise BenchError(f"{name}: {key} = {value} is no timed result")
        figures[key] = value
    figures["antenna_nets"] = number(log, r"ANT-0002\] Found (\d+) net violations", "antennas")
    figures["antenna_pins"] = number(log, r"ANT-0001\] Found (\d+) pin violations", "antennas")
    return figures


def route_violations(work):
    metrics = json.loads((work / "logs/sky130hd/tuner/base/5_2_route.json").read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if count is None:
        raise BenchError("the detailed router's metrics hold no DRC count")
    report = (work / "reports/sky130hd/tuner/base/5_route_drc.rpt").read_text()
    markers = len(re.findall(r"^\s*violation type", report, re.MULTILINE))
    if markers != count:
        raise BenchError(f"the router's report holds {markers} markers and its metrics {count}")
    return count


def kit_drc(work, results):
    report = work / "kit_drc.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-rd", f"input={results / '6_final.gds'}", "-rd", f"report={report}",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-r", str(KIT_DRC)]
    run(command, work / "kit_drc.log")
    if not report.is_file():
        raise BenchError("KLayout wrote no DRC report")
    items = ElementTree.parse(report).getroot().find("items")
    if items is None:
        raise BenchError("the DRC report has no item list")
    return len(items.findall("item"))


def flow_drc(work):
    count = (work / "reports/sky130hd/tuner/base/6_drc_count.rpt").read_text().strip()
    if not count.isdigit():
        raise BenchError(f"the flow's DRC count reads {count!r}")
    return int(count)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve()
    work = out / "flow"
    results = work / "results/sky130hd/tuner/base"

    # FLOW
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    run([str(ROOT / "flow" / "run.sh"), str(work)], work / "run.log")
    print(f"flow run time: {time.monotonic() - start:.0f} s")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name}")

    # ONE CORNER AT A TIME
    timing = {name: session(work, results, name, library) for name, library in TIMING_CORNERS.items()}
    leakage = {name: session(work, results, f"leakage_{name}", library) for name, library in LEAKAGE_CORNERS.items()}

    slow = timing["slow"]
    for name, figures in timing.items():
        print(f"setup_slack_{name}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{name}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {route_violations(work)}")
    print(f"drc_violations = {kit_drc(work, results)}")
    print(f"drc_flow_violations = {flow_drc(work)}")
    print(f"antenna_violations = {int(slow['antenna_nets'] + slow['antenna_pins'])}")
    print(f"cells = {int(slow['cells'])}")
    print(f"registers = {int(slow['registers'])}")
    print(f"leakage_typical_nw = {leakage['typical']['leakage_nw']:.4g}")
    print(f"leakage_fast_nw = {leakage['fast']['leakage_nw']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"tuner_flow: {error}", file=sys.stderr)
        sys.exit(1)
