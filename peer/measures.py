# Measure reader for PySpice

import re

# ngspice prints one block a run, headed by this line, and a failed card on standard error
HEADER_RE = re.compile(r"^\s*Measurements for (\S.*?)\s*$")
RESULT_RE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)((?:\s+[A-Za-z]+\s*=\s*\S+)*)\s*$")
FAILED_RE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\S+)\s.*\bfailed!?\s*$", re.IGNORECASE)


class MeasureError(Exception):
    pass


def read_measures(stdout_lines, stderr_lines=(), wanted=()):
    """Measure results, by lower-case name, from the printed output of one run."""
    for line in stderr_lines:
        failed = FAILED_RE.match(line)
        if failed:
            raise MeasureError(f"measure {failed.group(1).lower()} failed: {line.strip()}")

    # Read every line of each block up to a blank line or the end
    results = {}
    in_block = False
    blocks = 0
    for number, line in enumerate(stdout_lines, 1):
        if HEADER_RE.match(line):
            in_block = True
            blocks += 1
            continue
        if not in_block:
            continue
        if not line.strip():
            in_block = False
            continue
        match = RESULT_RE.match(line)
        if not match:
            raise MeasureError(f"output line {number} in the measure block does not parse: {line.strip()!r}")
        name, text = match.group(1).lower(), match.group(2)
        if text.lower().startswith("failed"):
            raise MeasureError(f"measure {name} failed: {line.strip()}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"measure {name} has no number: {line.strip()!r}") from None
        if name in results:
            raise MeasureError(f"measure {name} is printed twice")
        results[name] = value

    # Check that every card of the run was printed
    missing = [name for name in (name.lower() for name in wanted) if name not in results]
    if missing:
        where = "no measure block was printed" if not blocks else "the measure block lacks them"
        raise MeasureError(f"measures {', '.join(missing)} not found: {where}")
    return results


def install():
    """Make PySpice's shared-library runs return their measures by name."""
    from PySpice.Spice.NgSpice import Shared
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator

    if getattr(NgSpiceSharedCircuitSimulator, "_measure_reader", False):
        return

    # Keep the output of each run before later commands clear it
    original_run = Shared.NgSpiceShared.run

    def run(self, background=False):
        try:
            return original_run(self, background)
        finally:
            self.run_stdout = list(self._stdout)
            self.run_stderr = list(self._stderr)

    # Attach the measures to the analysis, where CharLib asks for them by name
    original_simulate = NgSpiceSharedCircuitSimulator._run

    def simulate(self, analysis_method, *args, **kwargs):
        wanted = [measure.parameters[1] for measure in self._measures]
        shared = self._ngspice_shared
        shared.run_stdout, shared.run_stderr = [], []
        try:
            analysis = original_simulate(self, analysis_method, *args, **kwargs)
        except Shared.NgSpiceCommandError:
            read_measures(shared.run_stdout, shared.run_stderr, wanted)
            raise
        if wanted:
            analysis.internal_parameters.update(read_measures(shared.run_stdout, shared.run_stderr, wanted))
        return analysis

    Shared.NgSpiceShared.run = run
    NgSpiceSharedCircuitSimulator._run = simulate
    NgSpiceSharedCircuitSimulator._measure_reader = True
