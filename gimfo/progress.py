import sys
from concurrent.futures import ProcessPoolExecutor, as_completed


class Progress:
    """Counts done of total on stderr, never in the files a step writes.

    On a terminal the count is rewritten in place; elsewhere, as in a CI log, a
    line is printed at each tenth so the log stays short.
    """

    def __init__(self, label, total, stream=None):
        self.label, self.total, self.done = label, total, 0
        self.stream = stream or sys.stderr
        self.live = hasattr(self.stream, "isatty") and self.stream.isatty()
        self.shown = 0

    def step(self, count=1):
        self.done += count
        if self.total <= 0:
            return
        if self.live:
            end = "\n" if self.done >= self.total else ""
            print(f"\r{self.label}: {self.done} of {self.total}", end=end, file=self.stream, flush=True)
            return
        tenth = self.done * 10 // self.total
        if tenth > self.shown:
            self.shown = tenth
            print(f"{self.label}: {self.done} of {self.total}", file=self.stream, flush=True)


def pool_map(function, jobs, workers, label, stream=None):
    """function over jobs on a process pool, results in the order of jobs, with runs done of runs total."""
    jobs = list(jobs)
    results = [None] * len(jobs)
    progress = Progress(label, len(jobs), stream)
    if not jobs:
        return results
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                progress.step()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results
