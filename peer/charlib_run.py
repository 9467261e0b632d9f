#!/usr/bin/env python3
# CharLib with the measure reader

import importlib.resources  # noqa: F401  CharLib's function table needs it imported first
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measures import install  # noqa: E402


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: charlib_run.py CONFIG_FOLDER")
    install()
    from charlib.characterizer.run import main as charlib_main
    sys.argv = ["charlib", "run", sys.argv[1]]
    charlib_main()


if __name__ == "__main__":
    main()
