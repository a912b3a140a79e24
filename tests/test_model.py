import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
import model_bench  # noqa: E402
import rimcalamp_model as model  # noqa: E402

CASES = HERE / "cases"


def sweep():
    return np.logspace(4, 10, 2401)


def test_single_pole_loop_bandwidth():
    # T = Zt / (Rf + G rx), Zt one pole: f = (1 + (Rf + G rx)/Rz) / (2 pi (Rf + G rx) Cz)
    loop = model.single_pole_loop(sweep(), rf=2700, rg=900, rx=100, alpha=1, mirror=1, beta=1,
                                  output_pole=1e15, rz=1e9, cz=1e-12)
    assert loop.noise_gain == pytest.approx(4)
    expected = (1 + 3100 / 1e9) / (2 * math.pi * 3100 * 1e-12)
    assert loop.bandwidth() == pytest.approx(expected, rel=1e-3)
    assert abs(loop.closed_loop()[0]) == pytest.approx(4 / (1 + 3100 / 1e9), rel=1e-6)


def test_mirror_gain_and_output_diamond_scale_the_loop():
    common = dict(rf=2700, rg=900, rx=100, alpha=1, output_pole=1e15, rz=1e9, cz=1e-12)
    full = model.single_pole_loop(sweep(), mirror=1, beta=1, **common).bandwidth()
    assert model.single_pole_loop(sweep(), mirror=0.5, beta=1, **common).bandwidth() == pytest.approx(full / 2, rel=2e-3)
    assert model.single_pole_loop(sweep(), mirror=1, beta=0.5, **common).bandwidth() == pytest.approx(full / 2, rel=2e-3)


def test_output_pole_at_twice_the_loop_crossover_is_butterworth():
    # T = wT / (s (1 + s/wp)) with wp = 2 wT: |A|^2 = 1 / (1 + x^4/4), -3 dB at sqrt(2) fT
    crossover = 1 / (2 * math.pi * 3100 * 1e-12)
    loop = model.single_pole_loop(sweep(), rf=2700, rg=900, rx=100, alpha=1, mirror=1, beta=1,
                                  output_pole=2 * crossover, rz=1e12, cz=1e-12)
    assert loop.bandwidth() == pytest.approx(math.sqrt(2) * crossover, rel=2e-3)


def test_source_response_multiplies_the_closed_loop():
    frequency = sweep()
    plain = model.single_pole_loop(frequency, rf=2700, rg=900, rx=100, alpha=1, mirror=1, beta=1,
                                   output_pole=1e15, rz=1e9, cz=1e-12)
    source = 1 / (1 + 1j * frequency / 1e9)
    loaded = model.Loop(frequency, 2700, 900, plain.alpha, plain.rx, plain.mirror, plain.beta, plain.zt, source)
    assert np.allclose(loaded.closed_loop(), plain.closed_loop() * source)


def test_loop_refuses_bad_parameters():
    frequency = sweep()
    with pytest.raises(model.ModelError):
        model.single_pole_loop(frequency, rf=-2700, rg=900, rx=100, alpha=1, mirror=1, beta=1,
                               output_pole=1e9, rz=1e9, cz=1e-12)
    with pytest.raises(model.ModelError):
        model.Loop(frequency, 2700, 900, alpha=1, rx=100, mirror=1, beta=np.full(len(frequency), np.nan), zt=1e6)
    with pytest.raises(model.ModelError):
        model.Loop(frequency[::-1], 2700, 900, alpha=1, rx=100, mirror=1, beta=1, zt=1e6)


def test_bandwidth_needs_a_crossing():
    loop = model.single_pole_loop(np.logspace(4, 6, 50), rf=2700, rg=900, rx=100, alpha=1, mirror=1, beta=1,
                                  output_pole=1e15, rz=1e9, cz=1e-12)
    with pytest.raises(model.ModelError):
        loop.bandwidth()


