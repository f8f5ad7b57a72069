# ============================================================================
# worst.py   worst-case picker over corners
# ============================================================================
"""Pick the worst corner of a measurement against its limit.

sense "min"  the limit is a lower bound: the lowest value is worst
sense "max"  the limit is an upper bound: the highest value is worst

On a tie the first key in the mapping's order wins.

    python3 -m laor.worst min tt=-3.2 ss=-4.1 ff=-2.9
    worst_corner = ss
    worst_value = -4.1
"""

from __future__ import annotations

import argparse
import math
import sys
from collections.abc import Mapping

__all__ = ["SENSES", "pick_worst", "main"]

SENSES = ("min", "max")


def pick_worst(values: Mapping[str, float], sense: str) -> tuple[str, float]:
    """(key, value) of the worst entry of ``values`` for ``sense``."""
    if sense not in SENSES:
        raise ValueError(f"sense {sense!r} is not one of {', '.join(SENSES)}")
    if not values:
        raise ValueError("no values to pick from")
    checked: list[tuple[str, float]] = []
    for key, value in values.items():
        if isinstance(value, bool):
            raise ValueError(f"{key}: {value!r} is not a number")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{key}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{key}: value {number} is not finite")
        checked.append((key, number))

    worst = checked[0]
    for key, number in checked[1:]:
        if (number < worst[1]) if sense == "min" else (number > worst[1]):
            worst = (key, number)
    return worst


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m laor.worst",
        description="Worst corner of KEY=VALUE pairs against a limit.")
    parser.add_argument("sense", choices=SENSES,
                        help="min: lower limit, lowest is worst; "
                             "max: upper limit, highest is worst")
    parser.add_argument("pairs", nargs="+", metavar="KEY=VALUE")
    args = parser.parse_args(argv)

    try:
        values: dict[str, str] = {}
        for pair in args.pairs:
            key, equal, text = pair.partition("=")
            key = key.strip()
            if not equal or not key:
                raise ValueError(f"{pair!r} is not KEY=VALUE")
            if key in values:
                raise ValueError(f"key {key!r} given twice")
            values[key] = text.strip()
        key, value = pick_worst(values, args.sense)
    except ValueError as error:
        print(f"worst: {error}", file=sys.stderr)
        return 1

    print(f"worst_corner = {key}")
    print(f"worst_value = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
