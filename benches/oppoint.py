"""Operating-point records of the schematic core: the cancellation weights at the reset code and the currents at codes 0 and 15."""

# The extracted core is flat, so its devices can't be probed by name. Its wiring adds
# capacitance only and leaves the DC operating point as in the schematic, so these
# records run on the schematic core while every other bench runs on the extracted one.

import measure
import search

LEVELS = ["ip/core.spice"] + search.LEVELS


def body(name):
    return (search.ROOT / "benches" / f"{name}_body.sp").read_text()


def main():
    folder = search.environment()[0]
    try:
        search.run("weights", search.deck("* cancellation weights", body("weights"), LEVELS))
        figures = measure.measure_weights(folder / "weights.txt")
        search.run("codes", search.deck("* currents at codes 0 and 15", body("codes"), LEVELS))
        figures.update(measure.measure_codes(folder / "codes.txt"))
        measure.check_finite(figures)
    except (search.BenchError, measure.MeasureError) as error:
        search.fail(error)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
