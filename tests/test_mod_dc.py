import pathlib

import pytest

import mod_dc

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_solver_cost_from_rusage():
    cost = mod_dc.solver_cost((CASES / "mod_rusage.log").read_text())
    assert cost == {"iterations": 34999, "accepted": 6209, "rejected": 2537, "cpu_s": pytest.approx(324.266)}


@pytest.mark.parametrize("line", ["Total iterations", "Accepted timepoints", "Rejected timepoints",
                                  "Total analysis time"])
def test_solver_cost_refuses_a_log_without_rusage(line):
    text = "\n".join(row for row in (CASES / "mod_rusage.log").read_text().splitlines()
                     if not row.startswith(line))
    with pytest.raises(ValueError, match="rusage"):
        mod_dc.solver_cost(text)
