import math
import os
import re
import subprocess


from measure.periods import MeasureError

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

# ngspice goes on after many failures and only says so in its log
FAILURES = ("timestep too small", "simulation interrupted", "error", "no convergence", "singular matrix",
            "aborted", "source stepping failed", "transient op failed", "iteration limit")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def write_deck(folder, deck, tag, header, netlist, root, params=None):
    """The deck model/decks/DECK.sp as the run's TAG.sp: its title, the corner's header and netlist, the
    parameters, then its body with the project's includes made absolute."""
    try:
        with open(os.path.join(DECKS, f"{deck}.sp")) as handle:
            template = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"deck {deck}: {error.strerror}") from error
    lines = [template[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.10g}" for name, value in (params or {}).items()]
    for line in template[1:]:
        match = re.match(r"\.include\s+(\S+)\s*$", line)
        if match and not os.path.isabs(match.group(1)):
            line = ".include " + os.path.join(root, match.group(1))
        lines.append(line)
    path = os.path.join(folder, f"{tag}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(folder, tag):
    """Runs TAG.sp in the folder and returns its log; raises on a failed run."""
    log = os.path.join(folder, f"{tag}.log")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if code != 0:
        raise MeasureError(f"{tag}: ngspice exited with {code} (see {log})")
    check_log(text, tag)
    return text


def check_log(text, tag):
    for line in text.splitlines():
        lowered = line.lower()
        # the kit's resistor model warns of its voltage range, and nodesets name nodes that a deck leaves out
        if lowered.startswith("osdi(debug)") or "nodeset" in lowered:
            continue
        for failure in FAILURES:
            if failure in lowered:
                raise MeasureError(f"{tag}: the simulation failed ({line.strip()})")


def printed(text):
    """{name: [values in the order printed]} from ngspice's 'name = value' lines."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"cannot read the printed line '{line.strip()}'") from error
        if not math.isfinite(value):
            raise MeasureError(f"the printed line '{line.strip()}' is not a finite number")
        values.setdefault(match.group(1).lower(), []).append(value)
    return values


def pick(values, name, count=1):
    """The printed values of a name, which must have been printed exactly `count` times."""
    found = values.get(name.lower(), [])
    if len(found) != count:
        raise MeasureError(f"'{name}' was printed {len(found)} times, not {count}")
    return found[0] if count == 1 else found

