"""`make hand`: the hand-analysis summary of every built primitive, printed; exit 1 on any error."""
from __future__ import annotations

import sys

from . import npn_array


def main() -> int:
    return npn_array.main()


if __name__ == "__main__":
    sys.exit(main())
