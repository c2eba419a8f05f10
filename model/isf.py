import math

import numpy as np

from bench.waveform import MeasureError, crossings, vertex

PHASES = 10          # charges, one a phase step
SPACING = 8          # whole cycles between charges
WALK = 0.618         # and the fraction of a cycle that each charge moves on
CHARGE = 10e-15      # about 1% of the tank's charge swing
WIDTH = 8e-12        # sigma of each charge's Gaussian current
WINDOW = 3 * WIDTH   # half width of the span that must be finely stepped
MAX_STEP = 3e-12
GRID = 3e-12        # breakpoint spacing over each charge
SETTLE = 10e-9      # from the kick to the first charge


def train(first, spacing, width, count):
    """Gaussian pulse train of unit peak at first + k spacing, as a B-source expression. It
    adds no breakpoint, and its samples are as fine as the grid makes the step."""
    u = f"(time-{first:.6e})"
    k = f"floor({u}/{spacing:.6e}+0.5)"
    d = f"({u}-{k}*{spacing:.6e})"
    return f"(({k}>=0)&&({k}<{count}))*exp(-0.5*({d}/{width})^2)"


def centres(first, spacing, count):
    return first + spacing * np.arange(count)


def grid(times, half=WINDOW + 3 * GRID, step=GRID):
    """PWL corners every step over each window, on a node that drives nothing."""
    corners = [0.0]
    for centre in times:
        corners += list(centre + np.arange(-half, half + step / 2, step))
    return " ".join(f"{t:.6e} 0" for t in corners)


def deck(coarse, fine, code, period, charge=CHARGE, phases=PHASES, spacing=SPACING, settle=SETTLE):
    """Two equal oscillators; one takes +charge and the other -charge at each pulse, from N
    into P. The pulses are spaced (spacing + WALK) periods of the estimate. The run's own
    period differs from any estimate by the integration error (0.4% at a 20 ps step), and a
    golden-ratio walk still spreads the charges round the cycle then."""
    step = (spacing + WALK) * period
    times = centres(settle, step, phases)
    stop = times[-1] + (spacing + 2) * period
    peak = charge / (WIDTH * math.sqrt(2 * math.pi))
    return f"""
vsup vdd 0 {{vdd}}
xa vdd pa na oscillator coarse={coarse} fine={fine} code={code}
xb vdd pb nb oscillator coarse={coarse} fine={fine} code={code}

* START, the same kick to both
bkicka na pa i = 1.0e-12/(50e-12*sqrt(2*pi))*exp(-0.5*((time-0.3e-9)/50e-12)^2)
bkickb nb pb i = 1.0e-12/(50e-12*sqrt(2*pi))*exp(-0.5*((time-0.3e-9)/50e-12)^2)

* CHARGES
bshape shape 0 v = {train(settle, step, WIDTH, phases)}
binja na pa i = {peak:.6e}*v(shape)
binjb nb pb i = {-peak:.6e}*v(shape)

* STEP CONTROL
* The corners of this source fall every 3 ps over each charge, so no step
* there is longer. They cut the step as every breakpoint does, equally in
* both oscillators.
vgrid grid 0 pwl({grid(times)})
rgrid grid 0 1k

bda da 0 v = v(pa)-v(na)
bdb db 0 v = v(pb)-v(nb)
.tran 20p {stop:.6e} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save da db shape pa na xa.xdco.xcore.g1 xa.xdco.xcore.g2 xa.xdco.tail
run
wrdata isf.txt v(da) v(db) v(shape) v(pa) v(na) v(xa.xdco.xcore.g1) v(xa.xdco.xcore.g2) v(xa.xdco.tail)
.endc
"""


def pulse_centres(time, shape, count):
    """Centres of the unit pulses, refined by a parabola through each peak sample."""
    high = shape > 0.5
    starts = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    ends = np.nonzero(~high[1:] & high[:-1])[0] + 1
    if len(starts) != count or len(ends) != count:
        raise MeasureError(f"{len(starts)} charge pulses found, not {count}")
    centres = []
    for first, last in zip(starts, ends):
        peak = first + int(np.argmax(shape[first:last]))
        centres.append(vertex(time[peak - 1:peak + 2], shape[peak - 1:peak + 2])[0])
    return np.array(centres)


def check_steps(time, shape, centres, width=WIDTH, window=WINDOW, max_step=MAX_STEP):
    """Every step within the window of a charge is at most max_step, and each pulse's
    integral is its nominal one within 0.5%; returns the largest step seen there."""
    largest = 0.0
    for centre in centres:
        inside = np.nonzero((time >= centre - window) & (time <= centre + window))[0]
        if len(inside) < 3:
            raise MeasureError(f"the charge at {centre:.4e} s has {len(inside)} time points")
        span = np.arange(inside[0] - 1, inside[-1] + 2)
        largest = max(largest, float(np.max(np.diff(time[span]))))
        wide = (time >= centre - 6 * width) & (time <= centre + 6 * width)
        area = np.trapezoid(shape[wide], time[wide]) / (width * math.sqrt(2 * math.pi))
        if abs(area - 1) > 5e-3:
            raise MeasureError(f"the charge at {centre:.4e} s integrates to {area:.4f} of its value")
    if largest > max_step * (1 + 1e-6):
        raise MeasureError(f"step of {largest * 1e12:.2f} ps next to a charge, more than "
                           f"{max_step * 1e12:.0f} ps")
    return largest


