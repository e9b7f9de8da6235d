"""Gain bench figure: slope of the held output against the Kelvin voltage."""

import sys

import waves
from function import GAIN, SAMPLE_LEAD, difference, load

CONVERSIONS = 2
LEAST_STEP = 1e-3


def main():
    data, time, found = load("gain", CONVERSIONS)

    output = difference(data, "v(outp)", "v(outn)")
    kelvin = difference(data, "v(xtop.sns_p)", "v(xtop.sns_n)")
    points = sorted((waves.value_at(time, kelvin, conversion.sample - SAMPLE_LEAD),
                     waves.value_at(time, output, conversion.read)) for conversion in found)
    (low_in, low_out), (high_in, high_out) = points
    if high_in - low_in < LEAST_STEP:
        raise waves.WaveError(f"the input steps by only {(high_in - low_in) * 1e3:g} mV")

    gain = (high_out - low_out) / (high_in - low_in)
    waves.figure("kelvin_low_mv", low_in * 1e3)
    waves.figure("kelvin_high_mv", high_in * 1e3)
    waves.figure("held_low_mv", low_out * 1e3)
    waves.figure("held_high_mv", high_out * 1e3)
    waves.figure("gain_error_pct", (gain / GAIN - 1) * 100)
    waves.figure("gain", gain)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"gain: {error}")
