# ----------------------------------------------------------------------------
# test_startup_bench.py   bench copies of the top cell against the top cell
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice/spindle_bias.spice"
LOADED = ROOT / "benches/top_loaded.inc"
WIRES = ROOT / "benches/wires.inc"
STARTUP = ROOT / "benches/startup.sp"


def joined(text):
    """Lines with SPICE continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    lines = joined(text)
    for start, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            for end in range(start + 1, len(lines)):
                if lines[end].lower().startswith(".ends"):
                    return fields[2:], lines[start + 1:end]
    raise ValueError(f"no subcircuit {name}")


def instances(lines, renamed, kind="X"):
    found = {}
    for line in lines:
        fields = line.split()
        if not fields[0].upper().startswith(kind):
            continue
        nodes = tuple(renamed.get(field, field) for field in fields[1:])
        if fields[0] in found:
            raise ValueError(f"{fields[0]} appears twice")
        found[fields[0]] = nodes
    return found


def blocks(lines, renamed=None):
    return {name: nodes for name, nodes in instances(lines, renamed or {}).items()
            if nodes[-1].startswith("sb_")}


def wires(lines):
    return {name: nodes for name, nodes in instances(lines, {}).items() if nodes[-1] == "top_wires"}


# ----------------------------------------------------------------------------
# Bare top cell, loaded top and metered copy
# ----------------------------------------------------------------------------

# The metered copy has one port more than the top cell, hold, which drives
# the two clamps that keep pg and pc at vdd for the copies that start from
# the zero state.
CLAMPS = [["Sclamp_pg", "pg", "vdd", "hold", "vss", "zero_state_clamp"],
          ["Sclamp_pc", "pc", "vdd", "hold", "vss", "zero_state_clamp"]]


def compare(top_text, loaded_text, bench_text):
    top_ports, top_body = subcircuit(top_text, "spindle_bias")
    loaded_ports, loaded_body = subcircuit(loaded_text, "spindle_bias_loaded")
    bench_ports, bench_body = subcircuit(bench_text, "metered_bias")

    assert not [line for line in top_body if "cparasitic" in line], "the bare top cell carries a load"
    assert all(line.upper().startswith("X") for line in top_body)
    assert loaded_ports == top_ports
    assert [port for port in bench_ports if port != "hold"] == top_ports

    assert blocks(loaded_body) == blocks(top_body)
    assert len(blocks(loaded_body)) == len(loaded_body) - 1
    meters = [line.split() for line in bench_body if line.upper().startswith("V")]
    assert meters == [["Vstartup", "startup_ground", "vss", "0"]]
    assert [line.split() for line in bench_body if line.upper().startswith("S")] == CLAMPS
    assert blocks(bench_body, {"startup_ground": "vss"}) == blocks(top_body)

    loaded_wires, bench_wires = wires(loaded_body), wires(bench_body)
    assert len(loaded_wires) == 1 and loaded_wires == bench_wires


def test_loaded_top_and_metered_copy_wire_the_blocks_as_the_top_cell():
    compare(TOP.read_text(), LOADED.read_text(), STARTUP.read_text())


def test_every_net_of_the_top_cell_has_a_wire_load():
    _, top_body = subcircuit(TOP.read_text(), "spindle_bias")
    nets = {node for nodes in blocks(top_body).values() for node in nodes[:-1]}
    ports, body = subcircuit(WIRES.read_text(), "top_wires")
    _, loaded_body = subcircuit(LOADED.read_text(), "spindle_bias_loaded")
    (wired,) = wires(loaded_body).values()
    assert list(wired[:-1]) == ports
    loads = {line.split()[1]: line.split()[-1] for line in body if "cparasitic" in line}
    assert set(loads) == nets - {"vss"}
    assert all(line.split()[2] == "vss" for line in body)
    assert all(re.fullmatch(r"c=[0-9.]+[fp]", value) for value in loads.values())


def test_a_load_in_the_bare_top_cell_is_seen():
    top = TOP.read_text().replace(".ends spindle_bias", "Xw_vcn vcn vss cparasitic c=120f\n.ends spindle_bias")
    with pytest.raises(AssertionError):
        compare(top, LOADED.read_text(), STARTUP.read_text())


def test_a_block_moved_to_another_net_is_seen():
    top = TOP.read_text()
    changed = top.replace("Xbank_b   vdd vss iref_b vcn vcn_sw", "Xbank_b   vdd vss iref_a vcn vcn_sw")
    assert changed != top
    with pytest.raises(AssertionError):
        compare(changed, LOADED.read_text(), STARTUP.read_text())


def test_a_load_left_out_of_the_metered_copy_is_seen():
    bench = STARTUP.read_text()
    changed = re.sub(r"Xwires .*?top_wires\n", "", bench, flags=re.S)
    assert changed != bench
    with pytest.raises(AssertionError):
        compare(TOP.read_text(), LOADED.read_text(), changed)


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        compare(TOP.read_text(), LOADED.read_text(), "* no subcircuits\n")
