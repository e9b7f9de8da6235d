"""Offset bench figures: input offset after auto-zero, and the OTA's own offset during it."""

import os
import sys

import waves
from function import GAIN, SAMPLE_LEAD, conversions, difference


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    data = waves.read(os.path.join(folder, "offset.txt"))
    time = waves.column(data, "time")
    found = conversions(data)
    if len(found) != 1:
        raise waves.WaveError(f"{len(found)} conversions, not one")
    conversion = found[0]

    output = difference(data, "v(outp)", "v(outn)")
    kelvin = difference(data, "v(xtop.sns_p)", "v(xtop.sns_n)")
    amplifier = difference(data, "v(xtop.xcore.inp)", "v(xtop.xcore.inn)")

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
