# Model parameter extraction and the Verilog-A equations

import dataclasses
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from nenwakefilter.model import (
    MODEL_4K,
    ModelError,
    Noise,
    bias_line,
    chain_lines,
    check_topology,
    channel_elements,
    compile_model,
    conveyor_noise,
    conveyor_parameters,
    f0_error_pct,
    fit_noise,
    load_parameters,
    model_channel,
    model_slew_deck,
    read_channel,
    resistor_parameters,
    run_slew,
    slew_bias,
    slew_currents,
)
from nenwakefilter.model_2k import MODEL_2K
from nenwakefilter.spice import Condition, SetupError
from nenwakefilter.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import model_cases  # noqa: E402

TIGHT = 1e-4


def block_runs(folder, conveyors=None, frequencies=model_cases.FREQUENCIES):
    paths = model_cases.write_blocks(folder, conveyors, frequencies)
    return {key: read_table(path, minimum_rows=3) for key, path in paths.items()}


# Conveyor ports

def test_follower_conveyor_known_answer(tmp_path):
    print("CCII A from the tables of a known conveyor, Y carrying the signal")
    truth = model_cases.CCII_A
    found = conveyor_parameters(block_runs(tmp_path), "a", True, truth.load)
    print(found)
    assert found.beta == pytest.approx(truth.beta, rel=TIGHT)
    assert found.alpha == pytest.approx(truth.alpha, rel=TIGHT)
    assert found.rx == pytest.approx(truth.rx, rel=TIGHT)
    assert found.tau == pytest.approx(truth.follower_lag, rel=TIGHT)
    assert found.cx == pytest.approx(truth.cx, rel=TIGHT)
    assert found.cy == pytest.approx(truth.cy, rel=TIGHT)
    assert found.rz == pytest.approx(truth.rz, rel=TIGHT)
    assert found.cz == pytest.approx(truth.cz, rel=TIGHT)
    assert found.rload == pytest.approx(truth.load, rel=TIGHT)


def test_current_conveyor_known_answer(tmp_path):
    print("CCII B from the tables of a known conveyor, Y at VCM, lag in the Z copy")
    truth = model_cases.CCII_B
    found = conveyor_parameters(block_runs(tmp_path), "b", False, truth.load)
    print(found)
    assert found.beta == pytest.approx(truth.beta, rel=TIGHT)
    assert found.rx == pytest.approx(truth.rx, rel=TIGHT)
    assert found.tau == pytest.approx(truth.copy_lag, rel=1e-2)
    assert found.rz == pytest.approx(truth.rz, rel=TIGHT)
    assert found.cz == pytest.approx(truth.cz, rel=TIGHT)

    # Seen from Y, the copy's lag takes its share from the X capacitance
    assert found.cx == pytest.approx(truth.cx - truth.copy_lag / truth.load, rel=1e-2)


@pytest.mark.parametrize("tone, frequencies", [(2000.0, model_cases.FREQUENCIES_2K), (4000.0, model_cases.FREQUENCIES)])
def test_conveyor_at_its_own_tone(tmp_path, tone, frequencies):
    print(f"both conveyors from tables that end at {tone:g} Hz")
    runs = block_runs(tmp_path, frequencies=frequencies)
    follower = conveyor_parameters(runs, "a", True, model_cases.CCII_A.load, tone)
    current = conveyor_parameters(runs, "b", False, model_cases.CCII_B.load, tone)
    assert follower.tau == pytest.approx(model_cases.CCII_A.follower_lag, rel=TIGHT)
    assert follower.cx == pytest.approx(model_cases.CCII_A.cx, rel=TIGHT)
    assert current.tau == pytest.approx(model_cases.CCII_B.copy_lag, rel=1e-2)
    for name, (resistance, end) in model_cases.RESISTORS.items():
        assert resistor_parameters(runs["y"], name, tone) == pytest.approx((resistance, end), rel=TIGHT)
    assert load_parameters(runs["y"], "OUT", tone)[0] == pytest.approx(model_cases.LOADS["out"][0], rel=TIGHT)


def test_tone_missing_from_the_tables_fails(tmp_path):
    print("2 kHz parameters asked of tables that end at 4 kHz")
    runs = block_runs(tmp_path)
    with pytest.raises(ModelError, match="0 rows at 2000 Hz"):
        conveyor_parameters(runs, "a", True, model_cases.CCII_A.load, 2000.0)


