from pathlib import Path

from ngspice_run import run_deck
from stand_ins import pulses

ROOT = Path(__file__).resolve().parents[1]
FIRST = "* releases under ripple"
LAST = "print ripple_releases"


def counting_lines():
    text = (ROOT / "benches/por_block.sp").read_text()
    start = text.index(FIRST)
    return text[start:text.index(LAST, start) + len(LAST)]


def run(tmp_path, stand_in):
    deck = tmp_path / "ripple_count.sp"
    deck.write_text("\n".join(["release count with stand-in waveforms", "vrail vdd 0 pwl(0 0 10u 1.0 40u 1.0)",
                               *stand_in, ".control", "tran 10n 40u", counting_lines(), ".endc", ".end"]))
    figures, log = run_deck(deck, timeout=120)
    return {name: values[-1] for name, values in figures.items()}, log


def por_pulses(*edges_us):
    """por_n follows the rail between each rise and the next fall."""
    return pulses("por_n", edges_us, 1.0)


def test_one_release_counts_one(tmp_path):
    figures, _ = run(tmp_path, [por_pulses((20, None))])
    assert figures["ripple_releases"] == 1


def test_three_releases_count_three(tmp_path):
    figures, _ = run(tmp_path, [por_pulses((15, 18), (25, 28), (32, None))])
    assert figures["ripple_releases"] == 3


def test_no_release_counts_zero(tmp_path):
    figures, _ = run(tmp_path, ["vpor por_n 0 0"])
    assert figures["ripple_releases"] == 0


def test_release_below_0p3_volt_is_not_counted(tmp_path):
    figures, _ = run(tmp_path, [por_pulses((1, 2), (20, None))])
    assert figures["ripple_releases"] == 1


def test_missing_por_n_fails(tmp_path):
    figures, log = run(tmp_path, ["vother other 0 0"])
    assert "ripple_releases" not in figures
    assert "rror" in log


def test_rail_that_never_reaches_0p3_volt_fails(tmp_path):
    deck = tmp_path / "low_rail.sp"
    deck.write_text("\n".join(["release count on a low rail", "vrail vdd 0 0.2", por_pulses((20, None)),
                               ".control", "tran 10n 40u", counting_lines(), ".endc", ".end"]))
    figures, log = run_deck(deck, timeout=120)
    assert "ripple_releases" not in figures
    assert "rror" in log or "failed" in log
