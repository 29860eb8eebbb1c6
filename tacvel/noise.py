"""Input-referred noise of the front end, term by term."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from tacvel.waves import WaveError, read_waves

BOLTZMANN = 1.380649e-23
HPF_UNIT_F = 350e-15
LPF_UNIT_F = 100e-15

TERMS = ("c2_ktc", "hpf_ota", "sh_ktc", "sh_ota", "lpf_ktc", "flicker")
SPECTRUM_TERMS = {"sh": ("sh_ota", "flicker"), "hpf": ("hpf_ota", "flicker"), "lpf": ("flicker",)}
BAND_POINTS = 4001
LOOP_POINTS_PER_DECADE = 200


class NoiseError(Exception):
    """A noise estimate that cannot be made from what it was given."""


@dataclass
class FrontEnd:
    """One half-circuit of the front end: capacitances in farads, clock and loop poles in hertz.

    The loop poles default to the settling budget (tau 20 us). Replace them with the loop
    bench's figures once they exist.
    """

    cin: float = 50 * HPF_UNIT_F
    cf: float = 49 * HPF_UNIT_F
    c1: float = 1 * HPF_UNIT_F
    c2: float = 1 * HPF_UNIT_F
    cg: float = 50 * HPF_UNIT_F
    cin2: float = 20 * LPF_UNIT_F
    cf2: float = 3 * LPF_UNIT_F
    cr2: float = 2 * LPF_UNIT_F
    c_hold: float = 2e-12
    clock_hz: float = 2500.0
    hpf_loop_hz: float = 8e3
    sh_loop_hz: float = 8e3
    sh_noise_gain: float = 1.0
    sh_samples: int = 1
    band_hz: tuple = (0.159, 200.0)
    gain_hz: float = 20.0

    @classmethod
    def with_unit(cls, hpf_unit_f, **settings):
        """The default unit counts with another HPF unit capacitor."""
        return cls(cin=50 * hpf_unit_f, cf=49 * hpf_unit_f, c1=hpf_unit_f, c2=hpf_unit_f,
                   cg=50 * hpf_unit_f, **settings)

    @property
    def leak(self):
        """k = C1 C2 / (CG (CF + C1)), the HPF's loss per cycle."""
        return self.c1 * self.c2 / (self.cg * (self.cf + self.c1))

    @property
    def hpf_noise_gain(self):
        """ph2 noise gain of the HPF OTA, 1 + (CIN + C1) / CG."""
        return 1 + (self.cin + self.c1) / self.cg

    @property
    def lpf_noise_gain(self):
        """Low-frequency LPF OTA noise referred to its input y, (CIN2 + CR2) / CIN2."""
        return (self.cin2 + self.cr2) / self.cin2

    def delay(self, frequency):
        """z^-1 at each frequency."""
        return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / self.clock_hz)

    def hpf(self, frequency):
        """y/x = -CIN/(CF + C1) (1 - z^-1) / (1 - (1 - k) z^-1)."""
        z1 = self.delay(frequency)
        return -self.cin / (self.cf + self.c1) * (1 - z1) / (1 - (1 - self.leak) * z1)

    def hpf_from_c2(self, frequency):
        """y per volt held on C2, entering like a(n-1): -C2/(CF + C1) z^-1 / (1 - (1 - k) z^-1)."""
        z1 = self.delay(frequency)
        return -self.c2 / (self.cf + self.c1) * z1 / (1 - (1 - self.leak) * z1)

    def lpf(self, frequency):
        """q/y = CIN2/(CF2 + CR2) / (1 - CF2/(CF2 + CR2) z^-1)."""
        z1 = self.delay(frequency)
        total = self.cf2 + self.cr2
        return self.cin2 / total / (1 - self.cf2 / total * z1)

    def from_c2(self, frequency):
        """q per volt held on C2."""
        return self.hpf_from_c2(frequency) * self.lpf(frequency)

    def signal(self, frequency):
        """q/x, the front end's signal transfer."""
        return self.hpf(frequency) * self.lpf(frequency)


