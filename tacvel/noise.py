"""Input-referred noise of the front end, term by term."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from tacvel.waves import WaveError, read_waves

BOLTZMANN = 1.380649e-23
HPF_UNIT_F = 350e-15
LPF_UNIT_F = 100e-15

# name the wiring on each summing and hold node (cells/hpf.spice, lpf.spice, sh.spice)
HPF_SUM_WIRE_F = 60e-15
LPF_SUM_WIRE_F = 30e-15
SH_HOLD_WIRE_F = 30e-15

# name the terms of the total, in print order
TERMS = ("c2_ktc", "chopper_ktc", "hpf_ota", "hpf_flicker", "hpf_chopped_flicker",
         "sh_ktc", "sh_ota", "sh_flicker", "lpf_ktc", "lpf_reset_ktc", "lpf_ota", "lpf_flicker")
CHOPPER_TERMS = ("chopper_ktc", "hpf_chopped_flicker")
SPECTRUM_TERMS = {"sh": ("sh_ota", "sh_flicker"), "hpf": ("hpf_ota", "hpf_flicker", "hpf_chopped_flicker"),
                  "lpf": ("lpf_ota", "lpf_flicker")}
LOOP_TERMS = {"sh_ph1": ("sh_ota",), "sh_ph2": ("sh_ota",), "hpf_ph1": ("hpf_ota",), "hpf_ph2": ("hpf_ota",),
              "lpf_ph1": ("lpf_ota",), "lpf_ph2": ("lpf_ota",)}
LOOPS = tuple(LOOP_TERMS)
BAND_POINTS = 4001
LOOP_POINTS_PER_DECADE = 200


class NoiseError(Exception):
    """A noise estimate that cannot be made from what it was given."""


@dataclass
class FrontEnd:
    """One half-circuit of the front end: capacitances in farads, clock and band in hertz.

    The parasitic capacitances to ground are each node's wiring and the input capacitance of the OTA on
    it. cgg is the gate-side capacitance of one input of the chopped HPF OTA, which the chopper moves
    from one summing node to the other at each toggle; None for an OTA without a chopper.
    """

    cin: float = 50 * HPF_UNIT_F
    cf: float = 49 * HPF_UNIT_F
    c1: float = 1 * HPF_UNIT_F
    c2: float = 1 * HPF_UNIT_F
    cg: float = 50 * HPF_UNIT_F
    hpf_sum: float = HPF_SUM_WIRE_F
    cgg: float = None
    cin2: float = 20 * LPF_UNIT_F
    cf2: float = 3 * LPF_UNIT_F
    cr2: float = 2 * LPF_UNIT_F
    lpf_sum: float = LPF_SUM_WIRE_F
    c_hold: float = 2e-12
    sh_hold: float = SH_HOLD_WIRE_F
    clock_hz: float = 2500.0
    band_hz: tuple = (0.159, 200.0)
    gain_hz: float = 20.0

    def __post_init__(self):
        # check every capacitance and frequency
        names = ("cin", "cf", "c1", "c2", "cg", "hpf_sum", "cin2", "cf2", "cr2", "lpf_sum", "c_hold", "sh_hold",
                 "clock_hz", "gain_hz")
        for name in names:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise NoiseError(f"front end {name} must be a finite number of zero or more, not {value!r}")
        for name in ("cin", "cf", "c1", "c2", "cg", "cin2", "cf2", "cr2", "c_hold", "clock_hz"):
            if getattr(self, name) <= 0:
                raise NoiseError(f"front end {name} must be positive")
        if self.cgg is not None and (not isinstance(self.cgg, (int, float)) or not 0 < self.cgg < 1e-9):
            raise NoiseError(f"front end cgg must be a capacitance in farads between 0 and 1 nF, not {self.cgg!r}")
        low, high = self.band_hz
        if not 0 < low < high <= self.clock_hz / 2:
            raise NoiseError(f"front end band {low} to {high} Hz must rise and end at or below fclk/2")

    @classmethod
    def with_unit(cls, hpf_unit_f, **settings):
        """The default unit counts with another HPF unit capacitor."""
        return cls(cin=50 * hpf_unit_f, cf=49 * hpf_unit_f, c1=hpf_unit_f, c2=hpf_unit_f,
                   cg=50 * hpf_unit_f, **settings)

    @property
    def period(self):
        return 1 / self.clock_hz

    @property
    def leak(self):
        """k = C1 C2 / (CG (CF + C1)), the HPF's loss per cycle."""
        return self.c1 * self.c2 / (self.cg * (self.cf + self.c1))

    @property
    def hpf_ph1_node(self):
        """Cs1 = CIN + CF + C1 + CG + C2 + Cp, every capacitance on the summing node in ph1."""
        return self.cin + self.cf + self.c1 + self.cg + self.c2 + self.hpf_sum

    @property
    def hpf_ph2_node(self):
        """Cs2 = C1 + CG + Cp, the summing node's capacitance in ph2 less the floating CIN and CF."""
        return self.c1 + self.cg + self.hpf_sum

    @property
    def lpf_held_gain(self):
        """g = (CF2 + Cp2) / CF2, the LPF output's move per volt at its summing node in ph1."""
        return (self.cf2 + self.lpf_sum) / self.cf2

    @property
    def sh_gain(self):
        """(Chold + Cp) / Chold, the S/H output's move per volt at its hold node."""
        return (self.c_hold + self.sh_hold) / self.c_hold

    def delay(self, frequency):
        """z^-1 at each frequency."""
        return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / self.clock_hz)

    def hpf_pole(self, frequency):
        """(CF + C1)(1 - (1 - k) z^-1), the HPF's denominator."""
        return (self.cf + self.c1) * (1 - (1 - self.leak) * self.delay(frequency))

    def hpf(self, frequency):
        """y/x = -CIN (1 - z^-1) / ((CF + C1)(1 - (1 - k) z^-1))."""
        return -self.cin * (1 - self.delay(frequency)) / self.hpf_pole(frequency)

    def hpf_from_charge(self, frequency):
        """y per coulomb added to the summing node at the start of ph1: -z^-1 / ((CF + C1)(1 - (1 - k) z^-1)).

        The summing node's charge Q fixes the ph1 output, (CF + C1) y = Cs1 s - CIN x - Q.
        """
        return -self.delay(frequency) / self.hpf_pole(frequency)

    def hpf_from_c2(self, frequency):
        """y per volt held on C2, entering like a(n-1): C2 z^-1 / ((CF + C1)(1 - (1 - k) z^-1)).

        The volts held are C2's source in ph2 less its source in the next ph1; they take C2 times
        themselves off the summing node.
        """
        return -self.c2 * self.hpf_from_charge(frequency)

    def hpf_from_ph1_sum(self, frequency):
        """y per volt on the summing node at the end of ph1.

        (Cs1 - (CIN + CF + (1 - C2/CG) Cs2) z^-1) / ((CF + C1)(1 - (1 - k) z^-1)). CIN and CF float in ph2
        and keep the ph1 charge, and C2 leaves with it.
        """
        z1 = self.delay(frequency)
        kept = self.cin + self.cf + (1 - self.c2 / self.cg) * self.hpf_ph2_node
        return (self.hpf_ph1_node - kept * z1) / self.hpf_pole(frequency)

    def hpf_from_ph2_sum(self, frequency):
        """y per volt on the summing node at the end of ph2: -(C2/CG) Cs2 z^-1 / ((CF + C1)(1 - (1 - k) z^-1)).

        The ph2 output is CG y2 = C1 y1 + Cs2 (s2 - s1), and C2 hands C2 y2 on; a steady s through both
        instants gains C2 / ((CF + C1) k) = CG/C1.
        """
        return -self.c2 / self.cg * self.hpf_ph2_node * self.delay(frequency) / self.hpf_pole(frequency)

    def lpf_pole(self, frequency):
        """(CF2 + CR2)(1 - a z^-1), a = CF2 / (CF2 + CR2), the LPF's denominator."""
        total = self.cf2 + self.cr2
        return total * (1 - self.cf2 / total * self.delay(frequency))

    def lpf(self, frequency):
        """q/y = CIN2 / ((CF2 + CR2)(1 - a z^-1))."""
        return self.cin2 / self.lpf_pole(frequency)

    def lpf_from_ph2_sum(self, frequency):
        """q per volt on the LPF summing node at the end of ph2: (Ct2 - (CF2 + Cp2) z^-1) / ((CF2 + CR2)(1 - a z^-1)) - g.

        Ct2 = CIN2 + CF2 + CR2 + Cp2. q is read at the end of the next ph1, where CF2 alone moves it by
        g (u1 - u2).
        """
        held = self.cin2 + self.cf2 + self.cr2 + self.lpf_sum
        numerator = held - (self.cf2 + self.lpf_sum) * self.delay(frequency)
        return numerator / self.lpf_pole(frequency) - self.lpf_held_gain

    def lpf_from_ph1_sum(self, frequency):
        """q per volt on the LPF summing node at the end of the next ph1: g z."""
        return self.lpf_held_gain / self.delay(frequency)

    def signal(self, frequency):
        """q/x, the front end's signal transfer."""
        return self.hpf(frequency) * self.lpf(frequency)

    def from_c2(self, frequency):
        """q per volt held on C2."""
        return self.hpf_from_c2(frequency) * self.lpf(frequency)

    def from_charge(self, frequency):
        """q per coulomb on the HPF summing node."""
        return self.hpf_from_charge(frequency) * self.lpf(frequency)

    def instants(self, stage):
        """Each sample a stage's OTA noise makes in a cycle: (seconds after the end of ph1, loop, transfer to q).

        S/H: x = x_in + g_sh (u1(n) - u2(n - 1)), the flip-around holding its noise twice.
        HPF: s1 at the end of ph1 and s2 at the end of ph2, through hpf_from_ph1_sum and hpf_from_ph2_sum.
        LPF: u2 at the end of ph2 and u1 at the end of the next ph1, through lpf_from_ph2_sum and lpf_from_ph1_sum.
        """
        half = self.period / 2
        if stage == "sh":
            return ((0.0, "sh_ph1", lambda f: self.sh_gain * self.signal(f)),
                    (half, "sh_ph2", lambda f: -self.sh_gain * self.delay(f) * self.signal(f)))
        if stage == "hpf":
            return ((0.0, "hpf_ph1", lambda f: self.hpf_from_ph1_sum(f) * self.lpf(f)),
                    (half, "hpf_ph2", lambda f: self.hpf_from_ph2_sum(f) * self.lpf(f)))
        if stage == "lpf":
            return ((half, "lpf_ph2", self.lpf_from_ph2_sum),
                    (0.0, "lpf_ph1", self.lpf_from_ph1_sum))
        raise NoiseError(f"unknown stage {stage}")


