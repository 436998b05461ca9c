import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gather_runs  # noqa: E402

CASES = Path(__file__).parent / "cases"

CORNERS = """
[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 70
"""

OUTPUTS = {
    "centre": """centre {corner}: f0=45722, f0_khz=45.722
row f0_nominal, missed on the schematic: 45.72181 kHz (at least 38, at most 42) at {corner}
Not a sign-off. Schematic of bias, gyrator, ccii; runs in build/crossings/{corner}/centre/run/spec
""",
    "response": """response {corner}: f0=35837..74217, itune_na=112.89, q_code00=3.234, q_code01=3.8657, q_code10=4.2889, \
tuned_khz=40, q=4.2889, q_code11=5.5196, q_2x_itune=4.299, decay_code00=0.0004, decay_code01=0.0015, decay_code10=0.0027882, \
decay_ratio=0.0027882, decay_code11=0.0112, decay_worst=0.0112, lo_decay_ratio=0.0021112
row q_at_40k, {q_status} on the schematic: 4.28895 (at least 3.5, at most 7) at {corner}
row step_decay, met on the schematic: 0.002788215 (at most 0.1) at {corner}
row step_decay_codes, met on the schematic: 0.0112 (at most 0.1) at {corner}
row lo_decay, met on the schematic: 0.002111212 (at most 0.1) at {corner}
Not a sign-off. Schematic of bias, gyrator, ccii; runs in build/crossings/{corner}/response/run/spec
""",
    "follow": """follow {corner}: error_mv=23.137, rx_spread=1.6155
row follow_error, met on the schematic: 23.13729 mV (at most 50) at {corner}
Not a sign-off. Schematic of bias, ccii; runs in build/crossings/{corner}/follow/run/spec
""",
    "rz": """rz {corner}: rx_kohm=661.49, rz_mohm=90.351, rz_ratio=136.59
row rz1_ratio, met on the schematic: 136.5867 (at least 100) at {corner}
Not a sign-off. Schematic of bias, ccii; runs in build/crossings/{corner}/rz/run/spec
""",
}


def write_crossings(tmp_path, q_status="met", skip=()):
    (tmp_path / "corners.toml").write_text(CORNERS)
    for corner in ("cold", "hot"):
        for bench, text in OUTPUTS.items():
            if (corner, bench) in skip:
                continue
            folder = tmp_path / "runs" / corner / bench
            folder.mkdir(parents=True)
            status = q_status if corner == "hot" else "met"
            (folder / "signoff.out").write_text(text.format(corner=corner, q_status=status))


def table_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} | ") and "kHz" not in line
                and line.count("|") > 10)


def crossings(tmp_path):
    return gather_runs.crossings(tmp_path / "runs", tmp_path / "corners.toml", tmp_path / "gyrator.toml", "commit test")


# SIGNOFF OUTPUT
def test_read_known_run(tmp_path):
    path = tmp_path / "signoff.out"
    path.write_text(OUTPUTS["response"].format(corner="cold", q_status="met"))
    run = gather_runs.read_run(path, "response", "cold")
    assert not run.fault
    assert run.figures["q_code11"] == 5.5196 and run.figures["decay_ratio"] == 0.0027882
    assert "f0" not in run.figures  # printed more than once, so no single figure
    assert run.verdicts["q_at_40k"][0] == "met"
    assert run.schematic == ["bias", "gyrator", "ccii"]


def test_failed_run_is_a_fault(tmp_path):
    path = tmp_path / "signoff.out"
    path.write_text("centre cold: ngspice: Error: no such vector f0, x=1; see run.log\n"
                    "Not a sign-off. Schematic of bias, gyrator, ccii; runs in spec\n")
    assert gather_runs.read_run(path, "centre", "cold").fault.startswith("ngspice")


@pytest.mark.parametrize("name", ["signoff_garbled.out", "signoff_missing.out"])
def test_bad_output_fails(name):
    run = gather_runs.read_run(CASES / name, "centre", "ss_cold_caplow")
    assert run.fault and not run.figures


# CROSSINGS
def test_crossing_table_of_a_known_run(tmp_path):
    write_crossings(tmp_path)
    text, problems = crossings(tmp_path)
    assert problems == 0
    assert table_line(text, "cold") == (
        "| cold | 45.72 | 3.23 | 3.87 | 4.29 | 5.52 | 0.0028 | 0.011 | 0.0021 | 23.1 | 137 | not run | not run "
        "| all 6 met | bias, ccii, gyrator |")
    assert "| cold | ss | 1.62 | 0 | low | low |" in text
    assert "| hot | ff | 1.62 | 70 | typical | typical |" in text
    assert "gyrator bench was not run" in text


def test_missed_row_is_named(tmp_path):
    write_crossings(tmp_path, q_status="missed")
    text, problems = crossings(tmp_path)
    assert problems == 1
    assert "| q_at_40k missed, 5 met |" in table_line(text, "hot")
    assert "| all 6 met |" in table_line(text, "cold")


def test_missing_run_shows_failed(tmp_path):
    write_crossings(tmp_path, skip=[("hot", "rz")])
    text, problems = crossings(tmp_path)
    line = table_line(text, "hot")
    assert "| 23.1 | failed | not run |" in line and "rz1_ratio failed, 5 met" in line
    assert problems == 2
    assert "- rz at hot: no output" in text


def test_garbled_run_shows_failed(tmp_path):
    write_crossings(tmp_path, skip=[("cold", "centre")])
    folder = tmp_path / "runs" / "cold" / "centre"
    folder.mkdir(parents=True)
    (folder / "signoff.out").write_text((CASES / "signoff_garbled.out").read_text().replace("ss_cold_caplow", "cold"))
    text, problems = crossings(tmp_path)
    assert table_line(text, "cold").startswith("| cold | failed | 3.23 |")
    assert problems == 1


