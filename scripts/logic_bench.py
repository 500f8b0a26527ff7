"""Logic bench and reset test of headsag_ctrl in Icarus, printed as sign-off figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl/headsag_ctrl.sv"]
BENCH = [ROOT / "tb/headsag_ctrl_bench.sv"] + RTL
RESET = [ROOT / "tb/headsag_ctrl_reset.sv", ROOT / "rtl/headsag_ctrl_cosim.sv"] + RTL

BENCH_PREFIX = "headsag_ctrl bench:"
BENCH_SUMMARY = re.compile(r"headsag_ctrl bench: checks (\d+) failures (\d+)")
RESET_PREFIX = "headsag_ctrl reset test:"
RESET_SUMMARY = re.compile(r"headsag_ctrl reset test: cases (\d+) samples (\d+) unknowns (\d+)")
RESET_CASES = 3


class BenchError(Exception):
    pass


def summary_line(text, prefix):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} summary lines '{prefix}' in place of one")
    return lines[0]


def read_bench(text):
    """Failures of the logic bench from its output."""
    match = BENCH_SUMMARY.fullmatch(summary_line(text, BENCH_PREFIX))
    if match is None:
        raise BenchError("garbled summary of the logic bench")
    checks, failures = int(match[1]), int(match[2])
    if checks == 0:
        raise BenchError("the logic bench made no check")
    return failures


def read_reset(text):
    """Samples with an unknown output in the reset test."""
    match = RESET_SUMMARY.fullmatch(summary_line(text, RESET_PREFIX))
    if match is None:
        raise BenchError("garbled summary of the reset test")
    cases, samples, unknowns = int(match[1]), int(match[2]), int(match[3])
    if cases != RESET_CASES or samples == 0:
        raise BenchError(f"the reset test ran {cases} cases and {samples} samples")
    return unknowns


def run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}")
    return result.stdout


def simulate(sources, work, name):
    """Compile in Icarus and run, returning the simulation's output."""
    image = Path(work) / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources])
    return run(["vvp", "-n", str(image)])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        bench = simulate(BENCH, work, "headsag_ctrl_bench")
        reset = simulate(RESET, work, "headsag_ctrl_reset")
        failures = read_bench(bench)
        unknowns = read_reset(reset)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # failed checks and unknown outputs, for the log
    for line in (bench + reset).splitlines():
        if line.startswith(("failure", "unknown")):
            print(line, file=sys.stderr)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