def test_inverted_z_copy_fails(tmp_path):
    print("a conveyor whose Z current has the wrong sign")
    inverted = dataclasses.replace(model_cases.CCII_A, beta=-model_cases.CCII_A.beta)
    runs = block_runs(tmp_path, {"a": inverted, "b": model_cases.CCII_B})
    with pytest.raises(ModelError, match="beta"):
        conveyor_parameters(runs, "a", True, inverted.load)


def test_follower_lead_fails(tmp_path):
    print("a follower that leads instead of lagging")
    leading = dataclasses.replace(model_cases.CCII_A, follower_lag=-model_cases.CCII_A.follower_lag)
    runs = block_runs(tmp_path, {"a": leading, "b": model_cases.CCII_B})
    with pytest.raises(ModelError, match="not a lag"):
        conveyor_parameters(runs, "a", True, leading.load)


def test_missing_column_fails(tmp_path):
    print("a block table without the Z current of CCII A")
    paths = model_cases.write_blocks(tmp_path)
    lines = paths["y"].read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if not name.startswith("a_iz_")]
    paths["y"].write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    runs = {key: read_table(path, minimum_rows=3) for key, path in paths.items()}
    with pytest.raises(ModelError, match="a_iz"):
        conveyor_parameters(runs, "a", True, model_cases.CCII_A.load)


def test_garbled_table_fails():
    print("a block table with text where a number belongs")
    with pytest.raises(WaveformError, match="text where a number belongs"):
        read_table(CASES / "model_blocks_garbled.txt", minimum_rows=3)


def test_missing_table_fails(tmp_path):
    print("a block table that was never written")
    with pytest.raises(WaveformError, match="missing"):
        read_table(tmp_path / "blocks_y.dat", minimum_rows=3)


# Passives

def test_passives_known_answer(tmp_path):
    print("R1, R2 and the node loads from known values")
    runs = block_runs(tmp_path)
    for name, (resistance, end) in model_cases.RESISTORS.items():
        found = resistor_parameters(runs["y"], name)
        assert found[0] == pytest.approx(resistance, rel=TIGHT)
        assert found[1] == pytest.approx(end, rel=TIGHT)
    for node, (capacitance, conductance) in model_cases.LOADS.items():
        found = load_parameters(runs["y"], node.upper())
        assert found[0] == pytest.approx(capacitance, rel=TIGHT)
        assert found[1] == pytest.approx(conductance, rel=TIGHT, abs=1e-18)


def test_load_conductance_below_zero(tmp_path):
    print("a negative load conductance within the solver's noise, then a real one")
    original = model_cases.LOADS["out"]
    omega_c = 2 * math.pi * 4000 * original[0]
    try:
        model_cases.LOADS["out"] = (original[0], -1e-6 * omega_c)
        runs = block_runs(tmp_path / "small")
        assert load_parameters(runs["y"], "OUT")[1] == 0.0
        model_cases.LOADS["out"] = (original[0], -1e-2 * omega_c)
        runs = block_runs(tmp_path / "large")
        with pytest.raises(ModelError, match="loads on OUT"):
            load_parameters(runs["y"], "OUT")
    finally:
        model_cases.LOADS["out"] = original


# Noise, slew currents and the compared figure

def test_noise_fit_known_answer():
    print("white and 1/f parts of a known density")
    frequency = np.logspace(3, 4, 11)
    found = fit_noise(frequency, 1e-15 + 2e-12 / frequency)
    assert found.white == pytest.approx(1e-15, rel=TIGHT)
    assert found.flicker == pytest.approx(2e-12, rel=TIGHT)
    white = fit_noise(frequency, np.full_like(frequency, 3e-16))
    assert white.white == pytest.approx(3e-16, rel=TIGHT) and white.flicker == 0
    flicker = fit_noise(frequency, 5e-12 / frequency)
    assert flicker.flicker == pytest.approx(5e-12, rel=TIGHT) and flicker.white == pytest.approx(0, abs=1e-20)


def test_noise_fit_refuses_bad_density():
    print("a negative and a non-finite noise density")
    frequency = np.logspace(3, 4, 5)
    with pytest.raises(ModelError):
        fit_noise(frequency, np.array([1e-15, -1e-15, 1e-15, 1e-15, 1e-15]))
    with pytest.raises(ModelError):
        fit_noise(frequency, np.array([1e-15, math.nan, 1e-15, 1e-15, 1e-15]))


