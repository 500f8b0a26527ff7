from pathlib import Path

import pytest

from ngspice_run import run_deck
from stand_ins import pulses

ROOT = Path(__file__).resolve().parents[1]


def lines_between(first, last):
    text = (ROOT / "benches/por_block.sp").read_text()
    start = text.index(first)
    return text[start:text.index(last, start) + len(last)]


EARLY = lines_between("* dip to 0.5 V for 5 us, 0.5 us after the release", "print dip05_early_asserts")
DROOP = lines_between("* droop from 1.32 V to 0.85 V", "print droop085_asserts")


def por_n(*edges_us, high=1.2):
    return pulses("por_n", edges_us, high)


def run(tmp_path, block, stand_in, setup=()):
    deck = tmp_path / "dip_measure.sp"
    deck.write_text("\n".join(["POR dip measures with stand-in waveforms", "Vrail vdd 0 pwl(0 0 1u 0)", *stand_in,
                               ".control", *setup, block, ".endc", ".end"]))
    figures, log = run_deck(deck, timeout=120)
    return {name: values[-1] for name, values in figures.items()}, log


RELEASE_10US = ["let t_rel = 10u"]


def test_early_dip_asserted_and_released_counts_one(tmp_path):
    figures, _ = run(tmp_path, EARLY, [por_n((10, 11), (20, None))], RELEASE_10US)
    assert figures["dip05_early_asserts"] == 1


def test_early_dip_not_asserted_counts_zero(tmp_path):
    figures, _ = run(tmp_path, EARLY, [por_n((10, None))], RELEASE_10US)
    assert figures["dip05_early_asserts"] == 0


def test_early_dip_not_released_again_counts_zero(tmp_path):
    figures, _ = run(tmp_path, EARLY, [por_n((10, 11))], RELEASE_10US)
    assert figures["dip05_early_asserts"] == 0


def test_early_dip_away_from_the_release_counts_zero(tmp_path):
    figures, _ = run(tmp_path, EARLY, [por_n((10, 13), (25, None))], ["let t_rel = 12u"])
    assert figures["dip05_early_asserts"] == 0


def test_early_dip_without_release_fails(tmp_path):
    figures, log = run(tmp_path, EARLY, ["vpor por_n 0 0"], RELEASE_10US)
    assert "dip05_early_asserts" not in figures
    assert "rror" in log or "failed" in log


def test_droop_without_assertion_counts_zero(tmp_path):
    figures, _ = run(tmp_path, DROOP, [por_n((10, None), high=1.32)])
    assert figures["droop085_asserts"] == 0


@pytest.mark.parametrize("edges, count", [(((10, 80), (81, None)), 1), (((10, 60), (61, 90), (91, None)), 2),
                                          (((10, 120),), 1)])
def test_droop_counts_each_assertion(tmp_path, edges, count):
    figures, _ = run(tmp_path, DROOP, [por_n(*edges, high=1.32)])
    assert figures["droop085_asserts"] == count


def test_droop_late_release_counts(tmp_path):
    figures, _ = run(tmp_path, DROOP, [por_n((25, None), high=1.32)])
    assert figures["droop085_asserts"] >= 1


def test_droop_without_release_fails(tmp_path):
    figures, log = run(tmp_path, DROOP, ["vpor por_n 0 0"])
    assert "droop085_asserts" not in figures
    assert "rror" in log or "failed" in log
