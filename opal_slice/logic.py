"""Cell functions of the cell table: parsed, evaluated and written as Liberty and Verilog."""
import itertools
import re
from dataclasses import dataclass

Z = "z"


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    op: str            # var, const, not, and, or, xor, mux
    args: tuple = ()
    name: str = ""     # var name, or const value "0", "1", "z"


TOKEN = re.compile(r"\s*(1'b[01zZ]|[A-Za-z_][A-Za-z0-9_]*|[!~&|^?:()])")


def _tokens(text):
    pos, out = 0, []
    text = text.strip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LogicError(f"cannot read {text[pos:]!r} in {text!r}")
        out.append(m.group(1))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return out


class _Parser:
    # precedence, loosest first: ?:, |, ^, &, unary
    def __init__(self, text):
        self.text, self.tokens, self.k = text, _tokens(text), 0

    def peek(self):
        return self.tokens[self.k] if self.k < len(self.tokens) else None

    def take(self, want=None):
        tok = self.peek()
        if tok is None or (want is not None and tok != want):
            raise LogicError(f"expected {want or 'a term'} in {self.text!r}")
        self.k += 1
        return tok

    def parse(self):
        node = self.ternary()
        if self.peek() is not None:
            raise LogicError(f"unexpected {self.peek()!r} in {self.text!r}")
        return node

    def ternary(self):
        cond = self.binary(0)
        if self.peek() == "?":
            self.take("?")
            high = self.ternary()
            self.take(":")
            low = self.ternary()
            return Node("mux", (cond, high, low))
        return cond

    LEVELS = (("|", "or"), ("^", "xor"), ("&", "and"))

    def binary(self, level):
        if level == len(self.LEVELS):
            return self.unary()
        symbol, op = self.LEVELS[level]
        node = self.binary(level + 1)
        while self.peek() == symbol:
            self.take(symbol)
            node = Node(op, (node, self.binary(level + 1)))
        return node

    def unary(self):
        tok = self.take()
        if tok in ("!", "~"):
            return Node("not", (self.unary(),))
        if tok == "(":
            node = self.ternary()
            self.take(")")
            return node
        if tok.startswith("1'b"):
            return Node("const", name=tok[-1].lower())
        if re.match(r"[A-Za-z_]", tok):
            return Node("var", name=tok)
        raise LogicError(f"unexpected {tok!r} in {self.text!r}")


def parse(text):
    return _Parser(text).parse()


def outputs(function):
    """{output: (verilog text, Node)} from a cell-table function such as 'Y = S ? A1 : A0'."""
    result = {}
    for part in function.split(";"):
        if not part.strip():
            continue
        if "=" not in part:
            raise LogicError(f"no '=' in {part!r}")
        name, expr = part.split("=", 1)
        name = name.strip()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise LogicError(f"output name {name!r} not understood")
        result[name] = (expr.strip(), parse(expr))
    if not result:
        raise LogicError(f"no output in {function!r}")
    return result


def variables(node):
    if node.op == "var":
        return {node.name}
    found = set()
    for arg in node.args:
        found |= variables(arg)
    return found


def evaluate(node, env):
    """0, 1 or Z for the inputs in env (names to 0 or 1)."""
    op = node.op
    if op == "var":
        if node.name not in env:
            raise LogicError(f"no value for input {node.name}")
        return env[node.name]
    if op == "const":
        return Z if node.name == "z" else int(node.name)
    if op == "mux":
        cond = evaluate(node.args[0], env)
        if cond == Z:
            raise LogicError("a select of Z")
        return evaluate(node.args[1] if cond else node.args[2], env)
    values = [evaluate(arg, env) for arg in node.args]
    if Z in values:
        raise LogicError(f"a Z inside {op}")
    if op == "not":
        return 1 - values[0]
    if op == "and":
        return values[0] & values[1]
    if op == "or":
        return values[0] | values[1]
    if op == "xor":
        return values[0] ^ values[1]
    raise LogicError(f"unknown operation {op}")


def vectors(names):
    """Every assignment of 0 and 1 to names, in counting order with the first name slowest."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def when(env):
    """A Liberty when condition for an assignment, such as '!A0&A1'."""
    return "&".join(name if value else f"!{name}" for name, value in env.items())


def verilog_condition(env):
    """The same condition in Verilog, for specify paths and sdf_cond."""
    return " && ".join(f"{name} == 1'b{value}" for name, value in env.items())


def liberty(node):
    """The function of a node in Liberty's syntax; a Z branch is left to three_state()."""
    op = node.op
    if op == "var":
        return node.name
    if op == "const":
        if node.name == "z":
            raise LogicError("Z has no Liberty function: use three_state()")
        return node.name
    if op == "not":
        return f"!{_term(node.args[0])}"
    if op == "mux":
        cond, high, low = node.args
        if high.op == "const" and high.name == "z":
            return liberty(low)
        if low.op == "const" and low.name == "z":
            return liberty(high)
        c = _term(cond)
        return f"({c}&{_term(high)})|(!{c}&{_term(low)})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"{_term(node.args[0])}{symbol}{_term(node.args[1])}"


def _term(node):
    """A node's Liberty text, in parentheses unless it is a name, a constant or a negated name."""
    text = liberty(node)
    simple = node.op in ("var", "const") or (node.op == "not" and node.args[0].op == "var")
    return text if simple else f"({text})"


def three_state(node):
    """The Liberty three_state condition (true when the output floats), or '' for none."""
    if node.op == "mux":
        cond, high, low = node.args
        if high.op == "const" and high.name == "z":
            return liberty(cond)
        if low.op == "const" and low.name == "z":
            return f"!{_term(cond)}"
    return ""


def roles(node):
    """(data inputs, enable inputs) of an output: an enable input is one whose state selects
    1'bz, a data input one that the driven branches read."""
    branches = node.args[1:] if node.op == "mux" else ()
    if not any(b.op == "const" and b.name == Z for b in branches):
        return variables(node), set()
    enables = variables(node.args[0])
    data = set().union(*(variables(b) for b in branches))
    if enables & data:
        raise LogicError(f"{', '.join(sorted(enables & data))} both enables and drives an output")
    return data, enables
