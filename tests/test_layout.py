import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "ufleak"

# Modules of a make step, and the command line over them
STEPS = {"leakage", "validate", "fit", "timing", "refine", "vt", "lib", "check", "sweep", "timedpaths", "pathcase",
         "pathdeck", "pathsta", "sdf", "spef", "mapping", "rough", "release", "cli", "__main__"}


def imports():
    """{module: the package modules it imports anywhere in its text}."""
    graph = {}
    for path in sorted(PACKAGE.glob("*.py")):
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    found.add(node.module.split(".")[0])
                else:
                    found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.Import):
                found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("ufleak."))
        graph[path.stem] = found - {path.stem}
    return graph


def cycle(graph):
    """One circle of imports as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for target in sorted(graph.get(module, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_no_modules_import_each_other():
    assert cycle(imports()) is None, " -> ".join(cycle(imports()))


def step_imports(graph):
    """{shared module: the step modules it imports}."""
    return {module: sorted(targets & STEPS) for module, targets in graph.items()
            if module not in STEPS and targets & STEPS}


def test_shared_modules_import_no_step():
    graph = imports()
    assert STEPS - {"__main__"} <= set(graph)
    assert step_imports(graph) == {}
    assert step_imports({"records": {"paths", "lib"}, "lib": {"records"}}) == {"records": ["lib"]}


def test_cycle_finder_finds_a_circle_in_either_order():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
    assert cycle({"a": {"b"}, "b": {"a"}}) == ["a", "b", "a"]
    assert cycle({"b": {"a"}, "a": {"c"}, "c": {"b"}}) == ["a", "c", "b", "a"]


def test_every_planted_fault_still_applies():
    """signoff's faults check applies each patch to a copy of the tree; a moved line makes it an error."""
    import subprocess

    root = PACKAGE.parent
    patches = sorted((root / "tests" / "faults").glob("*.patch"))
    assert patches
    for patch in patches:
        result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=root,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name}: {result.stdout}{result.stderr}"
