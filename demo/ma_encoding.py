"""The state encoding of demo/ma_counter.v, found by search: shift registers whose feedback is
one gate of two or three register bits (either polarity, a flop gives both), so that with the
reload folded in every register input stays one gate.

M count, 5 bits, s' = {s[3:0], f(s)}: a run of 15 distinct states ending in T, f(T) = 1 (the
reload then folds into one AOI), and a two-literal cube true in the state before T only (tc's
next value is one gate). A count, 4 bits, r' = {r[2:0], g(r)}: 7 distinct states into an end
state E that g keeps (so r is known in every reload cycle), and a two-literal cube true only in E
and the state before it (mc's next value is one gate).

python demo/ma_encoding.py prints the chosen encodings and the reload tables LM(M), RA(A);
tests/test_flow.py checks that the RTL's tables are these."""
import itertools

M_BITS, A_BITS = 5, 4


def lit(s, bit, inverted):
    return ((s >> bit) & 1) ^ inverted


def gates(bits):
    """(name, function) of every nand2 and nor2 of two literals of a `bits`-bit state."""
    lits = [(b, p) for b in range(bits) for p in (0, 1)]
    for a, b in itertools.combinations(lits, 2):
        if a[0] != b[0]:
            yield f"nand2{a}{b}", lambda s, a=a, b=b: 1 - (lit(s, *a) & lit(s, *b))
            yield f"nor2{a}{b}", lambda s, a=a, b=b: 1 - (lit(s, *a) | lit(s, *b))


def cubes(bits, size=2):
    """(literals, predicate) of every cube of `size` literals on distinct bits."""
    lits = [(b, p) for b in range(bits) for p in (0, 1)]
    for ls in itertools.combinations(lits, size):
        if len({b for b, _ in ls}) == size:
            yield ls, lambda s, ls=ls: all(lit(s, *x) for x in ls)


def run(nxt, start, length):
    """The states from `start` while they are distinct, at most `length` of them."""
    states = [start]
    while len(states) < length and nxt(states[-1]) not in states:
        states.append(nxt(states[-1]))
    return states


def m_encoding():
    """(feedback, run x_-14 .. x_0 = T, cube of the state before T) of the first fit."""
    full = (1 << M_BITS) - 1
    for name, f in gates(M_BITS):
        nxt = lambda s, f=f: ((s << 1) & full) | f(s)
        for start in range(1 << M_BITS):
            states = run(nxt, start, 15)
            if len(states) < 15 or f(states[-1]) != 1:
                continue
            for ls, c in cubes(M_BITS):
                if c(states[-2]) and not any(c(x) for x in states[:-2] + [states[-1]]):
                    return name, states, ls
    raise SystemExit("no M encoding")


def a_encoding():
    """(feedback, run y_-7 .. y_-1, E with E kept, cube of {y_-1, E}) of the first fit."""
    full, end = (1 << A_BITS) - 1, (1 << A_BITS) - 1
    for name, g in gates(A_BITS):
        nxt = lambda s, g=g: ((s << 1) & full) | g(s)
        if nxt(end) != end:
            continue
        for start in range(1 << A_BITS):
            states = run(nxt, start, 8)
            if states[-1] != end or len(states) != 8:
                continue
            for ls, c in cubes(A_BITS):
                if c(states[-2]) and c(end) and not any(c(y) for y in states[:-2]):
                    return name, states, ls
    raise SystemExit("no A encoding")


def tables():
    """{M: LM(M)} for M 1..15 (M - 1 steps before T) and {A: RA(A)} for A 0..7 (A steps before E)."""
    _, ms, _ = m_encoding()
    _, rs, _ = a_encoding()
    return {m: ms[15 - m] for m in range(1, 16)}, {a: rs[7 - a] for a in range(8)}


if __name__ == "__main__":
    f, ms, cube = m_encoding()
    print(f"M count: feedback {f}, run {ms}, end T {ms[-1]}, tc cube {cube}  ((bit, inverted) pairs)")
    g, rs, cube = a_encoding()
    print(f"A count: feedback {g}, run {rs}, end E {rs[-1]} kept, mc cube {cube}")
    lm, ra = tables()
    print("LM(M):", lm)
    print("RA(A):", ra)
