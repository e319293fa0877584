"""skew_error_ps and power_mw from the monitor bench."""

from figures import LSB_PS, main, one, power_mw, skew_error_ps, twos_complement

SKEW_BITS = 6


def skew_code(values, measurement):
    bits = [one(values, f"skew_{measurement}_b{bit}") for bit in range(SKEW_BITS)]
    return twos_complement(bits, 0.5 * one(values, "logic_high_v"))


def compute(values):
    lines = []
    for measurement in ("first", "second"):
        code = skew_code(values, measurement)
        error = skew_error_ps(code, one(values, f"data_width_ps_{measurement}"),
                              one(values, f"clock_width_ps_{measurement}"))
        lines.append(f"skew_code_{measurement} = {code}")
        lines.append(f"skew_ps_{measurement} = {code * LSB_PS:.1f}")
        lines.append(f"skew_error_ps = {error:.2f}")
    lines.append(f"power_mw = {power_mw(values.get('source_power_mw', [])):.4f}")
    return lines


if __name__ == "__main__":
    main(compute)
