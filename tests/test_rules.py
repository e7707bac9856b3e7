"""The project's own layout rule script, on layouts with a known answer."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts  # noqa: E402
import rules  # noqa: E402


@pytest.mark.parametrize("name, shapes, worst, meets", rule_layouts.TIE_CASES, ids=[c[0] for c in rule_layouts.TIE_CASES])
def test_tie_distance(tmp_path, name, shapes, worst, meets):
    layout, top = rules.load(rule_layouts.write(tmp_path / f"{name}.gds", shapes))
    report = rules.tie_distance(layout, top)
    if math.isinf(worst):
        assert math.isinf(report.worst_um)
    else:
        assert report.worst_um == pytest.approx(worst, abs=0.03)
    assert (report.uncovered_um2 == 0.0) == meets


@pytest.mark.parametrize("name, shapes, rule, violates", rule_layouts.WIDE_CASES, ids=[c[0] for c in rule_layouts.WIDE_CASES])
def test_wide_spacing(tmp_path, name, shapes, rule, violates):
    layout, top = rules.load(rule_layouts.write(tmp_path / f"{name}.gds", shapes))
    chosen = next(r for r in rules.WIDE_RULES if r.name == rule)
    report = rules.wide_spacing(layout, top, chosen)
    assert (report.violations > 0) == violates
    for other in rules.WIDE_RULES:
        if other.layer != chosen.layer:
            assert rules.wide_spacing(layout, top, other).violations == 0


def test_whole_check_exit_codes(tmp_path, capsys):
    good = rule_layouts.write(tmp_path / "good.gds", rule_layouts.TIE_CASES[0][1])
    bad = rule_layouts.write(tmp_path / "bad.gds", rule_layouts.WIDE_CASES[0][1] + rule_layouts.tie())
    assert rules.main([str(good)]) == 0
    assert rules.main([str(good), str(bad)]) == 1
    assert "VIOLATES" in capsys.readouterr().out


def test_missing_or_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert rules.main([str(garbled)]) == 2
    assert rules.main([]) == 2
