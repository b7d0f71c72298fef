import pytest

from sildual import dies, measure

NETLIST = """* two cells and a kit cell
.subckt inv vdd vss a y nf=1
Nn y a vss vss nmos_lvt nfin={nf} l=20n
Np y a vdd vdd pmos_lvt nfin={nf} l=20n
Cw1 y vss {cwire*cscale}
.ends inv

.subckt PM_INVx2_ASAP7_75t_R%A vss 3 4
r1 3 4 10.3626 $w=1.39e-08 $layer=M1
c1 3 vss 0.014f $X=0.072
.ends PM_INVx2_ASAP7_75t_R%A

.subckt INVx2_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027
x_PM_INVx2_ASAP7_75t_R%A vss A Y PM_INVx2_ASAP7_75t_R%A
.ends INVx2_ASAP7_75t_R

.subckt top vdd vss a y
* a node named like a model, a cell and a parameter
Nodd nmos_lvt a vss vss nmos_lvt nfin=2
+ l=20n
Xone vdd vss a inv inv nf=2
Xkit vss vdd inv y INVx2_ASAP7_75t_R
R1 cwire y {5k*rscale}
.ends
"""
MODELS = {"nmos_lvt", "pmos_lvt", "nmos_rvt"}


def renamed(dtemp=125.0, text=NETLIST):
    return dies.rename_netlist(text, "_tx", MODELS, dtemp).splitlines()


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def test_subcircuits_and_their_references_take_the_suffix():
    lines = renamed()
    assert ".subckt inv_tx vdd vss a y nf=1" in lines
    assert ".ends inv_tx" in lines
    assert ".subckt PM_INVx2_ASAP7_75t_R%A_tx vss 3 4" in lines
    assert ".subckt INVx2_ASAP7_75t_R_tx VSS VDD A Y" in lines
    assert ".subckt top_tx vdd vss a y" in lines
    assert line_of(lines, "x_PM").endswith(" PM_INVx2_ASAP7_75t_R%A_tx")
    assert line_of(lines, "Xone") == "Xone vdd vss a inv inv_tx nf=2"
    assert line_of(lines, "Xkit") == "Xkit vss vdd inv y INVx2_ASAP7_75t_R_tx"
    assert ".ends" in lines


def test_transistors_take_the_copied_model_and_dtemp():
    lines = renamed()
    assert line_of(lines, "Nn ") == "Nn y a vss vss nmos_lvt_tx dtemp=125 nfin={nf} l=20n"
    assert line_of(lines, "NM0 ") == "NM0 Y A VSS VSS nmos_rvt_tx dtemp=125 l=2e-08 nfin=3 $x=0.071 $y=0.027"
    # the continuation is joined, and the node that shares the model's name keeps its name
    assert line_of(lines, "Nodd ") == "Nodd nmos_lvt a vss vss nmos_lvt_tx dtemp=125 nfin=2 l=20n"


def test_dtemp_is_the_die_less_the_deck_in_both_directions():
    assert "dtemp=-125" in line_of(renamed(-125.0), "Nn ")
    assert "dtemp=37.5" in line_of(renamed(37.5), "Np ")


def test_passive_parameters_are_renamed_only_inside_braces():
    lines = renamed()
    assert line_of(lines, "Cw1 ") == "Cw1 y vss {cwire_tx*cscale_tx}"
    assert line_of(lines, "R1 ") == "R1 cwire y {5k*rscale_tx}"
    assert line_of(lines, "r1 ") == "r1 3 4 10.3626 $w=1.39e-08 $layer=M1"


@pytest.mark.parametrize("line, reason", [
    ("Nbad d g s nmos_lvt nfin=1", "four nodes"),
    ("Nbad d g s b nmos_hvt nfin=1", "four nodes"),
    ("Nbad d g s b nmos_lvt dtemp=3 nfin=1", "dtemp"),
    ("Xbad a b missing", "no subcircuit"),
    ("Vbad a 0 0.7", "does not handle"),
    (".include other.sp", "no place"),
    (".param vdd=0.7", "no place"),
])
def test_a_line_the_copy_cant_rename_fails(line, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        renamed(text=NETLIST + line + "\n")


def test_a_continuation_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match="continues nothing"):
        renamed(text="+ l=20n\n" + NETLIST)


