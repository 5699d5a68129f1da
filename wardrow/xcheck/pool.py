"""The pool of ngspice runs of the cross-check."""
import hashlib
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


class Runner:
    """Runs ngspice jobs {key: make(folder) -> {name: value}}, `jobs` at once, each in its own
    folder under `root` named after its key, and keeps every result: a second check of a
    modified Liberty simulates only the points it adds."""

    def __init__(self, root, jobs=2):
        # absolute: each run's deck names files in other runs' folders (the DC form, the netlists)
        self.root, self.jobs = Path(root).resolve(), max(1, int(jobs))
        self.cache, self._lock = {}, threading.Lock()

    def folder(self, key):
        """root/<corner>/<cell>/<the rest of the key>-<digest of the key>: one folder per run,
        the same every time (the digest keeps "!A1&A2" and "A1&A2" apart)."""
        parts = [re.sub(r"[^\w.+-]+", "_", str(k)).strip("_") for k in key]
        digest = hashlib.sha1(repr(key).encode()).hexdigest()[:8]
        return self.root.joinpath(*parts[:2], f"{'_'.join(parts[2:])[:120]}-{digest}")

    def results(self, todo):
        """{key: result} of every job in `todo` ({key: make}), simulating those not yet known."""
        with self._lock:
            new = {k: f for k, f in todo.items() if k not in self.cache}
        if new:
            with ThreadPoolExecutor(max_workers=self.jobs) as ex:
                done = dict(zip(new, ex.map(lambda kf: kf[1](self.folder(kf[0])), new.items())))
            with self._lock:
                self.cache.update(done)
        with self._lock:
            return {k: self.cache[k] for k in todo}
