import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"
THD = ("peak_na", "gain_db", "hd2_dbc", "hd3_dbc", "thd_pct")


def test_known_table(tmp_path):
    path = tmp_path / "itune_sweep.txt"
    path.write_text("range multiple f0_hz q peak_gain\nhigh 0.5 21107 4.58 0.825\nlow 2 21107.6 4.58 0.825\n")
    rows = plot_datasheet.read_table(path, ("range", "multiple", "f0_hz", "q", "peak_gain"), words=1)
    assert rows == [["high", 0.5, 21107, 4.58, 0.825], ["low", 2, 21107.6, 4.58, 0.825]]


@pytest.mark.parametrize("name", ["thd_garbled.txt", "no_such_file.txt", "response_garbled.txt"])
def test_bad_table_fails(name):
    with pytest.raises((ValueError, OSError)):
        plot_datasheet.read_table(CASES / name, THD)


def test_run_folder_takes_the_one_setting(tmp_path):
    for name in ("slow_temp_70.0", "typical"):
        (tmp_path / "spec" / "noise" / name).mkdir(parents=True)
        (tmp_path / "spec" / "noise" / name / "run.log").write_text("")
    assert plot_datasheet.run_folder(tmp_path, "noise", "slow").name == "slow_temp_70.0"
    assert plot_datasheet.run_folder(tmp_path, "noise", "typical").name == "typical"
    with pytest.raises(ValueError):
        plot_datasheet.run_folder(tmp_path, "noise", "fast")


def test_two_settings_of_one_corner_fail(tmp_path):
    for name in ("slow_rmid_1.0", "slow_rmid_10k"):
        (tmp_path / "spec" / "centre" / name).mkdir(parents=True)
        (tmp_path / "spec" / "centre" / name / "run.log").write_text("")
    with pytest.raises(ValueError):
        plot_datasheet.run_folder(tmp_path, "centre", "slow")
    runs = plot_datasheet.swept_corners(tmp_path, "centre", "rmid")
    assert [(corner, plot_datasheet.resistance(value)) for corner, value, _ in runs] == [
        ("slow", 1.0), ("slow", 10e3)]


def test_missing_runs_fail_without_a_plot(tmp_path):
    output = tmp_path / "thd.png"
    assert plot_datasheet.main(["--note", "test", "thd", str(tmp_path), str(output), "--model", str(tmp_path)]) == 1
    assert plot_datasheet.main(["--note", "test", "histogram", str(tmp_path), str(output), "--samples", "100"]) == 1
    assert not output.exists()
