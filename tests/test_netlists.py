# ----------------------------------------------------------------------------
# test_netlists.py   generated netlists match their generators
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_bank_netlist_is_its_generator_output(tmp_path):
    output = tmp_path / "sb_bank.spice"
    subprocess.run([sys.executable, str(ROOT / "spice/sb_bank_netlist.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "spice/sb_bank.spice").read_text()


def test_bank_units_are_separate_instances():
    lines = [line for line in (ROOT / "spice/sb_bank.spice").read_text().splitlines() if line.startswith("X")]
    devices = [line for line in lines if "sg13_hv_nmos" in line]
    names = [line.split()[0] for line in devices]
    # 50 units of four devices and one shield an output
    assert len(devices) == 204
    assert len(set(names)) == 204
    assert not any(" m=" in line for line in lines)
