class BracketError(RuntimeError):
    pass


class Bisection:
    """A search over one value whose larger end passes; the bracket is checked at both ends first."""

    def __init__(self, name: str, failing: float, passing: float, steps: int):
        if steps < 1:
            raise ValueError(f"{name}: a search needs at least one step, not {steps}")
        if failing == passing:
            raise ValueError(f"{name}: the bracket ends are equal ({failing})")
        self.name = name
        self.failing = failing
        self.passing = passing
        self.ends = (failing, passing)
        self.steps = steps
        self.done = 0

    def check(self, passed_at_failing: bool, passed_at_passing: bool):
        low, high = self.ends
        if passed_at_failing and passed_at_passing:
            raise BracketError(f"{self.name}: both ends of the bracket pass ({low:g} and {high:g} ns), "
                               f"so it does not hold the limit")
        if not passed_at_failing and not passed_at_passing:
            raise BracketError(f"{self.name}: both ends of the bracket fail ({low:g} and {high:g} ns), "
                               f"so it does not hold the limit")
        if passed_at_failing:
            raise BracketError(f"{self.name}: the bracket passes at {low:g} ns and fails at {high:g} ns, "
                               f"the wrong way round")

    def middle(self) -> float:
        return (self.failing + self.passing) / 2

    def update(self, passed: bool):
        if self.done >= self.steps:
            raise RuntimeError(f"{self.name}: the search has made its {self.steps} steps")
        if passed:
            self.passing = self.middle()
        else:
            self.failing = self.middle()
        self.done += 1

    @property
    def finished(self) -> bool:
        return self.done >= self.steps

    @property
    def result(self) -> float:
        if not self.finished:
            raise RuntimeError(f"{self.name}: asked for a result after {self.done} of {self.steps} steps")
        return self.passing


def run(searches: dict, simulate) -> dict:
    """Both ends, then the fixed steps, for searches that share each simulation.

    simulate(values, reference) takes {key: value} and returns {key: passed}; the passing
    ends run first, with reference true, so that the simulation can keep their delays.
    """
    passing = simulate({key: search.ends[1] for key, search in searches.items()}, True)
    failing = simulate({key: search.ends[0] for key, search in searches.items()}, False)
    for key, search in searches.items():
        search.check(failing[key], passing[key])
    while not all(search.finished for search in searches.values()):
        verdicts = simulate({key: search.middle() for key, search in searches.items()}, False)
        for key, search in searches.items():
            search.update(verdicts[key])
    return {key: search.result for key, search in searches.items()}
