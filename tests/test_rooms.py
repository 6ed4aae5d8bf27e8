import ast
import importlib
from pathlib import Path

import pytest

import outrig

PACKAGE = Path(outrig.__file__).parent

# Lowest first. A module imports from its own room and from rooms before it, never from one after.
ROOMS = ("kit", "measure", "hand", "xschem", "magic", "checks", "study")


class RoomError(Exception):
    pass


def modules(folder, name):
    """Every module of a package folder, by dotted name."""
    found = {}
    for path in sorted(Path(folder).rglob("*.py")):
        parts = path.relative_to(folder).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join((name, *parts))] = path
    return found


def imported(module, path, known):
    """The known modules that a module imports anywhere in its code, in functions too."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as error:
        raise RoomError(f"{module}: cannot parse {path}: {error}") from None
    package = module if path.name == "__init__.py" else module.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                stem = package.rsplit(".", node.level - 1)[0] if node.level > 1 else package
                base = f"{stem}.{base}" if base else stem
            names = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]
        else:
            continue
        found |= {name for name in names if name in known}
    return found


def room_of(module):
    parts = module.split(".")
    return parts[1] if len(parts) > 1 else None


def graph(folder, name):
    known = modules(folder, name)
    return {module: imported(module, path, known) for module, path in known.items()}


def upward(edges, rooms=ROOMS):
    """Imports from a later room, and modules that stand in no room of the order."""
    problems = []
    for module in sorted(edges):
        room = room_of(module)
        if room is not None and room not in rooms:
            problems.append(f"{module} stands in room {room}, which the order of rooms does not name")
            continue
        rank = rooms.index(room) if room is not None else -1
        for target in sorted(edges[module]):
            other = room_of(target)
            if other not in rooms or rooms.index(other) > rank:
                problems.append(f"{module} imports {target}, from a room above its own")
    return problems


def cycles(edges):
    """Every import cycle, once each, as the list of modules around it."""
    found, done, path = [], set(), []

    def visit(module):
        path.append(module)
        for target in sorted(edges.get(module, ())):
            if target in path:
                loop = path[path.index(target):]
                turned = loop.index(min(loop))
                loop = loop[turned:] + loop[:turned]
                if loop not in found:
                    found.append(loop)
            elif target not in done:
                visit(target)
        path.pop()
        done.add(module)

    for module in sorted(edges):
        if module not in done:
            visit(module)
    return found


# OUTRIG ITSELF

PROJECT = modules(PACKAGE, "outrig")


@pytest.mark.parametrize("module", sorted(PROJECT))
def test_module_imports(module):
    importlib.import_module(module)


def test_every_room_is_in_the_order():
    rooms = {room_of(module) for module in PROJECT} - {None}
    assert rooms == set(ROOMS)


def test_no_import_from_a_room_above():
    assert upward(graph(PACKAGE, "outrig")) == []


def test_no_import_cycle():
    assert cycles(graph(PACKAGE, "outrig")) == []


def test_hand_imports_nothing_of_magic():
    edges = graph(PACKAGE, "outrig")
    assert [(module, target) for module, targets in edges.items() for target in targets
            if room_of(module) == "hand" and room_of(target) == "magic"] == []


# THE CHECKS ON A MADE-UP PACKAGE

def made_up(tmp_path, files):
    root = tmp_path / "fake"
    for relative, text in {"__init__.py": "", "hand/__init__.py": "", "magic/__init__.py": "",
                           "kit.py": "NAME = 1\n", **files}.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return graph(root, "fake")


def test_clean_package_passes(tmp_path):
    edges = made_up(tmp_path, {"hand/paper.py": "from fake.kit import NAME\n",
                               "magic/cell.py": "from fake.hand import paper\nfrom ..kit import NAME\n"})
    assert edges["fake.magic.cell"] == {"fake.hand.paper", "fake.kit"}
    assert upward(edges) == []
    assert cycles(edges) == []


def test_hand_importing_magic_in_a_function_fails(tmp_path):
    edges = made_up(tmp_path, {"magic/cell.py": "",
                               "hand/paper.py": "def draw():\n    from fake.magic import cell\n"})
    assert upward(edges) == ["fake.hand.paper imports fake.magic.cell, from a room above its own"]


def test_cycle_in_one_room_fails(tmp_path):
    edges = made_up(tmp_path, {"hand/paper.py": "from . import sizing\n",
                               "hand/sizing.py": "def run():\n    from fake.hand import paper\n"})
    assert upward(edges) == []
    assert cycles(edges) == [["fake.hand.paper", "fake.hand.sizing"]]


def test_longer_cycle_is_named_once(tmp_path):
    edges = made_up(tmp_path, {"hand/a.py": "import fake.hand.b\n", "hand/b.py": "import fake.hand.c\n",
                               "hand/c.py": "import fake.hand.a\n"})
    assert cycles(edges) == [["fake.hand.a", "fake.hand.b", "fake.hand.c"]]


def test_room_outside_the_order_fails(tmp_path):
    edges = made_up(tmp_path, {"nokit/thing.py": "from fake.kit import NAME\n"})
    assert upward(edges) == ["fake.nokit.thing stands in room nokit, which the order of rooms does not name"]


def test_garbled_module_fails(tmp_path):
    with pytest.raises(RoomError, match="cannot parse"):
        made_up(tmp_path, {"hand/paper.py": "def broken(:\n"})
