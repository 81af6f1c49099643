"""Figures of the short converter cases: a start parked at light load, a start with inductor current above the valley
limit, and a start at full load with rail 1 low."""

import os
import sys
from pathlib import Path

import numpy as np

from . import converter
from .waveform import WaveformError, edges, first_edge, integral, read_table, within

TARGET = {"vo1": 1.2, "vo2": 0.9}
COLUMNS = {
    "park": ["time", "vo1", "vo2", "run", "vddl", "il", "hson"],
    "inrush": ["time", "vo1", "vo2", "run", "vddl", "il", "hson"],
    "full_load": ["time", "vo1", "vo2", "run", "vddl", "clk", "il", "hson"],
}
FULL_LOAD_SETTLE = 0.5e-6


def after_run(table):
    half = float(table["vddl"][0]) / 2
    start = first_edge(table["time"], table["run"], half)
    if start is None:
        raise WaveformError("run never rises")
    return table["time"] >= start, half


def currents_at(time, current, times):
    return np.interp(times, time, current)


def park(table):
    """Lowest inductor current and worst rail error after run, starting parked with both rails satisfied."""
    mask, half = after_run(table)
    time = table["time"]
    pulses = edges(time[mask], table["hson"][mask], half)
    errors = {rail: float(np.max(np.abs(table[rail][mask] - target))) / target * 100
              for rail, target in TARGET.items()}
    return {"il_min_ma": float(np.min(table["il"][mask])) * 1e3, "v1_error_pct": errors["vo1"],
            "v2_error_pct": errors["vo2"], "hs_pulses": int(pulses.size)}


def inrush(table):
    """Peak inductor current, and the highest current at which a high-side pulse began."""
    mask, half = after_run(table)
    time = table["time"]
    pulses = edges(time[mask], table["hson"][mask], half)
    if not pulses.size:
        raise WaveformError("no high-side pulse after run")
    starts = currents_at(time, table["il"], pulses)
    return {"il_peak_ma": float(np.max(table["il"][mask])) * 1e3, "hs_start_max_ma": float(np.max(starts)) * 1e3,
            "hs_first_us": float(pulses[0]) * 1e6, "hs_pulses": int(pulses.size)}


def full_load(table):
    """Worst rail errors from 0.5 us after run, and the drift of rail 1, the high-side duty and the average inductor
    current over the whole periods of the second half of the run."""
    mask, half = after_run(table)
    time = table["time"]
    start = float(time[mask][0]) + FULL_LOAD_SETTLE
    stop = float(time[-1])
    errors = {rail: converter.error_pct(time, table[rail], target, [(start, stop)]) for rail, target in TARGET.items()}
    first, last = converter.whole_periods(time, table["clk"], half, (start + stop) / 2, stop)
    on = (table["hson"] > half).astype(float)
    duty = integral(time, on, first, last) / (last - first)
    window = within(time, first, last)
    slope = np.polyfit(time[window], table["vo1"][window], 1)[0]
    return {"v1_error_pct": errors["vo1"], "v2_error_pct": errors["vo2"], "v1_drift_mv_us": float(slope) * 1e-3,
            "hs_duty_pct": duty * 100, "il_avg_ma": converter.average(time, table["il"], first, last) * 1e3}


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if not argv or argv[0] not in COLUMNS:
        print(f"usage: python3 -m measure.cases {'|'.join(COLUMNS)} [RUN_FOLDER]", file=sys.stderr)
        return 2
    case = argv[0]
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = globals()[case](read_table(folder / f"{case}.txt", COLUMNS[case]))
    except WaveformError as error:
        print(f"error: {case} measurement: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
