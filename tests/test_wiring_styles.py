"""Tests of the kit's wiring styles: their factors from the tech file, the styled kit and the checks on an extraction."""

import os
import stat
from pathlib import Path

import pytest

from shunt_tiles import wiring_styles

CASES = Path(__file__).parent / "cases"
CHAINS = ("sizing_extracted_driver", "sizing_extraction_mixed_a", "sizing_extraction_mixed_b")

TECH = """tech
 format 35
end

extract
 style ngspice variants (),(orig),(hrhc),(lrlc)
 cscale 1

variants (),(orig)
 contact mvndc,mvnsc 185000
 contact mcon 9300

variants (hrhc)
 contact mvndc,mvnsc 280000
 contact mcon 23000

variants (lrlc)
 contact mvndc,mvnsc 95000
 contact mcon 1600

variants *
 antenna li sidewall 75 0 450

variants (),(orig)
 defaultsidewall    allm1 metal1 44 0.25
 defaultareacap     allm1 metal1 25.0
 defaultareacap     allli locali 40.0
 defaultperimeter   allm1 metal1 40.0
 defaultoverlap     allm1 metal1 allli locali 100.0
 defaultareacap     allm4 metal4 10.0
 defaultareacap     nwell well dnwell dwell 120

variants (lrlc)
 defaultsidewall    allm1 metal1 33 0.14
 defaultareacap     allm1 metal1 20.0
 defaultareacap     allli locali 34.0
 defaultperimeter   allm1 metal1 34.0
 defaultoverlap     allm1 metal1 allli locali 60.0
 defaultareacap     allm4 metal4 8.0
 defaultareacap     nwell well dnwell dwell 120

variants (hrhc)
 defaultsidewall    allm1 metal1 44 0.25
 defaultareacap     allm1 metal1 35.0
 defaultareacap     allli locali 52.0
 defaultperimeter   allm1 metal1 48.0
 defaultoverlap     allm1 metal1 allli locali 230.0
 defaultareacap     allm4 metal4 99.0
 defaultareacap     nwell well dnwell dwell 120
end
"""


def kit_tech():
    return wiring_styles.read_tech(os.environ.get("PDK_ROOT", "/opt/pdk"))


# the tech file's styles and factors

def swap_area_lines(text):
    """The tech text with the met1 and li area lines of every block in the other order."""
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if "defaultareacap     allm1" in line]
    for index in places:
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("tech", [TECH, swap_area_lines(TECH)], ids=["met1 first", "li first"])
def test_factors_of_each_kind_against_hand_calculation(tech):
    # area: met1 35 / 25 and li 52 / 40; met1 over li is overlap; met4 and the wells lie outside
    # the planes that our tiles draw on
    expected = {"hrhc": {"sidewall": (1.0, 1.0), "area": (1.3, 1.4), "fringe": (1.2, 1.2), "overlap": (2.3, 2.3)},
                "lrlc": {"sidewall": (0.75, 0.75), "area": (0.8, 0.85), "fringe": (0.85, 0.85), "overlap": (0.6, 0.6)}}
    for style, kinds in expected.items():
        factors = wiring_styles.kind_factors(tech, style)
        assert set(factors) == set(kinds), style
        for kind, bounds in kinds.items():
            assert factors[kind] == pytest.approx(bounds), (style, kind)


def test_contacts_per_cut_in_ohm():
    assert wiring_styles.contact_ohms(TECH, "hrhc") == {"mvndc": 280.0, "mvnsc": 280.0, "mcon": 23.0}
    assert wiring_styles.contact_ohms(TECH, "")["mcon"] == 9.3


@pytest.mark.parametrize("style", ["nokit", "si", "", "HRHC"])
def test_unknown_style_is_refused(style):
    with pytest.raises(wiring_styles.StyleError, match="not one of the kit's wiring styles"):
        wiring_styles.style_name(style, TECH)


