"""A stand-in for dllbench.session.Session that records what a bench sends."""

import numpy as np


class FakeSession:
    def __init__(self, text="", name="fake", folder=None, stop=1.0, *args, **kwargs):
        self.text, self.stop = text, stop
        self.sent = []
        self.time = 0.0
        self.started = False

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def run_to(self, time):
        assert self.time < time < self.stop, (time, self.time, self.stop)
        self.sent.append(("run_to", time))
        self.time = time
        self.started = True

    def alter(self, line):
        self.sent.append(("alter", line))

    def read(self, vectors, name=None):
        self.sent.append(("read", tuple(vectors)))
        return {"time": np.linspace(0, self.time, 5)}

    def cpu(self):
        return 1.0
