# ---------------------------------------------------------------------------
# logic.py    Statetable states, paths and arcs of a cell
# ---------------------------------------------------------------------------
import collections
import itertools
import tomllib
from pathlib import Path

LEVEL = {"H": 1, "L": 0}


class CellError(Exception):
    pass


Row = collections.namedtuple("Row", "inputs current next text")
Arc = collections.namedtuple("Arc", "pin pin_edge output output_edge sides")
Side = collections.namedtuple("Side", "vector state path")


# ===========================================================================
# Cell description
# ===========================================================================

class Cell:
    def __init__(self, name, inputs, outputs, nodes, rows, nodeset=None, settle=None):
        self.name, self.inputs, self.outputs, self.nodes = name, inputs, outputs, nodes
        self.nodeset = dict(nodeset or {})
        self.settle_ns = settle
        if not nodes or len(set(nodes)) != len(nodes):
            raise CellError(f"{name}: internal nodes {nodes} must be given once each")
        self.drive = {pin: self.literal(f"output {pin}", text) for pin, text in outputs.items()}
        self.internal = {net: self.literal(f"nodeset {net}", text) for net, text in self.nodeset.items()}
        self.rows = [self.parse_row(text) for text in rows]
        if not self.rows:
            raise CellError(f"{name}: the statetable has no rows")

        # Every vector and state, so that a contradiction no path reaches is still refused
        for vector in self.vectors():
            for state in self.states():
                self.next_state(vector, state)

    def literal(self, what, text):
        """(node index, inverted) of 'NODE' or '!NODE'."""
        inverted = text.startswith("!")
        node = text[1:] if inverted else text
        if node not in self.nodes:
            raise CellError(f"{self.name}: {what} must be an internal node or its inverse, "
                            f"found '{text}'")
        return self.nodes.index(node), inverted

    def parse_row(self, text):
        parts = [part.split() for part in text.split(":")]
        count = len(self.nodes)
        if len(parts) != 3 or len(parts[1]) != count or len(parts[2]) != count:
            raise CellError(f"{self.name}: statetable row '{text}' is not 'inputs : current : next' "
                            f"with {count} node{'s' if count > 1 else ''}")
        inputs, current, following = parts
        if len(inputs) != len(self.inputs):
            raise CellError(f"{self.name}: statetable row '{text}' has {len(inputs)} inputs, "
                            f"the cell {len(self.inputs)}")
        if any(symbol not in "HL-" for symbol in inputs + current) \
                or any(symbol not in ("H", "L", "N", "X") for symbol in following):
            raise CellError(f"{self.name}: statetable row '{text}' holds an unknown symbol")
        return Row(tuple(inputs), tuple(current), tuple(following), text)

    # -----------------------------------------------------------------------
    # Next state and outputs
    # -----------------------------------------------------------------------

    def next_state(self, vector, state):
        found = following(self.rows, [vector[pin] for pin in self.inputs], state)
        if len(found) != 1:
            what = "no row" if not found else "rows that disagree"
            raise CellError(f"{self.name}: {what} for {format_vector(vector)} with "
                            f"{self.format_state(state)}")
        return found.pop()

    def settle(self, vector, state):
        for _ in range(4):
            following = self.next_state(vector, state)
            if following == state:
                return state
            if "x" in following:
                raise CellError(f"{self.name}: {format_vector(vector)} from "
                                f"{self.format_state(state)} leaves a node unknown")
            state = following
        raise CellError(f"{self.name}: {format_vector(vector)} never settles")

    def output(self, pin, vector, state):
        index, inverted = self.drive[pin]
        return 1 - state[index] if inverted else state[index]

    def levels(self, state):
        """0/1 level of each output pin and nodeset net in a state."""
        return ({pin: self.output(pin, None, state) for pin in self.outputs},
                {net: 1 - state[index] if inverted else state[index]
                 for net, (index, inverted) in self.internal.items()})

    def literals(self, state):
        """Each node as a literal of the first output pin that it drives."""
        found = []
        for index, node in enumerate(self.nodes):
            pins = [pin for pin, (driver, _) in self.drive.items() if driver == index]
            if not pins:
                raise CellError(f"{self.name}: node {node} drives no output")
            level = self.output(pins[0], None, state)
            found.append(pins[0] if level else "!" + pins[0])
        return found

    def format_state(self, state):
        return " ".join(f"{node}={level}" for node, level in zip(self.nodes, state))

    def vectors(self):
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def states(self):
        return itertools.product((0, 1), repeat=len(self.nodes))

    # -----------------------------------------------------------------------
    # Reachable stable states, each with its shortest path from power-up
    # -----------------------------------------------------------------------

    def start(self):
        for vector in self.vectors():
            try:
                settled = {self.settle(vector, state) for state in self.states()}
            except CellError:
                continue
            if len(settled) == 1:
                return vector, settled.pop()
        raise CellError(f"{self.name}: no input vector sets {' '.join(self.nodes)} from any state")

    def stable(self):
        vector, state = self.start()
        first = (tuple(vector.values()), state)
        paths = {first: [vector]}
        queue = collections.deque([first])
        while queue:
            levels, state = queue.popleft()
            vector = dict(zip(self.inputs, levels))
            for pin in self.inputs:
                moved = dict(vector, **{pin: 1 - vector[pin]})
                reached = (tuple(moved.values()), self.settle(moved, state))
                if reached not in paths:
                    paths[reached] = paths[(levels, state)] + [moved]
                    queue.append(reached)
        return [(dict(zip(self.inputs, levels)), state, path)
                for (levels, state), path in paths.items()]

    def arcs(self):
        groups = {}
        for vector, state, path in self.stable():
            for pin in self.inputs:
                moved = dict(vector, **{pin: 1 - vector[pin]})
                settled = self.settle(moved, state)
                for output in self.outputs:
                    after = self.output(output, moved, settled)
                    if self.output(output, vector, state) != after:
                        group = (pin, edge(moved[pin]), output, edge(after))
                        groups.setdefault(group, []).append(Side(vector, state, path))
        return [Arc(*group, sides) for group, sides in groups.items()]


