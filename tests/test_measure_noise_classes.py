# ============================================================================
# test_measure_noise_classes.py    IF-side noise devices found by their nets
# ============================================================================

import math
from pathlib import Path

import pytest

from measure import MeasureError, netlist, noise

CASES = Path(__file__).resolve().parent / "cases" / "noise"
SCHEMATICS = str(CASES / "netlist" / "*.spice")

# IF-side devices of the extracted case and their output densities
EXTRACTED = {f"xcore.x{index}": 1e-9 for index in range(8)}
EXTRACTED |= {"xcore.x8": 2e-9, "xcore.x9": math.sqrt(2) * 1e-9, "xcore.x11": math.sqrt(2) * 1e-9,
              "xbuf.xm1": 3e-9, "xbuf.xm2": 3e-9, "xbuf.xms1": 1e-9, "xbuf.xms2": 1e-9}
RESISTORS = {"xcore.x8", "xcore.x9", "xcore.x11"}
OTHER = {"xcore.x10": 10e-9}


def noise_file(folder, densities, total=None):
    """A 'print all' file of .noise with one total and one part for each device."""
    lines = ["frequency = 2.000000e+06,0.000000e+00"]
    for path, value in densities.items():
        local = "nr1" if path in RESISTORS else "nsg13_hv_nmos"
        lines.append(f"onoise_n.{path}.{local} = {value:.6e},0.000000e+00")
        lines.append(f"onoise_n.{path}.{local}_idid = {0.9 * value:.6e},0.000000e+00")
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in densities.values()))
    lines.append(f"onoise_spectrum = {total:.6e},0.000000e+00")
    path = folder / "noise_if.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# classes from the nets
# ----------------------------------------------------------------------------

def test_schematic_classes():
    top, subcircuits = netlist.read(str(CASES / "run_schematic.sp"), title=True)
    kinds = {device.path: noise.if_class(device) for device in netlist.flatten(top, subcircuits)}
    assert kinds == {"xcore.xquad.xm1": "quad", "xcore.xquad.xm2": "quad", "xcore.xquad.xm3": "quad",
                     "xcore.xquad.xm4": "quad", "xcore.xquad.xrl1": "load", "xcore.xquad.xrl2": "load",
                     "xcore.xmt": None, "xbuf.xm1": "follower", "xbuf.xm2": "follower",
                     "xbuf.xms1": "sink", "xbuf.xms2": "sink"}


def test_extracted_core_keeps_every_class():
    # The extracted core comes first, so its flat definition stands, as in ngspice.
    devices = noise.if_devices(str(CASES / "run_extracted.sp"), SCHEMATICS)
    assert sorted(devices) == sorted(EXTRACTED)


def test_schematic_run_matches_itself():
    assert len(noise.if_devices(str(CASES / "run_schematic.sp"), SCHEMATICS)) == 10


def test_quad_finger_astray_fails():
    with pytest.raises(MeasureError, match="quad devices have 7 fingers"):
        noise.if_devices(str(CASES / "run_astray.sp"), SCHEMATICS)


def test_missing_schematics_fail():
    with pytest.raises(MeasureError, match="no schematic"):
        noise.if_devices(str(CASES / "run_extracted.sp"), str(CASES / "nowhere" / "*.spice"))


def test_missing_deck_fails():
    with pytest.raises(MeasureError):
        noise.if_devices(str(CASES / "no_such.sp"), SCHEMATICS)


# ----------------------------------------------------------------------------
# density of the chosen devices
# ----------------------------------------------------------------------------

def test_extracted_density(tmp_path):
    # 8 x 1, 4 + 2 x 2, 2 x 9 and 2 x 1 (nV)^2 make 36, and the 10 nV device stays out
    path = noise_file(tmp_path, EXTRACTED | OTHER)
    devices = noise.if_devices(str(CASES / "run_extracted.sp"), SCHEMATICS)
    assert noise.selected_density(path, devices) == pytest.approx(6e-9, rel=1e-6)


def test_device_without_total_fails(tmp_path):
    densities = dict(EXTRACTED | OTHER)
    del densities["xcore.x3"]
    path = noise_file(tmp_path, densities)
    devices = noise.if_devices(str(CASES / "run_extracted.sp"), SCHEMATICS)
    with pytest.raises(MeasureError, match="xcore.x3 has 0 noise totals"):
        noise.selected_density(path, devices)


def test_no_device_chosen_fails(tmp_path):
    with pytest.raises(MeasureError, match="no device"):
        noise.selected_density(noise_file(tmp_path, EXTRACTED), [])


# ----------------------------------------------------------------------------
# netlist reading
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("160u", 160e-6), ("1.3meg", 1.3e6), ("2e-6", 2e-6), ("10", 10.0),
                                         ("0.45um", 0.45e-6), ("3m", 3e-3)])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "abc", "1..2"])
def test_bad_numbers_fail(text):
    with pytest.raises(MeasureError):
        netlist.number(text)


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open a b\nx1 a b vss rppd w=1u l=2u\n")
    with pytest.raises(MeasureError, match="no .ends"):
        netlist.read(str(path))


def test_port_count_mismatch_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.subckt two a b\nx1 a b 0 rppd w=1u l=2u\n.ends two\nx1 n1 two\n")
    top, subcircuits = netlist.read(str(path), title=True)
    with pytest.raises(MeasureError, match="1 nets for the 2 ports"):
        netlist.flatten(top, subcircuits)
