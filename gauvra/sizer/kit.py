import math

import numpy as np

from gauvra.errors import MeasureError
from gauvra.sizer import SizerError
from gauvra.sizer.netlist import MODELS, diffusion
from gauvra.wrdata import read_wrdata

BOLTZMANN = 1.380649e-23
HOT = 85.0  # C, where the noise budget holds
NOISE_BAND = (1e3, 2e6)
FIT_BAND = (1e3, 20e6)  # Hz, above it the density no longer follows A + B / f^AF

# One device a type, near the bias of the parts that dominate the noise
NOISE_DEVICES = {
    "n": {"name": "XKN", "model": "sky130_fd_pr__nfet_01v8", "w": 400.0, "l": 2.5, "nf": 8, "id": 112e-6},
    "p": {"name": "XKP", "model": "sky130_fd_pr__pfet_01v8", "w": 200.0, "l": 1.5, "nf": 8, "id": 100e-6},
}
RESISTOR_LENGTHS = (5.0, 20.0)
RESISTOR_WIDTH = 2.0
MIM_SIDES = (20.0, 40.0)
GAMMA_SCALES = (0.25, 1.0, 4.0, 12.0)  # drain currents against the noise device's own
SWITCH = (100.0, 0.15)  # um, an off PMOS trim switch, n-well on its virtual-ground side
SWITCH_FREQUENCY = 1e6


