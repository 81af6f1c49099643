import numpy as np
import pytest

from measure import losses

NS = 1e-9


def _table(il=0.1, vin=3.3):
    time = np.arange(0, 1000 * NS, 0.01 * NS)
    phase = time % (125 * NS)
    ground = phase < 10 * NS
    high = (phase >= 10 * NS) & (phase < 50 * NS)
    rail1 = (phase >= 10 * NS) & (phase < 70 * NS)
    rail2 = phase >= 72 * NS
    current = np.full_like(time, il)
    lx1 = np.where(high, vin - 0.4 * il, -0.2 * il)
    lx2 = np.where(ground, 0.5 * il, np.where(rail1, 1.2 + 0.2 * il, np.where(rail2, 0.9 + 0.3 * il, 1.9)))
    return {
        "time": time, "il": current, "vin": np.full_like(time, vin), "lx1": lx1, "lx2": lx2,
        "vo1": np.full_like(time, 1.2), "vo2": np.full_like(time, 0.9), "vddl": np.full_like(time, 1.2),
        "s1on": np.where(rail1, 1.2, 0.0), "s2on": np.where(rail2, 1.2, 0.0), "mgon": np.where(ground, 1.2, 0.0),
        "pin": np.full_like(time, 0.2), "pout": np.full_like(time, 0.15), "estore": np.full_like(time, 1e-6),
    }


def test_each_switch_takes_its_own_share():
    values = losses.breakdown(_table(), 0, 875 * NS)
    assert values["hs"] == pytest.approx(0.4 * 0.01 * 40 / 125, rel=1e-3)
    assert values["ls"] == pytest.approx(0.2 * 0.01 * 85 / 125, rel=1e-3)
    assert values["s1"] == pytest.approx(0.2 * 0.01 * 60 / 125, rel=1e-3)
    assert values["s2"] == pytest.approx(0.3 * 0.01 * 53 / 125, rel=1e-3)
    assert values["mg"] == pytest.approx(0.5 * 0.01 * 10 / 125, rel=1e-3)
    assert values["lx2_dead"] == pytest.approx(1.0 * 0.1 * 2 / 125, rel=5e-3)
    assert values["lx1_dead"] == 0


def test_losses_scale_with_the_square_of_the_current_and_add_up():
    small, large = (losses.breakdown(_table(il), 0, 875 * NS) for il in (0.1, 0.2))
    assert large["s1"] == pytest.approx(4 * small["s1"], rel=1e-3)
    assert large["hs"] == pytest.approx(4 * small["hs"], rel=1e-3)
    values = losses.breakdown(_table(), 0, 875 * NS)
    assert sum(values.values()) == pytest.approx(0.05, rel=1e-9)


def test_a_window_outside_the_run_fails():
    with pytest.raises(ValueError):
        losses.breakdown(_table(), 500 * NS, 2000 * NS)


def test_dead_time_below_the_lower_rail_counts_against_ground():
    table = _table()
    phase = table["time"] % (125 * NS)
    fading = (phase >= 70 * NS) & (phase < 72 * NS)
    table["lx2"] = np.where(fading, 0.05, table["lx2"])
    values = losses.breakdown(table, 0, 875 * NS)
    assert values["lx2_dead"] == pytest.approx(0.05 * 0.1 * 2 / 125, rel=5e-3)


def test_stored_energy_taken_by_the_window_is_not_a_loss():
    table = _table()
    table["estore"] = 1e-6 + 2e-9 * table["time"] / (1000 * NS)
    steady = losses.breakdown(_table(), 0, 875 * NS)
    charging = losses.breakdown(table, 0, 875 * NS)
    assert charging["rest"] == pytest.approx(steady["rest"] - 2e-3, rel=1e-6)
    table["estore"] = 1e-6 - 2e-9 * table["time"] / (1000 * NS)
    discharging = losses.breakdown(table, 0, 875 * NS)
    assert discharging["rest"] == pytest.approx(steady["rest"] + 2e-3, rel=1e-6)


def test_a_table_without_stored_energy_fails():
    table = _table()
    del table["estore"]
    with pytest.raises(KeyError):
        losses.breakdown(table, 0, 875 * NS)
