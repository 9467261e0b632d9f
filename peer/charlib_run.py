#!/usr/bin/env python3
# CharLib with the measure reader

import importlib.resources  # noqa: F401  CharLib's function table needs it imported first
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measures import install  # noqa: E402

SEED_LIMIT = 4294967295
LEVELS = ("0", "1")
EDGES = ("01", "10")


class StateError(Exception):
    pass


def check_seed(environment):
    """The fixed string hash seed of this process; CharLib's choice of side states follows it."""
    text = environment.get("PYTHONHASHSEED")
    if text is None or not re.fullmatch(r"[0-9]+", text) or int(text) > SEED_LIMIT:
        raise StateError(f"PYTHONHASHSEED is {text!r}; CharLib needs a fixed seed from 0 to {SEED_LIMIT}, "
                         "because the side states that it picks follow the order of a set of pin names")
    return int(text)


def unsensitised(evaluate, inputs, output, vectors):
    """The test vectors whose held inputs keep the edge of the moving input from the output."""
    misses = []
    for vector in vectors:
        if len(vector) != len(inputs) + 1:
            raise StateError(f"vector {vector} does not give one state for each of {', '.join(inputs)} and {output}")
        states = dict(zip([*inputs, output], vector))
        if any(states[name] not in LEVELS + EDGES for name in inputs) or states[output] not in EDGES:
            raise StateError(f"vector {vector} holds a state that is neither a level nor an edge")
        moving = [name for name in inputs if states[name] in EDGES]
        if len(moving) != 1:
            raise StateError(f"vector {vector} moves {len(moving)} inputs, where exactly one must move")

        # Evaluate the function before and after the edge
        before = int(evaluate(**{name: int(states[name][0]) for name in inputs}))
        after = int(evaluate(**{name: int(states[name][-1]) for name in inputs}))
        if f"{before}{after}" != states[output]:
            misses.append(" ".join(f"{name}={states[name]}" for name in [*inputs, output]))
    return misses


def check_states(manager):
    """Stop a cell before its first simulation if a side state of CharLib does not sensitise its arc."""
    for port in manager.out_ports:
        function = port.function
        misses = unsensitised(function.eval, function.operands, port.name, function.test_vectors)
        if misses:
            raise StateError(f"{manager.cell.name}: {len(misses)} of CharLib's test vectors do not move "
                             f"{port.name}: {'; '.join(misses)}")


def guard(manager_class):
    characterize = manager_class.characterize

    def checked(self, settings):
        check_states(self)
        return characterize(self, settings)

    manager_class.characterize = checked


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: charlib_run.py CONFIG_FOLDER")
    try:
        seed = check_seed(os.environ)
    except StateError as error:
        sys.exit(f"peer: {error}")
    print(f"peer: hash seed {seed}", flush=True)

    # Install the reader and the state check, then start CharLib's own run command
    install()
    from charlib.characterizer.TestManager import CombinationalTestManager
    guard(CombinationalTestManager)
    from charlib.characterizer.run import main as charlib_main
    sys.argv = ["charlib", "run", sys.argv[1]]
    try:
        charlib_main()
    except StateError as error:
        sys.exit(f"peer: {error}")


if __name__ == "__main__":
    main()
