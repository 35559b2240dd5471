"""Liberty boolean functions: parse, evaluate, and write conditions.

Grammar (Liberty's, lowest precedence first): ``+`` or ``|``; ``*``, ``&`` or
juxtaposition; ``^``; prefix ``!`` and postfix ``'``; parentheses; ``0``/``1``.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_]*)|(?P<num>[01])|(?P<op>[!'*&+|^()]))")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Expr:
    op: str                 # 'var', 'const', 'not', 'and', 'or', 'xor'
    args: tuple = ()
    name: str = ""
    value: int = 0

    def eval(self, env: dict[str, int]) -> int:
        if self.op == "var":
            if self.name not in env:
                raise FunctionError(f"no value for {self.name}")
            return 1 if env[self.name] else 0
        if self.op == "const":
            return self.value
        vals = [a.eval(env) for a in self.args]
        if self.op == "not":
            return 1 - vals[0]
        if self.op == "and":
            return int(all(vals))
        if self.op == "or":
            return int(any(vals))
        if self.op == "xor":
            return vals[0] ^ vals[1]
        raise FunctionError(self.op)  # pragma: no cover

    def variables(self) -> list[str]:
        if self.op == "var":
            return [self.name]
        out: list[str] = []
        for a in self.args:
            for v in a.variables():
                if v not in out:
                    out.append(v)
        return out


def parse(text: str) -> Expr:
    toks = []
    pos = 0
    text = text.strip().strip('"')
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise FunctionError(f"cannot read {text!r} at {text[pos:]!r}")
        pos = m.end()
        toks.append(m.group("id") and ("id", m.group("id")) or m.group("num") and ("num", m.group("num"))
                    or ("op", m.group("op")))
    p = _Parser(toks, text)
    e = p.parse_or()
    if p.i != len(toks):
        raise FunctionError(f"cannot read {text!r}: unexpected {toks[p.i][1]!r}")
    return e


class _Parser:
    def __init__(self, toks, text):
        self.t, self.i, self.text = toks, 0, text

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse_or(self):
        args = [self.parse_and()]
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            args.append(self.parse_and())
        return args[0] if len(args) == 1 else Expr("or", tuple(args))

    def parse_and(self):
        args = [self.parse_xor()]
        while True:
            k, v = self.peek()
            if (k, v) in (("op", "*"), ("op", "&")):
                self.take()
                args.append(self.parse_xor())
            elif k in ("id", "num") or (k, v) in (("op", "!"), ("op", "(")):
                args.append(self.parse_xor())
            else:
                break
        return args[0] if len(args) == 1 else Expr("and", tuple(args))

    def parse_xor(self):
        e = self.parse_unary()
        while self.peek() == ("op", "^"):
            self.take()
            e = Expr("xor", (e, self.parse_unary()))
        return e

    def parse_unary(self):
        k, v = self.take()
        if (k, v) == ("op", "!"):
            e = Expr("not", (self.parse_unary(),))
        elif (k, v) == ("op", "("):
            e = self.parse_or()
            if self.take() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
        elif k == "id":
            e = Expr("var", name=v)
        elif k == "num":
            e = Expr("const", value=int(v))
        else:
            raise FunctionError(f"cannot read {self.text!r}: unexpected {v!r}")
        while self.peek() == ("op", "'"):
            self.take()
            e = Expr("not", (e,))
        return e


def sensitizations(expr: Expr, pin: str) -> list[tuple[dict[str, int], str]]:
    """Side-input states under which ``pin`` controls the function.

    Returns ``[(side_values, sense)]`` where sense is ``positive_unate`` when
    the output follows the pin and ``negative_unate`` when it inverts it.
    """
    others = [v for v in expr.variables() if v != pin]
    out = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        lo = expr.eval({**env, pin: 0})
        hi = expr.eval({**env, pin: 1})
        if lo != hi:
            out.append((env, "positive_unate" if hi else "negative_unate"))
    return out


def when_text(values: dict[str, int]) -> str:
    """Liberty ``when`` for a side-input state, e.g. ``A1&!A2``."""
    return "&".join(p if v else f"!{p}" for p, v in values.items())


def sdf_cond_text(values: dict[str, int]) -> str:
    """SDF/Verilog condition for the same state, e.g. ``A1 == 1'b1 && A2 == 1'b0``."""
    return " && ".join(f"{p} == 1'b{1 if v else 0}" for p, v in values.items())
