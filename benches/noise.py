#!/usr/bin/env python3
"""Dark read noise of the column: a .noise estimate for each switch opening of the row.

ngspice has no periodic noise analysis and its devices are silent in transient. Each opening that
freezes a charge is therefore taken in the switch configuration just before it, and .noise gives the
voltage across the plates of the capacitor that leaves its island, integrated from the CDS corner to
10 GHz. The kit's switches bring the kT/C of that capacitor and the OTA, load and pixel add theirs.
The events are then weighted to the column and summed (see combine).
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
VCM = 1.5
VR = 0.41066
F_LOW = 1.0 / (2 * math.pi * 19e-6)  # reset to last sample of a 16x row
F_HIGH = 10e9

CORE = "xcore"
CAPSW = "xcore.xcapsw"
LINES = "AZO AZX AZV CLR SA SB SO FA FAV FBX FBV FBO DP DZ DN VPC VPD".split()

# Lines closed just before each opening
CONFIGURATIONS = {
    "azr": "AZO AZX SA FA FBX FBO VPC",
    "dec": "CLR SA FAV FBV DZ VPC",
    "int_a": "SA FA FBX FBO VPC",
    "int_b": "SB FA FBX FBO VPC",
    "azc": "AZO AZV SO VPC",
    "conv_sample": "SA FA FBV FBO VPC",
    "conv_amplify": "SA FA FBX DZ VPC",
}

# Nodes that float in some configuration. Each gets a noiseless path, so that .noise runs at the
# row's operating point: G follows OUT as the auto-zero leaves it, the others sit near VCM.
ISLANDS = {f"{CORE}.g": "out", f"{CAPSW}.x": "vcm", f"{CAPSW}.cs_top": "vcm", f"{CAPSW}.cfa_top": "vcm",
           f"{CAPSW}.cfa_bot": "vcm", f"{CAPSW}.cfb_top": "vcm", f"{CAPSW}.cfb_bot": "vcm"}

# Capacitor of the core leaf, named by the nets on its plates (top plate first)
PLATES = {"CAZ": ("g", "x"), "CS": ("cs_top", "vcm"), "CFA": ("cfa_top", "cfa_bot"), "CFB": ("cfb_top", "cfb_bot")}


@dataclass(frozen=True)
class Event:
    name: str
    configuration: str
    plates: tuple
    capacitor: str

    def weight(self, samples, gain_ratio):
        """Factor from the frozen plate voltage to the column, with N samples and g = CS/CF."""
        n, g = samples, gain_ratio
        return {
            "azr": 1.0,
            "dec_cfa": 1 / (2 * n * g),
            "dec_cfb": 1 / (2 * n * g),
            "int_a": 1 / math.sqrt(n),
            "int_b": 1 / math.sqrt(n),
            "azc": 1.5 / (n * g),
            "conv_sample": math.sqrt(1 / 12) / (n * g),
            "conv_amplify": math.sqrt(1 / 3) / (n * g),
        }[self.name]


EVENTS = [
    Event("azr", "azr", (f"{CORE}.g", f"{CAPSW}.x"), "CAZ"),
    Event("dec_cfa", "dec", (f"{CAPSW}.cfa_top", f"{CAPSW}.cfa_bot"), "CFA"),
    Event("dec_cfb", "dec", (f"{CAPSW}.cfb_top", f"{CAPSW}.cfb_bot"), "CFB"),
    Event("int_a", "int_a", (f"{CAPSW}.cs_top", "vcm"), "CS"),
    Event("int_b", "int_b", (f"{CAPSW}.cs_top", "vcm"), "CS"),
    Event("azc", "azc", (f"{CORE}.g", f"{CAPSW}.x"), "CAZ"),
    Event("conv_sample", "conv_sample", (f"{CAPSW}.cfb_top", f"{CAPSW}.cfb_bot"), "CFB"),
    Event("conv_amplify", "conv_amplify", (f"{CAPSW}.cfb_top", f"{CAPSW}.cfb_bot"), "CFB"),
]


def quantization():
    return VR / 4096 / math.sqrt(12)


def combine(variances, samples, gain_ratio):
    """Column-referred variance of a row: each event's plate variance times its weight squared.

    var_col = var_azr + (var_dec_cfa + var_dec_cfb) / (2 N g)^2 + (var_int_a + var_int_b) / N
              + var_azc (1.5 / (N g))^2 + (var_conv_sample / 12 + var_conv_amplify / 3) / (N g)^2
              + var_q / (N g)^2

    A cleared half of CF carries half its voltage to v0. The AZC error e enters the first step
    as e/2 and every later one as e. A sample or amplify error of step k reaches v0 divided by
    2^(k+1), and the sums over the steps are 1/12 and 1/3.
    """
    total = sum(variances[event.name] * event.weight(samples, gain_ratio) ** 2 for event in EVENTS)
    return total + (quantization() / (samples * gain_ratio)) ** 2


def ktc(farads, temp_c):
    return BOLTZMANN * (temp_c + 273.15) / farads


def cmim_farads(width_um, length_um):
    return CMIM_AREA_F_PER_UM2 * width_um * length_um + CMIM_EDGE_F_PER_UM * 2 * (width_um + length_um)


def core_capacitors(text):
    """{CAZ, CS, CFA, CFB: farads} from the cap_cmim units of misca_capsw, found by their plates."""
    body = re.search(r"(?ims)^\.subckt\s+misca_capsw\b(.*?)^\.ends", text)
    if not body:
        raise ValueError("no .subckt misca_capsw in the netlist")
    found = dict.fromkeys(PLATES, 0.0)
    for top, bottom, parameters in re.findall(r"(?im)^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", body[1]):
        size = dict(re.findall(r"(?i)\b([wl])\s*=\s*([\d.eE+-]+)u\b", parameters))
        size = {key.lower(): float(value) for key, value in size.items()}
        if set(size) != {"w", "l"}:
            raise ValueError(f"cap_cmim {top} {bottom} has no w and l in um: {parameters.strip()!r}")
        for name, (plate_top, plate_bottom) in PLATES.items():
            if (top.lower(), bottom.lower()) == (plate_top, plate_bottom):
                found[name] += cmim_farads(size["w"], size["l"])
    if missing := [name for name, farads in found.items() if farads == 0.0]:
        raise ValueError(f"misca_capsw has no capacitor on the plates of {', '.join(missing)}")
    return found


def deck(configuration, header, netlist, output, op_only=False):
    closed = set(CONFIGURATIONS[configuration].split())
    gates = " ".join("vdda 0" if line in closed else "0 vdda" for line in LINES)
    vpi = "vcmd" if "VPD" in closed else "vcm"
    islands = "\n".join(f"RI{index} {node} {to} 1g noisy=0" for index, (node, to) in enumerate(ISLANDS.items()))
    analysis = "" if op_only else f"noise {output} VCMS dec 20 {F_LOW:.6g} {F_HIGH:.6g}\nsetplot noise2\nprint onoise_total"
    return f"""MISCA noise, {configuration}
