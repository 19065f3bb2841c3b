"""Records of the real-number model at every corner: code sweeps, IIP3 over the band and the detector balance."""

import sys
from pathlib import Path

import measure
import model
import search

ROOT = search.ROOT
RECORDS = ROOT / "build" / "model_records"
DOCUMENT = ROOT / "doc" / "model_records.md"
IIP3_TABLE_HZ = (1e9, 1.5e9, 2e9, 2.4e9, 3e9, 3.5e9, 4e9, 4.5e9, 5e9)
GM3_SPAN_BUDGET = 1.8


def bench_figures(corner):
    log = RECORDS / corner / "spec" / "model" / corner / "command.log"
    try:
        text = log.read_text()
    except OSError:
        raise search.BenchError(f"{log} is missing; the model bench did not run at {corner}") from None
    figures = {name: float(value) for name, value in search.figures(text).items()}
    for name in ("gain_err_db", "gm3_span", "transistor_nf_db_code8", "transistor_gain_db_code8"):
        if name not in figures:
            raise search.BenchError(f"{log} holds no {name}")
    return figures


def transistor_balance(corner):
    path = RECORDS / corner / "spec" / "balance" / corner / "balance.txt"
    try:
        vectors = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise search.BenchError(f"{path}: {error}") from None
    codes = measure.scale(vectors, "code")
    ratio = measure.vector(vectors, "ratio", complex_valued=False)
    if [int(code) for code in codes] != list(model.CODES):
        raise search.BenchError(f"{path} does not hold the 16 codes")
    return [float(value) for value in ratio]


def reversals(values):
    return sum(1 for low, high in zip(values, values[1:]) if high < low)


def corner_record(corner):
    folder = RECORDS / corner / "spec" / "model" / corner
    if not (folder / "frovane_params.svh").exists():
        raise search.BenchError(f"no parameter set in {folder}")
    codes, band = model.run_model(folder)
    figures = bench_figures(corner)
    balance = transistor_balance(corner)

    lines = ["code gain_db nf_db balance_db"]
    lines += [f"{code} {codes[code]['gain_db']:.4f} {codes[code]['nf_db']:.4f} {codes[code]['balance_db']:.4f}" for code in model.CODES]
    (RECORDS / f"codes_{corner}.txt").write_text("\n".join(lines) + "\n")
    lines = ["f_hz iip3_dbm"] + [f"{frequency:.4g} {row['iip3_dbm']:.3f}" for frequency, row in sorted(band.items())]
    (RECORDS / f"iip3_{corner}.txt").write_text("\n".join(lines) + "\n")
    return {"codes": codes, "band": band, "figures": figures, "balance": balance}


def code_table(corner, record):
    rows = ["| code | gain (dB) | NF (dB) | balance, model (dB) | balance, transistors (dB) |", "|---|---|---|---|---|"]
    for code in model.CODES:
        row = record["codes"][code]
        rows.append(f"| {code} | {row['gain_db']:.2f} | {row['nf_db']:.2f} | {row['balance_db']:+.2f} | {record['balance'][code]:+.2f} |")
    return rows


def findings(corner, record):
    codes, figures, balance = record["codes"], record["figures"], record["balance"]
    nf = [codes[code]["nf_db"] for code in model.CODES]
    model_balance = [codes[code]["balance_db"] for code in model.CODES]
    lowest = min(model.CODES, key=lambda code: nf[code])
    crossing = next((code for code in model.CODES if model_balance[code] > 0), None)
    notes = [f"The lowest NF is at code {lowest} ({nf[lowest]:.2f} dB), and the model's balance turns positive at "
             + (f"code {crossing}." if crossing is not None else "no code.")]
    worst_balance = max(abs(a - b) for a, b in zip(model_balance, balance))
    notes.append(f"The model's balance is within {worst_balance:.2f} dB of the transistors' at every code, with "
                 f"{reversals(model_balance)} reversals in the model and {reversals(balance)} on the transistors.")
    notes.append(f"At the reset code the model gives NF {codes[model.RESET_CODE]['nf_db']:.2f} dB against "
                 f"{figures['transistor_nf_db_code8']:.2f} dB from .noise on the transistors, and gain within "
                 f"{figures['gain_err_db']:.3f} dB of S21 at codes 0, 8 and 15.")
    if figures["gm3_span"] < GM3_SPAN_BUDGET:
        notes.append(f"gm3 spans only {figures['gm3_span']:.2f}:1 over the 16 codes, short of the trim range of "
                     f"{GM3_SPAN_BUDGET}:1 in the Budgets section of the Frovane architecture.")
    return notes


def write_document(corners, records):
    parts = ["""# Model records

These are the records that CI does not run. They come from the real-number model (model/frovane_model.sv) with the
parameter set that the model bench characterised at each corner on the extracted core, and were all written by
`make model-records` (benches/model_records.py). Every gain, NF, IIP3 and model balance figure below is from the
model. The transistor balance column is the balance bench at the same corner, for comparison. The data for the
datasheet's plots are in build/model_records/ (codes_CORNER.txt, iip3_CORNER.txt).

The model's gain is checked in CI against S21 of the transistors at 2.4 GHz and codes 0, 8 and 15. Its NF is carried
to other codes from the .noise shares at the reset code (the CS stage with gm3, the pair and its boost with the
cancellation error, the shunt noise at x with the input transfer, the rest at y), so only the reset code is a
measured NF. IIP3 combines third-order coefficients from one-tone block runs at 500 MHz, so it does not hold the
stages' memory, and it is checked against no transistor run here.

## Summary

| corner | gain error (dB) | gain at code 8 (dB) | NF at code 8 (dB) | IIP3 at 2.4 GHz (dBm) | gm3 span |
|---|---|---|---|---|---|
"""]
    for corner in corners:
        record = records[corner]
        codes, figures = record["codes"], record["figures"]
        parts.append(f"| {corner} | {figures['gain_err_db']:.3f} | {codes[8]['gain_db']:.2f} | {codes[8]['nf_db']:.2f} | "
                     f"{codes[8]['iip3_dbm']:.2f} | {figures['gm3_span']:.2f} |\n")
    parts.append("\n## IIP3 over the band at the reset code\n\n| f (GHz) | " + " | ".join(corners) + " |\n|---|"
                 + "---|" * len(corners) + "\n")
    for frequency in IIP3_TABLE_HZ:
        cells = []
        for corner in corners:
            band = records[corner]["band"]
            nearest = min(band, key=lambda point: abs(point - frequency))
            cells.append(f"{band[nearest]['iip3_dbm']:.2f}")
        parts.append(f"| {frequency / 1e9:g} | " + " | ".join(cells) + " |\n")
    for corner in corners:
        parts.append(f"\n## {corner}\n\n" + "\n".join(code_table(corner, records[corner])) + "\n\n")
        parts.append(" ".join(findings(corner, records[corner])) + "\n")
    DOCUMENT.write_text("".join(parts))


def main(corners):
    if not corners:
        print("model_records: name the corners", file=sys.stderr)
        return 1
    try:
        records = {corner: corner_record(corner) for corner in corners}
    except (search.BenchError, measure.MeasureError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    write_document(corners, records)
    print(f"wrote {DOCUMENT.relative_to(ROOT)} and the data in {RECORDS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
