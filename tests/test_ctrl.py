# ----------------------------------------------------------------------------
# test_ctrl.py
# Icarus benches of fesga_ctrl under pytest
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CONTROLLER = [ROOT / "rtl" / "fesga_clock_gate.sv", ROOT / "rtl" / "fesga_ctrl.sv"]
BENCH = CONTROLLER + [ROOT / "tb" / "fesga_tdc_model.sv", ROOT / "tb" / "tb_fesga_ctrl.sv"]
WRAPPER = [ROOT / "rtl" / "fesga_ctrl_cosim.sv"] + CONTROLLER
WRAPPER_BENCH = WRAPPER + [ROOT / "tb" / "tb_fesga_ctrl_cosim.sv"]

figures = logic.figures


def compile_bench(sources, output, flags=()):
    try:
        return logic.compile_bench(sources, output, flags)
    except logic.BenchError as error:
        pytest.fail(str(error))


def simulate(image, arguments=()):
    try:
        return logic.simulate(image, arguments)
    except logic.BenchError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    """Bench images by parameter set, each compiled once."""
    folder = tmp_path_factory.mktemp("ctrl")
    compiled = {}

    def image(parameters=""):
        if parameters not in compiled:
            try:
                flags = logic.parameter_flags(parameters)
            except logic.BenchError as error:
                pytest.fail(str(error))
            compiled[parameters] = compile_bench(BENCH, folder / logic.image_name(parameters), flags)
        return compiled[parameters]

    return image


@pytest.fixture(scope="module")
def bench(images):
    return images()


# ----------------------------------------------------------------------------
# Controller cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", logic.load_cases(ROOT / "tests" / "cases" / "ctrl_cases.csv"),
                         ids=lambda case: case["name"])
def test_case(images, case):
    output = simulate(images(case.get("parameters") or ""), case["arguments"].split())
    print(output)
    assert logic.judge(case, output) == [], output


def test_uncorrected_count_is_the_aliasing_value(bench):
    """The zero-field count without the interpolator is one cycle a period."""
    found = figures(simulate(bench, ["+case=alias", "+frozen", "+periods=40"]))
    corrected = figures(simulate(bench, ["+case=zero", "+periods=40"]))
    print(f"uncorrected = {found['result']}, corrected = {corrected['result']}")
    assert abs(int(found["result"])) >= 39
    assert abs(int(corrected["result"])) <= 1


# ----------------------------------------------------------------------------
# Wrapper
# ----------------------------------------------------------------------------

def test_wrapper_compiles(tmp_path):
    image = compile_bench(WRAPPER, tmp_path / "fesga_ctrl_cosim.vvp")
    assert image.stat().st_size > 0


def test_wrapper_takes_chop_edges(tmp_path):
    """The cosim bench sets the pattern length from the iverilog command line."""
    image = compile_bench(WRAPPER, tmp_path / "fesga_ctrl_cosim.vvp",
                          logic.parameter_flags("CHOP_EDGES=1", top="fesga_ctrl_cosim"))
    assert image.stat().st_size > 0


def test_wrapper_bit_map(tmp_path):
    output = simulate(compile_bench(WRAPPER_BENCH, tmp_path / "tb_fesga_ctrl_cosim.vvp"))
    print(output)
    found = figures(output)
    assert found.get("cosim") == "PASS", output
    assert int(found["samples"]) > 0
    assert int(found["mismatches"]) == 0
    assert int(found["chop_toggles"]) > 0


# ----------------------------------------------------------------------------
# Clock gates
# ----------------------------------------------------------------------------

POWER_BENCH = [ROOT / "tb" / "fesga_tdc_model.sv", ROOT / "tb" / "tb_fesga_ctrl_power.sv"]
GATE_OPEN = ROOT / "tests" / "cases" / "fesga_clock_gate_open.sv"


@pytest.fixture(scope="module")
def power_images(tmp_path_factory):
    """The power bench around the gated controller and around one with every gate open."""
    folder = tmp_path_factory.mktemp("gates")
    gated = compile_bench(CONTROLLER + POWER_BENCH, folder / "gated.vvp")
    opened = compile_bench([GATE_OPEN, ROOT / "rtl" / "fesga_ctrl.sv"] + POWER_BENCH,
                           folder / "open.vvp")
    return folder, gated, opened


# product timing, the system bench's 500 ns halves at 17 and 40 MHz, and halves
# too short for the converters, which close the window with an abort
@pytest.mark.parametrize("arguments", [
    ["+clock_ns=51.07", "+periods=2"],
    ["+clock_ns=58.82", "+actuation_ns=500", "+periods=20"],
    ["+clock_ns=25.0", "+actuation_ns=500", "+periods=20"],
    ["+clock_ns=58.82", "+actuation_ns=250", "+periods=6"],
], ids=["product", "system_17mhz", "system_40mhz", "too_fast"])
def test_gates_change_no_output(power_images, arguments):
    """Every output at every clock is the same with the gates open."""
    folder, gated, opened = power_images
    traces = []
    for name, image in (("gated", gated), ("open", opened)):
        trace = folder / f"{name}_{arguments[1][1:].replace('=', '_')}.txt"
        simulate(image, arguments + [f"+trace={trace}", f"+dump={folder / 'unused.vcd'}"])
        traces.append(trace.read_text().splitlines())
    assert len(traces[0]) > 100
    assert traces[0] == traces[1]
