# --------------------------------------------------------------------------
# test_layout.py   package layers, imports and module length
# --------------------------------------------------------------------------

from __future__ import annotations

import ast
import shutil
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "guardsig"

# layer and the layers it may import, as the design's layout table gives them
ALLOWED = {
    "cli":     {"sta", "diff", "checks", "stages", "library", "spice", "kit", "core"},
    "sta":     {"stages", "library", "spice", "core"},
    "diff":    {"stages", "library", "core"},
    "checks":  {"stages", "library", "spice", "core"},
    "stages":  {"library", "spice", "kit", "core"},
    "library": {"kit", "core"},
    "spice":   {"core"},
    "kit":     {"core"},
    "core":    set(),
}

# a module of about 500 lines at most
LONGEST = 500


# --------------------------------------------------------------------------
# Import graph
# --------------------------------------------------------------------------

def module_name(path: Path, root: Path) -> str:
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def layer_of(module: str) -> str:
    """The layer of a module named from the package root; the root itself counts as cli."""
    head = module.split(".")[0] if module else "cli"
    if head not in ALLOWED:
        raise ValueError(f"module {module!r} lies in no layer")
    return head


def imports_of(path: Path, root: Path) -> set[str]:
    """Package modules that a module imports, at any depth of its code, named
    from the package root."""
    module = module_name(path, root)
    package = module.split(".") if path.name == "__init__.py" else module.split(".")[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level - 1 > len(package):
                    raise ValueError(f"{path}: relative import above the package")
                base = package[:len(package) - (node.level - 1)]
            elif node.module and node.module.split(".")[0] == root.name:
                base = []
                node = ast.ImportFrom(module=".".join(node.module.split(".")[1:]) or None,
                                      names=node.names, level=0)
            else:
                continue
            stem = base + (node.module.split(".") if node.module else [])
            for alias in node.names:
                candidate = ".".join(stem + [alias.name])
                found.add(candidate if (root / candidate.replace(".", "/")).with_suffix(".py")
                          .exists() or (root / candidate.replace(".", "/")).is_dir()
                          else ".".join(stem))
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == root.name and len(parts) > 1:
                    found.add(".".join(parts[1:]))
    found.discard("")
    return found


def graph(root: Path = PACKAGE) -> dict[str, set[str]]:
    return {module_name(path, root): imports_of(path, root) - {module_name(path, root)}
            for path in sorted(root.rglob("*.py"))}


def upward(edges: dict[str, set[str]]) -> list[str]:
    """Every import that the layer table does not allow."""
    found = []
    for module, targets in sorted(edges.items()):
        layer = layer_of(module)
        for target in sorted(targets):
            other = layer_of(target)
            if other != layer and other not in ALLOWED[layer]:
                found.append(f"{module} ({layer}) imports {target} ({other})")
    return found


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

def test_folders_are_the_layers():
    folders = {path.name for path in PACKAGE.iterdir()
               if path.is_dir() and path.name != "__pycache__"}
    assert folders == set(ALLOWED) - {"cli", "sta"}
    assert sorted(path.name for path in PACKAGE.glob("*.py")) == ["__init__.py", "cli.py"]


def test_every_module_has_a_layer():
    for module in graph():
        layer_of(module)


def test_imports_run_downward_only():
    assert upward(graph()) == []


def test_no_import_circle():
    edges = {module: {target for target in targets if not PACKAGE.joinpath(
        *target.split(".")).is_dir()} for module, targets in graph().items()}
    assert cycle(edges) is None


def test_no_module_shadows_a_standard_library_module():
    names = {path.stem for path in PACKAGE.rglob("*.py")} | \
            {path.name for path in PACKAGE.rglob("*") if path.is_dir()}
    assert sorted(names & sys.stdlib_module_names) == []


@pytest.mark.parametrize("path", sorted(PACKAGE.rglob("*.py")),
                         ids=lambda path: str(path.relative_to(PACKAGE)))
def test_module_length(path):
    assert len(path.read_text().splitlines()) <= LONGEST


# checks of the checker
def test_planted_upward_import_fails(tmp_path):
    copy = tmp_path / "guardsig"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    names = copy / "core" / "names.py"
    names.write_text(names.read_text() + "\nfrom ..stages import session\n")
    assert upward(graph(copy)) == ["core.names (core) imports stages.session (stages)"]


def test_planted_sideways_import_fails(tmp_path):
    copy = tmp_path / "guardsig"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    compare = copy / "diff" / "compare.py"
    compare.write_text(compare.read_text() + "\ndef late():\n    from ..spice import runner\n")
    assert upward(graph(copy)) == ["diff.compare (diff) imports spice.runner (spice)"]


def test_circle_found_in_both_orders():
    assert cycle({"a": {"b"}, "b": {"a"}}) == ["a", "b", "a"]
    assert cycle({"b": {"a"}, "a": {"b"}}) == ["a", "b", "a"]
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_relative_and_absolute_imports_are_read(tmp_path):
    root = tmp_path / "guardsig"
    for name in ("core/two", "core/three", "kit/four", "spice/five", "stages/six", "stages/one"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).with_suffix(".py").write_text("")
    (root / "stages" / "one.py").write_text(
        "from ..core import two\nfrom ..core.three import name\n"
        "from guardsig.kit.four import thing\nimport guardsig.spice.five\n"
        "def late():\n    from .six import other\n")
    assert imports_of(root / "stages" / "one.py", root) == \
        {"core.two", "core.three", "kit.four", "spice.five", "stages.six"}


def test_module_outside_every_layer_fails():
    with pytest.raises(ValueError, match="lies in no layer"):
        layer_of("tools.extra")


def test_garbled_module_fails(tmp_path):
    root = tmp_path / "guardsig"
    (root / "core").mkdir(parents=True)
    (root / "core" / "broken.py").write_text("def (:\n")
    with pytest.raises(SyntaxError):
        imports_of(root / "core" / "broken.py", root)
