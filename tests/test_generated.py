import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_dac_netlist_is_what_its_generator_writes(tmp_path):
    written = tmp_path / "lasrc_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "spice" / "gen_lasrc_dac.py"), str(written)], check=True,
                   capture_output=True)
    assert written.read_text() == (ROOT / "spice" / "lasrc_dac.spice").read_text()