def test_conveyor_noise_known_answer(tmp_path):
    print("follower noise and the Z noise that the X current does not explain")
    truth = model_cases.CCII_A
    conveyor = conveyor_parameters(block_runs(tmp_path), "a", True, truth.load)
    frequency = np.logspace(3, 4, 11)
    follower = Noise(1.5e-12, 1e-9)
    own = Noise(2e-26, 1e-22)
    referred = np.sqrt(np.array([follower.density(f) for f in frequency])) / conveyor.alpha
    at_x = referred * conveyor.alpha
    at_z = np.sqrt(np.array([own.density(f) for f in frequency]) + (conveyor.beta * at_x / conveyor.rload) ** 2)
    x_table = read_table(model_cases.write_noise(tmp_path / "x.dat", frequency, at_x, referred))
    z_table = read_table(model_cases.write_noise(tmp_path / "z.dat", frequency, at_z * 1e6, at_z))
    found_follower, found_own = conveyor_noise(x_table, z_table, conveyor)
    assert found_follower.white == pytest.approx(follower.white, rel=1e-3)
    assert found_follower.flicker == pytest.approx(follower.flicker, rel=1e-3)
    assert found_own.white == pytest.approx(own.white, rel=1e-3)
    assert found_own.flicker == pytest.approx(own.flicker, rel=1e-3)


@pytest.mark.parametrize("push, pull", [(200.0, 300.0), (300.0, 200.0)])
def test_slew_currents_keep_their_edges(push, pull):
    print(f"push {push} nA and pull {pull} nA into 10 pF, 1 pF of X capacitance")
    figures = {"push_edge_peak_a_na": push, "pull_edge_peak_a_na": pull}
    found = slew_currents(figures, "a", 1e-12)
    assert found[0] == pytest.approx(push * 1.1e-9, rel=1e-9)
    assert found[1] == pytest.approx(pull * 1.1e-9, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(4100.0, 4000.0), (3900.0, 4000.0)])
def test_f0_error_is_a_magnitude(model, transistors):
    print(f"model {model} Hz against transistors {transistors} Hz")
    assert f0_error_pct(model, transistors) == pytest.approx(2.5, rel=1e-12)


def test_f0_error_refuses_no_peak():
    with pytest.raises(ModelError):
        f0_error_pct(4000.0, 0.0)


# Channel netlist

def test_channel_of_the_project():
    print("the channel's elements against the model's equations")
    elements, loads = read_channel([ROOT / "ip" / "channel.spice"])
    banks = {node: sum(element.model == "capbank" for element in found) for node, found in loads.items()}
    wires = {node: sum(element.model == "cparasitic" for element in found) for node, found in loads.items()}
    assert banks == {"OUT": 20, "LP": 5, "IN": 0, "XA": 0, "XB": 0}
    assert wires == {"OUT": 1, "LP": 1, "IN": 1, "XA": 1, "XB": 1}
    assert elements["XR1"].parameters == "w=0.5u l=599u"


def test_channel2k_of_the_project():
    print("the 2 kHz channel's elements, its resistors in two segments")
    elements, loads = read_channel([ROOT / "ip" / "channel.spice", ROOT / "ip" / "channel2k.spice"], MODEL_2K)
    banks = {node: sum(element.model == "capbank" for element in found) for node, found in loads.items()}
    wires = {node: [element.name for element in found if element.model == "cparasitic"] for node, found in loads.items()}
    print(wires)
    assert banks == {"OUT": 20, "LP": 5, "IN": 0, "XA": 0, "XB": 0, "R1M": 0, "R2M": 0}
    assert wires["R1M"] == ["XWR1M"] and wires["R2M"] == ["XWR2M"]
    assert [elements[name].parameters for name in MODEL_2K.resistors["2"]] == ["w=0.5u l=628.67u"] * 2


def test_segments_named_in_the_wrong_order_fail():
    print("the 2 kHz R1 segments named second before first")
    elements = channel_elements((ROOT / "ip" / "channel2k.spice").read_text(), "channel2k")
    swapped = dataclasses.replace(MODEL_2K, resistors={"1": ("XR1B", "XR1A"), "2": ("XR2A", "XR2B")})
    with pytest.raises(ModelError, match="XR1B"):
        check_topology(elements, swapped)


def test_segment_the_channel_lacks_fails():
    print("an R1 segment that the 2 kHz channel does not hold")
    elements = channel_elements((ROOT / "ip" / "channel2k.spice").read_text(), "channel2k")
    unknown = dataclasses.replace(MODEL_2K, resistors={"1": ("XR1A", "XR1C"), "2": ("XR2A", "XR2B")})
    with pytest.raises(ModelError, match="channel has no XR1C"):
        check_topology(elements, unknown)


