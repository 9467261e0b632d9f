# Import layers of the package

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "eclink"

# Packages and modules that build on the link models, which the link models must never import
ABOVE = ("sta", "ro", "synth", "cli", "char.flow", "path")


def upward_imports(source, name="module"):
    """Imports of a module of eclink/link/ that reach a package or module above it."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and node.level >= 2:
            target = node.module or ""
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and (node.module or "").startswith("eclink."):
            target = node.module[len("eclink."):]
        elif isinstance(node, ast.Import):
            targets = [alias.name[len("eclink."):] for alias in node.names if alias.name.startswith("eclink.")]
            found += [f"{name}: import eclink.{target}" for target in targets if target.startswith(ABOVE)]
            continue
        else:
            continue
        if target.startswith(ABOVE):
            found.append(f"{name}: from {'.' * node.level}{target}")
    return found


def test_no_link_module_imports_above_it():
    modules = sorted(PACKAGE.glob("link/*.py"))
    print(f"layers: {len(modules)} modules of eclink/link/ read")
    assert len(modules) > 10
    found = [line for path in modules for line in upward_imports(path.read_text(), path.name)]
    assert found == []


@pytest.mark.parametrize("source", [
    "from ..sta.path import run_sta\n",
    "from ..sta import anchor\n",
    "def late():\n    from ..ro.ring import run_ring\n",
    "import eclink.sta.path\n",
    "from eclink.synth.mapping import prove\n",
])
def test_an_upward_import_is_found(source):
    print(f"layers: {source.strip()!r} must be found")
    assert upward_imports(source) != []


@pytest.mark.parametrize("source", ["from .csm import arc_setup\n", "from ..kit import Corner\n",
                                    "from .. import bounds\n", "from ..char.jobs import LEAD_NS\n"])
def test_a_downward_import_passes(source):
    assert upward_imports(source) == []


def test_garbled_source_fails():
    print("layers: a module that does not parse must fail")
    with pytest.raises(SyntaxError):
        upward_imports("from ..sta import (\n")
