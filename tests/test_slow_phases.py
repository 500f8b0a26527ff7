import pytest

from ngspice_run import run_bench_with_stand_ins


# stand-in oscillator: first rise at 50 ns, so its second rise is at 50 ns + one period
PERIOD = 200e-9
HIGH = 50e-9


def run_bench(tmp_path, name, a=0.0, m=0.0, period=PERIOD, high=HIGH, read_node="trip"):
    return run_bench_with_stand_ins(
        tmp_path, name, "stand_in_cells.sp",
        [f".param offset_a={a} offset_b=0 offset_c=0 offset_m={m}",
         f".param osc_period={period} osc_high={high}"], read_node)


def read_mv(a, m, strobe):
    # the stand-in latch reads 6 ns after the strobe, and the threshold moves with that time
    return 1000 * (a + m * (strobe + 6e-9))


@pytest.mark.parametrize("high", [50e-9, 120e-9])
def test_settle_compares_for_the_high_phase(tmp_path, high):
    m = 0.02 / 1e-6
    figures, _ = run_bench(tmp_path, "settle_slow", a=0.002, m=m, high=high)
    assert figures["err_c0_mv"][0] == pytest.approx(read_mv(0.002, m, 660e-9 + high), abs=0.1)
    # the long search strobes one high phase later
    assert figures["long_mv"][0] == pytest.approx(-1000 * m * high, abs=0.1)


def test_settle_long_shift_keeps_its_sign(tmp_path):
    m = -0.02 / 1e-6
    figures, _ = run_bench(tmp_path, "settle_slow", m=m)
    assert figures["long_mv"][0] == pytest.approx(1.0, abs=0.1)


def test_threshold_bench_strobes_after_the_high_phase(tmp_path):
    m = 0.02 / 1e-6
    figures, log = run_bench(tmp_path, "thr_slow", a=0.002, m=m)
    assert "period 200" in log and "high 50" in log
    assert figures["err_c0_mv"][0] == pytest.approx(read_mv(0.002, m, 660e-9 + HIGH), abs=0.3)


@pytest.mark.parametrize("name, figure", [("settle_slow", "long_mv"), ("thr_slow", "err_c0_mv")])
def test_no_oscillator_period_gives_no_figure(tmp_path, name, figure):
    # a period longer than the timing run leaves no second rising edge
    figures, log = run_bench(tmp_path, name, period=3e-6, high=1e-6)
    assert "no oscillator period found" in log
    assert figure not in figures


def test_settle_missing_decision_node_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "settle_slow", read_node="no_such_node")
    assert "rror" in log
    assert "long_mv" not in figures
