import numpy as np
import pytest

from measure import converter, tran
from measure.waveform import WaveformError, edges, integral, read_table

NS, US = 1e-9, 1e-6


def test_edges_pick_direction_and_interpolate():
    time = np.linspace(0, 4, 401)
    square = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert edges(time, square, 0.5, rising=True) == pytest.approx([1.005], abs=0.006)
    assert edges(time, square, 0.5, rising=False) == pytest.approx([2.995], abs=0.006)
    ramp = 2 * time
    assert edges(time, ramp, 3.0) == pytest.approx([1.5])
    assert edges(time, ramp, 3.0, rising=False).size == 0


def test_integral_interpolates_its_ends():
    time = np.linspace(0, 1, 11)
    assert integral(time, 3 * time**0, 0.25, 0.75) == pytest.approx(1.5)
    assert integral(time, time, 0, 1) == pytest.approx(0.5)
    with pytest.raises(WaveformError):
        integral(time, time, 0.5, 1.5)


def test_error_pct_takes_the_worst_window_in_either_order():
    time = np.linspace(0, 10, 1001)
    volts = np.full_like(time, 1.2)
    volts[(time > 2) & (time < 3)] = 1.2 + 0.012
    volts[(time > 6) & (time < 7)] = 1.2 - 0.024
    early, late = (1, 4), (5, 8)
    assert converter.error_pct(time, volts, 1.2, [early, late]) == pytest.approx(2.0)
    assert converter.error_pct(time, volts, 1.2, [late, early]) == pytest.approx(2.0)
    assert converter.error_pct(time, volts, 1.2, [early]) == pytest.approx(1.0)


def test_peak_to_peak_of_a_sine():
    time = np.linspace(0, 1e-6, 10001)
    volts = 0.9 + 0.005 * np.sin(2 * np.pi * 8e6 * time)
    assert converter.peak_to_peak(time, volts, 0, 1e-6) == pytest.approx(0.010, rel=1e-3)


