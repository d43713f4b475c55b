"""The co-simulated test-mode logic in a deck of nenquad.decks, and the scan of ngspice logs."""

import shutil

import numpy as np
import pytest

from nenquad import decks, measure

CLOCK = 250e-9
OSC = 2e-6
# eight oscillator periods of the 4 MHz clock
COUNT = round(8 * OSC / CLOCK)


def logic_deck():
    # reset, then osc at 500 kHz and the clock running; no window is loaded, so the logic
    # counts straight after reset and shifts the count out on sdo
    return f"""* test-mode logic alone
.param vdd=1.8
{decks.level_body("rtl/testmode_cosim.spice")}
vdd vdd 0 1.8
vrst rst_n 0 pwl(0 1.8 0.2u 1.8 0.21u 0 0.5u 0 0.51u 1.8)
vclk clk 0 pulse(0 1.8 1u 2n 2n 123n {CLOCK:g})
vosc osc 0 pulse(0 1.8 1.3u 2n 2n 1u {OSC:g})
vload load 0 0
vsdi sdi 0 0
xtm vdd 0 clk rst_n osc load sdi sdo flag done testmode_cosim
.control
set num_threads=1
tran 10n 26u
set numdgt=15
wrdata logic.txt v(clk) v(sdo) v(flag) v(done)
.endc
.end
"""


def test_logic_loads_and_counts_under_a_folder_with_capitals(tmp_path):
    # the deck names the program by a link in the run folder, which must work where that folder's
    # own path has capitals, as a clean clone's can
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert decks.PROGRAM.is_file(), "make cosim has not built the logic"
    run = tmp_path / "RunFolder"
    run.mkdir()
    decks.run_deck({"run": run}, "logic", logic_deck(), ["logic.txt"])
    data = measure.read_wrdata(run / "logic.txt", ["clk", "sdo", "flag", "done"])
    t = data["time"]
    done = measure.crossings(t, data["done"], 0.9, "rise")
    assert done.size == 1, "done never rose, so the logic did not run"
    count = measure.decode_serial(t, data["clk"], data["sdo"], 0.9, 12, first="msb", edge="fall",
                                  t_stop=done[0])
    assert abs(count - COUNT) <= 1, count
    assert np.all(data["flag"][t > done[0]] < 0.1)


def test_program_named_in_lowercase():
    # the clone may lie under capitals that ngspice would fold; the run folder's link may not
    lines = [line for line in decks.level_body("rtl/testmode_cosim.spice").splitlines()
             if line.startswith(".model") and "d_cosim" in line]
    assert len(lines) == 1 and lines[0] == lines[0].lower(), lines


@pytest.mark.parametrize("line", [
    "Instance: a.xtop.xtm.acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.",
    "/tmp/run/upcase/testmode.vvp: Unable to open input file.",
    "Icarus shim failed in function pthread_create: Resource temporarily unavailable.",
    "Error: no such vector v(vout1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05",
])
def test_log_faults_found(line):
    assert decks.log_faults(f"Circuit: * deck\n{line}\ndone\n") == [line]


def test_clean_log_has_no_faults():
    body = ("Warning: xtop.xcore.xj4.xdr: IKR too small - model effect disabled!\n"
            "Using KLU as Direct Linear Solver\nNo. of Data Rows : 109\ndone\n")
    assert decks.log_faults(body) == []
