"""Import graph of the skysizer package from the AST of every module: python3 tests/import_graph.py."""

from __future__ import annotations

import ast
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "skysizer"
MAX_LINES = 600

# stages in flow order; a module imports only from the shared modules, its own stage and earlier stages
SHARED = ("skysizer.model", "skysizer.rules", "skysizer.netlist")
STAGES = ("sizing", "cells", "views", "benches")


class GraphError(RuntimeError):
    pass


def module_name(path: Path) -> str:
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def modules() -> dict[str, Path]:
    if not PACKAGE.is_dir():
        raise GraphError(f"{PACKAGE} is missing")
    found = {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}
    if not found:
        raise GraphError(f"{PACKAGE} holds no module")
    return found


def imports(name: str, path: Path, known: dict[str, Path]) -> set[str]:
    """Modules of the package that one module imports, at any depth of its code."""
    tree = ast.parse(path.read_text(), filename=str(path))
    package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and isinstance(node.func, (ast.Name, ast.Attribute)):
            called = node.func.id if isinstance(node.func, ast.Name) else node.func.attr
            if called in ("import_module", "__import__"):
                raise GraphError(f"{path.relative_to(ROOT)}:{node.lineno}: an import by name hides an edge of the graph")
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package[:len(package) - node.level + 1]
                if len(base) < 1:
                    raise GraphError(f"{path.relative_to(ROOT)}:{node.lineno}: relative import above the package")
                start = ".".join(base + ([node.module] if node.module else []))
            else:
                start = node.module or ""
            targets = [f"{start}.{alias.name}" if f"{start}.{alias.name}" in known else start for alias in node.names]
        else:
            continue
        for target in targets:
            if target.split(".")[0] != "skysizer":
                continue
            if target not in known:
                raise GraphError(f"{path.relative_to(ROOT)}:{node.lineno}: {target} is no module of the package")
            if target != name:
                found.add(target)
    return found


def graph() -> dict[str, set[str]]:
    known = modules()
    return {name: imports(name, path, known) for name, path in known.items()}


def circles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected groups of more than one module, by Tarjan's method."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    sys.setrecursionlimit(max(1000, 10 * len(edges)))
    for node in sorted(edges):
        if node not in index:
            visit(node)
    return found


def stage(name: str) -> int | None:
    """Position of a module's stage in the flow; None for a shared module, -1 for a command at the top."""
    parts = name.split(".")
    if name in SHARED:
        return None
    if len(parts) > 2 and parts[1] in STAGES:
        return STAGES.index(parts[1])
    if len(parts) <= 2:
        return -1
    raise GraphError(f"{name} lies in no stage")


def stage_errors(edges: dict[str, set[str]]) -> list[str]:
    errors = []
    for name, targets in sorted(edges.items()):
        own = stage(name)
        for target in sorted(targets):
            theirs = stage(target)
            if theirs == -1:
                errors.append(f"{name} imports the command {target}")
            elif own is None and theirs is not None:
                errors.append(f"the shared module {name} imports {target}")
            elif own is not None and own >= 0 and theirs is not None and theirs > own:
                errors.append(f"{name} ({STAGES[own]}) imports {target} ({STAGES[theirs]}), a later stage")
    return errors


def long_modules(limit: int = MAX_LINES) -> dict[str, int]:
    counts = {name: len(path.read_text().splitlines()) for name, path in modules().items()}
    return {name: count for name, count in counts.items() if count > limit}


def main() -> int:
    try:
        edges = graph()
    except (GraphError, SyntaxError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = {name: len(path.read_text().splitlines()) for name, path in modules().items()}
    for name in sorted(edges):
        short = sorted(target.removeprefix("skysizer.") for target in edges[name])
        print(f"{name.removeprefix('skysizer.') or 'skysizer'} ({lines[name]} lines) -> {', '.join(short) or '-'}")
    found = circles(edges)
    errors = stage_errors(edges)
    longest = long_modules()
    print(f"{len(edges)} modules, {sum(len(targets) for targets in edges.values())} imports, "
          f"{len(found)} circles, {len(errors)} stage errors, {len(longest)} modules over {MAX_LINES} lines")
    for group in found:
        print(f"circle: {' <-> '.join(group)}")
    for error in errors:
        print(f"stage: {error}")
    for name, count in longest.items():
        print(f"long: {name} has {count} lines")
    return 1 if found or errors or longest else 0


if __name__ == "__main__":
    sys.exit(main())
