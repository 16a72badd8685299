# --------------------------------------------------------------------------
# cost.py   edges and CPU seconds of a stage
# --------------------------------------------------------------------------

from __future__ import annotations

import resource
import time
from typing import TYPE_CHECKING

if TYPE_CHECKING:
    from .runner import Runner


def cpu_seconds() -> tuple[float, float]:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


class Stage:
    """Edges and CPU seconds of one stage, for the log and build/characterize.json."""

    def __init__(self, runner: "Runner"):
        self.runner = runner
        self.started = time.monotonic()
        self.own, self.children = cpu_seconds()
        self.edges, self.decks, self.retries = runner.edges, runner.simulated, runner.retries

    def figures(self) -> dict:
        own, children = cpu_seconds()
        return {"workers": self.runner.jobs,
                "wall_s": round(time.monotonic() - self.started, 1),
                "ngspice_cpu_s": round(children - self.children, 1),
                "python_cpu_s": round(own - self.own, 1),
                "decks_simulated": self.runner.simulated - self.decks,
                "edges_simulated": self.runner.edges - self.edges,
                "retries": self.runner.retries - self.retries}

    @staticmethod
    def line(figures: dict) -> str:
        return (f"{figures['edges_simulated']} edges in {figures['decks_simulated']} decks, "
                f"{figures['retries']} windows retried, ngspice {figures['ngspice_cpu_s']} CPU s, "
                f"python {figures['python_cpu_s']} CPU s, {figures['wall_s']} s wall on "
                f"{figures['workers']} workers")
