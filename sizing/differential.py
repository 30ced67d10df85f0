import argparse
import math
from dataclasses import dataclass, replace
from pathlib import Path

from sizing import lna

# Each mode's half circuit is an lna.Design, so Zin, gain and NF come from sarwi's model
# unchanged. The bias nodes are taken as AC grounds in both modes, and the centre tap's return
# as lossless. Ports are 50 ohm a side, which is 50 ohm a half in either mode.

MODES = ("differential", "common")


@dataclass(frozen=True)
class Equivalent:
    # a series L and R seen by one half circuit, with its Q at the design frequency
    inductance: float
    resistance: float
    quality: float


@dataclass(frozen=True)
class CentreTapped:
    half_inductance: float          # l, each half, H
    coupling: float                 # k, 0 <= k < 1
    centre_return: float = 0.0      # inductance from the centre tap to its rail, H
    quality: float = lna.INDUCTOR_QUALITY
    frequency: float = lna.FREQUENCY

    def __post_init__(self):
        for name in ("half_inductance", "coupling", "centre_return", "quality", "frequency"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"centre-tapped inductor: {name} {value!r} is not a number")
        checks = (
            ("half_inductance", 0 < self.half_inductance < math.inf),
            ("coupling", 0 <= self.coupling < 1),
            ("centre_return", 0 <= self.centre_return < math.inf),
            ("quality", self.quality > 0),
            ("frequency", 0 < self.frequency < math.inf),
        )
        for name, valid in checks:
            if not valid:
                raise ValueError(f"centre-tapped inductor: {name} {getattr(self, name)!r} is out of range "
                                 "(0 < l, 0 <= k < 1, 0 <= return, all finite; 0 < Q)")

    @property
    def differential_inductance(self):
        return self.half_inductance * (1 + self.coupling)

    @property
    def resistance(self):
        # each half's series loss, the R of inductor_ct_q10
        return lna.series_resistance(self.differential_inductance, self.frequency, self.quality)

    def equivalent(self, mode):
        if mode == "differential":
            return Equivalent(self.differential_inductance, self.resistance, self.quality)
        if mode == "common":
            inductance = self.half_inductance * (1 - self.coupling) + 2 * self.centre_return
            # same R, so Q scales with the inductance: 10 (1 - k) / (1 + k) with no return
            quality = self.quality * inductance / self.differential_inductance
            return Equivalent(inductance, self.resistance, quality)
        raise ValueError(f"mode '{mode}' is not one of {', '.join(MODES)}")


def half_circuit(design, source, drain, mode):
    # one half of the differential amplifier in the given mode, as a single-ended Design
    source_equivalent = source.equivalent(mode)
    drain_equivalent = drain.equivalent(mode)
    return replace(design,
                   source_inductance=source_equivalent.inductance,
                   source_quality=source_equivalent.quality,
                   drain_inductance=drain_equivalent.inductance,
                   drain_quality=drain_equivalent.quality)


# SHIPPED DIFFERENTIAL DESIGN
# sarwi's half with Ls and Ld halves of sarwi's 1.1 nH and 11.6 nH over 1 + k. The gate
# inductors were re-centred on the differential schematic (10.65 nH against sarwi's 10.35 nH).

SHIPPED_COUPLING = 0.5
SHIPPED_GATE = 10.65e-9
SHIPPED_SOURCE_HALF = 1.1e-9 / (1 + SHIPPED_COUPLING)
SHIPPED_DRAIN_HALF = 11.6e-9 / (1 + SHIPPED_COUPLING)


def shipped_inductors(source_coupling=SHIPPED_COUPLING, drain_coupling=SHIPPED_COUPLING,
                      source_return=0.0, drain_return=0.0):
    source = CentreTapped(SHIPPED_SOURCE_HALF, source_coupling, source_return)
    drain = CentreTapped(SHIPPED_DRAIN_HALF, drain_coupling, drain_return)
    return source, drain


