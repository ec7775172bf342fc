import argparse
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

OUT_OF_BAND_GAIN = 1.5
K1 = 0.5  # Cs1/Ci1 = 6 pF / 12 pF
K2 = 0.5  # Cs2/Ci2 = 0.25 pF / 0.5 pF
THRESHOLD = 0.5
UNIT_FF = 100.0


@dataclass(frozen=True)
class Ntf:
    zeros: np.ndarray
    poles: np.ndarray

    @property
    def numerator(self):
        return np.real(np.poly(self.zeros))

    @property
    def denominator(self):
        return np.real(np.poly(self.poles))

    def response(self, frequency):
        """Complex NTF at frequency as a fraction of the clock."""
        z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float))
        return (np.polyval(self.numerator[::-1], z_inverse)
                / np.polyval(self.denominator[::-1], z_inverse))

    def peak_gain(self, points=4097):
        """Largest |NTF| on the unit circle, refined around the best grid point."""
        frequency = np.linspace(0.0, 0.5, points)
        magnitude = np.abs(self.response(frequency))
        best = int(np.argmax(magnitude))
        low = frequency[max(best - 1, 0)]
        high = frequency[min(best + 1, points - 1)]
        refined = optimize.minimize_scalar(lambda f: -abs(self.response(f)), bounds=(low, high),
                                           method="bounded", options={"xatol": 1e-12})
        return float(max(magnitude[best], -refined.fun))


def butterworth_poles(order, corner):
    """Poles of the bilinear Butterworth high-pass, flat in magnitude at z = -1."""
    _, denominator = signal.butter(order, corner, btype="highpass")
    return np.roots(denominator)


def toolbox_poles(order, corner):
    """Pole placement of synthesizeNTF in the Delta-Sigma Toolbox (optimisation off)."""
    angle = (2 * np.arange(1, order + 1) - 1) * np.pi / order
    middle = 1 - 0.5 * corner ** (2.0 / order) * np.exp(1j * angle)
    poles = middle - np.sqrt(middle ** 2 - 1)
    outside = np.abs(poles) > 1
    poles[outside] = 1 / poles[outside]
    return poles


# The Toolbox formula is flat at z = -1 only approximately and gives a1 = 0.775 and a2 = 0.216
# at a gain of 1.5, so the bilinear Butterworth is the default and the other is kept to compare.
PLACEMENTS = {"butterworth": butterworth_poles, "toolbox": toolbox_poles}


def synthesize(order=2, gain=OUT_OF_BAND_GAIN, placement="butterworth"):
    """NTF with every zero at DC and flat poles for the given out-of-band gain."""
    zeros = np.ones(order)
    poles_for = PLACEMENTS[placement]

    # The peak grows with the corner, so a bracketing root search gives the exact gain.
    def excess(corner):
        return Ntf(zeros, poles_for(order, corner)).peak_gain() - gain

    corner = optimize.brentq(excess, 1e-4, 0.99, xtol=1e-15, rtol=1e-15)
    return Ntf(zeros, np.sort_complex(poles_for(order, corner)))


def ciff_coefficients(ntf):
    """Feedforward a1, a2 of the two delaying integrators for an NTF with zeros at DC."""
    numerator = ntf.numerator
    if len(numerator) != 3 or not np.allclose(numerator, [1.0, -2.0, 1.0]):
        raise ValueError("the CIFF loop needs a second-order NTF with both zeros at DC")
    denominator = ntf.denominator / ntf.denominator[0]

    # D(z) = 1 + (a1 - 2) z^-1 + (1 - a1 + a2) z^-2
    a1 = denominator[1] + 2
    a2 = denominator[2] - 1 + a1
    return float(a1), float(a2)


def ntf_from_coefficients(a1, a2):
    denominator = np.array([1.0, a1 - 2.0, 1.0 - a1 + a2])
    return Ntf(np.ones(2), np.roots(denominator))


def summing_weights(a1, a2, k1=K1, k2=K2):
    """Weights of u, x1, x2 and the threshold at the comparator input."""
    return {"u": 1.0, "x1": a1 / k1, "x2": a2 / (k1 * k2), "threshold": THRESHOLD}


def unit_counts(weights, tolerance=0.02, largest=64):
    """Smallest whole numbers of units that hold every weight ratio within tolerance."""
    values = np.array(list(weights.values()))
    smallest = values.min()
    for units in range(1, largest + 1):
        counts = np.round(values / smallest * units)
        if np.all(counts > 0) and np.all(np.abs(counts * smallest / units - values) <= tolerance * values):
            return dict(zip(weights, counts.astype(int)))
    raise ValueError(f"no unit count up to {largest} meets a tolerance of {tolerance}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="NTF synthesis and CIFF coefficients")
    parser.add_argument("--gain", type=float, default=OUT_OF_BAND_GAIN)
    parser.add_argument("--placement", choices=sorted(PLACEMENTS), default="butterworth")
    parser.add_argument("--unit-ff", type=float, default=UNIT_FF)
    parser.add_argument("--tolerance", type=float, default=0.02,
                        help="largest relative error of a weight built from whole units")
    args = parser.parse_args(argv)

    ntf = synthesize(gain=args.gain, placement=args.placement)
    a1, a2 = ciff_coefficients(ntf)
    weights = summing_weights(a1, a2)
    counts = unit_counts(weights, args.tolerance)
    scale = weights["threshold"] / counts["threshold"]
    built = ntf_from_coefficients(weights["x1"] * K1, weights["x2"] * K1 * K2)
    rounded = ntf_from_coefficients(counts["x1"] * scale * K1, counts["x2"] * scale * K1 * K2)
    band_edge = 1000.0 / 256000.0

    print(f"out_of_band_gain = {ntf.peak_gain():.6f}")
    print(f"a1 = {a1:.6f}")
    print(f"a2 = {a2:.6f}")
    for pole in ntf.poles:
        print(f"pole = {pole.real:.6f} {pole.imag:+.6f}j")
    print(f"ntf_1khz_db = {20 * np.log10(abs(built.response(band_edge))):.2f}")
    print(f"k1 = {K1}")
    print(f"k2 = {K2}")
    print()
    print(f"{'input':<10} {'weight':>8} {'units':>6} {'fF':>8} {'error %':>8}")
    for name, weight in weights.items():
        value = counts[name] * scale
        print(f"{name:<10} {weight:8.4f} {counts[name]:6d} {counts[name] * args.unit_ff:8.0f} "
              f"{100 * (value / weight - 1):8.2f}")
    total = sum(counts.values())
    print(f"{'total':<10} {'':>8} {total:6d} {total * args.unit_ff:8.0f}")
    print()
    print(f"rounded_out_of_band_gain = {rounded.peak_gain():.4f}")
    print(f"rounded_ntf_1khz_db = {20 * np.log10(abs(rounded.response(band_edge))):.2f}")


if __name__ == "__main__":
    main()
