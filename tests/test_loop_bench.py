import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "loop_known.sp"
BENCH = ROOT / "benches" / "loop.sp"


def _control(deck):
    match = re.search(r"^\.control\n.*?^\.endc\n", deck.read_text(), re.S | re.M)
    if match is None:
        raise ValueError(f"{deck}: no control block")
    return match.group(0)


def _exact(frequency):
    s = 2j * np.pi * frequency
    gain = -1000 / (1 + s / (2 * np.pi * 1e3))
    shunt = 1 / (1 / 20e3 + s * 3e-12 + s * 1e-12)
    return -gain * shunt / (10e3 + shunt)


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path_factory.mktemp("loop") / "loop.sp"
    deck.write_text(CASE.read_text() + "\n" + _control(BENCH) + ".end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=deck.parent)
    assert run.returncode == 0, run.stderr
    return _figures(run.stdout)


def test_loop_bench_gives_the_gain_of_a_known_loop(printed):
    assert printed["loop_gain_db"] == pytest.approx(20 * math.log10(abs(_exact(1e3))), abs=0.05)


def test_loop_bench_gives_the_phase_margin_of_a_known_loop(printed):
    frequency = np.logspace(3, 9, 200001)
    magnitude = np.abs(_exact(frequency))
    unity = frequency[np.argmax(magnitude < 1)]
    margin = 180 + np.degrees(np.angle(_exact(unity)))
    assert printed["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert printed["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_control_block_must_be_there(tmp_path):
    bare = tmp_path / "bare.sp"
    bare.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(ValueError):
        _control(bare)
