import ast
from pathlib import Path


class ImportsError(ValueError):
    pass


def modules(root, package):
    """{module name: path} of every module of the package in folder root/package."""
    found = {}
    for path in sorted((Path(root) / package).rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    if package not in found:
        raise ImportsError(f"{Path(root) / package} holds no package {package}")
    return found


def parsed(path):
    try:
        return ast.parse(Path(path).read_text(), filename=str(path))
    except SyntaxError as error:
        raise ImportsError(f"{path} does not parse: {error.msg} at line {error.lineno}") from None


def imported_names(name, path):
    """Absolute names of everything the module imports, at its top level or inside a function."""
    here = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    names = []
    for node in ast.walk(parsed(path)):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(here):
                    raise ImportsError(f"{path}:{node.lineno}: a relative import above the package")
                base = ".".join(here[:len(here) - node.level + 1])
                base = f"{base}.{node.module}" if node.module else base
            else:
                base = node.module
            names.append(base)
            names += [f"{base}.{alias.name}" for alias in node.names]
    return names


def graph(root, package):
    """{module: set of the package's modules that it imports}. A module imports its target and every
    package on the way to it, since Python runs each __init__ first."""
    found = modules(root, package)
    edges = {}
    for name, path in found.items():
        targets = set()
        for imported in imported_names(name, path):
            parts = imported.split(".")
            for depth in range(1, len(parts) + 1):
                target = ".".join(parts[:depth])
                if target in found and target != name and not name.startswith(target + "."):
                    targets.add(target)
        edges[name] = targets
    return edges


def cycles(edges):
    """Every import circle, each as the sorted list of its modules, from the strongly connected parts
    of the graph."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            part = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                part.append(member)
                if member == node:
                    break
            if len(part) > 1 or node in edges.get(node, ()):
                found.append(sorted(part))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(found)


def cross_test_imports(folder):
    """(module, imported test module) for each test module or conftest of folder that imports another."""
    tests = {path.stem for path in Path(folder).glob("*.py") if path.stem.startswith("test_") or path.stem == "conftest"}
    if not tests:
        raise ImportsError(f"{folder} holds no test module")
    found = []
    for stem in sorted(tests):
        path = Path(folder) / f"{stem}.py"
        for imported in imported_names(stem, path):
            if imported.split(".")[0] in tests - {stem}:
                found.append((stem, imported.split(".")[0]))
    return sorted(set(found))
