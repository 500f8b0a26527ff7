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
