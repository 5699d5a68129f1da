"""The characterizer's code digest in every Liberty's provenance trailer is one under every Python
the Makefile accepts (3.11 to 3.13): wardrow/char/codetext.py, run under each such interpreter on
this machine, gives the digest the committed trailers hold, and the digest `make test` checks
them with. The same files hashed through ast.dump, as the digest once was, give another digest
under each version: the comparison can fail. The code text leaves out comments, docstrings and
layout and keeps every change of code. The Makefile refuses a Python outside the range in one
line naming the range."""
import glob
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wardrow import ROOT
from wardrow.char import codetext, provenance

SCRIPT = ROOT / "wardrow" / "char" / "codetext.py"
LOWEST, HIGHEST = (tuple(int(x) for x in re.search(rf"^PYTHON_{k} := (\S+)$", (ROOT / "Makefile").read_text(),
                                                   re.M).group(1).split(".")) for k in ("LOWEST", "HIGHEST"))


def _version(exe):
    try:
        p = subprocess.run([exe, "-c", "import sys; print('%d.%d' % sys.version_info[:2])"], capture_output=True,
                           text=True, timeout=60, env={"PATH": os.environ.get("PATH", "")})
    except OSError:
        return None
    return tuple(int(x) for x in p.stdout.split(".")) if p.returncode == 0 and p.stdout.strip() else None


def interpreters():
    """{(major, minor): executable} of every Python on this machine in the Makefile's range: this
    one, the system's (/usr/bin), each python3.N on the PATH, pyenv's versions (the root of its
    shims on the PATH, or `pyenv root`)."""
    found = [sys.executable, "/usr/bin/python3", "/usr/local/bin/python3"]
    found += [shutil.which(f"python3.{m}") for m in range(LOWEST[1], HIGHEST[1] + 1)]
    roots = [str(Path(d).parent) for d in os.environ.get("PATH", "").split(":") if Path(d).name == "shims"]
    pyenv = shutil.which("pyenv")
    if pyenv:
        roots.append(subprocess.run([pyenv, "root"], capture_output=True, text=True).stdout.strip())
    found += [exe for root in roots for exe in sorted(glob.glob(f"{root}/versions/3.*/bin/python3"))]
    out = {}
    for exe in filter(None, found):
        v = _version(exe) if os.access(exe, os.X_OK) else None
        if v and LOWEST <= v <= HIGHEST:
            out.setdefault(v, exe)
    return out


def digest_under(exe, *flags):
    p = subprocess.run([exe, str(SCRIPT), *flags, str(ROOT), *provenance.SOURCES], capture_output=True, text=True,
                       timeout=120, env={"PATH": os.environ.get("PATH", "")})
    assert p.returncode == 0, p.stderr
    return p.stdout.strip()


@pytest.fixture(scope="module")
def pythons():
    found = interpreters()
    assert len(found) >= 2, (f"Pythons {LOWEST}..{HIGHEST} found: {sorted(found)}; the digest must be compared "
                             f"under two versions at least (Debian's python3 package gives /usr/bin/python3)")
    return found


def committed_digests():
    return {p.name: provenance.HEAD.search(p.read_text()).group(1) for p in sorted((ROOT / "lib").glob("wr33_*.lib"))}


def test_digest_the_same_under_every_accepted_python(pythons):
    """Each accepted interpreter here gives the digest `make test` checks with and every
    committed trailer holds."""
    got = {v: digest_under(exe) for v, exe in pythons.items()}
    held = set(committed_digests().values())
    assert len(held) == 1 and set(got.values()) == held == {provenance.characterizer()}, (got, held)


def test_ast_dump_digest_differs_between_versions(pythons, planted):
    """The same files hashed through ast.dump's text differ between the versions found (3.12 adds
    type_params, 3.13 leaves out empty lists): a digest that depends on the interpreter is seen."""
    got = {v: digest_under(exe, "--ast-dump") for v, exe in pythons.items()}
    versions = {v[1] for v in pythons}
    assert versions & {11} and versions & {12, 13}, f"found {sorted(pythons)}: need 3.11 and a later one"
    assert planted("code digest over ast.dump's text", "one digest under every accepted Python",
                   len(set(got.values())) > 1), got


def test_code_text_keeps_code_changes(tmp_path):
    """Comments, docstrings and layout do not move the digest; a changed number, operator or name
    does, as does a changed template."""
    base = 'def f(x):\n    """Doc."""\n    return x * 2  # twice\n'
    same = ['def f(x):\n    """Other doc."""\n    return x * 2\n', '# head\ndef f( x ):\n\n    return (x *\n 2)\n']
    moved = ['def f(x):\n    return x * 3\n', 'def f(x):\n    return x + 2\n', 'def g(x):\n    return x * 2\n',
             'def f(x):\n    return f"{x:>2}"\n']

    def d(text, name="m.py"):
        p = tmp_path / name
        p.write_text(text)
        return codetext.digest([p])
    assert all(d(t) == d(base) for t in same)
    assert len({d(t) for t in moved} | {d(base)}) == len(moved) + 1
    assert d("{{ a }}", "t.j2") != d("{{ b }}", "t.j2")
    assert d('X = "\u00b5m"\n') != d('X = "um"\n')


@pytest.mark.parametrize("version, refused", [((LOWEST[0], LOWEST[1] - 1), True), (LOWEST, False),
                                               (HIGHEST, False), ((HIGHEST[0], HIGHEST[1] + 1), True)])
def test_makefile_refuses_another_python(tmp_path, version, refused):
    """A Python just below or just above the range is refused before any work, in one line naming
    the range; the ends of the range are accepted."""
    fake = tmp_path / "python3"
    fake.write_text(f"#!/bin/sh\necho {version[0]}.{version[1]}\n")
    fake.chmod(0o755)
    p = subprocess.run(["make", "-C", str(ROOT), "-n", "lib", f"PYTHON3={fake}"], capture_output=True, text=True,
                       env={"PATH": os.environ.get("PATH", ""), "HOME": str(tmp_path)})
    lines = [ln for ln in (p.stdout + p.stderr).splitlines() if "***" in ln]
    if refused:
        want = f"wardrow needs Python {LOWEST[0]}.{LOWEST[1]} to {HIGHEST[0]}.{HIGHEST[1]}"
        assert p.returncode != 0 and len(lines) == 1 and want in lines[0] and f"{version[0]}.{version[1]}" in lines[0]
    else:
        assert p.returncode == 0 and not lines, p.stdout + p.stderr