def test_style_that_the_tech_file_lacks_is_refused():
    with pytest.raises(wiring_styles.StyleError, match="lists no ngspice\\(lrhc\\) style"):
        wiring_styles.style_name("lrhc", TECH)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("extract\n", "extracted\n"), "no extract section"),
    (lambda text: text.replace(" style ngspice variants (),(orig),(hrhc),(lrlc)\n", ""), "no ngspice style"),
    (lambda text: text.replace("allm1 metal1 35.0", "allm1 metal1 thick"), "does not end in a value"),
    (lambda text: text.replace(" defaultperimeter   allm1 metal1 48.0\n", ""), "no defaultperimeter allm1 metal1 line"),
    (lambda text: text.replace("contact mcon 23000", "contact mcon"), "is not 'contact TYPES VALUE'"),
])
def test_garbled_tech_file_is_refused(change, message):
    with pytest.raises(wiring_styles.StyleError, match=message):
        text = change(TECH)
        wiring_styles.kind_factors(text, "hrhc")
        wiring_styles.contact_ohms(text, "hrhc")


def test_missing_tech_file_is_refused(tmp_path):
    with pytest.raises(wiring_styles.StyleError, match="can not be read"):
        wiring_styles.read_tech(tmp_path)


def test_kit_factors_at_the_high_corner():
    factors = wiring_styles.kind_factors(kit_tech(), "hrhc")
    assert factors["area"] == pytest.approx((1.343, 1.46), abs=0.001)
    assert factors["fringe"] == pytest.approx((1.155, 1.222), abs=0.001)
    assert factors["overlap"][1] == pytest.approx(2.338, abs=0.001)
    assert 0.8 < factors["sidewall"][0] < 1.0 < factors["sidewall"][1] < 1.13


# the committed extractions of the fit chains against their nominal ones

def span(style):
    factors = wiring_styles.kind_factors(kit_tech(), style)
    return min(low for low, _ in factors.values()), max(high for _, high in factors.values())


@pytest.mark.parametrize("chain", CHAINS)
def test_hrhc_extraction_is_heavier_by_a_factor_of_the_kit(chain):
    _, nominal = wiring_styles.read_netlist(CASES / f"{chain}.spice", "driver")
    _, high = wiring_styles.read_netlist(CASES / f"{chain}.hrhc.spice", "driver")
    least, most = span("hrhc")
    assert 1.0 < high / nominal and least <= high / nominal <= most


@pytest.mark.parametrize("chain", CHAINS)
def test_lrlc_extraction_is_lighter_by_a_factor_of_the_kit(chain):
    _, nominal = wiring_styles.read_netlist(CASES / f"{chain}.spice", "driver")
    _, low = wiring_styles.read_netlist(CASES / f"{chain}.lrlc.spice", "driver")
    least, most = span("lrlc")
    assert low / nominal < 1.0 and least <= low / nominal <= most


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "holds no .subckt driver"),
    (".subckt driver in out vdd vss\nCw0 in vss 1x\n.ends\n", "is not a number"),
    (".subckt driver in out vdd vss\nCw0 in vss\n.ends\n", "expected NAME NODE NODE VALUE"),
    (".subckt driver in out vdd vss\nRw0 in vss 1\n.ends\n", "holds no wiring capacitance"),
])
def test_garbled_netlist_is_refused(tmp_path, text, message):
    path = tmp_path / "driver.spice"
    path.write_text(text)
    with pytest.raises(wiring_styles.StyleError, match=message):
        wiring_styles.read_netlist(path, "driver")
    with pytest.raises(wiring_styles.StyleError, match="can not be read"):
        wiring_styles.read_netlist(tmp_path / "none.spice", "driver")


# the styled kit and the extraction, with signoff replaced by a script that writes what it is told

def fake_kit(root):
    magic = root / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "sky130A.tech").write_text(TECH)
    (magic / "sky130A.magicrc").write_text("tech load sky130A.tech\n")
    (root / "sky130A" / "libs.ref").mkdir()
    (root / "other_kit").mkdir()
    return root


