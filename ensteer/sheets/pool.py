# -----------------------------------------------------------------------------
# pool.py: one pool of bench runs for every sheet
# -----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor


class Pool:
    """Bench runs on `jobs` workers, each run once under its key however many sheets ask
    for it. Runs start in the order they are asked for, so the longest are asked first."""

    def __init__(self, jobs):
        self.executor = ThreadPoolExecutor(max_workers=max(1, jobs))
        self.runs = {}

    def run(self, key, function, *args):
        if key not in self.runs:
            self.runs[key] = self.executor.submit(function, *args)
        return self.runs[key]

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)


class Done:
    """A figure already made, in the shape of a pending run."""

    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value
