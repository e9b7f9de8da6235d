"""Wake-up bench figures: time from the request until the held output stays within 1 mV of its final value."""

import sys

import waves
from function import GAIN, difference, load

BAND = 1e-3

# The final value is taken this long before READY falls, because TRACK falls
# on the same clock edge and the ADC gate kicks the output as it opens.
BEFORE_RELEASE = 20e-9


def main():
    data, time, (conversion,) = load("wakeup", 1, sampled=False)
    if conversion.ready_fall is None:
        raise waves.WaveError("READY never falls, so the hold has no end")

    output = difference(data, "v(outp)", "v(outn)")
    kept = difference(data, "v(keep_p)", "v(keep_n)")
    end = conversion.ready_fall - BEFORE_RELEASE
    final = waves.value_at(time, output, end)
    settled = waves.last_exit(time, output, final, BAND, conversion.request, end)
    held = waves.value_at(time, output, conversion.read)

    waves.figure("final_mv", final * 1e3)
    waves.figure("hold_droop_mv", (final - held) * 1e3)
    waves.figure("ready_us", (conversion.ready - conversion.request) * 1e6)
    waves.figure("adc_track_err_uv", (waves.value_at(time, kept, conversion.read) - held) / GAIN * 1e6)
    waves.figure("t_wake_us", (settled - conversion.request) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"wakeup: {error}")
