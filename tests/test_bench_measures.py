from pathlib import Path

import pytest

from ngspice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def event_times(bench):
    """The bench's named event times, with those of the slow clock where it is included."""
    text = (ROOT / "benches" / bench).read_text()
    if "slow_clock.inc" in text:
        text += (ROOT / "benches" / "slow_clock.inc").read_text()
    return [line for line in text.splitlines() if line.startswith((".param t_", ".csparam t_"))]


def run(tmp_path, bench, stand_in):
    given = "\n".join(stand_in)
    times = [line for line in event_times(bench) if line not in given]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([f"{bench} with stand-in waveforms", *times, *stand_in,
                               control_block(bench), ".end"]))
    figures, log = run_deck(deck, timeout=120)
    return {name: values[-1] for name, values in figures.items()}, log


def flag_pulses(*starts_us):
    """Flag pulses of 40 ns, each starting the given time after the start of the ripple window."""
    points = "0 1 3u 1 3.001u 0"
    for start in starts_us:
        points += "".join(f" {{t_window + {start + offset}u}} {level}" for offset, level in
                          [(0, 0), (0.001, 1), (0.04, 1), (0.041, 0)])
    return f"vflag flag 0 pwl({points})"


RIPPLE_RAIL = ["vdd vdd 0 1.0", "bhalf half 0 v = v(vdd) / 2", "vrst rst_n 0 pwl(0 0 3u 0 3.001u 1)"]


def test_ripple_counts_each_flag_assertion(tmp_path):
    figures, _ = run(tmp_path, "ripple.sp", RIPPLE_RAIL + [flag_pulses(0.3, 1.8, 3.3)])
    assert figures["false_flags"] == 3


def test_ripple_counts_nothing_before_the_window(tmp_path):
    figures, _ = run(tmp_path, "ripple.sp", RIPPLE_RAIL + [flag_pulses(-3.7)])
    assert figures["false_flags"] == 0


def test_ripple_flag_stuck_high_counts(tmp_path):
    stuck = "vflag flag 0 dc 1"
    figures, _ = run(tmp_path, "ripple.sp", RIPPLE_RAIL + [stuck])
    assert figures["false_flags"] >= 1


def test_ripple_missing_flag_fails(tmp_path):
    figures, log = run(tmp_path, "ripple.sp", RIPPLE_RAIL)
    assert "false_flags" not in figures
    assert "rror" in log


DROOP_RAIL = ["vrst rst_n 0 pwl(0 0 3u 0 3.001u 1.08)"]


@pytest.mark.parametrize("latency_ns", [112, 200])
def test_droop_latency_from_the_droop(tmp_path, latency_ns):
    flag = (f"vflag flag 0 pwl(0 1 3u 1 3.001u 0 {{t_droop + {latency_ns}n}} 0 "
            f"{{t_droop + {latency_ns + 1}n}} 0.85)")
    figures, _ = run(tmp_path, "droop_fast.sp", DROOP_RAIL + [flag])
    assert figures["latency_ns"] == pytest.approx(latency_ns + 0.5, abs=0.6)


def test_droop_flag_high_before_fails_the_row(tmp_path):
    flag = ("vflag flag 0 pwl(0 1 {t_droop + 62n} 1 {t_droop + 63n} 0 {t_droop + 162n} 0 "
            "{t_droop + 163n} 0.85)")
    figures, _ = run(tmp_path, "droop_fast.sp", DROOP_RAIL + [flag])
    assert figures["latency_ns"] > 1000


def test_droop_reset_after_the_droop_fails(tmp_path):
    reset = "vrst rst_n 0 pwl(0 0 3u 0 3.001u 1.08 {t_droop + 62n} 1.08 {t_droop + 63n} 0)"
    flag = "vflag flag 0 pwl(0 1 3u 1 3.001u 0 {t_droop + 112n} 0 {t_droop + 113n} 0.85)"
    figures, log = run(tmp_path, "droop_fast.sp", [reset, flag])
    assert figures["latency_ns"] > 1000
    assert "rst_n asserted after the droop" in log


def test_droop_never_flagged_fails(tmp_path):
    flag = "vflag flag 0 pwl(0 1 3u 1 3.001u 0)"
    figures, log = run(tmp_path, "droop_fast.sp", DROOP_RAIL + [flag])
    assert "latency_ns" not in figures or figures["latency_ns"] > 1000
    assert "rror" in log or "failed" in log


@pytest.mark.parametrize("load_ohm, current_ua", [(24000, 50), (12000, 100)])
def test_current_is_drawn_current_in_microamps(tmp_path, load_ohm, current_ua):
    stand_in = ["vsup sup 0 1.2", f"rload sup 0 {load_ohm}", "vrst rst_n 0 1.2"]
    figures, _ = run(tmp_path, "current_fast.sp", stand_in)
    assert figures["idd_ua"] == pytest.approx(current_ua, rel=0.01)


def test_current_before_release_fails_the_row(tmp_path):
    stand_in = ["vsup sup 0 1.2", "rload sup 0 24000", "vrst rst_n 0 0"]
    figures, _ = run(tmp_path, "current_fast.sp", stand_in)
    assert figures["idd_ua"] > 1000


