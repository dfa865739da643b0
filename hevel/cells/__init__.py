from . import nvl

BUILDERS = {**nvl.BUILDERS}
