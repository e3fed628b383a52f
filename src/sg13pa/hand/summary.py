# -----------------------------------------------------------------------------
# summary.py  hand figures of every built part, printed
# -----------------------------------------------------------------------------
"""`make hand`: the hand-analysis summary of every built primitive, printed; exit 1 on any error."""
from __future__ import annotations

import sys

from . import cmim, npn_array, pa_output, rppd


def main() -> int:
    codes = [npn_array.main(), rppd.main(), cmim.main(), pa_output.main()]      # each prints; any failure fails
    return max(codes)


if __name__ == "__main__":
    sys.exit(main())
