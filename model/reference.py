import math


class Reference:
    """Rising edges of the received reference on a grid of its own period.

    A phase step of +d delays every edge after its time by d. Edges whose grid time falls in [stop, restart) are
    missing, and the grid carries on after the return. Every rising edge is followed by a falling edge half a
    period later.
    """

    def __init__(self, fref=250e6, offset=0.0, steps=(), stop=None, restart=None, first=1e-9):
        if not (fref > 0 and math.isfinite(fref)) or not offset > -1:
            raise ValueError(f"reference of {fref} Hz with offset {offset} is not a clock")
        if restart is not None and (stop is None or restart <= stop):
            raise ValueError("a return needs a stop before it")
        self.period = 1 / (fref * (1 + offset))
        self.steps = sorted((float(at), float(size)) for at, size in steps)
        self.stop = stop
        self.restart = restart
        self.first = first

    def grid(self, index):
        return self.first + index * self.period

    def present(self, index):
        at = self.grid(index)
        if self.stop is None or at < self.stop:
            return True
        return self.restart is not None and at >= self.restart

    def rise(self, index):
        at = self.grid(index)
        return at + sum(size for when, size in self.steps if when <= at)

    def index_after(self, time):
        """Index of the first grid edge whose rising edge comes after time."""
        index = max(0, math.floor((time - self.first) / self.period) - 2)
        while self.rise(index) <= time:
            index += 1
        return index
