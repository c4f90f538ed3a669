# ---------------------------------------------------------------------------
# liberty.py    Liberty reader shared by the char tools
# ---------------------------------------------------------------------------
import collections
import math
import re
from pathlib import Path

import numpy as np

SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)

TOKEN = re.compile(r'(?P<space>(?:\s|\\\r?\n)+)|"(?P<string>[^"]*)"|(?P<punct>[(){};:,])'
                   r'|(?P<word>[^\s(){};:,"\\]+)|(?P<other>.)', re.DOTALL)


class LibertyError(Exception):
    pass


# ---------------------------------------------------------------------------
# Liberty text
# ---------------------------------------------------------------------------

Token = collections.namedtuple("Token", "kind text line")


class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokenize(text, origin):
    def blank(match):
        return "\n" * match.group().count("\n")

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.DOTALL)
    tokens, line = [], 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "other":
            raise LibertyError(f"{origin}:{line}: unexpected '{match.group()}'")
        if kind != "space":
            tokens.append(Token(kind, match.group(kind), line))
        line += match.group().count("\n")
    return tokens


def parse(text, origin):
    tokens = tokenize(text, origin)
    position = 0

    def peek():
        return tokens[position].text if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{origin}: the file ends inside a statement")
        token = tokens[position]
        if expected and token.text != expected:
            raise LibertyError(f"{origin}:{token.line}: '{expected}' expected, "
                               f"found '{token.text}'")
        position += 1
        return token

    def value():
        token = take()
        if token.kind not in ("word", "string"):
            raise LibertyError(f"{origin}:{token.line}: value expected, found '{token.text}'")
        return token.text

    def body(group):
        while peek() not in ("}", None):
            name = take()
            if name.kind != "word":
                raise LibertyError(f"{origin}:{name.line}: statement expected, found '{name.text}'")
            mark = take()
            if mark.text == ":":
                group.attributes[name.text] = value()
                take(";")
                continue
            if mark.text != "(":
                raise LibertyError(f"{origin}:{mark.line}: ':' or '(' expected after {name.text}")
            args = []
            while peek() != ")":
                args.append(value())
                if peek() == ",":
                    take()
            take(")")
            if peek() == "{":
                take()
                child = Group(name.text, args, name.line)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                take(";")
                group.complex[name.text] = args

    root = Group("file", [], 0)
    body(root)
    if position != len(tokens):
        raise LibertyError(f"{origin}:{tokens[position].line}: unmatched '}}'")
    return root


# ---------------------------------------------------------------------------
# Tables and timing arcs
# ---------------------------------------------------------------------------

def numbers(texts, what):
    try:
        values = [float(word) for text in texts for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what} holds text that is not a number: {' '.join(texts)}")
    if not all(math.isfinite(number) for number in values):
        raise LibertyError(f"{what} holds a value that is not finite")
    return values


def segment(axis, point, what):
    if not axis[0] <= point <= axis[-1]:
        raise LibertyError(f"{what} {point:g} is outside the table, {axis[0]:g} to {axis[-1]:g}")
    index = min(int(np.searchsorted(axis, point, side="right")) - 1, len(axis) - 2)
    return index, (point - axis[index]) / (axis[index + 1] - axis[index])


class Table:
    def __init__(self, slews, loads, values, what):
        self.what = what
        self.slews = np.array(slews)
        self.loads = None if loads is None else np.array(loads)
        axes = [(self.slews, "index_1")] + ([] if loads is None else [(self.loads, "index_2")])
        for axis, name in axes:
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise LibertyError(f"{what}: {name} is not an increasing list of two or more")
        shape = (len(slews),) if loads is None else (len(slews), len(loads))
        if len(values) != math.prod(shape):
            raise LibertyError(f"{what}: {len(values)} values for a "
                               f"{' x '.join(str(size) for size in shape)} table")
        self.values = np.array(values).reshape(shape)

    def at(self, slew, load=None):
        """Bilinear within the grid, in ns and pF; linear in slew for a table of one index."""
        i, t = segment(self.slews, slew, f"{self.what}: input slew")
        if self.loads is None:
            return float((1 - t) * self.values[i] + t * self.values[i + 1])
        j, u = segment(self.loads, load, f"{self.what}: load")
        corners = self.values[i:i + 2, j:j + 2]
        return float((1 - t) * (1 - u) * corners[0, 0] + t * (1 - u) * corners[1, 0]
                     + (1 - t) * u * corners[0, 1] + t * u * corners[1, 1])


