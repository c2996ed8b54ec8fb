"""Noise post of the channel: .noise output shaped by the frame's two-sample difference."""

import math
import os
import re

import numpy as np

from . import design, figures
from .rawfile import WaveformError, read, vector

# amplifier devices by instance name; everything else in the amplifier is bias
OTA_GROUPS = (
    ("pair", ("xm1", "xm2")),
    ("sinks", ("xm3", "xm4", "xr3", "xr4")),
    ("ncascodes", ("xm5", "xm6")),
    ("psources", ("xm9", "xm10")),
    ("pcascodes", ("xm7", "xm8")),
)


def temperature_kelvin():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise WaveformError("SIGNOFF_TEMP is not set") from None


def device_terms(spectra):
    """Each device's total output noise term, without its components."""
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    return [name for name in names
            if not any(name != other and name.startswith((other + ".", other + "_")) for other in names)]


def place(name):
    """Channel cell and instance of a noise term, or None for the bench's own parts."""
    parts = name.split(".")
    if "xdut" not in parts:
        return None
    rest = parts[parts.index("xdut") + 1:]
    if rest and rest[0] == "xcore":
        rest = rest[1:]
    if len(rest) < 2:
        raise WaveformError(f"noise term {name} names no device in a channel cell")
    return rest[0], rest[1]


def density(spectra, name):
    values = np.real(spectra[name]) ** 2
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"noise term {name} is not finite")
    return values


def extracted(instances):
    """An extracted cell numbers its devices x0, x1 and so on, so its schematic names are gone."""
    return bool(instances) and all(re.fullmatch(r"x\d+", instance) for instance in instances)


def group_densities(spectra):
    """Output noise power density of each device group, and the kit's own clamp term.

    An extracted amplifier keeps no schematic names, so its devices form one group."""
    places = [(name, place(name)) for name in device_terms(spectra)]
    places = [(name, where) for name, where in places if where is not None]
    drawn = extracted([instance for _, (cell, instance) in places if cell == "xota"])
    groups = {}
    for name, (cell, instance) in places:
        if cell == "xclamp":
            key = "clamp"
        elif cell == "xota" and drawn:
            key = "amplifier"
        elif cell == "xota":
            key = next((group for group, members in OTA_GROUPS if instance in members), "bias")
        else:
            key = "other_" + cell[1:]
        groups.setdefault(key, []).append(name)

    if not groups.get("clamp"):
        raise WaveformError("no clamp noise term")
    missing = [group for group, _ in OTA_GROUPS if group not in groups]
    if drawn:
        missing = [] if "amplifier" in groups else ["amplifier"]
    if missing:
        raise WaveformError(f"no amplifier noise terms for {', '.join(missing)}")
    clamp = sum(np.real(spectra[name]) ** 2 for name in groups.pop("clamp"))
    densities = {key: sum(density(spectra, name) for name in names) for key, names in groups.items()}
    return densities, clamp


def copy_sampled_electrons(copy_spectra, packets, kelvin):
    """The VG copy's noise sampled onto the plate once for each packet: its devices' noise at
    VCOPY, and the kT/C that its hold capacitor keeps when the hold switch opens, which .noise
    does not see because the switch is open in phase 1."""
    frequency = np.real(vector(copy_spectra, "frequency"))
    terms = [name for name in device_terms(copy_spectra)
             if place(name) is not None and place(name)[0] == "xvgcopy"]
    if not terms:
        raise WaveformError("no VG copy noise terms at VCOPY")
    spectrum = sum(density(copy_spectra, name) for name in terms)
    variance = float(np.trapezoid(spectrum, frequency))
    variance += design.BOLTZMANN * kelvin / design.HOLD_CAPACITANCE
    return math.sqrt(packets * variance) * design.PACKET_CAPACITANCE / design.ELECTRON_CHARGE


def noise(folder, vdd):
    spectra = read(folder / "noise.raw")
    copy_spectra = read(folder / "copy_noise.raw")
    response = read(folder / "clamp_ac.raw")
    frequency = np.real(vector(spectra, "frequency"))
    kelvin = temperature_kelvin()
    scale = (design.PACKET_CHARGE / design.ELECTRON_CHARGE / design.RESIDUE_STEP) ** 2

    def electrons(power_density):
        return math.sqrt(figures.shaped_variance(frequency, power_density) * scale)

    groups, raw_clamp = group_densities(spectra)

    # 4kT/Ron across the clamp, through the measured clamp-to-RES transimpedance
    ac_frequency = np.real(vector(response, "frequency"))
    transimpedance = np.abs(vector(response, "v(res_pin)"))
    resistance = float(np.real(vector(response, "v(det_pin)")[0] - vector(response, "v(vg)")[0]))
    if not resistance > 0:
        raise WaveformError("clamp resistance from the AC run is not positive")
    gain = np.interp(frequency, ac_frequency, transimpedance)
    clamp_density = 4 * design.BOLTZMANN * kelvin / resistance * gain ** 2

    shares = {key: electrons(value) for key, value in groups.items()}
    ota_keys = [key for key in shares if not key.startswith("other_")]
    other_keys = [key for key in shares if key.startswith("other_")]
    ota_e = math.sqrt(sum(shares[key] ** 2 for key in ota_keys))
    other_e = math.sqrt(sum(shares[key] ** 2 for key in other_keys))
    circuit_e = math.hypot(ota_e, other_e)
    clamp_e = electrons(clamp_density)

    detector_current = 10e-9
    packets = detector_current * design.FRAME / design.PACKET_CHARGE
    packets_e = figures.packet_electrons(packets, kelvin)
    copy_e = copy_sampled_electrons(copy_spectra, packets, kelvin)
    total = math.sqrt(circuit_e ** 2 + clamp_e ** 2 + packets_e ** 2 + copy_e ** 2)

    lines = [("noise_e", total), ("noise_circuit_e", circuit_e), ("noise_ota_e", ota_e)]
    if "amplifier" in shares:
        print("note: the amplifier is extracted, so its devices are not split into groups")
    else:
        lines += [(f"noise_{group}_e", shares[group]) for group, _ in OTA_GROUPS]
        lines += [("noise_bias_e", shares.get("bias", 0.0))]
    lines += [("noise_other_e", other_e)]
    lines += [(f"noise_{key}_e", shares[key]) for key in sorted(other_keys)]
    lines += [("noise_clamp_e", clamp_e), ("noise_packets_e", packets_e),
              ("noise_copy_sampled_e", copy_e), ("clamp_ron_ohm", resistance)]
    if np.all(np.isfinite(raw_clamp)):
        lines.append(("noise_clamp_raw_e", electrons(raw_clamp)))
    else:
        print("note: the kit's clamp term is not finite, so only 4kT/Ron is used")
    return lines
