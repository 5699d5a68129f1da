"""Reference model of the pulse-swallow counter (independent of the RTL): the decode as
arithmetic on integers, and the divide ratio counted cycle by cycle."""

P = 8                                              # prescaler divides by P or P + 1


def valid(m, a):
    """Settings the counter supports: M 1..15, A 0..7, M >= A."""
    return 1 <= m <= 15 and 0 <= a <= 7 and m >= a


def settings():
    return [(m, a) for m in range(16) for a in range(8) if valid(m, a)]


def decode(mprog, aprog, mcnt, acnt):
    """(mcnt_nxt, acnt_nxt, mc, tc) for one state; reload when mcnt is 0 or 1."""
    tc = int(mcnt <= 1)
    mc = int(acnt > 0)
    if tc:
        return mprog, aprog, mc, tc
    return mcnt - 1, max(acnt - 1, 0), mc, tc


def trace(m, a, cycles=40):
    """[(mc, tc)] of the first `cycles` counter cycles from reset (state 0: a reload cycle)."""
    mcnt = acnt = 0
    out = []
    for _ in range(cycles):
        mn, an, mc, tc = decode(m, a, mcnt, acnt)
        out.append((mc, tc))
        mcnt, acnt = mn, an
    return out


def divide(m, a, periods=3):
    """Input (VCO) cycles between successive reloads, from reset (state 0)."""
    mcnt = acnt = vco = 0
    marks, out = [], []
    while len(out) < periods:
        mn, an, mc, tc = decode(m, a, mcnt, acnt)
        vco += P + mc
        if tc:
            marks.append(vco)
            if len(marks) > 1:
                out.append(marks[-1] - marks[-2])
        mcnt, acnt = mn, an
    return out
