"""Tests of the nodeset generator against small operating-point printouts."""

import pytest

from measure import opguess
from measure.periods import MeasureError


def printout(rows):
    """An ngspice log with its 'Initial Transient Solution' table, as the offset bench writes it."""
    lines = ["Note: Starting dynamic gmin stepping", "", "Initial Transient Solution", "--------------------------", "",
             "Node                                   Voltage", "----                                   -------"]
    lines += [f"{name:40s}{value:g}" for name, value in rows.items()]
    lines += ["", "Note: Simulation executed from .control section"]
    return "\n".join(lines)


def test_table_reads_every_row():
    rows = opguess.table(printout({"avdd": 3.3, "xa.xa.xd.a": 3.3, "xa.xa.xm.xs.x": 2.25546, "vidd#branch": 4.9e-4}))
    assert rows == {"avdd": 3.3, "xa.xa.xd.a": 3.3, "xa.xa.xm.xs.x": 2.25546, "vidd#branch": 4.9e-4}


def test_missing_or_garbled_table_fails():
    with pytest.raises(MeasureError):
        opguess.table("Note: no operating point here\n")
    with pytest.raises(MeasureError):
        opguess.table(printout({"xa.xa.xd.a": 3.3}).replace("3.3", "3.3 V"))
    with pytest.raises(MeasureError):
        opguess.table(printout({"xa.xa.xd.a": 3.3}).replace("3.3", "high"))


def test_kept_nodes():
    assert opguess.kept("xa.xa.xm.xs.x", "xa")
    assert not opguess.kept("xa.xa.xm.xc.net_222_52_n8_93", "xa")
    assert not opguess.kept("xa.xa.xm.xs.xbr.dt", "xa")
    assert not opguess.kept("xa.xa.xm.xs.xcf.1", "xa")
    assert not opguess.kept("vidd#branch", "xa")
    assert not opguess.kept("bl", "xa")


def test_each_corner_value_lands_on_its_supply():
    # unequal values, so a swapped corner shows: slow_cold 2.0 at 3.0 V, tt 2.2 at 3.3 V, fast_hot 2.5 at 3.6 V
    corners = {"tt": {"xa.xa.x": 2.2, "xa.xa.y": 0.8}, "slow_cold": {"xa.xa.x": 2.0, "xa.xa.y": 0.7},
               "fast_hot": {"xa.xa.x": 2.5, "xa.xa.y": 0.95}}
    lines = opguess.nodesets(corners)
    assert lines == [".nodeset v(xa.xa.x)={vdd < 3.15 ? 2 : vdd > 3.45 ? 2.5 : 2.2}",
                     ".nodeset v(xa.xa.y)={vdd < 3.15 ? 0.7 : vdd > 3.45 ? 0.95 : 0.8}"]
    # each expression, read as Python (no value is 0, which and/or would pass over), gives every corner's own
    # value at that corner's supply
    for line in lines:
        node = line[len(".nodeset v("):line.index(")")]
        expression = line.split("={")[1].rstrip("}").replace(" ? ", " and ").replace(" : ", " or ")
        for name, vdd in opguess.CORNER_VDD.items():
            assert eval(expression, {"vdd": vdd}) == corners[name][node]


def test_path_moves_the_body():
    corners = {name: {"xa.xa.xm.xs.x": 2.0, "xa.xa.p1": 3.0, "xa.other": 1.0} for name in ("tt", "slow_cold", "fast_hot")}
    lines = opguess.nodesets(corners, path="xa")
    assert [line.split("=")[0] for line in lines] == [".nodeset v(xa.p1)", ".nodeset v(xa.xm.xs.x)"]


def test_a_missing_corner_fails():
    with pytest.raises(MeasureError):
        opguess.nodesets({"tt": {"xa.x": 1.0}, "slow_cold": {"xa.x": 1.0}})
    with pytest.raises(MeasureError):
        opguess.nodesets({"tt": {"bl": 1.0}, "slow_cold": {"bl": 1.0}, "fast_hot": {"bl": 1.0}})
