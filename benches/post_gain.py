"""segment_gain from the gain bench's hold voltages, at VIN and at VCAP."""

from figures import main, one, segment_gains

WIDTHS_NS = [0.4, 0.7, 1.0, 1.3, 1.6]


def holds(values, prefix):
    return [one(values, prefix + f"{width:.1f}".replace(".", "p")) for width in WIDTHS_NS]


def compute(values):
    lines = [f"segment_gain = {gain:.5f}" for gain in segment_gains(WIDTHS_NS, holds(values, "hold_mv_"))]
    lines += [f"vcap_segment_gain = {gain:.5f}"
              for gain in segment_gains(WIDTHS_NS, holds(values, "vcap_hold_mv_"))]
    return lines


if __name__ == "__main__":
    main(compute)
