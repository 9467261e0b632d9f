# Output places

import os
from contextlib import contextmanager
from pathlib import Path

from .errors import EclinkError


def first_existing(path):
    """The path itself or its nearest parent that exists; a relative path ends at the working folder."""
    for place in (path, *path.parents):
        if place.exists():
            return place
    return Path(".")


def check_place(path, found, what):
    if not found.is_dir():
        raise EclinkError(f"{what} {path} is not a folder" if found == path else f"{what} {path}: {found} is not a folder")
    if not os.access(found, os.W_OK | os.X_OK):
        raise EclinkError(f"{what} {path}: {found} is not writable")


def check_folder(path, what):
    """Refuse a folder that cannot be made or written, so that no run starts only to fail when it writes."""
    path = Path(path)
    check_place(path, first_existing(path), what)
    return path


def check_file(path, what):
    """Refuse an output file that cannot be written: a folder, a read-only file or a path under a file."""
    path = Path(path)
    if path.is_dir():
        raise EclinkError(f"{what} {path} is a folder, not a file")
    if path.exists() and not os.access(path, os.W_OK):
        raise EclinkError(f"{what} {path} is not writable")
    check_place(path, first_existing(path.parent), what)
    return path


def check_not_input(path, inputs, what):
    """Refuse an output whose resolved path is that of an input of the same run."""
    path = Path(path)
    target = path.resolve()
    for source in inputs:
        if Path(source).resolve() == target:
            raise EclinkError(f"{what} {path} is the input {source}, which it would replace")
    return path


def check_output_file(path, inputs, what="output file"):
    """Refuse an output file that is a folder, lies under a file or is one of the inputs.

    Permissions are left to the write, which names the reason that the system gives.
    """
    path = Path(path)
    if path.is_dir():
        raise EclinkError(f"{what} {path} is a folder, not a file")
    found = first_existing(path.parent)
    if not found.is_dir():
        raise EclinkError(f"{what} {path}: {found} is not a folder")
    return check_not_input(path, inputs, what)


@contextmanager
def output_parent(path):
    """Make the missing folders above an output file, and remove them again when the block fails."""
    made = [place for place in Path(path).parents if not place.exists()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    try:
        yield Path(path)
    except BaseException:
        for place in made:
            try:
                place.rmdir()
            except OSError:
                pass
        raise


def quiet(text):
    """Progress callable that drops every line, for callers that show no progress."""
