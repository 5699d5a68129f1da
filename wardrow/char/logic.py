"""Logic of extracted cells against the Verilog view.

For every cell with inputs: the extracted netlist (Magic, with R and C) is driven through an
Eulerian walk of the input hypercube, so that every input vector is visited and every
single-input transition (from every vector, up and down) happens once; the output is sampled
at the end of every step and must sit within 10 % of VDD from the rail that the Verilog view
(evaluated by Icarus, not by a second truth table) gives for that vector.
Tie cells: the output holds its rail within 10 % of VDD under a stated load current.
Tap and fill cells: no path between the rails (supply current at the operating point).
Sequential cells (a Flop; extracted, or the hand CDL until the layout exists,
wardrow.char.netlists): a reset, its release, then a clocked sequence (seq_events) in which D
takes both values, Q makes both edges and holds, and a reset pulse clears a 1; Q and Q_N are
sampled before every input event and at the end and must sit within 10 % of VDD from the rail
the Verilog model gives at that time (Icarus, same events)."""
import itertools
from pathlib import Path

from .. import WardrowError, proc
from ..env import tool
from ..graph import euler_circuit
from ..verify.extract import read_subckt
from . import spice

CORNERS = {"tt": (3.30, 27), "ss": (2.97, 125)}
MARGIN = 0.10                 # of VDD, from the expected rail
STEP = 6e-9                   # hold time per vector
RAMP = 100e-12                # input 0-100 % ramp
LOAD = 10e-15                 # output load
TMAX = 1e-9                   # largest time step: the ramps are breakpoints and set their own
                              # steps; without it ngspice steps at RAMP / 5 through every hold
                              # (a221oi_2 at tt and ss: 132 s -> 11 s, samples within 4 mV)
TIE_LOAD = 1e-6               # tie cells: load current drawn from / pushed into Y
RAIL_LEAK_MAX = 1e-9          # tap/fill: largest supply current that still means "no path"


def hypercube_walk(n):
    """Vectors (tuples of bits) of an Eulerian circuit over the directed n-cube: every vector
    visited, every single-bit transition taken once in each direction."""
    if n == 0:
        return [()]
    circuit = euler_circuit({v: [v ^ (1 << i) for i in range(n)] for v in range(2 ** n)}, 0)
    return [tuple((v >> (n - 1 - i)) & 1 for i in range(n)) for v in circuit]


