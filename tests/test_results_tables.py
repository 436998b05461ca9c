import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import results_tables as tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "results"


def test_values_by_row_and_corner():
    rows, units = tables.read_values(CASES / "run" / "spec" / "values.csv")
    assert rows["startup"] == {"typical": 394.1, "slow": 415.2, "fast": 366.0}
    assert tables.per_corner(rows["output_noise"]) == {"slow": 0.306}
    assert units["output_noise"] == "nA"


def test_garbled_or_missing_values_fail():
    with pytest.raises(tables.TableError):
        tables.read_values(CASES / "garbled_values.csv")
    with pytest.raises(tables.TableError):
        tables.read_values(CASES / "absent.csv")


def test_figure_from_the_runs_log():
    assert tables.read_figure(CASES / "run", "startup", "out_peak_na", "typical") == 429.2
    with pytest.raises(tables.TableError):
        tables.read_figure(CASES / "run", "startup", "settle_us", "slow")
    with pytest.raises(tables.TableError):
        tables.read_figure(CASES / "run", "startup", "out_peak_na", "fast")


def test_spread_takes_least_and_greatest_in_either_order():
    assert tables.spread({"typical": 2.0, "slow": 1.0, "fast": 3.0}) == (1.0, 2.0, 3.0)
    assert tables.spread({"typical": 2.0, "slow": 3.0, "fast": 1.0}) == (1.0, 2.0, 3.0)
    assert tables.spread({"slow": 0.306}) == (None, 0.306, None)


def test_limits_and_rows():
    limits = tables.read_limits([CASES / "limits.toml"])
    assert limits["startup"] == ("at most 1000", False, None, 1000)
    assert limits["supply_shift"] == ("at most 2", True, None, 2)
    rows, units = tables.read_values(CASES / "run" / "spec" / "values.csv")
    definition = [("startup", "Start-up settling", "VDD from 0 V", "startup", "extracted"),
                  ("output_noise", "Output noise", "slow corner at 70 C", "noise", "extracted")]
    corners = tables.row_table(rows, units, limits, definition, "corners")
    assert corners[0] == "| Start-up settling | VDD from 0 V | at most 1000 | 394 | 415 | 366 | us | startup | extracted |"
    assert corners[1] == "| Output noise | slow corner at 70 C | at most 0.6 |  | 0.306 |  | nA | noise | extracted |"
    spread = tables.row_table(rows, units, limits, definition, "spread")
    assert spread[0] == "| Start-up settling | VDD from 0 V | at most 1000 | 366 | 394 | 415 | us | startup | extracted |"


def test_a_row_missing_from_the_run_fails():
    rows, units = tables.read_values(CASES / "run" / "spec" / "values.csv")
    limits = tables.read_limits([CASES / "limits.toml"])
    with pytest.raises(tables.TableError):
        tables.row_table(rows, units, limits, [("supply_shift", "Shift", "", "supply_shift", "extracted")], "corners")


def test_replace_needs_both_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("before\n%s\nold\n%s\nafter\n" % (tables.BEGIN, tables.END))
    tables.replace_between(page, ["new"])
    assert page.read_text() == "before\n%s\nnew\n%s\nafter\n" % (tables.BEGIN, tables.END)
    page.write_text("no markers\n")
    with pytest.raises(tables.TableError):
        tables.replace_between(page, ["new"])


def test_samples_give_the_worst_in_either_order():
    values = {"typical sample 1": 0.3, "typical sample 2": 0.1, "typical sample 3": 0.2}
    assert tables.per_corner(values, low=0) == {"typical": 0.1}
    assert tables.per_corner(values, high=1) == {"typical": 0.3}
    reversed_values = {"typical sample 1": 0.2, "typical sample 2": 0.1, "typical sample 3": 0.3}
    assert tables.per_corner(reversed_values, low=0) == {"typical": 0.1}
    assert tables.per_corner({"typical, sigma/mean of 30 samples": 0.022}) == {"typical": 0.022}
    with pytest.raises(tables.TableError):
        tables.per_corner(values)
