import pytest

from ngspice_run import run_bench_with_stand_ins


def run_settle(tmp_path, a=0.0, m=0.0, up=0.0, down=0.0, read_node="trip"):
    return run_bench_with_stand_ins(
        tmp_path, "settle", "settle_cells.sp",
        [f".param offset_a={a} offset_m={m} offset_up={up} offset_down={down}"], read_node)


def test_known_threshold_and_no_history(tmp_path):
    figures, _ = run_settle(tmp_path, a=0.0033)
    assert figures["err_c0_mv"][0] == pytest.approx(3.3, abs=0.1)
    assert figures["long_mv"][0] == pytest.approx(0.0, abs=0.15)
    assert figures["memory_mv"][0] == pytest.approx(0.0, abs=0.15)


def test_long_compare_reads_the_later_threshold(tmp_path):
    # the long probe reads 40 ns later, 2.5 mV higher, so normal less long is -2.5 mV
    figures, _ = run_settle(tmp_path, m=0.0025 / 40e-9)
    assert figures["long_mv"][0] == pytest.approx(-2.5, abs=0.15)


@pytest.mark.parametrize("up, down, expected", [(0.3, 0.1, 3.0), (0.1, 0.3, -3.0),
                                                (-0.2, 0.05, -2.0), (0.05, -0.2, 2.0)])
def test_memory_is_the_larger_shift_by_magnitude(tmp_path, up, down, expected):
    # a first conversion 10 mV above moves the threshold by up * 10 mV, one below by -down * 10 mV
    figures, _ = run_settle(tmp_path, up=up, down=down)
    assert figures["above_mv"][0] == pytest.approx(10 * up, abs=0.15)
    assert figures["below_mv"][0] == pytest.approx(-10 * down, abs=0.15)
    assert figures["memory_mv"][0] == pytest.approx(expected, abs=0.15)


def test_threshold_outside_the_window_gives_no_figure(tmp_path):
    figures, log = run_settle(tmp_path, a=0.05)
    assert "err_c0_mv" not in figures
    assert "window's edge" in log


def test_missing_decision_node_gives_no_figure(tmp_path):
    figures, log = run_settle(tmp_path, read_node="no_such_node")
    assert "rror" in log
    assert "long_mv" not in figures and "memory_mv" not in figures
