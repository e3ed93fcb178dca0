# ======================================================================
# logic.py   Logic functions of the cells: parser and evaluator
# ======================================================================

import re

# Binary operators, loosest first
LEVELS = (("|", "or"), ("^", "xor"), ("&", "and"))

TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]")


class ExpressionError(ValueError):
    """A logic function that cannot be read."""


class _Parser:
    def __init__(self, text, names, where):
        self.text = text
        self.names = names
        self.where = where
        self.tokens = self._split()
        self.position = 0

    def fail(self, message, column):
        raise ExpressionError(f"{self.where} = \"{self.text}\": {message} at column {column}")

    def _split(self):
        tokens = []
        position = 0
        while True:
            while position < len(self.text) and self.text[position].isspace():
                position += 1
            if position == len(self.text):
                return tokens
            match = TOKEN.match(self.text, position)
            if not match:
                self.fail(f"unknown character '{self.text[position]}'", position + 1)
            tokens.append((match.group(), position + 1))
            position = match.end()

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, len(self.text) + 1)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty expression", 1)
        tree = self.binary(0)
        token, column = self.peek()
        if token == ")":
            self.fail("unbalanced ')'", column)
        if token is not None:
            self.fail(f"operator expected before '{token}'", column)
        return tree

    def binary(self, level):
        if level == len(LEVELS):
            return self.unary()
        symbol, kind = LEVELS[level]
        operands = [self.binary(level + 1)]
        while self.peek()[0] == symbol:
            self.take()
            operands.append(self.binary(level + 1))
        return operands[0] if len(operands) == 1 else (kind, tuple(operands))

    def unary(self):
        before = self.tokens[self.position - 1][0] if self.position else None
        token, column = self.take()

        if token is None:
            self.fail(f"operand missing after '{before}'", column)
        if token == "!":
            return ("not", self.unary())
        if token == "(":
            tree = self.binary(0)
            if self.peek()[0] != ")":
                self.fail("unbalanced '('", column)
            self.take()
            return tree
        if token in ("0", "1"):
            return ("const", token)
        if token[0].isalpha() or token[0] == "_":
            if token not in self.names:
                self.fail(f"unknown input '{token}'", column)
            return ("name", token)
        self.fail(f"operand expected, found '{token}'", column)


def parse(text, names, where="expression"):
    """Parse a function (! & ^ |, tightest first) into a tree of tuples."""
    return _Parser(text, set(names), where).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]] & 1
    if kind == "const":
        return int(tree[1])
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    results = [evaluate(operand, values) for operand in tree[1]]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) & 1
