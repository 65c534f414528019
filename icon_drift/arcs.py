import itertools
import re
from dataclasses import dataclass

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


class Function:
    """A Liberty function string; precedence from high to low is negation, ^, AND, OR."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.variables = []
        self.tree = self._or()
        if self.position != len(self.tokens):
            self._fail(f"unexpected {self.tokens[self.position]!r}")
        self.variables = tuple(self.variables)
        del self.tokens, self.position

    def __repr__(self):
        return f"Function({self.text!r})"

    def _fail(self, message):
        raise FunctionError(f"function {self.text!r}: {message}")

    def _tokens(self, text):
        tokens = []
        position = 0
        text = text.rstrip()
        while position < len(text):
            match = _TOKEN.match(text, position)
            if match is None:
                self._fail(f"cannot read {text[position:].strip()!r}")
            name, constant, operator = match.groups()
            tokens.append(("name", name) if name else ("const", int(constant)) if constant else ("op", operator))
            position = match.end()
        if not tokens:
            self._fail("empty")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _next(self):
        token = self._peek()
        if token[0] is None:
            self._fail("ends early")
        self.position += 1
        return token

    def _or(self):
        tree = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self.position += 1
            tree = ("or", tree, self._and())
        return tree

    def _and(self):
        tree = self._xor()
        while True:
            token = self._peek()
            if token in (("op", "&"), ("op", "*")):
                self.position += 1
            elif not (token[0] in ("name", "const") or token in (("op", "("), ("op", "!"))):
                return tree
            # adjacent operands without an operator are ANDed, as Liberty writes "A B"
            tree = ("and", tree, self._xor())

    def _xor(self):
        tree = self._unary()
        while self._peek() == ("op", "^"):
            self.position += 1
            tree = ("xor", tree, self._unary())
        return tree

    def _unary(self):
        if self._peek() == ("op", "!"):
            self.position += 1
            return ("not", self._unary())
        tree = self._primary()
        while self._peek() == ("op", "'"):
            self.position += 1
            tree = ("not", tree)
        return tree

    def _primary(self):
        kind, value = self._next()
        if kind == "name":
            if value not in self.variables:
                self.variables.append(value)
            return ("var", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            tree = self._or()
            if self._next() != ("op", ")"):
                self._fail("missing ')'")
            return tree
        self._fail(f"unexpected {value!r}")

    def evaluate(self, assignment):
        return self._evaluate(self.tree, assignment)

    def _evaluate(self, tree, assignment):
        kind = tree[0]
        if kind == "var":
            if tree[1] not in assignment:
                self._fail(f"no value for {tree[1]}")
            value = assignment[tree[1]]
            if value not in (0, 1):
                self._fail(f"{tree[1]} = {value!r} is not 0 or 1")
            return int(value)
        if kind == "const":
            return tree[1]
        if kind == "not":
            return 1 - self._evaluate(tree[1], assignment)
        left = self._evaluate(tree[1], assignment)
        right = self._evaluate(tree[2], assignment)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    sense: str
    states: tuple

    @property
    def key(self):
        return f"{self.pin}/{self.sense}"

    def groups(self):
        """(key, when, state index) of each timing group that the arc writes.

        An arc with one side state writes one group with no `when`. Where several states sensitise
        the arc, each state gets its own group, since a single table that held the slowest state
        would take the other state's slew wherever two delays tie."""
        if len(self.states) == 1:
            return [(self.key, None, 0)]
        return [(f"{self.key}/{condition(state)}", condition(state), index)
                for index, state in enumerate(self.states)]


def condition(state):
    """The Liberty `when` of a side state, such as '!A1&A2'."""
    if not state:
        raise FunctionError("a side state without inputs has no condition")
    return "&".join(name if value else f"!{name}" for name, value in state)


def sdf_condition(state):
    """The same condition as SDF writes it, such as 'A1 == 1'b0 && A2 == 1'b1'."""
    if not state:
        raise FunctionError("a side state without inputs has no condition")
    return " && ".join(f"{name} == 1'b{value}" for name, value in state)


def _function(kit_cell, output):
    function = Function(output.function)
    unknown = [name for name in function.variables if name not in kit_cell.inputs]
    if unknown:
        raise FunctionError(f"cell {kit_cell.name} output {output.name}: {output.function!r} names {unknown}, not inputs")
    return function


def cell_arcs(kit_cell):
    arcs = []
    for output in kit_cell.outputs:
        function = _function(kit_cell, output)
        for pin in kit_cell.inputs:
            sides = [name for name in kit_cell.inputs if name != pin]
            found = {POSITIVE: [], NEGATIVE: []}
            for values in itertools.product((0, 1), repeat=len(sides)):
                state = tuple(zip(sides, values))
                low = function.evaluate({**dict(state), pin: 0})
                high = function.evaluate({**dict(state), pin: 1})
                if low != high:
                    found[POSITIVE if high else NEGATIVE].append(state)
            for sense in (POSITIVE, NEGATIVE):
                if found[sense]:
                    arcs.append(Arc(kit_cell.name, pin, output.name, sense, tuple(found[sense])))
    return arcs


def leakage_states(kit_cell):
    """Every input vector as (when, assignment), the first input most significant."""
    states = []
    for values in itertools.product((0, 1), repeat=len(kit_cell.inputs)):
        assignment = tuple(zip(kit_cell.inputs, values))
        states.append((condition(assignment), assignment))
    return states
