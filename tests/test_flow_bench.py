import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


# detailed routing

VIOLATION = "violation type: Short\n\tsrcs: net12 net13\n\tbbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer Metal2\n"


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def test_route_known_answer():
    assert flow_bench.route_violations(VIOLATION * 2, route_log(25, 3, 2)) == 2


def test_route_clean():
    assert flow_bench.route_violations("", route_log(25, 0)) == 0


@pytest.mark.parametrize("report, log", [
    (VIOLATION, route_log(25, 0)),
    ("", route_log(0, 3)),
    ("", "[INFO DRT-0199]   Number of violations = none.\n"),
    ("", ""),
])
def test_route_disagreement_or_garble_fails(report, log):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(report, log)


# KLayout DRC

def drc_report(*items, categories=None):
    if categories is None:
        categories = [("M1.b", "Min. Metal1 space = 0.18"),
                      ("M1.j/k", "Global Metal1 density [%] = 35.0 .. 60.0"),
                      ("AFil.g2/g3", "Activ coverage ratio for any 800 x 800 um chip area [%] = 25.00 .. 65.00")]
    rules = "".join(f"<category><name>{name}</name><description>{about}</description></category>"
                    for name, about in categories)
    found = "".join(f"<item><category>'{name}'</category><cell>top</cell></item>" for name in items)
    return f"<report-database><categories>{rules}</categories><items>{found}</items></report-database>"


def test_drc_known_answer():
    text = drc_report("M1.b", "M1.j/k", "M1.b", "AFil.g2/g3", "M1.b")
    assert flow_bench.drc_violations(text) == (3, 2)


def test_drc_clean():
    assert flow_bench.drc_violations(drc_report()) == (0, 0)


@pytest.mark.parametrize("text", [
    drc_report("M2.a"),
    drc_report("M1.b", categories=[]),
    "<report-database><categories>",
    "<report-database><categories><category><name>M1.b</name></category></categories></report-database>",
])
def test_drc_garbled_fails(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.drc_violations(text)


# timing

def slack_report(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n"


@pytest.mark.parametrize("setup, hold, worst", [
    ("9.6600", "0.0898", 0.0898),
    ("0.0898", "9.6600", 0.0898),
    ("-0.2500", "0.1000", -0.25),
    ("0.1000", "-0.2500", -0.25),
])
def test_worst_slack_both_orders(setup, hold, worst):
    assert flow_bench.worst_slack(slack_report(setup, hold)) == worst


@pytest.mark.parametrize("text", [
    "worst slack max 9.66\n",
    slack_report("9.66", "INF"),
    slack_report("9.66", "inf"),
    slack_report("9.66", "nan"),
    slack_report("9.66", "0.09") + "worst slack min 0.05\n",
    "",
])
def test_worst_slack_garbled_fails(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(text)


def test_missing_run_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status = flow_bench.main(["--work", str(tmp_path / "nowhere"), "--out", str(tmp_path / "out")])
    assert status != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err
