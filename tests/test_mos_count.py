from pathlib import Path

import pytest

from scripts import mos_count

CASES = Path(__file__).parent / "cases"


def test_counts_instances_through_the_hierarchy():
    table = mos_count.by_block([CASES / "mos_count_top.sp"], "top")
    assert table == {"top": (1, 4), "stage": (2, 1), "pair": (6, 2)}
    assert sum(times * each for times, each in table.values()) == 18


def test_main_prints_the_total(capsys):
    assert mos_count.main([str(CASES / "mos_count_top.sp"), "--top", "top"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].split() == ["total", "18"]


@pytest.mark.parametrize("case", ["mos_count_missing.sp", "mos_count_undefined.sp", "mos_count_absent.sp"])
def test_broken_netlists_fail(case):
    with pytest.raises(mos_count.NetlistError):
        mos_count.by_block([CASES / case], "top")
    assert mos_count.main([str(CASES / case), "--top", "top"]) == 1


def test_unknown_top_fails():
    with pytest.raises(mos_count.NetlistError):
        mos_count.by_block([CASES / "mos_count_top.sp"], "pair_of_stages")
