import re
import tomllib
from pathlib import Path

from sildual import measure

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sildual.limits.toml"
# the corner's supply goes in beside the passives, so a cell that ever reads vdd reads its own die's
PARAMETERS = ("vdd", "rscale", "cscale", "cwire")
CARD = re.compile(r"7nm_(TT|SS|FF)\.pm$", re.IGNORECASE)
EXPRESSION = re.compile(r"\{[^{}]*\}")
COMMENT = re.compile(r"\s[$;]")


def corner(name, limits=LIMITS):
    """Process, supply, temperature and passives of a [[corner]] of the limits file."""
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"dies: can't read corners from {limits}: {error}") from None
    found = [entry for entry in corners if entry.get("name") == name]
    if len(found) != 1:
        raise measure.MeasureError(f"dies: {len(found)} corners named {name!r} in {limits}, expected one")
    entry, params = found[0], found[0].get("params", {})
    try:
        values = {"vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                  **{key: float(params[key]) for key in PARAMETERS[1:]}}
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"dies: corner {name!r} lacks or garbles {error}") from None
    if entry.get("process") not in ("tt", "ss", "ff"):
        raise measure.MeasureError(f"dies: corner {name!r} has process {entry.get('process')!r}")
    return {"name": name, "process": entry["process"]} | values


def header_facts(text):
    """The deck's temperature and the kit's model card that signoff's header includes."""
    temps = re.findall(r"(?im)^\s*\.temp\s+(\S+)\s*$", text)
    cards = re.findall(r"(?im)^\s*\.include\s+(\S+)\s*$", text)
    if len(temps) != 1 or len(cards) != 1 or not CARD.search(cards[0]):
        raise measure.MeasureError(f"dies: the header has {len(temps)} .temp and {len(cards)} .include lines, "
                                   f"expected one each with a 7nm_XX.pm card")
    try:
        return float(temps[0]), Path(cards[0].strip("'\""))
    except ValueError:
        raise measure.MeasureError(f"dies: the header's temperature {temps[0]!r} is not a number") from None


def rename_card(text, suffix):
    """A kit model card with every model renamed; returns the text and the original names."""
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.(include|inc|lib|temp|param|option|options)\b", line):
            raise measure.MeasureError(f"dies: the model card holds {line.strip()!r}, which the copy can't keep")
    names = re.findall(r"(?im)^\s*\.model\s+(\S+)", text)
    if not names:
        raise measure.MeasureError("dies: the model card defines no model")
    renamed = re.sub(r"(?im)^(\s*\.model\s+)(\S+)", lambda m: m.group(1) + m.group(2) + suffix, text)
    return renamed, {name.lower() for name in names}


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise measure.MeasureError(f"dies: line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def split_comment(line):
    match = COMMENT.search(line)
    return (line, "") if match is None else (line[:match.start()], line[match.start():])


def rename_netlist(text, suffix, models, dtemp):
    """Every subcircuit, reference to one, transistor model and passive parameter renamed for a second die.

    models are the kit's model names (lower case). A transistor gains dtemp, so that it runs at the die's own
    temperature in a deck at another. Only the subcircuit a line names, the model of a transistor and names
    inside braces change, so a node that happens to share a name keeps it."""
    lines = logical_lines(text)
    defined = {line.split()[1].lower() for _, line in lines if re.match(r"(?i)\s*\.subckt\s+\S", line)}
    names = "|".join(PARAMETERS)

    def parameters(body):
        return EXPRESSION.sub(lambda m: re.sub(rf"(?i)\b({names})\b", lambda n: n.group(1) + suffix, m.group(0)),
                              body)

    out = []
    for number, line in lines:
        body, comment = split_comment(line)
        words = body.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        kind = words[0][0].upper()
        where = f"dies: line {number} ({body.strip()[:60]!r})"
        settings = next((k for k, word in enumerate(words) if "=" in word), len(words))

        if kind == ".":
            directive = words[0].lower()
            if directive == ".subckt" and len(words) >= 2:
                words[1] += suffix
            elif directive == ".ends":
                words[1:2] = [words[1] + suffix] if len(words) > 1 else []
            else:
                raise measure.MeasureError(f"{where}: {words[0]} has no place in a die's copy")
        elif kind == "X":
            if settings < 3 or words[settings - 1].lower() not in defined:
                raise measure.MeasureError(f"{where}: names no subcircuit of the copy")
            words[settings - 1] += suffix
        elif kind == "N":
            if settings != 6 or words[5].lower() not in models:
                raise measure.MeasureError(f"{where}: not four nodes and a model of the kit's card")
            if any(word.lower().startswith("dtemp=") for word in words):
                raise measure.MeasureError(f"{where}: already carries dtemp")
            words[5:6] = [words[5] + suffix, f"dtemp={dtemp:g}"]
        elif kind not in "RCL":
            raise measure.MeasureError(f"{where}: a device the die's copy does not handle")
        out.append(parameters(" ".join(words)) + comment)
    return "\n".join(out) + "\n"


def write_die(folder, header, netlist, levels, die, suffix):
    """A second die's copy of the cells and level files in folder, with its own model card, and the file's path.

    die is a corner() of the limits file; the copy's parameters are the corner's, named with the suffix."""
    folder = Path(folder)
    deck_temp, card = header_facts(Path(header).read_text())
    source = card.with_name(f"7nm_{die['process'].upper()}.pm")
    if not source.is_file():
        raise measure.MeasureError(f"dies: no model card {source} for process {die['process']}")
    card_text, models = rename_card(source.read_text(), suffix)
    card_copy = folder / f"models{suffix}.pm"
    card_copy.write_text(card_text)

    texts = []
    for path in [netlist, *levels]:
        if not Path(path).is_file():
            raise measure.MeasureError(f"dies: {path} missing")
        texts.append(Path(path).read_text())
    cells = rename_netlist("\n".join(texts), suffix, models, die["temp"] - deck_temp)
    values = " ".join(f"{name}{suffix}={die[name]:g}" for name in PARAMETERS)
    path = folder / f"die{suffix}.spice"
    path.write_text(f"* die at {die['name']} ({die['process']}, {die['vdd']:g} V, {die['temp']:g} C) in a deck at "
                    f"{deck_temp:g} C, written by sildual/dies.py\n"
                    f".include {card_copy.resolve()}\n.param {values}\n{cells}")
    return path