def check_spectrum(name, spectrum, front):
    """Frequencies and PSD (V^2/Hz) as arrays, covering the band's low edge to fclk/2."""
    if spectrum is None:
        raise NoiseError(f"{name} OTA spectrum is missing and its terms are not excluded")
    frequency, psd = (np.asarray(values, dtype=float) for values in spectrum)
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
    """PSD at `frequency`, interpolated linearly in log frequency and log PSD."""
    floor = 1e-300
    return np.exp(np.interp(np.log(frequency), np.log(data_frequency),
                            np.log(np.maximum(data_psd, floor))))


def band_grid(front):
    low, high = front.band_hz
    return np.geomspace(low, high, BAND_POINTS)


def integrate_log(frequency, density):
    """Integral of density over a geometric grid, taken in ln f so power laws stay accurate."""
    return np.trapezoid(density * frequency, np.log(frequency))


def white_in_band(variance, transfer, front):
    """Output variance in band of a white sequence of `variance` through transfer(f).

    A white sequence has the one-sided PSD 2 variance / fclk from 0 to fclk/2.
    """
    frequency = band_grid(front)
    density = 2 * variance / front.clock_hz * np.abs(transfer(frequency)) ** 2
    return integrate_log(frequency, density)


def shaped_in_band(psd, transfer, front):
    """Output variance in band of a sampled PSD(f) (below fclk/2, so not aliased) through transfer(f)."""
    frequency = band_grid(front)
    return integrate_log(frequency, psd(frequency) * np.abs(transfer(frequency)) ** 2)


def thermal_floor(spectrum, front):
    """The PSD at fclk/2, taken as the white floor that separates flicker from folded noise."""
    frequency, psd = spectrum
    return float(log_interpolate(front.clock_hz / 2, frequency, psd))


def folded_variance(spectrum, noise_gain, loop_hz, front):
    """Variance of the OTA noise held once a cycle: integral of S |noise gain|^2 |loop|^2 df.

    Below fclk/2 the PSD is clipped to its floor at fclk/2, because the excess there is
    flicker, counted with its own shape in the flicker term. The loop is a single pole at
    loop_hz. Below the data's first point the PSD is taken flat, and above its last point
    flat as well, with the loop's tail integrated in closed form.
    """
    frequency, psd = spectrum
    floor = thermal_floor(spectrum, front)

    # integrate the data's range on a fine grid
    decades = np.log10(frequency[-1] / frequency[0])
    grid = np.geomspace(frequency[0], frequency[-1], max(int(decades * LOOP_POINTS_PER_DECADE), 2) + 1)
    density = log_interpolate(grid, frequency, psd)
    density = np.where(grid < front.clock_hz / 2, np.minimum(density, floor), density)
    loop = 1 / (1 + (grid / loop_hz) ** 2)
    variance = integrate_log(grid, density * loop)

    # add both ends in closed form: integral of S/(1 + (f/fp)^2) is S fp atan(f/fp)
    first = min(psd[0], floor)
    variance += first * loop_hz * np.arctan(frequency[0] / loop_hz)
    variance += psd[-1] * loop_hz * (np.pi / 2 - np.arctan(frequency[-1] / loop_hz))
    return noise_gain ** 2 * variance


def flicker_psd(spectrum, noise_gain, loop_hz, front):
    """The excess of the PSD over its floor below fclk/2, times the noise gain and loop, as a function."""
    frequency, psd = spectrum
    floor = thermal_floor(spectrum, front)

    def excess(grid):
        loop = 1 if loop_hz is None else 1 / (1 + (grid / loop_hz) ** 2)
        return noise_gain ** 2 * np.maximum(log_interpolate(grid, frequency, psd) - floor, 0) * loop
    return excess


