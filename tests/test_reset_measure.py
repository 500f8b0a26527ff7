from pathlib import Path

import pytest

from ngspice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]


def run_measure(tmp_path, por_clears_us, reset_rises_us, reset_glitch_us=None, early_bump="",
                t_stop="11u"):
    """A 10 us ramp to 1.2 V (0.895 V at 7.458 us), compare phases ending every 40 ns."""
    glitch = ""
    if reset_glitch_us is not None:
        start = reset_glitch_us
        glitch = f"{start}u 0 {start + 0.001}u 1.2 {start + 0.05}u 1.2 {start + 0.051}u 0 "
    deck = tmp_path / "reset.sp"
    deck.write_text("\n".join([
        "reset figures with stand-in waveforms",
        "vsup vdd 0 pwl(0 0 10u 1.2)",
        "bhalf half 0 v = v(vdd) / 2",
        f"vrst rst_n 0 pwl(0 0 {glitch}{reset_rises_us}u 0 {reset_rises_us + 0.001}u 1.2)",
        ".subckt stand_in",
        f"vpor por_n 0 pwl(0 0 {early_bump}{por_clears_us}u 0 {por_clears_us + 0.001}u 1.2)",
        "vaz az 0 pulse(1.2 0 0 100p 100p 19.9n 40n)",
        ".ends",
        "xdut stand_in",
        ".control",
        "tran 1n 11u",
        f"let t_stop = {t_stop}",
        (ROOT / "benches/reset_measure.inc").read_text(),
        ".endc",
        ".end",
    ]))
    figures, log = run_deck(deck, timeout=120)
    return {name: values[-1] for name, values in figures.items()}, log


@pytest.mark.parametrize("por_clears_us, expected", [(6.0, 2), (7.49, 1)])
def test_confirmations_count_from_the_later_event(tmp_path, por_clears_us, expected):
    figures, _ = run_measure(tmp_path, por_clears_us, 7.54)
    assert figures["confirmations"] == expected
    assert figures["held"] == 1


def test_por_release_level(tmp_path):
    figures, _ = run_measure(tmp_path, 6.0, 7.54)
    assert figures["por_release_v"] == pytest.approx(0.72, abs=0.002)


def test_reset_glitch_above_0p7_volt_is_not_held(tmp_path):
    figures, _ = run_measure(tmp_path, 6.0, 7.54, reset_glitch_us=6.5)
    assert figures["held"] == 0


def test_reset_that_never_rises_fails(tmp_path):
    figures, log = run_measure(tmp_path, 6.0, 20.0)
    assert figures["confirmations"] == -1
    assert figures["held"] == 0
    assert "not found" in log


def test_por_that_never_clears_fails(tmp_path):
    figures, log = run_measure(tmp_path, 20.0, 7.54)
    assert figures["confirmations"] == -1
    assert figures["held"] == 0
    assert figures["por_release_v"] == -1
    assert "not found" in log


def test_crossing_near_zero_rail_is_ignored(tmp_path):
    figures, _ = run_measure(tmp_path, 6.0, 7.54, early_bump="0.05u 0 0.1u 0.02 0.15u 0 ")
    assert figures["por_release_v"] == pytest.approx(0.72, abs=0.002)
    assert figures["confirmations"] == 2


def test_reset_crossing_below_0p7_volt_is_not_the_release(tmp_path):
    figures, _ = run_measure(tmp_path, 6.0, 7.54, reset_glitch_us=4.0)
    assert figures["confirmations"] == 2
    assert figures["held"] == 1


def test_transient_that_stopped_early_fails(tmp_path):
    figures, log = run_measure(tmp_path, 6.0, 7.54, t_stop="20u")
    assert figures["confirmations"] == -1
    assert figures["held"] == 0
    assert "stopped early" in log
