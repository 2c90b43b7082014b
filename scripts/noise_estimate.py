#!/usr/bin/env python3
"""Input-referred noise of the filter from the .noise terms of its two phases."""

import argparse
import math
import re
import sys

TERMS = ("code_now", "sampled_in_na", "sampled_fb_na", "output_na")
LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class TermError(Exception):
    pass


def read_terms(text):
    """Return the four terms that the noise deck prints, by name."""
    terms = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in TERMS:
            try:
                value = float(match.group(2))
            except ValueError:
                raise TermError(f"garbled value in: {line.strip()}")
            if not math.isfinite(value) or value < 0:
                raise TermError(f"not a noise figure: {line.strip()}")
            terms[match.group(1)] = value
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise TermError("missing terms: " + ", ".join(missing))
    if not 1 <= terms["code_now"] <= 63:
        raise TermError(f"code {terms['code_now']} is outside 1 to 63")
    return terms


def input_referred(code, sampled_in, sampled_fb, output):
    """Return the input-referred rms noise, in the unit of the terms.

    The two loop samples enter y(n+1) = x(n) + (1 - a) y(n) + e(n) once a period,
    so y carries their variance over 1 - (1 - a)^2. The output term adds outside
    the loop, and the sum is divided by the DC gain 1/a.
    """
    a = code / 64
    loop = (sampled_in ** 2 + sampled_fb ** 2) / (1 - (1 - a) ** 2)
    return a * math.sqrt(loop + output ** 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("terms", help="file of the deck's printed terms")
    args = parser.parse_args()

    print(f"noise: reading {args.terms}")
    try:
        with open(args.terms) as handle:
            terms = read_terms(handle.read())
    except (OSError, TermError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    noise = input_referred(terms["code_now"], terms["sampled_in_na"], terms["sampled_fb_na"], terms["output_na"])
    print(f"noise: estimate from .noise of the two clock phases at code {terms['code_now']:.0f}, "
          "not a periodic noise analysis")
    print(f"input_low_na = {noise:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