def shipped_halves(corner, source, drain, separate_fingers=True, gate_inductance=SHIPPED_GATE):
    design = replace(lna.shipped(corner, separate_fingers), gate_inductance=gate_inductance)
    return {mode: half_circuit(design, source, drain, mode) for mode in MODES}


# REPORT

def inductor_lines(name, inductor):
    lines = [
        (f"{name}_half_nh", inductor.half_inductance * 1e9, 4),
        (f"{name}_k", inductor.coupling, 2),
        (f"{name}_return_nh", inductor.centre_return * 1e9, 3),
        (f"{name}_half_r_ohm", inductor.resistance, 4),
    ]
    for mode, tag in (("differential", "dm"), ("common", "cm")):
        equivalent = inductor.equivalent(mode)
        lines += [
            (f"{tag}_{name}_nh", equivalent.inductance * 1e9, 4),
            (f"{tag}_{name}_q", equivalent.quality, 2),
        ]
    return lines


def corner_lines(prefix, halves):
    differential = halves["differential"]
    common = halves["common"]
    dm_impedance = lna.input_impedance(differential)
    cm_impedance = lna.input_impedance(common)
    return [
        (f"{prefix}_dm_zin_real_ohm", dm_impedance.real, 2),
        (f"{prefix}_dm_zin_imag_ohm", dm_impedance.imag, 2),
        (f"{prefix}_sdd11_db", lna.reflection_db(differential), 1),
        (f"{prefix}_sdd21_db", lna.gain_db(differential), 2),
        (f"{prefix}_nf_db", lna.noise_figure_db(differential), 2),
        (f"{prefix}_cm_zin_real_ohm", cm_impedance.real, 2),
        (f"{prefix}_cm_zin_imag_ohm", cm_impedance.imag, 2),
        (f"{prefix}_scc11_db", lna.reflection_db(common), 1),
        (f"{prefix}_scc21_db", lna.gain_db(common), 2),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sizing.differential",
        description="sarwi_diff's shipped sizes: differential-mode and common-mode half circuits")
    parser.add_argument("--tables", default=lna.TABLE_FOLDER, type=Path)
    parser.add_argument("--one-instance", action="store_true",
                        help="M1 and M2 as one ng=35 instance each instead of repeated fingers")
    parser.add_argument("--ks", default=SHIPPED_COUPLING, type=float, help="coupling of Ls's halves")
    parser.add_argument("--kd", default=SHIPPED_COUPLING, type=float, help="coupling of Ld's halves")
    parser.add_argument("--ls-return-nh", default=0.0, type=float, help="Ls's centre tap to VSS, nH")
    parser.add_argument("--ld-return-nh", default=0.0, type=float, help="Ld's centre tap to VDD, nH")
    arguments = parser.parse_args(argv)

    try:
        source, drain = shipped_inductors(arguments.ks, arguments.kd,
                                          arguments.ls_return_nh * 1e-9, arguments.ld_return_nh * 1e-9)
    except ValueError as error:
        parser.error(str(error))
    typical = lna.corner_tables("tt", arguments.tables)
    slow = lna.corner_tables("ss_hot", arguments.tables)
    separate = not arguments.one_instance
    design = replace(lna.shipped(typical, separate), gate_inductance=SHIPPED_GATE)
    lines = [
        ("m1_fingers_a_side", design.amplifier.fingers, 0),
        ("m2_fingers_a_side", design.cascode.fingers, 0),
        ("drain_current_ma_a_side", design.amplifier.drain_current * 1e3, 3),
        ("c_ext_ff", design.external_capacitance * 1e15, 1),
        ("lg_nh_each", design.gate_inductance * 1e9, 3),
    ]
    lines += inductor_lines("ls", source) + inductor_lines("ld", drain)
    lines += corner_lines("tt", shipped_halves(typical, source, drain, separate))
    lines += corner_lines("ss_hot", shipped_halves(slow, source, drain, separate))
    print(lna.format_lines(lines))


if __name__ == "__main__":
    main()
