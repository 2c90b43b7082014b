"""Controller in Icarus through d_cosim"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "controller"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = [KIT / "libs.ref/sg13g2_stdcell/verilog" / name for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
NO_CLEAR = ROOT / "tests" / "cases" / "controller_no_clear.sed"

# EN rises between clock edges, at 1.1 us, and falls at 4.2 us. The power-on
# clear follows it 40 ns later when it rises and at once when it falls
DECK = """controller in d_cosim
.param vdd=1.2
.include {views}
.model controller_vvp d_cosim simulation="ivlng" sim_args=["./controller.vvp"] delay={{controller_delay}}

vdd vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 0 2n 2n 248n 500n)
ven en 0 pwl(0 0 1.1u 0 1.102u {{vdd}} 4.2u {{vdd}} 4.202u 0)
vclear clear_n 0 pwl(0 0 1.14u 0 1.142u {{vdd}} 4.2u {{vdd}} 4.202u 0)
vrange range 0 {{vdd}}
vcode0 code0 0 0
vcode1 code1 0 {{vdd}}
vcode2 code2 0 {{vdd}}
vcode3 code3 0 {{vdd}}
vcode4 code4 0 {{vdd}}
vcode5 code5 0 {{vdd}}
xcontrol vdd 0 clk en clear_n range code0 code1 code2 code3 code4 code5
+ prepare run hi b0 b1 b2 b3 b4 b5 controller_cosim

.control
set num_threads=1
tran 1n 4.5u
meas tran prepare_s when v(prepare)=0.6 rise=1
meas tran run_s when v(run)=0.6 rise=1
meas tran cleared_s when v(run)=0.6 fall=1
let code = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/1.2
meas tran code_run find code at=4u
meas tran code_cleared find code at=4.4u
rusage time
.endc
.end
"""


def need(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make build first")
    return path


def simulate(folder, netlist):
    """Compile the wrapper around netlist and run the deck in folder; return the log."""
    print(f"compiling {netlist.name}")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-gno-specify", "-I", str(need(BUILD / "controller_ports.svh").parent),
         "-s", "controller_cosim", "-o", str(folder / "controller.vvp"),
         str(ROOT / "rtl" / "controller_cosim.sv"), str(netlist), *map(str, MODELS)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    need(BUILD / "controller_cosim.spice")
    (folder / "deck.sp").write_text(DECK.format(views=ROOT / "spice" / "controller_cosim.spice"))
    print(f"running ngspice in {folder}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return done.returncode, log


def figures(log):
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", log)}


def test_netlist_wakes_and_clears(tmp_path):
    code, log = simulate(tmp_path, need(BUILD / "controller.v"))
    assert code == 0, log[-2000:]
    assert not re.search(r"(?m)^\s*(FATAL|ERROR|Error)\b", log), log[-2000:]
    values = figures(log)
    print(values)

    # prepare at the second rising edge after EN, run at the fifth
    assert values["prepare_s"] == pytest.approx(2.0e-6, abs=5e-9)
    assert values["run_s"] == pytest.approx(3.5e-6, abs=5e-9)
    assert values["cleared_s"] == pytest.approx(4.201e-6, abs=5e-9)
    assert values["code_run"] == pytest.approx(62, abs=0.01)
    assert values["code_cleared"] == pytest.approx(1, abs=0.01)


def test_unknown_output_stops_the_run(tmp_path):
    need(BUILD / "controller.v")
    print(f"applying {NO_CLEAR.name}")
    broken = tmp_path / "controller_no_clear.v"
    with open(broken, "w") as handle:
        subprocess.run(["sed", "-f", str(NO_CLEAR), str(BUILD / "controller.v")], stdout=handle, check=True)
    text = broken.read_text()
    assert text.startswith("// Deliberate test bug")
    assert text.count("RESET_B(1'b1)") == 1, "the patch no longer matches the netlist"

    code, log = simulate(tmp_path, broken)

    # signoff voids a run whose log has a line that starts with FATAL
    assert re.search(r"(?m)^FATAL: .*controller output unknown after the clear", log), log[-2000:]
