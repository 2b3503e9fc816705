import numpy as np
import pytest

from redac import frames, model, ngspice

VDD = 1.62
TAU = frames.PERIOD / np.log(2)


def ideal(**changes):
    values = dict(vdd=VDD, fixed_tau=TAU, bank_tau=np.zeros(12), node_volts=np.array([0.0, VDD]),
                  node_farads=np.array([5e-12, 5e-12]), reference_trim=0, leak_amps=np.zeros(2),
                  sink_amps=10e-9, trip_volts=0.74, tdel=0.0)
    values.update(changes)
    return model.Parameters(**values)


def with_bank(short=0.05):
    """A node 5% short of T/ln 2 with the bank off, and a radix-1.9 bank spanning 40%."""
    weights = 1.9 ** np.arange(12)
    return ideal(fixed_tau=TAU * (1 - short), bank_tau=TAU * 0.4 * weights / weights.sum())


def test_ideal_network_converts_exactly():
    levels = model.static_levels(0, ideal())
    codes = np.arange(1024)
    assert np.allclose(levels / levels[512] * 512, codes, atol=1e-6)


def test_ideal_sine_is_quantisation_limited():
    figures = model.sine_figures(0, ideal(), np.random.default_rng(1))
    signal = (model.SINE_HIGH - model.SINE_LOW) / 2 / np.sqrt(2)
    quantisation = VDD / 1024 / np.sqrt(12)
    assert 20 * np.log10(signal / quantisation) == pytest.approx(58.20, abs=0.01)
    assert figures["inl_lsb"] < 1e-6
    assert figures["sinad_db"] == pytest.approx(58.2, abs=0.5)


@pytest.mark.parametrize("error, expected", [(1.0, 353 / 665), (-1.0, 353 / 663), (2.0, 706 / 666)])
def test_msb_weight_error_gives_its_inl(error, expected):
    # codes 158 to 822 at 1.62 V: a step of error LSB at 512 against the endpoint line
    bits = np.zeros(10)
    bits[9] = error * VDD / 1024
    figures = model.sine_figures(0, ideal(bit_error=bits), np.random.default_rng(1))
    assert figures["inl_lsb"] == pytest.approx(expected, abs=5e-4)


def test_sine_spans_its_codes():
    codes = model.sine_codes()
    assert (codes.min(), codes.max()) == (158, 822)


def test_spectrum_of_a_known_harmonic():
    samples, cycles = 2000, 16
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = np.sin(phase) + 10 ** (-70 / 20) * np.sin(3 * phase) + 10 ** (-80 / 20) * np.sin(5 * phase)
    sinad, sfdr = model.spectrum_figures(record, cycles)
    assert sfdr == pytest.approx(70.0, abs=0.01)
    assert sinad == pytest.approx(-10 * np.log10(1e-7 + 1e-8), abs=0.01)


def test_noisy_sine_loses_what_its_noise_costs():
    noise = VDD / 1024 / np.sqrt(12)
    figures = model.sine_figures(0, ideal(held_noise=noise), np.random.default_rng(2))
    assert figures["sinad_db"] == pytest.approx(58.2 - 3.0, abs=0.5)


def test_search_finds_the_trim_that_makes_tau_right():
    parameters = with_bank()
    trim = model.search(parameters, np.random.default_rng(1), noisy=False)
    finest = parameters.bank_tau[0]
    assert abs(parameters.tau(trim) - TAU) < 2 * finest
    levels = model.static_levels(trim, parameters)
    step = (levels[512] - levels[511]) / (levels[896] - levels[128]) * 768
    assert step == pytest.approx(1.0, abs=0.2)


def test_search_with_noise_stays_near_the_target():
    parameters = with_bank()
    parameters.comparator_fast = 100e-6
    parameters.sink_density = (2 * 1.6e-19 * 10e-9)
    trim = model.search(parameters, np.random.default_rng(3))
    levels = model.static_levels(trim, parameters)
    step = (levels[512] - levels[511]) / (levels[896] - levels[128]) * 768
    assert step == pytest.approx(1.0, abs=0.6)