def test_gyrator_runs_once_its_bench_exists(tmp_path):
    write_crossings(tmp_path)
    (tmp_path / "gyrator.toml").write_text('[[bench]]\nname = "gyrator"\ndeck = "benches/gyrator.sp"\n')
    for corner in ("cold", "hot"):
        folder = tmp_path / "runs" / corner / "gyrator"
        folder.mkdir(parents=True)
        (folder / "signoff.out").write_text(
            f"gyrator {corner}: bottom_khz=21.4, top_khz=74.9\n"
            f"row gyrator_range_bottom, met: 21.4 kHz (at most 36) at {corner}\n"
            f"row gyrator_range_top, met: 74.9 kHz (at least 44) at {corner}\n"
            f"Not a sign-off. Extracted netlists; runs in spec\n")
    text, problems = crossings(tmp_path)
    assert problems == 0
    assert "| 21.4 | 74.9 | all 8 met | bias, ccii, gyrator |" in table_line(text, "cold")
    assert "not run" not in text


def test_has_bench(tmp_path):
    config = tmp_path / "gyrator.toml"
    assert not gather_runs.has_bench(config, "gyrator")
    config.write_text('[[bench]]\nname = "tuning"\ndeck = "benches/tuning.sp"\n')
    assert not gather_runs.has_bench(config, "gyrator")
    config.write_text('[[bench]]\nname = "gyrator"\ndeck = "benches/gyrator.sp"\n')
    assert gather_runs.has_bench(config, "gyrator")


# MISMATCH STATISTICS
def test_known_set():
    result = gather_runs.summarise([(1, 1.0), (2, 2.0), (3, 3.0), (4, 4.0)])
    assert result["mean"] == pytest.approx(2.5)
    assert result["sigma"] == pytest.approx(1.2909944)
    assert result["ratio"] == pytest.approx(1.2909944 / 2.5)
    assert result["least"] == (1, 1.0) and result["greatest"] == (4, 4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    samples = [(1, 40.9), (2, 39.2), (3, 40.1), (4, 41.6)][::order]
    result = gather_runs.summarise(samples)
    assert result["least"] == (2, 39.2) and result["greatest"] == (4, 41.6)
    assert result["sigma"] == pytest.approx(statistics.stdev([40.9, 39.2, 40.1, 41.6]))


def test_one_sample_fails():
    with pytest.raises(ValueError):
        gather_runs.summarise([(1, 40.0)])


def write_samples(folder, values, figure="f0_khz", bench="centre"):
    for n, value in enumerate(values, start=1):
        sample = folder / "run" / "spec" / bench / f"typical_sample_{n}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"f0                  =  {value * 1e3:e}\n{figure} = {value:.10e}\n")


MISMATCH_OUTPUT = """centre typical: f0=40381, f0_khz=40.381
centre typical mismatch: f0=39000..42000(sigma 1000), f0_khz=39..42(sigma 1)
response typical: q=4.83
response typical mismatch: q=4.5..5.1(sigma 0.25)
row f0_nominal, met on the schematic: 40.38147 kHz (at least 38, at most 42) at typical
row f0_mismatch, met on the schematic: 0.02 (at most 0.03) at typical, sigma/mean of 3 samples
Not a sign-off. Schematic of bias, gyrator, ccii; runs in build/mismatch/run/spec
"""


def test_mismatch_table(tmp_path):
    (tmp_path / "signoff.out").write_text(MISMATCH_OUTPUT)
    write_samples(tmp_path, [39.0, 42.0, 40.5])
    write_samples(tmp_path, [4.5, 4.8, 5.1], figure="q", bench="response")
    text, problems = gather_runs.mismatch(tmp_path, 3, "commit test")
    assert problems == 0
    assert "| f0 (kHz) | centre | schematic of bias, gyrator, ccii | 3 | 40.5 | 1.5 | 0.037 | 39 (1) | 42 (2) |" in text
    assert "| Q, default code | response | schematic of bias, gyrator, ccii | 3 | 4.8 | 0.3 | 0.0625 | 4.5 (1) | 5.1 (3) |" in text
    assert "0.02 (at most 0.03) at typical, sigma/mean of 3 samples, met" in text


def test_mismatch_missing_sample_fails(tmp_path):
    (tmp_path / "signoff.out").write_text(MISMATCH_OUTPUT)
    write_samples(tmp_path, [39.0, 42.0])
    write_samples(tmp_path, [4.5, 4.8, 5.1], figure="q", bench="response")
    text, problems = gather_runs.mismatch(tmp_path, 3, "commit test")
    assert problems == 1
    assert "| f0 (kHz) | centre | failed |" in text


def test_mismatch_failed_sample_run_fails(tmp_path):
    (tmp_path / "signoff.out").write_text(MISMATCH_OUTPUT.replace(
        "response typical mismatch: q=4.5..5.1(sigma 0.25)",
        "response typical mismatch: 1 of 3 runs failed: ngspice: timestep too small; see run.log"))
    write_samples(tmp_path, [39.0, 42.0, 40.5])
    write_samples(tmp_path, [4.5, 4.8, 5.1], figure="q", bench="response")
    text, problems = gather_runs.mismatch(tmp_path, 3, "commit test")
    assert problems == 1
    assert "| Q, default code | response | failed |" in text


@pytest.mark.parametrize("name", ["run_log_garbled.log", "run_log_missing.log"])
def test_bad_log_fails(name):
    with pytest.raises((ValueError, OSError)):
        gather_runs.read_log_figure(CASES / name, "f0_khz")


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("q = 4.8\nq = 4.9\n")
    with pytest.raises(ValueError):
        gather_runs.read_log_figure(path, "q")
