import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("smash_dout_flow", ROOT / "rtl" / "smash_dout_flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

STA_LOG = """Found 1 unannotated drivers.
 clkload0/X
Found 0 partially unannotated drivers.
setup_slack_ns = 29.0065
hold_slack_ns = -0.0420
unrouted: net12
unrouted_nets = 1
[INFO ANT-0002] Found 2 net violations.
antenna_violations = 2
"""

DRC_REPORT = """violation type: Short
    srcs: net5 net7
    bbox = ( 10.1, 20.2 ) - ( 10.5, 20.4) on Layer Metal2
violation type: Metal2.MinStp
    srcs: net9
    bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1) on Layer Metal2
"""


def test_corner_figures_known_answer():
    assert flow.corner_figures(STA_LOG) == {"setup_slack_ns": pytest.approx(29.0065),
                                            "hold_slack_ns": pytest.approx(-0.042),
                                            "unrouted_nets": 1, "antenna_violations": 2}


@pytest.mark.parametrize("name", ["setup_slack_ns", "hold_slack_ns", "unrouted_nets", "antenna_violations"])
def test_corner_figures_refuse_a_missing_line(name):
    text = "\n".join(line for line in STA_LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(ValueError, match=name):
        flow.corner_figures(text)


@pytest.mark.parametrize("text", [STA_LOG.replace("hold_slack_ns = -0.0420", "hold_slack_ns = INF?"),
                                  STA_LOG + "hold_slack_ns = 1.0\n",
                                  STA_LOG.replace("setup_slack_ns = 29.0065", "setup_slack_ns = 1e+30"),
                                  STA_LOG.replace("hold_slack_ns = -0.0420", "hold_slack_ns = inf"),
                                  STA_LOG.replace("Found 0 partially", "Found 3 partially")])
def test_corner_figures_refuse_garbled_logs(text):
    with pytest.raises(ValueError):
        flow.corner_figures(text)


def test_route_violations_counts_markers():
    assert flow.route_violations(DRC_REPORT) == 2
    assert flow.route_violations("") == 0


def corner(setup, hold, unrouted=0, antenna=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "unrouted_nets": unrouted, "antenna_violations": antenna}


@pytest.mark.parametrize("slow, fast", [(corner(20.0, 0.5, 0, 1), corner(30.0, 0.1, 2, 0)),
                                        (corner(30.0, 0.1, 2, 0), corner(20.0, 0.5, 0, 1))])
def test_worst_takes_each_figure_from_its_worse_corner(slow, fast):
    assert flow.worst({"slow": slow, "fast": fast}) == {"setup_slack_ns": 20.0, "hold_slack_ns": 0.1,
                                                        "unrouted_nets": 2, "antenna_violations": 1}


def test_worst_needs_both_corners():
    with pytest.raises(ValueError):
        flow.worst({"slow": corner(20.0, 0.5)})
