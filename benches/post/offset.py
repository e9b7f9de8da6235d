"""Offset bench figures: input offset after auto-zero, and the OTA's own offset during it."""

import sys

import waves
from function import GAIN, SAMPLE_LEAD, difference, load


def main():
    data, time, (conversion,) = load("offset", 1)

    output = difference(data, "v(outp)", "v(outn)")
    kelvin = difference(data, "v(xtop.sns_p)", "v(xtop.sns_n)")
    amplifier = difference(data, "v(xtop.inp)", "v(xtop.inn)")

    held = waves.value_at(time, output, conversion.read)
    sampled = waves.value_at(time, kelvin, conversion.sample - SAMPLE_LEAD)
    raw = waves.value_at(time, amplifier, conversion.sample - SAMPLE_LEAD)

    waves.figure("kelvin_uv", sampled * 1e6)
    waves.figure("offset_uv", (held / GAIN - sampled) * 1e6)
    waves.figure("offset_raw_uv", raw * 1e6)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"offset: {error}")