@pytest.mark.parametrize("case, culprit", [("model_swapped_segments.spice", "XR1A"), ("model_shorted_segment.spice", "XR2A")])
def test_miswired_segments_fail(case, culprit):
    print(f"{case}: segments that do not run from one end of their resistor to the other")
    elements = channel_elements((CASES / case).read_text(), "channel2k")
    with pytest.raises(ModelError, match=culprit):
        check_topology(elements, MODEL_2K)


def test_missing_subcircuit_fails():
    print("a netlist without the 2 kHz channel")
    with pytest.raises(SetupError, match="channel2k"):
        read_channel([ROOT / "ip" / "channel.spice"], MODEL_2K)


# Block testbench lines

def test_chain_lines_known_answer():
    print("two segments with the wire load between them")
    elements = channel_elements((ROOT / "ip" / "channel2k.spice").read_text(), "channel2k")
    loads = check_topology(elements, MODEL_2K)
    lines = chain_lines("XR_1", "rd_1", "rs_1", [elements["XR1A"], elements["XR1B"]], loads, {"VSS": "0"})
    print("\n".join(lines))
    assert lines == [
        "XR_1_1 rd_1 xr_1_m1 0 rhigh w=0.5u l=598.4u",
        "XR_1_1_xwr1m xr_1_m1 0 cparasitic c=5f",
        "XR_1_2 xr_1_m1 rs_1 0 rhigh w=0.5u l=598.4u",
    ]
    single = chain_lines("XR_1", "rd_1", "rs_1", [elements["XR1A"]], loads, {"VSS": "0"})
    assert single == ["XR_1 rd_1 rs_1 0 rhigh w=0.5u l=598.4u"]


def test_chain_load_on_an_undriven_node_fails():
    print("a wire load between segments that reaches a node the testbench does not drive")
    elements = channel_elements((ROOT / "ip" / "channel2k.spice").read_text(), "channel2k")
    loads = check_topology(elements, MODEL_2K)
    with pytest.raises(ModelError, match="XWR1M reaches VSS"):
        chain_lines("XR_1", "rd_1", "rs_1", [elements["XR1A"], elements["XR1B"]], loads, {"VDD": "vdd"})


def test_bias_line_known_answer():
    print("the conveyors on IBA0 and IBB0, then on IBA1 and IBB1")
    assert bias_line("", {"IBA0": "iba", "IBB0": "ibb"}) == "XBIAS vdd 0 ibias iba ibb iba_spare ibb_spare vcm_bias bias"
    assert bias_line("", {"IBB1": "ibb", "IBA1": "iba"}) == "XBIAS vdd 0 ibias iba_spare ibb_spare iba ibb vcm_bias bias"
    with pytest.raises(SetupError, match="IBC1"):
        bias_line("", {"IBC1": "iba"})


def test_slew_bias_of_both_benches():
    print("one bias cell for each slew order at both tones")
    references, cells, nets = slew_bias(MODEL_4K)
    assert references == ("_up", "_down") and len(cells) == 2
    assert nets == {"up_a": "iba0_up", "up_b": "ibb0_up", "down_a": "iba0_down", "down_b": "ibb0_down"}
    references, cells, nets = slew_bias(MODEL_2K)
    assert references == ("_up", "_down") and len(cells) == 2
    assert nets == {"up_a": "iba1_up", "up_b": "ibb1_up", "down_a": "iba1_down", "down_b": "ibb1_down"}


def test_sweeps_of_both_benches():
    print("block and channel sweeps at each channel's own tone and noise band")
    assert MODEL_4K.block_sweep == "ac lin 3 100 4000" and MODEL_4K.channel_noise == "dec 50 1000 10000"
    assert MODEL_2K.block_sweep == "ac lin 3 100 2000" and MODEL_2K.channel_noise == "dec 50 500 5000"


def test_slew_bias_shared_pin_fails():
    print("both orders on IBA1 and IBB1 of one bias cell")
    shared = dataclasses.replace(MODEL_2K, slew_own_bias=False)
    with pytest.raises(SetupError, match="share one bias pin"):
        slew_bias(shared)


def test_rewired_channel_fails():
    print("a channel whose CCII B has Y and X swapped")
    elements = channel_elements((CASES / "model_rewired_channel.spice").read_text())
    with pytest.raises(ModelError, match="XB"):
        check_topology(elements)


# Verilog-A equations

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed")
    return compile_model(tmp_path_factory.mktemp("osdi"))


