from . import nvl, registers

BUILDERS = {**nvl.BUILDERS, **registers.BUILDERS}
