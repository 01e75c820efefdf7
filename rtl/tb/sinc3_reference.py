"""Reference sinc3 decimator by 128, by direct convolution with its kernel."""
import numpy as np

RATIO = 128
ORDER = 3
FULL_SCALE = RATIO ** ORDER
RESET = "r"


def kernel():
    """The 382-tap sinc3 kernel: three 128-long boxcars convolved."""
    box = np.ones(RATIO, dtype=np.int64)
    taps = np.ones(1, dtype=np.int64)
    for _ in range(ORDER):
        taps = np.convolve(taps, box)
    return taps


def read_case(path):
    """Bits of a case file as segments between resets.

    A line holds 0, 1, r (a reset of one clock) or a comment that starts with #. Anything else,
    a blank line included, raises ValueError; a missing file raises FileNotFoundError.
    """
    segments = [[]]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            token = line.strip()
            if token.startswith("#"):
                continue
            if token in ("0", "1"):
                segments[-1].append(int(token))
            elif token == RESET:
                segments.append([])
            else:
                raise ValueError(f"{path}:{number}: expected 0, 1, r or a # comment, found {line.rstrip()!r}")
    return segments


def words(bits):
    """Output words of one segment that starts from reset.

    Word m is the sum over k = 0..381 of kernel[k] * x[128 m + 127 - k], where x[n] is the n-th bit
    taken after reset and x[n < 0] = 0; only whole words (128 m + 127 < len(bits)) come out.
    """
    samples = np.asarray(bits, dtype=np.int64)
    count = len(samples) // RATIO
    if count == 0:
        return []
    full = np.convolve(samples, kernel())
    return [int(word) for word in full[RATIO - 1:RATIO * count:RATIO]]


def expected_words(segments):
    """Words of all segments in the order the decimator gives them."""
    return [word for segment in segments for word in words(segment)]


def write_words(path, values):
    """Write one decimal word a line."""
    with open(path, "w") as handle:
        handle.writelines(f"{value}\n" for value in values)
