import numpy as np
import pytest

from measure import cases
from measure.waveform import WaveformError

NS, US = 1e-9, 1e-6


def _table(il, vo1=None, vo2=None, pulses=()):
    time = np.arange(0, 5 * US, 0.5 * NS)
    hson = np.zeros_like(time)
    for start in pulses:
        hson[(time >= start) & (time < start + 40 * NS)] = 1.2
    return {
        "time": time,
        "vo1": np.full_like(time, 1.2) if vo1 is None else vo1(time),
        "vo2": np.full_like(time, 0.9) if vo2 is None else vo2(time),
        "run": np.where(time > 10 * NS, 1.2, 0.0),
        "vddl": np.full_like(time, 1.2),
        "il": il(time),
        "hson": hson,
    }


def test_park_reads_the_lowest_current_after_run():
    dip = lambda t: -0.015 * np.exp(-((t - 2 * US) / (50 * NS)) ** 2)
    before_run = lambda t: dip(t) - 0.2 * (t < 5 * NS)
    values = cases.park(_table(before_run))
    assert values["il_min_ma"] == pytest.approx(-15.0, rel=1e-3)


@pytest.mark.parametrize("worse", ["vo1", "vo2"])
def test_park_rail_errors_in_either_order(worse):
    low = lambda target: (lambda t: target - 0.018 * (t > 3 * US))
    high = lambda target: (lambda t: target + 0.009 * (t > 3 * US))
    rails = {"vo1": high(1.2), "vo2": high(0.9)}
    rails[worse] = low(1.2 if worse == "vo1" else 0.9)
    values = cases.park(_table(lambda t: 0 * t, **rails))
    expected = {"vo1": (0.018 if worse == "vo1" else 0.009) / 1.2 * 100,
                "vo2": (0.018 if worse == "vo2" else 0.009) / 0.9 * 100}
    assert values["v1_error_pct"] == pytest.approx(expected["vo1"], rel=1e-6)
    assert values["v2_error_pct"] == pytest.approx(expected["vo2"], rel=1e-6)


def test_inrush_takes_the_current_at_each_pulse_start():
    falling = lambda t: 0.3 - 0.05e6 * t
    values = cases.inrush(_table(falling, pulses=(2 * US, 1 * US)))
    assert values["hs_start_max_ma"] == pytest.approx(250.0, abs=0.1)
    assert values["hs_first_us"] == pytest.approx(1.0, abs=1e-3)
    assert values["hs_pulses"] == 2
    assert values["il_peak_ma"] == pytest.approx(299.5, abs=0.1)


def test_inrush_needs_a_pulse_and_run():
    with pytest.raises(WaveformError):
        cases.inrush(_table(lambda t: 0.1 + 0 * t))
    table = _table(lambda t: 0.1 + 0 * t, pulses=(1 * US,))
    table["run"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        cases.inrush(table)


def test_main_refuses_missing_and_garbled_tables(tmp_path, capsys):
    assert cases.main(["park", str(tmp_path)]) == 1
    (tmp_path / "inrush.txt").write_text("time vo1 vo2 run vddl il hson\n0 1 1 0 1.2 0 0\n1e-9 1 1 x 1.2 0 0\n")
    assert cases.main(["inrush", str(tmp_path)]) == 1
    assert "inrush measurement" in capsys.readouterr().err
    assert cases.main(["nokind", str(tmp_path)]) == 2


def _full_load(vo1, vo2, on_ns=50):
    time = np.arange(0, 6 * US, 0.5 * NS)
    phase = (time - 20 * NS) % (125 * NS)
    clock = np.where((time >= 20 * NS) & (phase < 62.5 * NS), 1.2, 0.0)
    hson = np.where((time >= 20 * NS) & (phase >= 12 * NS) & (phase < (12 + on_ns) * NS), 1.2, 0.0)
    return {"time": time, "vo1": vo1(time), "vo2": vo2(time), "run": np.where(time > 10 * NS, 1.2, 0.0),
            "vddl": np.full_like(time, 1.2), "clk": clock, "il": np.full_like(time, 0.105), "hson": hson}


def test_full_load_reads_drift_duty_and_the_low_rail():
    sinking = lambda t: 1.1785 - 0.6e3 * t
    values = cases.full_load(_full_load(sinking, lambda t: 0.9 + 0 * t))
    assert values["v1_error_pct"] == pytest.approx((1.2 - sinking(6 * US)) / 1.2 * 100, rel=1e-4)
    assert values["v1_drift_mv_us"] == pytest.approx(-0.6, rel=1e-3)
    assert values["hs_duty_pct"] == pytest.approx(40.0, abs=0.1)
    assert values["il_avg_ma"] == pytest.approx(105.0, rel=1e-6)
    rising = cases.full_load(_full_load(lambda t: 1.1785 + 0.6e3 * t, lambda t: 0.9 + 0 * t, on_ns=30))
    assert rising["v1_drift_mv_us"] == pytest.approx(0.6, rel=1e-3)
    assert rising["hs_duty_pct"] == pytest.approx(24.0, abs=0.1)


def test_full_load_skips_the_first_half_microsecond():
    dip = lambda t: 1.2 - 0.03 * (t < 0.4 * US)
    values = cases.full_load(_full_load(dip, lambda t: 0.9 + 0 * t))
    assert values["v1_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worse", ["vo1", "vo2"])
def test_full_load_rail_errors_in_either_order(worse):
    rails = {"vo1": lambda t: 1.2 + 0.006 + 0 * t, "vo2": lambda t: 0.9 - 0.0045 + 0 * t}
    if worse == "vo1":
        rails["vo1"] = lambda t: 1.2 - 0.03 + 0 * t
    else:
        rails["vo2"] = lambda t: 0.9 + 0.0225 + 0 * t
    values = cases.full_load(_full_load(**rails))
    assert values["v1_error_pct"] == pytest.approx(2.5 if worse == "vo1" else 0.5, rel=1e-6)
    assert values["v2_error_pct"] == pytest.approx(2.5 if worse == "vo2" else 0.5, rel=1e-6)


def test_full_load_needs_run_and_whole_periods(tmp_path):
    table = _full_load(lambda t: 1.2 + 0 * t, lambda t: 0.9 + 0 * t)
    table["run"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        cases.full_load(table)
    table = _full_load(lambda t: 1.2 + 0 * t, lambda t: 0.9 + 0 * t)
    table["clk"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        cases.full_load(table)
    (tmp_path / "full_load.txt").write_text("time vo1 vo2 run vddl clk il\n0 1 1 0 1.2 0 0\n1e-9 1 1 0 1.2 0 0\n")
    assert cases.main(["full_load", str(tmp_path)]) == 1
