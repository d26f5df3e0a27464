"""Sizing report tests"""

import json

import jinja2
import pytest

from catkin_sizer.report import render_report
from conftest import ROOT


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_report_from_design_point_alone(kit):
    print(f"report: the committed {kit} design point renders the committed report exactly")
    design = json.loads((ROOT / "designs" / kit / "design.json").read_text())
    assert render_report(design) == (ROOT / "designs" / kit / "report.md").read_text()


@pytest.mark.parametrize("path", [("report", "timing"), ("report", "performance", "sndr_db"), ("top_plate_load",)])
def test_missing_figure_fails(path):
    print(f"report: a design point without {'.'.join(path)} fails to render")
    design = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    parent = design
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(jinja2.UndefinedError):
        render_report(design)


@pytest.mark.parametrize("slack, verdict", [(-1, "negative, so the conversion does not finish in time"), (1, "positive")])
def test_slack_just_either_side_of_zero(slack, verdict):
    print(f"report: a slack of {slack} ps reads as {verdict.split(',')[0]}")
    design = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
    design["report"]["timing"]["corners"][0]["slack_ps"] = slack
    assert f"so the slack is {slack} ps, which is {verdict}." in render_report(design)
