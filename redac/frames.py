"""Conversion frame timing and the bench stimulus that follows it."""

PERIOD = 625e-9
PERIODS = 16
BITS = 10
EDGE = 0.5e-9
CLEAR = 3
RELEASE = 13


def frame_length(period=PERIOD):
    return PERIODS * period


def bits_of(code):
    if not 0 <= int(code) < 1 << BITS or int(code) != code:
        raise ValueError(f"code {code!r} is not a {BITS}-bit code")
    return [(int(code) >> k) & 1 for k in range(BITS)]


def levels(codes, period=PERIOD):
    """(bit, rel, samp) as lists of (start, level) steps, one frame a code from t = 0."""
    bit, rel, samp = [], [], []
    for frame, code in enumerate(codes):
        start = frame * frame_length(period)
        bit.append((start, 0))
        for k, value in enumerate(bits_of(code)):
            bit.append((start + (CLEAR + k) * period, value))
        bit.append((start + RELEASE * period, 0))
        rel += [(start, 0), (start + RELEASE * period, 1)]
        samp += [(start, 0), (start + RELEASE * period, 1), (start + (PERIODS - 0.5) * period, 0)]
    end = len(codes) * frame_length(period)
    return [steps + [(end, 0)] for steps in (bit, rel, samp)]


def pwl(steps, high, edge=EDGE):
    """A PWL source text for level steps, with linear edges of the given time."""
    points, level = [(0.0, 0.0)], 0
    for time, value in steps:
        if value != level:
            points += [(max(time, points[-1][0] + edge / 10), level * high), (time + edge, value * high)]
            level = value
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("PWL times must rise")
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def sample_time(frame, period=PERIOD):
    """When the node is read in a frame: in hold, just before the sampling switch opens."""
    return frame * frame_length(period) + (PERIODS - 0.6) * period
