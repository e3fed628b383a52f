"""`make hand`: the hand-analysis summary of every built primitive, printed."""
from __future__ import annotations

import sys

from . import npn_array


def main() -> int:
    for line in npn_array.summary():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