def condition(folder: Path) -> Condition:
    folder.mkdir(parents=True, exist_ok=True)
    return Condition(folder / "header", folder / "netlist", folder, "tt", "tt", 0.5, 27.0, None, 0.0)


def ideal_channel(r1=2.4e6, r2=2.4e6, c1=24e-12, c2=6e-12) -> dict[str, float]:
    parameters = dict(r1=r1, r2=r2, cr1=0, cr2=0, c1=c1, c2=c2, g1=0, g2=0, cin=0, cxa=0, cxb=0)
    for name in ("a", "b"):
        parameters |= {
            f"beta_{name}": 1,
            f"rx_{name}": 1,
            f"tau_{name}": 0,
            f"cx_{name}": 0,
            f"rz_{name}": 1e15,
            f"cz_{name}": 0,
            f"ipush_{name}": 1e-6,
            f"ipull_{name}": 1e-6,
            f"sv_{name}": 0,
            f"kv_{name}": 0,
            f"si_{name}": 0,
            f"ki_{name}": 0,
        }
    return parameters | {"alpha_a": 1, "cy_a": 0}


def test_model_channel_is_the_ideal_band_pass(tmp_path, osdi):
    print("model with ideal conveyors against the band-pass formula")
    r1, r2, c1, c2 = 2.4e6, 2.6e6, 24e-12, 6.5e-12
    response, noise = model_channel(condition(tmp_path), osdi, ideal_channel(r1, r2, c1, c2))
    f0 = 1 / (2 * math.pi * math.sqrt(r1 * r2 * c1 * c2))
    q = math.sqrt(r2 * c1 / (r1 * c2))
    print(f"f0 {response.f0_hz:.2f} Hz (formula {f0:.2f}), q {response.q:.4f} (formula {q:.4f})")
    assert response.f0_hz == pytest.approx(f0, rel=1e-3)
    assert response.q == pytest.approx(q, rel=3e-3)
    assert response.gain_db == pytest.approx(20 * math.log10(r2 / r1), abs=0.02)
    assert noise > 0


def test_model_channel_of_the_2k_bench(tmp_path, osdi):
    print("model with ideal conveyors and the 2 kHz channel's resistors, swept and integrated in its own band")
    r1, r2, c1, c2 = 4.0e6, 4.04e6, 40e-12, 10e-12
    response, noise = model_channel(condition(tmp_path), osdi, ideal_channel(r1, r2, c1, c2), MODEL_2K)
    f0 = 1 / (2 * math.pi * math.sqrt(r1 * r2 * c1 * c2))
    print(f"f0 {response.f0_hz:.2f} Hz (formula {f0:.2f}), noise {noise * 1e6:.1f} uVrms")
    assert response.f0_hz == pytest.approx(f0, rel=1e-3)
    assert response.q == pytest.approx(math.sqrt(r2 * c1 / (r1 * c2)), rel=3e-3)
    assert noise > 0


def test_model_channel_lag_raises_q(tmp_path, osdi):
    print("a lag in CCII A's Z copy removes damping")
    plain = model_channel(condition(tmp_path / "plain"), osdi, ideal_channel())[0]
    lagged = model_channel(condition(tmp_path / "lagged"), osdi, ideal_channel() | {"tau_a": 2e-6})[0]
    print(f"q {plain.q:.4f} without, {lagged.q:.4f} with 2 us")
    assert lagged.q > plain.q * 1.05


@pytest.mark.parametrize("push, pull", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_model_conveyor_slews_at_its_limits(tmp_path, osdi, push, pull):
    print(f"model conveyor with {push * 1e9:g} nA push and {pull * 1e9:g} nA pull into 10 pF")
    single = dict(beta=1, alpha=1, rx=1e3, tau=0, cx=0, cy=0, rz=1e9, cz=0, ipush=push, ipull=pull)
    run = condition(tmp_path)
    figures = run_slew(model_slew_deck(run, osdi, {"a": single, "b": single}, 2.4e6), "slew_model", run.temp)
    for name in ("a", "b"):
        print(f"rise {figures[f'sr_rise_up_{name}_v_per_ms']:.3f} V/ms, fall {figures[f'sr_fall_up_{name}_v_per_ms']:.3f} V/ms")
        assert figures[f"sr_rise_up_{name}_v_per_ms"] == pytest.approx(push / 10e-12 / 1e3, rel=0.03)
        assert figures[f"sr_fall_up_{name}_v_per_ms"] == pytest.approx(pull / 10e-12 / 1e3, rel=0.03)
    assert figures["sr_ratio"] == pytest.approx(0.5, rel=0.03)
