"""seitia largest transimpedance"""

import itertools
import math
from dataclasses import dataclass, replace

import numpy as np

from seitia.chain_model import derive_inductances, exact_value, replaced_at, response_figures, sweep, transimpedance, used_inductances
from seitia.stage_model import SPIRAL_LIMIT_H, ModelError

BANDWIDTH_TARGET_HZ = 4.4e9
PEAKING_LIMIT_DB = 2.0
SEARCH_SCALE_LOW = 0.02
SEARCH_SCALE_HIGH = 2.0
SEARCH_POINTS = 11
SEARCH_STEPS = 200


@dataclass(frozen=True)
class Design:
    scales: tuple
    inductances: tuple
    rule_met: bool
    zt_dbohm: float = math.nan
    bandwidth_hz: float = math.nan
    peaking_db: float = math.nan
    limits: tuple = ()

    @property
    def feasible(self):
        return self.rule_met and self.bandwidth_hz >= BANDWIDTH_TARGET_HZ and self.peaking_db <= PEAKING_LIMIT_DB


def evaluate_design(topology, derive_run, judge_run, scales, cache):
    """Spirals derived at derive_run for these feedback scales, and the response at judge_run.

    A design meets the spiral rule only if every stage has a derived spiral, which lies within
    the limit by its derivation.
    """
    key = tuple(round(scale, 9) for scale in scales)
    if key not in cache:
        cache[key] = [None] * len(scales)
        # Look for a stage without an exact value first, which spares the damping rule
        used = used_inductances(topology)
        if all(exact_value(topology, derive_run, k, used, scales=list(scales), ceiling=SPIRAL_LIMIT_H) for k in range(len(scales))):
            derivations = derive_inductances(topology, derive_run, scales=list(scales), ceiling=SPIRAL_LIMIT_H, estimates=False)
            cache[key] = [d.final for d in derivations]
    inductances = cache[key]
    if None in inductances:
        return Design(tuple(scales), tuple(inductances), False)
    freq = sweep(per_decade=20)
    zt = transimpedance(topology, judge_run, inductances, freq, scales=list(scales))
    midband, bandwidth, peaking = response_figures(freq, zt)
    return Design(tuple(scales), tuple(inductances), True, midband, bandwidth, peaking)


def _climb(topology, derive_run, judge_run, grid, start, cache):
    """Steepest ascent by single grid steps of one stage's scale, while the design stays feasible."""
    index = list(start)
    best = evaluate_design(topology, derive_run, judge_run, [grid[i] for i in index], cache)
    if not best.feasible:
        return None, index
    for _ in range(SEARCH_STEPS):
        moves, limits = [], set()
        for k in range(len(index)):
            if index[k] + 1 >= len(grid):
                limits.add("grid end")
                continue
            trial = replaced_at(index, k, index[k] + 1)
            design = evaluate_design(topology, derive_run, judge_run, [grid[i] for i in trial], cache)
            if design.feasible:
                moves.append((design.zt_dbohm, trial, design))
            elif not design.rule_met:
                limits.add("spiral rule")
            else:
                limits.add("bandwidth" if design.bandwidth_hz < BANDWIDTH_TARGET_HZ else "peaking")
        if not moves:
            return replace(best, limits=tuple(sorted(limits))), index
        _, index, best = max(moves, key=lambda move: move[0])
    raise ModelError(f"the transimpedance search did not end within {SEARCH_STEPS} steps")


def largest_transimpedance(topology, derive_run, judge_run, cache):
    """Largest midband transimpedance that meets the bandwidth target and the peaking limit with
    every derived spiral within the limit.

    Each stage's feedback resistance is scaled on its own. Every point of a coarse grid is tried,
    because the spiral rule leaves a ragged feasible region. From the best of them, the single
    step that gives the largest transimpedance is then taken on a grid four times finer, for as
    long as the design stays feasible.
    """
    count = len(topology.stages)
    coarse = np.geomspace(SEARCH_SCALE_LOW, SEARCH_SCALE_HIGH, SEARCH_POINTS)
    fine = np.geomspace(SEARCH_SCALE_LOW, SEARCH_SCALE_HIGH, 4 * (SEARCH_POINTS - 1) + 1)
    best = None
    for index in itertools.product(range(SEARCH_POINTS), repeat=count):
        design = evaluate_design(topology, derive_run, judge_run, [coarse[i] for i in index], cache)
        if design.feasible and (best is None or design.zt_dbohm > best[0].zt_dbohm):
            best = (design, index)
    if best is None:
        return None
    design, _ = _climb(topology, derive_run, judge_run, fine, [4 * i for i in best[1]], cache)
    return design
