import os
import pathlib
import subprocess

import pytest

import mod_dc
import rppd_split

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"


def header(section):
    return f".lib {MODELS / 'cornerRES.lib'} {section}\n"


def test_kit_subcircuit_follows_the_corner():
    assert "nsmm_rsh=1 " in rppd_split.kit_subckt(header("res_wcs"))
    assert "gauss(" in rppd_split.kit_subckt(header("res_typ_mismatch"))


def test_split_moves_the_contacts_out():
    text = rppd_split.split(rppd_split.kit_subckt(header("res_typ")))
    assert text.startswith(".subckt rppd_split 1 2 bn")
    assert "RC1 1 i1 r={rz/m} tc1=-950e-6" in text
    assert "RC2 i2 2 r={rz/m} tc1=-950e-6" in text
    assert "NR1 i1 bn i2 dt res_rppd_split " in text
    assert "+rc=0\n" in text and "+rc=rz" not in text
    assert text.rstrip().endswith(".ends rppd_split")


@pytest.mark.parametrize("text", ["* nothing here\n", ".lib /x/cornerMOSlv.lib mos_tt\n"])
def test_a_header_without_resistors_fails(text):
    with pytest.raises(ValueError):
        rppd_split.kit_subckt(text)


def test_an_unknown_form_fails():
    subckt = rppd_split.kit_subckt(header("res_typ")).replace("+tc1rc=", "+tcx=")
    with pytest.raises(ValueError, match="form"):
        rppd_split.split(subckt)


def test_only_rppd_instances_are_moved():
    netlist = ("XR1 a b vss rppd w=1e-6 l=5e-6 m=1 b=0\n"
               "XR2 a b vss rhigh w=1e-6 l=5e-6 m=1 b=0\n"
               "XM1 d g s b sg13_lv_nmos w=1u l=1u\n"
               "XRa10 t1 t2 vss rppd w=1e-6 l=5e-6 m=1 b=0\n")
    text, count = rppd_split.use_split(netlist)
    assert count == 2
    assert "XR1 a b vss rppd_split w=1e-6" in text and "XRa10 t1 t2 vss rppd_split w=" in text
    assert "XR2 a b vss rhigh" in text and "sg13_lv_nmos" in text


@pytest.mark.parametrize("section", ["res_typ", "res_wcs", "res_bcs"])
def test_same_resistance_at_every_temperature(tmp_path, section):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    deck = [f"* rppd against its split copy, {section}", header(section).strip(),
            rppd_split.split(rppd_split.kit_subckt(header(section))),
            "v1 a 0 0.4", "xa a 0 0 rppd w=1e-6 l=5e-6 b=0 m=1",
            "v2 b 0 0.4", "xb b 0 0 rppd_split w=1e-6 l=5e-6 b=0 m=1",
            "v3 c 0 0.6", "xc c 0 0 rppd w=1e-6 l=180e-6 b=0 m=1",
            "v4 d 0 0.6", "xd d 0 0 rppd_split w=1e-6 l=180e-6 b=0 m=1",
            ".control", "foreach t -40 27 85", "set temp=$t", "op",
            "print i(v1) i(v2) i(v3) i(v4)", "end", ".endc", ".end"]
    (tmp_path / "r.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True)
    currents = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("i(v")]
    assert run.returncode == 0 and len(currents) == 12
    for index in range(0, 12, 4):
        kit_short, copy_short, kit_long, copy_long = currents[index:index + 4]
        assert copy_short == pytest.approx(kit_short, rel=1e-9)
        assert copy_long == pytest.approx(kit_long, rel=1e-9)
    # the short unit's contacts are about 5% of it, so a lost or doubled contact shows
    if section == "res_typ":
        assert -0.4 / currents[4] == pytest.approx(1355, rel=0.005)


def test_start_state_moves_the_short_benches_state_under_the_modulator():
    lines = mod_dc.start_state()
    items = " ".join(lines)
    assert all(line.startswith(".ic v(xdut.") for line in lines)
    assert "v(xdut.xlad.xc1c.1)=0.6" in items and "v(xdut.vcm)=0.6" in items
    assert "v(xdut.xlad.xc2.1)=0.5125" in items
    assert "v(xdut.xs2.xq2.xcmp7.xchgrn.1)=0.5125" in items
    assert "xint2" not in items and "xbias" not in items and "{" not in items


def test_start_state_without_ic_fails(tmp_path):
    (tmp_path / "empty.inc").write_text("* nothing\n")
    with pytest.raises(ValueError, match="no start state"):
        mod_dc.start_state(tmp_path / "empty.inc")