def read_table(group, templates, what, dimensions=2):
    """Table indexed by input slew, and by load where dimensions is 2."""
    template = templates.get(group.args[0] if group.args else "")
    if template is None:
        raise LibertyError(f"{what}: unknown table template {group.args}")
    axes = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    wanted = LOAD_AXES if dimensions == 2 else (None,)
    if axes[0] not in SLEW_AXES or axes[1] not in wanted:
        raise LibertyError(f"{what}: template {group.args[0]} indexes {axes}, not slew"
                           f"{' and load' if dimensions == 2 else ' alone'}")
    indices = []
    for name in ("index_1", "index_2")[:dimensions]:
        source = group.complex.get(name) or template.complex.get(name)
        if not source:
            raise LibertyError(f"{what}: no {name}")
        indices.append(numbers(source, f"{what} {name}"))
    if "values" not in group.complex:
        raise LibertyError(f"{what}: no values")
    rows = [numbers([row], f"{what} values") for row in group.complex["values"]]
    if dimensions == 1:
        if len(rows) != 1 or len(rows[0]) != len(indices[0]):
            raise LibertyError(f"{what}: values of {[len(row) for row in rows]} for "
                               f"{len(indices[0])} slews")
        return Table(indices[0], None, rows[0], what)
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyError(f"{what}: values of {[len(row) for row in rows]} for "
                           f"{len(indices[0])} slews by {len(indices[1])} loads")
    return Table(*indices, [value for row in rows for value in row], what)


# ---------------------------------------------------------------------------
# Boolean functions and when conditions
# ---------------------------------------------------------------------------

NAME = re.compile(r"[A-Za-z_]\w*")


def expression_tree(expression, what):
    """Parse tree of a Liberty boolean expression. Nodes are ("or", terms),
    ("and", factors), ("xor", parts), ("not", node), ("group", node) for
    written parentheses, ("pin", name) and ("const", bit). A space between
    two operands is an and."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'*&+|^()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1] if position <= len(tokens) else None

    def operand_next():
        token = peek()
        return token is not None and (token in ("(", "!", "0", "1") or bool(NAME.fullmatch(token)))

    def chain(kind, operators, inner, adjacent=False):
        nodes = [inner()]
        while peek() in operators or (adjacent and operand_next()):
            if peek() in operators:
                take()
            nodes.append(inner())
        return nodes[0] if len(nodes) == 1 else (kind, nodes)

    def either():
        return chain("or", ("+", "|"), both)

    def both():
        return chain("and", ("*", "&"), exclusive, adjacent=True)

    def exclusive():
        return chain("xor", ("^",), unary)

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        token = take()
        if token == "(":
            node = ("group", either())
            if take() != ")":
                raise LibertyError(f"{what}: unbalanced parentheses in '{expression}'")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif token and NAME.fullmatch(token):
            node = ("pin", token)
        else:
            raise LibertyError(f"{what}: cannot read '{expression}'")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = either()
    if position != len(tokens):
        raise LibertyError(f"{what}: cannot read '{expression}'")
    return tree


def evaluate(expression, levels, what):
    """Liberty boolean expression with pins at the given 0/1 levels."""
    def value(node):
        kind, content = node
        if kind == "pin":
            if content not in levels:
                raise LibertyError(f"{what}: no level given for pin {content} of '{expression}'")
            return levels[content]
        if kind == "const":
            return content
        if kind == "not":
            return 1 - value(content)
        if kind == "group":
            return value(content)
        values = [value(part) for part in content]
        if kind == "and":
            return int(all(values))
        if kind == "or":
            return int(any(values))
        return sum(values) % 2

    return value(expression_tree(expression, what))


def read_library(path):
    """The one library group of a Liberty file."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}")
    libraries = parse(text, str(path)).children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: {len(libraries)} library groups, one expected")
    return libraries[0]
