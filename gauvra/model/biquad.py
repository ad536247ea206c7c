import re
from pathlib import Path

import numpy as np

from gauvra.benchdeck import deck
from gauvra.errors import MeasureError
from gauvra.spectrum import harmonic_dbc, tone
from gauvra.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent.parent
HD3_DECK = ROOT / "benches" / "hd3.spice"
NOISE_DECK = ROOT / "benches" / "noise.spice"
NODESET = ROOT / "benches" / "nodeset.inc"
TRIM = ".include benches/trim_search.inc"
TONE = 500e3  # Hz
FULL_SCALE = 0.2  # V, peak on each input, 0.8 Vpp differential
SOURCE_P = re.compile(r"^Vinp inp_src vcmsrc DC 0 AC 0\.5 SIN\(0 0\.2 500k\)$", re.M)
SOURCE_N = re.compile(r"^Vinn inn_src vcmsrc DC 0 AC 0\.5 180 SIN\(0 -0\.2 500k\)$", re.M)
TRAN = re.compile(r"^tran 2n 30u 21u 2n$", re.M)
WRITE = re.compile(r"^wrdata hd3\.dat vout vcmout$", re.M)
CODE = re.compile(r"^trim_code = (\d)\s*$", re.M)


def transistor_deck(header, netlist):
    return deck(HD3_DECK, header, netlist)


def trim_code(log):
    found = CODE.findall(log)
    if len(found) != 1:
        raise MeasureError(f"expected one trim_code line in the transistor run, found {len(found)}")
    return int(found[0])


def model_nodeset():
    """The biquad's guide without the OTAs' inner nets, which the model does not have."""
    kept, statement = [], []
    for line in NODESET.read_text().splitlines() + [""]:
        if line.startswith("+"):
            statement.append(line)
            continue
        if not any(".xota" in part for part in statement):
            kept.extend(statement)
        statement = [line]
    return "\n".join(kept) + "\n"


def fixed_code(code, osdi):
    """Control lines that load the model and set the trim code that the transistor run chose."""
    if not 0 <= code <= 7:
        raise MeasureError(f"trim code {code} is out of range")
    bits = [(code >> shift) & 1 for shift in (2, 1, 0)]
    guides = "\n".join(f"alterparam guide_trim{2 - index}={bit}" for index, bit in enumerate(bits))
    gains = "\n".join(f"alter et{2 - index} gain={bit}" for index, bit in enumerate(bits))
    return (f".control\npre_osdi {osdi}\nset num_threads=1\n{guides}\nreset\n{gains}\n"
            f"echo \"trim_code = {code}\"\n.endc\n")


def _swap(text, folder, deck):
    text = text.replace(f".include {ROOT / 'benches' / 'trim_search.inc'}",
                        f".include {folder / 'fixed_code.inc'}")
    text = text.replace(f".include {NODESET}", f".include {folder / 'nodeset_model.inc'}")
    if "fixed_code.inc" not in text or "nodeset_model.inc" not in text:
        raise MeasureError(f"{deck.name}: its trim search or guide include has moved")
    return text


def noise_deck(header, card, code, osdi, folder):
    """The noise bench on the model, at the corner's own temperature."""
    (folder / "nodeset_model.inc").write_text(model_nodeset())
    (folder / "fixed_code.inc").write_text(fixed_code(code, osdi))
    return _swap(deck(NOISE_DECK, header, card), folder, NOISE_DECK)


