from . import buffers, ends, neuron, registers

BUILDERS = {**neuron.BUILDERS, **registers.BUILDERS, **buffers.BUILDERS, **ends.BUILDERS}
