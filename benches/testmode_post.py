#!/usr/bin/env python3
"""Decode the serial count of the testmode bench and compare it with the measured frequency."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nenquad import measure  # noqa: E402

CLOCK_HZ = 4e6
PERIODS = 8
BITS = 12
NAMES = ["ckout", "tm_clk", "tm_load", "tm_sdo", "tm_flag", "tm_done"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(folder / "testmode.txt", NAMES)
    t = data["time"]
    threshold = data["tm_clk"].max() / 2

    # the count starts at the first oscillator edge after the window is in
    load_falls = measure.crossings(t, data["tm_load"], threshold, "fall")
    if load_falls.size == 0:
        raise ValueError("TM_LOAD never falls")
    armed = load_falls[-1]
    edges = measure.crossings(t, data["ckout"], threshold, "rise")
    if edges.size == 0:
        raise ValueError("CKOUT has no rising edge, so the oscillator or the comparator is not running")

    done_rises = measure.crossings(t, data["tm_done"], threshold, "rise")
    done_rises = done_rises[done_rises > armed]
    if done_rises.size == 0:
        raise ValueError("TM_DONE never rises after the window is loaded")
    finished = done_rises[0]

    # The logic raises TM_DONE a shift-out after the edge that ends its last period, so the
    # periods it counted are the last ones before TM_DONE. Its first edge may cross this
    # threshold a little before TM_LOAD does, when the two coincide, so the window is not
    # taken from TM_LOAD's fall; it must still start within a period of it.
    frequency = measure.frequency_before(t, data["ckout"], threshold, finished, PERIODS)
    first = edges[edges < finished][-PERIODS - 1]
    if abs(first - armed) > 1.0 / frequency:
        raise ValueError(f"the counted periods start {first - armed:g} s from TM_LOAD's fall, "
                         "more than a period")

    count = measure.decode_serial(t, data["tm_clk"], data["tm_sdo"], threshold, BITS,
                                  first="msb", edge="fall", t_stop=finished)
    flag = int(data["tm_flag"][t >= finished][0] > threshold)

    print(f"count = {count}")
    print(f"f_khz = {frequency / 1e3:.4f}")
    print(f"count_error = {count - PERIODS * CLOCK_HZ / frequency:.3f}")
    print(f"flag = {flag}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"testmode_post: {error}")
