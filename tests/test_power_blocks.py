import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {name} "):
            inside = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside and line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    raise AssertionError(f"no subcircuit {name}")


def test_power_bench_top_matches_the_product_top():
    # the power bench's copy of the top differs only in a supply pin for each block
    product = subckt_lines((ROOT / "spice" / "harquen.spice").read_text(), "harquen")
    copy = subckt_lines((ROOT / "benches" / "power_blocks.sp").read_text(), "harquen_by_block")
    assert [re.sub(r"\bVDD_\w+", "VDD", line) for line in copy] == product
