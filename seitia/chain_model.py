"""seitia chain model"""

import math
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg
import scipy.optimize

from seitia import measure
from seitia.chain_deck import LOAD_F, PHOTODIODE_F, SWEEP_PER_DECADE, SWEEP_START_HZ, SWEEP_STOP_HZ
from seitia.stage_model import (
    EIGEN_SCALE,
    SPIRAL_LIMIT_H,
    Network,
    SpiralLimitError,
    add_element,
    add_spiral,
    cancellation_inductance,
    check_spirals,
    exact_inductance,
    renamed,
)

# Derivation
CEILING_H = 20e-9
DAMPING_TARGET = 0.65
# The step may overshoot by 8 % at its worst corner rather than the 6.8 % of a lone pair at a
# damping of 0.65, because over mismatch the bandwidth at ss_hot binds first. The peaking and pulse
# rows, which this limit serves, hold at every corner and sample.
OVERSHOOT_LIMIT_PCT = 8.0
FACTOR_STEP = 0.005
FACTOR_STEPS = 198
FACINGS = ("input", "drain")


# Build the chain


def spiral_nodes(place, facing):
    return (place.joint, place.input) if facing == "input" else (place.output, place.joint)


def chain_network(topology, run, inductances, facings=None, scales=None, open_stage=None, bare_stage=None):
    """The main chain with its photodiode and load.

    Each stage's feedback resistors and spiral are placed in the order that `facings` gives, which
    may differ from the netlist's. Stage `open_stage` loses its gain devices, feedback resistors and
    spiral branch, and stage `bare_stage` its whole spiral.
    """
    facings = facings or topology.facings
    scales = scales or [1.0] * len(topology.stages)
    network = Network()
    network.capacitance(topology.input, "0", PHOTODIODE_F)
    network.capacitance(topology.output, "0", LOAD_F)
    for part in run.parts:
        add_element(network, part)

    for k, (place, stage) in enumerate(zip(topology.stages, run.stages)):
        turn = {}
        if facings[k] != topology.facings[k]:
            turn = {place.output: place.joint, place.joint: place.input}
            if topology.facings[k] == "drain":
                turn = {place.input: place.joint, place.joint: place.output}
        for item in stage.elements:
            if item in stage.feedback:
                if k == open_stage:
                    continue
                item = replace(renamed(item, turn), r=item.r * scales[k])
            elif item in stage.gain and k == open_stage:
                continue
            add_element(network, item)
        if k != bare_stage:
            add_spiral(network, topology.spirals[k].name, *spiral_nodes(place, facings[k]), inductances[k], series=k != open_stage)
    return network


def stage_nodes(network, topology, k):
    """Nodes that belong to stage k alone: its joint and every node named below the stage or its spiral."""
    prefixes = (f"{topology.stages[k].name}.", f"{topology.spirals[k].name}.")
    return [n for n in network.index if n == topology.stages[k].joint or n.startswith(prefixes)]


def used_inductances(topology):
    return [spiral.inductance for spiral in topology.spirals]


def transimpedance(topology, run, inductances, freq, facings=None, scales=None):
    network = chain_network(topology, run, inductances, facings, scales)
    return network.transfer(freq, topology.input, topology.output)


def sweep(start=SWEEP_START_HZ, stop=SWEEP_STOP_HZ, per_decade=SWEEP_PER_DECADE):
    return start * 10 ** (np.arange(round(math.log10(stop / start) * per_decade) + 1) / per_decade)


def damping(pole):
    return float(-pole.real / abs(pole))


def replaced_at(values, k, value):
    changed = list(values)
    changed[k] = value
    return changed


# Solve the cancellation conditions


@dataclass(frozen=True)
class StageTerms:
    r: float
    ci: float
    co: float
    cf: float
    gm: float
    go: float


def stage_terms(topology, run, inductances, k, facings=None, scales=None):
    """R, Ci, Co, Cf, Gm and go of stage k in the loaded chain.

    The chain is taken with stage k's gain devices, feedback resistors and spiral branch removed.
    Ci is the gate capacitance plus every capacitor on the input node. Co and go are read from the
    admittance at the drain at midband, so they carry the next stage's closed-loop input, any bleed
    and every spiral port on the node. The input node's admittance is not used the same way,
    because the previous stage's closed-loop output looks inductive there. The joint lies between
    R and the spiral, whose impedances are equal at the zero, so half its capacitance goes to each side.
    """
    scales = scales or [1.0] * len(topology.stages)
    stage, place = run.stages[k], topology.stages[k]
    network = chain_network(topology, run, inductances, facings, scales, open_stage=k)
    _, capacitance = network.matrices()
    index = network.index
    omega = 2 * math.pi * measure.MIDBAND_HZ
    drain = 1 / network.solve(measure.MIDBAND_HZ, place.output)[index[place.output], 0]
    shared = 0.5 * capacitance[index[place.joint], index[place.joint]]
    return StageTerms(
        r=stage.r * scales[k],
        ci=sum(m.cgs for m in stage.gain) + capacitance[index[place.input], index[place.input]] + shared,
        co=sum(m.cdb for m in stage.gain) + drain.imag / omega + shared,
        cf=sum(m.cgd for m in stage.gain),
        gm=stage.gm,
        go=sum(m.gds for m in stage.gain) + drain.real,
    )


