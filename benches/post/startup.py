"""Bias start-up figures from the startup deck's waveforms."""

import os
import sys

import waves

SETTLING = 5e-6
SETTLED_WINDOW = 5e-6


def settled(time, current):
    value = waves.mean(time, current, time[-1] - SETTLED_WINDOW, time[-1])
    if not value > 0:
        raise waves.WaveError(f"settled bias current {value:g} A is not positive")
    return value


def ratio_after(time, current, start):
    at = start + SETTLING
    if at > time[-1] - SETTLED_WINDOW:
        raise waves.WaveError(f"the run ends before {at:g} s is clear of the settled window")
    return waves.value_at(time, current, at) / settled(time, current)


def release_time(time, pd):
    level = max(pd)
    if level < 0.5:
        raise waves.WaveError(f"PD never rises above {level:g} V, so there is no power-down to leave")
    edges = waves.crossings(time, pd, level / 2, "fall")
    if not edges:
        raise waves.WaveError("PD is never released")
    return edges[0]


def ramp_end(time, supply):
    final = supply[-1]
    if final < 0.5:
        raise waves.WaveError(f"the ramped supply ends at {final:g} V")
    edges = waves.crossings(time, supply, 0.999 * final, "rise")
    if not edges:
        raise waves.WaveError("the ramped supply never reaches its final value")
    return edges[0]


def worse(ratios):
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    data = waves.read(os.path.join(folder, "startup.txt"))
    time = waves.column(data, "time")
    current_pd = waves.column(data, "i(vblka)")
    current_ramp = waves.column(data, "i(vblkb)")
    probe = waves.column(data, "i(vprobea)")

    ratio_pd = ratio_after(time, current_pd, release_time(time, waves.column(data, "v(pd_a)")))
    ratio_ramp = ratio_after(time, current_ramp, ramp_end(time, waves.column(data, "v(supb)")))

    waves.figure("ibias_ratio_pd", ratio_pd)
    waves.figure("ibias_ratio_ramp", ratio_ramp)
    waves.figure("ibias_ratio", worse([ratio_pd, ratio_ramp]))
    waves.figure("i_bias_ua", settled(time, current_pd) * 1e6)
    waves.figure("i_nbias_ua", settled(time, probe) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"startup: {error}")
