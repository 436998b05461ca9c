import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CASES = Path(__file__).resolve().parent / "cases" / "extracted"

# Each side of a matched pair by its gate and drain nets: the input pairs, and the X and Z copies of
# both summing mirrors. A finger may list its source first, so either diffusion counts as the drain.
SIDES = {
    "N pair": (("Y", "FA"), ("X", "FB")),
    "P pair": (("Y", "DA"), ("X", "DB")),
    "sink mirror": (("DA", "X"), ("DA", "Z")),
    "source mirror": (("PB", "X"), ("PB", "ZPD")),
}


def diffusion_areas(path):
    """Summed ad + as of the fingers on each side of every pair in an extracted conveyor."""
    text = Path(path).read_text()
    sums = {name: [0.0, 0.0] for name in SIDES}
    counts = {name: [0, 0] for name in SIDES}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X" or len(words) < 6 or "fet" not in words[5]:
            continue
        drain, gate, source = (word.upper() for word in words[1:4])
        values = dict(re.findall(r"(\w+)=([^\s]+)", line))
        for name, sides in SIDES.items():
            for index, (side_gate, side_drain) in enumerate(sides):
                if gate == side_gate and side_drain in (drain, source):
                    sums[name][index] += float(values["ad"]) + float(values["as"])
                    counts[name][index] += 1
    for name in SIDES:
        if 0 in counts[name] or counts[name][0] != counts[name][1]:
            raise ValueError("%s: %s has %d and %d fingers" % (path, name, *counts[name]))
    return sums


@pytest.mark.parametrize("cell", ["ccii", "ccii1"])
def test_pair_sides_have_equal_diffusion(cell):
    path = EXTRACTED / (cell + ".spice")
    assert path.is_file(), "no extraction of %s: run signoff extract signoff/gyrator.toml" % cell
    for name, (first, second) in diffusion_areas(path).items():
        assert first == pytest.approx(second, rel=1e-3), "%s %s: %.3f against %.3f um2" % (cell, name, first, second)


def test_unequal_ends_are_found():
    sums = diffusion_areas(CASES / "unbalanced_pair.spice")
    assert sums["N pair"] == pytest.approx([6.0, 4.0])


def test_missing_side_fails():
    with pytest.raises(ValueError):
        diffusion_areas(CASES / "one_sided_pair.spice")
