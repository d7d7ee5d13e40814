"""Gate netlist of the sequencer in Icarus, as the staircase runs it"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/seq"


def test_gate_netlist_passes_the_smoke_test(tmp_path):
    # run make seq first; a missing build fails here rather than skipping
    sources = [BUILD / "timescale.v", BUILD / "drytrim_seq.v", BUILD / "sg13g2_stdcell_icarus.v"]
    for source in sources:
        assert source.is_file(), f"{source} is missing: run make seq"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    udp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"
    compiled = tmp_path / "smoke.vvp"
    print("compiling the smoke test on the gate netlist")
    done = subprocess.run(["iverilog", "-g2012", "-s", "seq_smoke", "-o", str(compiled), *map(str, sources), str(udp),
                           str(ROOT / "tests/seq_smoke.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0
    assert "PASS seq_smoke" in run.stdout and "FAIL" not in run.stdout