def test_step_time_and_a_missing_step():
    time = np.linspace(0, 20 * US, 2001)
    current = np.interp(time, [0, 10 * US, 10.01 * US, 20 * US], [5e-3, 5e-3, 50e-3, 50e-3])
    assert converter.step_time(time, current, 5e-3, 50e-3) == pytest.approx(10.005 * US, abs=1 * NS)
    with pytest.raises(WaveformError):
        converter.step_time(time, np.full_like(time, 5e-3), 5e-3, 50e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_deviation_is_a_magnitude_from_the_mean_before(sign):
    time = np.linspace(0, 10 * US, 10001)
    volts = 0.9 + 0.001 * np.sin(2 * np.pi * 8e6 * time)
    volts = volts + sign * 0.006 * np.exp(-((time - 6 * US) / (0.3 * US)) ** 2) * (time > 5 * US)
    assert converter.deviation(time, volts, 5 * US, 1 * US, 3 * US) == pytest.approx(0.006 + 0.001, abs=3e-4)


def test_whole_periods_bound_rising_edges():
    time = np.linspace(0, 1000 * NS, 100001)
    clock = ((time % (125 * NS)) < 62.5 * NS).astype(float)
    start, stop = converter.whole_periods(time, clock, 0.5, 100 * NS, 900 * NS)
    assert start == pytest.approx(125 * NS, abs=0.02 * NS)
    assert stop == pytest.approx(875 * NS, abs=0.02 * NS)


def test_efficiency_takes_stored_energy_off_the_input():
    time = np.linspace(0, 1, 1001)
    power_in, power_out = np.full_like(time, 1.0), np.full_like(time, 0.8)
    assert converter.efficiency_pct(time, power_in, power_out, np.zeros_like(time), 0, 1) == pytest.approx(80.0)
    charging = 0.1 * time
    assert converter.efficiency_pct(time, power_in, power_out, charging, 0, 1) == pytest.approx(0.8 / 0.9 * 100)
    assert converter.efficiency_pct(time, power_in, power_out, -charging, 0, 1) == pytest.approx(0.8 / 1.1 * 100)


def test_average_of_a_ramp_and_a_square():
    time = np.linspace(0, 1, 1001)
    assert converter.average(time, 2 * time, 0, 1) == pytest.approx(1.0)
    square = np.where(time < 0.25, 0.4, 0.0)
    assert converter.average(time, square, 0, 0.5) == pytest.approx(0.2, abs=1e-3)
    assert converter.average(time, square, 0.5, 1) == pytest.approx(0.0)


def test_gate_source_uses_the_lower_channel_end():
    assert converter.gate_source(np.array([4.0]), np.array([1.2]), np.array([1.3]))[0] == pytest.approx(2.8)
    assert converter.gate_source(np.array([4.0]), np.array([1.4]), np.array([1.2]))[0] == pytest.approx(2.8)


def _switch(time, start, stop, level, droop, rise=1 * NS):
    """An output switch whose gate ramps up for rise after the command and then droops."""
    on = ((time >= start) & (time < stop)).astype(float)
    gate = np.where(on > 0, level - droop * (time - start) / (stop - start), 0.0)
    ramp = (time >= start) & (time < start + rise)
    gate[ramp] = level * (time[ramp] - start) / rise
    boost = np.full_like(time, level + 0.1)
    return on, gate, boost


@pytest.mark.parametrize("order", [0, 1])
def test_vgs_extremes_finds_the_worst_switch_in_either_order(order):
    time = np.linspace(0, 400 * NS, 40001)
    drain = np.zeros_like(time)
    on1, gate1, boost1 = _switch(time, 50 * NS, 150 * NS, 3.0, 0.2)
    on2, gate2, boost2 = _switch(time, 200 * NS, 300 * NS, 3.1, 0.6)
    switches = [(on1, gate1, drain, drain, boost1), (on2, gate2, drain, drain, boost2)][::1 - 2 * order]
    lowest, highest = converter.vgs_extremes(time, switches, 0.5, 3 * NS, 0)
    assert lowest == pytest.approx(2.5, abs=0.01)
    assert highest == pytest.approx(3.1, abs=0.01)


def test_vgs_extremes_waits_for_a_slow_driver_but_not_for_one_that_never_settles():
    time = np.linspace(0, 400 * NS, 40001)
    drain = np.zeros_like(time)
    on, gate, boost = _switch(time, 50 * NS, 150 * NS, 3.0, 0.2, rise=5 * NS)
    lowest, _ = converter.vgs_extremes(time, [(on, gate, drain, drain, boost)], 0.5, 3 * NS, 0)
    assert lowest == pytest.approx(2.8, abs=0.01)
    weak = np.minimum(gate, 1.5)
    lowest, _ = converter.vgs_extremes(time, [(on, weak, drain, drain, boost)], 0.5, 3 * NS, 0)
    assert lowest == pytest.approx(1.5, abs=0.01)


def test_vgs_extremes_judges_from_the_skip_after_the_gate_settles():
    time = np.linspace(0, 400 * NS, 40001)
    drain = np.zeros_like(time)
    on = ((time >= 50 * NS) & (time < 150 * NS)).astype(float)
    rising = 3.0 * (1 - np.exp(-(time - 50 * NS) / NS))
    gate = np.where(on > 0, rising, 0.0)
    boost = np.full_like(time, 3.0)
    lowest, _ = converter.vgs_extremes(time, [(on, gate, drain, drain, boost)], 0.5, 3 * NS, 0)
    assert lowest == pytest.approx(3.0 * (1 - np.exp(-(np.log(10) + 3))), abs=2e-3)


def test_vgs_extremes_needs_a_conduction():
    time = np.linspace(0, 100 * NS, 101)
    zero = np.zeros_like(time)
    with pytest.raises(WaveformError):
        converter.vgs_extremes(time, [(zero, zero, zero, zero, zero)], 0.5, 3 * NS, 0)


def test_served_needs_hunger_service_and_satisfaction():
    time = np.linspace(0, 10, 1001)
    hungry = ((time > 2) & (time < 4)).astype(float)
    switch = ((time > 2.5) & (time < 3)).astype(float)
    assert converter.served(time, hungry, switch, 0.5, 1, 5)
    assert not converter.served(time, hungry, np.zeros_like(time), 0.5, 1, 5)
    assert not converter.served(time, hungry, switch, 0.5, 1, 3.5)
    assert not converter.served(time, np.zeros_like(time), switch, 0.5, 1, 5)


def test_served_counts_a_rail_already_hungry_at_the_window_start():
    time = np.linspace(0, 10, 1001)
    hungry = (time < 4).astype(float)
    switch = ((time > 2.5) & (time < 3)).astype(float)
    assert converter.served(time, hungry, switch, 0.5, 1, 5)
    assert not converter.served(time, hungry, switch, 0.5, 3.5, 5)


def test_read_table_refuses_bad_input(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "none.txt", ["time"])
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1 2\n")
    assert read_table(good, ["time", "v(a)"])["v(a)"] == pytest.approx([1, 2])
    with pytest.raises(WaveformError):
        read_table(good, ["time", "v(b)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1 two\n")
    with pytest.raises(WaveformError):
        read_table(garbled, ["time", "v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1\n")
    with pytest.raises(WaveformError):
        read_table(short, ["time", "v(a)"])


def _converter_table(v1_offset=0.0, bump=0.0, never_hungry=False):
    time = np.arange(0, 25 * US, 0.5 * NS)
    step1, step2, run = 10 * US, 17.5 * US, 3 * US
    phase = time % (125 * NS)
    clock = (phase < 62.5 * NS).astype(float) * 1.2
    vo1 = 1.2 + v1_offset + 0.002 * np.sin(2 * np.pi * time / (125 * NS))
    vo2 = 0.9 + 0.001 * np.sin(2 * np.pi * time / (125 * NS))
    vo2 = vo2 + bump * np.exp(-((time - step1 - 1 * US) / (0.2 * US)) ** 2)
    s1on = ((phase > 15 * NS) & (phase < 60 * NS) & (time > run)).astype(float) * 1.2
    s2on = ((phase > 65 * NS) & (phase < 110 * NS) & (time > run)).astype(float) * 1.2
    hungry = ((time > 4 * US) & (time < 4.5 * US)).astype(float) * 1.2 * (not never_hungry)
    return {
        "time": time, "vo1": vo1, "vo2": vo2, "lx2": np.where(s1on > 0, vo1, np.where(s2on > 0, vo2, 0.0)),
        "lx1": np.where(s1on > 0, 3.2, -0.01), "vin": np.full_like(time, 3.3), "mgon": ((s1on + s2on) == 0) * 1.2,
        "pin": np.full_like(time, 0.1), "pout": np.full_like(time, 0.08), "estore": np.zeros_like(time),
        "clk": clock, "ready": (time > run) * 1.2, "run": (time > run) * 1.2, "vddl": np.full_like(time, 1.2),
        "s1on": s1on, "s2on": s2on, "g1": np.where(s1on > 0, vo1 + 2.8, 0.0), "g2": np.where(s2on > 0, vo2 + 2.7, 0.0),
        "bst1": vo1 + 2.85, "bst2": vo2 + 2.75,
        "h1": hungry, "h2": hungry, "il": 0.107 + 0.03 * np.sin(2 * np.pi * time / (125 * NS)),
        "iload1": np.where(time > step1, 50e-3, 5e-3), "iload2": np.where(time > step2, 50e-3, 5e-3),
    }


def test_tran_figures_on_a_known_run():
    values = tran.figures(_converter_table(v1_offset=0.012, bump=0.005))
    assert values["regulating"] == 1
    assert values["v1_error_pct"] == pytest.approx((0.012 + 0.002) / 1.2 * 100, rel=1e-3)
    assert values["v2_error_pct"] == pytest.approx(0.001 / 0.9 * 100, rel=2e-2)
    assert values["ripple_mv"] == pytest.approx(4.0, rel=1e-3)
    assert values["cross_mv"] == pytest.approx(6.0, rel=2e-2)
    assert values["efficiency_pct"] == pytest.approx(80.0)
    assert values["il_avg_ma"] == pytest.approx(107.0, rel=1e-3)
    assert sum(value for name, value in values.items() if name.startswith("loss_")) == pytest.approx(20.0, rel=1e-6)
    assert values["vgs_min_v"] == pytest.approx(2.7, abs=1e-6)
    assert values["vgs_max_v"] == pytest.approx(2.8, abs=1e-6)


def test_tran_regulating_fails_on_error_or_idle_rails():
    assert tran.figures(_converter_table(v1_offset=0.030))["regulating"] == 0
    assert tran.figures(_converter_table(never_hungry=True))["regulating"] == 0


def test_tran_main_fails_on_a_missing_table(tmp_path, capsys):
    assert tran.main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
