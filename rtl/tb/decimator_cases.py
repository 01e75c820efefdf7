"""Write the decimator's test inputs in tests/cases/."""
import argparse
import os
from fractions import Fraction

import numpy as np

RATIO = 128
LENGTH = 10 * RATIO


def density(level, count):
    """Bits of a first-order loop at a fixed density of ones, exact in rational arithmetic."""
    level = Fraction(level)
    state, bits = Fraction(0), []
    for _ in range(count):
        state += level
        bit = int(state >= 1)
        state -= bit
        bits.append(bit)
    return bits


def random_bits(count, seed):
    """Seeded uniform random bits."""
    return [int(bit) for bit in np.random.default_rng(seed).integers(0, 2, count)]


def reset_case():
    """Resets in mid-word, back to back and on a word boundary, as lines."""
    lines = ["r"]
    lines += [str(bit) for bit in [1] * 200]
    lines += ["r"]
    lines += [str(bit) for bit in density(Fraction(1, 3), 700)]
    lines += ["r", "r"]
    lines += [str(bit) for bit in random_bits(3 * RATIO, 2)]
    lines += ["r"]
    lines += [str(bit) for bit in [1] * (5 * RATIO)]
    return lines


def cases():
    """Every case: file name, a one-line description and its lines."""
    bit_lines = lambda bits: [str(bit) for bit in bits]
    return [
        ("decimator_zeros.txt", "full scale low: all zeros", bit_lines([0] * LENGTH)),
        ("decimator_ones.txt", "full scale high: all ones, every word 2^21 after the first two",
         bit_lines([1] * LENGTH)),
        ("decimator_alternating.txt", "alternating bits starting with 1", bit_lines([1, 0] * (LENGTH // 2))),
        ("decimator_dc_quarter.txt", "density 1/4 from a first-order loop, words 2^19 after the first two",
         bit_lines(density(Fraction(1, 4), LENGTH))),
        ("decimator_dc_five_eighths.txt", "density 5/8 from a first-order loop, words 5 * 2^18 after the first two",
         bit_lines(density(Fraction(5, 8), LENGTH))),
        ("decimator_dc_third.txt", "density 1/3 from a first-order loop, a period that 128 does not divide",
         bit_lines(density(Fraction(1, 3), LENGTH))),
        ("decimator_dc_sparse.txt", "density 3/1000 from a first-order loop, a few ones a word",
         bit_lines(density(Fraction(3, 1000), LENGTH))),
        ("decimator_random.txt", "seeded random bits", bit_lines(random_bits(LENGTH, 1))),
        ("decimator_reset.txt", "resets in mid-word, back to back and on a word boundary (r holds rst_n low one clock)",
         reset_case()),
    ]


def write(folder):
    """Write every case into folder."""
    for name, about, lines in cases():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(f"# {about}\n")
            handle.writelines(f"{line}\n" for line in lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.path.join("tests", "cases"))
    write(parser.parse_args().folder)
