import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "design"))
import measure  # noqa: E402
import model_sigmas  # noqa: E402
import model_stats  # noqa: E402


def write_spectrum(path, frequencies, density):
    with open(path, "w") as handle:
        for f, d in zip(frequencies, density):
            handle.write(f" {f:.8e} {d:.8e}\n")


# INTEGRATION OVER THE COMPARISON
def test_white_noise_integrates_to_its_density_over_twice_the_time():
    frequencies = numpy.logspace(0, 9, 9 * 400 + 1)
    density = numpy.full_like(frequencies, 1e-6)
    expected = math.sqrt(1e-12 / (2 * 1e-5))
    assert model_stats.integrated_noise(frequencies, density, 1e-5) == pytest.approx(expected, rel=0.03)


def test_longer_integration_lowers_white_noise_by_its_root():
    frequencies = numpy.logspace(0, 9, 9 * 400 + 1)
    density = numpy.full_like(frequencies, 1e-6)
    short = model_stats.integrated_noise(frequencies, density, 1e-6)
    long = model_stats.integrated_noise(frequencies, density, 4e-6)
    assert short / long == pytest.approx(2.0, rel=0.03)


def test_spectrum_reads_back(tmp_path):
    path = tmp_path / "noise.txt"
    write_spectrum(path, numpy.logspace(0, 3, 31), numpy.full(31, 2e-7))
    frequencies, density = model_stats.read_spectrum(str(path))
    assert len(frequencies) == 31 and density[0] == pytest.approx(2e-7)


@pytest.mark.parametrize("damage", ["number", "fields", "order", "short"])
def test_garbled_spectrum_fails(tmp_path, damage):
    path = tmp_path / "noise.txt"
    frequencies, density = list(numpy.logspace(0, 3, 31)), list(numpy.full(31, 2e-7))
    if damage == "order":
        frequencies[5], frequencies[6] = frequencies[6], frequencies[5]
    if damage == "short":
        frequencies, density = frequencies[:5], density[:5]
    write_spectrum(path, frequencies, density)
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[3] = lines[3].replace("e", "x", 1)
    if damage == "fields":
        lines[3] += " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model_stats.read_spectrum(str(path))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_stats.read_spectrum(str(tmp_path / "absent.txt"))


# KEY STATISTICS
def test_opposite_keys_differ_everywhere():
    assert model_stats.key_statistics([0x0000, 0xFFFF]) == (pytest.approx(0.5), pytest.approx(1.0))


def test_uniqueness_is_the_mean_over_every_two_keys():
    # distances 1, 1 and 2 bits of 16
    ones, uniqueness = model_stats.key_statistics([0x0001, 0x0000, 0x0003])
    assert ones == pytest.approx(3 / 48)
    assert uniqueness == pytest.approx(4 / 3 / 16)


def test_one_key_has_no_statistics():
    with pytest.raises(measure.MeasureError):
        model_stats.key_statistics([0x1234])


# BLOCK TERM SPREAD
SIGMA_TABLE = """[fast]
samples = 20
v_load_mv = 0.7
v_aux_mv = 2.6
v_splitter_mv = 0.09
q_inj_fc = 0.03
op_common_mv = 0.02
op_pair_mv = 0.01
"""


def test_sigmas_read_back_in_volts_and_coulombs(tmp_path):
    path = tmp_path / "sigmas.toml"
    path.write_text(SIGMA_TABLE)
    sigmas = model_stats.read_sigmas(str(path), 1)
    assert sigmas["V_LOAD"] == pytest.approx(0.7e-3) and sigmas["Q_INJ"] == pytest.approx(0.03e-15)
    assert sigmas["OP_COMMON"] == pytest.approx(0.02e-3) and sigmas["OP_PAIR"] == pytest.approx(0.01e-3)


@pytest.mark.parametrize("text", [SIGMA_TABLE.replace("v_aux_mv = 2.6\n", ""), SIGMA_TABLE.replace("0.7", "-0.7"),
                                  SIGMA_TABLE.replace("0.7", '"0.7"'), SIGMA_TABLE.replace("= 0.7", "0.7"),
                                  SIGMA_TABLE.replace("[fast]", "[lp]")])
def test_damaged_sigma_table_fails(tmp_path, text):
    path = tmp_path / "sigmas.toml"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model_stats.read_sigmas(str(path), 1)


def test_missing_sigma_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_stats.read_sigmas(str(tmp_path / "absent.toml"), 1)


def test_committed_table_has_both_ranges():
    for fast in (0, 1):
        assert model_stats.read_sigmas(model_stats.SIGMAS, fast)["V_LOAD"] > 0


