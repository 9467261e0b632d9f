# Ring stage driven by its own waveform

from dataclasses import dataclass
from pathlib import Path

from ..errors import EclinkError
from ..link.csm import fit_cout, library_thresholds, nearest_loads, output_share, settled_run
from ..link.evaluate import EDGES, Receiver, csm_link
from ..link.waveform import Waveform
from ..outputs import quiet

# Stage iteration: count limit and the relative change of both delays that ends it
STAGE_ITERATIONS = 8
STAGE_TOLERANCE = 1e-3


class StageError(EclinkError):
    pass



@dataclass
class StageResult:
    """Settled stage: delays in s and waveforms at the next input, by the edge at that input."""

    delays: dict
    waveforms: dict
    slews: dict
    couts: dict
    iterations: int
    run_dir: Path


def clamp(value, index):
    return min(max(value, index[0]), index[-1])


def stage_pass(setup, kit, library, link, inputs, loads_pf, run_dir, receiver_load_pf=None, couts=None):
    """One pass: the held-output run driven by inputs, then the link solved for both edges at the next input.

    inputs holds the stage's input waveform of each edge. Without couts,
    Cout is fitted to the library table, which only holds for straight
    ramps, so the first pass must be driven by ramps. Returns the delays in
    s, the waveforms at the next input and the Cout of each edge.
    """
    thresholds = setup.thresholds
    slews = {edge: inputs[edge].slew_ns(thresholds) for edge in EDGES}
    tables = settled_run(setup, kit, sum(slews.values()) / 2, run_dir, inputs=inputs)

    delays, waveforms, fitted = {}, {}, {}
    for edge in EDGES:
        # Fit Cout against the table at the slew of the edge that drives this one
        driving = slews[setup.input_edge(edge)]
        if couts is None:
            table = setup.tables[edge]
            slew = clamp(driving, table.index_1)
            loads = nearest_loads(table.index_2, clamp(loads_pf[edge], table.index_2))
            references = {load: table.lookup(slew, load) for load in loads}
            fitted[edge] = fit_cout(tables[edge], references, output_share(thresholds, edge)).cout
        else:
            fitted[edge] = couts[edge]

        # Solve the link with the receiver loaded as the next stage is
        stage_link = link.stage_link(setup.cell, setup.arc, setup.related, driving)
        solved = csm_link(
            stage_link, library, None, edge, receiver_load_pf=receiver_load_pf,
            driver=lambda total_pf, edge=edge: (setup, tables[edge], fitted[edge]), record=True,
        )
        times, volts = solved.solution.trace
        delays[edge] = solved.delay
        waveforms[edge] = Waveform.from_trace(edge, times, volts, setup.vdd)
    return delays, waveforms, fitted


def settle_stage(setup, kit, library, link, start, run_dir, receiver_load=True, limit=STAGE_ITERATIONS,
                 tolerance=STAGE_TOLERANCE, progress=quiet):
    """Stage delays of a ring, each stage driven by the waveform that the one before gives.

    start holds a straight ramp of each input edge. The first pass fits
    Cout to the library table with those ramps, and each later pass keeps
    that Cout and feeds the next input's waveforms back as the input, until
    both delays move by less than tolerance. With receiver_load, every receiver drives the next
    link and receiver; without it, its output is open as in a link deck.
    """
    if limit < 2:
        raise StageError(f"a stage limit of {limit} allows no second pass, so the waveforms cannot be seen to repeat")
    run_dir = Path(run_dir)
    receiver = Receiver(library, setup.cell, setup.related)
    thresholds = library_thresholds(library)
    inputs = dict(start)
    if any(len(waveform.times) != 2 for waveform in inputs.values()):
        raise StageError("the first stage pass must be driven by straight ramps, to which Cout is fitted")
    previous, changes, couts = None, None, None
    for count in range(1, limit + 1):
        # Load the stage with its link and the next receiver's charge over the swing
        loads = {
            edge: (link.total_capacitance + receiver.swing(edge, inputs[edge].slew_ns(thresholds))) * 1e12
            for edge in EDGES
        }
        load = (loads["rise"] + loads["fall"]) / 2 if receiver_load else None
        folder = run_dir / f"pass{count}"
        progress(f"ro: stage pass {count}, held-output run in {folder}")
        try:
            delays, waveforms, couts = stage_pass(setup, kit, library, link, inputs, loads, folder, load, couts)
        except EclinkError as error:
            raise StageError(f"stage pass {count} in {folder}: {error}") from None
        if not all(delays[edge] > 0 for edge in EDGES):
            shown = ", ".join(f"{edge} {delays[edge]!r} s" for edge in EDGES)
            raise StageError(f"stage pass {count} in {folder} gives a delay that is not positive: {shown}")
        if previous:
            changes = {edge: delays[edge] / previous[edge] - 1.0 for edge in EDGES}
            if all(abs(change) < tolerance for change in changes.values()):
                slews = {edge: waveforms[edge].slew_ns(thresholds) for edge in EDGES}
                return StageResult(delays, waveforms, slews, couts, count, run_dir)
        previous, inputs = delays, waveforms
    shown = ", ".join(f"{edge} {100 * change:+.3f}%" for edge, change in changes.items())
    raise StageError(
        f"the stage waveforms do not repeat within {limit} passes in {run_dir}: the last pass moved the delays by "
        f"{shown}, and each must move less than {100 * tolerance:g}%"
    )
