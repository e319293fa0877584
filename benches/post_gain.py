"""segment_gain from the gain bench's hold voltages."""

from figures import main, one, segment_gains

WIDTHS_NS = [0.4, 0.7, 1.0, 1.3, 1.6]


def compute(values):
    holds = [one(values, "hold_mv_" + f"{width:.1f}".replace(".", "p")) for width in WIDTHS_NS]
    return [f"segment_gain = {gain:.5f}" for gain in segment_gains(WIDTHS_NS, holds)]


if __name__ == "__main__":
    main(compute)
