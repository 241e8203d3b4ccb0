"""Tests that every import of the package points down."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "duibias"
STUDIES = "duibias.studies"
SHARED = "duibias.studies.common"


def within(name, package):
    return name == package or name.startswith(package + ".")


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(source, name, is_package=False):
    """Every module and name that `source`, the text of module `name`, imports, as dotted names."""
    package = name if is_package else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            parts = package.split(".")
            base = parts[:len(parts) - node.level + 1] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            found.add(module)
            found.update(f"{module}.{alias.name}" for alias in node.names)
    return found


def violations(source, name, is_package=False):
    found = []
    for target in sorted(imported(source, name, is_package)):
        # a study reaches the others' plumbing through common only
        shared = target == STUDIES or within(target, SHARED)
        if within(target, STUDIES) and not (within(name, STUDIES) and shared):
            found.append(f"{name} imports the study {target}")
        if name == "duibias.render" and within(target, "duibias.sizing"):
            found.append(f"duibias.render imports {target}, which imports it back")
    return found


def modules():
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def test_the_scan_reaches_the_studies_and_render():
    found = modules()
    assert {"duibias.render", SHARED, "duibias.studies.crossings", "duibias.studies.spiral_q"} <= set(found)


def test_every_import_points_down():
    found = []
    for name, path in modules().items():
        found += violations(path.read_text(), name, path.name == "__init__.py")
    assert found == []


@pytest.mark.parametrize("name,source", [
    ("duibias.measure", "from duibias.studies import crossings\n"),
    ("duibias.tune_rf", "import duibias.studies.vco_crossings\n"),
    ("duibias.sizing.core", "def later():\n    from duibias.studies.common import deck\n"),
    ("duibias.layout.bias", "from ..studies import states\n"),
    ("duibias.studies.spiral_q", "from duibias.studies import common, prelayout\n"),
    ("duibias.studies.common", "from duibias.studies.crossings import CROSSINGS\n"),
    ("duibias.render", "from duibias.sizing import tank\n"),
    ("duibias.render", "import duibias.sizing.common\n"),
])
def test_an_import_that_points_up_is_found(name, source):
    assert violations(source, name) != []


@pytest.mark.parametrize("name,source", [
    ("duibias.studies.prelayout", "from duibias.studies import common\nfrom duibias.studies.common import ROOT\n"),
    ("duibias.studies.drift_study", "from duibias.sizing import bias\nfrom duibias import render\n"),
    ("duibias.sizing.core", "from duibias import render, spiral\n"),
    ("duibias.render", "from duibias import spiral\nfrom duibias.spec import ROOT\n"),
])
def test_an_import_that_points_down_passes(name, source):
    assert violations(source, name) == []
