import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise  # noqa: E402

CAPSW = """.subckt misca_capsw COL OUT G VPI VCM
XCAZ1 G x cap_cmim w=18.2u l=18.2u
XCAZ2 G x cap_cmim w=18.2u l=18.2u
XCS1 cs_top VCM cap_cmim w=18.2u l=18.2u
XCS2 cs_top VCM cap_cmim w=18.2u l=18.2u
XCFA1 cfa_top cfa_bot cap_cmim w=18.2u l=18.2u
XCFA2 cfa_top cfa_bot cap_cmim w=18.2u l=18.2u
XCFB1 cfb_top cfb_bot cap_cmim w=18.2u l=18.2u
XCFB2 cfb_top cfb_bot cap_cmim w=18.2u l=18.2u
.ends misca_capsw
"""
NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
KIT = NGSPICE / "models"


@pytest.fixture
def kit_folder(tmp_path):
    """A run folder whose .spiceinit loads the kit's compiled device models."""
    if not KIT.is_dir():
        pytest.fail(f"the kit's ngspice models are not at {KIT}")
    models = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {NGSPICE}/osdi/{name}.osdi\n" for name in models))
    return tmp_path


def event(name):
    return next(item for item in noise.EVENTS if item.name == name)


def only(name, variance):
    values = dict.fromkeys((item.name for item in noise.EVENTS), 0.0)
    values[name] = variance
    return values


def quantization_at(samples, gain_ratio):
    return (noise.quantization() / (samples * gain_ratio)) ** 2


# CAPACITORS
def test_half_units_make_one_picofarad():
    caps = noise.core_capacitors(CAPSW)
    assert caps["CAZ"] == pytest.approx(0.9996e-12, rel=2e-3)
    assert caps["CS"] / (caps["CFA"] + caps["CFB"]) == pytest.approx(0.5)


def test_extracted_order_of_parameters():
    extracted = CAPSW.replace("w=18.2u l=18.2u", "l=18.2u w=18.2u").replace("XCAZ1", "X5")
    assert noise.core_capacitors(extracted) == pytest.approx(noise.core_capacitors(CAPSW))


def test_capacitor_without_size_fails():
    with pytest.raises(ValueError, match="no w and l"):
        noise.core_capacitors(CAPSW.replace("XCS2 cs_top VCM cap_cmim w=18.2u l=18.2u", "XCS2 cs_top VCM cap_cmim"))


def test_capacitor_found_by_its_plates():
    with pytest.raises(ValueError, match="CFB"):
        noise.core_capacitors(CAPSW.replace("cfb_bot", "cfb_other"))


def test_missing_leaf_fails():
    with pytest.raises(ValueError, match="misca_capsw"):
        noise.core_capacitors(CAPSW.replace("misca_capsw", "other"))


# WEIGHTS OF THE EVENT TABLE
@pytest.mark.parametrize("name, at_16x, at_1x", [
    ("azr", 1.0, 1.0),
    ("dec_cfa", 1 / 16, 1.0),
    ("dec_cfb", 1 / 16, 1.0),
    ("int_a", 1 / 4, 1.0),
    ("int_b", 1 / 4, 1.0),
    ("azc", 1.5 / 8, 3.0),
    ("conv_sample", math.sqrt(1 / 12) / 8, math.sqrt(1 / 12) * 2),
    ("conv_amplify", math.sqrt(1 / 3) / 8, math.sqrt(1 / 3) * 2),
])
def test_event_weight(name, at_16x, at_1x):
    assert event(name).weight(16, 0.5) == pytest.approx(at_16x)
    assert event(name).weight(1, 0.5) == pytest.approx(at_1x)


def test_reset_reference_is_not_averaged():
    assert noise.combine(only("azr", 1e-8), 16, 0.5) - quantization_at(16, 0.5) == pytest.approx(1e-8)


def test_samples_average_as_one_over_n():
    assert noise.combine(only("int_b", 4e-8), 16, 0.5) - quantization_at(16, 0.5) == pytest.approx(4e-8 / 16)


def test_azc_error_is_three_times_at_1x():
    value = noise.combine(only("azc", 1e-8), 1, 0.5) - quantization_at(1, 0.5)
    assert math.sqrt(value) == pytest.approx(300e-6)


def test_two_units_cleared_on_vcm_at_85c():
    # each 1 pF half of CF carries 70.3 uV, and v0 takes their mean
    variance = noise.ktc(1e-12, 85.0)
    at_v0 = math.sqrt(2 * variance * (event("dec_cfa").weight(1, 0.5) / 2) ** 2)
    assert at_v0 * 1e6 == pytest.approx(49.7, abs=0.05)


def test_quantization_at_1x():
    assert math.sqrt(quantization_at(1, 0.5)) * 1e6 == pytest.approx(57.9, abs=0.1)


# PARSING
def test_noise_figure_read():
    assert noise.integrated_noise("onoise_total = 6.4e-05\n") == pytest.approx(6.4e-5)


