# ==============================================================================
# simulate.py  Bench decks at the corner that sign-off gives
# ==============================================================================
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ginslice import MeasureError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

# The kit's libraries that have mismatch sections, and so are swapped to
# them for a draw; the diode library has none.
MISMATCH_LIBRARIES = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")

# Failed gmin and source steps and their singular-matrix warnings are
# passed over: ngspice goes on to the transient operating point.
ERROR_LINE = re.compile(r"(?im)^(error.*|.*simulation\(s\) aborted.*|.*timestep too small.*|"
                        r".*no such vector.*|.*transient op failed.*)$")


@dataclass
class Corner:
    """The header, the cell netlist and the folder that sign-off gives a command."""
    name: str
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment(environment=os.environ):
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not environment.get(key)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: the model runs as a sign-off command bench")
    corner = Corner(environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_HEADER"]),
                    Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise MeasureError(f"{path} missing")
    return corner


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def compose(bench, header, netlist, extra=(), parameters=None):
    """The bench deck with the corner's header and cells, its includes made absolute.

    Each of parameters replaces the value of a .param that the deck sets.
    """
    source = BENCHES / bench
    if not source.is_file():
        raise MeasureError(f"bench deck {source} missing")
    title, *body = source.read_text().splitlines()
    own = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))

    def absolute(match):
        path = Path(match[2].strip("'\""))
        return f"{match[1]}{path if path.is_absolute() else (source.parent / path).resolve()}"

    def cell_copy(line):
        match = re.match(r"(?i)^\.include\s+\S*cells/(\w+)\.sp\s*$", line)
        return bool(match) and match[1] in own

    # The deck's own copies of the cells give way to the corner's netlist.
    body = [re.sub(r"(?i)^(\.include\s+)(\S+)\s*$", absolute, line)
            for line in body if not cell_copy(line)]
    for name, value in (parameters or {}).items():
        pattern = rf"(?i)^(\.param\b.*\b{name}\s*=\s*)[^\s{{}}]+"
        changed = [re.sub(pattern, rf"\g<1>{value:.6g}", line) for line in body]
        if changed == body:
            raise MeasureError(f"{bench} sets no .param {name}")
        body = changed

    includes = [f".include {path}" for path in (header, netlist, *extra)]
    return "\n".join([title, *includes, *body]) + "\n"


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and its own seed."""
    text, swapped = header_text, 0
    for library in MISMATCH_LIBRARIES:
        text, count = re.subn(rf"(?m)^(\.lib\s+\S*/{library}\.lib\s+\w+?)(?:_mismatch)?\s*$",
                              r"\1_mismatch", text)
        swapped += count
    if swapped != len(MISMATCH_LIBRARIES):
        raise MeasureError(f"header names {swapped} of the {len(MISMATCH_LIBRARIES)} kit libraries "
                           "that have mismatch sections")
    text, count = re.subn(r"(?m)^(\.option\s.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise MeasureError("header has no .option seed")
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(bench, folder, header, netlist, extra=(), parameters=None):
    """Run one bench deck in its own folder; the log text, or MeasureError."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(compose(bench, header, netlist, extra, parameters))
    log = folder / "run.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{folder.name}: ngspice exited with {done.returncode} ({log})")
    error = ERROR_LINE.search(text)
    if error:
        raise MeasureError(f"{folder.name}: ngspice reported '{error[0].strip()}' ({log})")
    return text


def printed(text, name):
    """A value that a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None


# ------------------------------------------------------------------------------
# Operating point as a starting guess
# ------------------------------------------------------------------------------
def node_voltages(path):
    """Node voltages of an operating point written by 'write' as ASCII raw."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path.name}: not an ASCII raw file") from None

    variables = [line.split() for line in lines[start:start + count]]
    values = " ".join(lines[values_at:]).split()[1:]
    if len(values) != count or any(len(variable) < 3 for variable in variables):
        raise MeasureError(f"{path.name}: {len(values)} values for {count} variables")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): float(value)
            for (_, name, kind, *_), value in zip(variables, values)
            if kind == "voltage" and "#" not in name}


def nodeset(voltages):
    """A .nodeset deck fragment that starts the solver at these voltages."""
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(voltages.items()))


# ------------------------------------------------------------------------------
# Wiring read from the extracted netlist
# ------------------------------------------------------------------------------
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word, where):
    """A SPICE value with its scale letter, 10f or 1e-14."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         word.lower())
    if not match:
        raise MeasureError(f"{where}: unreadable value")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def cell_body(netlist_text, cell):
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not body:
        raise MeasureError(f"netlist has no cell {cell}")
    return body[0]


def extracted(netlist_text, cell):
    """Whether the cell comes with wire capacitors, as an extracted netlist does."""
    return bool(re.search(r"(?im)^c\S*\s", cell_body(netlist_text, cell)))


def net_capacitance(netlist_text, cell, net):
    """Sum of the capacitors that touch net in cell, coupling ones counted to ground."""
    total, found = 0.0, False
    for line in cell_body(netlist_text, cell).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and net in words[1:3]:
            total += spice_number(words[3], f"{cell}: capacitor '{line.strip()}'")
            found = True
    if not found:
        raise MeasureError(f"{cell} has no capacitor on net {net}: not an extracted netlist")
    return total
