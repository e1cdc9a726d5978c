"""Boolean functions in Liberty syntax"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!&|^()'*+]))")


class LogicError(Exception):
    pass


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot parse {text!r} at {text[position:]!r}")
        position = match.end()
        tokens.append(match.group("name") or match.group("const") or match.group("op"))
    return tokens


class Parser:
    """Recursive descent in Liberty precedence: or < and < xor < not < atom."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self.parse_or()
        if self.peek() is not None:
            raise LogicError(f"unexpected {self.peek()!r} in {self.text!r}")
        return tree

    def parse_or(self):
        tree = self.parse_and()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_xor()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_not()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.parse_not())
        return tree

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        return self.parse_atom()

    def parse_atom(self):
        token = self.take()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        if token == "(":
            tree = self.parse_or()
            if self.take() != ")":
                raise LogicError(f"missing ) in {self.text!r}")
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("var", token)
        raise LogicError(f"unexpected {token!r} in {self.text!r}")


def parse(text):
    return Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "var":
        if tree[1] not in values:
            raise LogicError(f"no value for {tree[1]}")
        return values[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def variables(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(variables(child) for child in tree[1:]))


def states(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def arcs(function, inputs):
    """Return {input: [(side state, sense)]} for every input that can toggle the output.

    The sense of one side state is "positive" when the output follows the input and
    "negative" when it opposes it.
    """
    tree = parse(function)
    unknown = variables(tree) - set(inputs)
    if unknown:
        raise LogicError(f"function {function!r} uses {sorted(unknown)} which are not inputs")
    found = {}
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for side in states(others):
            low = evaluate(tree, {**side, pin: 0})
            high = evaluate(tree, {**side, pin: 1})
            if low != high:
                found.setdefault(pin, []).append((side, "positive" if high else "negative"))
    return found


def timing_sense(senses):
    """Combine the senses of all side states into a Liberty timing_sense."""
    kinds = set(senses)
    if not kinds:
        raise LogicError("no side state toggles the output")
    if kinds == {"positive"}:
        return "positive_unate"
    if kinds == {"negative"}:
        return "negative_unate"
    return "non_unate"


def when(state):
    """Liberty when-string of an input state, inputs in the given order."""
    return " & ".join(name if value else f"!{name}" for name, value in state.items())
