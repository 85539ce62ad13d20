"""Writes a generated bench, or checks that the committed one is current."""

import sys


def write_or_check(program, target, text, summary):
    """With --check, fail when TARGET differs from TEXT; otherwise write it."""
    if "--check" in sys.argv[1:]:
        try:
            with open(target) as handle:
                current = handle.read()
        except OSError as error:
            print(f"{program}: {error}", file=sys.stderr)
            return 1
        if current != text:
            print(f"{program}: {target} is out of date", file=sys.stderr)
            return 1
        return 0
    with open(target, "w") as handle:
        handle.write(text)
    print(f"{program}: {summary}")
    return 0