def test_corner_reads_the_limits_file():
    slow = dies.corner("slow")
    assert slow == {"name": "slow", "process": "ss", "vdd": 0.665, "temp": 105.0, "rscale": 0.85, "cscale": 1.15,
                    "cwire": 0.15e-15}
    assert dies.corner("fast")["temp"] == -20.0


def test_a_missing_or_garbled_corner_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="0 corners named 'nokit'"):
        dies.corner("nokit")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 0.665\ntemp = 105\n'
                      "params = { rscale = 0.85, cscale = 1.15 }\n")
    with pytest.raises(measure.MeasureError, match="cwire"):
        dies.corner("slow", limits)
    limits.write_text("[[corner]\nname = slow\n")
    with pytest.raises(measure.MeasureError, match="can't read"):
        dies.corner("slow", limits)
    with pytest.raises(measure.MeasureError, match="can't read"):
        dies.corner("slow", tmp_path / "none.toml")


CARD = """* kit card
.model nmos_lvt bsimcmg_va type = 1
+ tnom = 25
.model  pmos_lvt bsimcmg_va type = -1
"""


def kit(tmp_path, deck_temp="-20"):
    models = tmp_path / "kit"
    models.mkdir(parents=True)
    (models / "7nm_FF.pm").write_text(CARD)
    (models / "7nm_SS.pm").write_text(CARD.replace("type = 1", "type = 1 vth0 = 0.3"))
    header = tmp_path / "header.spice"
    header.write_text(f"* fast\n.include {models / '7nm_FF.pm'}\n.option seed=1\n.temp {deck_temp}\n"
                      ".param vdd=0.735\n.param rscale=1.15\n.param cscale=0.85\n.param cwire=1.5e-16\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv vdd vss a y\nNn y a vss vss nmos_lvt nfin=1 l=20n\n"
                       "Cw1 y vss {cwire*cscale}\n.ends inv\n")
    level = tmp_path / "top.sp"
    level.write_text("* level\n.subckt top vdd vss a y\nXi vdd vss a y inv\n.ends top\n")
    return header, netlist, level


def test_write_die_copies_the_card_of_the_die_process(tmp_path):
    header, netlist, level = kit(tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    path = dies.write_die(run, header, netlist, [level], dies.corner("slow"), "_tx")
    text = path.read_text().splitlines()
    card = (run / "models_tx.pm").read_text()
    assert ".model nmos_lvt_tx bsimcmg_va type = 1 vth0 = 0.3" in card
    assert ".model  pmos_lvt_tx bsimcmg_va type = -1" in card
    assert text[1] == f".include {(run / 'models_tx.pm').resolve()}"
    assert text[2] == ".param vdd_tx=0.665 rscale_tx=0.85 cscale_tx=1.15 cwire_tx=1.5e-16"
    assert "Nn y a vss vss nmos_lvt_tx dtemp=125 nfin=1 l=20n" in text
    assert "Xi vdd vss a y inv_tx" in text
    assert "Cw1 y vss {cwire_tx*cscale_tx}" in text


def test_write_die_fails_without_the_card_or_a_readable_header(tmp_path):
    header, netlist, level = kit(tmp_path)
    with pytest.raises(measure.MeasureError, match="7nm_TT.pm"):
        dies.write_die(tmp_path, header, netlist, [level], dies.corner("typical"), "_tx")
    header.write_text(header.read_text().replace(".temp -20\n", ""))
    with pytest.raises(measure.MeasureError, match="0 .temp"):
        dies.write_die(tmp_path, header, netlist, [level], dies.corner("slow"), "_tx")
    header, netlist, level = kit(tmp_path / "b", deck_temp="hot")
    with pytest.raises(measure.MeasureError, match="not a number"):
        dies.write_die(tmp_path, header, netlist, [level], dies.corner("slow"), "_tx")
    header, netlist, level = kit(tmp_path / "c")
    with pytest.raises(measure.MeasureError, match="missing"):
        dies.write_die(tmp_path, header, netlist, [tmp_path / "none.sp"], dies.corner("slow"), "_tx")


def test_a_card_without_models_or_with_a_temperature_fails():
    with pytest.raises(measure.MeasureError, match="no model"):
        dies.rename_card("* empty\n", "_tx")
    with pytest.raises(measure.MeasureError, match="temp"):
        dies.rename_card(CARD + ".temp 27\n", "_tx")