def following(rows, levels, state):
    """Next states (tuples, one level per node) that the statetable rows matching
    these 0/1 input levels and state tuple give, as a set; N keeps a node and X
    gives 'x'."""
    found = set()
    for row in rows:
        entries, current, after = row[0], row[1], row[2]
        if all(entry == "-" or LEVEL[entry] == level for entry, level in zip(entries, levels)) \
                and all(symbol == "-" or LEVEL[symbol] == level
                        for symbol, level in zip(current, state)):
            found.add(tuple({"N": level, "X": "x"}.get(symbol, LEVEL.get(symbol))
                            for symbol, level in zip(after, state)))
    return found


def edge(level):
    return "rise" if level else "fall"


def format_vector(vector):
    return " ".join(f"{pin}={level}" for pin, level in vector.items())


# ===========================================================================
# when strings
# ===========================================================================

def when(pins, vectors):
    """Smallest sum of products (Quine-McCluskey with a greedy cover) that holds
    exactly on the given vectors of pins; empty where every vector is given."""
    minterms = {tuple(vector[pin] for pin in pins) for vector in vectors}
    if len(minterms) == 2 ** len(pins):
        return ""

    terms, primes = set(minterms), set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms, key=str), 2):
            differ = [i for i, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                merged.add(first[:differ[0]] + (None,) + first[differ[0] + 1:])
                used.update((first, second))
        primes |= terms - used
        terms = merged

    def covers(term, minterm):
        return all(level is None or level == bit for level, bit in zip(term, minterm))

    cover, left = [], set(minterms)
    while left:
        best = max(sorted(primes, key=str), key=lambda term: sum(covers(term, m) for m in left))
        cover.append(best)
        left = {m for m in left if not covers(best, m)}

    products = []
    for term in sorted(cover, key=lambda term: [2 if level is None else level for level in term]):
        literals = [pin if level else "!" + pin for pin, level in zip(pins, term) if level is not None]
        products.append("&".join(literals))
    return " | ".join(products) if len(products) > 1 else products[0]


# ===========================================================================
# Loading
# ===========================================================================

def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}")
    try:
        table = data["statetable"]
        return Cell(path.stem, list(data["inputs"]), dict(data["outputs"]),
                    list(table["nodes"]), list(table["rows"]), data.get("nodeset"),
                    data.get("settle_ns"))
    except KeyError as error:
        raise CellError(f"{path}: missing key {error}")
