import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model_table  # noqa: E402
from model.data import ModelError  # noqa: E402

FIGURES = {
    "model_f0_khz": 40.64, "f0_khz": 40.31, "model_q": 4.63, "q": 4.74, "model_noise_na": 0.273,
    "noise_na": 0.276, "model_hd3_dbc": -88.4, "hd3_dbc": -91.6, "model_hd2_dbc": -60.1, "hd2_dbc": -58.3,
    "f0_error_pct": 0.81, "phi_rad": 0.1, "inverse_q_rest": -0.008, "model_thd_amplitude_na": 49.9, "dr_db": 41.1,
    "model_vref_hd2_nv": 274.5, "vref_hd2_nv": 309.8, "model_vref_hd3_nv": 5.39, "vref_hd3_nv": 7.98,
    "blocks_t_ff": 1031.0, "model_hd2_two_port_vref_dbc": -59.7, "model_hd3_two_port_vref_dbc": -86.9,
}


def write_log(path, figures, extra=""):
    path.write_text("model: starting\n" + "".join("%s = %s\n" % item for item in figures.items()) + extra)
    return path


def test_figures_are_read(tmp_path):
    figures = model_table.read_figures(write_log(tmp_path / "command.log", FIGURES))
    assert figures["f0_error_pct"] == 0.81 and figures["hd3_dbc"] == -91.6


@pytest.mark.parametrize("change, message", [
    (lambda figures: {k: v for k, v in figures.items() if k != "dr_db"}, "lacks dr_db"),
    (lambda figures: figures, "prints q twice"),
])
def test_incomplete_or_doubled_log_fails(tmp_path, change, message):
    extra = "q = 4.8\n" if message.startswith("prints") else ""
    path = write_log(tmp_path / "command.log", change(dict(FIGURES)), extra)
    with pytest.raises(ModelError, match=message):
        model_table.read_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ModelError, match="no model run"):
        model_table.read_figures(tmp_path / "none.log")


@pytest.mark.parametrize("order", [("Typical", "Slow", "Fast"), ("Fast", "Slow", "Typical")])
def test_table_names_the_worst_corner_in_both_orders(order):
    errors = {"Typical": 0.81, "Slow": 0.74, "Fast": 0.89}
    runs = {corner: dict(FIGURES, f0_error_pct=errors[corner]) for corner in order}
    text = model_table.table(runs, "test")
    assert "The largest f0 error is 0.89% (Fast)." in text
    assert "| Q | 4.63 / 4.74 (-2.3%)" in text
    assert "-88.4 / -91.6 (+3.2 dB)" in text
    assert "| VREF's second harmonic at 5 nA peak (nV) | 274 / 310 (-11.4%)" in text
    assert "| Self-tuning blocks on T (fF) | 1031 |" in text
