# ----------------------------------------------------------------------------
# logic.py
# Self-checking controller cases and reset test in Icarus
# ----------------------------------------------------------------------------

import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path.cwd()
CASES = ROOT / "tests" / "cases" / "ctrl_cases.csv"
BENCH = [ROOT / "rtl" / "fesga_clock_gate.sv", ROOT / "rtl" / "fesga_ctrl.sv",
         ROOT / "tb" / "fesga_tdc_model.sv", ROOT / "tb" / "tb_fesga_ctrl.sv"]
TOP = "tb_fesga_ctrl"
RESET_CASE = "reset"
CASE_MINUTES = 10

FIGURE = re.compile(r"^(\w+) = (\S+)$")
PARAMETER = re.compile(r"^[A-Z_][A-Z0-9_]*=-?\d+$")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def load_cases(path=CASES):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def parameter_flags(text, top=TOP):
    """iverilog flags for a case's parameters, given as NAME=VALUE items."""
    items = (text or "").split()
    for item in items:
        if not PARAMETER.match(item):
            raise BenchError(f"parameter {item!r} is not NAME=VALUE")
    return [f"-P{top}.{item}" for item in items]


def image_name(text):
    items = (text or "").split()
    return "_".join([TOP] + [item.replace("=", "_").lower() for item in items]) + ".vvp"


def compile_bench(sources, output, flags=()):
    run = subprocess.run([tool("iverilog"), "-g2012", *flags, "-o", str(output)] + [str(s) for s in sources],
                         capture_output=True, text=True)
    if run.returncode != 0 or not Path(output).is_file():
        raise BenchError(f"iverilog failed\n{run.stdout}{run.stderr}")
    return Path(output)


def simulate(image, arguments=()):
    run = subprocess.run([tool("vvp"), "-n", str(image)] + list(arguments),
                         capture_output=True, text=True, timeout=60 * CASE_MINUTES)
    output = run.stdout + run.stderr
    if run.returncode != 0 or "VVP ERROR" in output:
        raise BenchError(f"vvp failed\n{output}")
    return run.stdout


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def judge(case, output):
    """Reasons why one case failed, empty when it passed."""
    found = figures(output)
    verdicts = [value for value in found.values() if value in ("PASS", "FAIL")]
    if len(verdicts) != 1:
        return [f"{len(verdicts)} verdicts"]
    reasons = [] if verdicts[0] == "PASS" else ["verdict FAIL"]

    if "result" in found:
        found["result_magnitude"] = str(abs(int(found["result"])))
    name = case["figure"]
    if name not in found:
        return reasons + [f"{name} missing"]
    value = float(found[name])
    if not float(case["minimum"]) <= value <= float(case["maximum"]):
        reasons.append(f"{name} = {found[name]} outside {case['minimum']} to {case['maximum']}")
    return reasons


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    try:
        cases = load_cases()
        if not any(case["name"] == RESET_CASE for case in cases):
            raise BenchError(f"no case named {RESET_CASE} in {CASES}")

        # one image for each set of parameters
        images = {}
        for case in cases:
            text = case.get("parameters") or ""
            if text not in images:
                images[text] = compile_bench(BENCH, folder / image_name(text), parameter_flags(text))

        failures, unknown = 0, None
        for case in cases:
            image = images[case.get("parameters") or ""]
            output = simulate(image, case["arguments"].split())
            (folder / f"{case['name']}.log").write_text(output)
            reasons = judge(case, output)
            failures += bool(reasons)
            print(f"case {case['name']}: {'FAIL ' + '; '.join(reasons) if reasons else 'pass'}")
            if case["name"] == RESET_CASE:
                found = figures(output)
                if "unknown_outputs" not in found:
                    raise BenchError("the reset case printed no unknown_outputs")
                unknown = int(found["unknown_outputs"])
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
