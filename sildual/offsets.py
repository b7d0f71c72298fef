import hashlib
import math
import re
from functools import cache
from pathlib import Path
from statistics import NormalDist

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# Threshold sigma of a one-fin device, sized so that the comparators of the mismatch bench's fixed seeds show
# 11 mV of raw offset sigma at the typical corner. A device of n fins gets sigma1 / sqrt(n). It rose as the
# preamp's devices grew fourfold, twofold and then two and a half times, which alone would have cut their offset.
SIGMA1 = 0.01306

COMPARATORS = ("s0", "s1", "u0", "u1", "l0", "l1")
CLOCK = "ck"


class CircuitError(Exception):
    pass


def _subcircuits(text, source):
    cells = {}
    name = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise CircuitError(f"{source}, line {number}: .subckt inside {name}")
            name = words[1].lower()
            cells[name] = []
        elif head == ".ends":
            if name is None:
                raise CircuitError(f"{source}, line {number}: .ends outside a subcircuit")
            name = None
        elif name is not None:
            cells[name].append((number, words))
    if name is not None:
        raise CircuitError(f"{source}: subcircuit {name} never ends")
    return cells


@cache
def _library():
    cells = {}
    for file in ("comparator.sp", "preamp.sp", "latch.sp"):
        path = CIRCUITS / file
        if not path.is_file():
            raise CircuitError(f"{path} missing")
        cells |= _subcircuits(path.read_text(), path)
    return cells


def _nfin(words, source):
    for word in words:
        found = re.fullmatch(r"nfin\s*=\s*(\d+)", word, re.IGNORECASE)
        if found:
            return int(found.group(1))
    raise CircuitError(f"{source}: device {words[0]} has no literal nfin")


def devices(cell):
    """Every transistor inside cell as {instance path: nfin}, paths in ngspice's lower case."""
    cells = _library()
    if cell not in cells:
        raise CircuitError(f"no subcircuit {cell} in {CIRCUITS}")
    found = {}
    for number, words in cells[cell]:
        head = words[0].lower()
        if head.startswith("n"):
            found[head] = _nfin(words, f"{cell}, line {number}")
        elif head.startswith("x"):
            child = [word for word in words[1:] if "=" not in word][-1].lower()
            for path, nfin in devices(child).items():
                found[f"{head}.{path}"] = nfin
    return found


def cell_of(comparator):
    if comparator == CLOCK:
        return "preamp"
    if comparator in COMPARATORS:
        return "comparator"
    raise ValueError(f"unknown comparator {comparator!r}")


def normal(seed, comparator, path):
    """A standard normal number fixed by seed, comparator name and device path alone."""
    digest = hashlib.sha256(f"sildual/{seed}/{comparator}/{path}".encode()).digest()
    u = (int.from_bytes(digest[:8], "big") + 0.5) / 2**64
    return NormalDist().inv_cdf(u)


def shifts(seed, comparator):
    """Threshold shift of every transistor of a comparator, volts, positive raising |Vt|."""
    if not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be a whole number, not {seed!r}")
    return {path: SIGMA1 / math.sqrt(nfin) * normal(seed, comparator, path)
            for path, nfin in devices(cell_of(comparator)).items()}


def format_lines(shifts_by_path, prefix):
    # BSIM-CMG's delvtrand acts as a gate overdrive: +20 mV gives a 2-fin nmos_lvt and pmos_lvt exactly the
    # current of 20 mV more |Vgs|, so it lowers |Vt| and each shift goes in with its sign turned.
    return [f"alter @n.{prefix}.{path}[delvtrand]={-value:.6e}" for path, value in shifts_by_path.items()]


def alter_lines(seed, comparator, prefix, within=""):
    """ngspice alter lines for a comparator whose instance path is prefix.

    With within (for example "xpre"), only the devices under that instance go in, and prefix is that
    instance's own path, as in a deck that holds the preamp alone.
    """
    selected = shifts(seed, comparator)
    if within:
        head = within.lower() + "."
        selected = {path[len(head):]: value for path, value in selected.items() if path.startswith(head)}
        if not selected:
            raise CircuitError(f"{comparator} has no devices under {within}")
    return format_lines(selected, prefix.lower())
