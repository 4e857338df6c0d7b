"""Hand estimate of a two-stage Miller amplifier's unity-gain loop, with a nulling resistor and a current mirror."""

import math


def transfer(frequency, gm1, gm2, cs, cl, c1, rz, mirror=None, gl=0.0):
    """Loop gain of the follower at frequency (Hz).

    Above the mirror's pole (Hz) only the direct side's current reaches the first stage's output, so the
    mirror adds a pole there and a zero at twice it. gl is the output's load conductance: with the
    second stage's gain gm2 / gl finite, the Miller integrator's gain is scaled by gm2 / (gm2 + gl).
    """
    s = 2j * math.pi * frequency
    second = gm2 * cs / (c1 * cs + c1 * cl + cs * cl)
    third = 1 / (rz * c1)
    # the zero sits at 1 / (cs (rz - 1/gm2)), in the left half-plane when rz is the larger
    gain = gm1 / (s * cs) * (1 + s * cs * (rz - 1 / gm2)) / ((1 + s / second) * (1 + s / third))
    gain *= gm2 / (gm2 + gl)
    if mirror:
        pole = 2 * math.pi * mirror
        gain *= (1 + s / (2 * pole)) / (1 + s / pole)
    return gain


def loop(gm1, gm2, cs, cl, c1, rz, mirror=None, gl=0.0):
    """Unity-gain frequency (Hz) and phase margin (deg) of the follower.

    gm1 is one side of the input pair, gm2 the second stage, cs the Miller capacitor, cl the load,
    c1 the first stage's output node, rz the nulling resistor, mirror the mirror's pole in Hz (None
    for no mirror) and gl the output's load conductance, all in SI units.
    """
    if min(gm1, gm2, cs, cl, c1, rz) <= 0 or (mirror is not None and mirror <= 0) or gl < 0:
        raise ValueError("every element of the loop must be positive, and the load conductance not negative")
    low, high = math.log10(gm1 / cs / 2 / math.pi) - 3, math.log10(gm1 / cs / 2 / math.pi) + 3
    if abs(transfer(10 ** low, gm1, gm2, cs, cl, c1, rz, mirror, gl)) < 1 or \
            abs(transfer(10 ** high, gm1, gm2, cs, cl, c1, rz, mirror, gl)) > 1:
        raise ValueError("the loop gain does not cross unity within three decades of gm1/CS")
    for _ in range(100):
        middle = (low + high) / 2
        if abs(transfer(10 ** middle, gm1, gm2, cs, cl, c1, rz, mirror, gl)) > 1:
            low = middle
        else:
            high = middle
    unity = 10 ** ((low + high) / 2)

    # phase as the sum of its factors', which does not wrap at -180 degrees
    w = 2 * math.pi * unity
    second = gm2 * cs / (c1 * cs + c1 * cl + cs * cl)
    phase = -90 + math.degrees(math.atan(w * cs * (rz - 1 / gm2)) - math.atan(w / second) - math.atan(w * rz * c1))
    if mirror:
        pole = 2 * math.pi * mirror
        phase += math.degrees(math.atan(w / (2 * pole)) - math.atan(w / pole))
    return unity, 180 + phase
