import ast
from pathlib import Path

from project import ROOT

PACKAGE = ROOT / "alevolt"

# Libraries that a module may import inside a function, each with its reason.
INNER_IMPORTS = {
    ("alevolt.sizing.plot", "matplotlib"): "heavy, and only a finished sizing run plots",
}


def module_name(path: Path) -> str:
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules() -> dict[str, Path]:
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def package_of(name: str, path: Path) -> str:
    return name if path.name == "__init__.py" else name.rpartition(".")[0]


def imported(node: ast.Import | ast.ImportFrom, name: str, path: Path) -> list[str]:
    """The full names that an import statement of module `name` reads, submodules named in it included."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    base = node.module or ""
    if node.level:
        package = package_of(name, path).split(".")
        package = package[:len(package) - node.level + 1]
        base = ".".join([*package, *([node.module] if node.module else [])])
    return [base, *(f"{base}.{alias.name}" for alias in node.names)]


def inside_functions(tree: ast.Module) -> set[ast.AST]:
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            found.update(inner for inner in ast.walk(node) if isinstance(inner, (ast.Import, ast.ImportFrom)))
    return found


def imports() -> list[tuple[str, list[str], bool, str]]:
    """Each import statement of the package: its module, the names it reads, whether a function holds it, and
    where it stands."""
    result = []
    for name, path in modules().items():
        tree = ast.parse(path.read_text(), str(path))
        inner = inside_functions(tree)
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                place = f"{name} line {node.lineno}: {ast.unparse(node)}"
                result.append((name, imported(node, name, path), node in inner, place))
    return result


def libraries(names: list[str]) -> set[str]:
    return {full.split(".")[0] for full in names}


def graph() -> dict[str, set[str]]:
    """The modules of the package that each one imports. Importing a.b.c runs a and a.b as well."""
    known = modules()
    edges = {name: set() for name in known}
    for name, names, _, _ in imports():
        for full in names:
            parts = full.split(".")
            edges[name].update(prefix for prefix in (".".join(parts[:end]) for end in range(1, len(parts) + 1))
                               if prefix in known and prefix != name)
    return edges


def cycles(edges: dict[str, set[str]]) -> list[list[str]]:
    """One cycle through each group of modules that import each other, by depth-first search."""
    found, state = [], {}

    def visit(name: str, trail: list[str]) -> None:
        state[name] = "open"
        for other in sorted(edges[name]):
            if state.get(other) == "open":
                found.append([*trail[trail.index(other):], other])
            elif other not in state:
                visit(other, [*trail, other])
        state[name] = "done"

    for name in sorted(edges):
        if name not in state:
            visit(name, [name])
    return found


def test_the_resolver_reads_relative_imports():
    path = PACKAGE / "sizing" / "loop.py"
    node = ast.parse("from ..errors import SizingError").body[0]
    assert imported(node, "alevolt.sizing.loop", path) == ["alevolt.errors", "alevolt.errors.SizingError"]
    node = ast.parse("from . import common").body[0]
    assert imported(node, "alevolt.sizing.loop", path) == ["alevolt.sizing", "alevolt.sizing.common"]
    node = ast.parse("from .sizing import loop").body[0]
    assert imported(node, "alevolt.cli", PACKAGE / "cli.py") == ["alevolt.sizing", "alevolt.sizing.loop"]
    assert cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == [["a", "b", "c", "a"]]


def test_no_module_imports_one_that_imports_it():
    found = cycles(graph())
    assert not found, "import circles: " + "; ".join(" -> ".join(cycle) for cycle in found)


def test_no_module_of_ours_is_imported_inside_a_function():
    found = [place for _, names, inner, place in imports() if inner and "alevolt" in libraries(names)]
    assert not found, "imports inside a function: " + "; ".join(found)


def test_other_libraries_are_imported_inside_a_function_only_where_listed():
    inner = {(name, library): place for name, names, inside, place in imports() if inside
             for library in libraries(names) - {"alevolt"}}
    unlisted = [place for found, place in inner.items() if found not in INNER_IMPORTS]
    assert not unlisted, "imports inside a function with no reason listed: " + "; ".join(unlisted)
    assert set(INNER_IMPORTS) <= set(inner), "listed imports that no function makes any more"
