from . import ends, nvl, registers

BUILDERS = {**nvl.BUILDERS, **registers.BUILDERS, **ends.BUILDERS}