def verilog_truth(verilog, cells, run_dir):
    """{cell: {vector: output bit}} from Icarus on the Verilog view (inputs in pins_in order)."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    body = []
    for c in cells:
        k = len(c.pins_in)
        y = c.outputs[0]
        inst = c.name
        if k:
            tb.append(f"  reg [{k - 1}:0] v_{inst};")
        tb.append(f"  wire y_{inst};")
        conns = [f".{p}(v_{inst}[{k - 1 - i}])" for i, p in enumerate(c.pins_in)] + [f".{y}(y_{inst})"]
        tb.append(f"  {inst} u_{inst} ({', '.join(conns)});")
        if k:
            body.append(f"    for (i = 0; i < {2 ** k}; i = i + 1) begin v_{inst} = i; #10 "
                        f"$display(\"{inst} %0d %b\", i, y_{inst}); end")
        else:
            body.append(f"    #10 $display(\"{inst} 0 %b\", y_{inst});")
    tb += ["  integer i;", "  initial begin"] + body + ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    p = proc.run([iverilog, "-o", "tb.vvp", "tb.v", str(Path(verilog).resolve())], cwd=run_dir,
                 capture_output=True, text=True)
    if p.returncode:
        raise WardrowError(f"iverilog failed on {verilog}: {p.stderr.strip().splitlines()[:2]}")
    p = proc.run([vvp, "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True)
    truth = {}
    for line in p.stdout.splitlines():
        t = line.split()
        if len(t) == 3 and t[0].startswith("wr"):
            if t[2] not in ("0", "1"):
                raise WardrowError(f"{t[0]}: Verilog view gives {t[2]} for vector {t[1]}")
            k = len(next(c for c in cells if c.name == t[0]).pins_in)
            vec = tuple((int(t[1]) >> (k - 1 - i)) & 1 for i in range(k))
            truth.setdefault(t[0], {})[vec] = int(t[2])
    missing = [c.name for c in cells if c.name not in truth]
    if missing:
        raise WardrowError(f"Icarus gave no answer for {missing}")
    return truth


def level_ok(v, want, vdd):
    """Does a sampled output `v` (V; None: no sample) show the logic value `want` (0 or 1), within
    MARGIN x VDD of its rail?"""
    if v is None:
        return False
    return v >= (1 - MARGIN) * vdd if want else v <= MARGIN * vdd


def vector_failures(cell, corner, vdd, walk, vals, truth):
    """logic_bench's verdict: a failure for every step of `walk` whose output sample (vals
    s<step>) does not show the Verilog truth of its vector."""
    fails = []
    for s, vec in enumerate(walk):
        v = vals.get(f"s{s}")
        want = truth[vec]
        if v is None:
            fails.append(f"{cell.name} {corner}: no output sample for step {s} {vec}")
        elif not level_ok(v, want, vdd):
            fails.append(f"{cell.name} {corner}: inputs {dict(zip(cell.pins_in, vec))} gave Y={v:.3f} V, "
                         f"Verilog says {want}")
    return fails


def sample_failures(cell, corner, vdd, samples, want, vals):
    """seq_bench's verdict: a failure for every sample time and output whose level (vals
    s<k>_<output>) does not show the bit the Verilog model prints (want: one string per sample)."""
    fails = []
    for k, (t, bits) in enumerate(zip(samples, want)):
        for o, b in zip(cell.outputs, bits):
            v = vals.get(f"s{k}_{o.lower()}")
            if b not in "01":
                fails.append(f"{cell.name} {corner}: the Verilog model gives {o}={b} at {t * 1e9:.2f} ns")
            elif not level_ok(v, int(b), vdd):
                fails.append(f"{cell.name} {corner}: {o} = {v} V at {t * 1e9:.2f} ns, the Verilog model gives {b}")
    return fails


def tie_failures(cell, corner, vdd, v, want):
    """tie_bench's verdict on the output `v` (V) under TIE_LOAD."""
    if level_ok(v, want, vdd):
        return []
    return [f"{cell.name} {corner}: tie output {v:.3f} V under {TIE_LOAD * 1e6:g} uA"]


def rail_failures(cell, corner, i):
    """rail_bench's verdict on the supply current `i` (A, either sign)."""
    return [] if abs(i) < RAIL_LEAK_MAX else [f"{cell.name} {corner}: {i:.3e} A between the rails"]


def _instance(name, ports, conn):
    try:
        return f"X1 {' '.join(conn[p] for p in ports)} {name}"
    except KeyError as e:
        raise WardrowError(f"{name}: extracted port {e} not known to the bench") from None


