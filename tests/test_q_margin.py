import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import q_margin  # noqa: E402

CASES = Path(__file__).parent / "cases"

CONVEYOR = """* two cells
.subckt other VDD VSS FA
C1 FA VSS 1f
.ends other
.subckt ccii VDD VSS Y X Z IB
XMCA DA CP FA VDD sky130_fd_pr__pfet_01v8 w=20 l=1
XMCC DB CP FB VDD sky130_fd_pr__pfet_01v8 w=20 l=1
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2
.ends ccii
"""

FLAT = """* gyrator, extracted
.subckt gyrator VDD VSS VMID VREF T IB1 IB2
X0 xccii1_da xccii1_cp xccii1_fa VDD sky130_fd_pr__pfet_01v8 w=10 l=1
X1 xccii1_db xccii1_cp xccii1_fb VDD sky130_fd_pr__pfet_01v8 w=10 l=1
X2 xccii1_pb xccii1_pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2
X3 xccii2_da xccii2_cp xccii2_fa VDD sky130_fd_pr__pfet_01v8 w=10 l=1
X4 xccii2_db xccii2_cp xccii2_fb VDD sky130_fd_pr__pfet_01v8 w=10 l=1
X5 xccii2_pb xccii2_pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2
Cw0 a VSS 1.5e-13
.ends
"""

LOG = """itune_na = 8.6424000000e+01
q_code00 = 5.4093
q_code01 = 7.4174
q_code10 = 9.0838
q = 9.0838
q_code11 = 17.023
decay_code00 = 0.004
decay_code01 = 0.0201
decay_code10 = 0.065287
decay_ratio = 6.5287e-02
decay_code11 = 0.31
decay_worst = 0.31
lo_decay_ratio = 1.5991e-02
"""


def test_capacitors_go_into_the_named_cell_only():
    text = q_margin.add_capacitance(CONVEYOR, "ccii", "100f")
    lines = text.splitlines()
    added = [line for line in lines if line.startswith("CQMARGIN")]
    assert added == [f"CQMARGIN{node} {node} VSS 100f" for node in ("FA", "FB", "DA", "DB", "PB")]
    assert lines.index(added[-1]) == lines.index(".ends ccii") - 1
    assert lines.index(added[0]) > lines.index(".ends other")


def test_every_conveyor_of_a_flat_extraction():
    text = q_margin.add_capacitance(FLAT, "gyrator", "100f")
    added = [line for line in text.splitlines() if line.startswith("CQMARGIN")]
    assert len(added) == 10
    assert "CQMARGINxccii1_FA xccii1_fa VSS 100f" in added
    assert "CQMARGINxccii2_PB xccii2_pb VSS 100f" in added


def test_lower_case_extracted_nets():
    text = q_margin.add_capacitance(CONVEYOR.lower(), "ccii", "100f")
    added = [line for line in text.splitlines() if line.startswith("CQMARGIN")]
    assert added == [f"CQMARGIN{node} {node.lower()} VSS 100f" for node in ("FA", "FB", "DA", "DB", "PB")]


def test_conveyor_short_of_a_node_fails():
    with pytest.raises(ValueError, match="xccii2_PB"):
        q_margin.add_capacitance(FLAT.replace("xccii2_pb", "xccii2_pz"), "gyrator", "100f")


@pytest.mark.parametrize("cell", ["ccii1", "other"])
def test_missing_cell_or_node_fails(cell):
    with pytest.raises(ValueError):
        q_margin.add_capacitance(CONVEYOR, cell, "100f")


def test_report_of_a_known_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    text = q_margin.report(q_margin.read_figures(path), "ss, 0 C", "0.1 pF", "make q-margin", "extracted")
    assert "| 10 (default) | 9.08 | 0.0653 |" in text
    assert "| 11 | 17.02 | 0.3100 |" in text
    assert "| 00 | 5.41 | 0.0040 |" in text
    assert "Worst step decay ratio: 0.3100." in text
    assert "86.4 nA" in text
    assert "(response bench, extracted)" in text


@pytest.mark.parametrize("name", ["q_margin_garbled.log", "q_margin_missing.log"])
def test_bad_log_fails(name):
    with pytest.raises((ValueError, OSError)):
        q_margin.read_figures(CASES / name)