@dataclass
class Loop:
    """The closed-loop gain |T/(1 + T)| from an OTA's input noise to its summing node, at rising frequencies."""

    frequency: np.ndarray
    gain: np.ndarray
    name: str = "loop"

    def __post_init__(self):
        self.frequency, self.gain = (np.asarray(values, dtype=float) for values in (self.frequency, self.gain))
        if self.frequency.ndim != 1 or self.frequency.shape != self.gain.shape or self.frequency.size < 2:
            raise NoiseError(f"{self.name} loop needs equal arrays of two or more points")
        if not (np.all(np.isfinite(self.frequency)) and np.all(np.isfinite(self.gain))):
            raise NoiseError(f"{self.name} loop holds a value that is not finite")
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0) or np.any(self.gain < 0):
            raise NoiseError(f"{self.name} loop needs positive rising frequencies and a gain of zero or more")
        if self.gain[-1] > 0.1:
            raise NoiseError(f"{self.name} loop still passes {self.gain[-1]:.3g} at {self.frequency[-1]:.4g} Hz,"
                             " the last point; sweep it further")

    @classmethod
    def single_pole(cls, pole_hz, name="loop"):
        """1 / sqrt(1 + (f/fp)^2), from 1e-4 fp to 1e5 fp."""
        frequency = pole_hz * np.geomspace(1e-4, 1e5, 1801)
        return cls(frequency, 1 / np.sqrt(1 + (frequency / pole_hz) ** 2), name)