def logic_bench(cell, netlist, truth, corner, run_dir):
    """Simulate one cell at one corner; returns (vectors checked, list of failures)."""
    vdd, temp = CORNERS[corner]
    name, ports, text = read_subckt(netlist)
    deck = [f"* logic {name} {corner}", spice.models(corner), f".temp {temp}", text,
            f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    conn = {"VDD": "vdd", "VSS": "vss"}
    y = cell.outputs[0]
    conn[y] = "y"
    if cell.pins_in:
        walk = hypercube_walk(len(cell.pins_in))
        for i, pin in enumerate(cell.pins_in):
            pts, level = [], walk[0][i] * vdd
            pts.append(f"0 {level}")
            for s, vec in enumerate(walk[1:], start=1):
                t = s * STEP
                new = vec[i] * vdd
                pts += [f"{t:.4e} {level}", f"{t + RAMP:.4e} {new}"]
                level = new
            deck.append(f"V{pin} in_{pin} 0 PWL({' '.join(pts)})")
            conn[pin] = f"in_{pin}"
        deck += [_instance(name, ports, conn), f"CL y 0 {LOAD}"]
        end = len(walk) * STEP
        ctl = [".control", f"tran {RAMP / 5:.3e} {end:.4e} 0 {TMAX:g}"]
        for s in range(len(walk)):
            ctl += [f"meas tran s{s} find v(y) at={(s + 1) * STEP - RAMP:.4e}"]
        ctl += ["quit", ".endc", ".end"]
        vals, _ = spice.run("\n".join(deck + ctl) + "\n", run_dir)
        return len(walk), vector_failures(cell, corner, vdd, walk, vals, truth)
    return 0, []


def tie_bench(cell, netlist, want, corner, run_dir):
    """Tie output under TIE_LOAD (drawn from a tie-high, pushed into a tie-low)."""
    vdd, temp = CORNERS[corner]
    name, ports, text = read_subckt(netlist)
    src = f"IL y 0 {TIE_LOAD}" if want else f"IL vdd y {TIE_LOAD}"
    deck = [f"* tie {name} {corner}", spice.models(corner), f".temp {temp}", text, f"VDD vdd 0 {vdd}",
            "VSS vss 0 0", _instance(name, ports, {"VDD": "vdd", "VSS": "vss", cell.outputs[0]: "y"}), src,
            ".control", "op", "let vy = v(y)", "print vy", "quit", ".endc", ".end"]
    vals, _ = spice.run("\n".join(deck) + "\n", run_dir)
    return 1, tie_failures(cell, corner, vdd, vals["vy"], want)


def rail_bench(cell, netlist, corner, run_dir):
    """Tap/fill: supply current at the operating point must stay below RAIL_LEAK_MAX."""
    vdd, temp = CORNERS[corner]
    name, ports, text = read_subckt(netlist)
    extra = {p: f"n_{p}" for p in ports if p not in ("VDD", "VSS")}
    deck = [f"* rails {name} {corner}", spice.models(corner), f".temp {temp}", text, f"VDD vdd 0 {vdd}",
            "VSS vss 0 0", _instance(name, ports, {"VDD": "vdd", "VSS": "vss", **extra}),
            ".control", "op", "let i = -vdd#branch", "print i", "quit", ".endc", ".end"]
    vals, _ = spice.run("\n".join(deck) + "\n", run_dir)
    return 1, rail_failures(cell, corner, vals["i"])


# ---- sequential cells: a reset, then a clocked sequence, against the Verilog model -----------

SEQ_PERIOD = 20e-9            # clock period of the sequence (half high, half low)
SEQ_D = (1, 1, 0, 1, 0, 0, 1)  # D before each clock edge: both values, both output edges, holds
SEQ_RESET_AT = 4              # a reset pulse (Q = 1 then) in the low phase after this edge


def seq_events(cell):
    """[(time s, pin, level)] of the sequence: reset from the start, released in the first low
    phase; D set a quarter period before each rising clock edge (SEQ_D); a reset pulse between
    two edges; and the sample times: just before every input event and at the end."""
    from .seq import roles
    r, p = roles(cell), SEQ_PERIOD
    ev = [(p / 4, r.rst, 1)]
    for k, d in enumerate(SEQ_D):
        edge = (k + 1) * p
        ev += [(edge - p / 4, r.d, d), (edge, r.clk, 1), (edge + p / 2, r.clk, 0)]
        if k + 1 == SEQ_RESET_AT:
            ev += [(edge + p * 5 / 8, r.rst, 0), (edge + p * 7 / 8 - p / 16, r.rst, 1)]
    ev.sort()
    end = (len(SEQ_D) + 1) * p
    samples = sorted({t - RAMP for t, _, _ in ev} | {end - RAMP})
    return ev, samples, end


def seq_verilog(verilog, cell, run_dir):
    """[(Q, Q_N) as printed by Icarus] of the Verilog model at every sample time of seq_events."""
    ev, samples, end = seq_events(cell)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    ns = lambda t: f"{t * 1e9:.4f}"                       # noqa: E731
    start = [(1e-12, p, 0) for p in cell.pins_in]         # x -> 0 after time 0: the model sees the reset edge
    tb = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {p};" for p in cell.pins_in]
    tb += [f"  wire {o};" for o in cell.outputs]
    tb += [f"  {cell.name} dut ({', '.join(f'.{p}({p})' for p in tuple(cell.pins_in) + tuple(cell.outputs))});"]
    tb += ["  initial begin"] + [f"    #{ns(t)} {p} = 1'b{v};" for t, p, v in _relative(start + ev)] + ["  end"]
    tb += ["  initial begin"] + [f"    #{ns(t)} $display(\"S {' '.join('%b' for _ in cell.outputs)}\", "
                                 f"{', '.join(cell.outputs)});" for t, _, _ in _relative([(s, '', 0) for s in samples])]
    tb += ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    iverilog, vvp = tool("iverilog"), tool("vvp")
    p = proc.run([iverilog, "-o", "tb.vvp", "tb.v", str(Path(verilog).resolve())], cwd=run_dir,
                 capture_output=True, text=True)
    if p.returncode:
        raise WardrowError(f"iverilog failed on {verilog}: {p.stderr.strip().splitlines()[:2]}")
    p = proc.run([vvp, "-n", "tb.vvp"], cwd=run_dir, capture_output=True, text=True)
    got = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("S ")]
    if len(got) != len(samples):
        raise WardrowError(f"{cell.name}: Icarus printed {len(got)} of {len(samples)} samples ({run_dir})")
    return got


