"""The specification (docs/specification.md) against what the library uses: the SDC of the block
flow, the Liberty conventions (thresholds, derate, max transition, the max_capacitance rule) in
the code and in every committed Liberty, each corner (model section, VDD, temperature) and the
wire RC it is timed with in the block flow and the ORFS platform, the device lengths, and the
limit of every check. Each compared row has a case just past it, one row at a time, that must
fail: in the value the code uses and in the specification itself. A wrong kit name is refused."""
import re
import subprocess

import pytest

from wardrow import ROOT, unmet
from wardrow import spec as spec_file
from wardrow.char import integrity, liberty, logic, nldm, qor, recheck, schmitt, seqbench, seqcheck, sizing
from wardrow.flow import applied, blocks, run
from wardrow.rules import Rules
from wardrow.xcheck import verdict

SPEC = spec_file.SPEC
# the reference documents' file names, where they are (a row cites a document by its title)
REFERENCE_FILES = sorted(p.name for p in (ROOT.parent / "shared" / "seeds").glob("*.md"))
# rows a test cannot compare with what the code uses, and why
NOT_COMPARED = {"clock frequency": "the source of the clock period, which is compared",
                "CI time": "a measured time: docs/unmet.md holds its row while it is missed, and wardrow.unmet "
                           "holds that row's target to this one",
                "characterization time": "as CI time"}


def read_spec(text):
    return spec_file.read(text)


def _lib_headers(attr):
    """{value} of a library attribute over every committed Liberty."""
    return {m for p in sorted((ROOT / "lib").glob("wr33_*.lib"))
            for m in re.findall(rf"^\s*{attr} : ([^;]+?) ;", p.read_text(), re.M)}


def _one(values, name):
    """The one value of a set read in several places (a second one is a disagreement)."""
    assert len(values) == 1, f"{name}: the library uses several values {sorted(values)}"
    return next(iter(values))


def _platform_rcx():
    m = re.search(r"^export RCX_RULES = \S*/([^/\s]+)$", (ROOT / "platform" / "config.mk").read_text(), re.M)
    return m.group(1)


def _sdc(cmd):
    m = re.search(rf"^{cmd} (\S+)", (ROOT / "flow" / "block.sdc").read_text(), re.M)
    return m.group(1) if m else "0"


def _derate():
    """The early and late derate every timing script of the flow and the platform sets (1.0: none)."""
    found = {float(v) for p in [*(ROOT / "flow").glob("*.tcl"), ROOT / "flow" / "block.sdc", *(ROOT / "platform").glob("*")]
             if p.is_file() for v in re.findall(r"set_timing_derate\s+(?:-\w+\s+)*([\d.]+)", p.read_text())}
    return _one(found or {1.0}, "timing derate")


def used():
    """{specification row: the value the library uses}, read from the code, the flow's files and
    the committed Liberty."""
    r, b = Rules(), blocks.Block("spec", "spec", [])
    named = [blocks.demo(), blocks.counter(), blocks.util_block()]
    out = {"clock period": blocks.PERIOD,
           "supply minimum": min(v for _, v, _ in liberty.CORNERS.values()),
           "supply nominal": liberty.CORNERS["tt_3p30v_27c"][1],
           "supply maximum": max(v for _, v, _ in liberty.CORNERS.values()),
           "temperature minimum": min(t for _, _, t in liberty.CORNERS.values()),
           "temperature maximum": max(t for _, _, t in liberty.CORNERS.values()),
           "sdc clock port": _one({x.clock for x in named if x.clock}, "clock port"),
           "sdc input transition": _one({x.input_tran for x in named + [b]}, "input transition"),
           "sdc output load": _one({x.load for x in named + [b]}, "output load"),
           "sdc input and output delay": _one({_sdc("set_input_delay"), _sdc("set_output_delay")}, "I/O delay"),
           "sdc clock uncertainty": _sdc("set_clock_uncertainty"),
           "sdc timing derate": _derate(),
           "delay threshold": _one({nldm.MID * 100} | {float(v) for a in ("input", "output") for e in ("rise", "fall")
                                    for v in _lib_headers(f"{a}_threshold_pct_{e}")}, "delay threshold"),
           "slew lower threshold": _one({nldm.LO * 100} | {float(v) for e in ("rise", "fall")
                                         for v in _lib_headers(f"slew_lower_threshold_pct_{e}")}, "slew lower"),
           "slew upper threshold": _one({nldm.HI * 100} | {float(v) for e in ("rise", "fall")
                                         for v in _lib_headers(f"slew_upper_threshold_pct_{e}")}, "slew upper"),
           "slew derate": _one({float(v) for v in _lib_headers("slew_derate_from_library")}, "slew derate"),
           "max transition": _one({max(nldm.SLEWS_NS)} | {float(v) for v in _lib_headers("default_max_transition")},
                                  "max transition"),
           "max capacitance rule": max(nldm.SLEWS_NS),
           "NMOS length": r.param("ln_default", float), "PMOS length": r.param("lp_default", float),
           "tie length": _one({r.param("ln_tie", float), r.param("lp_tie", float)}, "tie length"),
           "LVS device size step": r["grid"]}
    for c, (section, vdd, temp) in liberty.CORNERS.items():
        out.update({f"{c} model section": f"mos_{section}", f"{c} VDD": vdd, f"{c} temperature": temp})
    for c in run.STA_CORNERS:
        out[f"{c} wire RC"] = run.RCX_RULES[c]
    out["ss_2p97v_125c wire RC"] = _one({run.RCX_RULES[run.CORNER], _platform_rcx()}, "slow-corner wire RC")
    out.update(limits())
    return out


