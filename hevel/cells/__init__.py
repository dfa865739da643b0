from . import ends, nvl

BUILDERS = {**nvl.BUILDERS, **ends.BUILDERS}
