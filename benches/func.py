#!/usr/bin/env python3
"""Whole IP with its logic in the loop: the search latches a code, the tone is amplified, and .noise runs at that code."""

import argparse

import measure
import search

EMF_PEAK = 0.02


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--test-level", type=float, default=1, help="test_en level in units of vdd (0 holds it low)")
    arguments = parser.parse_args()
    try:
        found = search.search(arguments.test_level)
        for name in ("done", "fail", "code"):
            print(f"{name} = {found[name]:g}")
        for name, value in measure.strobe_figures(found["strobes"], required=found["done"] == 1).items():
            print(f"{name} = {value:.3f}")
        if not measure.trimmed(found):
            return
        print(f"gain_db = {measure.tone_gain_db(found['out_pp'], EMF_PEAK):.4f}")

        code = int(found["code"])
        control = "noise v(out) Vsource dec 100 0.9g 5.5g\nsetplot noise1\nwrdata noise.txt inoise_spectrum"
        search.run("noise", search.deck("* noise at the latched code", search.small_signal_body(code, control)))
        figures = measure.measure_noise(search.environment()[0] / "noise.txt", points={"nf_2g4_db": 2.4e9})
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    except (search.BenchError, measure.MeasureError) as error:
        search.fail(error)


if __name__ == "__main__":
    main()