def limits():
    """{specification row: value} of the limits of the checks."""
    targets = {label: lim for label, _, _, lim in qor.TARGETS}
    return {"recheck tolerance": recheck.TOL, "xcheck tolerance": verdict.TOL,
            "xcheck default bound low": verdict.BOUND[0], "xcheck default bound high": verdict.BOUND[1],
            "integrity tolerance": _one({integrity.REL, seqcheck.REL}, "integrity tolerance"),
            "applied constraint precision": applied.REL_SDC, "applied wire capacitance precision": applied.REL_WIRE,
            "settling": nldm.SETTLE, "flop pushout": seqbench.PUSHOUT, "flop glitch": seqbench.GLITCH,
            "flop resolution": seqbench.RESOLUTION, "Schmitt VT+ max": schmitt.VT_HIGH_MAX,
            "Schmitt VT- min": schmitt.VT_LOW_MIN, "Schmitt hysteresis min": schmitt.HYST_MIN,
            "Schmitt rail low": schmitt.RAIL_LOW, "Schmitt rail high": schmitt.RAIL_HIGH,
            "logic margin": logic.MARGIN, "tie load": logic.TIE_LOAD, "rail leakage max": logic.RAIL_LEAK_MAX,
            "inverter balance": sizing.BALANCE_MAX, "stack gain tolerance": sizing.GAIN_TOLERANCE,
            "QoR delay 50 fF": targets["ss delay 50 fF"], "QoR delay 10 fF": targets["ss delay 10 fF"],
            "QoR leakage": targets["worst-state leakage ss 125 C"], "QoR area": targets["area"],
            "drive-1 transition": qor.TRANS_LIMIT_PS[2],
            "decode leakage": unmet.DECODE_LEAKAGE_MAX_NW,
            "Python lowest": _make_var("PYTHON_LOWEST"), "Python highest": _make_var("PYTHON_HIGHEST")}


def _make_var(name):
    return re.search(rf"^{name} := (\S+)$", (ROOT / "Makefile").read_text(), re.M).group(1)


def problems(spec, values):
    """['row: specified X, used Y'] of every row whose value the library uses differently; a row
    neither compared nor in NOT_COMPARED, or a compared value with no row, is a problem too."""
    out = []
    for name, row in spec.items():
        if name in NOT_COMPARED:
            continue
        if name not in values:
            out.append(f"{name}: specified, but nothing compares it")
            continue
        want, got = row["value"], values[name]
        same = (isinstance(got, str) and want == got) or \
            (not isinstance(got, str) and abs(float(want) - got) <= 1e-12 * max(abs(got), 1e-30))
        if not same:
            out.append(f"{name}: specified {want}, used {got}")
    out += [f"{name}: used, but not specified" for name in values if name not in spec]
    return out


@pytest.fixture(scope="module")
def spec():
    return read_spec(SPEC.read_text())


@pytest.fixture(scope="module")
def values():
    return used()


def test_spec_rows_cite_their_source(spec):
    """Every row cites a title and section, or is a choice naming the page that says why; a
    reference document by its title, never its file name."""
    assert len(spec) >= 60
    for name, row in spec.items():
        src = row["source"]
        assert src and ("section" in src or src.startswith("choice:") or src in spec or src.startswith("as ")), name
        assert not any(f in src for f in REFERENCE_FILES), name


def test_library_uses_the_specified_values(spec, values):
    assert problems(spec, values) == []


def test_each_value_just_past_the_spec_fails(spec, values, planted):
    """For every compared row, the library's value moved just past the specified one (a number
    by one part in a million, a word by a letter) is the one problem; so is the specification's
    value moved in its own file."""
    wrong = []
    for name, got in values.items():
        moved = got + "x" if isinstance(got, str) else (got * (1 + 1e-6) if got else 1e-9)
        found = problems(spec, dict(values, **{name: moved}))
        if len(found) != 1 or not found[0].startswith(f"{name}:"):
            wrong.append(f"{name}: {found}")
        row = dict(spec[name], value=str(moved))
        found = problems(dict(spec, **{name: row}), values)
        if len(found) != 1 or not found[0].startswith(f"{name}:"):
            wrong.append(f"{name} (in the specification): {found}")
    assert planted(f"each of {len(values)} specified values moved just past", "specification comparison",
                   not wrong), wrong


def test_comparison_sees_each_place_a_value_lives():
    """A value the library reads in several places (the thresholds in the code and in every
    committed Liberty, the slow corner's RC in the flow and the platform) is one value: a second
    one is refused, not averaged."""
    with pytest.raises(AssertionError, match="several values"):
        _one({0.5, 0.50001}, "delay threshold")


def test_wrong_kit_name_refused_in_one_line(tmp_path):
    """`make PDK=nokit <target>` stops before any work with one line naming the kit it is built for."""
    for target in ("lib", "test"):
        p = subprocess.run(["make", "-C", str(ROOT), "PDK=nokit", target], capture_output=True, text=True,
                           env={"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)})
        lines = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip() and "Entering" not in ln
                 and "Leaving" not in ln]
        assert p.returncode != 0 and len(lines) == 1, lines
        assert "PDK=nokit: wardrow is built for PDK=ihp-sg13g2 only" in lines[0], lines
