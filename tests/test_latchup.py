"""The per-part latch-up check (layout/latchup.py) on the small layouts of tests/cases/latchup_layouts.py."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "latchup.py"
CASES = ROOT / "tests" / "cases" / "latchup_layouts.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    subprocess.run(["klayout", "-b", "-rd", f"out={folder}", "-r", str(CASES)], check=True)
    return folder


def judge(gds):
    run = subprocess.run(["klayout", "-b", "-rd", f"gds={gds}", "-r", str(CHECK)],
                         capture_output=True, text=True)
    return run.returncode, run.stdout


@pytest.mark.parametrize("case, parts", [
    ("long", 1), ("column", 0), ("tie_in_well", 1), ("well_tap", 0),
    ("edge_in", 0), ("edge_out", 1), ("corner", 1),
])
def test_parts_out_of_reach(cases, case, parts):
    code, text = judge(cases / f"{case}.gds")
    assert re.search(r"^LU\.b: (\d+) parts out of reach$", text, re.M).group(1) == str(parts), text
    assert code == (1 if parts else 0)
    assert len(re.findall(r"^  out of reach: ", text, re.M)) == parts


def test_long_diffusion_marks_its_top(cases):
    _, text = judge(cases / "long.gds")
    assert "out of reach: 0.60 by 5.80 um at (0.50, 22.10)" in text


@pytest.mark.parametrize("case", ["no_diffusion", "two_tops", "missing"])
def test_cannot_judge(cases, case):
    code, text = judge(cases / f"{case}.gds")
    assert code == 2
    assert text.splitlines()[-1].startswith("LU.b: cannot judge: "), text


def test_garbled_file_cannot_be_judged(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 8)
    code, text = judge(garbled)
    assert code == 2
    assert text.splitlines()[-1].startswith("LU.b: cannot judge: "), text
