import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
END = re.compile(r"^\s*\.end\s*$", re.I)
PARAM = re.compile(r"^\s*\.param\b", re.I)
PHASEGEN_NETLIST = Path("build/phasegen/phasegen.sp")
ERROR = re.compile(r"^\s*error\b|\berror:|^\s*fatal\b|timestep too small|is not available|"
                   r"no such vector|simulation\(s\) aborted", re.I | re.M)


class SpiceError(Exception):
    pass


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, lower case."""
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def logical_lines(text):
    """Join continuation lines, so that a dropped card takes its '+' lines with it."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def inline(path, dropped, seen=()):
    """Lines of a deck fragment with its includes inlined and the dropped cells left out."""
    path = Path(path).resolve()
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}")

    lines, skipping = [], None
    for line in logical_lines(text):
        if skipping:
            if ENDS.match(line):
                skipping = None
            continue
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in dropped:
            skipping = match.group(1)
            continue
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(1).strip("\"'")).resolve()
            if target == (ROOT / PHASEGEN_NETLIST).resolve() or target.parts[-3:] == PHASEGEN_NETLIST.parts:
                continue
            lines.append(f"* from {target.name}")
            lines.extend(inline(target, dropped, seen + (path,)))
            continue
        lines.append(line)
    if skipping:
        raise SpiceError(f"{path}: subcircuit {skipping} has no .ends")
    return lines


def compose(deck, header, netlist, extra=()):
    """A deck of the project made to run on the sign-off header and netlist: the header and
    netlist first, the deck's own copies of the netlist's cells dropped, and the header's
    parameters repeated at the end, where they win over the deck's defaults."""
    header_text = Path(header).read_text()
    dropped = subcircuits(Path(netlist).read_text())
    body = inline(deck, dropped)
    title, body = body[0], body[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or not END.match(body[-1]):
        raise SpiceError(f"{deck} does not end with .end")
    body.pop()
    params = [line for line in header_text.splitlines() if PARAM.match(line)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *extra,
                      *params, ".end", ""])


def signoff_paths():
    """Run folder, header and netlist that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not set: {', '.join(missing)}")
    return tuple(Path(os.environ[name]) for name in names)


def write_spiceinit(folder):
    """The .spiceinit that signoff writes for a deck: one thread and the kit's OSDI models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice"
    try:
        text = (kit / ".spiceinit").read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the kit's .spiceinit: {error}")
    models = []
    for line in text.splitlines():
        if line.strip().lower().startswith("osdi"):
            name = Path(line.split(None, 1)[1].strip().strip("'\"")).name
            model = kit / "osdi" / name
            if not model.is_file():
                raise SpiceError(f"no OSDI model {model}")
            models.append(f"osdi {model}")
    if not models:
        raise SpiceError("the kit's .spiceinit loads no OSDI model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name, header, netlist, extra=(), timeout=1800):
    """Compose and run one deck in folder, and return its log. Any ngspice error fails."""
    return run_text(compose(deck, header, netlist, extra), folder, name, timeout)


def run_text(text, folder, name, timeout=1800):
    """Run a composed deck in folder, and return its log. Any ngspice error fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice ran over {timeout} s")
    output = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
    match = ERROR.search(output)
    if match:
        raise SpiceError(f"{name}: '{match.group(0).strip()}' in {name}.log")
    return output
