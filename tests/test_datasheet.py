"""Known-answer tests of the datasheet generator."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copyfile(CASES / "values.csv", folder / "spec/values.csv")
    return folder


def generate(run, tmp_path, template=CASES / "template.md", pending=CASES / "pending"):
    out = tmp_path / "sheet.md"
    datasheet.generate(run, "test run", CASES / "sheet.toml", pending, template, out, figures=False)
    return out.read_text()


def garble(run, old, new):
    path = run / "spec/values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# min, typical and max

def test_known_answer_in_both_orders(run, tmp_path):
    text = generate(run, tmp_path)
    assert "rising 47 kHz, 50 kHz, 53 kHz, ss_cold 47 kHz" in text
    assert "falling 2.1 %, 2.9 %, 3.2 %" in text


def test_typical_is_the_corner_alone(run, tmp_path):
    # a point of tt at -20 C and a sample of tt are in min and max, never in typical
    assert "spread 90 us, 120 us, 180 us" in generate(run, tmp_path)


def test_key_parameters_table(run, tmp_path):
    cells = [[item.strip() for item in line.strip("|").split("|")]
             for line in generate(run, tmp_path).splitlines() if line.startswith("| ")]
    lines = {line[0]: line for line in cells}
    assert lines["rising"][2:9] == ["47", "50", "53", "46.5 to 53.5", "kHz", "3", "extracted core"]
    assert lines["falling *"][2:9] == ["2.1", "2.9", "3.2", "at most 3", "%", "3", "model"]
    assert lines["spread"][2:5] == ["90", "120", "180"]
    assert lines["spread"][8] == "schematic"
    assert lines["agreement *"][2] == "no figure"
    assert lines["gm_copy"][2:5] == ["-0.18", "–", "-0.18"]
    # a statistic over the samples is no typical value, and says what it is
    assert lines["wander"][2:5] == ["0.0139", "–", "0.0139"]
    assert lines["wander"][7] == "sigma/mean of 10 samples"
    assert "decode" not in lines


def test_pending_section(run, tmp_path):
    text = generate(run, tmp_path)
    assert "| sheet | falling | ss_cold: 3.2%; the last tap is too long |" in text
    assert "| core | spread/schematic | the block has no layout |" in text
    assert "| datasheet | not written |" in text


@pytest.mark.parametrize("figure, source", [
    ("osc.f_khz", "extracted core"), ("miota_fg.fg_out_mv", "extracted core"),
    ("model.circuit_f_khz", "extracted core"), ("model.freq_err_pct", "model"),
    ("model.model_f_khz", "model"), ("tuning.step_max_pct", "model"), ("bias.settle_us", "schematic"),
    ("logic.failures", "RTL on the model"), ("flow.route_violations", "routed logic"),
])
def test_source(figure, source):
    assert datasheet.source({"figure": figure, "bench": figure.split(".")[0]}) == source


# garbled or missing input

@pytest.mark.parametrize("old, new", [
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,tt temp=hot vdd=1.8,50.0"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,tt corner=1 vdd=1.8,50.0"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,tt 27.0 vdd=1.8,50.0"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,tt temp=27.0 temp=27.0,50.0"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,typical,50.0"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,,50.0"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,tt temp=27.0 vdd=1.8,fast"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,tt temp=27.0 vdd=1.8,nan"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,tt temp=27.0 vdd=1.8,"),
    ("rising,tt temp=27.0 vdd=1.8,50.0,kHz", "rising,tt temp=27.0 vdd=1.8,50.0,Hz"),
    ("rising,tt temp=27.0 vdd=1.8,50.0,kHz,schematic", "rising,tt temp=27.0 vdd=1.8,50.0,kHz"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rinsing,tt temp=27.0 vdd=1.8,50.0"),
    ("rising,tt temp=27.0 vdd=1.8,50.0", "rising,tt temp=27.0 vdd=1.8,50.0\nrising,tt,51.0"),
    ("row,where,value", "row,place,value"),
    ("spread,tt sample 3,", "spread,tt sample,"),
    ("spread,tt sample 3,", "spread,tt sample three,"),
    ("spread,tt sample 3,", "spread,tt sample 3 sample 4,"),
    ('"tt, sigma/mean of 10 samples"', '"tt, sigma/mean of ten samples"'),
    ('"tt, sigma/mean of 10 samples"', '"fast_hot, sigma/mean of 10 samples"'),
    ('"tt, sigma/mean of 10 samples"', '"tt, median of 10 samples"'),
])
def test_garbled_values_fail(run, tmp_path, old, new):
    garble(run, old, new)
    with pytest.raises(datasheet.SheetError):
        generate(run, tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="no such run folder"):
        generate(tmp_path / "nowhere", tmp_path)


def test_run_without_values_fails(run, tmp_path):
    (run / "spec/values.csv").unlink()
    with pytest.raises(datasheet.SheetError, match="values.csv"):
        generate(run, tmp_path)


def test_row_without_value_and_not_pending_fails(run, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text((CASES / "pending").read_text().replace("sheet:spec:agreement", "sheet:spec:rising"))
    with pytest.raises(datasheet.SheetError, match="agreement"):
        generate(run, tmp_path, pending=pending)


@pytest.mark.parametrize("line", ["sheet:spec:falling\n", "sheet:spec:nothing  no such row\n"])
def test_garbled_pending_fails(run, tmp_path, line):
    pending = tmp_path / "pending"
    pending.write_text((CASES / "pending").read_text() + line)
    with pytest.raises(datasheet.SheetError):
        generate(run, tmp_path, pending=pending)


@pytest.mark.parametrize("placeholder", ["{{figure:rising:median}}", "{{figure:nothing:min}}",
                                         "{{figure:gm_copy:typ}}", "{{figure:gm_copy:tt}}",
                                         "{{table:nothing}}", "{{plot:startup}}", "{{runs}}"])
def test_bad_placeholder_fails(run, tmp_path, placeholder):
    template = tmp_path / "template.md"
    template.write_text((CASES / "template.md").read_text() + placeholder + "\n")
    with pytest.raises(datasheet.SheetError):
        generate(run, tmp_path, template=template)


def test_missing_picture_fails(run, tmp_path):
    template = tmp_path / "template.md"
    template.write_text((CASES / "template.md").read_text() + "![tuning](tuning.png)\n")
    with pytest.raises(datasheet.SheetError, match="tuning.png"):
        generate(run, tmp_path, template=template)


# waveform measurements

def test_spectrum_known_answer():
    # 0.2 V at 50 kHz with 2 mV of third harmonic, on uneven time steps
    steps = np.random.default_rng(2).uniform(0.5, 1.5, 60000)
    t = np.concatenate(([0.0], np.cumsum(steps))) * 28e-5 / steps.sum()
    phase = 2 * np.pi * 50e3 * t
    v = 0.9 + 0.2 * np.sin(phase) + 0.002 * np.sin(3 * phase)
    frequencies, amplitude = datasheet.spectrum(t, v, 1.1e-5)
    assert frequencies[10] == pytest.approx(50e3, rel=1e-4)
    assert amplitude[0] == pytest.approx(0.9, rel=1e-4)
    assert amplitude[10] == pytest.approx(0.2, rel=1e-3)
    assert amplitude[30] == pytest.approx(0.002, rel=0.02)
    assert amplitude[20] < 1e-5


def test_spectrum_needs_ten_cycles():
    t = np.linspace(0, 5e-5, 5001)
    with pytest.raises(datasheet.SheetError):
        datasheet.spectrum(t, np.sin(2 * np.pi * 50e3 * t), 0.0)


def test_envelope_follows_the_growth():
    # amplitude rising from 0.1 to 0.2 V over the first ms, then settled until 4 ms
    t = np.linspace(0, 4e-3, 400001)
    growth = 0.1 + 0.1 * np.clip(t / 1e-3, 0, 1)
    times, amplitudes, final = datasheet.envelope(t, 0.9 + growth * np.sin(2 * np.pi * 50e3 * t))
    assert final == pytest.approx(0.2, rel=1e-3)
    early = amplitudes[times < 0.2e-3]
    assert early.max() < 0.125 and early.min() > 0.1


# tuning summary from make tuning

def test_tuning_summary_names_its_run():
    text = datasheet.tuning_summary(CASES / "tuning.md")
    assert text.startswith("From `make tuning` on abc1234:")
    assert "| ff_hot 27 C 1.8 V | 0 | 50.31 |" in text
    assert "| 0 | 38.94 |" not in text


def test_tuning_summary_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="make tuning"):
        datasheet.tuning_summary(tmp_path / "tuning.md")


@pytest.mark.parametrize("old, new", [(" on abc1234", ""), ("| point |", "| place |"),
                                      ("| 9 | 50.57 |", "| 9 50.57 |")])
def test_tuning_summary_garbled_fails(tmp_path, old, new):
    path = tmp_path / "tuning.md"
    text = (CASES / "tuning.md").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.SheetError):
        datasheet.tuning_summary(path)
