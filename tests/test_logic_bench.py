import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/logic_bench.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

BENCH_OUTPUT = """failure at 1200.000 ns: flag and rst_n follow the confirmed decisions
decisions: 2423 slow, 17902 fast, 17986 in the random run; 1048 warm-up strobes; 2442 bursts
headsag_ctrl bench: checks 6000 failures 3
tb/headsag_ctrl_bench.sv:810: $finish called at 83473469457 (1ps)
"""

RESET_OUTPUT = """unknown output at 5.000 ns, inputs toggling: 1x00000000000000
headsag_ctrl reset test: cases 3 samples 75864 unknowns 2
"""


def test_bench_failures_read():
    assert logic_bench.read_bench(BENCH_OUTPUT) == 3


def test_reset_unknowns_read():
    assert logic_bench.read_reset(RESET_OUTPUT) == 2


@pytest.mark.parametrize("text", [
    "",
    "decisions: 10 slow\n",
    BENCH_OUTPUT.replace("headsag_ctrl bench: checks 6000 failures 3\n", ""),
])
def test_missing_bench_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_bench(text)


@pytest.mark.parametrize("summary", [
    "headsag_ctrl bench: checks 6000 failures three",
    "headsag_ctrl bench: checks 6000 failures -3",
    "headsag_ctrl bench: checks 6000 failures 3 4",
    "headsag_ctrl bench: checks 6000",
    "headsag_ctrl bench: checks 0 failures 0",
])
def test_garbled_bench_summary_fails(summary):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_bench(f"decisions: 10 slow\n{summary}\n")


def test_two_bench_summaries_fail():
    text = BENCH_OUTPUT + "headsag_ctrl bench: checks 6000 failures 0\n"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_bench(text)


@pytest.mark.parametrize("text", [
    "",
    "headsag_ctrl reset test: cases 3 samples 75864 unknowns\n",
    "headsag_ctrl reset test: cases 2 samples 75864 unknowns 0\n",
    "headsag_ctrl reset test: cases 3 samples 0 unknowns 0\n",
    RESET_OUTPUT + RESET_OUTPUT,
])
def test_missing_or_garbled_reset_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_reset(text)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate([broken], tmp_path, "broken")


def test_crashed_simulation_fails(tmp_path):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal; initial begin\n"
                     "$display(\"headsag_ctrl bench: checks 10 failures 0\");\n"
                     "$fatal(1, \"stopped\");\nend endmodule\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate([fatal], tmp_path, "fatal")


def test_bench_on_the_design(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]
