"""Generated layouts kept between runs and shared between processes.

Generation is a pure function of the generator's code, the three tables and the cell's
description, and costs up to minutes a cell (the router tries stick variants until one routes).
A layout is stored under a digest of exactly those inputs (plus the Python and gdstk versions), so
a changed input can never be served an old layout. Processes that need the same library at
once (pytest workers, make targets) share the work: each takes the cells no other process is
generating (a lock per cell), then waits for the rest."""
import ast
import fcntl
import hashlib
import os
import pickle
import sys
from pathlib import Path

import gdstk

PACKAGE = Path(__file__).resolve().parent


def generator_modules(start="library"):
    """The package's own modules the generator is made of: `start` and, transitively, every
    module of the package it imports (read from the code, so a new module counts at once)."""
    seen, todo = {"__init__"}, [start]
    while todo:
        name = todo.pop()
        if name in seen or not (PACKAGE / f"{name}.py").is_file():
            continue
        seen.add(name)
        for node in ast.walk(ast.parse((PACKAGE / f"{name}.py").read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                todo += [node.module.split(".")[0]] if node.module else [a.name for a in node.names]
    return sorted(seen)


def inputs_digest(rules):
    """Digest of the generator's code (generator_modules) and of the rule, layer and template
    tables as read."""
    h = hashlib.sha256(f"{sys.version}\0{gdstk.__version__}\0".encode())
    for name in generator_modules():
        h.update(name.encode() + b"\0" + (PACKAGE / f"{name}.py").read_bytes() + b"\0")
    h.update(repr(rules.tables()).encode())
    return h.hexdigest()


def layouts(cells, rules, make, folder):
    """{name: layout} of every cell description of `cells`, `make(cell)` for those not stored
    in `folder` (None: no store, make them all)."""
    if folder is None:
        return {c.name: make(c) for c in cells}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = inputs_digest(rules)
    paths = {c.name: folder / f"{c.name}-{hashlib.sha256((base + repr(c)).encode()).hexdigest()}.pkl"
             for c in cells}
    out, busy = {}, []
    for c in cells:                        # first pass: stored ones, and those nobody is making
        lay = _load_or_make(c, paths[c.name], make, wait=False)
        if lay is None:
            busy.append(c)
        else:
            out[c.name] = lay
    for c in busy:                         # then wait for the others' (or make it, if they failed)
        out[c.name] = _load_or_make(c, paths[c.name], make, wait=True)
    return out


def _load(path):
    try:
        with open(path, "rb") as f:
            return pickle.load(f)
    except (OSError, EOFError, pickle.UnpicklingError):
        return None


def _load_or_make(cell, path, make, wait):
    """The stored layout, or make and store it under the cell's lock; None when another process
    holds the lock and `wait` is false."""
    lay = _load(path)
    if lay is not None:
        return lay
    with open(path.with_suffix(".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return None
        lay = _load(path)                  # made while we waited
        if lay is None:
            lay = make(cell)
            tmp = path.with_suffix(f".{os.getpid()}.tmp")
            try:
                with open(tmp, "wb") as f:
                    pickle.dump(lay, f, protocol=pickle.HIGHEST_PROTOCOL)
                os.replace(tmp, path)
            finally:
                tmp.unlink(missing_ok=True)
        return lay
