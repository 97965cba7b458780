REFERENCE_HZ = 155.52e6
FEEDBACK_DIVIDE = 32
OSCILLATOR_HZ = REFERENCE_HZ * FEEDBACK_DIVIDE
PUMP_TRIM = 3

# Trapezoidal integration pulls an LC oscillator's frequency down by about (omega h)^2 / 12,
# so every deck whose oscillator frequencies are compared uses this one maximum step.
MAX_STEP = 4e-12

# Output path settings per rate: (tap enables, segment enables, obias1 obias0)
RATE_SETTINGS = {
    0: ((1, 0, 0), (1, 1, 1, 1), (1, 1)),
    1: ((0, 1, 0), (1, 1, 0, 0), (0, 1)),
    2: ((0, 0, 1), (1, 0, 0, 0), (0, 0)),
}
RATE_MHZ = {0: 1244.16, 1: 622.08, 2: 155.52}


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]