def test_current_without_reset_line_fails_the_row(tmp_path):
    stand_in = ["vsup sup 0 1.2", "rload sup 0 24000"]
    figures, _ = run(tmp_path, "current_fast.sp", stand_in)
    assert figures["idd_ua"] > 1000


def function_stand_in(flag, reset):
    rail = (ROOT / "benches/function.sp").read_text()
    rail = rail[rail.index("* event times"):rail.index("* clock")].replace("bsup sup 0", "bsup vdd 0")
    return [".param vdd=1.2", ".csparam corner_vdd = 1.2", rail, *flag,
            "vrst rst_n 0 pwl(" + reset + ")",
            "bhalf half 0 v = v(vdd) / 2",
            ".subckt monitor",
            "vhdr hdr_slow_n 0 pwl(0 1.2 {t_slow1 + 1.555u} 1.2 {t_slow1 + 1.556u} 0 "
            "{t_slow1 + 2.055u} 0 {t_slow1 + 2.056u} 1.2)",
            "vpor por_n 0 pwl(0 0 {t_fast1 - 2.105u} 0 {t_fast1 - 2.104u} 1.2)",
            ".ends", "xdut monitor"]


# An ideal monitor: falling threshold 0.96 V, release point 0.98 V, and a 40 ns filter in place
# of the two-conversion confirmation, so that a 20 ns spike does not raise flag.
GOOD_FLAG = ["braw raw 0 v = v(vdd) < (v(flag) > 0.5 ? 0.98 : 0.96) ? 1 : 0",
             "rfilter raw filtered 40k", "cfilter filtered 0 1p",
             "bflag flag 0 v = v(filtered) > 0.5 ? 1 : 0"]
RELEASE = "0 0 {t_fast1 - 0.605u} 0 {t_fast1 - 0.604u} 1.2"
GOOD_RESET = (RELEASE + " {t_dip1 + 0.1u} 1.2 {t_dip1 + 0.101u} 0 {t_fast3 - 3.6u} 0"
              " {t_fast3 - 3.599u} 1.2 {t_dip2 + 0.04u} 1.2 {t_dip2 + 0.041u} 0 {t_fast4 - 4.66u} 0"
              " {t_fast4 - 4.659u} 1.2")


def test_function_counts_no_failure_on_a_correct_run(tmp_path):
    figures, _ = run(tmp_path, "function.sp", function_stand_in(GOOD_FLAG, GOOD_RESET))
    assert figures["failures"] == 0


def test_function_measures_the_thresholds_from_the_flag(tmp_path):
    figures, _ = run(tmp_path, "function.sp", function_stand_in(GOOD_FLAG, GOOD_RESET))
    # flag moves 28 ns after each crossing and the rail is read 100 ns before that, at 80 mV/us
    assert figures["falling"] == pytest.approx(0.96 + 0.08 * 0.072, abs=0.003)
    assert figures["release"] == pytest.approx(0.98 - 0.08 * 0.072, abs=0.003)


def test_function_counts_a_flag_stuck_high(tmp_path):
    figures, _ = run(tmp_path, "function.sp", function_stand_in(["vflag flag 0 1"], GOOD_RESET))
    assert figures["failures"] == 9


def test_function_counts_a_reset_that_never_asserts_again(tmp_path):
    reset = RELEASE
    figures, _ = run(tmp_path, "function.sp", function_stand_in(GOOD_FLAG, reset))
    assert figures["failures"] == 2


def test_function_without_flag_fails(tmp_path):
    figures, log = run(tmp_path, "function.sp", function_stand_in([], GOOD_RESET))
    assert "rror" in log
    assert figures.get("failures", 1) > 0


SLOW_RESET = "vrst rst_n 0 pwl(0 0 7u 0 7.001u 1.08)"


def test_droop_slow_takes_the_last_flag_edge(tmp_path):
    flag = ("vflag flag 0 pwl(0 0 {t_droop + 0.08u} 0 {t_droop + 0.081u} 0.85 {t_droop + 0.13u} 0.85 "
            "{t_droop + 0.131u} 0 {t_droop + 87.58u} 0 {t_droop + 87.581u} 0.85)")
    figures, _ = run(tmp_path, "droop_slow.sp", [SLOW_RESET, flag])
    assert figures["latency_us"] == pytest.approx(87.58, abs=0.05)


def test_droop_slow_reset_after_the_droop_fails(tmp_path):
    flag = "vflag flag 0 pwl(0 0 {t_droop + 0.5u} 0 {t_droop + 0.501u} 0.85)"
    reset = "vrst rst_n 0 pwl(0 0 7u 0 7.001u 1.08 {t_droop + 0.5u} 1.08 {t_droop + 0.501u} 0)"
    figures, _ = run(tmp_path, "droop_slow.sp", [reset, flag])
    assert figures["latency_us"] > 1000


def test_droop_slow_flag_not_held_fails(tmp_path):
    flag = ("vflag flag 0 pwl(0 0 {t_droop + 19.5u} 0 {t_droop + 19.501u} 0.85 {t_droop + 20.5u} 0.85 "
            "{t_droop + 20.501u} 0)")
    figures, _ = run(tmp_path, "droop_slow.sp", [SLOW_RESET, flag])
    assert figures["latency_us"] > 1000
