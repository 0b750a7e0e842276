"""Small SPICE netlist edits for testbenches that run as commands."""

import re
from pathlib import Path


def logical_lines(text):
    """Lines with '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def expand(path, drop=(), seen=None, root=None):
    """A deck's lines with its .include files read in, less the subcircuits named in drop.

    $ROOT is replaced by root, as the sign-off runner does for its own decks.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines, skipping = [], None
    text = path.read_text()
    if root is not None:
        text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
    for line in logical_lines(text):
        words = line.split()
        first = words[0].lower() if words else ""
        if skipping:
            if first == ".ends":
                skipping = None
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = words[1]
            continue
        if first.startswith(".inc") and len(words) > 1:
            target = path.parent / words[1].strip("'\"")
            if not target.is_file():
                raise FileNotFoundError(f"{path}: included file {target} is missing")
            lines += expand(target, drop, seen, root)
            continue
        lines.append(line)
    return lines


def insert_probe(text, cell, nets, suffix):
    """Cut the gate of every MOS device inside a subcircuit whose drain, gate and source are the given nets.

    nets is (drain, gate, source); drain and source may appear in either order, as extraction may give them.
    Devices are found by their nets, not their names, because an extracted layout renumbers its devices and
    may split one multi-finger device into several. The source vprobe_SUFFIX runs from the original gate net
    (x, the side that drives the devices) to the cut gates (y), and iprobe_SUFFIX feeds x. Their AC values
    are the parameters vinj_SUFFIX and iinj_SUFFIX. Returns the new text and the gate net's name.
    """
    drain, gate, source = (net.lower() for net in nets)
    lines, inside, found = logical_lines(text), False, 0
    result = []
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
        positional = [word for word in words if "=" not in word]
        if inside and first[:1] in "xm" and len(positional) >= 6 and "fet" in positional[5].lower():
            terminals = [word.lower() for word in positional[1:4]]
            if terminals[1] == gate and {terminals[0], terminals[2]} == {drain, source}:
                words[2] = f"{positional[2]}_probe_{suffix}"
                line = " ".join(words)
                found += 1
        if inside and first == ".ends":
            if found:
                result.append(f"vprobe_{suffix} {gate} {gate}_probe_{suffix} dc 0 ac {{vinj_{suffix}}}")
                result.append(f"iprobe_{suffix} 0 {gate} dc 0 ac {{iinj_{suffix}}}")
            inside = False
        result.append(line)
    if not found:
        raise ValueError(f"no MOS device in subcircuit {cell} with drain {drain}, gate {gate} and source {source}")
    return "\n".join(result) + "\n", gate


def lift_pin(text, cell, pin, parameter):
    """Put a source of value {parameter} in series with one port of a subcircuit, inside it, so that a deck can
    move the level that the cell sees on that port with alterparam while its driver stays as it is."""
    lines, lifted, result = logical_lines(text), False, []
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            if pin.lower() not in ports:
                raise ValueError(f"subcircuit {cell} has no port {pin}")
            words = [f"{word}_pin" if index > 1 and word.lower() == pin.lower() else word
                     for index, word in enumerate(words)]
            result += [" ".join(words), f"vlift_{pin} {pin} {pin}_pin dc {{{parameter}}}"]
            lifted = True
            continue
        result.append(line)
    if not lifted:
        raise ValueError(f"no subcircuit {cell}")
    return "\n".join(result) + "\n"
