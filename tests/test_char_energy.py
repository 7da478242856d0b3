"""A hand calculation of what char/'s delay job measures: energy against C*V^2, delay and slew
against the first-order response.

The job (jobs::delay of char/jobs.tcl, as char/char.tcl runs it, at the kit's 7 slews and 7 loads)
runs on a stand-in cell whose answer is known from a hand calculation (tests/cases/char/standin.spice, with
tests/cases/char/standin_models.spice in place of the kit's models): Q follows D through 5 kOhm into
its load C, charged from VPWR while D is above Q and discharged into VGND while it is below, never
both. So the supply gives exactly C*V^2 when Q rises and nothing when it falls, and the internal
energy that char/ writes must be +1/2 C*V^2 for a rise and -1/2 C*V^2 for a fall: a factor of 2 or
a swapped edge is off by 1/2 C*V^2 or more. Delay and slew are those of R*C driven by the input
ramp, worked out below from the closed-form response. tclsh or ngspice missing makes the test fail.
"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "char" / "standin.spice"
MODELS = ROOT / "tests" / "cases" / "char" / "standin_models.spice"
OHMS, VDD = 5e3, 1.8


def response(t, ramp, tau):
    """Share of the swing at Q, t after a straight input ramp of length ramp starts, through R*C = tau."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - tau / ramp * (math.exp((ramp - t) / tau) - math.exp(-t / tau))


def crossing(share, ramp, tau):
    low, high = 0.0, ramp + 60 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle, ramp, tau) < share else (low, middle)
    return (low + high) / 2


def test_delay_job_against_hand_calculation(tmp_path):
    assert shutil.which("tclsh") and shutil.which("ngspice"), "tclsh and ngspice are needed"
    # The job reads PDK/sky130A/libs.tech/combined/sky130.lib.spice: here, the stand-in's models.
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    shutil.copy(MODELS, combined / "sky130.lib.spice")
    script = tmp_path / "test.tcl"
    script.write_text(f"""
        source {{{ROOT / 'char' / 'jobs.tcl'}}}
        source {{{ROOT / 'char' / 'config.tcl'}}}
        set description {{kind latch data D enable GATE output Q supplies {{VPWR vdd VPB vdd VGND 0 VNB 0}} nodes {{}}}}
        set job [dict create name tt/standin/delay_D kind delay pin D cell standin corner {{name tt process tt vdd {VDD} temp 25}} \\
            netlist {{{STANDIN}}} pdk {{{tmp_path / 'pdk'}}} description $description \\
            ports [config::ports {{{STANDIN}}} standin]]
        set result [jobs::delay $job {{{tmp_path / 'job'}}} D]
        foreach key {{cell_rise cell_fall rise_transition fall_transition rise_power fall_power}} {{
            puts "$key [concat {{*}}[dict get $result $key]]"
        }}
        puts "slews $jobs::SLEWS"
        puts "loads $jobs::LOADS"
    """)
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in run.stdout.strip().split("\n")}
    slews, loads = found.pop("slews"), found.pop("loads")
    assert len(slews) == len(loads) == 7
    for key, values in found.items():
        assert len(values) == 49, key
    for at in range(49):
        slew, load = slews[at // 7], loads[at % 7]
        where = f"at slew {slew:g} s, load {load:g} F"
        half = 0.5 * load * VDD ** 2
        assert found["rise_power"][at] == pytest.approx(half, rel=0.01, abs=1e-19), f"rise energy {where}"
        assert found["fall_power"][at] == pytest.approx(-half, rel=0.01, abs=1e-19), f"fall energy {where}"
        ramp, tau = slew / 0.6, OHMS * load
        delay = crossing(0.5, ramp, tau) - ramp / 2
        slew_out = crossing(0.8, ramp, tau) - crossing(0.2, ramp, tau)
        for key in ("cell_rise", "cell_fall"):
            assert found[key][at] == pytest.approx(delay, rel=0.01, abs=0.1e-12), f"{key} {where}"
        for key in ("rise_transition", "fall_transition"):
            assert found[key][at] == pytest.approx(slew_out, rel=0.01, abs=0.1e-12), f"{key} {where}"
