"""Flow report tests"""

import shutil
import sys
from pathlib import Path

import pytest

from measure import flow
from measure.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"
PLACES = {
    "6_finish.rpt": "reports",
    "5_route_drc.rpt": "reports",
    "6_drc.lyrdb": "reports",
    "6_ports.rpt": "reports",
    "5_2_route.log": "logs",
    "6_final.sdc": "results",
}


def work_tree(root):
    for name, folder in PLACES.items():
        target = root / folder / flow.DESIGN
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target / name)
    return root


def finish_report(paths):
    """A final report with one setup section holding the given corners and slacks"""
    lines = ["", "=" * 74, "finish report_checks -path_delay max", "-" * 74]
    for corner, slack in paths:
        lines += [f"Corner: {corner}", "", f"{slack:>38.2f}   slack (MET)", ""]
    lines += ["=" * 74, "finish report_checks -path_delay min", "-" * 74,
              "Corner: fast", f"{0.2:>38.2f}   slack (MET)"]
    for name, label in [("max_slew", "max slew"), ("max_fanout", "max fanout"),
                        ("max_cap", "max cap")]:
        lines += ["=" * 74, f"finish {name}_violation_count", "-" * 74,
                  f"{label} violation count 0"]
    lines += ["=" * 74, "finish report_power", "-" * 74, "Corner: slow", "Corner: fast"]
    return "\n".join(lines) + "\n"


def test_known_answer(tmp_path):
    result = flow.figures(work_tree(tmp_path))
    assert result["counts"] == {
        "routing DRC": 2,
        "antenna": 1,
        "layout DRC": 1,
        "max slew": 0,
        "max fanout": 1,
        "max capacitance": 0,
    }
    assert result["setup"] == ("slow", pytest.approx(8.91))
    assert result["hold"] == ("fast", pytest.approx(0.13))
    assert result["period_ns"] == pytest.approx(25.0)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert len(result["ports"]) == 20
    assert ("SDI", "slow", "setup", pytest.approx(1.089)) in result["ports"]
    assert ("D", "fast", "clock_to_output_min", pytest.approx(0.293)) in result["ports"]


@pytest.mark.parametrize("paths", [[("slow", 2.5), ("fast", 1.5)], [("fast", 1.5), ("slow", 2.5)]])
def test_worst_setup_in_either_order(paths):
    setup, hold, _ = flow.timing(finish_report(paths))
    assert setup == ("fast", pytest.approx(1.5))
    assert hold == ("fast", pytest.approx(0.2))


@pytest.mark.parametrize("early, late, percent", [
    (0.93, 1.05, 5.0),
    (0.95, 1.07, 5.0),
])
def test_smallest_derate_in_either_order(early, late, percent):
    sdc = ("create_clock -name SCK -period 25.0000 [get_ports {SCK}]\n"
           f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n")
    assert flow.constraints(sdc) == (pytest.approx(25.0), pytest.approx(percent))


def test_net_derate_apart_from_cells():
    sdc = ("create_clock -name SCK -period 20.0 [get_ports {SCK}]\n"
           "set_timing_derate -early 0.95\n"
           "set_timing_derate -late 1.05\n"
           "set_timing_derate -late -net_delay 1.02\n")
    assert flow.constraints(sdc) == (pytest.approx(20.0), pytest.approx(2.0))


def test_missing_derate_fails():
    sdc = ("create_clock -name SCK -period 25.0 [get_ports {SCK}]\n"
           "set_timing_derate -late -cell_delay 1.05\n"
           "set_timing_derate -early 0.95\n")
    with pytest.raises(FlowError, match="-late -net_delay"):
        flow.constraints(sdc)


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(tmp_path, name):
    work_tree(tmp_path)
    (tmp_path / PLACES[name] / flow.DESIGN / name).unlink()
    with pytest.raises(FlowError, match="cannot read"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("name, old, new", [
    ("6_finish.rpt", "8.91   slack", "lots   slack"),
    ("6_finish.rpt", "max slew violation count 0", "max slew violation count none"),
    ("6_finish.rpt", "finish report_checks -path_delay min", "finish report_checks"),
    ("6_finish.rpt", "Corner: fast", "Corner: typical"),
    ("5_2_route.log", "Number of violations = 2.", "Number of violations = 3."),
    ("5_2_route.log", "ANT-0002", "ANT-9999"),
    ("6_drc.lyrdb", "</items>", ""),
    ("6_final.sdc", "-period 25.0000", "-period soon"),
    ("6_ports.rpt", "SDI slow setup 1.089", "SDI slow setup late"),
    ("6_ports.rpt", " fast ", " typical "),
    ("6_final.sdc", "-late 1.0500", "-late much"),
])
def test_garbled_report_fails(tmp_path, name, old, new):
    work_tree(tmp_path)
    path = tmp_path / PLACES[name] / flow.DESIGN / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_main_fails_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow", str(tmp_path)])
    assert flow.main() == 1
    assert "violations =" not in capsys.readouterr().out