def check_spectrum(name, spectrum, front):
    """Frequencies and PSD (V^2/Hz) as arrays, covering the band's low edge to fclk/2."""
    if spectrum is None:
        raise NoiseError(f"{name} OTA spectrum is missing and its terms are not excluded")
    try:
        frequency, psd = (np.asarray(values, dtype=float) for values in spectrum)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} OTA spectrum must be a pair of number arrays (frequency, PSD)") from None
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError(f"{name} OTA spectrum needs equal arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise NoiseError(f"{name} OTA spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise NoiseError(f"{name} OTA spectrum needs positive rising frequencies and a PSD of zero or more")
    if frequency[0] > front.band_hz[0] or frequency[-1] < front.clock_hz / 2:
        raise NoiseError(f"{name} OTA spectrum covers {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz,"
                         f" it must cover {front.band_hz[0]:.4g} Hz to {front.clock_hz / 2:.4g} Hz")
    return frequency, psd


def log_interpolate(frequency, data_frequency, data_psd):
    """PSD at `frequency`, interpolated linearly in log frequency and log PSD, held flat past either end."""
    floor = 1e-300
    return np.exp(np.interp(np.log(frequency), np.log(data_frequency),
                            np.log(np.maximum(data_psd, floor))))


def band_grid(band):
    low, high = band
    return np.geomspace(low, high, BAND_POINTS)


def integrate_log(frequency, density):
    """Integral of density over a geometric grid, taken in ln f so power laws stay accurate."""
    return np.trapezoid(density * frequency, np.log(frequency))


def thermal_floor(spectrum, front):
    """The PSD at fclk/2, taken as the white floor that separates flicker from folded noise."""
    frequency, psd = spectrum
    return float(log_interpolate(front.clock_hz / 2, frequency, psd))


def held_variance(spectrum, loop, front):
    """Variance of one sample of the OTA noise at its summing node: integral of S |T/(1 + T)|^2 df.

    Below fclk/2 the PSD is clipped to its floor at fclk/2, because the excess there is flicker, counted
    with its own shape. The PSD is held flat past its data. Below the loop's first point the gain is held;
    past its last point it falls as 1/f, so the tail adds S g^2 f there.
    """
    frequency, psd = spectrum
    floor = thermal_floor(spectrum, front)

    # integrate the loop's range on a fine grid
    low, high = min(frequency[0], loop.frequency[0]), loop.frequency[-1]
    grid = np.geomspace(low, high, max(int(np.log10(high / low) * LOOP_POINTS_PER_DECADE), 2) + 1)
    density = log_interpolate(grid, frequency, psd)
    density = np.where(grid < front.clock_hz / 2, np.minimum(density, floor), density)
    gain = np.interp(np.log(grid), np.log(loop.frequency), loop.gain)
    variance = integrate_log(grid, density * gain ** 2)

    # add both ends in closed form
    variance += density[0] * gain[0] ** 2 * grid[0]
    variance += density[-1] * gain[-1] ** 2 * grid[-1]
    return variance


def white_in_band(variance, transfer, front, band=None):
    """Output variance in band of a white sequence of `variance` through transfer(f).

    A white sequence has the one-sided PSD 2 variance / fclk from 0 to fclk/2.
    """
    frequency = band_grid(band or front.band_hz)
    density = 2 * variance / front.clock_hz * np.abs(transfer(frequency)) ** 2
    return integrate_log(frequency, density)


def flicker_excess(spectrum, front):
    """The excess of the PSD over its floor at fclk/2, below fclk/2, as a function of frequency."""
    frequency, psd = spectrum
    floor = thermal_floor(spectrum, front)

    def excess(grid):
        grid = np.abs(grid)
        return np.where(grid < front.clock_hz / 2,
                        np.maximum(log_interpolate(np.maximum(grid, 1e-300), frequency, psd) - floor, 0), 0)
    return excess


def flicker_in_band(excess, instants, front, chopped=False, band=None):
    """Output variance in band of a slow noise v(t) sampled at each instant of a cycle.

    Below fclk/2 the samples keep their shape, so the sample at offset t enters as v(f) e^(j 2 pi f t):
    the output PSD is S(f) |sum H_i(f) e^(j 2 pi f t_i)|^2. A chopper that reverses the noise in every
    other cycle multiplies the samples by (-1)^n, so the output at f comes from v at f - fclk/2.
    """
    frequency = band_grid(band or front.band_hz)
    source = frequency - front.clock_hz / 2 if chopped else frequency
    total = sum(transfer(frequency) * np.exp(2j * np.pi * source * offset) for offset, _, transfer in instants)
    return integrate_log(frequency, excess(source) * np.abs(total) ** 2)


def white_of_instants(spectrum, loops, instants, front):
    """Output variance in band of an OTA's white noise, each instant an independent sample through its loop."""
    return sum(white_in_band(held_variance(spectrum, loops[loop], front), transfer, front)
               for _, loop, transfer in instants)


def ktc_charge_in_band(temperature_k, capacitance, front):
    """Output variance in band of a white charge of variance 2 kT C a side, both sides, entering like C2's."""
    kt = BOLTZMANN * temperature_k
    return 2 * white_in_band(2 * kt * capacitance, front.from_charge, front)


def check_loops(loops, included):
    """The loops that the included terms need, each a Loop."""
    loops = dict(loops or {})
    for name, terms in LOOP_TERMS.items():
        if any(term in included for term in terms):
            if loops.get(name) is None:
                raise NoiseError(f"the {name} loop is missing and its terms are not excluded;"
                                 " take it from the loops bench at the same temperature")
            if not isinstance(loops[name], Loop):
                raise NoiseError(f"the {name} loop must be a Loop, not {type(loops[name]).__name__}")
    return loops


def split_chopped(hpf, chopped, front):
    """The HPF OTA's spectrum outside the chopper: the whole less the part of the devices inside it."""
    frequency, psd = hpf
    chopped_frequency, chopped_psd = check_spectrum("chopped hpf", chopped, front)
    if chopped_frequency.shape != frequency.shape or not np.allclose(chopped_frequency, frequency, rtol=1e-9):
        raise NoiseError("the chopped hpf spectrum must use the hpf spectrum's frequencies")
    if np.any(chopped_psd > psd * (1 + 1e-6)):
        raise NoiseError("the chopped hpf spectrum exceeds the whole hpf spectrum")
    return frequency, np.maximum(psd - chopped_psd, 0)


def noise_terms(temperature_k, sh=None, hpf=None, lpf=None, loops=None, front=None, chopped=None, exclude=()):
    """Input-referred differential noise in uVrms, term by term, and their root sum of squares.

    ngspice has no periodic noise analysis. This is an estimate: the OTA spectra come from .noise and
    the loops from the loops bench, and each source is taken at the instants it is sampled, through
    its own discrete-time transfer to the LPF output q, integrated over front.band_hz and divided by
    the signal gain |q/x| at front.gain_hz.

    sh, hpf and lpf are (frequencies, PSD) of the S/H, HPF and LPF OTAs in V^2/Hz, each the differential
    input-referred noise of the fully differential OTA, so OTA terms are not doubled; the kT/C terms are
    computed per side and doubled. `chopped` is the part of the hpf spectrum from the devices inside the
    HPF OTA's chopper, None for an OTA without one. loops maps each name of LOOPS to a Loop. A spectrum
    or loop may be None only when every term that uses it is in `exclude`.

    Terms:
      c2_ktc    C2 samples kT/C twice a cycle: a charge of variance 2 kT C2 a side, entering like C2 a(n-1).
      chopper_ktc  each toggle moves Cgg from one summing node to the other with a frozen kT/C charge on
                it, and brings the other side's: 2 kT Cgg a side, entering like C2's charge.
      hpf_ota   HPF OTA white noise sampled at the end of ph1 and of ph2, independent samples.
      hpf_flicker  flicker of the HPF OTA devices outside the chopper (all of them without one), with the
                two instants correlated: CG/C1 below the corner.
      hpf_chopped_flicker  the in-band rest of the chopped devices' flicker, moved to fclk/2.
      sh_ktc    one kT/C sample a cycle on the 2 pF hold capacitor, entering like x(n).
      sh_ota, sh_flicker  S/H OTA noise held twice by the flip-around, u1(n) - u2(n-1).
      lpf_ktc   CIN2 samples kT/C twice a cycle: a charge of variance 2 kT CIN2 a side entering like CIN2 y(n).
      lpf_reset_ktc  CR2 leaves and joins the LPF summing node as CIN2 does, reset at the end of ph1 and
                opened first at its output end in ph2: a charge of variance 2 kT CR2 a side, entering alike.
      lpf_ota, lpf_flicker  LPF OTA noise at the end of ph2 and of the next ph1, where q is read.

    The closed-form estimate of c2_ktc is kT (CG/C1)/CF, 116 uV at 70 C for CF = 17.5 pF; through its
    own transfer it reads 0.4% higher (116.8 uV), because the LPF's gain near DC (10) exceeds its gain
    at 20 Hz (9.95).
    """
    front = front or FrontEnd()
    if not isinstance(temperature_k, (int, float)) or not 200 < temperature_k < 500:
        raise NoiseError(f"temperature {temperature_k!r} K is outside 200 K to 500 K; give kelvin")
    unknown = set(exclude) - set(TERMS)
    if unknown:
        raise NoiseError(f"unknown term {', '.join(sorted(unknown))}; terms are {', '.join(TERMS)}")
    included = [term for term in TERMS if term not in exclude]
    if chopped is None:
        included = [term for term in included if term not in CHOPPER_TERMS]
    elif front.cgg is None and "chopper_ktc" in included:
        raise NoiseError("the chopped HPF OTA needs front.cgg, its input's gate-side capacitance")

    # check the spectra and loops that included terms need
    spectra = {"sh": sh, "hpf": hpf, "lpf": lpf}
    for name, terms in SPECTRUM_TERMS.items():
        if any(term in included for term in terms):
            spectra[name] = check_spectrum(name, spectra[name], front)
    loops = check_loops(loops, included)
    outside = spectra["hpf"]
    if chopped is not None and any(term in included for term in SPECTRUM_TERMS["hpf"]):
        chopped = check_spectrum("chopped hpf", chopped, front)
        outside = split_chopped(spectra["hpf"], chopped, front)

    # sum each term at q
    output = {}
    kt = BOLTZMANN * temperature_k
    if "c2_ktc" in included:
        output["c2_ktc"] = ktc_charge_in_band(temperature_k, front.c2, front)
    if "chopper_ktc" in included:
        output["chopper_ktc"] = ktc_charge_in_band(temperature_k, front.cgg, front)
    if "hpf_ota" in included:
        output["hpf_ota"] = white_of_instants(spectra["hpf"], loops, front.instants("hpf"), front)
    if "hpf_flicker" in included:
        output["hpf_flicker"] = flicker_in_band(flicker_excess(outside, front), front.instants("hpf"), front)
    if "hpf_chopped_flicker" in included:
        output["hpf_chopped_flicker"] = flicker_in_band(flicker_excess(chopped, front), front.instants("hpf"),
                                                        front, chopped=True)
    if "sh_ktc" in included:
        output["sh_ktc"] = 2 * white_in_band(kt / front.c_hold, front.signal, front)
    if "sh_ota" in included:
        output["sh_ota"] = white_of_instants(spectra["sh"], loops, front.instants("sh"), front)
    if "sh_flicker" in included:
        output["sh_flicker"] = flicker_in_band(flicker_excess(spectra["sh"], front), front.instants("sh"), front)
    if "lpf_ktc" in included:
        output["lpf_ktc"] = 2 * white_in_band(2 * kt / front.cin2, front.lpf, front)
    if "lpf_reset_ktc" in included:
        output["lpf_reset_ktc"] = 2 * white_in_band(2 * kt * front.cr2 / front.cin2 ** 2, front.lpf, front)
    if "lpf_ota" in included:
        output["lpf_ota"] = white_of_instants(spectra["lpf"], loops, front.instants("lpf"), front)
    if "lpf_flicker" in included:
        output["lpf_flicker"] = flicker_in_band(flicker_excess(spectra["lpf"], front), front.instants("lpf"), front)

    # refer to the input
    gain = abs(front.signal(front.gain_hz))
    terms = {term: 1e6 * np.sqrt(variance) / gain for term, variance in output.items()}
    terms["total"] = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    return {term: float(value) for term, value in terms.items()}


def chopped_flicker_moved(chopped, front):
    """The chopped HPF flicker where it lands, near fclk/2, in uVrms referred to the input.

    The in-band flicker appears mirrored about fclk/2, from fclk/2 - 200 Hz to fclk/2 - 0.159 Hz at the
    output; this is its power there, divided by the signal gain at front.gain_hz. It is out of band and
    not part of the total.
    """
    chopped = check_spectrum("chopped hpf", chopped, front)
    low, high = front.band_hz
    half = front.clock_hz / 2
    mirrored = (half - high, half - low)
    variance = flicker_in_band(flicker_excess(chopped, front), front.instants("hpf"), front, chopped=True,
                               band=mirrored)
    return float(1e6 * np.sqrt(variance) / abs(front.signal(front.gain_hz)))


def device_flicker_terms(devices, front):
    """Each device's flicker through the HPF's two instants, in uVrms referred to the input, largest first.

    devices maps a device name to its (frequencies, input-referred PSD); for the devices left unchopped.
    """
    terms = {}
    for name, spectrum in devices.items():
        spectrum = check_spectrum(f"device {name}", spectrum, front)
        variance = flicker_in_band(flicker_excess(spectrum, front), front.instants("hpf"), front)
        terms[name] = float(1e6 * np.sqrt(variance) / abs(front.signal(front.gain_hz)))
    return dict(sorted(terms.items(), key=lambda item: -item[1]))


def respond(front, transfer, sequence):
    """The response of transfer(f) to one value a cycle, from rest.

    The filter runs in the frequency domain, padded by 40 time constants of the loss k, so the response
    of one sample has died out before it wraps.
    """
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or sequence.size < 2 or not np.all(np.isfinite(sequence)):
        raise NoiseError("a noise sequence must be a finite sequence of two or more values")
    length = sequence.size + int(np.ceil(40 / front.leak))
    frequency = np.fft.rfftfreq(length, 1 / front.clock_hz)
    return np.fft.irfft(np.fft.rfft(sequence, length) * transfer(frequency), length)[:sequence.size]


def c2_response(front, held):
    """q(n) for the differential volts held on C2 each cycle, through front.from_c2; held[n] enters like a(n-1)."""
    return respond(front, front.from_c2, held)


def read_spectrum(path):
    """Frequencies and input-referred PSD (V^2/Hz) from an ngspice .noise wrdata file."""
    waves = read_waves(path, ("inoise_spectrum",), scale="frequency")
    return waves["frequency"], waves["inoise_spectrum"] ** 2


def read_devices(path):
    """Each device's input-referred PSD (V^2/Hz) from a .noise wrdata file of every vector.

    The file holds onoise_spectrum, inoise_spectrum and, for each device, its total output density
    onoise_<kind>.<path>.<device> followed by its parts (<total>_flicker and so on). A device's name is the
    last instance of its path, as in xminput_a. Its input-referred PSD is its output PSD over the gain.
    """
    path = str(path)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3:
        raise NoiseError(f"{path}: needs a header and two or more rows")
    names, rows = lines[0], lines[1:]
    try:
        table = np.array([[float(value) for value in row] for row in rows if len(row) == len(names)])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if table.shape[0] != len(rows) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a row is short or holds a value that is not finite")
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, index)
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in column:
            raise NoiseError(f"{path}: no column {needed}")

    # find each device's total
    frequency = table[:, 0]
    output = table[:, column["onoise_spectrum"]]
    if np.any(output <= 0):
        raise NoiseError(f"{path}: output noise is not positive")
    gain = (table[:, column["inoise_spectrum"]] / output) ** 2
    totals = [name for name in column if name.startswith("onoise_") and name != "onoise_spectrum"
              and any(other.startswith(name + "_") for other in column)]
    if not totals:
        raise NoiseError(f"{path}: no device noise; run .noise with a points-per-summary of 1")
    devices = {}
    for name in totals:
        device = name.split(".")[-2] if name.count(".") >= 2 else name
        psd = table[:, column[name]] ** 2 * gain
        devices[device] = (frequency, devices[device][1] + psd if device in devices else psd)

    # check the parts add up
    whole = sum(psd for _, psd in devices.values())
    inoise = table[:, column["inoise_spectrum"]] ** 2
    if not np.allclose(whole, inoise, rtol=1e-3, atol=0):
        raise NoiseError(f"{path}: the devices add to {np.max(np.abs(whole / inoise - 1)):.3g} off the total")
    return devices


