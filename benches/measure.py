import cmath
import math


class MeasureError(RuntimeError):
    pass


def find_crossing(function, start, step, increasing, tolerance, max_evaluations, value_tolerance=0.0,
                  slope=None):
    """Input at which a monotonic, possibly saturating function crosses zero.

    The search steps away from START until the sign changes, each step at least
    doubling and reaching a quarter past the secant's root, then narrows the bracket
    by Illinois false position. It stops when the bracket is narrower than TOLERANCE,
    or at a point whose value is within VALUE_TOLERANCE of zero. A known SLOPE (the
    magnitude of the function's change per unit of input) sets the first step a quarter
    beyond the root that it predicts, in place of STEP.
    """
    if step <= 0 or tolerance <= 0 or max_evaluations < 2 or value_tolerance < 0:
        raise ValueError("step, tolerance and max_evaluations must be positive, value_tolerance not negative")
    if slope is not None and not slope > 0:
        raise ValueError("a slope must be positive")
    sense = 1.0 if increasing else -1.0
    history = []

    def evaluate(x):
        if len(history) >= max_evaluations:
            raise MeasureError(f"no crossing within {max_evaluations} evaluations: {history}")
        y = float(function(x))
        if math.isnan(y):
            raise MeasureError(f"function gave NaN at {x}")
        history.append((x, y))
        return y

    # BRACKET
    low_x, low_y = start, evaluate(start)
    if abs(low_y) <= value_tolerance or low_y == 0.0:
        return start, history
    direction = -sense if low_y > 0 else sense
    distance = min(1.25 * abs(low_y) / slope, 64.0 * step) if slope else step
    while True:
        high_x = start + direction * distance
        high_y = evaluate(high_x)
        if abs(high_y) <= value_tolerance or high_y == 0.0:
            return high_x, history
        if (high_y > 0) != (low_y > 0):
            break
        reach = 2.0 * distance
        if high_y != low_y:
            secant = high_x - high_y * (high_x - low_x) / (high_y - low_y)
            reach = max(reach, 1.25 * (secant - start) * direction)
        low_x, low_y = high_x, high_y
        distance = min(reach, distance * 64.0)

    # ILLINOIS FALSE POSITION
    a_x, a_y, b_x, b_y = low_x, low_y, high_x, high_y
    side = 0
    while abs(b_x - a_x) > tolerance:
        x = b_x - b_y * (b_x - a_x) / (b_y - a_y)
        y = evaluate(x)
        if abs(y) <= value_tolerance:
            return x, history
        if (y > 0) == (b_y > 0):
            b_x, b_y = x, y
            if side == -1:
                a_y *= 0.5
            side = -1
        else:
            a_x, a_y = x, y
            if side == 1:
                b_y *= 0.5
            side = 1
        if abs(y) < 1e-12:
            break
    root = b_x - b_y * (b_x - a_x) / (b_y - a_y)
    return root, history


def slope_near_root(history):
    """Magnitude of the slope between the two points of HISTORY nearest zero, or None for fewer than two."""
    if len(history) < 2:
        return None
    (x1, y1), (x2, y2) = sorted(history, key=lambda point: abs(point[1]))[:2]
    return abs((y2 - y1) / (x2 - x1)) if x2 != x1 and y2 != y1 else None


def loop_from_closed(h):
    """Loop gain T of a unity-feedback loop from its closed-loop response H = T / (1 + T)."""
    if h == 1:
        raise MeasureError("closed-loop gain of exactly one gives no loop gain")
    return h / (1 - h)


def phase_margin(frequencies, closed_loop):
    """Unity-gain frequency and phase margin of T = H / (1 - H), from a swept H."""
    if len(frequencies) != len(closed_loop) or len(frequencies) < 2:
        raise MeasureError("need matching frequency and response lists of two points or more")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    loop = [loop_from_closed(complex(h)) for h in closed_loop]
    magnitudes = [abs(t) for t in loop]
    phases = [math.degrees(cmath.phase(t)) for t in loop]
    # a positive-feedback loop starts near 180 degrees, taken as -180 so its margin is not positive
    if phases[0] > 90:
        phases[0] -= 360
    for k in range(1, len(phases)):
        while phases[k] - phases[k - 1] > 180:
            phases[k] -= 360
        while phases[k] - phases[k - 1] < -180:
            phases[k] += 360
    if magnitudes[0] <= 1:
        raise MeasureError(f"loop gain {magnitudes[0]:.3g} is below one at the lowest frequency")
    for k in range(1, len(loop)):
        if magnitudes[k] <= 1 < magnitudes[k - 1]:
            span = math.log(magnitudes[k - 1]) - math.log(magnitudes[k])
            share = math.log(magnitudes[k - 1]) / span
            log_f = math.log(frequencies[k - 1]) + share * (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return math.exp(log_f), 180.0 + phase
    raise MeasureError("loop gain never falls to one in the swept range")


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no values to pick from")
    if any(math.isnan(v) for v in values):
        raise MeasureError("a value is NaN")
    return max(values, key=abs)


def undriven_response(inject, drive):
    """VOFF over the core's VREF with no current in the VOFF drive, at each frequency.

    INJECT and DRIVE are (VOFF, VREF) pairs from the two runs, excited from VREF's injection and
    from the drive's source, with the drive's resistor in place. The drive's source set equal to
    VOFF carries no current, so the network is then the one without the drive: with VOFF = a u + b d
    and VREF = c u + e d, d = a u / (1 - b) gives VOFF / VREF = a / (c (1 - b) + e a).
    """
    if len(inject) != len(drive) or not inject:
        raise MeasureError("need two responses of equal length")
    undriven = []
    for (a, c), (b, e) in zip(inject, drive):
        a, b, c, e = (complex(value) for value in (a, b, c, e))
        if any(cmath.isnan(value) for value in (a, b, c, e)):
            raise MeasureError("a response is NaN")
        denominator = c * (1 - b) + e * a
        if denominator == 0:
            raise MeasureError("the responses leave VREF without a response of its own")
        undriven.append(a / denominator)
    return undriven


def balance_point(points, residual):
    """Drive level of a bisection's last point, once it is shown to be the loop's balance.

    POINTS are (drive level, VOFF - drive) in the order evaluated, the bracket's two ends first. The
    ends must differ in sign, and the last point's difference must be within RESIDUAL.
    """
    if len(points) < 3:
        raise MeasureError(f"a search needs its two ends and one step, found {len(points)} points")
    if any(math.isnan(float(x)) or math.isnan(float(y)) for x, y in points):
        raise MeasureError("a search point is NaN")
    (_, low), (_, high) = points[0], points[1]
    if (low > 0) == (high > 0) or low == 0 or high == 0:
        raise MeasureError(f"the bracket's ends {low:.4g} V and {high:.4g} V have the same sign")
    level, difference = points[-1]
    if abs(difference) > residual:
        raise MeasureError(f"the search ended {difference * 1e6:.4g} uV from the balance, more than {residual * 1e6:.4g} uV")
    return float(level)
