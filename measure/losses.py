"""Loss breakdown of a converter run over a window of whole clock periods.

Each conduction loss is the switch's voltage drop times the inductor current
while that switch is the one that conducts, averaged over the window. The
inductor takes its series resistance and the resistance across it. While no
switch is commanded on, the current goes on through the ground switch's fading
channel while LX2 is below VO2, and through the off switches into VO2 above
it. What the input delivers beyond the output, the change of stored energy and
these losses is gate drive, switching overlap and the controller.
"""

import numpy as np

from .converter import average

DCR = 0.06
PARALLEL = 476.0


def breakdown(table, start, stop):
    """Average losses in watts between start and stop, keyed by name."""
    time, il = table["time"], table["il"]
    vin, lx1, lx2 = table["vin"], table["lx1"], table["lx2"]
    half = float(table["vddl"][0]) / 2
    s1 = table["s1on"] > half
    s2 = table["s2on"] > half
    mg = table["mgon"] > half
    high = lx1 > vin / 2
    channel = (~high) & (lx1 > -0.3)

    def mean(power):
        return average(time, power, start, stop)

    losses = {
        "hs": mean(np.where(high, (vin - lx1) * il, 0.0)),
        "ls": mean(np.where(channel, -lx1 * il, 0.0)),
        "lx1_dead": mean(np.where(lx1 <= -0.3, -lx1 * il, 0.0)),
        "s1": mean(np.where(s1, (lx2 - table["vo1"]) * il, 0.0)),
        "s2": mean(np.where(s2 & ~s1, (lx2 - table["vo2"]) * il, 0.0)),
        "mg": mean(np.where(mg & ~s1 & ~s2, lx2 * il, 0.0)),
        "lx2_dead": mean(np.where(~(s1 | s2 | mg), np.where(lx2 > table["vo2"], lx2 - table["vo2"], lx2) * il, 0.0)),
        "inductor": mean(DCR * il**2 + (lx1 - lx2) ** 2 / PARALLEL),
    }
    stored = np.interp([start, stop], time, table["estore"])
    spent = mean(table["pin"]) - mean(table["pout"]) - float(stored[1] - stored[0]) / (stop - start)
    losses["rest"] = spent - sum(losses.values())
    return losses
