#!/usr/bin/env python3
"""Bench step: power-up in both orders, idle current, a 1 uA step and its settling, low range.

Run by signoff as a command bench (signoff/rebrin.toml, bench step) at each corner and mismatch
sample: $SIGNOFF_HEADER and $SIGNOFF_NETLIST hold the corner, the sample and the blocks (nrl_int and
int2 extracted), $SIGNOFF_DIR is the run folder. benches/step_a.sp (the reference present from the
start) and benches/step_b.sp (the reference 20 us after the supply) run in turn, one filter each;
post.step reads both records (step_a.txt, step_b.txt) and prints settle_us, latched, idd_ua,
step_out_ua and idle_out_ua. Exits non-zero when a simulation fails or a figure cannot be read.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decks import command  # noqa: E402
from post import step  # noqa: E402

DECKS = ("step_a", "step_b")


def main():
    return command("step.py", DECKS, step)


if __name__ == "__main__":
    sys.exit(main())
