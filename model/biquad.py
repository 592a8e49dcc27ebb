"""Small-signal model of the torgm biquad, one side of the differential half circuit.

Node 1 (C1) carries the input, damping and second-gyrator cells, node 2 (C2)
the first gyrator, and the follower buffers node 2 to the output:

    (Y1 + Gq) v1 + G2 v2 = Gin vin + j1
        -G1 v1 + Y2 v2   = j2

At a code every cell has the same n = code + 1 units on, so Gin = Gq = G1 =
G2 = G, and the response is H = Hf G^2 / ((Y1 + G) Y2 + G^2).
"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class Cell:
    """One programmable cell at a code: n units of gu behind one parasitic pole."""

    units: int
    gu: float      # S, one unit at low frequency
    tau: float     # s, the parasitic pole's time constant
    go: float      # S, output conductance of all ten slices, on and off
    cout: float    # F, output capacitance a side
    cin: float     # F, input capacitance a side

    def gm(self, s):
        return self.units * self.gu / (1 + s * self.tau)

    def output_admittance(self, s):
        return self.go + s * self.cout


@dataclass
class Node:
    """An integrating capacitor with its lead resistor and the node's fixed load."""

    c: float       # F
    r: float       # Ohm

    def admittance(self, s):
        return s * self.c / (1 + s * self.r * self.c)


@dataclass
class Biquad:
    cell: Cell
    node1: Node
    node2: Node
    source_r: float = 1e3   # Ohm a side, the specification's source

    def node_admittances(self, s):
        cell = self.cell
        # node 1: outputs of in, q and g2, inputs of q and g1
        y1 = self.node1.admittance(s) + 3 * cell.output_admittance(s) + 2 * s * cell.cin
        # node 2: output of g1, input of g2
        y2 = self.node2.admittance(s) + cell.output_admittance(s) + s * cell.cin
        return y1, y2

    def response(self, freq, follower):
        """Output and node-2 responses to the differential source.

        follower is the follower's closed-loop response at freq. The input
        cell's gates load the 1 kOhm source; the 250 kOhm input common-mode
        resistors are left out, as they move only the DC gain (0.4%).
        """
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        g = self.cell.gm(s)
        y1, y2 = self.node_admittances(s)
        source = 1 / (1 + self.source_r * s * self.cell.cin)
        node2 = source * g * g / ((y1 + g) * y2 + g * g)
        return follower * node2, node2

    def noise_transfers(self, freq, follower):
        """Output voltage for a differential current into node 1 and node 2."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        g = self.cell.gm(s)
        y1, y2 = self.node_admittances(s)
        det = (y1 + g) * y2 + g * g
        return follower * g / det, follower * (y1 + g) / det

    def output_noise(self, freq, follower, array_noise, follower_noise, temp_c):
        """Differential output noise density in V^2/Hz.

        array_noise is one array's short-circuit noise, the density of
        i_p - i_n; follower_noise that of both followers at the output.
        Three arrays drive node 1 and one drives node 2. The rppd leads add
        under 1% of an array's noise current and are left out.
        """
        to_node1, to_node2 = self.noise_transfers(freq, follower)
        output, _ = self.response(freq, follower)
        kt = BOLTZMANN * (temp_c + 273.15)
        source = 4 * kt * 2 * self.source_r * np.abs(output) ** 2
        arrays = array_noise * (3 * np.abs(to_node1) ** 2 + np.abs(to_node2) ** 2)
        return arrays + follower_noise + source


def cutoff(freq, response):
    """-3 dB frequency against the response's first (lowest) point."""
    freq = np.asarray(freq, dtype=float)
    db = 20 * np.log10(np.abs(response))
    level = db[0] - 3.0
    below = np.nonzero(db < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the response never falls 3 dB below its first point")
    k = below[0]
    share = (db[k - 1] - level) / (db[k - 1] - db[k])
    return float(10 ** (np.log10(freq[k - 1]) + share * np.log10(freq[k] / freq[k - 1])))


def quality(freq, node2):
    """Q as the ac bench takes it: |H2(f90)| / |H2(0)| at -90 degrees."""
    freq = np.asarray(freq, dtype=float)
    sign = 1 if node2[0].real >= 0 else -1
    phase = np.degrees(np.unwrap(np.angle(sign * node2)))
    past = np.nonzero(phase <= -90.0)[0]
    if len(past) == 0 or past[0] == 0:
        raise ValueError("the node-2 phase never reaches -90 degrees")
    k = past[0]
    share = (phase[k - 1] + 90.0) / (phase[k - 1] - phase[k])
    log_f = np.log10(freq[k - 1]) + share * np.log10(freq[k] / freq[k - 1])
    magnitude = np.interp(log_f, np.log10(freq[k - 1:k + 1]), np.abs(node2[k - 1:k + 1]))
    return float(magnitude / np.abs(node2[0]))


def integrated(freq, density, low, high):
    """RMS of a V^2/Hz density between low and high."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError("too few noise points in the band")
    f = freq[inside]
    d = np.asarray(density)[inside]
    return float(np.sqrt(np.sum((d[1:] + d[:-1]) * np.diff(f)) / 2))
