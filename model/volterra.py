import math


class FitError(Exception):
    pass


# LINEAR LOOP
# The model's core: the gate voltage vg drives rg, and the gate network's zg in series with it,
# into cgs, whose voltage vc controls the drain current id = g1 H (vc + n), with
# H = 1 / (1 + j f / fp) and n = k2 vc^2 + k3 vc^3, k = g / g1. The source returns the gate and
# drain currents through zs, so vs = zs (s cgs vc + id), and
#     vc D = vg - zs g1 H n,   D = 1 + s cgs (rg + zg + zs) + zs g1 H.
# A nonlinear term n at a frequency where vg has nothing gives id = g1 H n (1 + s cgs (rg + zg + zs)) / D.
# A forced gate has zg = 0. Behind a gate network, vg is its Thevenin voltage, drive (f) times the
# source's EMF.

def impedance(z, frequency):
    """z at a signed frequency; a real network gives the conjugate at negative frequencies"""
    if z is None:
        return 0j
    return z(frequency) if frequency >= 0 else z(-frequency).conjugate()


def pole(core, frequency):
    return 1 / (1 + 1j * frequency / core["fp"])


def gate_series(core, z_gate, frequency):
    return core["rg"] + impedance(z_gate, frequency)


def loop(core, z, frequency, z_gate=None):
    s = 2j * math.pi * frequency
    zs = impedance(z, frequency)
    return 1 + s * core["cgs"] * (gate_series(core, z_gate, frequency) + zs) + zs * core["g1"] * pole(core, frequency)


def drain_transfer(core, z, frequency, z_gate=None):
    """id / n: the drain current of a nonlinear term n, with its own feedback through zs"""
    s = 2j * math.pi * frequency
    zs = impedance(z, frequency)
    return (core["g1"] * pole(core, frequency) * (1 + s * core["cgs"] * (gate_series(core, z_gate, frequency) + zs))
            / loop(core, z, frequency, z_gate))


def gate_tone(amplitude, frequency, drive):
    """the gate's tone at a signed frequency: the amplitude itself, or through the gate network"""
    return amplitude if drive is None else amplitude * impedance(drive, frequency)


def first_order_current(core, z_first, amplitude, frequency, z_gate=None, drive=None):
    """drain current phasor (A peak) of one gate tone of amplitude (V peak)"""
    return (core["g1"] * pole(core, frequency) * gate_tone(amplitude, frequency, drive)
            / loop(core, z_first, frequency, z_gate))


# TWO TONES
# Terms are coefficients of exp(j 2 pi f t), half the phasor. A tone of amplitude a gives a / 2 at +f.

def second_order(core, z_second, frequency, square, z_gate=None):
    """vc at a second-order frequency, from the coefficient of vc1^2 there"""
    zs = impedance(z_second, frequency)
    return -zs * pole(core, frequency) * core["g2"] * square / loop(core, z_second, frequency, z_gate)


def im3_current(core, z_first, z_second, amplitude, tones, z_gate=None, drive=None):
    """drain current phasor (A peak) at 2 f1 - f2 for two gate tones of amplitude (V peak) each

    Fundamentals and the product see z_first at the source, second-order currents z_second.
    The product has the cubic term k3 vc1^3 and the mixing 2 k2 vc1 vc2 of the fundamentals with
    the second-order voltages at 2 f1 and f1 - f2, which the source impedance feeds back.
    """
    f1, f2 = tones
    k2 = core["g2"] / core["g1"]
    k3 = core["g3"] / core["g1"]

    # first order, vc1 = vg / D, at f1 and -f2
    vc_f1 = gate_tone(amplitude, f1, drive) / 2 / loop(core, z_first, f1, z_gate)
    vc_minus_f2 = gate_tone(amplitude, -f2, drive) / 2 / loop(core, z_first, -f2, z_gate)

    # second order, vc2 D = -zs g1 H k2 vc1^2, at 2 f1 and f1 - f2
    vc_double = second_order(core, z_second, 2 * f1, vc_f1 * vc_f1, z_gate)
    vc_difference = second_order(core, z_second, f1 - f2, 2 * vc_f1 * vc_minus_f2, z_gate)

    # third order, n3 = k3 vc1^3 + 2 k2 vc1 vc2, at 2 f1 - f2
    n3 = 3 * k3 * vc_f1 * vc_f1 * vc_minus_f2 + 2 * k2 * (vc_minus_f2 * vc_double + vc_f1 * vc_difference)
    return 2 * drain_transfer(core, z_first, 2 * f1 - f2, z_gate) * n3


def fit_g3(core, target_a, z_first, z_second, amplitude, tones, z_gate=None, drive=None):
    """the real g3 for which the model's IM3 current has the magnitude target_a

    The product is affine in g3, alpha g3 + beta, so |alpha g3 + beta| = target has up to two roots.
    The root of the sign of core["g3"] (the DC sweep's) is taken, the nearer one where both are.
    """
    if not (math.isfinite(target_a) and target_a > 0):
        raise FitError(f"IM3 target {target_a!r} A is not a positive current")
    beta = im3_current(dict(core, g3=0.0), z_first, z_second, amplitude, tones, z_gate, drive)
    alpha = im3_current(dict(core, g3=1.0), z_first, z_second, amplitude, tones, z_gate, drive) - beta

    # alpha^2 g3^2 + 2 Re(alpha beta*) g3 + beta^2 - target^2 = 0
    scale = abs(alpha) ** 2
    middle = (alpha * beta.conjugate()).real / scale
    discriminant = middle ** 2 - (abs(beta) ** 2 - target_a ** 2) / scale
    if discriminant < 0:
        floor = abs((alpha.conjugate() * beta).imag) / abs(alpha)
        raise FitError(f"IM3 current {target_a:.4g} A is under the least the model can give, {floor:.4g} A")
    roots = (-middle - math.sqrt(discriminant), -middle + math.sqrt(discriminant))
    same_sign = [root for root in roots if root * core["g3"] > 0]
    if not same_sign:
        raise FitError(f"IM3 current {target_a:.4g} A: the roots g3 = {roots[0]:.4g} and {roots[1]:.4g} S/V^2 "
                       f"are not of the sign of the DC sweep's {core['g3']:.4g}")
    return min(same_sign, key=lambda root: abs(root - core["g3"]))