def test_styled_kit_links_everything_but_the_start_up_file(tmp_path):
    real = fake_kit(tmp_path / "pdk")
    kit = wiring_styles.styled_kit("hrhc", tmp_path / "kit", real)
    magic = kit / "sky130A" / "libs.tech" / "magic"
    assert (kit / "other_kit").is_symlink() and (kit / "sky130A" / "libs.ref").is_symlink()
    assert (magic / "sky130A.tech").is_symlink() and not (magic / "sky130A.magicrc").is_symlink()
    assert (magic / "sky130A.magicrc").read_text() == \
        f"source {{{real.resolve()}/sky130A/libs.tech/magic/sky130A.magicrc}}\nextract style ngspice(hrhc)\n"


SIGNOFF = """#!/bin/bash
# fake signoff extract: passes and styles from FAKE_STYLES, netlist from FAKE_NETLIST
while [ $# -gt 0 ]; do
    case "$1" in --out) out=$2; shift ;; --to) to=$2; shift ;; esac
    shift
done
folder=$out/cells/driver
for style in $FAKE_STYLES; do
    mkdir -p $folder
    printf 'tech sky130A\\nstyle %s\\n' "$style" > $folder/flat.ext
    folder=$folder/rc
done
mkdir -p $to
cp "$FAKE_NETLIST" $to/driver.spice
"""

NOMINAL = ".subckt driver in out vdd vss\nCw0 in vss 10f\nCw1 out vss 20f\n.ends driver\n"


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(SIGNOFF)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "nominal.spice").write_text(NOMINAL)
    kit = fake_kit(tmp_path / "pdk")

    def extract(style, styles, netlist):
        monkeypatch.setenv("FAKE_STYLES", styles)
        (tmp_path / "styled.spice").write_text(netlist)
        monkeypatch.setenv("FAKE_NETLIST", str(tmp_path / "styled.spice"))
        return wiring_styles.extract(style, "config.toml", "driver", tmp_path / "out.spice", tmp_path / "work",
                                     kit, nominal=tmp_path / "nominal.spice")

    return extract


def test_extraction_in_the_style_is_taken(tmp_path, fake_signoff):
    result = fake_signoff("hrhc", "ngspice(hrhc) ngspice(hrhc)", NOMINAL.replace("20f", "25f"))
    assert result["passes"] == 2 and result["farads"] == pytest.approx(35e-15)
    assert (tmp_path / "out.spice").read_text() == NOMINAL.replace("20f", "25f")


def test_pass_in_the_nominal_style_is_refused(tmp_path, fake_signoff):
    with pytest.raises(wiring_styles.StyleError, match="extracted in style ngspice\\(\\), not ngspice\\(hrhc\\)"):
        fake_signoff("hrhc", "ngspice(hrhc) ngspice()", NOMINAL.replace("20f", "25f"))
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("style, amount", [("hrhc", "19f"), ("lrlc", "21f")])
def test_capacitance_on_the_wrong_side_of_nominal_is_refused(fake_signoff, style, amount):
    with pytest.raises(wiring_styles.StyleError, match="so the style did not take"):
        fake_signoff(style, f"ngspice({style}) ngspice({style})", NOMINAL.replace("20f", amount))


def test_other_ports_are_refused(fake_signoff):
    with pytest.raises(wiring_styles.StyleError, match="the ports in out vss vdd"):
        fake_signoff("hrhc", "ngspice(hrhc)", NOMINAL.replace("in out vdd vss", "in out vss vdd").replace("20f", "25f"))


def test_no_pass_is_refused(fake_signoff):
    with pytest.raises(wiring_styles.StyleError, match="left no flat.ext"):
        fake_signoff("hrhc", "", NOMINAL.replace("20f", "25f"))


def test_command_refuses_an_unknown_style(tmp_path, capsys):
    assert wiring_styles.main(["nokit", "signoff/driver.toml", "driver", "--out", str(tmp_path / "x.spice")]) == 1
    assert "'nokit' is not one of the kit's wiring styles" in capsys.readouterr().err
    assert not (tmp_path / "x.spice").exists()
