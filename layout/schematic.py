import ast
import operator
from pathlib import Path

MODELS = {
    "sky130_fd_pr__nfet_01v8": "mos",
    "sky130_fd_pr__nfet_01v8_lvt": "mos",
    "sky130_fd_pr__pfet_01v8": "mos",
    "sky130_fd_pr__res_high_po": "resistor",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}
TERMINALS = {"mos": 4, "resistor": 3, "mim": 2}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class SchematicError(ValueError):
    pass


def number(text):
    """A parameter value such as 2.85, {0.29*100} or '2*12+0.58'; names and suffixes are refused."""
    text = text.strip().strip("{}'\"")

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise SchematicError(f"cannot read {text!r} as a number")

    try:
        return value(ast.parse(text, mode="eval").body)
    except SyntaxError:
        raise SchematicError(f"cannot read {text!r} as a number") from None


def lines_of(text):
    """Lines with comments dropped and '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SchematicError("a continuation line comes first")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def read_subcircuit(text, name):
    """The ports of subcircuit name and its devices, each with its model, nets and sizes in um."""
    ports, devices, inside, closed = None, [], False, False
    for line in lines_of(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if len(words) > 1 and words[1].lower() == name.lower():
                ports = [word.lower() for word in words[2:] if "=" not in word]
                inside = True
            continue
        if not inside:
            continue
        if first == ".ends":
            inside, closed = False, True
            continue
        if not first.startswith("x"):
            raise SchematicError(f"{words[0]}: only kit devices are drawn, not {line!r}")
        positional = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        model = positional[-1].lower() if positional else ""
        if model not in MODELS:
            raise SchematicError(f"{words[0]}: no drawing for model {model!r}")
        kind = MODELS[model]
        nets = [net.lower() for net in positional[:-1]]
        if len(nets) != TERMINALS[kind]:
            raise SchematicError(f"{words[0]}: {len(nets)} terminals for a {kind}")
        if "m" in params or "mult" in params:
            raise SchematicError(f"{words[0]}: m is not drawn, repeat the instance instead")
        device = {"name": words[0].lower(), "model": model, "kind": kind, "nets": nets, "nf": 1}
        for key in ("w", "l", "nf"):
            if key in params:
                device[key] = number(params[key])
        if "w" not in device or "l" not in device:
            raise SchematicError(f"{words[0]}: w and l are needed")
        if device["nf"] != int(device["nf"]) or device["nf"] < 1:
            raise SchematicError(f"{words[0]}: nf must be a whole number")
        devices.append(device)
    if ports is None:
        raise SchematicError(f"no subcircuit {name}")
    if not closed:
        raise SchematicError(f"subcircuit {name} has no .ends")
    if not devices:
        raise SchematicError(f"subcircuit {name} has no devices")
    return ports, devices


def read_file(path, name):
    return read_subcircuit(Path(path).read_text(), name)
