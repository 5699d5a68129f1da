"""Where a Liberty file came from, written at its end and read back by the integrity check.

Characterization is deterministic (the same inputs give the same bytes: docs/reports/char_bench.md),
so a Liberty is current exactly when its inputs are: the characterizer (the code of the modules
that decide what is simulated and written, comments and docstrings left out), the kit's ngspice
models and OSDI devices, the ngspice version, and per cell the extracted netlist it was simulated
on. The trailer names a digest of each; the last line holds a digest of every byte above it, so a
value edited after characterization is seen wherever it is. Checking them needs one extraction,
not four corners of ngspice (the 45-minute regenerate-and-compare it replaces in `make test`).

Trailer (one comment per line, after the library group):
  /* wardrow provenance characterizer <16 hex> models <16 hex> ngspice <version> */
  /* wardrow netlist <cell> <16 hex> */          one per cell
  /* wardrow content sha256 <64 hex> */"""
import functools
import hashlib
import re

from .. import ROOT, WardrowError, proc
from ..env import kit_path, tool
from . import codetext

# The modules whose code decides a Liberty's content.
SOURCES = ("wardrow/char/nldm.py", "wardrow/char/delay.py", "wardrow/char/spice.py", "wardrow/char/liberty.py",
           "wardrow/views/templates/liberty.lib.j2", "wardrow/char/seq.py", "wardrow/char/seqbench.py",
           "wardrow/char/seqlib.py", "wardrow/char/netlists.py")
HEAD = re.compile(r"^/\* wardrow provenance characterizer (\w+) models (\w+) ngspice (\S+) \*/$", re.M)
NETLIST = re.compile(r"^/\* wardrow netlist (\S+) (\w+) \*/$", re.M)
CONTENT = re.compile(r"^/\* wardrow content sha256 (\w+) \*/\n\Z", re.M)


def _short(data):
    return hashlib.sha256(data).hexdigest()[:16]


@functools.lru_cache(maxsize=None)
def characterizer():
    """Digest of the characterizer's code (codetext: the same text under any Python the Makefile
    accepts), taken once per process: liberty.characterize takes it when a run starts, so a file
    written hours later names the code that ran, not the code on disk by then."""
    return codetext.digest([ROOT / p for p in SOURCES])


@functools.lru_cache(maxsize=None)
def models():
    """Digest of every file of the kit's ngspice models and OSDI devices (names and bytes)."""
    h = hashlib.sha256()
    for sub in ("models", "osdi"):
        base = kit_path("libs.tech", "ngspice", sub)
        for f in sorted(p for p in base.rglob("*") if p.is_file()):
            h.update(str(f.relative_to(base)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()[:16]


@functools.lru_cache(maxsize=None)
def ngspice():
    out = proc.run([tool("ngspice"), "-v"], capture_output=True, text=True, timeout=60).stdout
    m = re.search(r"ngspice-(\S+)", out)
    if not m:
        raise WardrowError("ngspice -v names no version")
    return m.group(1)


def netlist(text):
    """Digest of an extracted netlist's text (the text the characterizer simulates)."""
    return _short(text.encode())


def trailer(body, netlists):
    """`body` (the rendered Liberty) with its provenance trailer; netlists {cell: text}."""
    lines = [f"/* wardrow provenance characterizer {characterizer()} models {models()} ngspice {ngspice()} */"]
    lines += [f"/* wardrow netlist {c} {netlist(t)} */" for c, t in sorted(netlists.items())]
    text = body + "\n".join(lines) + "\n"
    return text + f"/* wardrow content sha256 {hashlib.sha256(text.encode()).hexdigest()} */\n"


def problems(path, text, netlists=None):
    """What does not match between a Liberty's trailer and the inputs of today; netlists
    {cell: extracted text} to compare each cell's netlist too (None: not compared)."""
    where = f"{path}"
    m = CONTENT.search(text)
    if not m:
        return [f"{where}: no provenance trailer (characterize it with `make char`)"]
    bad = []
    if hashlib.sha256(text[:m.start()].encode()).hexdigest() != m.group(1):
        bad.append(f"{where}: edited after characterization (content digest does not match)")
    head = HEAD.search(text)
    if not head:
        return bad + [f"{where}: no provenance line"]
    now = (characterizer(), models(), ngspice())
    for name, was, is_ in zip(("characterizer code", "kit ngspice models", "ngspice version"), head.groups(), now):
        if was != is_:
            bad.append(f"{where}: characterized with another {name} ({was}, now {is_}): stale, run `make libs`")
    if netlists is not None:
        had = dict(NETLIST.findall(text))
        for c, t in sorted(netlists.items()):
            if had.get(c) != netlist(t):
                bad.append(f"{where}: {c} characterized on another extracted netlist "
                           f"({had.get(c, 'none')}, now {netlist(t)}): stale, run `make libs`")
        bad += [f"{where}: {c} characterized but not in the library" for c in sorted(set(had) - set(netlists))]
    return bad
