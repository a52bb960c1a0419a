# ==========================================================================
# netlist.py  element values read from hand-written SPICE
# ==========================================================================
"""Parameters and two-terminal elements of one subcircuit.

Values may carry SPICE suffixes or be brace expressions over the
subcircuit's .param names, which are evaluated with arithmetic only.
"""

import ast
import math
import operator
import re
from pathlib import Path

from measurement.spice import logical_lines  # noqa: F401

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text):
    """A SPICE number such as 270p, 1.5meg or 28e9."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(text, parameters):
    """A plain value or a brace expression, with the given parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise ValueError(f"{text}: unknown parameter {node.id}")
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"{text}: only arithmetic is allowed")

    try:
        tree = ast.parse(text[1:-1].strip(), mode="eval")
    except SyntaxError as error:
        raise ValueError(f"{text}: {error.msg}") from None
    value = walk(tree)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not finite")
    return value


def read_subckt(path, name):
    """Parameters and elements (name, nodes, value) of subcircuit name.

    Elements are the two-terminal R, L and C and the couplings K, whose
    "nodes" are the two inductors they couple.
    """
    path = Path(path)
    parameters, elements, inside, found = {}, [], False, False
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = tokens[1].lower() == name.lower()
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head == ".param":
            assignments = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):])
            if not assignments:
                raise ValueError(f"{path}: empty .param line")
            for key, value in assignments:
                parameters[key.lower()] = evaluate(value, parameters)
        elif head[0] in "rlck":
            if len(tokens) != 4:
                raise ValueError(f"{path}: {tokens[0]} must have two nodes and one value")
            elements.append((head, tokens[1].lower(), tokens[2].lower(), tokens[3]))
    if not found:
        raise ValueError(f"{path} holds no subcircuit {name}")
    return parameters, [(element, (first, second), evaluate(value, parameters))
                        for element, first, second, value in elements]


def subckt_pins(path, name):
    """Pin names of subcircuit name, in order."""
    path = Path(path)
    for line in logical_lines(path.read_text()):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name.lower():
            pins = [token for token in tokens[2:] if "=" not in token]
            if not pins:
                raise ValueError(f"{path}: subcircuit {name} has no pins")
            return pins
    raise ValueError(f"{path} holds no subcircuit {name}")


def instance_nets(path, instance, subckt):
    """Nets that instance (of subckt) joins, in pin order."""
    path = Path(path)
    for line in logical_lines(path.read_text()):
        tokens = line.lower().split()
        if tokens[0] == instance.lower():
            if tokens[-1] != subckt.lower():
                raise ValueError(f"{path}: {instance} is not an instance of {subckt}")
            return tokens[1:-1]
    raise ValueError(f"{path} holds no instance {instance}")