def noise_terms(temperature_k, sh=None, hpf=None, lpf=None, front=None, exclude=()):
    """Input-referred differential noise in uVrms, term by term, and their root sum of squares.

    ngspice has no periodic noise analysis. This is an estimate: the OTA spectra come from
    .noise, and the kT/C charges of the switched capacitors are added as folded white
    samples, each through its own discrete-time transfer to the LPF output q, integrated
    over front.band_hz and divided by the signal gain |q/x| at front.gain_hz.

    sh, hpf and lpf are (frequencies, PSD) of the S/H, HPF and LPF OTAs in V^2/Hz, each the
    differential input-referred noise of the fully differential OTA, so OTA terms are not
    doubled. The kT/C terms are computed per side and doubled. A spectrum may be None only
    when every term that uses it is in `exclude` (see SPECTRUM_TERMS).

    Terms:
      c2_ktc   C2 samples kT/C twice a cycle, a charge of variance 2 kT C2 a side entering
               the ph1 equation like C2 a(n-1).
      hpf_ota  HPF OTA noise times its ph2 noise gain 1 + (CIN + C1)/CG, band-limited by the
               ph2 loop and held on C2: white, entering like a(n-1).
      sh_ktc   front.sh_samples kT/C samples a cycle on the 2 pF hold capacitor, entering like x(n).
      sh_ota   S/H OTA noise times front.sh_noise_gain, band-limited by its ph1 loop, held:
               white, entering like x(n).
      lpf_ktc  CIN2 samples kT/C twice a cycle, a charge of variance 2 kT CIN2 a side
               entering the LPF equation like CIN2 y(n).
      flicker  The excess of each OTA's PSD over its value at fclk/2, below fclk/2, which is
               not aliased and keeps its shape: the S/H and HPF referred as for sh_ota and
               hpf_ota, the LPF OTA's at y as (CIN2 + CR2)/CIN2 times its input noise.

    The folded OTA terms use each PSD clipped to its value at fclk/2 below fclk/2, so that
    flicker is counted once.

    The closed-form estimate of c2_ktc is kT (CG/C1)/CF, 116 uV at 70 C for CF = 17.5 pF.
    Through its own transfer the term reads 0.4% higher with the default capacitors (116.8 uV).
    The transfer counts both sides, twice the power of one side, but only the part of the
    loop's single-pole spectrum above the corner, half of it, and the two cancel. What
    remains is the LPF's gain near DC (10) against its gain at 20 Hz (9.95).
    """
    front = front or FrontEnd()
    unknown = set(exclude) - set(TERMS)
    if unknown:
        raise NoiseError(f"unknown term {', '.join(sorted(unknown))}; terms are {', '.join(TERMS)}")
    included = [term for term in TERMS if term not in exclude]

    # check the spectra that included terms need
    spectra = {"sh": sh, "hpf": hpf, "lpf": lpf}
    for name, terms in SPECTRUM_TERMS.items():
        if any(term in included for term in terms):
            spectra[name] = check_spectrum(name, spectra[name], front)

    # name the transfers to q
    kt = BOLTZMANN * temperature_k
    through_c2 = front.from_c2
    through_x = front.signal
    through_y = front.lpf
    gain = abs(front.signal(front.gain_hz))

    # sum each term at q
    output = {}
    if "c2_ktc" in included:
        output["c2_ktc"] = 2 * white_in_band(2 * kt / front.c2, through_c2, front)
    if "hpf_ota" in included:
        held = folded_variance(spectra["hpf"], front.hpf_noise_gain, front.hpf_loop_hz, front)
        output["hpf_ota"] = white_in_band(held, through_c2, front)
    if "sh_ktc" in included:
        output["sh_ktc"] = 2 * white_in_band(front.sh_samples * kt / front.c_hold, through_x, front)
    if "sh_ota" in included:
        held = folded_variance(spectra["sh"], front.sh_noise_gain, front.sh_loop_hz, front)
        output["sh_ota"] = white_in_band(held, through_x, front)
    if "lpf_ktc" in included:
        output["lpf_ktc"] = 2 * white_in_band(2 * kt / front.cin2, through_y, front)
    if "flicker" in included:
        output["flicker"] = (
            shaped_in_band(flicker_psd(spectra["sh"], front.sh_noise_gain, front.sh_loop_hz, front),
                           through_x, front)
            + shaped_in_band(flicker_psd(spectra["hpf"], front.hpf_noise_gain, front.hpf_loop_hz, front),
                             through_c2, front)
            + shaped_in_band(flicker_psd(spectra["lpf"], front.lpf_noise_gain, None, front),
                             through_y, front))

    # refer to the input
    terms = {term: 1e6 * np.sqrt(variance) / gain for term, variance in output.items()}
    terms["total"] = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    return {term: float(value) for term, value in terms.items()}


