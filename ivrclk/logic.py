"""Boolean functions of combinational cells: the manifest's `verilog_function` (Verilog operators
~ & ^ | and parentheses over the cell's input pins) parsed once, then evaluated (the benches' arcs
and expected levels), and written as Liberty (! & ^ |) or Verilog text.

Precedence is Verilog's: ~ binds tightest, then &, then ^, then |.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


class FunctionError(ValueError):
    """A function that cannot be read; the message names where it came from."""


_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([~!&|^()])|(\S))")
_BINARY = (("|", "or"), ("^", "xor"), ("&", "and"))       # loosest first


@dataclass(frozen=True)
class Expr:
    op: str                 # name | not | and | xor | or | const
    args: tuple = ()
    name: str = ""

    def value(self, levels: dict) -> int:
        if self.op == "name":
            return int(bool(levels[self.name]))
        if self.op == "const":
            return int(self.name)
        vals = [a.value(levels) for a in self.args]
        if self.op == "not":
            return 1 - vals[0]
        if self.op == "and":
            return int(all(vals))
        if self.op == "or":
            return int(any(vals))
        return vals[0] ^ vals[1]

    def names(self) -> set:
        if self.op == "name":
            return {self.name}
        return set().union(*(a.names() for a in self.args)) if self.args else set()

    def text(self, style: str) -> str:
        """Fully parenthesised where needed; style 'liberty' (!) or 'verilog' (~)."""
        if self.op == "name":
            return self.name
        if self.op == "const":
            return self.name if style == "liberty" else f"1'b{self.name}"
        if self.op == "not":
            inner = self.args[0].text(style)
            if self.args[0].op not in ("name", "const", "not"):
                inner = f"({inner})"
            return ("!" if style == "liberty" else "~") + inner
        sym = {"and": "&", "or": "|", "xor": "^"}[self.op]
        parts = []
        for a in self.args:
            t = a.text(style)
            parts.append(f"({t})" if a.op in ("and", "or", "xor") and a.op != self.op else t)
        joiner = sym if style == "liberty" else f" {sym} "
        return joiner.join(parts)


def parse(text: str, names, where: str = "") -> Expr:
    """Parse `text`; every name must be one of `names` (the cell's inputs)."""
    where = where or repr(text)
    toks = []
    for m in _TOKEN.finditer(text):
        if m.group(3):
            raise FunctionError(f"{where}: cannot read {m.group(3)!r} in {text!r}")
        toks.append(m.group(1) or m.group(2))
    if not toks:
        raise FunctionError(f"{where}: empty function")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def binary(level):
        nonlocal pos
        if level == len(_BINARY):
            return unary()
        sym, op = _BINARY[level]
        args = [binary(level + 1)]
        while peek() == sym:
            pos += 1
            args.append(binary(level + 1))
        if len(args) == 1:
            return args[0]
        if op == "xor":       # left-associative pairs
            out = args[0]
            for a in args[1:]:
                out = Expr("xor", (out, a))
            return out
        return Expr(op, tuple(args))

    def unary():
        nonlocal pos
        t = peek()
        if t is None:
            raise FunctionError(f"{where}: {text!r} ends early")
        if t in ("~", "!"):
            pos += 1
            return Expr("not", (unary(),))
        if t == "(":
            pos += 1
            e = binary(0)
            if peek() != ")":
                raise FunctionError(f"{where}: unbalanced '(' in {text!r}")
            pos += 1
            return e
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            pos += 1
            if t not in names:
                raise FunctionError(f"{where}: {t!r} in {text!r} is not an input ({', '.join(names)})")
            return Expr("name", name=t)
        raise FunctionError(f"{where}: unexpected {t!r} in {text!r}")

    e = binary(0)
    if pos != len(toks):
        raise FunctionError(f"{where}: unexpected {toks[pos]!r} in {text!r}")
    return e


def states(names) -> list:
    """Every assignment of 0/1 to names, in binary order with the first name most significant."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def when(levels: dict) -> str:
    """Liberty 'when' of a state: 'A&!B'."""
    return "&".join(n if v else f"!{n}" for n, v in levels.items())


def equivalent(a: Expr, b: Expr, names) -> bool:
    return all(a.value(s) == b.value(s) for s in states(names))
