import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402

KIT = """* models
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
Msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model l = {l} w = {w}
.model nlowvt_model.1 nmos
+ level = 54 rbodymod = 1 trnqsmod = 0 acnqsmod = 0
.model nlowvt_model.2 nmos
+ level = 54 rbodymod = 1 trnqsmod = 0 acnqsmod = 0
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos
+ level = 54 rbodymod = 1 trnqsmod = 0 acnqsmod = 0
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w}
.model pshort_model.1 pmos
+ level = 54 rbodymod = 1 trnqsmod = 0 acnqsmod = 0
.ends sky130_fd_pr__pfet_01v8
"""

TANK = """* cells
.subckt coil p n ct vss
L1 p ct 1n
.ends coil
.subckt tank outp outn tail vtune b0 vss
X_pair_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=10
X_tune_np vtune outp vtune vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=15
X_tune_pp outp vtune outp outp sky130_fd_pr__pfet_01v8 l=0.35 w=24 nf=6
X_unit0_p b0 outp b0 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=36 nf=12
X_well_p vss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=32 perim=23
Cw_outp outp vss 15f
.ends tank
"""

OSCILLATOR = """* oscillator
.subckt oscillator outp outn vtune band0 ready ib_tail vdd vss
X_coil outp outn vdd vss coil
X_tank outp outn tail vtune b0 vss tank
X_tail tail ib_tail outp outn ready vdd vss vco_tail
.ends oscillator
"""


def test_models_get_nqs_in_every_card_and_new_names():
    copies = vco.nqs_models(KIT)
    assert copies.count("trnqsmod = 1 acnqsmod = 1") == 4
    assert "trnqsmod = 0" not in copies and "acnqsmod = 0" not in copies
    for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"):
        assert f".subckt  nqs_{device}  d g s b" in copies
        assert f".ends nqs_{device}" in copies
    assert ".subckt  sky130_fd_pr__" not in copies


def test_models_fail_without_the_device_or_its_nqs_switches():
    with pytest.raises(vco.MeasureError):
        vco.nqs_models(KIT.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_other"))
    with pytest.raises(vco.MeasureError):
        vco.nqs_models(KIT.replace("trnqsmod = 0 acnqsmod = 0\n.ends sky130_fd_pr__nfet_01v8\n",
                                   "acnqsmod = 0\n.ends sky130_fd_pr__nfet_01v8\n"))


def test_tank_moves_only_its_capacitors():
    text, moved = vco.nqs_tank(TANK)
    assert moved == 3
    assert ".subckt tank_nqs outp" in text and ".ends tank_nqs" in text
    assert "X_pair_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt" in text
    assert "X_tune_np vtune outp vtune vss nqs_nfet_01v8 l=0.15" in text
    assert "X_tune_pp outp vtune outp outp nqs_pfet_01v8" in text
    assert "X_unit0_p b0 outp b0 vss nqs_nfet_01v8_lvt" in text
    assert "sky130_fd_pr__model__parasitic__diode_pd2nw" in text
    assert "coil" not in text


def test_tank_without_capacitors_or_missing_fails():
    with pytest.raises(vco.MeasureError):
        vco.nqs_tank(TANK.replace(".subckt tank", ".subckt other").replace(".ends tank", ".ends other"))
    bare = "\n".join(line for line in TANK.splitlines() if "X_tune" not in line and "X_unit" not in line)
    with pytest.raises(vco.MeasureError):
        vco.nqs_tank(bare)


def test_oscillator_takes_the_nqs_tank():
    text = vco.nqs_oscillator(OSCILLATOR)
    assert ".subckt oscillator_nqs outp" in text and ".ends oscillator_nqs" in text
    assert "X_tank outp outn tail vtune b0 vss tank_nqs" in text
    assert "X_coil outp outn vdd vss coil\n" in text
    with pytest.raises(vco.MeasureError):
        vco.nqs_oscillator(OSCILLATOR.replace(" tank\n", " other\n"))


def test_kit_model_file_must_come_from_the_header_under_pdk_root(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "models_fet.spice"
    kit.parent.mkdir()
    kit.write_text(KIT)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {kit}\n.include {tmp_path}/pdk/models_bjt.spice\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert vco.kit_model_file(header) == kit.resolve()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "elsewhere"))
    with pytest.raises(vco.MeasureError):
        vco.kit_model_file(header)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    header.write_text("* tt\n")
    with pytest.raises(vco.MeasureError):
        vco.kit_model_file(header)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KeyError):
        vco.kit_model_file(header)
