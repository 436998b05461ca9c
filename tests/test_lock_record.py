import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lock_record  # noqa: E402

LOG = """lock_error_pct = 0.2
lock_periods = 172.3
out_excursion_na = 1.5
f0_khz = 40.08
code_locked = 54
"""


def test_a_run_without_figures_is_listed_and_fails(tmp_path):
    folder = tmp_path / "record"
    log = folder / "crossings" / "spec" / "lock_high" / "ss_cold_caplow" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(LOG)
    output = tmp_path / "record.md"
    assert lock_record.main([str(folder), "--source", "commit x", "-o", str(output)]) == 1
    text = output.read_text()
    assert "| high range, 40 kHz | ss_cold_caplow | 54 | 40.08 | 0.2 | 172.3 | 1.5 |" in text
    assert "| high range, 40 kHz | fs_lowv | no figures" in text


def test_a_garbled_figure_counts_as_missing(tmp_path):
    folder = tmp_path / "record"
    log = folder / "typical" / "spec" / "lock_q00" / "typical" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(LOG.replace("lock_periods = 172.3", "lock_periods = nope"))
    lines, missing = lock_record.record(folder, "commit x")
    assert missing == len(lock_record.RECORDS)
