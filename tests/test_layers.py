# ------------------------------------------------------------------------------
# test_layers.py           model stays below the benches
# ------------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
MODEL   = ROOT / "model"
BENCHES = ROOT / "benches"
CASES   = Path(__file__).resolve().parent / "cases"

# Bench package, bench scripts and simulator bindings
BENCH_NAMES = {"benches", "wickfin", "PySpice"} | {path.stem for path in BENCHES.glob("*.py")}
BENCH_WORDS = ("benches", "wickfin")
LOADERS     = {"import_module", "__import__"}


def docstrings(tree):
    nodes = [tree] + [node for node in ast.walk(tree)
                      if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef))]
    return {id(node.body[0].value) for node in nodes
            if node.body and isinstance(node.body[0], ast.Expr) and isinstance(node.body[0].value, ast.Constant)}


def strings(node, skip=frozenset()):
    return [leaf.value for leaf in ast.walk(node)
            if isinstance(leaf, ast.Constant) and isinstance(leaf.value, str) and id(leaf) not in skip]


def names(node):
    return {leaf.id for leaf in ast.walk(node) if isinstance(leaf, ast.Name)}


def bound(target):
    if isinstance(target, ast.Name):
        return {target.id}
    if isinstance(target, (ast.Tuple, ast.List)):
        return set().union(*map(bound, target.elts))
    if isinstance(target, ast.Starred):
        return bound(target.value)
    return set()


def touches_path(node):
    return any(isinstance(leaf, ast.Attribute) and leaf.attr == "path" and isinstance(leaf.value, ast.Name)
               and leaf.value.id == "sys" for leaf in ast.walk(node))


def bench_word(text):
    return any(word in text.replace("\\", "/").split("/") for word in BENCH_WORDS)


def runs_ngspice(text):
    words = text.split()
    return bool(words) and words[0].replace("\\", "/").split("/")[-1] == "ngspice" and \
        (len(words) == 1 or words[1].startswith("-"))


def violations(source, name="<source>"):
    """(line, breach) for each import of the benches, path entry to them or ngspice call in source."""
    tree = ast.parse(source, name)
    skip = docstrings(tree)
    found = []

    # imports
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            modules = [node.module or ""] if node.level == 0 else ["." * node.level + (node.module or "")]
        elif isinstance(node, ast.Call) and (getattr(node.func, "attr", None) in LOADERS
                                             or getattr(node.func, "id", None) in LOADERS):
            modules = strings(node.args[0]) if node.args else []
        else:
            continue
        for module in modules:
            if module.startswith(".") or module.split(".")[0] in BENCH_NAMES:
                found.append((node.lineno, f"imports {module}"))

    # names bound to a path under benches/
    tainted = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Assign):
            value, targets = node.value, node.targets
        elif isinstance(node, ast.AnnAssign) and node.value is not None:
            value, targets = node.value, [node.target]
        elif isinstance(node, ast.For):
            value, targets = node.iter, [node.target]
        else:
            continue
        if any(bench_word(text) for text in strings(value, skip)):
            tainted |= set().union(*map(bound, targets))

    # sys.path entries and ngspice runs
    for node in ast.walk(tree):
        if isinstance(node, ast.stmt) and not isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef,
                                                                 ast.If, ast.For, ast.While, ast.With, ast.Try)):
            if touches_path(node) and (any(bench_word(text) for text in strings(node, skip)) or names(node) & tainted):
                found.append((node.lineno, "puts benches/ on sys.path"))
        if isinstance(node, ast.Call) and any(runs_ngspice(text) for text in strings(node, skip)):
            found.append((node.lineno, "runs ngspice"))
    return sorted(found)


# ------------------------------------------------------------------------------
# Model modules
# ------------------------------------------------------------------------------

MODULES = sorted(MODEL.rglob("*.py"))


def test_model_holds_modules():
    assert MODULES, f"no modules found in {MODEL}"


@pytest.mark.parametrize("path", MODULES, ids=lambda path: path.relative_to(ROOT).as_posix())
def test_model_module_stands_below_the_benches(path):
    assert violations(path.read_text(), str(path)) == []


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------

def test_check_finds_every_breach():
    found = violations((CASES / "layers_breach.py").read_text())
    assert [breach for _, breach in found] == [
        "imports wickfin", "imports wickfin", "imports benches.lane", "imports blocks", "imports .stimulus",
        "puts benches/ on sys.path", "puts benches/ on sys.path", "puts benches/ on sys.path",
        "imports wickfin.measure", "runs ngspice", "runs ngspice"]


def test_check_passes_comments_docstrings_and_the_model():
    assert violations((CASES / "layers_clean.py").read_text()) == []
