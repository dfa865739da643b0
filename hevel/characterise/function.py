import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


class FunctionError(ValueError):
    pass


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read the function {text!r} at {text[position:]!r}")
        name, constant, symbol = match.groups()
        found.append(("name", name) if name else ("constant", int(constant)) if constant else ("symbol", symbol))
        position = match.end()
    return found


def parse(text: str, pins) -> tuple:
    """A Liberty function as a tree of ("pin", name), ("constant", 0/1), ("not", x) and (op, a, b).

    Operators bind as in Liberty: ! and ' first, then ^, then & and *, then | and +.
    """
    stream = tokens(text)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else (None, None)

    def take():
        nonlocal position
        if position >= len(stream):
            raise FunctionError(f"the function {text!r} ends early")
        position += 1
        return stream[position - 1]

    def binary(symbols, operator, lower):
        def level():
            tree = lower()
            while peek() in [("symbol", symbol) for symbol in symbols]:
                take()
                tree = (operator, tree, lower())
            return tree
        return level

    def unary():
        kind, value = take()
        if (kind, value) == ("symbol", "!"):
            tree = ("not", unary())
        elif (kind, value) == ("symbol", "("):
            tree = either()
            if take() != ("symbol", ")"):
                raise FunctionError(f"the function {text!r} has an unclosed bracket")
        elif kind == "name":
            if value not in pins:
                raise FunctionError(f"the function {text!r} names {value}, which is not an input")
            tree = ("pin", value)
        elif kind == "constant":
            tree = ("constant", value)
        else:
            raise FunctionError(f"the function {text!r} has {value!r} where an operand belongs")
        while peek() == ("symbol", "'"):
            take()
            tree = ("not", tree)
        return tree

    exclusive = binary("^", "^", unary)
    both = binary("&*", "&", exclusive)
    either = binary("|+", "|", both)
    if not stream:
        raise FunctionError("the function is empty")
    tree = either()
    if position != len(stream):
        raise FunctionError(f"the function {text!r} goes on past its end at {stream[position][1]!r}")
    return tree


def evaluate(tree, levels: dict) -> int:
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"no level for {tree[1]}")
        return 1 if levels[tree[1]] else 0
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree) -> str:
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"  # &, | and ^ read the same in Verilog


def states(pins):
    """Every assignment of 0 and 1 to the pins."""
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def swing(tree, pin, levels: dict) -> int:
    """+1 where the output follows a rise of pin with the others at levels, -1 against it, 0 where it stays."""
    return evaluate(tree, {**levels, pin: 1}) - evaluate(tree, {**levels, pin: 0})


def sense(tree, pin, inputs) -> str:
    """Liberty timing sense of the arc from pin, or None where the output does not depend on it."""
    others = [other for other in inputs if other != pin]
    swings = {swing(tree, pin, levels) for levels in states(others)} - {0}
    if not swings:
        return None
    if swings == {1}:
        return "positive_unate"
    if swings == {-1}:
        return "negative_unate"
    return "non_unate"
