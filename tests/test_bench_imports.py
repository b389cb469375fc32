# ==============================================================================
# test_bench_imports.py  Benches import shared modules, never each other
# ==============================================================================

import ast
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def bench_scripts():
    """Scripts that a configuration runs as a bench command."""
    scripts = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            match = re.search(r"benches/(\w+)\.py", bench.get("command", ""))
            if match:
                scripts.add(match.group(1))
    return scripts


def imported(path, local):
    """Modules of benches/ that a file imports anywhere in it."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names.add(node.module)
    return names & local


def graph():
    local = {path.stem for path in BENCHES.glob("*.py")}
    return {name: imported(BENCHES / f"{name}.py", local) for name in local}


def test_the_configurations_name_bench_scripts():
    scripts = bench_scripts()
    assert {"lane", "model", "delays", "presetruns", "tree", "duty", "txdc"} <= scripts


def test_no_file_imports_a_bench_script():
    scripts = bench_scripts()
    peers = {name: sorted(targets & scripts) for name, targets in graph().items() if targets & scripts}
    assert peers == {}


def test_shared_modules_import_in_one_direction():
    edges = graph()
    seen, done = set(), set()

    def visit(name, path):
        assert name not in path, f"import circle {' -> '.join(path + [name])}"
        if name in done:
            return
        for target in edges[name]:
            visit(target, path + [name])
        done.add(name)

    for name in edges:
        visit(name, [])
    assert "lanedeck" in edges["linkruns"] and "linkruns" not in edges["lanedeck"]
