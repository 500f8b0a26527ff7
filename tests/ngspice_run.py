"""Run an ngspice deck and collect the figures it prints as name = number."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ROOT = Path(__file__).resolve().parents[1]


def run_deck(deck, timeout=300):
    # benches name their includes under $ROOT, as signoff sets it
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=deck.parent, timeout=timeout, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, result.stdout + result.stderr


def run_bench_with_stand_ins(tmp_path, name, cells, lines, read_node="trip"):
    """Run benches/NAME.sp on the stand-in blocks of tests/cases/CELLS, after the .param lines
    given, reading the decision from read_node."""
    deck = tmp_path / f"{name}.sp"
    bench = (ROOT / f"benches/{name}.sp").read_text()
    bench = bench.replace("v(trip)[", f"v({read_node})[").replace("$ROOT", str(ROOT))
    title, body = bench.split("\n", 1)
    deck.write_text("\n".join([title, ".param vref=0.6", *lines,
                               f".include {ROOT}/tests/cases/{cells}", body]))
    return run_deck(deck)