TERMS = {"V_LOAD": 1e-3, "V_AUX": -0.2e-3, "V_SPLITTER": 0.0, "Q_INJ": -0.4e-15, "OP0": 0.1e-3, "OP1": 0.3e-3}
SIGMAS = {"V_LOAD": 0.5e-3, "V_AUX": 2e-3, "V_SPLITTER": 0.1e-3, "Q_INJ": 0.05e-15, "OP_COMMON": 40e-6,
          "OP_PAIR": 10e-6}


def test_keys_spread_by_their_sigmas_about_the_run_without_mismatch():
    keys = model_stats.draw_keys(TERMS, SIGMAS, 78e-3, 4000, 3)
    for name in model_stats.SAMPLE_TERMS:
        values = [terms[name] for terms, _ in keys]
        assert numpy.mean(values) == pytest.approx(TERMS[name], abs=4 * SIGMAS[name] / 60)
        assert numpy.std(values) == pytest.approx(SIGMAS[name], rel=0.05)
    offsets = [offset for _, pairs in keys for offset, _ in pairs]
    assert numpy.std(offsets) == pytest.approx(78e-3, rel=0.03)


def test_operating_point_term_has_a_common_part_and_a_pair_part():
    keys = model_stats.draw_keys(TERMS, SIGMAS, 78e-3, 4000, 3)
    terms = numpy.array([[term for _, term in pairs] for _, pairs in keys])
    assert terms.mean() == pytest.approx(0.2e-3, abs=3e-6)
    assert numpy.std(terms[:, 0] - terms[:, 1]) == pytest.approx(10e-6 * 2 ** 0.5, rel=0.05)
    assert numpy.std(terms.mean(axis=1)) == pytest.approx(math.sqrt(40e-6 ** 2 + 10e-6 ** 2 / 16), rel=0.05)


def test_keys_file_holds_four_terms_and_sixteen_pairs(tmp_path):
    path = tmp_path / "keys.txt"
    model_stats.write_keys(str(path), model_stats.draw_keys(TERMS, SIGMAS, 78e-3, 3, 1))
    lines = path.read_text().splitlines()
    assert len(lines) == 3 and all(len(line.split()) == 4 + 32 for line in lines)


# SIGMA TABLE GENERATOR
def write_samples(folder, rows):
    for index, row in enumerate(rows, 1):
        run = folder / "spec" / "model" / f"tt_fast_range_1.0_sample_{index}"
        run.mkdir(parents=True)
        run.joinpath("command.log").write_text("# drawn: 16 comparisons\n" + "".join(
            f"{name} = {value:.6f}\n" for name, value in row.items()))


def sample_row(index):
    sign = 1 if index % 2 else -1
    return {"v_load_mv": 1.0 + sign * 0.5, "v_aux_mv": 0.2 * sign, "v_splitter_mv": 0.0, "model_q_inj_fc": -0.4,
            "op0_mv": 0.1 * sign + 0.02, "op1_mv": 0.1 * sign - 0.02, "agreement_mv": 0.01}


def test_generator_splits_the_operating_point_term(tmp_path):
    write_samples(tmp_path, [sample_row(k) for k in range(12)])
    found = model_sigmas.sigmas(model_sigmas.sample_figures(str(tmp_path)))
    # twelve alternating samples: the sample sigma of +-a is a sqrt(12/11)
    spread = math.sqrt(12 / 11)
    assert found["v_load_mv"] == pytest.approx(0.5 * spread) and found["v_aux_mv"] == pytest.approx(0.2 * spread)
    assert found["q_inj_fc"] == 0 and found["op_pair_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["op_common_mv"] == pytest.approx(0.1 * spread)


def test_generator_table_reads_back(tmp_path):
    write_samples(tmp_path, [sample_row(k) for k in range(12)])
    values = model_sigmas.sigmas(model_sigmas.sample_figures(str(tmp_path)))
    path = tmp_path / "sigmas.toml"
    path.write_text(model_sigmas.table({"fast": (12, values), "lp": (12, values)}, "a test"))
    assert model_stats.read_sigmas(str(path), 0)["OP_COMMON"] == pytest.approx(values["op_common_mv"] * 1e-3, rel=1e-5)


def test_unfinished_sample_fails(tmp_path):
    rows = [sample_row(k) for k in range(12)]
    del rows[4]["op1_mv"]
    write_samples(tmp_path, rows)
    with pytest.raises(ValueError):
        model_sigmas.sample_figures(str(tmp_path))


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, [sample_row(k) for k in range(5)])
    with pytest.raises(ValueError):
        model_sigmas.sigmas(model_sigmas.sample_figures(str(tmp_path)))
    with pytest.raises(ValueError):
        model_sigmas.sample_figures(str(tmp_path / "absent"))