def nearest(times, others):
    """For each of times, the closest of the sorted others."""
    index = np.clip(np.searchsorted(others, times), 1, len(others) - 1)
    index -= (times - others[index - 1]) < (others[index] - times)
    return others[index]


def phase_difference(time, a, b):
    """Phase of a less phase of b (rad) at each crossing of a, both edges, and its times.
    A later crossing of a is a phase lag."""
    times, differences = [], []
    for edge in ("rise", "fall"):
        ta, tb = crossings(time, a, 0.0, edge), crossings(time, b, 0.0, edge)
        if len(ta) < 4 or len(tb) < 4:
            raise MeasureError(f"fewer than 4 {edge} crossings")
        period = np.median(np.diff(ta))
        shift = ta - nearest(ta, tb)
        if np.any(np.abs(shift) > 0.25 * period):
            raise MeasureError("the two oscillators are more than a quarter cycle apart")
        times.append(ta)
        differences.append(-2 * math.pi * shift / period)
    order = np.argsort(np.concatenate(times))
    return np.concatenate(times)[order], np.concatenate(differences)[order]


def sensitivity(time, a, b, shape, count, charge, spacing=SPACING):
    """ISF samples from the +charge oscillator a and the -charge oscillator b: the phase at
    which each charge landed (rad from the rising zero crossing midway between a and b) and half the phase step
    between them divided by the charge (rad/C). The phase is read over the three cycles before
    each charge and before the next one."""
    centres = pulse_centres(time, shape, count)
    rises = crossings(time, a, 0.0, "rise")
    period = float(np.median(np.diff(rises)))
    others = crossings(time, b, 0.0, "rise")
    if len(others) < 2:
        raise MeasureError("the second oscillator has no rising crossings")
    rises = 0.5 * (rises + nearest(rises, others))  # the phase midway between the two
    if time[-1] < centres[-1] + spacing * period:
        raise MeasureError("the run ends before the phase after the last charge settles")
    at, difference = phase_difference(time, a, b)

    def settled(before):
        keep = (at > before - 3.5 * period) & (at < before - 0.5 * period)
        if keep.sum() < 4:
            raise MeasureError(f"too few crossings before {before:.4e} s")
        return float(np.mean(difference[keep]))

    marks = np.append(centres, centres[-1] + spacing * period)
    check_spread(phases_of(centres, rises, period), count)
    levels = np.array([settled(mark) for mark in marks])
    steps = np.diff(levels) / 2
    return phases_of(centres, rises, period), steps / charge, period


def phases_of(centres, rises, period):
    phases = []
    for centre in centres:
        previous = rises[rises <= centre]
        if len(previous) == 0:
            raise MeasureError("a charge lands before the first rising crossing")
        phases.append(2 * math.pi * (centre - previous[-1]) / period)
    return np.array(phases)


def check_spread(phases, count):
    """The charges must cover the cycle: no gap wider than 3/count of it."""
    ordered = np.sort(phases)
    gaps = np.diff(np.append(ordered, ordered[0] + 2 * math.pi))
    if gaps.max() > 2 * math.pi * 3 / count:
        raise MeasureError(f"the charges leave {gaps.max() / (2 * math.pi):.2f} of the cycle unsampled")


def cycle_average(phases, values):
    """Mean over one cycle of samples at unevenly spaced phases (periodic trapezoid)."""
    order = np.argsort(phases)
    theta = np.append(phases[order], phases[order][0] + 2 * math.pi)
    value = np.append(values[order], values[order][0])
    return float(np.trapezoid(value, theta) / (2 * math.pi))


def fourier_fit(phases, values, harmonics=3):
    """Least-squares Fourier series through the ISF samples; returns a function of phase and
    the rms misfit as a share of the peak."""
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    basis = np.column_stack(columns)
    if len(phases) <= basis.shape[1]:
        raise MeasureError(f"{len(phases)} ISF samples cannot fix {basis.shape[1]} Fourier terms")
    weights = np.linalg.lstsq(basis, values, rcond=None)[0]
    misfit = float(np.sqrt(np.mean((basis @ weights - values) ** 2)) / np.max(np.abs(values)))

    def at(theta):
        theta = np.asarray(theta, float)
        result = weights[0] + 0 * theta
        for n in range(1, harmonics + 1):
            result = result + weights[2 * n - 1] * np.cos(n * theta) + weights[2 * n] * np.sin(n * theta)
        return result
    return at, misfit