def test_pole_from_phase():
    frequency = 100e6
    response = 0.94 / (1 + 1j * frequency / 220e6)
    assert model.pole_from_phase(frequency, response, 0.94) == pytest.approx(220e6, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.pole_from_phase(frequency, 0.94 * (1 + 1j * frequency / 220e6), 0.94)


def test_untrimmed_offset():
    # G Vd + (Rf + G rx)/k Iz
    assert model.untrimmed_offset(4, 3600, 0.1, -2e-5) == pytest.approx(0.4 - 0.072)


def ideal_dac(lsb=1e-6, half=0.5):
    bits = tuple(lsb * 2 ** k for k in range(model.BITS))
    return model.TrimDac(zero=(0.0, 0.0), bits=(bits, tuple(-b for b in bits)), half=(half * lsb, -half * lsb))


def test_calibration_of_a_positive_offset():
    # out 100.5 mV above vref, 1 mV a code: sign 1 sinks, keeps 100 codes, the half LSB centres
    out_at = model.trimmed_out(1000, 0.1005, ideal_dac())
    sign, code, out = model.calibrate(out_at)
    assert (sign, code) == (1, 100)
    assert out == pytest.approx(0.0, abs=1e-12)


def test_calibration_of_a_negative_offset():
    out_at = model.trimmed_out(1000, -0.2503, ideal_dac())
    sign, code, out = model.calibrate(out_at)
    assert (sign, code) == (0, 250)
    assert out == pytest.approx(-0.0003 + 0.0005, abs=1e-12)


def test_calibration_stops_at_full_scale():
    out_at = model.trimmed_out(1000, 1.5, ideal_dac())
    sign, code, out = model.calibrate(out_at)
    assert (sign, code) == (1, model.FULL_CODE)
    assert out == pytest.approx(1.5 - 1.0235, abs=1e-9)


def test_comparator_offset_moves_the_residual():
    out_at = model.trimmed_out(1000, 0.1005, ideal_dac())
    _, code, out = model.calibrate(out_at, comparator_offset=0.002)
    assert code == 98
    assert out == pytest.approx(0.002, abs=1e-12)


def test_dnl_of_a_high_msb_in_both_signs():
    dac = ideal_dac()
    bits = list(dac.bits[0])
    bits[9] *= 1.01
    heavy = model.TrimDac(dac.zero, (tuple(bits), dac.bits[1]), dac.half)
    lsb = sum(bits) / model.FULL_CODE
    expected = (bits[9] - sum(bits[:9])) / lsb - 1
    assert heavy.dnl(0)[511] == pytest.approx(expected, rel=1e-9)
    assert model.worst_dnl(heavy) == pytest.approx(abs(expected), rel=1e-9)
    swapped = model.TrimDac(dac.zero, (dac.bits[0], tuple(-b for b in bits)), dac.half)
    assert model.worst_dnl(swapped) == pytest.approx(abs(expected), rel=1e-9)


def test_known_noise_sum():
    assert model.noise_sum([3e-9, 4e-9]) == pytest.approx(5e-9)
    with pytest.raises(model.ModelError):
        model.noise_sum([3e-9, math.nan])
    with pytest.raises(model.ModelError):
        model.noise_sum([])


def test_feedback_and_switch_noise():
    # 1 kOhm at 27 C is 4.07 nV/rtHz
    assert math.sqrt(model.resistor_noise(1000, 27)) == pytest.approx(4.07e-9, rel=2e-3)
    # Rf's noise once, Rg's by Rf/Rg: 4kT (Rf + Rg (Rf/Rg)^2) = 4kT Rf G
    rf, rg = 3000, 1000
    expected = model.resistor_noise(rf, 27) + model.resistor_noise(rg, 27) * (rf / rg) ** 2
    assert model.output_noise(rf, rg, 0, 0, 27) == pytest.approx(math.sqrt(expected), rel=1e-12)
    # the switch counts as a source at Y, times G
    assert model.output_noise(rf, rg, 0, 100, 27) ** 2 == pytest.approx(
        expected + 16 * model.resistor_noise(100, 27), rel=1e-12)


def test_input_noise_divides_by_the_gain():
    loop = model.single_pole_loop(sweep(), rf=2700, rg=900, rx=100, alpha=1, mirror=1, beta=1,
                                  output_pole=1e15, rz=1e12, cz=1e-12)
    assert model.input_noise(loop, 40e-9, 1e6) == pytest.approx(10e-9, rel=1e-3)


def test_harmonics_of_a_polynomial():
    amplitude = 0.5
    coefficients = [0, 2.0, 0.1, -0.05]
    second, third = model.second_and_third(coefficients, amplitude)
    phase = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    spectrum = np.fft.rfft(np.polyval(coefficients[::-1], amplitude * np.cos(phase))) * 2 / len(phase)
    assert second == pytest.approx(spectrum[2].real, rel=1e-9)
    assert third == pytest.approx(spectrum[3].real, rel=1e-9)
    assert model.thd_dbc(second, third, 1.0) == pytest.approx(20 * math.log10(math.hypot(second, third)))


def test_missing_value_fails():
    with pytest.raises(model_bench.BenchError, match="trim_code"):
        model_bench.named_values((CASES / "model_amplifier_missing.log").read_text(),
                                 ["trim_sign", "trim_code"], "amplifier")


def test_garbled_value_fails():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.named_values((CASES / "model_amplifier_garbled.log").read_text(),
                                 ["trim_sign", "trim_code"], "amplifier")


def test_single_point_file():
    y, current = model_bench.read_point(CASES / "model_point.txt", 2)
    assert y == 1
    assert current == pytest.approx(6.3e-3 - 1e-6j)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_point(CASES / "model_point_garbled.txt", 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_point(CASES / "model_point.txt", 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_point(CASES / "model_absent.txt", 2)


def test_undefined_noise_on_the_signal_path_fails():
    values = model_bench.figures.read_named(str(CASES / "model_noise_on_path_nan.txt"))
    with pytest.raises(model_bench.BenchError, match="xcore"):
        model_bench.device_noise(values)


def test_block_of_a_device():
    assert model_bench.block_of("onoise.m.xtop.xinner.xbias.xmn1.msky130_fd_pr__nfet_g5v0d10v5") == "bias"
    assert model_bench.block_of("onoise.m.xdac.xinner.xcsn9_0.msky130_fd_pr__nfet_g5v0d10v5") == "dac"


def test_loop_from_runs_refuses_an_x_above_its_network():
    frequency = np.array([1e5, 1e6])
    ones = np.ones(2, dtype=complex)
    amplifier = {"frequency": frequency,
                 "responses": {"x_held": (ones, 6e-3 * ones, 5e-3 * ones),
                               "x_free": (ones, 5 * ones),
                               "z_node": (1e6 * ones, 0.9e6 * ones)}}
    with pytest.raises(model_bench.BenchError, match="not below"):
        model_bench.loop_from_runs(amplifier, 2700, 900)


def test_deck_expansion(tmp_path):
    included = tmp_path / "inner.inc"
    included.write_text("r1 a b 1k\n")
    text = '.include "$SIGNOFF_HEADER"\n.include $ROOT/inner.inc\n'
    expanded = model_bench.expand(text, {"SIGNOFF_HEADER": "/run/header.spice", "ROOT": tmp_path})
    assert expanded == '.include "/run/header.spice"\nr1 a b 1k\n'
    with pytest.raises(model_bench.BenchError, match="unknown variable"):
        model_bench.expand(".include $ELSEWHERE/x.spice\n", {"ROOT": tmp_path})
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.expand(".include $ROOT/absent.inc\n", {"ROOT": tmp_path})


def synthetic_sweep(diamond, z_of_out, rf=3000.0, rg=1000.0):
    """A DC sweep whose X current is zero, so out = G x, with vref at zero."""
    vin = np.linspace(-0.2, 0.2, 81)
    x = diamond(vin)
    out = (1 + rf / rg) * x
    return {"vin": vin, "out": out, "vref": np.zeros_like(vin), "x": x, "y": vin, "z": z_of_out(out)}


def test_diamond_distortion_is_outside_the_loop():
    sweep = synthetic_sweep(lambda y: y + 0.01 * y ** 2, lambda out: out / 0.9)
    parts = model.harmonic_parts(sweep, 3000.0, 1000.0, 100.0, 9.0, 9.0, swing=1.0)
    # G a2 Ain^2 / 2 with Ain = 0.5 / 4
    assert abs(parts["diamond"][0]) == pytest.approx(4 * 0.01 * 0.125 ** 2 / 2, rel=0.02)
    assert abs(parts["z_current"][0]) < 1e-9
    assert abs(parts["output"][0]) < 1e-9
    assert model.thd_dbc(*parts["total"], 0.5) == pytest.approx(20 * math.log10(0.01 * 0.125 / 2), abs=0.2)


def test_output_distortion_is_divided_by_the_loop_gain():
    sweep = synthetic_sweep(lambda y: y, lambda out: out - 0.02 * out ** 2)
    small = model.harmonic_parts(sweep, 3000.0, 1000.0, 100.0, 9.0, 9.0, swing=1.0)
    large = model.harmonic_parts(sweep, 3000.0, 1000.0, 100.0, 99.0, 99.0, swing=1.0)
    assert abs(small["output"][0]) == pytest.approx(0.02 * 0.25 / 2 / 10, rel=0.05)
    assert abs(large["output"][0]) == pytest.approx(abs(small["output"][0]) / 10, rel=1e-6)
    assert abs(small["diamond"][0]) < 1e-9


def test_garbled_transfer_sweep_fails():
    import distortion_record
    with pytest.raises(distortion_record.RecordError):
        distortion_record.read_sweep(CASES / "model_transfer_garbled.txt")
    with pytest.raises(distortion_record.RecordError):
        distortion_record.read_sweep(CASES / "model_absent.txt")


def test_record_without_a_model_run_fails(tmp_path):
    import calibration_record
    with pytest.raises(calibration_record.RecordError):
        calibration_record.load(tmp_path, "tt")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text('{"dac": {"zero": [0, 0]}}')
    with pytest.raises(calibration_record.RecordError):
        calibration_record.load(tmp_path, "tt")


# The model bench's figures from block runs with known answers: a loop of one
# pole, a DAC of exact binary bits and a core of known offset and noise.

RF, RG, RX, ALPHA, MIRROR, BETA, RZ, CZ = 2700.0, 900.0, 100.0, 0.99, 0.9, 0.98, 1e6, 3e-12
MIRROR_POLE, OUTPUT_POLE = 2e9, 1e9
TEMPERATURE = 27.0
LSB = 1e-6


def known_runs(diamond_offset=0.010, z_current=0.0, transistor_share=1.1, trim_sign=1):
    frequency = np.logspace(5, 9.3, 345)
    s = 2j * math.pi * frequency
    zt = RZ / (1 + s * RZ * CZ)
    parallel = RF * RG / (RF + RG)
    x_current = np.full(len(frequency), ALPHA / RX, dtype=complex)
    ones = np.ones(len(frequency), dtype=complex)
    mirror = MIRROR / (1 + 1j * frequency / MIRROR_POLE)
    beta = BETA / (1 + 1j * frequency / OUTPUT_POLE)
    model_bandwidth = known_bandwidth()
    amplifier = {
        "values": {"trim_sign": trim_sign, "trim_code": 37, "out_zero_code_mv": 80.0, "out_dc_mv": -2.0},
        "frequency": frequency,
        "closed_loop": 3.9 * ones,
        "bandwidth": transistor_share * model_bandwidth,
        "noise": 50e-9,
        "noise_shares": {"bias": 0.5, "core": 0.5},
    }
    blocks = {
        "frequency": frequency,
        "responses": {"x_held": [ones, x_current, mirror * x_current],
                      "x_free": [ones, ALPHA * parallel / (RX + parallel) * ones],
                      "z_node": [zt, beta * zt]},
        "cz_x_held": 0.7e-12,
        "out_level": 0.0,
    }
    passives = {"rf": RF, "rg": RG, "switch": 200.0}
    bits = (tuple(LSB * 2 ** k for k in range(model.BITS)), tuple(-LSB * 2 ** k for k in range(model.BITS)))
    dac = model.TrimDac((0.0, 0.0), bits, (LSB / 2, -LSB / 2))
    full = (dac.current(model.FULL_CODE, 0), dac.current(model.FULL_CODE, 1))
    core = {"diamond_offset": diamond_offset, "z_current": z_current, "trimmed_x": 0.0, "trimmed_z_current": 2e-6}
    core_powers = {"core": (30e-9) ** 2, "bias": (40e-9) ** 2}
    comparator = (0.0, 1e-4, 20.0)
    return passives, amplifier, blocks, dac, full, core, core_powers, comparator, TEMPERATURE


def known_closed_loop(f):
    s = 2j * math.pi * f
    loop = (BETA / (1 + s / (2 * math.pi * OUTPUT_POLE)) * MIRROR / (1 + s / (2 * math.pi * MIRROR_POLE))
            * RZ / (1 + s * RZ * CZ) / (RF + 4 * RX))
    return ALPHA * 4 * loop / (1 + loop)


def known_bandwidth():
    # near (1 + T0) / (2 pi Rz Cz), moved out a little by the two far poles; bisection in f
    target = abs(known_closed_loop(1.0)) / math.sqrt(2)
    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(known_closed_loop(middle)) > target else (low, middle)
    return low


def test_model_figures_bandwidth_and_its_error():
    printed, _ = model_bench.model_figures(*known_runs(transistor_share=1.1))
    assert printed["bw_mhz"] == pytest.approx(known_bandwidth() / 1e6, rel=2e-3)
    loop_dc = BETA * MIRROR * RZ / (RF + 4 * RX)
    assert printed["bw_mhz"] == pytest.approx((1 + loop_dc) / (2 * math.pi * RZ * CZ) / 1e6, rel=0.05)
    assert printed["bw_transistor_mhz"] == pytest.approx(1.1 * known_bandwidth() / 1e6, rel=1e-9)
    # |model - transistor| / transistor
    assert printed["bw_error_pct"] == pytest.approx(100 * 0.1 / 1.1, rel=0.03)
    below, _ = model_bench.model_figures(*known_runs(transistor_share=0.8))
    assert below["bw_error_pct"] == pytest.approx(100 * 0.2 / 0.8, rel=0.01)


def test_model_figures_loop_parameters():
    printed, _ = model_bench.model_figures(*known_runs())
    assert printed["rx_ohm"] == pytest.approx(RX, rel=1e-9)
    assert printed["alpha"] == pytest.approx(ALPHA, rel=1e-9)
    assert printed["mirror_gain"] == pytest.approx(MIRROR, rel=1e-6)
    assert printed["beta"] == pytest.approx(BETA, rel=1e-6)
    assert printed["rz_mohm"] == pytest.approx(RZ / 1e6, rel=1e-6)
    assert printed["output_pole_mhz"] == pytest.approx(OUTPUT_POLE / 1e6, rel=0.02)
    assert printed["mirror_pole_mhz"] == pytest.approx(MIRROR_POLE / 1e6, rel=0.02)
    assert printed["cz_at_bw_pf"] == pytest.approx(CZ * 1e12, rel=1e-3)
    assert printed["cz_x_held_10mhz_pf"] == pytest.approx(0.7)
    # the first frequency, 100 kHz, already sits above Zt's pole
    assert printed["gain_model"] == pytest.approx(abs(known_closed_loop(1e5)), rel=1e-6)
    assert printed["gain_transistor"] == pytest.approx(3.9)


def test_model_figures_untrimmed_offset_is_input_referred():
    # out = G Vd + (Rf + G rx)/k Iz, then divided by the gain of 4
    printed, _ = model_bench.model_figures(*known_runs(diamond_offset=0.010, z_current=0.0))
    assert printed["offset_untrimmed_mv"] == pytest.approx(10.0, rel=1e-6)
    printed, _ = model_bench.model_figures(*known_runs(diamond_offset=0.0, z_current=1e-6))
    assert printed["offset_untrimmed_mv"] == pytest.approx(1e3 * (RF + 4 * RX) / MIRROR * 1e-6 / 4, rel=1e-6)
    printed, _ = model_bench.model_figures(*known_runs(diamond_offset=-0.010, z_current=0.0))
    assert printed["offset_untrimmed_mv"] == pytest.approx(-10.0, rel=1e-6)
    assert printed["offset_untrimmed_transistor_mv"] == pytest.approx(20.0)
    assert printed["offset_trimmed_transistor_mv"] == pytest.approx(-0.5)


def test_model_figures_trim_code_sign_and_lsb():
    # a positive out is trimmed by the sinking sign; 10 mV at the input is 40 mV at out
    printed, _ = model_bench.model_figures(*known_runs(diamond_offset=0.010))
    feedback = (RF + 4 * RX) / MIRROR
    lsb_out = feedback * LSB
    assert printed["lsb_mv"] == pytest.approx(1e3 * lsb_out / 4, rel=1e-6)
    assert printed["trim_code_model"] == math.floor(0.040 / lsb_out)
    assert abs(printed["offset_trimmed_mv"]) <= printed["lsb_mv"]
    negative, _ = model_bench.model_figures(*known_runs(diamond_offset=-0.010))
    assert negative["trim_code_model"] == -math.floor(0.040 / lsb_out)
    transistor, _ = model_bench.model_figures(*known_runs(trim_sign=0))
    assert transistor["trim_code_transistor"] == -37
    assert printed["trim_code_transistor"] == 37


def test_model_figures_noise_at_1mhz():
    printed, _ = model_bench.model_figures(*known_runs())
    kt4 = 4 * model.BOLTZMANN * (TEMPERATURE + 273.15)
    out_noise = math.sqrt((30e-9) ** 2 + (40e-9) ** 2 + kt4 * RF * 4 + kt4 * 200 * 16)
    loop_dc = BETA * MIRROR * RZ / (RF + 4 * RX)
    gain_at_1mhz = abs(known_closed_loop(1e6))
    assert printed["noise_nv"] == pytest.approx(1e9 * out_noise / gain_at_1mhz, rel=2e-3)
    assert printed["noise_transistor_nv"] == pytest.approx(50.0)
    powers = {"core": (30e-9) ** 2, "bias": (40e-9) ** 2, "feedback": kt4 * RF * 4, "switch": kt4 * 200 * 16}
    for block, power in powers.items():
        assert printed[f"noise_share_pct_{block}"] == pytest.approx(100 * power / sum(powers.values()), rel=1e-6)
    assert printed["noise_share_transistor_pct_bias"] == pytest.approx(50.0)


def test_model_figures_refuse_an_undefined_block_run():
    runs = list(known_runs())
    runs[6] = {"core": float("nan")}
    with pytest.raises(model.ModelError):
        model_bench.model_figures(*runs)


def test_model_figures_comparator_offset_in_the_search():
    # out = 40 mV - c * 3.44 mV stays above a 3 mV comparator offset up to c = 10
    runs = list(known_runs(diamond_offset=0.010))
    runs[7] = (3e-3, 1e-4, 20.0)
    printed, _ = model_bench.model_figures(*runs)
    assert printed["trim_code_model"] == 10
    assert printed["comparator_offset_mv"] == pytest.approx(3.0)
    assert printed["comparator_noise_uv"] == pytest.approx(100.0)
    runs[7] = (-3e-3, 1e-4, 20.0)
    assert model_bench.model_figures(*runs)[0]["trim_code_model"] == 12


def test_calibration_votes_on_the_last_bits_only():
    # out 100.5 mV above vref, 1 mV a code: code 100 is found, bit 1's trial
    # (102) sits 1.5 mV on the far side. Strobes count 1 for the sign, 8 for
    # bits 9 to 2 and 3 each for bits 1 and 0, so strobe 10 is bit 1's first.
    out_at = model.trimmed_out(1000, 0.1005, ideal_dac())

    def kicks(*numbers):
        count = [0]

        def noise():
            count[0] += 1
            return 0.01 if count[0] in numbers else 0.0
        return noise, count

    noise, count = kicks()
    assert model.calibrate(out_at, decision_noise=noise)[:2] == (1, 100)
    assert count[0] == 1 + 8 + 2 * 3
    # one kicked strobe of three is outvoted, two are not
    assert model.calibrate(out_at, decision_noise=kicks(10)[0])[1] == 100
    assert model.calibrate(out_at, decision_noise=kicks(10, 12)[0])[1] == 102
    # without the vote the one kicked strobe keeps bit 1
    assert model.calibrate(out_at, decision_noise=kicks(10)[0], voted_bits=())[1] == 102
