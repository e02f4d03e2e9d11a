"""Nodal small-signal analysis of a few nodes, for the sizer's frequency predictions."""

import math

import numpy as np

GROUND = "0"


class Network:
    """Admittances and transconductances between named nodes; nodes not solved for are held at given voltages."""

    def __init__(self):
        self.admittances, self.sources = [], []

    def admittance(self, a, b, conductance=0.0, capacitance=0.0):
        if a != b:
            self.admittances.append((a, b, conductance, capacitance))

    def transconductance(self, out_of, into, plus, minus, gm, capacitance=0.0):
        """A current (gm + s capacitance) (v(plus) - v(minus)) that leaves node out_of and enters node into."""
        self.sources.append((out_of, into, plus, minus, gm, capacitance))

    def solve(self, unknown, held, frequency):
        """Node voltages at one frequency, with the held nodes (and ground) at their given voltages."""
        s = 2j * math.pi * frequency
        index = {node: position for position, node in enumerate(unknown)}
        known = {GROUND: 0.0, **held}
        matrix = np.zeros((len(unknown), len(unknown)), complex)
        right = np.zeros(len(unknown), complex)

        def add(row_node, column_node, value):
            if row_node not in index:
                return
            if column_node in index:
                matrix[index[row_node], index[column_node]] += value
            elif column_node in known:
                right[index[row_node]] -= value * known[column_node]
            else:
                raise KeyError(f"node {column_node!r} is neither solved for nor held")

        for a, b, conductance, capacitance in self.admittances:
            y = conductance + s * capacitance
            add(a, a, y)
            add(a, b, -y)
            add(b, b, y)
            add(b, a, -y)
        for out_of, into, plus, minus, conductance, capacitance in self.sources:
            gm = conductance + s * capacitance
            add(out_of, plus, gm)
            add(out_of, minus, -gm)
            add(into, plus, -gm)
            add(into, minus, gm)
        values = np.linalg.solve(matrix, right)
        return {node: complex(values[index[node]]) for node in unknown} | {node: complex(value) for node, value in known.items()}


def crossing(transfer, low=1.0, high=1e10, points=400):
    """The lowest frequency at which |transfer(f)| falls through 1, found on a log grid and refined by bisection."""
    grid = np.logspace(math.log10(low), math.log10(high), points)
    magnitudes = [abs(transfer(f)) for f in grid]
    if magnitudes[0] <= 1:
        raise ValueError(f"the gain is {magnitudes[0]:.3g} already at {low:g} Hz")
    for index in range(1, len(grid)):
        if magnitudes[index] <= 1:
            lower, upper = math.log10(grid[index - 1]), math.log10(grid[index])
            for _ in range(60):
                middle = (lower + upper) / 2
                if abs(transfer(10 ** middle)) > 1:
                    lower = middle
                else:
                    upper = middle
            return 10 ** ((lower + upper) / 2)
    raise ValueError(f"the gain stays above 1 up to {high:g} Hz")


def phase_at(transfer, frequency, low=1.0, points=400):
    """The phase of transfer at frequency in degrees, unwrapped from low frequency."""
    grid = np.logspace(math.log10(low), math.log10(frequency), points)
    phases = np.unwrap([np.angle(transfer(f)) for f in grid])
    return float(np.degrees(phases[-1]))
