"""Tests of the nodeset generator against small operating-point printouts."""

import re

import pytest

from measure import opguess
from measure.periods import MeasureError

# (supply, DVDD, temperature) of the four tables that make opguess reads
POINTS = {"slow_cold": (3.0, 1.08, -40), "tt": (3.3, 1.2, 27), "ff_3v0_105": (3.0, 1.08, 105), "fast_hot": (3.6, 1.32, 105)}


def printout(rows, temp=27.0):
    """An ngspice log with its 'Initial Transient Solution' table, as the offset bench writes it."""
    lines = [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000", "Note: Starting dynamic gmin stepping", "",
             "Initial Transient Solution", "--------------------------", "",
             "Node                                   Voltage", "----                                   -------"]
    lines += [f"{name:40s}{value:g}" for name, value in rows.items()]
    lines += ["", "Note: Simulation executed from .control section"]
    return "\n".join(lines)


def signal(vdd, temp):
    """A bias line that follows 0.9 of the supply and falls 2 mV/K below 27 C and 1 mV/K above."""
    return 0.9 * vdd - 0.5 - (0.002 * (temp - 27) if temp < 27 else 0.001 * (temp - 27))


def tables(order=POINTS):
    result = []
    for name in order:
        vdd, dvdd, temp = POINTS[name]
        rows = {"avdd": vdd, "dvdd": dvdd, "xa.xa.p1": vdd, "xa.xa.p2": 0.0, "xa.xa.xlsc.inb": dvdd,
                "xa.xa.xm.vbp": signal(vdd, temp), "xa.xa.xd.nb1": {"slow_cold": 0.003, "tt": 0.37}.get(name, vdd - 0.03)}
        result.append(opguess.table(printout(rows, temp)))
    return result


def evaluate(expression, vdd, temp):
    """The value of a nodeset expression, its ternaries read as Python's."""
    text = expression.strip("{}").replace("guess_temp", "t")
    while "?" in text:
        text = re.sub(r"(t < \S+) \? ([^:?]+) : ", r"(\2) if \1 else ", text, count=1)
    return eval(text, {"vdd": vdd, "t": temp})


def lines_by_node(lines):
    return {line[len(".nodeset v("):line.index(")")]: line.split(")=", 1)[1] for line in lines}


def test_table_reads_every_row_and_the_temperature():
    rows = opguess.table(printout({"avdd": 3.3, "dvdd": 1.2, "xa.xa.xm.xs.x": 2.25546, "vidd#branch": 4.9e-4}, -40))
    assert rows == {"avdd": 3.3, "dvdd": 1.2, "xa.xa.xm.xs.x": 2.25546, "vidd#branch": 4.9e-4, "temp": -40.0}


def test_missing_or_garbled_table_fails():
    good = {"avdd": 3.3, "dvdd": 1.2, "xa.xa.xd.a": 3.3}
    with pytest.raises(MeasureError):
        opguess.table("Note: no operating point here\n")
    with pytest.raises(MeasureError):
        opguess.table(printout(good).replace("3.3\n", "3.3 V\n", 1))
    with pytest.raises(MeasureError):
        opguess.table(printout(good).replace("1.2\n", "high\n"))
    with pytest.raises(MeasureError):
        opguess.table(printout({"xa.xa.xd.a": 3.3}))
    with pytest.raises(MeasureError):
        opguess.table(printout(good).replace("Doing analysis at TEMP", "Analysis"))
    with pytest.raises(MeasureError):
        opguess.table("Error: The operating point could not be simulated successfully.\n" + printout(good))


def test_kept_nodes():
    assert opguess.kept("xa.xa.xm.xs.x", "xa")
    assert not opguess.kept("xa.xa.xm.xc.net_222_52_n8_93", "xa")
    assert not opguess.kept("xa.xa.xm.xs.xbr.dt", "xa")
    assert not opguess.kept("xa.xa.xm.xs.xcf.1", "xa")
    assert not opguess.kept("vidd#branch", "xa")
    assert not opguess.kept("bl", "xa")


def test_rails_are_exact_and_leakage_nodes_are_left_out():
    nodes = lines_by_node(opguess.nodesets(tables()))
    assert nodes["xa.xa.p1"] == "{vdd}"
    assert nodes["xa.xa.p2"] == "0"
    assert nodes["xa.xa.xlsc.inb"] == "{dvdd}"
    assert "xa.xa.xd.nb1" not in nodes


def test_a_signal_lands_on_its_known_value_anywhere_in_the_ranges():
    expression = lines_by_node(opguess.nodesets(tables()))["xa.xa.xm.vbp"]
    for vdd in (3.0, 3.3, 3.6):
        for temp in (-40, 0, 27, 60, 105):
            assert evaluate(expression, vdd, temp) == pytest.approx(signal(vdd, temp), abs=2e-4)


def test_the_tables_order_does_not_matter():
    assert opguess.nodesets(tables()) == opguess.nodesets(tables(reversed(list(POINTS))))


def test_path_moves_the_body():
    lines = opguess.nodesets(tables(), path="xa")
    assert [line.split("=")[0] for line in lines] == [".nodeset v(xa.p1)", ".nodeset v(xa.p2)", ".nodeset v(xa.xlsc.inb)",
                                                    ".nodeset v(xa.xm.vbp)"]


def test_tables_without_a_supply_pair_fail():
    with pytest.raises(MeasureError):
        opguess.nodesets(tables(["slow_cold", "tt", "fast_hot"]))
    with pytest.raises(MeasureError):
        opguess.nodesets(tables(["tt", "ff_3v0_105", "fast_hot"]))
    same = tables()
    same[2]["avdd"] = same[3]["avdd"]
    with pytest.raises(MeasureError):
        opguess.nodesets(same)
    with pytest.raises(MeasureError):
        opguess.nodesets([{**rows, "xa.other": 1.0} for rows in tables()], instance="xb")
