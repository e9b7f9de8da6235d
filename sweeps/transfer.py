"""Transfer sweep figures: held output against the sampled Kelvin voltage, with the line fitted through it."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "post"))
import function  # noqa: E402
import waves  # noqa: E402

CONVERSIONS = 12


def fit(inputs, outputs):
    """Least-squares slope and intercept of outputs over inputs."""
    count = len(inputs)
    if count < 2:
        raise waves.WaveError("a line needs two points")
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((value - mean_in) ** 2 for value in inputs)
    if spread == 0:
        raise waves.WaveError("every input is the same")
    slope = sum((a - mean_in) * (b - mean_out) for a, b in zip(inputs, outputs)) / spread
    return slope, mean_out - slope * mean_in


def main():
    data, time, found = function.load("transfer", CONVERSIONS)
    output = function.difference(data, "v(outp)", "v(outn)")
    kelvin = function.difference(data, "v(xtop.sns_p)", "v(xtop.sns_n)")

    inputs, held = [], []
    for conversion in found:
        inputs.append(waves.value_at(time, kelvin, conversion.sample - function.SAMPLE_LEAD))
        held.append(waves.value_at(time, output, conversion.read))

    slope, intercept = fit(inputs, held)
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "transfer.csv"), "w") as handle:
        handle.write("kelvin_mv,held_mv,err_uv,nonlinearity_uv\n")
        for sensed, value in zip(inputs, held):
            error = value / function.GAIN - sensed
            residual = (value - (slope * sensed + intercept)) / function.GAIN
            handle.write(f"{sensed * 1e3:.6f},{value * 1e3:.6f},{error * 1e6:.3f},{residual * 1e6:.3f}\n")
            waves.figure("err_uv", error * 1e6)
            waves.figure("nonlinearity_uv", residual * 1e6)
    waves.figure("gain_fit", slope)
    waves.figure("offset_fit_uv", intercept / slope * 1e6)
    waves.figure("kelvin_low_mv", min(inputs) * 1e3)
    waves.figure("kelvin_high_mv", max(inputs) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"transfer: {error}")
