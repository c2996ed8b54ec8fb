"""Noise post of the channel: .noise output shaped by the frame's two-sample difference."""

import math
import os

import numpy as np

from . import design, figures
from .rawfile import WaveformError, read, vector


def temperature_kelvin():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise WaveformError("SIGNOFF_TEMP is not set") from None


def noise(folder, vdd):
    spectra = read(folder / "noise.raw")
    response = read(folder / "clamp_ac.raw")
    frequency = np.real(vector(spectra, "frequency"))
    kelvin = temperature_kelvin()

    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    devices = [name for name in names
               if not any(name != other and name.startswith((other + ".", other + "_")) for other in names)]
    devices = [name for name in devices if "xdut." in name]
    clamp = [name for name in devices if ".xclamp." in name]
    if len(clamp) != 1:
        raise WaveformError(f"expected one clamp noise term, found {len(clamp)}")
    others = [name for name in devices if name not in clamp]
    if not others:
        raise WaveformError("no device noise terms in the channel")

    circuit = sum(np.real(spectra[name]) ** 2 for name in others)
    raw_clamp = np.real(spectra[clamp[0]]) ** 2

    # 4kT/Ron across the clamp, through the measured clamp-to-RES transimpedance
    ac_frequency = np.real(vector(response, "frequency"))
    transimpedance = np.abs(vector(response, "v(res_pin)"))
    resistance = float(np.real(vector(response, "v(det_pin)")[0] - vector(response, "v(vg)")[0]))
    if not resistance > 0:
        raise WaveformError("clamp resistance from the AC run is not positive")
    gain = np.interp(frequency, ac_frequency, transimpedance)
    clamp_density = 4 * design.BOLTZMANN * kelvin / resistance * gain ** 2

    scale = (design.PACKET_CHARGE / design.ELECTRON_CHARGE / design.RESIDUE_STEP) ** 2
    circuit_e = math.sqrt(figures.shaped_variance(frequency, circuit) * scale)
    clamp_e = math.sqrt(figures.shaped_variance(frequency, clamp_density) * scale)
    detector_current = 10e-9
    packets = detector_current * design.FRAME / design.PACKET_CHARGE
    packets_e = figures.packet_electrons(packets, kelvin)
    total = math.sqrt(circuit_e ** 2 + clamp_e ** 2 + packets_e ** 2)

    lines = [("noise_e", total), ("noise_circuit_e", circuit_e), ("noise_clamp_e", clamp_e),
             ("noise_packets_e", packets_e), ("clamp_ron_ohm", resistance)]
    if np.all(np.isfinite(raw_clamp)) and np.all(raw_clamp >= 0):
        lines.append(("noise_clamp_raw_e", math.sqrt(figures.shaped_variance(frequency, raw_clamp) * scale)))
    else:
        print("note: the kit's clamp term is negative or not finite, so only 4kT/Ron is used")
    return lines
