"""Transfer-curve plot of krisetdac for the datasheet.

Run as `python3 -m analysis.plot DATA PNG`, DATA being the linearity bench's table."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402
from .post import CODES, held_levels, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m analysis.plot DATA PNG")
    try:
        codes, levels = held_levels(read_table(argv[1], 6), CODES)
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
    load, vout = levels[:, 0], levels[:, 1]
    static = measure.linearity(codes, load)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    top.plot(codes, vout * 1e3, label="vout")
    top.plot(codes, 2 * load * 1e3, "--", label="2 x load node")
    top.set_ylabel("output (mV)")
    top.legend()
    top.grid(alpha=0.3)
    bottom.plot(codes, static["inl"], label="INL")
    bottom.step(codes[1:], static["dnl"], where="pre", label="DNL")
    bottom.set_ylabel("load node (LSB)")
    bottom.set_xlabel("code")
    bottom.legend()
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)


if __name__ == "__main__":
    main(sys.argv)