def read_loops(path):
    """Each loop of LOOPS from the loops bench's loops_closed.txt: |T/(1 + T)| by frequency."""
    try:
        waves = read_waves(path, LOOPS, scale="frequency")
    except WaveError as error:
        raise NoiseError(str(error)) from None
    return {name: Loop(waves["frequency"], waves[name], name) for name in LOOPS}


def print_terms(terms, moved=None):
    """Print each term and the total as figures, and where the chopped flicker went."""
    terms = dict(terms)
    total = terms.pop("total")
    for term, value in terms.items():
        print(f"vn_{term}_uvrms = {value:.4g}")
    print(f"vn_uvrms = {total:.4g}")
    if moved is not None:
        print(f"hpf_flicker_at_half_clock_uvrms = {moved:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacvel.noise",
                                     description="Input-referred noise of the front end, term by term.")
    parser.add_argument("--temp", type=float, required=True, help="temperature in kelvin")
    parser.add_argument("--sh", help="S/H OTA .noise file")
    parser.add_argument("--hpf", help="HPF OTA .noise file")
    parser.add_argument("--lpf", help="LPF OTA .noise file")
    parser.add_argument("--hpf-devices", help="HPF OTA .noise file of every vector, for a chopped OTA")
    parser.add_argument("--chopped", nargs="*", default=None,
                        help="devices inside the HPF OTA's chopper, as named in --hpf-devices")
    parser.add_argument("--cgg-f", type=float, help="gate-side capacitance of one chopped input, farads")
    for name in ("sh", "hpf", "lpf"):
        parser.add_argument(f"--{name}-input-f", type=float, default=0.0,
                            help=f"input capacitance of the {name.upper()} OTA, farads, beside its node's wiring")
    parser.add_argument("--loops", help="loops_closed.txt from the loops bench at the same temperature")
    parser.add_argument("--exclude", nargs="*", default=[], choices=TERMS, help="terms to leave out")
    parser.add_argument("--hpf-unit-f", type=float, default=HPF_UNIT_F, help="HPF unit capacitor in farads")
    arguments = parser.parse_args(argv)

    def say(message):
        print(f"noise: {message}", file=sys.stderr, flush=True)

    try:
        # read the spectra and loops
        spectra = {}
        for name in ("sh", "hpf", "lpf"):
            path = getattr(arguments, name)
            spectra[name] = None if path is None else read_spectrum(path)
            if path is not None:
                say(f"read {path}, {spectra[name][0].size} points")
        loops = None if arguments.loops is None else read_loops(arguments.loops)
        chopped = None
        if arguments.chopped is not None:
            if arguments.hpf_devices is None:
                raise NoiseError("--chopped needs --hpf-devices")
            chopped = chopped_part(read_devices(arguments.hpf_devices), arguments.chopped)

        # estimate each term
        front = FrontEnd.with_unit(arguments.hpf_unit_f, cgg=arguments.cgg_f,
                                   hpf_sum=HPF_SUM_WIRE_F + arguments.hpf_input_f,
                                   lpf_sum=LPF_SUM_WIRE_F + arguments.lpf_input_f,
                                   sh_hold=SH_HOLD_WIRE_F + arguments.sh_input_f)
        say(f"estimating at {arguments.temp:.2f} K with a {arguments.hpf_unit_f * 1e15:.4g} fF unit")
        terms = noise_terms(arguments.temp, front=front, loops=loops, chopped=chopped,
                            exclude=arguments.exclude, **spectra)
        moved = None if chopped is None else chopped_flicker_moved(chopped, front)
    except (WaveError, NoiseError) as error:
        say(f"error: {error}")
        return 1

    print_terms(terms, moved)
    return 0


def chopped_part(devices, names):
    """The summed spectrum of the named devices, each of which must be present."""
    missing = [name for name in names if name not in devices]
    if missing or not names:
        raise NoiseError(f"chopped devices {', '.join(missing) or '(none named)'} not among"
                         f" {', '.join(sorted(devices))}")
    frequency = devices[names[0]][0]
    return frequency, sum(devices[name][1] for name in names)


if __name__ == "__main__":
    sys.exit(main())
