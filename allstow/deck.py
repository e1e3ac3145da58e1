"""Reading and joining SPICE netlists for the loop decks."""

import re
from pathlib import Path


class DeckError(ValueError):
    pass


def subcircuits(text):
    """The names of the subcircuits that a netlist defines, lower case, in order."""
    return [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)]


def restore_top(text):
    """xschem comments out its top cell's .subckt and .ends lines; put them back."""
    text = re.sub(r"(?m)^\*\*\.subckt ([^\n]*(?:\n\*\+[^\n]*)*)", lambda match: ".subckt " + match[1].replace("\n*+", "\n+"), text)
    return re.sub(r"(?m)^\*\*\.ends\b", ".ends", text)


def without(text, names):
    """The netlist less the definitions of the named subcircuits and its .end card."""
    names = {name.lower() for name in names}
    kept, skipping = [], None
    for line in text.split("\n"):
        words = line.split()
        head = words[0].lower() if words else ""
        if skipping is None and head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = words[1].lower()
            continue
        if skipping is not None:
            if head == ".ends":
                skipping = None
            continue
        if head == ".end":
            continue
        kept.append(line)
    if skipping is not None:
        raise DeckError(f"subcircuit {skipping} has no .ends")
    return "\n".join(kept)


def top_netlist(path, leaves):
    """The top cell's netlist with its .subckt restored and the leaf cells taken out, since those come from elsewhere."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no netlist at {path}; run make netlists")
    text = restore_top(path.read_text())
    defined = subcircuits(text)
    if not defined:
        raise DeckError(f"{path} defines no subcircuit")
    missing = [name for name in leaves if name.lower() not in defined]
    if missing:
        raise DeckError(f"{path} does not hold the cells {', '.join(missing)}")
    return without(text, leaves)
