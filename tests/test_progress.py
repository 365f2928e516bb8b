import io
import time

import pytest

from gimfo.progress import Progress, pool_map


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_log_gets_a_line_at_each_tenth():
    stream = io.StringIO()
    progress = Progress("runs", 20, stream)
    for _ in range(20):
        progress.step()
    lines = stream.getvalue().splitlines()
    assert lines == [f"runs: {count} of 20" for count in range(2, 21, 2)]


def test_terminal_line_is_rewritten_and_ended():
    stream = Terminal()
    progress = Progress("runs", 3, stream)
    for _ in range(3):
        progress.step()
    assert stream.getvalue() == "\rruns: 1 of 3\rruns: 2 of 3\rruns: 3 of 3\n"


def test_nothing_to_count_prints_nothing():
    stream = io.StringIO()
    assert pool_map(abs, [], 2, "runs", stream) == []
    assert stream.getvalue() == ""


def slow_square(value):
    time.sleep(0.2 if value == 3 else 0.0)
    return value * value


@pytest.mark.parametrize("jobs", [[3, 1, 2], [1, 2, 3]])
def test_results_keep_the_order_of_the_jobs(jobs):
    stream = io.StringIO()
    assert pool_map(slow_square, jobs, 2, "runs", stream) == [value * value for value in jobs]
    assert stream.getvalue().splitlines()[-1] == "runs: 3 of 3"


def fails_on_two(value):
    if value == 2:
        raise ValueError("two")
    return value


def test_a_failed_job_is_raised():
    with pytest.raises(ValueError, match="two"):
        pool_map(fails_on_two, [1, 2, 3], 2, "runs", io.StringIO())
