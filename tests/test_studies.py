import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

from vga_point import summary  # noqa: E402


def line(rows, figure):
    return next(row for row in rows if row.startswith(figure))


def test_worst_in_both_orders():
    for first, second in ((13.2, 13.5), (13.5, 13.2)):
        rows = summary({("chain", "a"): {"gain_top_db": first}, ("chain", "b"): {"gain_top_db": second}})
        assert "13.2" in line(rows, "chain.gain_top_db")
        assert ("a" if first < second else "b") == line(rows, "chain.gain_top_db").split()[-1]


def test_furthest_from_the_nominal_step_in_both_orders():
    for first, second in ((5.9, 6.05), (6.05, 5.9)):
        rows = summary({("chain", "a"): {"step1_db": first}, ("chain", "b"): {"step1_db": second}})
        assert "5.9" in line(rows, "chain.step1_db")


def test_a_point_without_the_figure_is_named():
    rows = summary({("chain", "a"): {"gain_top_db": 13.2}, ("chain", "b"): {"error": "ngspice failed"}})
    assert line(rows, "chain.gain_top_db").endswith("missing at b")
