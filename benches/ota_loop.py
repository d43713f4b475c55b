#!/usr/bin/env python3
"""outR loop margin of each MI-OTA, broken in place in the core with its real loads."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.osc import (BenchError, MIDDLE_CODE, environment, header_text, run_deck,  # noqa: E402
                         selection, taps)

# each OTA's instance line in the core, with its outR and fb nets
OTAS = {"ota1": "outr1", "ota2": "outr2", "ota3": "outr3", "ota4": "v1"}


def broken_core(ota, outr):
    # give the OTA its own fb net; everything else stays as drawn
    text = (ROOT / "spice/core.spice").read_text()
    pattern = rf"^(x{ota} (?:\S+ ){{8}}){outr} {outr} "
    text, count = re.subn(pattern, rf"\1fb_break {outr} ", text, flags=re.M)
    if count != 1:
        raise BenchError(f"{ota}: instance line not found in core.spice")
    return text.replace(".subckt core vdd vss vcm por", ".subckt core vdd vss vcm por fb_break")


def margin(env, ota, outr):
    driver = outr if outr == "v1" else f"xcore.{outr}"
    text = f"""* {ota} outR loop, Middlebrook double injection
{header_text(env, env['temp'], env['vdd'])}
.include {env['netlist']}
{broken_core(ota, outr)}
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
ib1 ib1 0 0.5u
ib2 ib2 0 0.5u
ib3 ib3 0 0.5u
ib4 ib4 0 0.5u
ibuf1 ibuf1 0 0.5u
ibuf2 ibuf2 0 0.5u
ibuf3 ibuf3 0 0.5u
icomp icomp 0 0.5u
ipk ipk 0 0.5u
iamp iamp 0 0.5u
vpor por 0 0
vctrl ctrl 0 {{vdd/2 + 0.5}}
{selection(MIDDLE_CODE)}
xcore vdd 0 vcm por fb_break ib1 ib2 ib3 ib4 ctrl {taps('sel')} {taps('selb')} v1 v2 v3 core

* loads of the oscillator nodes: buffers, comparator and peak detector
xbuf1 vdd 0 ibuf1 v1 vout1 outbuf
xbuf2 vdd 0 ibuf2 v2 vout2 outbuf
xbuf3 vdd 0 ibuf3 v3 vout3 outbuf
cout1 vout1 0 2p
cout2 vout2 0 2p
cout3 vout3 0 2p
xcomp vdd 0 icomp v1 vcm ckout comp
xpk vdd 0 ipk iamp v1 v3 vcm vpk vrep peakdet

* break: vinj from the driver to the fed-back input, iinj into the input side
vinj fb_break {driver} dc 0 ac 0
iinj 0 fb_break dc 0 ac 0
.control
set num_threads=1
option gmin=1e-15
alter vinj acmag=1
ac dec 20 1k 1g
let tv = -v({driver})/v(fb_break)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 1g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac ugf when mag=0 fall=last
meas ac phase find ph when mag=0 fall=last
echo "$&ugf $&phase" > {ota}.txt
.endc
.end
"""
    run_deck(env, ota, text, [f"{ota}.txt"])
    ugf, phase = (float(value) for value in (env["run"] / f"{ota}.txt").read_text().split())
    # cph unwraps, so bring the margin back into (-180, 180]
    # the oscillator's own loop adds whole turns below 100 kHz, so wrap the margin
    return ugf, (phase + 360.0) % 360.0 - 180.0


def main():
    env = environment()
    margins = {}
    for ota, outr in OTAS.items():
        ugf, pm = margin(env, ota, outr)
        margins[ota] = pm
        print(f"{ota}: unity gain {ugf / 1e6:.2f} MHz, margin {pm:.1f} deg")
    worst = min(margins, key=margins.get)
    print(f"smallest margin in {worst}")
    print(f"pm_deg = {margins[worst]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"ota_loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
