import argparse
import re
import sys
from pathlib import Path

# Record: (bench, corner, condition)
CROSSINGS = ["ss_cold_caplow", "ss_hot_caphigh", "ff_hot_lowv", "ff_cold_caphigh", "sf_lowv", "fs_lowv"]
RECORDS = ([("lock_high", corner, "high range, 40 kHz") for corner in CROSSINGS]
           + [("lock_low", "ss_cold_caplow", "low range, 10 kHz")]
           + [("lock_q00", "typical", "high range, Q code 00"), ("lock_q11", "typical", "high range, Q code 11"),
              ("lock_36k", "typical", "high range, CLK for 36 kHz"), ("lock_44k", "typical", "high range, CLK for 44 kHz")])
FIGURES = ["code_locked", "f0_khz", "lock_error_pct", "lock_periods", "out_excursion_na"]


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found.pop(match[1], None)
    return found


def shown(value):
    return "%.4g" % value


def record(folder, source):
    lines = ["# Whole-loop record outside CI", "",
             "Written by scripts/lock_record.py (`make lock-record`) from the whole-loop bench (benches/lock.py) "
             "on %s, run with sim/lock_record.toml. The filter runs with its drawn cells extracted, every other "
             "block as transistors and the tuner's RTL through d_cosim. The lock error limit of our own rows "
             "is 1%%, the lock time 200 drive periods and the OUT excursion 5 nA." % source, "",
             "| Condition | Corner | Code | f0 (kHz) | Lock error (%) | Lock time (periods) | OUT excursion (nA) |",
             "|---|---|---|---|---|---|---|"]
    missing = 0
    for bench, corner, condition in RECORDS:
        logs = sorted(Path(folder).glob("*/spec/%s/%s/command.log" % (bench, corner)))
        found = figures(logs[-1]) if logs else {}
        if set(FIGURES) - set(found):
            missing += 1
            lines.append("| %s | %s | no figures: the run failed or did not run |  |  |  |  |" % (condition, corner))
            continue
        lines.append("| %s | %s | %d | %s | %s | %s | %s |" % (
            condition, corner, round(found["code_locked"]), shown(found["f0_khz"]),
            shown(found["lock_error_pct"]), shown(found["lock_periods"]), shown(found["out_excursion_na"])))
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--source", required=True)
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(argv)
    lines, missing = record(options.folder, options.source)
    Path(options.output).write_text("\n".join(lines) + "\n")
    if missing:
        print("lock_record: %d of %d runs gave no figures" % (missing, len(RECORDS)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
