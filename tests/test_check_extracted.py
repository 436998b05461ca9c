import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import check_extracted  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_extracted_cells_pass():
    assert check_extracted.check(CASES / "extracted") == []


def test_schematic_conveyor_is_caught():
    problems = check_extracted.check(CASES / "schematic")
    assert len(problems) == 1
    assert "ccii is not extracted" in problems[0]


def test_missing_run_folder_fails(tmp_path):
    assert check_extracted.check(tmp_path) == ["no cells files under %s/spec" % tmp_path]
