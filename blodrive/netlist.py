# -----------------------------------------------------------------------------
# netlist.py : npn13G2 instances of a flattened SPICE deck
# -----------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from blodrive.readers import DataError, read_text

GROUND = {"0", "gnd"}
NPN_MODEL = "npn13g2"


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


@dataclass
class Transistor:
    path: str
    collector: str
    base: str
    emitter: str
    nx: float


# -----------------------------------------------------------------------------
# deck reading
# -----------------------------------------------------------------------------

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r";|\s\$", " " + line, maxsplit=1)[0]
    return line.strip()


def logical_lines(path, folder, top, seen):
    """Lines of a deck with includes expanded and continuations joined."""
    path = Path(path).resolve()
    if path in seen:
        raise DataError(f"{path}: included twice in a loop")
    seen = seen | {path}
    raw = read_text(path).splitlines()
    if top:
        raw = raw[1:]
    joined = []
    for line in raw:
        line = strip_comment(line)
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise DataError(f"{path}: continuation line without a line to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    result = []
    in_control = False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control or word in (".lib", ".endl"):
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            target = find_include(name, folder, path.parent)
            if target is None:
                print(f"skipped missing include {name}", file=sys.stderr)
                continue
            result.extend(logical_lines(target, folder, False, seen))
        elif word == ".end":
            break
        else:
            result.append(line.lower())
    return result


def find_include(name, folder, parent):
    if not name:
        return None
    for base in (Path(folder), parent):
        candidate = (base / name).expanduser()
        if candidate.is_file():
            return candidate
    return None


def tokens(line):
    """Split a card, keeping braces and quotes whole and joining 'a = b'."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", line)


def read_deck(path, folder=None):
    """Return (top-level cards, {name: Subcircuit}), keeping the first definition of a name."""
    folder = Path(folder) if folder is not None else Path(path).parent
    lines = logical_lines(path, folder, True, frozenset())
    top, subcircuits = [], {}
    current = None
    for line in lines:
        words = tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise DataError(f"nested .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise DataError("a .subckt line has no name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise DataError(".ends without .subckt")
            subcircuits.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.lines.append(words)
        else:
            top.append(words)
    if current is not None:
        raise DataError(f".subckt {current.name} has no .ends")
    return top, subcircuits


# -----------------------------------------------------------------------------
# flattening
# -----------------------------------------------------------------------------

def split_instance(words):
    nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(nodes) < 2:
        raise DataError(f"instance {words[0]} has no nodes")
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return nodes[:-1], nodes[-1], parameters


def number(text):
    try:
        return float(text.strip("{}'"))
    except ValueError:
        return float("nan")


def npn_cards(path, folder=None):
    """Every npn13G2 instance as (path, cell, card name, c, b, e, parameters), nodes as in ngspice's output."""
    top, subcircuits = read_deck(path, folder)
    globals_ = set(GROUND)
    for words in top:
        if words[0] == ".global":
            globals_.update(words[1:])
    found = []

    def walk(cards, prefix, mapping, stack, cell):
        for words in cards:
            if not words[0].startswith("x"):
                continue
            nodes, model, parameters = split_instance(words)
            name = f"{prefix}{words[0]}"
            actual = [mapping(node) for node in nodes]
            if model == NPN_MODEL:
                if len(actual) != 4:
                    raise DataError(f"npn13G2 {name} has {len(actual)} nodes where c b e s are expected")
                found.append((name, cell, words[0], *actual[:3], parameters))
            elif model in subcircuits:
                walk(*descend(subcircuits, model, actual, name, stack, globals_), model)

    walk(top, "", lambda node: "0" if node in GROUND else node, frozenset(), "")
    if not found:
        raise DataError(f"{path}: no npn13G2 instance found")
    return found


def transistors(path, folder=None):
    """Every npn13G2 but the layout dummies, whose collector, base and emitter share one net."""
    found = [Transistor(name, collector, base, emitter, number(parameters.get("nx", "1")))
             for name, _, _, collector, base, emitter, parameters in npn_cards(path, folder)
             if not collector == base == emitter]
    if not found:
        raise DataError(f"{path}: no npn13G2 instance found")
    return found


def descend(subcircuits, model, actual, name, stack, globals_):
    """Cards, name prefix, node mapping and stack inside one subcircuit instance."""
    cell = subcircuits[model]
    if model in stack:
        raise DataError(f"subcircuit {model} instantiates itself")
    if len(actual) != len(cell.ports):
        raise DataError(f"{name} has {len(actual)} nodes, subcircuit {model} has {len(cell.ports)} ports")
    return cell.lines, name + ".", local_mapping(cell, actual, name, globals_), stack | {model}


def local_mapping(cell, actual, name, globals_):
    ports = dict(zip(cell.ports, actual))

    def mapping(node):
        if node in ports:
            return ports[node]
        if node in globals_:
            return "0" if node in GROUND else node
        return f"{name}.{node}"

    return mapping
