from pathlib import Path

import pytest

from ngspice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]


def run_search(tmp_path, offset_a, offset_b, offset_c, read_node="trip", level_tap0=2, level_tap1=1,
               t_probe="10n"):
    deck = tmp_path / "search.sp"
    search = (ROOT / "benches/threshold_search.inc").read_text()
    search = search.replace("v(trip)[", f"v({read_node})[").replace("$ROOT", str(ROOT))
    deck.write_text("\n".join([
        "threshold search with stand-in blocks",
        ".param vref=0.6",
        f".param offset_a={offset_a} offset_b={offset_b} offset_c={offset_c} offset_m=0",
        f".include {ROOT}/tests/cases/stand_in_cells.sp",
        "vaz az_src 0 pulse(1.4 0 20n 100p 100p 19.9n 40n)",
        "vst strobe_src 0 pulse(1.4 0 20n 100p 100p 19.9n 40n)",
        "vhf hdr_fast_src 0 dc 0",
        "vhs hdr_slow_src 0 dc 1.4",
        f".csparam t_probe = {t_probe}",
        ".csparam t_step = 1n",
        ".csparam t_max = 1n",
        ".csparam t_retry = 0.5n",
        f".csparam level_tap0 = {level_tap0}",
        f".csparam level_tap1 = {level_tap1}",
        search,
        ".end",
    ]))
    return run_deck(deck)


def offset_mv(tap, a, b, c):
    return 1000 * (a + b * tap + c * tap * tap)


@pytest.mark.parametrize("a, b, c, level_tap0, level_tap1",
                         [(0.0033, -0.0021, 0.0004, 2, 1), (-0.0071, 0.0016, -0.0001, 2, 1),
                          (0.0047, 0.0062, -0.0003, 1, 0)])
def test_known_thresholds(tmp_path, a, b, c, level_tap0, level_tap1):
    figures, _ = run_search(tmp_path, a, b, c, level_tap0=level_tap0, level_tap1=level_tap1)
    for code in range(8):
        assert figures[f"err_c{code}_mv"][0] == pytest.approx(offset_mv(code, a, b, c), abs=0.3)
    hysteresis = [20 + offset_mv(code + 1, a, b, c) - offset_mv(code, a, b, c) for code in range(8)]
    assert figures["hyst_mv"] == pytest.approx(hysteresis, abs=0.4)


@pytest.mark.parametrize("level_tap0, level_tap1", [(2, 1), (1, 0)])
def test_offset_beyond_the_first_window_widens_the_search(tmp_path, level_tap0, level_tap1):
    figures, _ = run_search(tmp_path, 0.09, 0, 0, level_tap0=level_tap0, level_tap1=level_tap1)
    assert figures["err_c0_mv"][0] == pytest.approx(90, abs=0.3)
    assert figures["err_c7_mv"][0] == pytest.approx(90, abs=0.3)


def test_step_between_taps_widens_the_search(tmp_path):
    figures, _ = run_search(tmp_path, 0.0, 0.0, 0.0009)
    assert figures["err_c7_mv"][0] == pytest.approx(0.9 * 49, abs=0.3)


def test_missing_decision_node_fails(tmp_path):
    figures, log = run_search(tmp_path, 0.0, 0.0, 0.0, read_node="no_such_node")
    assert "rror" in log
    assert all(abs(value) > 50 for value in figures.get("err_c0_mv", [99]))


def test_centre_near_the_trip_point_costs_two_probes(tmp_path):
    # tap 0 bisects +-8 mV in 5 probes, and every later tap walks from a centre within 0.5 mV
    figures, log = run_search(tmp_path, 0.0031, 0.0, 0.0, level_tap0=1, level_tap1=0)
    assert figures["err_c3_mv"][0] == pytest.approx(3.1, abs=0.3)
    assert "probes run: 21" in log


@pytest.mark.parametrize("sign", [1, -1])
def test_walk_beyond_two_millivolts_bisects(tmp_path, sign):
    # a 6 mV step from tap 0 to tap 1 leaves the walk of tap 1 after 2 mV in either direction
    figures, _ = run_search(tmp_path, 0.0, sign * 0.006, 0.0, level_tap0=1, level_tap1=0)
    assert figures["err_c1_mv"][0] == pytest.approx(sign * 6, abs=0.3)
    assert figures["err_c7_mv"][0] == pytest.approx(sign * 42, abs=0.3)


def test_no_probe_length_gives_no_figure(tmp_path):
    figures, log = run_search(tmp_path, 0.0033, 0, 0, t_probe="0")
    assert not any(name.startswith("err_c") for name in figures)
    assert "no probe length" in log