def c2_response(front, held):
    """q(n) for the differential volts held on C2 each cycle, through front.from_c2.

    held[n] enters like a(n-1) in cycle n. The filter runs in the frequency domain, padded by 40 time
    constants of the loss k, so the response of one sample has died out before it wraps.
    """
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < 2 or not np.all(np.isfinite(held)):
        raise NoiseError("C2 samples must be a finite sequence of two or more values")
    length = held.size + int(np.ceil(40 / front.leak))
    frequency = np.fft.rfftfreq(length, 1 / front.clock_hz)
    return np.fft.irfft(np.fft.rfft(held, length) * front.from_c2(frequency), length)[:held.size]


def read_spectrum(path):
    """Frequencies and input-referred PSD (V^2/Hz) from an ngspice .noise wrdata file."""
    waves = read_waves(path, ("inoise_spectrum",), scale="frequency")
    return waves["frequency"], waves["inoise_spectrum"] ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tacvel.noise",
                                     description="Input-referred noise of the front end, term by term.")
    parser.add_argument("--temp", type=float, required=True, help="temperature in kelvin")
    parser.add_argument("--sh", help="S/H OTA .noise file")
    parser.add_argument("--hpf", help="HPF OTA .noise file")
    parser.add_argument("--lpf", help="LPF OTA .noise file")
    parser.add_argument("--exclude", nargs="*", default=[], choices=TERMS, help="terms to leave out")
    parser.add_argument("--hpf-unit-f", type=float, default=HPF_UNIT_F, help="HPF unit capacitor in farads")
    parser.add_argument("--hpf-loop-hz", type=float, default=FrontEnd.hpf_loop_hz, help="HPF ph2 loop pole")
    parser.add_argument("--sh-loop-hz", type=float, default=FrontEnd.sh_loop_hz, help="S/H ph1 loop pole")
    arguments = parser.parse_args(argv)

    def say(message):
        print(f"noise: {message}", file=sys.stderr, flush=True)

    try:
        # read the spectra
        spectra = {}
        for name in ("sh", "hpf", "lpf"):
            path = getattr(arguments, name)
            spectra[name] = None if path is None else read_spectrum(path)
            if path is not None:
                say(f"read {path}, {spectra[name][0].size} points")

        # estimate each term
        front = FrontEnd.with_unit(arguments.hpf_unit_f, hpf_loop_hz=arguments.hpf_loop_hz,
                                   sh_loop_hz=arguments.sh_loop_hz)
        say(f"estimating at {arguments.temp:.2f} K with a {arguments.hpf_unit_f * 1e15:.4g} fF unit")
        terms = noise_terms(arguments.temp, front=front, exclude=arguments.exclude, **spectra)
    except (WaveError, NoiseError) as error:
        say(f"error: {error}")
        return 1

    print_terms(terms)
    return 0


def print_terms(terms):
    """Print each term and the total as figures."""
    terms = dict(terms)
    total = terms.pop("total")
    for term, value in terms.items():
        print(f"vn_{term}_uvrms = {value:.4g}")
    print(f"vn_uvrms = {total:.4g}")


if __name__ == "__main__":
    sys.exit(main())
