"""Hand estimate of a two-stage Miller amplifier's unity-gain loop, with a nulling resistor."""

import math


def loop(gm1, gm2, cs, cl, c1, rz):
    """Unity-gain frequency (Hz) and phase margin (deg) of the follower.

    gm1 is one side of the input pair, gm2 the second stage, cs the Miller capacitor, cl the load,
    c1 the first stage's output node and rz the nulling resistor, all in SI units.
    """
    if min(gm1, gm2, cs, cl, c1, rz) <= 0:
        raise ValueError("every element of the loop must be positive")
    unity = gm1 / cs
    second = gm2 * cs / (c1 * cs + c1 * cl + cs * cl)
    third = 1 / (rz * c1)
    phase = 90 - math.degrees(math.atan(unity / second) + math.atan(unity / third))
    excess = rz - 1 / gm2
    if excess:
        # the zero sits at 1 / (cs (rz - 1/gm2)), in the left half-plane when rz is the larger
        zero = 1 / (cs * abs(excess))
        phase += math.copysign(math.degrees(math.atan(unity / zero)), excess)
    return unity / (2 * math.pi), phase
