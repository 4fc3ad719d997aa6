# ==============================================================================
# spice.py: ngspice raw files, netlists and decks
# ==============================================================================

import dataclasses
import math
import re
from pathlib import Path


class BenchError(Exception):
    """A bench's output or input that gives no trustworthy figure."""


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", re.I)


def number(word):
    """The value of a SPICE number such as 500u or 1.5e-12."""
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise BenchError(f"{word!r} is not a number")
    return float(match[1]) * SCALES[match[2].lower()]


# ------------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Plot:
    path: Path
    name: str
    vectors: dict

    def vector(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise BenchError(f"{self.path}: no vector {name}") from None

    def voltage(self, node, point=0):
        if node.lower() in ("0", "gnd"):
            return 0.0
        return self.vector(f"v({node})")[point]

    def current(self, device, terminal, point=0):
        """Terminal current of a device such as q.x1.xq1.qnpn13g2, as saved by option savecurrents."""
        return self.vector(f"i(@{device}[{terminal}])")[point]

    def settled(self):
        """The plot's last point alone, as the state that a transient settled in."""
        return Plot(self.path, self.name, {name: values[-1:] for name, values in self.vectors.items()})


def read_raw(path):
    """The one plot of an ASCII raw file that ngspice's write made."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"{path}: the file is empty")
    if text.count("\nPlotname:") + text.startswith("Plotname:") != 1:
        raise BenchError(f"{path}: not an ASCII raw file with one plot")

    head, _, body = text.partition("\nValues:\n")
    fields = dict(re.findall(r"(?m)^(Plotname|Flags|No\. Variables|No\. Points):\s*(.*?)\s*$", head))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: the header gives no count of variables and points") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise BenchError(f"{path}: only real ASCII data can be read (flags {fields.get('Flags', 'none')!r})")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("\nVariables:\n")[2])
    if len(names) != count or not body:
        raise BenchError(f"{path}: the header lists {len(names)} of {count} variables, or there are no values")

    words = body.split()
    if len(words) != points * (count + 1):
        raise BenchError(f"{path}: {len(words)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise BenchError(f"{path}: point {point} is out of order")
        for column, word in zip(columns, row[1:]):
            try:
                column.append(float(word))
            except ValueError:
                raise BenchError(f"{path}: {word!r} is not a number") from None

    bad = [name for name, column in zip(names, columns) if not all(map(math.isfinite, column))]
    if bad:
        raise BenchError(f"{path}: {bad[0]} is not finite, so the simulation did not converge")
    if points == 0:
        raise BenchError(f"{path}: the plot holds no point")
    return Plot(path, fields.get("Plotname", ""), {name.lower(): column for name, column in zip(names, columns)})


# ------------------------------------------------------------------------------
# netlists and decks
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    values: dict = dataclasses.field(default_factory=dict)
    text: str = ""


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


@dataclasses.dataclass
class Circuit:
    elements: list
    subcircuits: dict
    control: list
    params: dict


def _restore_top_cell(text):
    """xschem comments out the .subckt and .ends lines of the cell that it netlists."""
    def restore(match):
        return ".subckt " + match[1].replace("\n*+", " ") + "\n" + match[2] + ".ends\n"

    return re.sub(r"(?ms)^\*\*\.subckt (\S+[^\n]*(?:\n\*\+[^\n]*)*)\n(.*?)^\*\*\.ends[^\n]*", restore, text)


def _lines(text):
    lines = []
    for line in _restore_top_cell(text).split("\n"):
        line = re.sub(r"\s\$\s.*$|\s\$$|;.*$", "", line).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    name = words[0]
    if name[0] in "Xx":
        plain = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            plain.append(word)
        if not plain:
            raise BenchError(f"{line!r}: an instance with no subcircuit")
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        return Element(name, plain[:-1], plain[-1], {key.lower(): value for key, value in values.items()}, line)
    return Element(name, words[1:3], "", {}, line)


def read_circuit(text):
    """Instances, subcircuits, control lines and parameters of a netlist or a deck."""
    elements, subcircuits, control, params = [], {}, [], {}
    inside, in_control = None, False
    for line in _lines(text):
        first = line.split()[0].lower()
        if in_control:
            if first == ".endc":
                in_control = False
            else:
                control.append(line)
        elif first == ".control":
            in_control = True
        elif first == ".subckt":
            words = line.split()
            if len(words) < 2 or inside:
                raise BenchError(f"{line!r}: a .subckt with no name, or inside another")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = Subcircuit(words[1], ports, [])
            subcircuits[words[1].lower()] = inside
        elif first == ".ends":
            if not inside:
                raise BenchError(f"{line!r}: .ends with no .subckt")
            inside = None
        elif first == ".param" and not inside:
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[6:]):
                params[name.lower()] = value
        elif first[0] != ".":
            (inside.elements if inside else elements).append(_element(line))
    if inside:
        raise BenchError(f"subcircuit {inside.name} has no .ends")
    return Circuit(elements, subcircuits, control, params)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    circuit = read_circuit(path.read_text(errors="replace"))
    if not circuit.subcircuits:
        raise BenchError(f"{path}: the netlist defines no subcircuit")
    return circuit


def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such deck")
    return read_circuit(path.read_text(errors="replace"))


def written_files(deck):
    """The raw files that the deck's control section writes, in order."""
    return [line.split()[1] for line in deck.control if re.match(r"(?i)write\s+\S+\.raw\b", line)]


def parameter(deck, name):
    try:
        return number(deck.params[name.lower()].strip("{}'"))
    except KeyError:
        raise BenchError(f"the deck has no .param {name}") from None
