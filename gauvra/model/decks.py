import re
from pathlib import Path

from gauvra.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent.parent
SUBCKT = re.compile(r"^\.subckt\s+gauvra_ota\s+(.*?)$(.*?)^\.ends", re.I | re.M | re.S)
PORTS = "vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p".split()
FIRST_STAGE = ("firstn", "firstp")
LOAD = 2e3  # Ohm, on each output of every OTA fixture, between the biquad's two OTA loads


def probe_subckt(netlist_text):
    """A copy of gauvra_ota with its first-stage outputs brought out as two more ports."""
    match = SUBCKT.search(netlist_text)
    if not match:
        raise MeasureError("the netlist holds no .subckt gauvra_ota")
    ports = match[1].split()
    if [port.lower() for port in ports] != PORTS:
        raise MeasureError(f"gauvra_ota has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    body = match[2]
    for node in FIRST_STAGE:
        if not re.search(rf"\s{node}(\s|$)", body, re.I | re.M):
            raise MeasureError(f"gauvra_ota has no node {node}")
    return (f".subckt gauvra_ota_probe {' '.join(ports)} {' '.join(FIRST_STAGE)}\n"
            f"{body.strip()}\n.ends gauvra_ota_probe\n")


# Every fixture feeds its OTA from the real bias block, so a bias fault reaches the fit.
HEAD = """* Gauvra OTA {what} for the model fit
.include {header}
.include {netlist}
{probe}.include {bias}
.option {options}

Vdd vdd 0 {{vdd}}
Vcm vcm 0 1.1
XB vdd 0 ibn ibp spare_n spare_p gauvra_bias
.nodeset v(ibn)=0.67 v(ibp)={{vdd-1.1}} v(xb.ngate)=0.63 v(xb.pgate)={{vdd-1.13}} v(xb.degen)=0.056
"""

CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cm_rest = (v(outp) + v(outn)) / 2
if abs(cm_rest - 1.1) > 50m
  echo "model fit: output common mode at rest is $&cm_rest V, not the working point"
  quit 1
end
"""

# Each half of a sweep starts at rest, because a first point in saturation
# does not converge from the operating point.
SWEEP = """dc {source} 0 {sign}{span} {sign}{step}
let x = {x}
let y = {y}
{extra}wrdata {name}.dat x y{columns}
destroy
"""

# OPEN LOOP, CLOSED AT DC THROUGH 1 GH
OPEN_LOOP = """Vmbn ibn ibn_ota 0
Vmbp ibp_ota ibp 0
Lp outp fbp 1e9
Ln outn fbn 1e9
Rfp fbp innx 4k
Rfn fbn inpx 4k
Rgp vcm innx 4k
Rgn vcm inpx 4k
Cgp innx 0 1
Cgn inpx 0 1
Vin inp inpx DC 0 AC 1
Rlp outp vcm {load}
Rln outn vcm {load}
Clp outp 0 2p
Cln outn 0 2p
Vddc vddc 0 {{vdd}}
X1 vddc 0 inp innx outp outn outp outn vcm ibn_ota ibp_ota gauvra_ota
"""


def _head(what, header, netlist, probe="", options="reltol=1e-6 vntol=1e-9 abstol=1e-13"):
    probe = f".include {probe}\n" if probe else ""
    return HEAD.format(what=what, header=header, netlist=netlist, probe=probe,
                       bias=ROOT / "circuits" / "bias.spice", options=options)


def _sweeps(source, span, step, x, y, name, extra="", columns=""):
    return "".join(SWEEP.format(source=source, sign=sign, span=span, step=step, x=x, y=y,
                                name=f"{name}_{half}", extra=extra, columns=columns)
                   for sign, half in (("-", "low"), ("", "high")))


def transfer(header, netlist, gain=100, span=0.012, step=5e-5):
    """Whole OTA, closed at DC by a resistive gain, so the sweep traces vout against vid."""
    body = f"""
Vt tsp vcm DC 0
Et tsn vcm tsp vcm -1
Rip tsp inn 1k
Rin tsn inp 1k
Rfp outp inn {gain}k
Rfn outn inp {gain}k
Rlp outp vcm {LOAD:g}
Rln outn vcm {LOAD:g}
X1 vdd 0 inp inn outp outn outp outn vcm ibn ibp gauvra_ota
"""
    sweeps = _sweeps("vt", span, step, "v(inp) - v(inn)", "v(outp) - v(outn)", "transfer",
                     extra="let outp = v(outp)\nlet outn = v(outn)\n", columns=" outp outn")
    return _head("DC transfer", header, netlist) + body + CONTROL + sweeps + ".endc\n.end\n"


INPUT_CM_LEVELS = (-0.02, -0.01, 0.01, 0.02)  # V, input common mode about vcm
OUTPUT_LEVELS = tuple(round(0.05 * k, 2) for k in range(-6, 7))  # V, each output pin about vcm
CM_LEVELS = (-0.01, -0.005, 0.0, 0.005, 0.01)  # V, common mode of the held outputs about vcm


def first_stage(header, netlist, probe, span=0.01, step=2.5e-4, cm_span=0.005):
    """Input pair and fold with the first-stage outputs held at their rest voltage, then the
    same near rest at each input common mode of INPUT_CM_LEVELS."""
    body = OPEN_LOOP.format(load=f"{LOAD:g}") + """
Vic icm vcm DC 0
Vs sip icm DC 0
Es sin icm sip icm -1
Vhp held_p 0 DC 0.69
Vhn held_n 0 DC 0.69
Rsp held_outp vcm {load}
Rsn held_outn vcm {load}
X2 vdd 0 sip sin held_outp held_outn held_outp held_outn vcm spare_n spare_p held_n held_p gauvra_ota_probe
""".format(load=f"{LOAD:g}")
    hold = """let first_p = v(x1.firstp)
let first_n = v(x1.firstn)
alter vhp dc = $&first_p
alter vhn dc = $&first_n
"""
    sweeps = _sweeps("vs", span, step, "v(sip) - v(sin)", "(i(vhn) - i(vhp)) / 2", "first_stage")
    for index, level in enumerate(INPUT_CM_LEVELS):
        sweeps += f"""alter vic dc = {level}
dc vs -{cm_span} {cm_span} {step}
let x = v(sip) - v(sin)
let y = (i(vhn) - i(vhp)) / 2
let y_cm = (i(vhn) + i(vhp)) / 2
wrdata input_cm_{index}.dat x y y_cm
destroy
"""
    return (_head("first stage", header, netlist, probe) + body + CONTROL + hold + sweeps
            + ".endc\n.end\n")


def second_stage(header, netlist, probe, span=0.08, step=4e-3, side_span=0.05, side_step=2.5e-3,
                 cm_span=0.3, cm_step=0.01):
    """Second stage driven at its gates, first with the gates' common mode and the outputs
    held at each level of OUTPUT_LEVELS (each side's own curve against gate and drain), then
    across the gates alone, then the CMFB's sense pairs with the outputs held apart.

    In the second sweep the source sets only the difference of the first-stage
    outputs. Their common mode stays with the CMFB, which holds the output
    common mode as in the biquad, so that sweep shows what the two sides give
    together under common-mode feedback.
    """
    body = OPEN_LOOP.format(load=f"{LOAD:g}") + """
Vg gate_p gate_n DC 0
Vlp so_outp so_lp DC 0
Vln so_outn so_ln DC 0
Rsp so_lp vcm {load}
Rsn so_ln vcm {load}
X2 vdd 0 vcm vcm so_outp so_outn so_outp so_outn vcm spare_n spare_p gate_n gate_p gauvra_ota_probe

XB2 vdd 0 side_ibn side_ibp side_spare_n side_spare_p gauvra_bias
Vr gate_rest 0 DC 0.69
Vs side_p gate_rest DC 0
Es side_n gate_rest side_p gate_rest -1
Vop side_outp vcm DC 0
Von side_outn vcm DC 0
X3 vdd 0 vcm vcm side_outp side_outn side_outp side_outn vcm side_ibn side_ibp side_n side_p gauvra_ota_probe
.nodeset v(side_ibn)=0.67 v(side_ibp)={{vdd-1.1}} v(xb2.ngate)=0.63 v(xb2.pgate)={{vdd-1.13}} v(xb2.degen)=0.056

XB3 vdd 0 cm_ibn cm_ibp cm_spare_n cm_spare_p gauvra_bias
Vcp cm_p 0 DC 0.69
Vcn cm_n 0 DC 0.69
Vc cm_mid vcm DC 0
Vd cm_outp cm_mid DC 0
Ed cm_outn cm_mid cm_outp cm_mid -1
X4 vdd 0 vcm vcm cm_outp cm_outn cm_outp cm_outn vcm cm_ibn cm_ibp cm_n cm_p gauvra_ota_probe
.nodeset v(cm_ibn)=0.67 v(cm_ibp)={{vdd-1.1}} v(xb3.ngate)=0.63 v(xb3.pgate)={{vdd-1.13}} v(xb3.degen)=0.056
""".format(load=f"{LOAD:g}")
    hold = """let first_rest = (v(x1.firstp) + v(x1.firstn)) / 2
alter vr dc = $&first_rest
alter vcp dc = $&first_rest
alter vcn dc = $&first_rest
"""
    # outn hangs from firstp and outp from firstn, so the two sides see opposite gate steps
    sides = ""
    for index, level in enumerate(OUTPUT_LEVELS):
        sides += f"""alter vop dc = {level}
alter von dc = {level}
dc vs -{side_span} {side_span} {side_step}
let x = v(side_p) - v(gate_rest)
let y = -i(von)
let sink_p = -i(vop)
wrdata side_{index}.dat x y sink_p
destroy
"""
    sides += "alter vop dc = 0\nalter von dc = 0\n"
    sweeps = _sweeps("vg", span, step, "v(gate_p) - v(gate_n)", "(i(vlp) - i(vln)) / 2", "gate")
    # The held first stage takes the CMFB's current, so its common mode is what the pairs steer.
    sense = ""
    for index, level in enumerate(CM_LEVELS):
        sense += f"""alter vc dc = {level}
dc vd -{cm_span} {cm_span} {cm_step}
let x = v(cm_outp) - v(cm_mid)
let y = (i(vcp) + i(vcn)) / 2
wrdata sense_{index}.dat x y
destroy
"""
    return (_head("second stage", header, netlist, probe) + body + CONTROL + hold + sides + sweeps
            + sense + ".endc\n.end\n")


def output_stage(header, netlist, probe, span=0.2, step=0.02):
    body = OPEN_LOOP.format(load=f"{LOAD:g}") + """
Vhp held_p 0 DC 0.69
Vhn held_n 0 DC 0.69
Vo ro_outp vcm DC 0
Eo ro_outn vcm ro_outp vcm -1
X2 vdd 0 vcm vcm ro_outp ro_outn ro_outp ro_outn vcm spare_n spare_p held_n held_p gauvra_ota_probe
"""
    hold = """let first_p = v(x1.firstp)
let first_n = v(x1.firstn)
alter vhp dc = $&first_p
alter vhn dc = $&first_n
"""
    sweep = f"""dc vo -{span} {span} {step}
let x = v(ro_outp) - v(ro_outn)
let y = (i(eo) - i(vo)) / 2
wrdata output.dat x y
destroy
"""
    return (_head("output conductance", header, netlist, probe) + body + CONTROL + hold + sweep
            + ".endc\n.end\n")


def open_loop(header, netlist):
    """Open-loop response, rest current, common-mode loop and input capacitance."""
    body = OPEN_LOOP.format(load=f"{LOAD:g}") + f"""
* COMMON-MODE LOOP, BROKEN AT THE SENSE PINS
Lcp cm_outp cm_fbp 1e9
Lcn cm_outn cm_fbn 1e9
Rcfp cm_fbp cm_inn 4k
Rcfn cm_fbn cm_inp 4k
Rcgp vcm cm_inn 4k
Rcgn vcm cm_inp 4k
Vcsp cm_sensep cm_outp DC 0 AC 1
Vcsn cm_sensen cm_outn DC 0 AC 1
Rclp cm_outp vcm {LOAD:g}
Rcln cm_outn vcm {LOAD:g}
Cclp cm_outp 0 2p
Ccln cm_outn 0 2p
X2 vdd 0 cm_inp cm_inn cm_outp cm_outn cm_sensep cm_sensen vcm spare_n spare_p gauvra_ota

* INPUT CAPACITANCE, DIFFERENTIAL DRIVE
XB3 vdd 0 ci_ibn ci_ibp ci_spare_n ci_spare_p gauvra_bias
Lip ci_outp ci_fbp 1e9
Lin ci_outn ci_fbn 1e9
Rifp ci_fbp ci_innx 4k
Rifn ci_fbn ci_inpx 4k
Rigp vcm ci_innx 4k
Rign vcm ci_inpx 4k
Cigp ci_innx 0 1
Cign ci_inpx 0 1
Vcip ci_inp ci_inpx DC 0 AC 0.5
Vcin ci_inn ci_innx DC 0 AC 0.5 180
Rilp ci_outp vcm {LOAD:g}
Riln ci_outn vcm {LOAD:g}
X3 vdd 0 ci_inp ci_inn ci_outp ci_outn ci_outp ci_outn vcm ci_ibn ci_ibp gauvra_ota
.nodeset v(ci_ibn)=0.67 v(ci_ibp)={{vdd-1.1}} v(xb3.ngate)=0.63 v(xb3.pgate)={{vdd-1.13}} v(xb3.degen)=0.056
"""
    analysis = """let supply_current = -i(vddc)
let bias_n_res = v(ibn_ota) / i(vmbn)
let bias_p_res = (v(vddc) - v(ibp_ota)) / i(vmbp)
print supply_current bias_n_res bias_p_res cm_rest > rest.txt
ac dec 20 1k 1g
let a = (v(outp) - v(outn)) / (v(inp) - v(innx))
let t_cm = -(v(cm_outp) + v(cm_outn)) / (v(cm_sensep) + v(cm_sensen))
let y_in = -i(vcip) / (v(ci_inp) - v(ci_inn))
let a_re = real(a)
let a_im = imag(a)
let cm_re = real(t_cm)
let cm_im = imag(t_cm)
let y_re = real(y_in)
let y_im = imag(y_in)
wrdata open_loop.dat a_re a_im cm_re cm_im y_re y_im
"""
    return (_head("open loop", header, netlist, options="reltol=1e-6") + body + CONTROL + analysis
            + ".endc\n.end\n")


def noise(header, netlist):
    """Input-referred noise of the open-loop fixture. KLU breaks .noise, so this deck runs sparse."""
    analysis = """noise v(outp, outn) vin dec 20 1k 2meg
setplot noise1
let density = inoise_spectrum
wrdata noise.dat density
"""
    return (_head("noise", header, netlist, options="sparse") + OPEN_LOOP.format(load=f"{LOAD:g}")
            + CONTROL + analysis + ".endc\n.end\n")


DECKS = {"transfer": transfer, "first_stage": first_stage, "second_stage": second_stage,
         "output_stage": output_stage, "open_loop": open_loop, "noise": noise}


def closed_loop(header, netlist, osdi=None, amplitude=0.2, resistor="4k", capacitor="20p"):
    """One OTA as a lossy integrator with a 2 MHz pole and gain near 1 at 500 kHz, loaded like
    the second OTA in the biquad (its next stage and the crossed R3), at full scale."""
    load = "" if osdi is None else f"pre_osdi {osdi}\n"
    body = f"""
Vsp sp vcm DC 0 SIN(0 {amplitude} 500k)
Esn sn vcm sp vcm -1
Rip sp inn {resistor}
Rin sn inp {resistor}
Rfp outp inn {resistor}
Rfn outn inp {resistor}
Cfp outp inn {capacitor}
Cfn outn inp {capacitor}
Rlp outp vcm {resistor}
Rln outn vcm {resistor}
Rnp outp vcm 10k
Rnn outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p
X1 vdd 0 inp inn outp outn outp outn vcm ibn ibp gauvra_ota
"""
    analysis = """tran 2n 18u 8u 2n
let vout = v(outp) - v(outn)
wrdata closed_loop.dat vout
"""
    text = _head("closed loop at 500 kHz", header, netlist) + body + CONTROL + analysis + ".endc\n.end\n"
    return text.replace(".control\n", ".control\n" + load, 1)
