# --------------------------------------------------------------------------
# test_layout.py   package layers, imports and module length
# --------------------------------------------------------------------------

from __future__ import annotations

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "guardsig"

COMMANDS = {"cli"}
STAGES   = {"refine", "nominal", "latch", "montecarlo", "characterize", "diff", "difflib",
            "diffreport", "sigmacheck", "figures", "lvfreport", "bench", "benchreport",
            "sensitivity", "crosscheck", "sensitivityreport", "freshdeck"}
SHARED   = {"errors", "names", "logic", "config", "kit", "structure", "models", "netlist",
            "runner", "measure", "statistics", "decks", "latchdecks", "session", "grid",
            "record", "results", "mismatch", "crossfigure", "configbase",
            "liberty", "readback", "written", "buildlock", "figuresfile", "cost"}

# a module of about 500 lines at most
LONGEST = 520


# --------------------------------------------------------------------------
# Import graph
# --------------------------------------------------------------------------

def imports_of(path: Path) -> set[str]:
    """Package modules that a module imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                found.add(node.module.split(".")[0])
            elif node.level == 1:
                found.update(alias.name for alias in node.names)
            elif node.module and node.module.startswith("guardsig"):
                parts = node.module.split(".")
                found.update([parts[1]] if len(parts) > 1 else
                             [alias.name for alias in node.names])
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "guardsig" and len(parts) > 1:
                    found.add(parts[1])
    return found


def graph(folder: Path = PACKAGE) -> dict[str, set[str]]:
    return {path.stem: imports_of(path) - {path.stem}
            for path in sorted(folder.glob("*.py")) if path.stem != "__init__"}


def cycle(edges: dict[str, set[str]]) -> list[str] | None:
    """One import circle, or None."""
    state: dict[str, int] = {}

    def visit(module: str, trail: list[str]) -> list[str] | None:
        state[module] = 1
        for target in sorted(edges.get(module, ())):
            if state.get(target) == 1:
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[module] = 2
        return None

    for module in sorted(edges):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

def test_every_module_has_a_layer():
    assert set(graph()) == COMMANDS | STAGES | SHARED


def test_shared_layer_imports_no_stage():
    offending = {module: sorted(targets & (STAGES | COMMANDS))
                 for module, targets in graph().items() if module in SHARED}
    assert {module: targets for module, targets in offending.items() if targets} == {}


def test_nothing_imports_the_command_layer():
    offending = sorted(module for module, targets in graph().items() if targets & COMMANDS)
    assert offending == []


def test_no_import_circle():
    assert cycle(graph()) is None


@pytest.mark.parametrize("path", sorted(PACKAGE.glob("*.py")), ids=lambda path: path.name)
def test_module_length(path):
    assert len(path.read_text().splitlines()) <= LONGEST


# checks of the checker
def test_circle_found_in_both_orders():
    assert cycle({"a": {"b"}, "b": {"a"}}) == ["a", "b", "a"]
    assert cycle({"b": {"a"}, "a": {"b"}}) == ["a", "b", "a"]
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_relative_and_absolute_imports_are_read(tmp_path):
    (tmp_path / "one.py").write_text("from . import two\nfrom .three import name\n"
                                     "from guardsig.four import thing\nimport guardsig.five\n"
                                     "def late():\n    from .six import other\n")
    assert imports_of(tmp_path / "one.py") == {"two", "three", "four", "five", "six"}


def test_garbled_module_fails(tmp_path):
    (tmp_path / "broken.py").write_text("def (:\n")
    with pytest.raises(SyntaxError):
        imports_of(tmp_path / "broken.py")