def test_search_too_short_a_bank_runs_to_its_top():
    parameters = with_bank(short=0.5)
    assert model.search(parameters, np.random.default_rng(1), noisy=False) == 4095


def test_wrong_sign_rate_follows_the_noise():
    parameters = with_bank()
    trim = model.search(parameters, np.random.default_rng(1), noisy=False)
    quiet = model.wrong_sign_rate(trim, parameters, np.random.default_rng(1), trials=4000)
    assert quiet < 0.02
    parameters.comparator_fast = 5e-3
    loud = model.wrong_sign_rate(trim, parameters, np.random.default_rng(1), trials=4000)
    assert 0.3 < loud < 0.6


def test_an_offset_leaves_inl_alone():
    figures = model.sine_figures(0, ideal(offset=-2e-3), np.random.default_rng(1))
    assert figures["inl_lsb"] < 1e-3


def test_crossing_jitter_scales_with_the_noise():
    frequency = np.logspace(1, 9, 161)
    density = np.full_like(frequency, (20e-6) ** 2 / 1e6)
    density[frequency > 1e6] = 0.0
    slope = 2e3
    small, _ = model.crossing_jitter(frequency, density, slope, np.random.default_rng(1))
    large, _ = model.crossing_jitter(frequency, 4 * density, slope, np.random.default_rng(1))
    assert 5e-6 < small < 20e-6
    assert large / small == pytest.approx(2.0, rel=0.2)


def test_fit_scale_recovers_a_known_time_constant():
    truth = with_bank()
    truth = model.scaled(truth, 1.013)
    measured = model.sequence(model.FIT_CODES, 1591, truth, codes_only=True)
    assert model.fit_scale(measured, model.FIT_CODES, 1591, with_bank()) == pytest.approx(1.013, rel=1e-6)
    slower = model.sequence(model.FIT_CODES, 1591, model.scaled(with_bank(), 0.97), codes_only=True)
    assert model.fit_scale(slower, model.FIT_CODES, 1591, with_bank()) == pytest.approx(0.97, rel=1e-6)


def test_fit_scale_refuses_garbled_levels():
    levels = model.sequence(model.FIT_CODES, 0, ideal(), codes_only=True)
    with pytest.raises(ValueError):
        model.fit_scale(levels[:-1], model.FIT_CODES, 0, ideal())
    codes = [code if code != 511 else 510 for code in model.FIT_CODES]
    with pytest.raises(ValueError):
        model.fit_scale(levels, codes, 0, ideal())
    garbled = levels.copy()
    garbled[2] = np.nan
    with pytest.raises(ValueError):
        model.fit_scale(garbled, model.FIT_CODES, 0, ideal())


def test_bank_from_capacitance_recovers_known_weights():
    bits = 3e-12 + 1e-15 * 1.9 ** np.arange(12)
    fixed, bank = model.bank_from_capacitance(180e3, 3e-12, bits)
    assert fixed == pytest.approx(540e-9)
    assert bank[0] == pytest.approx(180e-12)
    assert bank[11] == pytest.approx(180e-12 * 1.9 ** 11)


def test_bank_from_capacitance_refuses_garbled_input():
    bits = 3e-12 + 1e-15 * 1.9 ** np.arange(12)
    with pytest.raises(ValueError):
        model.bank_from_capacitance(180e3, 3e-12, bits[:-1])
    shrinking = bits.copy()
    shrinking[4] = 2.9e-12
    with pytest.raises(ValueError):
        model.bank_from_capacitance(180e3, 3e-12, shrinking)
    with pytest.raises(ValueError):
        model.bank_from_capacitance(-180e3, 3e-12, bits)


def test_fit_bits_recovers_a_bit_error():
    errors = np.zeros(10)
    errors[9], errors[3] = 2e-3, -0.5e-3
    truth = ideal(bit_error=errors, offset=-1.5e-3)
    measured = model.sequence(model.FIT_CODES, 0, truth, codes_only=True)
    offset, found = model.fit_bits(measured, model.FIT_CODES, 0, ideal())
    assert offset == pytest.approx(-1.5e-3, abs=1e-6)
    assert np.allclose(found, errors, atol=1e-6)


