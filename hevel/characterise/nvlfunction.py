import itertools

from .. import fpd
from .function import FunctionError, evaluate, parse, swing

CONFIGURATION = ("C1", "C2", "C3")
LOGIC = ("A", "B")
INPUTS = ("A", "B") + CONFIGURATION
SOURCE = "hevel.fpd's function table"

# FUNCTIONS OF A AND B
# Written forms tried in turn for each truth table (A B = 00 01 10 11); a
# table that none of them fits is written as a sum of its minterms.
FORMS = ("0", "1", "A", "B", "!A", "!B", "A&B", "A|B", "!(A&B)", "!(A|B)", "A^B", "!(A^B)",
         "A&!B", "!A&B", "A|!B", "!A|B")


class TableError(ValueError):
    pass


def truth(functions=None) -> dict:
    """Y for every (C1, C2, C3, A, B), from a function table shaped as hevel.fpd's."""
    functions = fpd.FUNCTIONS if functions is None else functions
    pairs = []
    for name, entry in functions.items():
        try:
            code, outputs = entry
        except (TypeError, ValueError):
            raise TableError(f"function {name}: {entry!r} is not a configuration code and a truth table") from None
        pairs.append((code, outputs))
    try:
        checked = fpd.check_function_table(pairs)
    except (TypeError, ValueError) as error:
        raise TableError(f"the function table cannot be used: {error}") from None
    if len(checked) != 2 ** len(CONFIGURATION):
        raise TableError(f"the function table gives {len(checked)} configuration codes, not {2 ** len(CONFIGURATION)}")
    table = {}
    for code, outputs in checked.items():
        for (a, b), y in zip(fpd.INPUT_PAIRS, outputs):
            table[code + (a, b)] = y
    return table


def pair_form(outputs) -> str:
    """A Liberty expression over A and B for a truth table in hevel.fpd's order."""
    for form in FORMS:
        tree = parse(form, LOGIC)
        if tuple(evaluate(tree, {"A": a, "B": b}) for a, b in fpd.INPUT_PAIRS) == tuple(outputs):
            return form
    terms = [f"{'' if a else '!'}A&{'' if b else '!'}B" for (a, b), y in zip(fpd.INPUT_PAIRS, outputs) if y]
    return "|".join(terms)


def bracketed(form: str) -> bool:
    """True where the form can follow & as it is."""
    if form.startswith("!(") and form.endswith(")") and form.count("(") == 1:
        return True
    return "|" not in form and "^" not in form


def code_term(code) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(CONFIGURATION, code))


def liberty_function(functions=None) -> str:
    """Y as one Liberty function of A, B, C1, C2 and C3, one product for each configuration code."""
    table = truth(functions)
    terms = []
    for code in itertools.product((0, 1), repeat=len(CONFIGURATION)):
        form = pair_form(tuple(table[code + pair] for pair in fpd.INPUT_PAIRS))
        if form == "0":
            continue
        if form == "1":
            terms.append(code_term(code))
        else:
            terms.append(f"{code_term(code)}&{form if bracketed(form) else f'({form})'}")
    return " | ".join(f"({term})" for term in terms) if terms else "0"


def levels_of(key) -> dict:
    return dict(zip(("C1", "C2", "C3", "A", "B"), key))


def check_function(text: str, functions=None):
    """The written function must give the function table's Y for all 32 combinations."""
    table = truth(functions)
    try:
        tree = parse(text, INPUTS)
    except FunctionError as error:
        raise TableError(str(error)) from None
    wrong = [key for key, y in sorted(table.items()) if evaluate(tree, levels_of(key)) != y]
    if wrong:
        shown = ", ".join("".join(str(level) for level in key) for key in wrong[:4])
        raise TableError(f"the function {text!r} differs from {SOURCE} at {len(wrong)} of {len(table)} "
                         f"combinations (C1 C2 C3 A B = {shown})")


# SIDE STATES
def side_states(text: str, pin: str, inputs=INPUTS) -> tuple:
    """Every level of the other inputs under which pin moves the output, in Gray order."""
    tree = parse(text, inputs)
    others = [other for other in inputs if other != pin]
    found = []
    for index in range(2 ** len(others)):
        gray = index ^ (index >> 1)
        levels = {other: (gray >> (len(others) - 1 - place)) & 1 for place, other in enumerate(others)}
        if swing(tree, pin, levels):
            found.append(levels)
    return tuple(found)