@pytest.mark.parametrize("text", ["", "onoise_total = nan\n", "onoise_total = -1e-5\n", "onoise = 1e-5\n"])
def test_garbled_noise_fails(text):
    with pytest.raises((RuntimeError, ValueError)):
        noise.integrated_noise(text)


def test_operating_point_read():
    text = "v(out) = 1.56e+00\nv(xcore.g) = 1.502e+00\nv(vcm) = 1.5e+00\nv(col) = 1.505e+00\n"
    assert noise.operating_point(text, 3.3) == pytest.approx((1.56, 1.502))


@pytest.mark.parametrize("text", [
    "v(out) = 3.29e+00\nv(xcore.g) = 1.5e+00\nv(vcm) = 1.5e+00\nv(col) = 1.5e+00\n",
    "v(out) = 1.18e+00\nv(xcore.g) = 1.5e+00\nv(vcm) = 1.5e+00\nv(col) = 1.5e+00\n",
    "v(out) = 1.5e+00\nv(xcore.g) = 1.52e+00\nv(vcm) = 1.5e+00\nv(col) = 1.5e+00\n",
    "v(out) = 1.5e+00\nv(vcm) = 1.5e+00\nv(col) = 1.5e+00\n",
    "v(out) = 1.5e+00\nv(xcore.g) = 1.5e+00\nv(vcm) = 1.5e+00\nv(col) = 1.339e-02\n",
    "v(out) = 1.5e+00\nv(xcore.g) = 1.5e+00\nv(vcm) = 1.5e+00\nv(col) = 2.6e+00\n",
    "v(out) = 1.5e+00\nv(xcore.g) = 1.5e+00\nv(vcm) = 1.5e+00\n",
])
def test_bad_operating_point_fails(text):
    with pytest.raises(RuntimeError):
        noise.operating_point(text, 3.3)


# KNOWN ANSWERS WITH THE KIT'S SWITCHES
def kit_deck(folder, temp_c, body, output):
    text = f"""known answer
.lib {KIT}/cornerMOShv.lib mos_tt
.lib {KIT}/cornerCAP.lib cap_typ
.temp {temp_c}
{body}
.control
set num_threads=1
noise {output} VS dec 20 1k 100g
setplot noise2
print onoise_total
.endc
.end
"""
    return noise.integrated_noise(noise.run("known", text, folder))


def test_one_switch_and_one_picofarad(kit_folder):
    body = """VS in 0 1.5 ac 1
XN in vdd top 0 sg13_hv_nmos w=0.6u l=0.45u
XP in 0 top vdd sg13_hv_pmos w=0.6u l=0.45u
VDD vdd 0 3.3
XC top 0 cap_cmim w=25.8u l=25.8u
"""
    measured = kit_deck(kit_folder, 27, body, "v(top)")
    expected = math.sqrt(noise.ktc(noise.cmim_farads(25.8, 25.8), 27))
    assert measured == pytest.approx(expected, rel=0.05)


def test_two_capacitor_split(kit_folder):
    # a switch between 1 pF and 0.5 pF freezes kT over their series capacitance
    body = """VS bias 0 1.5 ac 1
RB bias a 1g noisy=0
XN a vdd b 0 sg13_hv_nmos w=0.6u l=0.45u
XP a 0 b vdd sg13_hv_pmos w=0.6u l=0.45u
VDD vdd 0 3.3
XC1 a 0 cap_cmim w=25.8u l=25.8u
XC2 b 0 cap_cmim w=18.2u l=18.2u
"""
    c1, c2 = noise.cmim_farads(25.8, 25.8), noise.cmim_farads(18.2, 18.2)
    measured = kit_deck(kit_folder, 85, body, "v(a, b)")
    assert measured == pytest.approx(math.sqrt(noise.ktc(c1 * c2 / (c1 + c2), 85)), rel=0.05)


def test_floating_island_fails(kit_folder):
    tmp_path = kit_folder
    # the row's deck at tt without the noiseless paths of its islands
    header = tmp_path / "header.spice"
    header.write_text(f""".lib {KIT}/cornerMOSlv.lib mos_tt
.lib {KIT}/cornerMOShv.lib mos_tt
.lib {KIT}/cornerRES.lib res_typ
.lib {KIT}/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e15
.temp 27
.param vdd=3.3
.param vddd=1.2
""")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((noise.ROOT / "circuits" / f"{name}.sp").read_text()
                             for name in ("misca_ota", "misca_capsw", "misca_bias", "misca_load", "misca_cmp")))
    text = noise.deck("int_b", header, cells, "v(out)", op_only=True)
    floating = "\n".join(line for line in text.splitlines() if not line.startswith("RI"))
    with pytest.raises(RuntimeError, match="OUT|G at"):
        noise.operating_point(noise.run("island", floating, tmp_path), 3.3)
    noise.operating_point(noise.run("paths", text, tmp_path), 3.3)
