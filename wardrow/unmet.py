"""docs/unmet.md, the one list of figures not yet met: read its rows, check that each names a
command that exists, judge the figures of demo_timing.md it must list (a row exactly while one
is missed), and refuse a release while it holds a row.

Usage: python -m wardrow.unmet check            (exit 1 if a row is incomplete)
       python -m wardrow.unmet release VERSION  (tag + tarball of the views; refused while a row stands)"""
import importlib.util
import re
import shutil
import sys
import tarfile

from . import ROOT, WardrowError, proc
from .cli import exit_code
from .flow import timing

UNMET = ROOT / "docs" / "unmet.md"
DEMO = ROOT / "docs" / "reports" / "demo_timing.md"
DECODE_LEAKAGE_MAX_NW = 1.91    # half the 3.81 nW of the decode on the peer's cells (ss 125 C, Liberty mean)
# each row names the row of docs/specification.md whose value is its target
FIELDS = ("specification", "figure", "target", "measured", "command")
VIEWS = ("lib/wr33.lef", "lib/wr33.v", "lib/wr33_*.lib")


def rows(text=None):
    """[{issue, figure, target, measured, command}] of the table in docs/unmet.md."""
    text = UNMET.read_text() if text is None else text
    out = []
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == len(FIELDS) and cells[0] not in (FIELDS[0], "---"):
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


def problems(text=None, spec=None):
    """['row N: what is wrong'] for incomplete rows, commands that do not exist and targets other
    than the specification's (`spec`: wardrow.spec.read())."""
    from .spec import read
    spec = read() if spec is None else spec
    out = []
    for n, r in enumerate(rows(text), start=1):
        missing = [f for f in FIELDS if not r[f]]
        if missing:
            out.append(f"row {n}: no {', '.join(missing)}")
        elif not re.search(r"\d", r["measured"]):
            out.append(f"row {n}: no measured figure")
        else:
            why = command_exists(r["command"]) or target_problem(r, spec)
            if why:
                out.append(f"row {n}: {why}")
    return out


def target_problem(row, spec):
    """'' when the row names a row of the specification and states its value as the target
    (`<= value unit` or `>= value unit`), else why not."""
    name = row["specification"]
    if name not in spec:
        return f"specification row {name!r} not in docs/specification.md"
    want = spec[name]
    if not re.match(rf"[<>]= {re.escape(want['value'])} {re.escape(want['unit'])}(\W|$)", row["target"]):
        return f"target {row['target']!r} is not the specification's {name}: {want['value']} {want['unit']}"
    return ""


def decode_slack(text):
    """The routed decode's worst setup slack at ss (ns) from demo_timing.md."""
    m = re.search(r"^\| ss_2p97v_125c \| [^|]+ \| [\d.]+ \| [\d.]+ \| (-?[\d.]+)", text, re.M)
    if not m:
        raise WardrowError("demo_timing.md has no decode slack row at ss")
    return float(m.group(1))


def counter_fastest(text):
    """The routed counter's fastest clock at ss (ns) and the period it is held against, from the
    fastest-clock table of demo_timing.md."""
    m = re.search(r"^\| ss_2p97v_125c \| ([\d.]+) \| \d+ \| (?:met|not met[^|]*) \|", text, re.M)
    period = re.search(r"\| fastest clock \(ns\) \| MHz \| against ([\d.]+) ns \|", text)
    if not (m and period):
        raise WardrowError("demo_timing.md has no counter fastest-clock row at ss")
    return float(m.group(1)), float(period.group(1))


def decode_leakage(text):
    """The routed decode's mean leakage at ss (nW): the leakage table of demo_timing.md's decode
    section (the one before the counter's)."""
    decode = text.split("# Timing of the routed `ma_counter`")[0]
    m = re.search(r"^## Leakage\n.*?^\| ss_2p97v_125c \| ([\d.]+) \| [\d.]+ \|$", decode, re.M | re.S)
    if not m:
        raise WardrowError("demo_timing.md has no decode leakage row at ss")
    return float(m.group(1))


def listing_problem(figure, missed, measured, table):
    """'' if `table` (rows) holds a row whose figure starts with `figure` exactly while the figure
    is missed, else why not."""
    listed = any(r["figure"].startswith(figure) for r in table)
    if listed == missed:
        return ""
    if missed:
        return f"{figure}: {measured} is missed, but docs/unmet.md has no row for it"
    return f"{figure}: docs/unmet.md lists it, but {measured} meets it"


def decode_slack_problem(text, table):
    """A row while the decode's ss slack in demo_timing.md (`text`) is negative, none while met."""
    slack = decode_slack(text)
    return listing_problem("decode slack at ss", not timing.slack_met(slack), f"slack {slack:.3f} ns", table)


def counter_clock_problem(text, table):
    """A row while the counter's fastest clock at ss is slower than its period (the report's rule,
    timing.clock_met), none while met."""
    fastest, period = counter_fastest(text)
    return listing_problem("counter fastest clock at ss", not timing.clock_met(fastest, period),
                           f"{fastest:.3f} ns against {period} ns", table)


def decode_leakage_problem(text, table):
    """A row while the decode's ss mean leakage exceeds DECODE_LEAKAGE_MAX_NW, none while within
    it; a standing row states that limit as its target."""
    leak, limit = decode_leakage(text), DECODE_LEAKAGE_MAX_NW
    figure = "decode leakage at ss"
    why = listing_problem(figure, leak > limit, f"{leak:.3f} nW against {limit:g} nW", table)
    target = [r["target"] for r in table if r["figure"].startswith(figure)]
    if not why and target and not re.match(rf"<= {re.escape(f'{limit:g}')} nW\b", target[0]):
        why = f"{figure}: docs/unmet.md's target {target[0]!r} is not <= {limit:g} nW"
    return why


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