.include {header}
.include {netlist}
.include {ROOT}/circuits/misca_core.sp
.include {ROOT}/benches/misca_pixel.sp
VDDA vdda 0 {{vdd}}
VRAIL rail 0 {{3.6 + 0}}
VRST vrd 0 {{2.5 + 0}}
IREF vdda iref 5u
RIREF vdda iref 20meg
XBIAS iref vbnl vbp vbpc vbnc vbn vdda 0 misca_bias
VCMS vcms 0 {VCM} ac 1
RCM vcms vcm 50
VCMDS vcmd 0 {VCM - 0.035}
VRP vrefp 0 {VCM + VR}
VRN vrefn 0 {VCM - VR}

* PIXEL AND COLUMN
* selected, out of reset: the floating diffusion is held by a noiseless leak at its reset level
XPIX top 0 0 rail vrd vdda fd 0 misca_pixel
RFD fd vrd 1e12 noisy=0
XLINE top col misca_colline
XLOAD col vbnl 0 misca_load

* CORE AND ITS LOAD
XCORE col out vcm vcmd vrefp vrefn {gates} vbp vbpc vbnc vbn vdda 0 misca_core
XCMPH out vcm 0 qh qhb vdda 0 misca_cmp
XCMPL out vcm 0 ql qlb vdda 0 misca_cmp
XPOUT out 0 cparasitic c=20f

