import ast
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "measure"


def imported_modules(path):
    """Modules of the package that a file imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                found.add(node.module.split(".")[0])
            elif node.level == 1:
                found.update(alias.name for alias in node.names)
            elif node.module and node.module.startswith("measure."):
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("measure."))
    return found


def test_measure_has_no_import_circle():
    graph = {path.stem: imported_modules(path) for path in PACKAGE.glob("*.py")}
    assert {"model", "model_sweeps", "fit", "phases"} <= graph.keys()
    assert "model" in graph["model_sweeps"]

    def reaches(start, target, seen):
        for module in graph.get(start, ()):
            if module == target:
                return True
            if module not in seen:
                seen.add(module)
                if reaches(module, target, seen):
                    return True
        return False

    circles = [module for module in graph if reaches(module, module, set())]
    assert circles == []


def test_model_command_lists_its_commands():
    result = subprocess.run([sys.executable, "-m", "measure.model_command", "--help"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for command in ("run", "bandpass", "port", "wake-up", "linearity", "fit-compression"):
        assert command in result.stdout
