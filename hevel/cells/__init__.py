import functools
import importlib

from .. import library


def generator(name: str):
    """The function that draws a library cell, from the cell table."""
    cell = library.cell(name)
    try:
        module = importlib.import_module(f"{__name__}.{cell.family}")
    except ModuleNotFoundError:
        raise library.LibraryError(f"{name}: no family module hevel.cells.{cell.family}") from None
    function = getattr(module, cell.generator, None)
    if not callable(function):
        raise library.LibraryError(f"{name}: hevel.cells.{cell.family} has no generator {cell.generator}")
    return functools.partial(function, *cell.arguments)


def draw(name: str):
    drawing = generator(name)()
    if drawing.name != name:
        raise library.LibraryError(f"{name}: its generator drew {drawing.name}")
    return drawing