def test_fit_bits_needs_every_bit():
    codes = [code for code in model.FIT_CODES if code != 64]
    with pytest.raises(ValueError):
        model.fit_bits(np.ones(len(codes)), codes, 0, ideal())


def test_release_delay_from_the_fall():
    parameters = ideal()
    tdel = 40e-9
    gain = np.exp(-tdel / parameters.tau(0))
    before = np.zeros(len(model.FIT_CODES))
    before[model.FIT_CODES.index(512)], before[model.FIT_CODES.index(1023)] = 0.81, 1.62
    after = 0.01 + before * gain
    delay = model.release_delay({"before": before, "after": after}, 0, parameters)
    assert delay == pytest.approx(tdel, rel=1e-9)
    with pytest.raises(ngspice.SimulationError):
        model.release_delay({"before": before, "after": 0.01 + before * 1.1}, 0, parameters)


def test_chain_table_holds_the_transfer():
    node = np.linspace(0.2, 1.32, 11)
    table = model.chain_table(node[::-1], (0.98 * node - 0.01)[::-1])
    assert np.all(np.diff(table[0]) > 0)
    parameters = ideal(chain=table)
    assert model.held(0.5, parameters) == pytest.approx(0.98 * 0.5 - 0.01)
    # straight beyond both ends
    assert model.held(0.05, parameters) == pytest.approx(0.98 * 0.05 - 0.01)
    assert model.held(1.5, parameters) == pytest.approx(0.98 * 1.5 - 0.01)


def test_chain_that_cuts_off_shows_in_the_inl():
    node = np.linspace(0.2, 1.32, 21)
    output = np.maximum(node, 0.35)
    parameters = ideal(chain=model.chain_table(node, output))
    assert model.sine_figures(0, parameters, np.random.default_rng(1))["inl_lsb"] > 10


def test_chain_table_refuses_garbled_levels():
    with pytest.raises(ValueError):
        model.chain_table([0.5, 0.6], [0.5, 0.6])
    with pytest.raises(ValueError):
        model.chain_table([0.2, 0.4, 0.4, 0.6, 0.8], [0.2, 0.4, 0.4, 0.6, 0.8])
    with pytest.raises(ValueError):
        model.chain_table([0.2, 0.4, 0.5, 0.6, 0.8], [0.2, 0.4, np.nan, 0.6, 0.8])


def test_chain_deck_reads_every_level():
    levels = model.chain_levels(VDD)
    assert levels[0] == pytest.approx(0.2) and levels[-1] == pytest.approx(VDD - 0.3)
    deck = model.chain_deck(VDD, levels, 0)
    assert deck.count(".meas tran node") == len(levels) and deck.count(".meas tran held") == len(levels)


def test_own_supply_of_a_corner():
    assert model.own_supply("tt") == pytest.approx(1.8)
    assert model.own_supply("ss_cold") == pytest.approx(1.62)
    assert model.own_supply("nowhere") is None


def test_falling_levels_fail():
    with pytest.raises(ValueError):
        model.inl(-np.arange(1024.0), 158, 822)


def test_garbled_record_fails():
    record = np.ones(2000)
    record[5] = np.nan
    with pytest.raises(ValueError):
        model.spectrum_figures(record, 16)


def test_trim_change_needs_a_code_zero_frame():
    with pytest.raises(ValueError):
        model.conversion_deck([0, 511, 512], [0, 0, 1], VDD)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 2e-6\n1e4 x\n")
    with pytest.raises(ngspice.SimulationError):
        model.spectrum(path)
    with pytest.raises(OSError):
        model.spectrum(tmp_path / "missing.txt")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        model.main()


def test_sine_record_for_the_datasheet(tmp_path):
    model.sine_figures(0, ideal(), np.random.default_rng(1), record=tmp_path)
    levels = np.loadtxt(tmp_path / "levels.txt")
    sine = np.loadtxt(tmp_path / "sine.txt")
    assert levels.shape == (1024, 2) and sine.shape == (model.RECORD, 2)
    # an ideal network holds code n at about n/1024 of the supply
    assert levels[512, 1] == pytest.approx(VDD / 2, abs=VDD / 1024 / 10)
