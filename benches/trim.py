#!/usr/bin/env python3
"""Latched code against the lowest-noise-figure code at 2.4 GHz, on one mismatch sample."""

import os

import measure
import search


def noise_at(folder, code):
    return measure.measure_noise(folder / f"noise{code}.txt", band=(2.39e9, 2.41e9), points={"nf": 2.4e9})["nf"]


def main():
    try:
        found = search.search()
        print(f"done = {found['done']:g}")
        print(f"fail = {found['fail']:g}")
        # A part that fails its screen is not trimmed, so it has no code error
        if not measure.trimmed(found):
            return

        vdd = float(os.environ["SIGNOFF_VDD"])
        # one deck for every code; codes are changed with alter so the mismatch draw stays the same
        steps = ["op", "print @n.xdut.xdac.xmd.nsg13_lv_nmos[ids]"]
        for code in range(16):
            steps += [f"alter Vc{bit} dc = {((code >> bit) & 1) * vdd}" for bit in range(4)]
            steps += ["noise v(out) Vsource lin 3 2.39g 2.41g", "setplot noise1", f"wrdata noise{code}.txt inoise_spectrum", "destroy all"]
        output = search.run("codes", search.deck("* noise at 2.4 GHz for every code", search.small_signal_body(8, "\n".join(steps))))
        # The search reads the DAC in a transient with the tone on and the codes deck at its operating point, which
        # differ by a few tenths of a percent; another mismatch draw moves the 12-unit base by several percent.
        if abs(search.dac_current(output, "codes") - found["dac_ua"]) > 1e-2 * abs(found["dac_ua"]):
            raise search.BenchError(f"the two decks draw different mismatch: DAC current {found['dac_ua']:.4f} uA against "
                                    f"{search.dac_current(output, 'codes'):.4f} uA at code 8")

        folder = search.environment()[0]
        noise = [noise_at(folder, code) for code in range(16)]
        best = measure.lowest_noise_code(dict(enumerate(noise)))
        latched = int(found["code"])
        print(f"code = {latched}")
        print(f"best_code = {best}")
        print(f"code_err = {abs(latched - best)}")
        print(f"nf_latched_db = {noise[latched]:.4f}")
        print(f"nf_best_db = {noise[best]:.4f}")
        (folder / "nf_by_code.txt").write_text("".join(f"{code} {value:.4f}\n" for code, value in enumerate(noise)))
    except (search.BenchError, measure.MeasureError) as error:
        search.fail(error)


if __name__ == "__main__":
    main()