def estimate_value(topology, run, k, inductances, facings=None, scales=None, ceiling=CEILING_H):
    """Equation 5.4 for stage k, solved together with its own spiral's Cox, which grows with l.

    None means that no l up to the ceiling meets the condition, because the spiral's own port
    capacitance grows faster than the condition can follow.
    """

    def excess(value):
        terms = stage_terms(topology, run, replaced_at(inductances, k, value), k, facings, scales)
        return cancellation_inductance(terms.r, terms.ci, terms.co, terms.cf, terms.gm, terms.go) - value

    if excess(ceiling) > 0:
        return None
    return scipy.optimize.brentq(excess, 1e-13, ceiling, xtol=1e-15, maxiter=200)


def exact_value(topology, run, k, inductances, facings=None, scales=None, ceiling=CEILING_H):
    """The exact condition for stage k on the whole chain, with its spiral's pi model at every l."""
    scales = scales or [1.0] * len(topology.stages)
    place, stage = topology.stages[k], run.stages[k]
    bare = chain_network(topology, run, inductances, facings, scales, bare_stage=k)
    ends = spiral_nodes(place, (facings or topology.facings)[k])

    def network_at(value):
        network = bare.copy()
        add_spiral(network, topology.spirals[k].name, *ends, value)
        return network

    inner = stage_nodes(network_at(ceiling), topology, k)
    return exact_inductance(
        network_at, (place.input, place.output, inner), (topology.input, topology.output), stage.r * scales[k], stage.gm, ceiling
    )


def chain_pairs(topology, run, inductances, facings=None, scales=None):
    """Complex poles of the chain below the peaking limit, each with the share that every stage takes in it.

    A stage takes part through its input and output and the nodes of its own, and the share of a
    state is its modal participation (left times right eigenvector).
    """
    network = chain_network(topology, run, inductances, facings, scales)
    g, c = network.matrices()
    values, left, right = scipy.linalg.eig(-g, c * EIGEN_SCALE, left=True, right=True)
    members = []
    for k, place in enumerate(topology.stages):
        nodes = set(stage_nodes(network, topology, k)) | {place.input, place.output}
        members.append([network.index[n] for n in nodes])

    pairs = []
    for value, left_vector, right_vector in zip(values, left.T, right.T):
        if not np.isfinite(value):
            continue
        pole = value * EIGEN_SCALE
        # Skip real poles, which eig can return as pairs split by rounding
        if pole.imag <= 1e-2 * abs(pole) or abs(pole) > 2 * math.pi * measure.PEAKING_TOP_HZ:
            continue
        weight = abs(np.conj(c.T @ left_vector) * right_vector)
        weight /= weight.sum()
        pairs.append((pole, [float(weight[m].sum()) for m in members]))
    return sorted(pairs, key=lambda pair: abs(pair[0]))


# Derive the spirals


@dataclass(frozen=True)
class Derivation:
    estimate: object
    exact: object
    factor: object
    final: object
    damping: object


