from . import buffers, ends, nvl, registers

BUILDERS = {**nvl.BUILDERS, **registers.BUILDERS, **buffers.BUILDERS, **ends.BUILDERS}
