# Kit model files without unused subcircuits

import hashlib
import os
import shutil
import tempfile
from pathlib import Path

from .errors import KitError

# Raise when the way a copy is written changes, so that older copies are not read
COPY_FORMAT = 1

INCLUDE_WORDS = (".include", ".inc")

# Copies already found or written by this process
known = {}


def cache_root():
    """Folder of the pruned model copies: $ECLINK_CACHE, else the user's cache folder."""
    if os.environ.get("ECLINK_CACHE"):
        return Path(os.environ["ECLINK_CACHE"])
    if os.environ.get("XDG_CACHE_HOME"):
        return Path(os.environ["XDG_CACHE_HOME"]) / "eclink"
    return Path.home() / ".cache" / "eclink"


def statements(lines):
    """Lines joined with their + continuation lines, each a list of source lines."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1].append(line)
        else:
            joined.append([line])
    return joined


def referenced_file(words, folder):
    """File named by an include or a library line, or None for any other line."""
    if not words:
        return None
    head = words[0].lower()
    if head in INCLUDE_WORDS and len(words) >= 2 or head == ".lib" and len(words) >= 3:
        return folder / words[1].strip("\"'")
    return None


def model_files(library):
    """Every file that the library reads, in the order first read, as {path: text}."""
    texts = {}
    pending = [Path(library)]
    while pending:
        path = pending.pop(0)
        key = Path(os.path.normpath(path))
        if key in texts:
            continue
        if not key.is_file():
            raise KitError(f"model file {key} is missing")
        texts[key] = key.read_text(errors="replace")
        for line in texts[key].splitlines():
            named = referenced_file(line.split(), key.parent)
            if named is not None:
                pending.append(named)
    return texts


def subcircuit_blocks(text):
    """Each subcircuit of a file by lower-case name: [(name, first line, last line)]."""
    blocks, depth, start, name = [], 0, 0, None
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) >= 2:
            if depth == 0:
                start, name = number, words[1].lower()
            depth += 1
        elif head == ".ends" and depth:
            depth -= 1
            if depth == 0:
                blocks.append((name, start, number))
    if depth:
        raise KitError(f"subcircuit {name} has no .ends")
    return blocks


def instance_words(lines):
    """Lower-case words of the X and M element statements among lines."""
    words = set()
    for statement in statements(lines):
        text = " ".join(part.lstrip("+") for part in statement)
        if text[:1].lower() in ("x", "m"):
            words.update(word.lower() for word in text.split()[1:])
    return words


def needed_subcircuits(texts, netlist_text):
    """Subcircuits of the model files that the netlist's elements reach, through every level."""
    bodies = {}
    for text in texts.values():
        lines = text.splitlines()
        for name, first, last in subcircuit_blocks(text):
            bodies.setdefault(name, []).extend(lines[first + 1:last])
    needed = set()
    pending = sorted(instance_words(netlist_text.splitlines()) & bodies.keys())
    while pending:
        name = pending.pop()
        if name in needed:
            continue
        needed.add(name)
        pending.extend(sorted(instance_words(bodies[name]) & bodies.keys() - needed))
    return needed


def pruned_text(text, needed):
    """File text without the subcircuits that are not needed."""
    lines = text.splitlines()
    dropped = set()
    for name, first, last in subcircuit_blocks(text):
        if name not in needed:
            dropped.update(range(first, last + 1))
    kept = [line for number, line in enumerate(lines) if number not in dropped]
    return "\n".join(kept) + "\n"


def copy_key(texts, root, netlist_text):
    """Name of a copy, from the format, the netlist and every model file's place and text."""
    digest = hashlib.sha256(f"format {COPY_FORMAT}\n".encode())
    digest.update(hashlib.sha256(netlist_text.encode()).digest())
    for path, text in texts.items():
        digest.update(str(path.relative_to(root)).encode() + b"\0")
        digest.update(hashlib.sha256(text.encode()).digest())
    return digest.hexdigest()[:16]


def section_lines(text, section):
    """Lines of one .lib section of a file, from its .lib line to its .endl line."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".lib", section.lower()] and len(words) == 2:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".endl"]:
                return lines
    raise KitError(f"the models have no section {section}")


def pruned_library(library, root, netlist, section, cache=None):
    """Path of a library file that holds one section of the kit's models, without the subcircuits that no element of
    netlist reaches.

    The copy keeps every file's place under the kit root, so that relative
    includes resolve as in the kit, and every line but the dropped
    subcircuits, so that a deck gives the same figures with either. The
    section goes in a file of its own, because ngspice reads the files of
    every section of a library that a deck names.
    """
    library = Path(os.path.normpath(library))
    root = Path(os.path.normpath(root))
    cache = Path(cache) if cache else cache_root()
    asked = (library, root, Path(netlist), section, cache)
    if asked in known and known[asked].is_file():
        return known[asked]
    known[asked] = write_section(library, root, netlist, section, cache)
    return known[asked]


def write_section(library, root, netlist, section, cache):
    texts = model_files(library)
    outside = [str(path) for path in texts if root not in path.parents]
    if outside:
        raise KitError(f"model files outside the kit root {root}: {', '.join(outside[:3])}")
    netlist_text = Path(netlist).read_text(errors="replace")
    folder = cache / "models" / copy_key(texts, root, netlist_text)
    place = library.relative_to(root)
    target = folder / place.parent / f"{section}__{place.name}"
    if target.is_file():
        return target

    # Write the copy of every file once, and move it into place whole
    if not folder.is_dir():
        needed = needed_subcircuits(texts, netlist_text)
        if not needed:
            raise KitError(f"no subcircuit of the models of {library} is used by {netlist}")
        try:
            cache.joinpath("models").mkdir(parents=True, exist_ok=True)
            building = Path(tempfile.mkdtemp(prefix="building_", dir=cache / "models"))
        except OSError as error:
            raise KitError(f"the model cache {cache} cannot be written ({error.strerror}); set ECLINK_CACHE") from None
        try:
            for path, text in texts.items():
                copy = building / path.relative_to(root)
                copy.parent.mkdir(parents=True, exist_ok=True)
                copy.write_text(pruned_text(text, needed))
            os.rename(building, folder)
        except OSError:
            # Another process has moved its copy into place first
            shutil.rmtree(building, ignore_errors=True)
            if not folder.is_dir():
                raise

    # Write the section's own file beside the library's copy
    lines = section_lines((folder / place).read_text(), section)
    handle, temporary = tempfile.mkstemp(prefix="building_", dir=target.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(temporary, target)
    return target
