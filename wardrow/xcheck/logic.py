"""Boolean expressions as Liberty writes them (`function`, `when`): our own small parser, so the
cross-check reads the side states from the Liberty text and shares no logic code with the
characterizer."""
import itertools
import re

from .. import WardrowError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def _tokens(text):
    out = []
    for name, const, op in TOKEN.findall(text):
        if name or const:
            out.append(("v", name or const))
        elif op.strip():
            out.append(("op", op))
    return out


def evaluate(expr, values):
    """0/1 of a Liberty expression (! ' & * | + ^, parentheses, 0, 1, pin names) at `values`."""
    toks, pos = _tokens(expr), [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else ("end", "")

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        kind, t = take()
        if kind == "op" and t == "!":
            v = 1 - atom()
        elif kind == "op" and t == "(":
            v = disj()
            if take() != ("op", ")"):
                raise WardrowError(f"expression {expr!r}: unbalanced parenthesis")
        elif kind == "v":
            if t in "01":
                v = int(t)
            elif t in values:
                v = int(bool(values[t]))
            else:
                raise WardrowError(f"expression {expr!r}: no value for {t}")
        else:
            raise WardrowError(f"expression {expr!r}: unexpected {t!r}")
        while peek() == ("op", "'"):
            take()
            v = 1 - v
        return v

    def xor():
        v = atom()
        while peek() == ("op", "^"):
            take()
            v ^= atom()
        return v

    def conj():
        v = xor()
        while peek()[0] == "v" or peek() in (("op", "&"), ("op", "*"), ("op", "!"), ("op", "(")):
            if peek()[0] == "op" and peek()[1] in "&*":
                take()
            v &= xor()
        return v

    def disj():
        v = conj()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            v |= conj()
        return v

    v = disj()
    if pos[0] != len(toks):
        raise WardrowError(f"expression {expr!r}: trailing {toks[pos[0]][1]!r}")
    return v


def literals(when):
    """{pin: 0/1} of a `when` that is a conjunction of literals ("A1&!A2"); "" gives {}."""
    out = {}
    for term in filter(None, (t.strip() for t in when.split("&"))):
        m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", term)
        if not m:
            raise WardrowError(f"when {when!r}: not a conjunction of pin literals")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def sensitizing(function, pin, inputs):
    """[{side pin: 0/1}] of every side state (truth-table order) in which `function` follows
    `pin`."""
    side = [p for p in inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        s = dict(zip(side, bits))
        if evaluate(function, {**s, pin: 0}) != evaluate(function, {**s, pin: 1}):
            out.append(s)
    return out


def when_of(state):
    """The Liberty `when` of a state: "A1&!A2" (pins in the given order)."""
    return "&".join(("" if v else "!") + p for p, v in state.items())