* ISLANDS
{islands}

.control
set num_threads=1
op
print v(out) v({CORE}.g) v({vpi}) v(col)
{analysis}
.endc
.end
"""


def operating_point(text, vdd):
    """Checks the op that a run printed: in a dark row OUT is within 0.1 V of VPI, G within 10 mV,
    and the selected pixel holds COL at a reset level between 1.0 and 2.0 V."""
    values = {}
    for name in ("out", f"{CORE}.g", "vcm", "vcmd", "col"):
        match = re.search(rf"(?m)^v\({re.escape(name)}\)\s*=\s*([-+0-9.eE]+)\s*$", text)
        if match:
            values[name] = float(match[1])
    vpi = values.get("vcmd", values.get("vcm"))
    if "out" not in values or f"{CORE}.g" not in values or "col" not in values or vpi is None:
        raise RuntimeError("the run printed no operating point of OUT, G, VPI and COL")
    out, gate = values["out"], values[f"{CORE}.g"]
    if not 0.45 <= out <= vdd - 0.45 or abs(out - vpi) > 0.1:
        raise RuntimeError(f"OUT at {out:.3f} V is away from VPI in a dark row: a floating island or a wrong configuration")
    if abs(gate - vpi) > 0.010:
        raise RuntimeError(f"G at {gate:.4f} V is {1000 * (gate - vpi):.1f} mV from VPI: the OTA is not in its loop")
    # a pixel whose floating diffusion has leaked away leaves COL on the load and hides its noise
    if not 1.0 <= values["col"] <= 2.0:
        raise RuntimeError(f"COL at {values['col']:.3f} V is not a reset level: the pixel is not driving the column")
    return out, gate


def integrated_noise(text):
    match = re.search(r"(?m)^onoise_total\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise RuntimeError("the run printed no onoise_total")
    value = float(match[1])
    if not value > 0:
        raise RuntimeError(f"the noise run gave {value}, not a positive noise")
    return value


def run(name, text, folder):
    path = folder / f"noise_{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"noise_{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", log):
        raise RuntimeError(f"the {name} run failed; see {folder}/noise_{name}.log")
    return log


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"noise.py runs under signoff: {missing} is not set")
    folder = Path(folder)
    caps = core_capacitors(Path(netlist).read_text())
    gain_ratio = caps["CS"] / (caps["CFA"] + caps["CFB"])

    # OPERATING POINTS
    for configuration in CONFIGURATIONS:
        log = run(f"op_{configuration}", deck(configuration, header, netlist, "v(out)", op_only=True), folder)
        out, gate = operating_point(log, vdd)
        print(f"op_{configuration}_out_v = {out:.4f}")
        print(f"op_{configuration}_g_v = {gate:.4f}")

    # EVENTS
    variances, ktc_variances = {}, {}
    for event in EVENTS:
        output = f"v({event.plates[0]}, {event.plates[1]})"
        log = run(event.name, deck(event.configuration, header, netlist, output), folder)
        variances[event.name] = integrated_noise(log) ** 2
        ktc_variances[event.name] = ktc(caps[event.capacitor], temp_c)
        print(f"{event.name}_ktc_uvrms = {math.sqrt(ktc_variances[event.name]) * 1e6:.2f}")
        print(f"{event.name}_total_uvrms = {math.sqrt(variances[event.name]) * 1e6:.2f}")

    # ROW
    for samples, label in ((16, "16x"), (1, "1x")):
        print(f"dark_{label}_uvrms = {math.sqrt(combine(variances, samples, gain_ratio)) * 1e6:.2f}")
        print(f"ktc_{label}_uvrms = {math.sqrt(combine(ktc_variances, samples, gain_ratio)) * 1e6:.2f}")


if __name__ == "__main__":
    main()
