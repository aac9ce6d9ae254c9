# ---------------------------------------------------------------------------
#  text.py                 kit statements and expressions outside ngspice
# ---------------------------------------------------------------------------

import ast
import math
import re


# one error for the kit package
class KitError(RuntimeError):
    pass


# ===========================================================================
#  Kit text
# ===========================================================================

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}=']+)")
UNIT_DRAW = re.compile(r"agauss\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", re.I)
SWITCHED_DRAW = re.compile(r"mc_mm_switch\s*\*\s*agauss\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)", re.I)


def statements(text):
    # continuations joined, comments dropped
    result = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if result:
                result[-1] += " " + stripped[1:]
            continue
        result.append(stripped)
    return result


def assignments(statement):
    return {name.lower(): value for name, value in ASSIGNMENT.findall(statement)}


# ===========================================================================
#  Kit expressions
# ===========================================================================

_FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "log": math.log,
             "min": min, "max": max, "pow": pow}
_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}


class Scope:
    def __init__(self, raw, parent=None, fixed=None):
        self.raw = raw                  # name -> expression text
        self.parent = parent
        self.fixed = fixed or {}        # name -> value that overrides the text

    def lookup(self, name, draw, trail):
        if name in self.fixed:
            return self.fixed[name]
        if name in self.raw:
            if name in trail["stack"]:
                raise KitError(f"parameter {name} refers to itself")
            trail["stack"].append(name)
            value = evaluate(self.raw[name], self, draw, trail)
            trail["stack"].pop()
            return value
        if self.parent is not None:
            return self.parent.lookup(name, draw, trail)
        raise KitError(f"kit parameter {name} is not defined")


def evaluate(text, scope, draw, trail=None):
    # The unit draw AGAUSS(0,1.0,1) takes the value draw; any other random
    # function is refused, because its meaning would be guessed.
    trail = trail if trail is not None else {"stack": [], "draws": 0}

    # braces and quotes
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = expression.strip("'").lower()

    # unit draws
    trail["draws"] += len(UNIT_DRAW.findall(expression))
    expression = UNIT_DRAW.sub(" zevar_draw ", expression)
    if re.search(r"\b(agauss|gauss|aunif|unif|limit)\s*\(", expression):
        raise KitError(f"kit expression with an unknown random function: {text}")

    # suffixes and scope names
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])[a-z]*\b",
                        lambda match: repr(float(match.group(1)) * _SUFFIXES[match.group(2)]),
                        expression)
    expression = re.sub(r"(?<![\w.])([a-z_]\w*)\b(?!\s*\()", r"v_\1", expression)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise KitError(f"cannot read kit expression {text}") from error
    return _node_value(tree.body, scope, draw, trail)


def _node_value(node, scope, draw, trail):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        name = node.id[2:]
        if name == "zevar_draw":
            return draw
        return scope.lookup(name, draw, trail)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _node_value(node.operand, scope, draw, trail)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp):
        left = _node_value(node.left, scope, draw, trail)
        right = _node_value(node.right, scope, draw, trail)
        operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                      ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                      ast.Pow: lambda: left ** right}
        for kind, operation in operations.items():
            if isinstance(node.op, kind):
                return operation()
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
            and node.func.id in _FUNCTIONS):
        arguments = [_node_value(argument, scope, draw, trail) for argument in node.args]
        return float(_FUNCTIONS[node.func.id](*arguments))
    raise KitError(f"kit expression holds an element Zevar does not evaluate: {ast.dump(node)}")
