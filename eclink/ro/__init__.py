# Ring oscillators

from pathlib import Path

from .. import bounds
from ..cores import check_jobs
from ..errors import EclinkError, ReportError
from ..outputs import check_folder, quiet
from ..units import library_value
from .measured import matching_rows, read_measured
from .predict import RingError, format_prediction, parse_ring_link, parse_stages, predict
from .ring import compare_rings, format_table, ring_misses, simulate_rings


def frequency_table(prediction, counts, simulated, measured):
    heads = ("predicted (MHz)", "simulated (MHz)", "measured (MHz)", "predicted/measured")
    lines = [f"{'stages':>6} {heads[0]:>16} {heads[1]:>16} {heads[2]:>15} {heads[3]:>19}"]
    for count in counts:
        predicted = 1.0 / prediction.period(count)
        ring = f"{1e-6 / simulated[count]:.2f}" if count in simulated else "-"
        row = measured.get(count)
        shown = f"{row.frequency_hz * 1e-6:.2f}" if row else "-"
        ratio = f"{100 * (predicted / row.frequency_hz - 1):+.2f}%" if row else "-"
        lines.append(f"{count:>6} {predicted * 1e-6:>16.2f} {ring:>16} {shown:>15} {ratio:>19}")
    return "\n".join(lines)


def ro_command(kit, library_path, cell, stages, link_text, simulate=False, measured=None, slew_start="0.1",
               netlist_dir="build/extracted", run_root="build/ro", jobs=None, progress=quiet):
    """The ring report; an error after the prediction carries it, so that the command prints it first."""
    check_jobs(jobs)
    counts = parse_stages(stages)
    link = parse_ring_link(link_text, kit.tlef)
    start_ns = library_value(slew_start, 1e-9)
    library_path = Path(library_path)
    if library_path.is_dir():
        raise RingError(f"library {library_path} is a folder, not a Liberty file")
    if not library_path.is_file():
        raise RingError(f"library {library_path} does not exist")
    check_folder(run_root, "run folder")

    # Read the measured file first, so that a garbled one fails before any run
    found = {}
    if measured:
        rows = read_measured(measured)
        found = matching_rows(rows, measured, counts, link, kit.tlef)

    prediction = predict(library_path, kit, cell, link, netlist_dir=netlist_dir, run_root=Path(run_root) / "run",
                         start_ns=start_ns, progress=progress)
    lines = [f"library: {library_path}", format_prediction(prediction, counts)]
    summary = f"ro: {len(counts)} stage counts predicted"

    # Simulate the rings and judge the prediction
    simulated = {}
    if simulate:
        try:
            runs = simulate_rings(prediction, kit, counts, run_root, netlist_dir=netlist_dir, jobs=jobs,
                                  progress=progress)
        except EclinkError as error:
            raise ReportError("\n".join(lines), error) from None
        simulated = {run.stages: run.period for run in runs}
        table = compare_rings(prediction, runs)
        lines.append(format_table(table))
        misses = ring_misses(table)
        bound = f"{bounds.RING.percent:g}% ring bound"
        if misses:
            shown = ", ".join(str(row.stages) for row in misses)
            summary += f", {len(runs)} rings simulated, {len(misses)} OUTSIDE the {bound} ({shown} stages)"
        else:
            summary += f", {len(runs)} rings simulated, all within the {bound}"

    if measured:
        lines.append(frequency_table(prediction, counts, simulated, found))
        summary += f", {len(found)} of them measured in {measured}"
    lines.append(summary)
    return "\n".join(lines)
