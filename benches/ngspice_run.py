# =============================================================================
# ngspice_run.py: shared plumbing of the command benches
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "sram16x16.spice"
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PROJECT_NETLISTS = ["spice/sram_rows.spice", "build/netlist/*.spice", "build/ctrl/sram_ctrl.spice"]


# Lines of ngspice's output that void a run
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"could not find|undefined parameter|no such vector|measure.*failed", re.I | re.M)


class BenchError(Exception):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    path = Path(value)
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise BenchError(f"{name} names no file: {path}")
    return path


def corner_environment():
    """Header, netlist, run folder and supply that signoff gives a command bench."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not a number; run the bench through signoff") from None
    return header, netlist, folder, vdd


def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def file_subcircuits(path, seen=()):
    """Subcircuits that a file defines, its own .include files read in."""
    text = path.read_text()
    names = defined_subcircuits(text)
    for name in re.findall(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", text):
        other = (path.parent / name).resolve()
        if other.is_file() and other not in seen:
            names |= file_subcircuits(other, (*seen, path.resolve()))
    return names


def project_includes(netlist_text, wanted, extra=()):
    """Project netlists that define the wanted subcircuits the signoff netlist lacks."""
    have = defined_subcircuits(netlist_text)
    lines = []
    paths = [*extra] + [path for pattern in PROJECT_NETLISTS for path in sorted(ROOT.glob(pattern))]
    for path in paths:
        names = file_subcircuits(path)
        if not names or names & have:
            continue
        lines.append(f'.include "{path}"')
        have |= names
    if missing := [name for name in wanted if name.lower() not in have]:
        raise BenchError(f"no netlist defines {', '.join(missing)}; run make first")
    return lines


def cell_joiner(netlist_text):
    """How a bench names a node inside a column's bitcell: '.' in the schematic, '_' in a flat extraction.

    signoff's extraction is flat and names x1/n as x1_n, so the node q of the
    cell xcell0 is xcell0.q in the schematic column and xcell0_q in the
    extracted one.
    """
    if re.search(r"(?im)^\s*xcell0\s", netlist_text):
        return "."
    if re.search(r"(?i)\bxcell0_q\b", netlist_text):
        return "_"
    raise BenchError("the column netlist has neither a cell instance xcell0 nor a node xcell0_q")


# A capacitor line of an extracted netlist: name, two nodes and a plain value
CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)\s*$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitor(line):
    """((node, node), farads) of one capacitor line, nodes in lower case."""
    match = CAPACITOR.match(line.strip())
    if not match:
        raise BenchError(f"unreadable capacitor line {line.strip()!r}")
    return (match[2].lower(), match[3].lower()), float(match[4]) * SCALE[match[5].lower()]


def scaled_netlist(netlist, folder):
    """A copy of the column netlist in folder whose capacitors follow the kit's capacitor corner.

    signoff extracts the drawn column once, at no corner, while the kit's
    cparasitic wire loads scale with cap_cpara (1.1 at wcs, 0.9 at bcs).
    Each extracted capacitor is multiplied by the same parameter, so the
    drawn and the estimated wiring move together.
    """
    if not Path(netlist).is_file():
        raise BenchError(f"no column netlist {netlist}")
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.strip()[:1].lower() != "c":
            lines.append(line)
            continue
        (first, second), value = capacitor(line)
        lines.append(f"{line.split()[0]} {first} {second} {{{value:.6g}*cap_cpara}}")
    copy = Path(folder) / "column_scaled.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


# A transistor line: name, drain, gate, source, bulk and model
TRANSISTOR = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_(?:lv|hv)_[np]mos\b", re.I)


def idle_free(text):
    """The netlist text without the transistors whose four terminals are one node.

    Such a device (a tied-off dummy) has no voltage across any of its
    junctions or its channel, so it carries no current and holds no charge
    that can move, and ngspice would only evaluate it at every iteration.
    The lines that continue a dropped device go with it.
    """
    lines, dropping = [], False
    for line in text.splitlines():
        if dropping and line.lstrip().startswith("+"):
            continue
        match = TRANSISTOR.match(line)
        dropping = bool(match) and len({node.lower() for node in match.groups()}) == 1
        if not dropping:
            lines.append(line)
    return "\n".join(lines) + "\n"


def idle_free_copy(path, folder):
    """The netlist file itself where it has no idle transistor, else a copy in folder without them.

    A copy cannot keep an .include by a relative path, so such a file with an
    idle transistor is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    text = path.read_text()
    kept = idle_free(text)
    if kept == text.rstrip("\n") + "\n":
        return path
    if re.search(r"(?im)^\s*\.include\b", text):
        raise BenchError(f"{path} includes other files and holds idle transistors")
    copy = Path(folder) / f"idle_free_{path.name}"
    copy.write_text(kept)
    return copy


def run(deck_text, folder, name, minutes=30):
    """Run one deck in batch mode on one thread; any ngspice error stops the bench."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {deck}") from None
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines() if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    return log
