"""time_noise_ps from the noise bench, an estimate from .noise."""

from figures import main, one, time_noise_ps


def compute(values):
    noise = time_noise_ps(one(values, "noise_hold_mv"), one(values, "noise_source_mv"),
                          one(values, "gain_mv_per_ps"))
    return ["note: time noise is an estimate from .noise at the hold point, not a transient noise run",
            f"time_noise_ps = {noise:.3f}"]


if __name__ == "__main__":
    main(compute)
