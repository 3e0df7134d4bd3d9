# ------------------------------------------------------------------
# eye.py  laser-current edges, jitter and extinction ratio
# ------------------------------------------------------------------
"""Print eye.rise_ps, eye.fall_ps, eye.dj_ps and eye.er_db from eye.txt of a run.

The laser current of the second PRBS7 period is judged. The one and zero
levels are the current at the centre of the last bit of the longest run
of ones and of zeros, where the current has settled furthest. The
extinction ratio takes the bench laser's light at the same two instants.
"""

import math

from measure import stimulus
from measure.waveform import MeasureError, crossings, folded, read, run, run_folder, sample

PERIOD_BITS = 127
LIGHT = "v(xlaser.light)"


def longest_run(bits, level):
    """Index of the last bit of the first longest run of level."""
    best, best_end, length = 0, None, 0
    for index, bit in enumerate(bits):
        length = length + 1 if bit == level else 0
        if length > best:
            best, best_end = length, index
    if best_end is None:
        raise MeasureError(f"the pattern has no bit at {level}")
    return best_end


def driver_delay(time, current, first, last, bit, start, launch):
    """Median delay of the mid-swing crossings after the data launch."""
    window = (time >= start + first * bit) & (time < start + last * bit)
    if not window.any():
        raise MeasureError("the record does not reach the judged period")
    low, high = current[window].min(), current[window].max()
    times = [t for t, _ in crossings(time[window], current[window], (low + high) / 2)]
    if not times:
        raise MeasureError("the laser current never switches")
    phases = folded(times, bit, start + launch)
    median = sorted(phases)[len(phases) // 2]
    return median


def level_times(time, current, bits, first, last, bit=stimulus.BIT_PS * 1e-12,
                start=stimulus.START_PS * 1e-12, launch=stimulus.LAUNCH_PS * 1e-12):
    """Instants of the one and zero levels, and the driver delay, in seconds."""
    if time[-1] < start + last * bit:
        raise MeasureError("the record ends before the judged period")
    delay = driver_delay(time, current, first, last, bit, start, launch)
    edge_time = lambda index: start + index * bit + launch + delay
    judged = bits[first:last]
    one = edge_time(first + longest_run(judged, 1)) + bit / 2
    zero = edge_time(first + longest_run(judged, 0)) + bit / 2
    return one, zero, delay


def extinction_db(time, current, light, bits, first, last, **timing):
    """Extinction ratio in dB of light, at the instants of the current's levels."""
    at_one, at_zero, _ = level_times(time, current, bits, first, last, **timing)
    one, zero = sample(time, light, at_one), sample(time, light, at_zero)
    if zero <= 0:
        raise MeasureError("the zero level gives no light")
    if one <= zero:
        raise MeasureError("the light of the one level is not above the zero level")
    return 10 * math.log10(one / zero)


def analyse(time, current, bits, first, last, bit=stimulus.BIT_PS * 1e-12,
            start=stimulus.START_PS * 1e-12, launch=stimulus.LAUNCH_PS * 1e-12):
    """Edges of bits[first:last]; returns rise, fall and jitter in seconds."""
    at_one, at_zero, delay = level_times(time, current, bits, first, last, bit, start, launch)
    edge_time = lambda index: start + index * bit + launch + delay

    one = sample(time, current, at_one)
    zero = sample(time, current, at_zero)
    if one - zero <= 0:
        raise MeasureError("the one level is not above the zero level")
    levels = {share: zero + share * (one - zero) for share in (0.2, 0.5, 0.8)}

    # expected edges of the pattern
    expected = [(index, 1 if bits[index] else -1)
                for index in range(first, last) if bits[index] != bits[index - 1]]

    begin, end = edge_time(first) - bit / 2, edge_time(last) - bit / 2
    inside = (time >= begin - bit) & (time < end + bit)
    middle = [(t, s) for t, s in crossings(time[inside], current[inside], levels[0.5])
              if begin <= t < end]
    if [s for _, s in middle] != [s for _, s in expected]:
        raise MeasureError(f"{len(middle)} mid-swing crossings against {len(expected)} "
                           "edges of the pattern, or in another order")

    rises, falls = [], []
    for (t_mid, sign), (index, _) in zip(middle, expected):
        near = (time >= t_mid - bit) & (time <= t_mid + bit)
        low = [t for t, _ in crossings(time[near], current[near], levels[0.2], sign)]
        high = [t for t, _ in crossings(time[near], current[near], levels[0.8], sign)]
        if sign > 0:
            before, after = [t for t in low if t <= t_mid], [t for t in high if t >= t_mid]
        else:
            before, after = [t for t in high if t <= t_mid], [t for t in low if t >= t_mid]
        if not before or not after:
            raise MeasureError(f"the edge of bit {index} does not span 20% to 80% within a bit")
        (rises if sign > 0 else falls).append(after[0] - before[-1])

    phases = folded([t for t, _ in middle], bit, start + launch)
    return max(rises), max(falls), max(phases) - min(phases)


def main():
    table = read(run_folder() / "eye.txt", ["v(li)", LIGHT])
    bits = stimulus.prbs7(3 * PERIOD_BITS)
    rise, fall, jitter = analyse(table["time"], table["v(li)"], bits,
                                 PERIOD_BITS, 2 * PERIOD_BITS)
    ratio = extinction_db(table["time"], table["v(li)"], table[LIGHT], bits,
                          PERIOD_BITS, 2 * PERIOD_BITS)
    print(f"rise_ps = {rise * 1e12:.2f}")
    print(f"fall_ps = {fall * 1e12:.2f}")
    print(f"dj_ps = {jitter * 1e12:.2f}")
    print(f"er_db = {ratio:.3f}")


if __name__ == "__main__":
    run("eye", main)
