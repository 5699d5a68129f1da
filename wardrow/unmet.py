"""docs/unmet.md, the one list of figures not yet met: read its rows, check that each names a
command that exists, and refuse a release while it holds a row.

Usage: python -m wardrow.unmet check            (exit 1 if a row is incomplete)
       python -m wardrow.unmet release VERSION  (tag + tarball of the views; refused while a row stands)"""
import importlib.util
import re
import shutil
import sys
import tarfile

from . import ROOT, WardrowError, proc
from .cli import exit_code

UNMET = ROOT / "docs" / "unmet.md"
FIELDS = ("issue", "figure", "target", "measured", "command")
VIEWS = ("lib/wr33.lef", "lib/wr33.v", "lib/wr33_*.lib")


def rows(text=None):
    """[{issue, figure, target, measured, command}] of the table in docs/unmet.md."""
    text = UNMET.read_text() if text is None else text
    out = []
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == len(FIELDS) and cells[0] not in ("issue", "---"):
            out.append(dict(zip(FIELDS, cells)))
    return out


def make_targets(makefile=ROOT / "Makefile"):
    return set(re.findall(r"^([\w-]+):", makefile.read_text(), re.M))


def command_exists(command):
    """'' if the first backquoted command of a row can run here, else why not: a make target of
    our Makefile, a `python -m` module of ours, or a program on PATH."""
    m = re.search(r"`([^`]+)`", command)
    if not m:
        return "no command in backquotes"
    words = [w for w in m.group(1).split() if w not in ("time",)]
    while words and words[0] in ("taskset",):                 # taskset -c 0,1 CMD
        words = words[3:]
    if not words:
        return f"no command in {m.group(1)!r}"
    if words[0] == "make":
        target = next((w for w in words[1:] if not w.startswith("-") and "=" not in w), "all")
        return "" if target in make_targets() else f"make target {target!r} not in the Makefile"
    if words[0] == "python" and words[1:2] == ["-m"]:
        return "" if importlib.util.find_spec(words[2]) else f"python module {words[2]!r} not found"
    if words[0].startswith("."):
        return "" if (ROOT / words[0]).is_file() else f"{words[0]} not found"
    return "" if shutil.which(words[0]) else f"program {words[0]!r} not on PATH"


def problems(text=None):
    """['row N: what is wrong'] for incomplete rows and commands that do not exist."""
    out = []
    for n, r in enumerate(rows(text), start=1):
        missing = [f for f in FIELDS if not r[f]]
        if missing:
            out.append(f"row {n}: no {', '.join(missing)}")
        elif not re.search(r"\d", r["measured"]):
            out.append(f"row {n}: no measured figure")
        else:
            why = command_exists(r["command"])
            if why:
                out.append(f"row {n}: {why}")
    return out


def release(version, out=ROOT / "build" / "release"):
    """Tag v<version> and write build/release/wardrow-<version>.tar.gz of the views; refused
    while docs/unmet.md holds a row."""
    standing = rows()
    if standing:
        raise WardrowError(f"release refused: docs/unmet.md holds {len(standing)} unmet figure(s), "
                           f"first: {standing[0]['figure']} ({standing[0]['measured']})")
    if not re.fullmatch(r"\d+(\.\d+)*", version or ""):
        raise WardrowError(f"release: VERSION={version!r} is not a version number like 1.0")
    files = sorted(p for pat in VIEWS for p in ROOT.glob(pat))
    out.mkdir(parents=True, exist_ok=True)
    tar = out / f"wardrow-{version}.tar.gz"
    tmp = tar.with_suffix(".tmp")
    with tarfile.open(tmp, "w:gz") as t:
        for p in files:
            t.add(p, arcname=f"wardrow-{version}/{p.relative_to(ROOT)}")
    tmp.replace(tar)
    proc.run(["git", "tag", f"v{version}"], cwd=ROOT, check=True)
    return tar


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def body():
        if argv[:1] == ["check"]:
            bad = problems()
            for b in bad:
                print(f"docs/unmet.md: {b}")
            return 1 if bad else 0
        if argv[:1] == ["release"] and len(argv) == 2:
            print(f"wrote {release(argv[1])}")
            return 0
        raise WardrowError("usage: python -m wardrow.unmet check | release VERSION")
    return exit_code(body)


if __name__ == "__main__":
    sys.exit(main())
