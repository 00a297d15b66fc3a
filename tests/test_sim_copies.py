import os
import pathlib
import subprocess

import pytest

import mod_dc
import sim_copies

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"


def header(section, diodes="dio_tt"):
    return f".lib {MODELS / 'cornerRES.lib'} {section}\n.lib {MODELS / 'cornerDIO.lib'} {diodes}\n"


def test_kit_subcircuit_follows_the_corner():
    assert "nsmm_rsh=1 " in sim_copies.kit_rppd(header("res_wcs"))
    assert "gauss(" in sim_copies.kit_rppd(header("res_typ_mismatch"))


def test_split_moves_the_contacts_out():
    text = sim_copies.split_rppd(sim_copies.kit_rppd(header("res_typ")))
    assert text.startswith(".subckt rppd_split 1 2 bn")
    assert "RC1 1 i1 r={rz/m} tc1=-950e-6" in text
    assert "RC2 i2 2 r={rz/m} tc1=-950e-6" in text
    assert "NR1 i1 bn i2 dt res_rppd_split " in text
    assert "+rc=0\n" in text and "+rc=rz" not in text
    assert text.rstrip().endswith(".ends rppd_split")


@pytest.mark.parametrize("text", ["* nothing here\n", ".lib /x/cornerMOSlv.lib mos_tt\n"])
def test_a_header_without_resistors_or_diodes_fails(text):
    with pytest.raises(ValueError):
        sim_copies.kit_rppd(text)
    with pytest.raises(ValueError):
        sim_copies.kit_isolbox(text)


def test_isolbox_copy_drops_only_the_series_resistances():
    kit = "\n".join(sim_copies.kit_isolbox(header("res_typ")))
    text = sim_copies.isolbox_without_rs(sim_copies.kit_isolbox(header("res_typ")))
    assert "+rs=" in kit and "+rs=" not in text
    assert len(kit.splitlines()) - len(text.splitlines()) == kit.count("+rs=")
    assert ".subckt isolbox_sim isosub NWell bn" in text
    assert "xdpwdnw isosub NWell dpwdnw_sim l=" in text and "xdnwpsub NWell bn ddnwpsub_sim l=" in text
    assert ".subckt dpwdnw_sim " in text and ".ends ddnwpsub_sim" in text
    assert text.count("+cj=") == kit.count("+cj=") and text.count("+is=") == kit.count("+is=")


def test_isolbox_copy_refuses_a_changed_kit():
    isolbox, inner, outer = sim_copies.kit_isolbox(header("res_typ"))
    with pytest.raises(ValueError, match="form"):
        sim_copies.isolbox_without_rs((isolbox.replace(" dpwdnw l=", " other l="), inner, outer))
    with pytest.raises(ValueError, match="series"):
        sim_copies.isolbox_without_rs([part.replace("+rs=", "+xx=") for part in (isolbox, inner, outer)])


def test_an_unknown_form_fails():
    subckt = sim_copies.kit_rppd(header("res_typ")).replace("+tc1rc=", "+tcx=")
    with pytest.raises(ValueError, match="form"):
        sim_copies.split_rppd(subckt)


def test_only_rppd_and_isolbox_instances_are_moved():
    netlist = ("XR1 a b vss rppd w=1e-6 l=5e-6 m=1 b=0\n"
               "XR2 a b vss rhigh w=1e-6 l=5e-6 m=1 b=0\n"
               "XM1 d g s b sg13_lv_nmos w=1u l=1u\n"
               "XD1 bot vdd vss isolbox l=16u w=24u\n"
               "XRa10 t1 t2 vss rppd w=1e-6 l=5e-6 m=1 b=0\n")
    text, rppd, isolbox = sim_copies.use_copies(netlist)
    assert (rppd, isolbox) == (2, 1)
    assert "XD1 bot vdd vss isolbox_sim l=16u" in text
    assert "XR1 a b vss rppd_split w=1e-6" in text and "XRa10 t1 t2 vss rppd_split w=" in text
    assert "XR2 a b vss rhigh" in text and "sg13_lv_nmos" in text


@pytest.mark.parametrize("section", ["res_typ", "res_wcs", "res_bcs"])
def test_same_resistance_at_every_temperature(tmp_path, section):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    deck = [f"* rppd against its split copy, {section}", header(section).strip(),
            sim_copies.split_rppd(sim_copies.kit_rppd(header(section))),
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


@pytest.mark.parametrize("corner", ["dio_tt", "dio_ss", "dio_ff"])
def test_isolbox_copy_behaves_alike_when_reverse_biased(tmp_path, corner):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    text = header("res_typ", corner)
    deck = [f"* isolbox against its copy, {corner}", text.strip(), sim_copies.copies(text),
            "v1 well 0 dc 0.6 ac 1", "va nwa 0 1.2", "xa well nwa 0 isolbox l=16u w=24u",
            "v2 well2 0 dc 0.6 ac 1", "vb nwb 0 1.2", "xb well2 nwb 0 isolbox_sim l=16u w=24u",
            ".control", "op", "print i(v1) i(v2)", "ac lin 1 10meg 10meg",
            "print imag(i(v1)) imag(i(v2))", ".endc", ".end"]
    (tmp_path / "d.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        for key in ("i(v1)", "i(v2)", "imag(i(v1))", "imag(i(v2))"):
            if line.split("=")[0].strip() == key:
                values[key] = float(line.split("=")[1].split()[0])
    assert run.returncode == 0 and len(values) == 4
    assert values["i(v2)"] == pytest.approx(values["i(v1)"], rel=1e-3)
    assert values["imag(i(v2))"] == pytest.approx(values["imag(i(v1))"], rel=1e-3)
    # about 260 fF of well junction at 10 MHz
    assert 1e-5 < abs(values["imag(i(v1))"]) < 3e-5