def _mos(name, drain, gate, source, bulk, model, width, length, fingers):
    area, perimeter = diffusion(width)
    return (f"{name} {drain} {gate} {source} {bulk} {model} W={width:g} L={length:g} nf={fingers} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def kit_deck():
    lines = ["* Gauvra sizer kit look-ups", f".lib {MODELS} tt", f".temp {HOT:g}", "Vdd vdd 0 1.8", ""]

    # NOISE DEVICES
    # Each device is a diode at DC through 1 GOhm onto a 1 F gate node, so its
    # gate sees only the noise source in AC.
    for kind, device in NOISE_DEVICES.items():
        drain, gate, node = f"d{kind}", f"g{kind}", f"x{kind}"
        rail, bulk = ("0", "0") if kind == "n" else ("vdd", "vdd")
        source = f"I{kind} vdd {drain} {device['id']:g}" if kind == "n" else f"I{kind} {drain} 0 {device['id']:g}"
        lines += [source,
                  _mos(device["name"], drain, gate, rail, bulk, device["model"], device["w"], device["l"], device["nf"]),
                  f"R{kind}f {drain} {node} 1G noisy=0", f"C{kind}f {node} {rail} 1",
                  f"V{kind}g {gate} {node} dc 0 ac 1", ""]

    # POLY RESISTOR AND MIM CAPACITOR
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines += [f"Ir{index} 0 r{index} 10u",
                  f"XR{index} r{index} 0 0 sky130_fd_pr__res_high_po W={RESISTOR_WIDTH:g} L={length:g}"]
    for index, side in enumerate(MIM_SIDES):
        lines += [f"XC{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g}",
                  f"Rc{index} c{index} 0 1k"]

    # OFF TRIM SWITCH
    lines += ["Vsw sw 0 dc 1.1 ac 1",
              _mos("XSW", "0", "vdd", "sw", "sw", "sky130_fd_pr__pfet_01v8", SWITCH[0], SWITCH[1], 1)]
    return "\n".join(lines + [".end"]) + "\n"


def _noise_vector(kind, parameter):
    device = NOISE_DEVICES[kind]
    return f"@m.{device['name'].lower()}.m{device['model']}[{parameter}]"


def gamma_at(figures, vdsat):
    """Thermal noise factor of a device of one type, interpolated in its vdsat at 27 C."""
    return float(np.interp(vdsat, figures["gamma_vdsat"], figures["gamma_table"]))


def fit_flicker(frequency, density, band=FIT_BAND):
    """Thermal floor A (V2/Hz) and flicker B, AF of S(f) = A + B / f^AF, least squares in log."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if keep.sum() < 8:
        raise SizerError(f"noise fit: {keep.sum()} points between {band[0]:g} and {band[1]:g} Hz")
    frequency, power = frequency[keep], power[keep]
    if np.any(power <= 0):
        raise SizerError("noise fit: a spectral density is zero or negative")

    best = None
    for exponent in np.arange(0.6, 1.6, 0.0025):
        basis = np.column_stack([np.ones_like(frequency), frequency ** -exponent]) / power[:, None]
        (floor, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
        if floor <= 0 or flicker <= 0:
            continue
        error = np.log((floor + flicker * frequency ** -exponent) / power)
        score = float(np.sqrt(np.mean(error ** 2)))
        if best is None or score < best[3]:
            best = (float(floor), float(flicker), float(exponent), score)
    if best is None:
        raise SizerError("noise fit: no positive thermal and flicker pair fits the spectrum")
    return best


def _spectrum_plot(session, count):
    # Each noise run adds a spectrum plot and a total plot, in that order
    session.run(f"setplot noise{2 * count - 1}")


def characterize(session, folder):
    """Noise, resistor, MIM and switch figures of the kit, from one deck."""
    deck = folder / "kit.sp"
    deck.write_text(kit_deck())
    session.load(deck)
    temperature = HOT + 273.15
    figures = {"deck": str(deck), "temperature": HOT, "band_hz": list(NOISE_BAND), "fit_band_hz": list(FIT_BAND)}
    runs = 0

    # FLICKER AND THERMAL NOISE AT 85 C
    for kind, device in NOISE_DEVICES.items():
        session.op()
        hot = session.values([_noise_vector(kind, "gm"), _noise_vector(kind, "id")], f"kit_hot_{kind}")
        current = hot[_noise_vector(kind, "id")]
        if abs(current - device["id"]) > 1e-3 * device["id"]:
            raise SizerError(f"kit noise run: {device['name']} carries {current:.4g} A, not {device['id']:g} A")
        spectrum = folder / f"kit_noise_{kind}.dat"
        spectrum.unlink(missing_ok=True)
        session.run(f"noise v(d{kind}) v{kind}g dec 20 1k 100meg")
        runs += 1
        _spectrum_plot(session, runs)
        session.run("set wr_singlescale")
        session.run("set wr_vecnames")
        session.run(f"wrdata {spectrum} inoise_spectrum")
        try:
            data = read_wrdata(spectrum, ("frequency", "inoise_spectrum"), 40)
        except MeasureError as error:
            raise SizerError(f"kit noise run: {error}") from None
        floor, flicker, exponent, residual = fit_flicker(data["frequency"], data["inoise_spectrum"])
        gm_hot = hot[_noise_vector(kind, "gm")]
        at = lambda f: math.sqrt(float(np.interp(f, data["frequency"], data["inoise_spectrum"] ** 2)))
        figures[kind] = {
            "device": f"{device['model']} W={device['w']:g} L={device['l']:g} nf={device['nf']}",
            "drain_current": device["id"],
            "gm_hot": gm_hot,
            "kf": flicker * device["w"] * device["l"],  # V2 um2 Hz^(af-1)
            "af": exponent,
            "gamma": floor * gm_hot / (4 * BOLTZMANN * temperature),
            "fit_rms_log_error": residual,
            "density_1khz": at(1e3),
            "density_2mhz": at(2e6),
        }

        # The thermal factor grows with inversion, so the same fit is made at more currents
        gammas = []
        for scale in GAMMA_SCALES:
            session.run(f"alter i{kind} dc={device['id'] * scale:.6g}")
            session.op()
            gm = session.values([_noise_vector(kind, "gm")], f"kit_gamma_{kind}")[_noise_vector(kind, "gm")]
            spectrum = folder / f"kit_noise_{kind}_{scale:g}.dat"
            spectrum.unlink(missing_ok=True)
            session.run(f"noise v(d{kind}) v{kind}g dec 20 1k 100meg")
            runs += 1
            _spectrum_plot(session, runs)
            session.run(f"wrdata {spectrum} inoise_spectrum")
            try:
                data = read_wrdata(spectrum, ("frequency", "inoise_spectrum"), 40)
            except MeasureError as error:
                raise SizerError(f"kit noise run: {error}") from None
            thermal = fit_flicker(data["frequency"], data["inoise_spectrum"])[0]
            gammas.append(thermal * gm / (4 * BOLTZMANN * temperature))
        session.run(f"alter i{kind} dc={device['id']:.6g}")
        figures[kind]["gamma_scales"] = list(GAMMA_SCALES)
        figures[kind]["gamma_table"] = gammas

    # COLD RUN FOR THE TEMPERATURE RATIO OF GM AND THE GAMMA COORDINATE
    session.run("setplot op1")
    session.run("option temp=27")
    for kind, device in NOISE_DEVICES.items():
        saturation = []
        for scale in GAMMA_SCALES:
            session.run(f"alter i{kind} dc={device['id'] * scale:.6g}")
            session.op()
            names = [_noise_vector(kind, "gm"), _noise_vector(kind, "vdsat")]
            cold = session.values(names, f"kit_cold_{kind}")
            saturation.append(cold[names[1]])
            if scale == 1:
                figures[kind]["gm_hot_ratio"] = figures[kind]["gm_hot"] / cold[names[0]]
        session.run(f"alter i{kind} dc={device['id']:.6g}")
        figures[kind]["gamma_vdsat"] = saturation
        if any(later <= earlier for earlier, later in zip(saturation, saturation[1:])):
            raise SizerError(f"kit noise run: {kind}-type vdsat does not rise with current ({saturation})")
    session.op()
    cold_names = [f"v(r{index})" for index in range(len(RESISTOR_LENGTHS))]
    cold_names += [f"@c.xc{index}.c1[capacitance]" for index in range(len(MIM_SIDES))]
    cold = session.values(cold_names, "kit_cold")

    # RESISTOR, R = R0 + R_per_um * L at W = 2
    short, long_ = (cold[f"v(r{index})"] / 10e-6 for index in range(2))
    per_um = (long_ - short) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
    figures["resistor"] = {"width": RESISTOR_WIDTH, "ohm_per_um": per_um,
                           "ohm_at_zero_length": short - per_um * RESISTOR_LENGTHS[0]}

    # MIM, C = c_area (side + dw)^2
    first, second = (math.sqrt(cold[f"@c.xc{index}.c1[capacitance]"]) for index in range(2))
    root_area = (second - first) / (MIM_SIDES[1] - MIM_SIDES[0])
    figures["mim"] = {"farad_per_um2": root_area ** 2, "side_offset": first / root_area - MIM_SIDES[0]}

    # OFF SWITCH CAPACITANCE ON THE VIRTUAL GROUND
    session.run(f"ac lin 1 {SWITCH_FREQUENCY:g} {SWITCH_FREQUENCY:g}")
    current = session.values(["imag(i(vsw))"], "kit_switch")["imag(i(vsw))"]
    figures["switch_off_farad_per_um"] = abs(current) / (2 * math.pi * SWITCH_FREQUENCY) / SWITCH[0]
    for kind in "np":
        if (not all(0 < gamma < 20 for gamma in figures[kind]["gamma_table"])
                or not 0.5 < figures[kind]["gm_hot_ratio"] < 1.2):
            raise SizerError(f"kit noise run: {kind}-type fit out of range ({figures[kind]})")
    return figures
