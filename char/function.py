import re


class FunctionError(ValueError):
    pass


# EXPRESSION TREE

class Pin:
    def __init__(self, name):
        self.name = name

    def pins(self):
        return {self.name}

    def evaluate(self, values):
        return 1 if values[self.name] else 0

    def verilog(self):
        return self.name


class Constant:
    def __init__(self, value):
        self.value = value

    def pins(self):
        return set()

    def evaluate(self, values):
        return self.value

    def verilog(self):
        return f"1'b{self.value}"


class Not:
    def __init__(self, operand):
        self.operand = operand

    def pins(self):
        return self.operand.pins()

    def evaluate(self, values):
        return 1 - self.operand.evaluate(values)

    def verilog(self):
        inner = self.operand.verilog()
        if isinstance(self.operand, Binary):
            inner = f"({inner})"
        return f"~{inner}"


class Binary:
    OPERATIONS = {
        "&": lambda a, b: a & b,
        "|": lambda a, b: a | b,
        "^": lambda a, b: a ^ b,
    }

    def __init__(self, operator, left, right):
        self.operator = operator
        self.left = left
        self.right = right

    def pins(self):
        return self.left.pins() | self.right.pins()

    def evaluate(self, values):
        return self.OPERATIONS[self.operator](self.left.evaluate(values), self.right.evaluate(values))

    def verilog(self):
        # Liberty ranks ^ above AND and Verilog ranks it below, so a mixed
        # operand is always bracketed rather than trusting either order.
        sides = []
        for operand in (self.left, self.right):
            text = operand.verilog()
            if isinstance(operand, Binary) and operand.operator != self.operator:
                text = f"({text})"
            sides.append(text)
        return f" {self.operator} ".join(sides)


class Function:
    def __init__(self, text, tree):
        self.text = text
        self.tree = tree

    def pins(self):
        return sorted(self.tree.pins())

    def evaluate(self, values):
        missing = [name for name in self.pins() if name not in values]
        if missing:
            raise FunctionError(f"function {self.text!r}: no value for {', '.join(missing)}")
        return self.tree.evaluate(values)

    def verilog(self):
        return self.tree.verilog()

    def __repr__(self):
        return f"Function({self.text!r})"


# PARSER

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()])|(\S))")
AND = {"&", "*"}
OR = {"|", "+"}
OPERAND_START = {"!", "("}


def tokenize(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol, stray = match.groups()
        if stray:
            raise FunctionError(f"function {text!r}: unexpected character {stray!r} "
                                f"at column {match.start(4) + 1}")
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("constant", constant))
        else:
            tokens.append(("symbol", symbol))
    return tokens


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0

    def fail(self, message):
        raise FunctionError(f"function {self.text!r}: {message}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def symbol(self, *choices):
        token = self.peek()
        return token is not None and token[0] == "symbol" and token[1] in choices

    def starts_operand(self):
        token = self.peek()
        return token is not None and (token[0] != "symbol" or token[1] in OPERAND_START)

    def parse(self):
        if not self.tokens:
            self.fail("empty function")
        tree = self.disjunction()
        if self.peek() is not None:
            if self.symbol(")"):
                self.fail("unmatched ')'")
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.symbol(*OR):
            self.take()
            tree = Binary("|", tree, self.conjunction())
        return tree

    def conjunction(self):
        # Two operands side by side, separated only by whitespace, are ANDed.
        tree = self.exclusive()
        while self.symbol(*AND) or self.starts_operand():
            if self.symbol(*AND):
                self.take()
            tree = Binary("&", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.unary()
        while self.symbol("^"):
            self.take()
            tree = Binary("^", tree, self.unary())
        return tree

    def unary(self):
        if self.symbol("!"):
            self.take()
            return Not(self.unary())

        token = self.take()
        if token is None:
            self.fail("ends where an operand is expected")
        kind, value = token
        if kind == "pin":
            tree = Pin(value)
        elif kind == "constant":
            tree = Constant(int(value))
        elif value == "(":
            tree = self.disjunction()
            if not self.symbol(")"):
                self.fail("missing ')'")
            self.take()
        else:
            self.fail(f"operand expected before {value!r}")

        while self.symbol("'"):
            self.take()
            tree = Not(tree)
        return tree


def parse(text):
    return Function(text, Parser(text).parse())
