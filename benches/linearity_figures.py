# ------------------------------------------------------------------------------
# linearity_figures.py     INL and gain change from the linearity bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kulver_gain import linearity                               # noqa: E402

if __name__ == "__main__":
    sys.exit(linearity.main([]))
