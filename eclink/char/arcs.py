# Arcs from Liberty function strings

import itertools
import re
from dataclasses import dataclass, field

from ..errors import EclinkError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(EclinkError):
    pass


def tokenize(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol is not None:
            if symbol not in "!'&*|+^()":
                raise FunctionError(f"function {text!r}: unexpected character {symbol!r}")
            tokens.append(("op", symbol))
        position = match.end()
    return tokens


class Function:
    """A Liberty function string as a Boolean expression."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        if not self.tokens:
            raise FunctionError(f"function {text!r} is empty")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.inputs = sorted(set(self._names(self.tree)))

    # Parse by Liberty precedence: negation, xor, and, or
    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                pass
            else:
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._unary())
        node = self._primary()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"function {self.text!r}: missing ')'")
            return node
        raise FunctionError(f"function {self.text!r}: expected a pin name, got {value!r}")

    def _names(self, node):
        if node[0] == "name":
            yield node[1]
        elif node[0] in ("and", "or", "xor"):
            yield from self._names(node[1])
            yield from self._names(node[2])
        elif node[0] == "not":
            yield from self._names(node[1])

    def evaluate(self, values, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise FunctionError(f"function {self.text!r}: no value for {node[1]}")
            return bool(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self.evaluate(values, node[1])
        left = self.evaluate(values, node[1])
        right = self.evaluate(values, node[2])
        if kind == "and":
            return left and right
        if kind == "or":
            return left or right
        return left != right


@dataclass
class SideState:
    values: dict
    positive: bool
    edge_rises: bool = True

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in sorted(self.values.items()))


@dataclass
class Arc:
    related_pin: str
    pin: str
    states: list = field(default_factory=list)
    timing_type: str = "combinational"

    @property
    def timing_sense(self):
        if self.timing_type in ("three_state_enable", "three_state_disable"):
            # Sense of a control pin: the edge that enables or disables
            edges = {state.edge_rises for state in self.states}
            if edges == {True}:
                return "positive_unate"
            if edges == {False}:
                return "negative_unate"
            return "non_unate"
        senses = {state.positive for state in self.states}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"

    @property
    def key(self):
        if self.timing_type == "combinational":
            return f"{self.related_pin}:{self.pin}"
        return f"{self.related_pin}:{self.pin}:{self.timing_type}"


def sense_groups(arc):
    """Timing groups that an arc is written as: [(timing_sense, state numbers)].

    A data arc whose side states give both senses, such as the select of a mux, is written as a
    positive_unate and a negative_unate group, each holding the states of its sense, as the kit's
    library writes it. Any other arc is one group of all its states.
    """
    if arc.timing_type == "combinational" and {state.positive for state in arc.states} == {True, False}:
        return [
            ("positive_unate", [number for number, state in enumerate(arc.states) if state.positive]),
            ("negative_unate", [number for number, state in enumerate(arc.states) if not state.positive]),
        ]
    return [(arc.timing_sense, list(range(len(arc.states))))]


def combinational_arcs(function_text, pin, inputs=None):
    """Every input of the function with the side states that make the pin sensitive to it."""
    function = Function(function_text)
    inputs = sorted(inputs) if inputs else function.inputs
    unknown = set(function.inputs) - set(inputs)
    if unknown:
        raise FunctionError(f"function {function_text!r} names {', '.join(sorted(unknown))}, not an input")
    arcs = []
    for related in function.inputs:
        others = [name for name in inputs if name != related and name in function.inputs]
        arc = Arc(related, pin)
        for levels in itertools.product((False, True), repeat=len(others)):
            values = dict(zip(others, levels))
            low = function.evaluate({**values, related: False})
            high = function.evaluate({**values, related: True})
            if low != high:
                arc.states.append(SideState(values, positive=high))
        if arc.states:
            arcs.append(arc)
    return arcs


def three_state_arcs(function_text, three_state_text, pin, inputs):
    """Data arcs while enabled, and the enable and disable arcs of a three-state pin.

    The three_state function is true where the pin is high impedance. For an
    enable or disable state, positive says that the output rises on that edge.
    """
    function = Function(function_text)
    disabled = Function(three_state_text)
    inputs = sorted(inputs)
    unknown = (set(function.inputs) | set(disabled.inputs)) - set(inputs)
    if unknown:
        raise FunctionError(f"pin {pin} names {', '.join(sorted(unknown))}, not an input")
    arcs = []

    # Data arcs with the output driven on both sides of the edge
    for related in function.inputs:
        others = [name for name in inputs if name != related]
        arc = Arc(related, pin)
        for levels in itertools.product((False, True), repeat=len(others)):
            values = dict(zip(others, levels))
            if disabled.evaluate({**values, related: False}) or disabled.evaluate({**values, related: True}):
                continue
            low = function.evaluate({**values, related: False})
            high = function.evaluate({**values, related: True})
            if low != high:
                arc.states.append(SideState(values, positive=high))
        if arc.states:
            arcs.append(arc)

    # Enable and disable arcs of each control input
    for related in disabled.inputs:
        others = [name for name in inputs if name != related]
        enable = Arc(related, pin, timing_type="three_state_enable")
        disable = Arc(related, pin, timing_type="three_state_disable")
        for levels in itertools.product((False, True), repeat=len(others)):
            values = dict(zip(others, levels))
            off_when_low = disabled.evaluate({**values, related: False})
            off_when_high = disabled.evaluate({**values, related: True})
            if off_when_low == off_when_high:
                continue
            enabling_level = not off_when_high
            driven = function.evaluate({**values, related: enabling_level})
            enable.states.append(SideState(values, positive=driven, edge_rises=enabling_level))
            disable.states.append(SideState(values, positive=not driven, edge_rises=not enabling_level))
        for arc in (enable, disable):
            if arc.states:
                arcs.append(arc)
    return arcs
