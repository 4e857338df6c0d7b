"""Least-squares fits and tables of the kit's devices, each used only inside the range it was made on."""

import bisect
import math


class FitError(Exception):
    pass


class RangeError(FitError):
    pass


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("the fit is singular: too few distinct points")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[i][j] -= factor * rows[column][j]
    solution = [0.0] * size
    for i in reversed(range(size)):
        solution[i] = (rows[i][size] - sum(rows[i][j] * solution[j] for j in range(i + 1, size))) / rows[i][i]
    return solution


class Polynomial:
    """y = c0 + c1 x + c2 x^2 ..., fitted to points by least squares on the relative error.

    Calling it outside [low, high], the span of the points, raises RangeError.
    """

    def __init__(self, points, degree=2, tolerance=0.05, what="fit"):
        points = sorted((float(x), float(y)) for x, y in points)
        if len({x for x, _ in points}) < degree + 2:
            raise FitError(f"{what}: {len(points)} points cannot fit degree {degree} with a residual")
        if any(not math.isfinite(x) or not math.isfinite(y) or y <= 0 for x, y in points):
            raise FitError(f"{what}: a point is not a finite positive value")
        # weight each point by 1/y so that the fit holds in relative terms
        size = degree + 1
        matrix = [[sum(x ** (i + j) / y ** 2 for x, y in points) for j in range(size)] for i in range(size)]
        vector = [sum(x ** i / y for x, y in points) for i in range(size)]
        self.coefficients = _solve(matrix, vector)
        self.low, self.high = points[0][0], points[-1][0]
        self.what = what
        self.residual = max(abs(self._value(x) / y - 1) for x, y in points)
        if self.residual > tolerance:
            raise FitError(f"{what}: worst residual {self.residual:.1%} exceeds {tolerance:.0%}")

    def _value(self, x):
        return sum(c * x ** i for i, c in enumerate(self.coefficients))

    def __call__(self, x):
        if not self.low <= x <= self.high:
            raise RangeError(f"{self.what}: {x:.4g} lies outside the fitted range {self.low:.4g} to {self.high:.4g}")
        return self._value(x)


class Curve:
    """A monotonic table y(x), interpolated linearly in log x; outside its span it raises RangeError."""

    def __init__(self, points, what="table"):
        points = sorted((float(x), float(y)) for x, y in points)
        if len(points) < 2:
            raise FitError(f"{what}: fewer than two points")
        if any(x <= 0 or not math.isfinite(x) or not math.isfinite(y) for x, y in points):
            raise FitError(f"{what}: a point is not finite with a positive abscissa")
        if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise FitError(f"{what}: the abscissa is not strictly increasing")
        self.xs = [math.log(x) for x, _ in points]
        self.ys = [y for _, y in points]
        self.low, self.high = points[0][0], points[-1][0]
        self.what = what

    def __call__(self, x):
        if not self.low <= x <= self.high:
            raise RangeError(f"{self.what}: {x:.4g} lies outside the table's {self.low:.4g} to {self.high:.4g}")
        u = math.log(x)
        k = min(max(bisect.bisect_right(self.xs, u), 1), len(self.xs) - 1)
        share = (u - self.xs[k - 1]) / (self.xs[k] - self.xs[k - 1])
        return self.ys[k - 1] + share * (self.ys[k] - self.ys[k - 1])