def derive_inductances(topology, run, facings=None, scales=None, ceiling=CEILING_H, estimates=True, overshoot=None):
    """Exact value of each stage, then one damping factor on every derived spiral.

    Each exact value is found with the other spirals at their seitia.sp values. A stage that has
    no exact value below the ceiling gets no derived spiral and keeps its seitia.sp spiral. The
    factor starts at 1 and falls in steps until every derived spiral lies within the spiral limit
    and the step response overshoots by at most OVERSHOOT_LIMIT_PCT, the overshoot of a lone pair
    with a damping ratio of DAMPING_TARGET. The limit bounds the spiral that is built, so it is
    applied to the damped value. The response is judged rather than the pair, because the
    feedback zero sits beside the remaining pair and flattens it. overshoot, given the spirals,
    returns the overshoot in per cent; without it the chain model's own step at tt is judged.
    """
    used = used_inductances(topology)
    count = len(topology.stages)
    exacts = [exact_value(topology, run, k, used, facings, scales, ceiling) for k in range(count)]
    guesses = [estimate_value(topology, run, k, used, facings, scales, ceiling) if estimates else None for k in range(count)]
    bases = [e.inductance if e is not None else None for e in exacts]

    def inductances(factor):
        return [base * factor if base is not None else spiral for base, spiral in zip(bases, used)]

    if overshoot is None:
        def overshoot(spirals):
            return step_overshoot_pct(topology, run, spirals, facings, scales)

    def within(factor):
        return all(base is None or base * factor <= SPIRAL_LIMIT_H * (1 + 1e-9) for base in bases)

    # Lower the factor until every spiral fits and the step settles within the overshoot limit
    steps = 0
    while steps < FACTOR_STEPS and not within(1 - FACTOR_STEP * steps):
        steps += 1
    while steps < FACTOR_STEPS and overshoot(inductances(1 - FACTOR_STEP * steps)) > OVERSHOOT_LIMIT_PCT:
        steps += 1
    factor = round(1 - FACTOR_STEP * steps, 6)
    settled = within(factor) and overshoot(inductances(factor)) <= OVERSHOOT_LIMIT_PCT

    pairs = chain_pairs(topology, run, inductances(factor), facings, scales)
    derivations = []
    for k in range(count):
        owned = [pole for pole, shares in pairs if int(np.argmax(shares)) == k]
        zeta = damping(owned[0]) if owned else None
        if bases[k] is None:
            derivations.append(Derivation(guesses[k], exacts[k], None, None, zeta))
        else:
            derivations.append(Derivation(guesses[k], exacts[k], factor, bases[k] * factor if settled else None, zeta))
    return derivations


def step_overshoot_pct(topology, run, inductances, facings=None, scales=None):
    """Overshoot of the chain's step response in per cent of its settled value."""
    network = chain_network(topology, run, inductances, facings, scales)
    values, settled = network.step_response(topology.input, topology.output)
    return max(0.0, float(np.max(values / settled)) - 1.0) * 100


def final_inductances(topology, derivations):
    return [d.final if d.final is not None else spiral for d, spiral in zip(derivations, used_inductances(topology))]


def spiral_failures(topology, derivations):
    """Every used or derived spiral that misses the limit, and every derivation left undamped, as sentences."""
    failures = []
    for k, (spiral, derivation) in enumerate(zip(topology.spirals, derivations), 1):
        checks = {f"{spiral.name} in seitia.sp": spiral.inductance}
        if derivation.final is not None:
            checks[f"derived L{k}"] = derivation.final
        elif derivation.factor is not None:
            failures.append(f"stage {k} has no derived spiral, because the chain cannot be damped to {DAMPING_TARGET:g}")
        for label, value in checks.items():
            try:
                check_spirals({label: value})
            except SpiralLimitError as error:
                failures.append(str(error))
    return failures


# Judge responses


def response_figures(freq, zt):
    """Midband transimpedance in dBOhm, bandwidth in Hz (inf beyond the sweep) and peaking in dB."""
    db = 20 * np.log10(abs(zt))
    try:
        bandwidth = measure.bandwidth(freq, db)
    except measure.MeasureError:
        bandwidth = math.inf
    top = min(measure.PEAKING_TOP_HZ, freq[-1])
    return measure.value_at(freq, db, measure.MIDBAND_HZ), bandwidth, measure.peaking(freq, db, top_hz=top)


def largest_difference_db(freq, model, reference, top_hz=10e9):
    band = freq <= top_hz * (1 + 1e-9)
    return float(np.max(abs(20 * np.log10(abs(model[band]) / abs(reference[band])))))


@dataclass(frozen=True)
class FacingTrial:
    facing: str
    exact: object
    zt_dbohm: float
    bandwidth_hz: float
    peaking_db: float


def compare_facings(topology, run, derivations):
    """Both orders of each stage's feedback resistors and spiral, at equal spirals.

    Every stage keeps the spiral of the derivation, or its seitia.sp spiral if it has none, and
    the other stages keep the netlist's order. An order counts only if its exact value, found as
    in the derivation, lies within the spiral limit, unless neither order has one. The midband
    transimpedance does not depend on the order, so of the orders that count the one with the
    larger bandwidth is chosen.
    """
    freq = sweep(per_decade=20)
    inductances = final_inductances(topology, derivations)
    used = used_inductances(topology)
    results = []
    for k in range(len(topology.stages)):
        trials = []
        for facing in FACINGS:
            facings = replaced_at(topology.facings, k, facing)
            exact = exact_value(topology, run, k, used, facings)
            figures = response_figures(freq, transimpedance(topology, run, inductances, freq, facings))
            trials.append(FacingTrial(facing, exact, *figures))
        counted = [trial for trial in trials if trial.exact is not None and trial.exact.inductance <= SPIRAL_LIMIT_H]
        results.append((trials, max(counted or trials, key=lambda trial: trial.bandwidth_hz)))
    return results
