#!/usr/bin/env python3
"""Output third-order intercept of the twotone bench, read from $SIGNOFF_DIR/twotone.dat."""

import os
import sys
from pathlib import Path

from benches.rfmeasure import MeasureError, oip3_dbm, read_wrdata, two_tone

LOW_HZ, HIGH_HZ = 59.5e9, 60.5e9
WINDOW_S = (1e-9, 3e-9)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        data = read_wrdata(folder / "twotone.dat", ("v(rfout)",))
        powers = two_tone(data["time"], data["v(rfout)"], LOW_HZ, HIGH_HZ, *WINDOW_S)
        oip3 = oip3_dbm(data["time"], data["v(rfout)"], LOW_HZ, HIGH_HZ, *WINDOW_S)
    except KeyError:
        print("twotone_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"twotone_post: {error}", file=sys.stderr)
        return 1
    print(f"tone_dbm = {min(powers['low'], powers['high']):.4f}")
    print(f"oip3_dbm = {oip3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
