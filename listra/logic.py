"""Build and run the logic's Icarus testbenches, or build the cosimulation image.

    python3 -m listra.logic              prints failures = N and unknown_outputs = N
    python3 -m listra.logic cosim [OUT]  compiles rtl/listra_logic_cosim.sv for d_cosim
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = ["rtl/listra_thermo_decode.sv", "rtl/listra_edge_capture.sv", "rtl/listra_clock_gate.sv", "rtl/listra_logic.sv"]
MODEL = ["tests/logic/listra_frontend_model.sv"]

# Testbench, its sources, and the results it must print
BENCHES = {
    "tb_listra_logic": (RTL + MODEL + ["tests/logic/tb_listra_logic.sv"], ("conversions", "failures")),
    "tb_thermo_decode": (["rtl/listra_thermo_decode.sv", "tests/logic/tb_thermo_decode.sv"], ("patterns", "failures")),
    "tb_reset": (RTL + MODEL + ["tests/logic/tb_reset.sv"], ("unknown_outputs",)),
}

COSIM = RTL + ["rtl/listra_logic_cosim.sv"]
COSIM_IMAGE = "build/logic/listra_logic_cosim.vvp"


class LogicError(RuntimeError):
    pass


def compile_sources(sources, top, image):
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(ROOT / name) for name in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot start iverilog: {error}") from error
    if done.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed on {top}:\n{done.stderr.strip()}")


def parse_results(text, names):
    """The 'result NAME N' lines of a testbench's output, which must end in $finish."""
    found = {}
    for line in text.splitlines():
        if line.startswith("result"):
            match = re.fullmatch(r"result (\w+) (\d+)", line.strip())
            if not match:
                raise LogicError(f"garbled result line: {line!r}")
            if match[1] in found:
                raise LogicError(f"result {match[1]} printed twice")
            found[match[1]] = int(match[2])
    if missing := [name for name in names if name not in found]:
        raise LogicError(f"no result for {', '.join(missing)}")
    if "$finish called" not in text:
        raise LogicError("the testbench did not reach $finish")
    failed_lines = sum(line.startswith("FAIL") for line in text.splitlines())
    if "failures" in found and found["failures"] != failed_lines:
        raise LogicError(f"{found['failures']} failures counted but {failed_lines} FAIL lines printed")
    return found


def run_bench(name, folder):
    sources, names = BENCHES[name]
    image = folder / f"{name}.vvp"
    compile_sources(sources, name, image)
    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise LogicError(f"cannot start vvp: {error}") from error
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp {name} exited with {done.returncode}")
    return parse_results(done.stdout, names)


def figures(folder):
    logic = run_bench("tb_listra_logic", folder)
    decode = run_bench("tb_thermo_decode", folder)
    reset = run_bench("tb_reset", folder)
    return {"failures": logic["failures"] + decode["failures"], "unknown_outputs": reset["unknown_outputs"]}


def main(argv):
    try:
        if argv[:1] == ["cosim"]:
            image = Path(argv[1]) if len(argv) > 1 else ROOT / COSIM_IMAGE
            compile_sources(COSIM, "listra_logic_cosim", image.resolve())
            print(f"wrote {image}")
            return 0
        if argv:
            raise LogicError(f"unknown arguments {argv}")
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        results = figures(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