def model_deck(header, card, code, osdi, folder, tones=None, levels=None):
    """The hd3 deck with the model in both OTA positions and the trim code fixed.

    tones replaces the single tone by a sum of (frequency, peak) pairs on each
    input. levels runs the tone at each peak in turn, writing hd3_N.dat.
    """
    (folder / "nodeset_model.inc").write_text(model_nodeset())
    (folder / "fixed_code.inc").write_text(fixed_code(code, osdi))
    text = _swap(deck(HD3_DECK, header, card), folder, HD3_DECK)
    for pattern, what in ((SOURCE_P, "Vinp"), (SOURCE_N, "Vinn"), (TRAN, "tran"), (WRITE, "wrdata")):
        if len(pattern.findall(text)) != 1:
            raise MeasureError(f"{HD3_DECK.name}: the {what} line is not the expected one")

    if tones:
        chain_p, chain_n = [], []
        for index, (frequency, peak) in enumerate(tones):
            top_p = "inp_src" if index == 0 else f"inp_t{index}"
            top_n = "inn_src" if index == 0 else f"inn_t{index}"
            low_p = "vcmsrc" if index == len(tones) - 1 else f"inp_t{index + 1}"
            low_n = "vcmsrc" if index == len(tones) - 1 else f"inn_t{index + 1}"
            chain_p.append(f"Vinp{index} {top_p} {low_p} DC 0 SIN(0 {peak:.6g} {frequency:.6g})")
            chain_n.append(f"Vinn{index} {top_n} {low_n} DC 0 SIN(0 {-peak:.6g} {frequency:.6g})")
        text = SOURCE_P.sub("\n".join(chain_p), text)
        text = SOURCE_N.sub("\n".join(chain_n), text)
        # a 20 us window holds whole periods of 450, 550 and every intermodulation tone
        text = TRAN.sub("tran 2n 50u 10u 2n", text)
    if levels:
        runs = ["set wr_singlescale", "set wr_vecnames"]
        for index, peak in enumerate(levels):
            runs += [f"alter @vinp[sin] = [ 0 {peak:.6g} 500k ]",
                     f"alter @vinn[sin] = [ 0 {-peak:.6g} 500k ]",
                     "tran 2n 30u 21u 2n",
                     "let vout = v(outp) - v(outn)",
                     "let vcmout = (v(outp) + v(outn)) / 2",
                     f"wrdata hd3_{index}.dat vout vcmout",
                     "destroy all"]
        first = TRAN.search(text).start()
        end = WRITE.search(text).end()
        text = text[:first] + "\n".join(runs) + text[end:]
    return text


def hd3(path):
    data = read_wrdata(path, ("time", "vout", "vcmout"), 64)
    time, vout = data["time"], data["vout"]
    return {"hd3_dbc": harmonic_dbc(time, vout, TONE, 3, 4),
            "vout_peak": abs(tone(time, vout, TONE, 4))}


def spectrum(path, window=20e-6, top=5e6, points=8192):
    """Amplitude of every bin of a coherent window (1/window apart) up to top."""
    data = read_wrdata(path, ("time", "vout", "vcmout"), 64)
    time, vout = data["time"], data["vout"]
    start = time[-1] - window
    if start < time[0]:
        raise MeasureError(f"{path.name}: record is shorter than the {window:g} s window")
    grid = start + window * np.arange(points) / points
    values = np.interp(grid, time, vout)
    amplitude = 2 * np.abs(np.fft.rfft(values)) / points
    freq = np.arange(amplitude.size) / window
    keep = (freq > 0) & (freq <= top)
    return freq[keep], amplitude[keep]


def sndr_db(signal_peak, harmonics_peak, noise_rms):
    distortion = np.sqrt(np.sum(np.square(harmonics_peak)) / 2 + noise_rms ** 2)
    return 20 * np.log10(signal_peak / np.sqrt(2) / distortion)


def crossing_db(levels_db, hd3_dbc, limit=-60.0):
    """Largest level whose HD3 is at or below limit, interpolated between sweep points."""
    levels_db = np.asarray(levels_db, dtype=float)
    hd3_dbc = np.asarray(hd3_dbc, dtype=float)
    if levels_db.size < 2 or np.any(np.diff(levels_db) <= 0):
        raise MeasureError("level sweep must rise and hold at least two points")
    if hd3_dbc[0] > limit:
        raise MeasureError(f"HD3 is {hd3_dbc[0]:.1f} dBc at the lowest level, above {limit} dBc")
    above = np.nonzero(hd3_dbc > limit)[0]
    if not above.size:
        raise MeasureError(f"HD3 stays below {limit} dBc up to the top of the sweep")
    k = above[0]
    share = (limit - hd3_dbc[k - 1]) / (hd3_dbc[k] - hd3_dbc[k - 1])
    return float(levels_db[k - 1] + share * (levels_db[k] - levels_db[k - 1]))