def _relative(ev):
    """Events with times as delays from the previous one (a Verilog initial block)."""
    out, last = [], 0.0
    for t, p, v in ev:
        out.append((t - last, p, v))
        last = t
    return out


def seq_bench(cell, netlist, verilog, corner, run_dir):
    """The sequence of seq_events on `netlist` at `corner`, every sample of Q and Q_N within
    MARGIN of the rail the Verilog model gives (Icarus); returns (samples, failures)."""
    vdd, temp = CORNERS[corner]
    ev, samples, end = seq_events(cell)
    want = seq_verilog(verilog, cell, Path(run_dir) / "icarus")
    name, ports, text = read_subckt(netlist)
    conn = {"VDD": "vdd", "VSS": "vss", **{p: f"in_{p}" for p in cell.pins_in},
            **{o: f"out_{o}" for o in cell.outputs}}
    deck = [f"* sequence {name} {corner}", spice.models(corner), f".temp {temp}", text,
            f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for p in cell.pins_in:
        pts, level = ["0 0"], 0
        for t, q, v in ev:
            if q == p:
                pts += [f"{t:.4e} {level * vdd}", f"{t + RAMP:.4e} {v * vdd}"]
                level = v
        deck.append(f"V{p} in_{p} 0 PWL({' '.join(pts)})")
    deck += [_instance(name, ports, conn)] + [f"CL{o} out_{o} 0 {LOAD}" for o in cell.outputs]
    ctl = [".control", f"tran {RAMP / 5:.3e} {end:.4e}"]
    ctl += [f"meas tran s{k}_{o.lower()} find v(out_{o}) at={t:.4e}" for k, t in enumerate(samples)
            for o in cell.outputs]
    vals, _ = spice.run("\n".join(deck + ctl + ["quit", ".endc", ".end"]) + "\n", Path(run_dir) / "sim")
    return len(samples), sample_failures(cell, corner, vdd, samples, want, vals)


def check_cell(cell, netlist, truth, corner, run_dir, verilog=None):
    if cell.ff:
        return seq_bench(cell, netlist, verilog, corner, run_dir)
    if cell.kind in ("tap", "fill"):
        return rail_bench(cell, netlist, corner, run_dir)
    if not cell.pins_in:
        return tie_bench(cell, netlist, truth[()], corner, run_dir)
    return logic_bench(cell, netlist, truth, corner, run_dir)


def run_all(cells, gds, verilog, out, jobs=2, progress=print, nets=None):
    """Extract every cell of `gds` (unless `nets` {cell: extracted .spice} is given), then check
    each at every corner in parallel. Returns (vectors simulated, failures, seconds)."""
    import time
    from concurrent.futures import ThreadPoolExecutor
    from ..verify.extract import extract_many
    t0 = time.time()
    out = Path(out)
    if nets is None:
        from .netlists import has_layout, schematic
        nets = extract_many(gds, [c.name for c in cells if has_layout(c)], out / "extract", jobs=jobs,
                            progress=lambda m: None)
        nets.update({c.name: schematic(c, out / "extract") for c in cells if not has_layout(c)})
    truth = verilog_truth(verilog, [c for c in cells if c.kind == "logic" and not c.ff], out / "icarus")

    def one(job):
        c, corner = job
        n, fails = check_cell(c, nets[c.name], truth.get(c.name), corner, out / "sim" / f"{c.name}_{corner}",
                              verilog)
        progress(f"logic {c.name} {corner}: {n} vectors, {'ok' if not fails else str(len(fails)) + ' FAIL'}")
        return n, fails

    jobs_list = [(c, k) for c in cells for k in CORNERS]
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(one, jobs_list))
    return sum(n for n, _ in res), [f for _, fs in res for f in fs], time.time() - t0
