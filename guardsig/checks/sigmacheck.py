# --------------------------------------------------------------------------
# sigmacheck.py   library sigma against a fresh Monte Carlo run
# --------------------------------------------------------------------------

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from ..core.config import Config
from ..core.errors import GuardsigError
from ..core.sigmas import reduce_samples
from ..spice.cost import Stage
from ..spice.runner import Runner, ngspice_version
from ..stages import montecarlo, nominal, record, refine
from ..stages.session import Session

STANDARD_ERRORS = 4


class SigmaCheckError(GuardsigError):
    pass


@dataclass(frozen=True)
class Comparison:
    library: float
    library_count: int
    fresh: float
    fresh_count: int

    @property
    def difference(self) -> float:
        return self.fresh - self.library

    @property
    def bound(self) -> float:
        """Four standard errors of the difference of two sample sigmas.

        The standard error of a sigma from N samples is sigma / sqrt(2 (N - 1)).
        """
        variance = (self.library ** 2 / (2 * (self.library_count - 1))
                    + self.fresh ** 2 / (2 * (self.fresh_count - 1)))
        return STANDARD_ERRORS * math.sqrt(variance)

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= self.bound


def compare(library: float, library_count: int, fresh: float, fresh_count: int) -> Comparison:
    for name, value in (("library sigma", library), ("fresh sigma", fresh)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise SigmaCheckError(f"{name} is {value!r}")
    for name, count in (("library", library_count), ("fresh", fresh_count)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 2:
            raise SigmaCheckError(f"{name} sample count is {count!r}, at least 2 needed")
    if library == 0 and fresh == 0:
        raise SigmaCheckError("both sigmas are 0, so the comparison decides nothing")
    return Comparison(float(library), library_count, float(fresh), fresh_count)


def library_entry(path: Path, cell: str, arc: str, table: str, slew: float,
                  load: float) -> tuple[float, int, int]:
    """Sigma, sample count and base seed of one entry of a statistics file."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SigmaCheckError(f"statistics {path} do not exist; run guardsig characterize "
                              f"first") from None
    except (OSError, ValueError) as error:
        raise SigmaCheckError(f"statistics {path} cannot be read: {error}") from None
    try:
        samples, seed = data["samples"], data["seed"]
        found = [entry for entry in data["entries"]
                 if entry["cell"] == cell and entry["arc"] == arc and entry["table"] == table
                 and math.isclose(entry["slew"], slew, rel_tol=1e-9)
                 and math.isclose(entry["load"], load, rel_tol=1e-9)]
    except (KeyError, TypeError) as error:
        raise SigmaCheckError(f"statistics {path} are garbled: {error!r}") from None
    if len(found) != 1:
        raise SigmaCheckError(f"statistics {path} hold {len(found)} entries for {cell} {arc} "
                              f"{table} at slew {slew:g} ns, load {load:g} pF, not one")
    return found[0]["sigma"], samples, seed


@dataclass(frozen=True)
class CheckRun:
    where: str
    result: Comparison
    library_seed: int
    fresh_seeds: range
    stage: dict


def run(config: Config, build: Path, indices: record.Record, runner: Runner) -> CheckRun:
    """Simulate the entry of montecarlo.check again with fresh seeds and
    compare its sigma with the library's."""
    check = config.montecarlo.check
    session = Session(config, build, runner)
    corner = config.corner(check.corner)
    subset = session.subset(corner.nominal)
    context = session.cell_context(check.cell, corner)
    matching = [job for job in session.arc_jobs(context, corner) if job.arc == check.arc]
    if not matching:
        raise SigmaCheckError(f"{check.cell} has no arc {check.arc}")
    job = matching[0]
    if indices.lookup(corner.name, check.cell, check.arc) is None:
        raise SigmaCheckError(f"indices of record {indices.path} have no entry for corner "
                              f"{corner.name}, cell {check.cell}, arc {check.arc}")
    refine.classify(session, [job], corner, subset, indices, ngspice_version())
    if job.stale:
        raise SigmaCheckError(f"the record of {job.label} at {corner.name} is stale "
                              f"({job.stale}); run guardsig grid")

    # nominal points from the characterisation's cache size the windows
    nominal.recorded_points(session, [job], corner, subset)
    slews = montecarlo.sigma_axis(job.index_1)
    loads = montecarlo.sigma_axis(job.index_2)
    point = (slews[1], loads[1])
    library, library_count, library_seed = library_entry(
        build / "lvf" / f"guardsig_{corner.name}.json", check.cell, check.arc, check.table,
        *point)

    stage = Stage(runner)
    points = {job.label: [point]}
    seeds = range(check.seed, check.seed + check.samples)
    (results, decks), = montecarlo.run_samples(session, [[job]], points, corner,
                                               session.subset(corner.mismatch), seeds, "check",
                                               f"{corner.name} sigma check")
    values = montecarlo.sample_values(session, [job], points, results, decks)
    where = f"{corner.name} {job.label} {check.table} at slew {point[0]:g} ns, " \
            f"load {point[1]:g} pF"
    fresh = reduce_samples(values[(job.label, check.table, *point)], check.samples, where)
    return CheckRun(where=where, result=compare(library, library_count, fresh.sigma, fresh.count),
                    library_seed=library_seed, fresh_seeds=seeds, stage=stage.figures())


def summary(found: CheckRun) -> str:
    result, seeds = found.result, found.fresh_seeds
    verdict = "PASS" if result.passed else "FAIL"
    return (f"sigma check {found.where}: library {result.library * 1000:.3f} ps from "
            f"{result.library_count} samples (seeds {found.library_seed} to "
            f"{found.library_seed + result.library_count - 1}), fresh {result.fresh * 1000:.3f} "
            f"ps from {result.fresh_count} samples (seeds {seeds.start} to {seeds.stop - 1}), "
            f"difference {result.difference * 1000:+.3f} ps against {result.bound * 1000:.3f} ps "
            f"(4 standard errors): {verdict}")
