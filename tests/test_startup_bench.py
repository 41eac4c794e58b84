# ----------------------------------------------------------------------------
# test_startup_bench.py   metered copy in the startup bench matches the top
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines[0].split(), lines[1:]


def instances(lines, renamed):
    found = {}
    for line in lines:
        fields = line.split()
        if not fields[0].upper().startswith("X"):
            continue
        nodes = tuple(renamed.get(field, field) for field in fields[1:])
        if fields[0] in found:
            raise ValueError(f"{fields[0]} appears twice")
        found[fields[0]] = nodes
    return found


# ----------------------------------------------------------------------------
# Top cell against the metered copy
# ----------------------------------------------------------------------------

def metered_and_top(bench_text, top_text):
    top_ports, top_body = subcircuit(top_text, "spindle_bias")
    bench_ports, bench_body = subcircuit(bench_text, "metered_bias")
    meters = [line for line in bench_body if line.upper().startswith("V")]
    return top_ports, top_body, bench_ports, bench_body, meters


# The metered copy has one port more than the top cell, hold, which drives
# the two clamps that keep pg and pc at vdd for the copies that start from
# the zero state.
CLAMPS = [["Sclamp_pg", "pg", "vdd", "hold", "vss", "zero_state_clamp"],
          ["Sclamp_pc", "pc", "vdd", "hold", "vss", "zero_state_clamp"]]


def compare(bench_text, top_text):
    top_ports, top_body, bench_ports, bench_body, meters = metered_and_top(bench_text, top_text)
    assert [port for port in bench_ports[1:] if port != "hold"] == top_ports[1:]
    assert [line.split() for line in meters] == [["Vstartup", "startup_ground", "vss", "0"]]
    assert [line.split() for line in bench_body if line.upper().startswith("S")] == CLAMPS
    assert instances(bench_body, {"startup_ground": "vss"}) == instances(top_body, {})


def test_metered_copy_wires_the_blocks_as_the_top_cell():
    compare((ROOT / "benches/startup.sp").read_text(), (ROOT / "spice/spindle_bias.spice").read_text())


def test_a_changed_top_cell_is_seen():
    top = (ROOT / "spice/spindle_bias.spice").read_text()
    changed = top.replace("Xw_vcn     vcn     vss  cparasitic c=120f", "Xw_vcn     vcn     vss  cparasitic c=220f")
    assert changed != top
    with pytest.raises(AssertionError):
        compare((ROOT / "benches/startup.sp").read_text(), changed)


def test_a_block_moved_to_another_net_is_seen():
    top = (ROOT / "spice/spindle_bias.spice").read_text()
    changed = top.replace("Xbank_b   vss iref_b vcn vcn_sw", "Xbank_b   vss iref_a vcn vcn_sw")
    assert changed != top
    with pytest.raises(AssertionError):
        compare((ROOT / "benches/startup.sp").read_text(), changed)


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        compare("* no subcircuits\n", (ROOT / "spice/spindle_bias.spice").read_text())
