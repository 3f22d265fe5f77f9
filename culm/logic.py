"""Liberty Boolean expressions."""
from __future__ import annotations

import re


class LogicError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(\S))")


def _tokens(expr: str) -> list[str]:
    # split into names, constants and operators
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m:
            break
        tok = m.group(1) or m.group(2) or m.group(3)
        if m.group(3) and tok not in "!'&*|+^()":
            raise LogicError(f"unexpected {tok!r} in {expr!r}")
        out.append(tok)
        pos = m.end()
    return out


class _Parser:
    # Parse by this grammar, which binds as Liberty does (inversion, then XOR, AND, OR).
    #   or    := and ( (|,+) and )*
    #   and   := xor ( (&,*,adjacent) xor )*
    #   xor   := unary ( ^ unary )*
    #   unary := ! unary | atom (')*
    #   atom  := name | 0 | 1 | ( or )
    def __init__(self, expr: str):
        self.expr = expr
        self.toks = _tokens(expr)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self, tok=None):
        t = self.peek()
        if t is None or (tok is not None and t != tok):
            raise LogicError(f"expected {tok or 'an operand'} at token {self.i} in {self.expr!r}")
        self.i += 1
        return t

    def parse(self):
        if not self.toks:
            raise LogicError("empty expression")
        tree = self.or_()
        if self.peek() is not None:
            raise LogicError(f"unexpected {self.peek()!r} in {self.expr!r}")
        return tree

    def or_(self):
        node = self.and_()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.and_())
        return node

    def xor(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def and_(self):
        node = self.xor()
        while True:
            t = self.peek()
            if t in ("&", "*"):
                self.take()
            elif t is None or t in ("|", "+", "^", ")", "'"):
                return node
            node = ("and", node, self.xor())

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        node = self.atom()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def atom(self):
        t = self.take()
        if t == "(":
            node = self.or_()
            self.take(")")
            return node
        if t in ("0", "1"):
            return ("const", int(t))
        if t in "!'&*|+^)":
            raise LogicError(f"unexpected {t!r} in {self.expr!r}")
        return ("name", t)


def parse(expr: str):
    """The expression's tree. A character, name or bracket that does not fit raises LogicError.

    It reads names, 0, 1, parentheses, prefix ! and postfix ' (not), & or * or two operands
    side by side (and), | or + (or), and ^ (xor).
    """
    return _Parser(expr).parse()


def names(expr: str) -> set[str]:
    """The names the expression reads."""
    out = set()

    def walk(n):
        if n[0] == "name":
            out.add(n[1])
        elif n[0] != "const":
            for c in n[1:]:
                walk(c)
    walk(parse(expr))
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    """The expression's value for 0/1 values of its names. A name without a value raises
    LogicError and never defaults to 0."""
    def ev(n):
        op = n[0]
        if op == "const":
            return n[1]
        if op == "name":
            if n[1] not in values:
                raise LogicError(f"{n[1]} has no value in {expr!r}")
            return 1 if values[n[1]] else 0
        if op == "not":
            return 1 - ev(n[1])
        a, b = ev(n[1]), ev(n[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
    return ev(parse(expr))
