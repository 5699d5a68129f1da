"""The cross-check's verdicts.

Tolerance: a Liberty figure passes when |Liberty - simulated| <= 10 % of the simulated value.
Why 10 %: this bench and the characterizer measure the same definitions on the same extracted
netlist with the same models, so an honest entry lands within a few percent (simulator
settings, window ends, interpolation-free grid points); the faults it must catch move an entry
by 2x, 0.5x, a rise/fall swap (20-90 % apart on these cells), a side state's value in the default
group (15-36 % below the worst state on a21oi B1->Y) or a clock state's (14-18 % on the flop's
preset): all far outside 10 %."""
TOL = 0.10                   # relative, of the simulated value
BOUND = (0.90, 1.10)         # a default group against the worst of its states


def off(lib, sim, tol=TOL, floor=0.0):
    """Is `lib` more than tol x |sim| (at least tol x floor) away from `sim`?"""
    return abs(lib - sim) > tol * max(abs(sim), floor)


def out_of_bound(lib, worst, bound=BOUND):
    """Does a default group's `lib` fall outside [bound[0], bound[1]] x the worst state?"""
    return not bound[0] * worst <= lib <= bound[1] * worst


def problem(corner, cell, what, lib, sim, unit="ns", note=""):
    """One problem line: corner, cell, entry, Liberty value, simulated value, ratio."""
    ratio = f", ratio {lib / sim:.3f}" if sim else ""
    return f"{corner}: {cell} {what}: Liberty {lib:.5g} {unit}, simulated {sim:.5g} {unit}{ratio}{note}"
