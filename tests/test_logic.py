# ------------------------------------------------------------------------------
# test_logic.py  Icarus benches, synthesis and ngspice runs of the logic
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("tdc_logic", "pd_sync", "clock_gate", "coarse_decode", "fine_count", "combiner")]

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
TROUBLE = re.compile(r"^.*\b(error|fatal|sorry)\b.*$", re.M | re.I)


def run(command, **options):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)
    text = done.stdout + done.stderr
    assert done.returncode == 0, f"{command[0]} exited with {done.returncode}:\n{text[-3000:]}"
    return text


def figures(text, *names):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    assert not missing, f"missing result lines {missing}:\n{text[-3000:]}"
    return found


def simulate(bench):
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{bench}.vvp"
    text = run(["iverilog", "-g2012", "-Wall", "-I", str(BENCHES), "-s", bench, "-o", str(image),
                *map(str, RTL), str(BENCHES / f"{bench}.sv")])
    text += run(["vvp", "-n", str(image)])
    trouble = TROUBLE.search(text)
    assert not trouble, trouble[0]
    return text


def ngspice(deck):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(BENCHES))
    text = run(["ngspice", "-b", str(BENCHES / deck)], env=environment)
    trouble = re.search(r"^.*(Error|error:|aborted|singular matrix|[Tt]imestep too small|not available).*$", text, re.M)
    assert not trouble, trouble[0]
    return text


def build_image():
    BUILD.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-s", "tdc_logic_cosim", "-o", str(BUILD / "tdc_logic.vvp"),
         str(ROOT / "rtl" / "tdc_logic_cosim.sv"), *map(str, RTL)])


def build_netlist():
    BUILD.mkdir(parents=True, exist_ok=True)
    run(["yosys", "-q", "-l", str(BUILD / "synth.log"), "-c", str(ROOT / "synth" / "tdc_logic.tcl")])
    return BUILD / "tdc_logic_cells.spice"


# ==============================================================================
# Icarus benches
# ==============================================================================
def test_code():
    found = figures(simulate("tb_code"), "patterns", "failures")
    assert found["patterns"] > 20000
    assert found["failures"] == 0


def test_reset():
    found = figures(simulate("tb_reset"), "samples", "reset_wrong", "reset_unknown")
    assert found["samples"] > 0
    assert found["reset_wrong"] == 0
    assert found["reset_unknown"] == 0


def test_power_down():
    found = figures(simulate("tb_power"), "samples", "wakes", "wake_max_ns", "sleep_toggles",
                    "gate_failures", "failures")
    assert found["wakes"] == 125
    assert found["wake_max_ns"] <= 100.0
    assert found["sleep_toggles"] == 0
    assert found["gate_failures"] == 0
    assert found["failures"] == 0


# ==============================================================================
# synthesis and ngspice
# ==============================================================================
def test_synthesis():
    netlist = build_netlist()
    text = netlist.read_text()
    pins = (["ref", "pd", "rst_n"] + [f"c{i}" for i in range(13)] + [f"f{i}" for i in range(32)]
            + [f"dout{i}" for i in range(8)] + ["valid", "ovr", "unr", "sleep", "vddd", "vss"])
    assert re.search(r"^\.SUBCKT tdc_logic (.*)$", text, re.M)[1].split() == pins
    cells = re.findall(r"^X\S+ .* (sky130_fd_sc_hd__\w+)$", text, re.M)
    assert len(cells) > 100
    assert cells.count("sky130_fd_sc_hd__dlclkp_1") == 1


def test_cosim():
    build_image()
    found = figures(ngspice("cosim_tt.sp"), "sleep_reset", "sleep_awake", "valid_before",
                    "valid_first", "valid_second", "unr_first", "ovr_second",
                    "code_at_100n", "code_at_110n")
    assert found["sleep_reset"] > 1.7 and found["sleep_awake"] < 0.1
    assert found["valid_before"] < 0.1
    assert found["valid_first"] > 1.7 and found["valid_second"] > 1.7
    assert found["unr_first"] < 0.1 and found["ovr_second"] < 0.1
    assert found["code_at_100n"] == 109
    assert found["code_at_110n"] == 166


def test_cells_tt():
    build_netlist()
    found = figures(ngspice("cells_tt.sp"), "sleep_reset", "sleep_awake", "valid_first",
                    "valid_second", "flag_ovr", "flag_unr", "dout_code")
    assert found["sleep_reset"] > 1.7 and found["sleep_awake"] < 0.1
    assert found["valid_first"] < 0.1 and found["valid_second"] > 1.7
    assert found["flag_ovr"] < 0.1 and found["flag_unr"] < 0.1
    assert found["dout_code"] == 109
