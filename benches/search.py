"""Decks of the command benches: the test-mode search, then small-signal runs at a fixed code."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# core comes in signoff's netlist, extracted from its layout; the levels above it are ours
LEVELS = ["ip/sense.spice", "ip/frovane.spice"]
VVP = ROOT / "build/rtl/trim_ctrl.vvp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def deck(title, body, levels=LEVELS):
    """A deck of the corner's header, the cells signoff gives, our levels and a body."""
    folder, header, netlist = environment()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / level}"' for level in levels]
    return "\n".join(lines) + "\n" + body


def run(name, text):
    """Run one deck in the run folder and return its output. Any ngspice error stops the bench."""
    folder = environment()[0]
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past 30 minutes") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    problems = [line for line in output.splitlines() if re.search(r"(?i)\berror\b|timestep too small|singular matrix|aborted|mismatched xspice|unable to open|already run", line)
                and not re.search(r"(?i)(strobe|step)\d", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice failed ({(problems or ['exit ' + str(done.returncode)])[0].strip()}); see {folder / (name + '.log')}")
    return output


def figures(output):
    return {name: value for name, value in FIGURE.findall(output)}


def number(values, name, deck_name):
    try:
        value = float(values[name])
    except (KeyError, ValueError):
        raise BenchError(f"{deck_name}: no value of {name}") from None
    if value != value:
        raise BenchError(f"{deck_name}: {name} is not a number")
    return value


def search(test_level=1):
    """The controller's search on the transistors; returns done, fail, code, the output swing and the DAC current at reset."""
    folder = environment()[0]
    link = folder / "trim_ctrl.vvp"
    if not VVP.exists():
        raise BenchError(f"{VVP} is missing; run make first")
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    # ngspice lowers the case of sim_args, so the compiled logic is reached through a link in the run folder.
    cosim = (ROOT / "ip/trim_ctrl_cosim.inc").read_text().replace("$ROOT/build/rtl/trim_ctrl.vvp", "./trim_ctrl.vvp")
    (folder / "trim_ctrl_cosim.inc").write_text(cosim)
    body = (ROOT / "benches/search_body.sp").read_text().replace("{vdd*test_level}", f"{{vdd*{test_level}}}")
    output = run("search", deck("* test-mode search", body))
    values = figures(output)
    result = {key: number(values, f"search_{key}", "search") for key in ("done", "fail", "code", "out_pp")}
    result["dac_ua"] = number(values, "search_dac", "search") * 1e6
    result["strobes"] = {name: value for name, value in values.items() if name.startswith("search_strobe")}
    record = [f"{name} {value}" for name, value in sorted(result["strobes"].items())]
    (folder / "search_steps.txt").write_text("\n".join(record) + "\n" if record else "no strobe was seen\n")
    return result


def dac_current(output, deck_name):
    match = re.search(r"@n\.xdut\.xdac\.xmd\.nsg13_lv_nmos\[ids\]\s*=\s*(\S+)", output)
    if not match:
        raise BenchError(f"{deck_name}: the DAC current at code 8 was not printed")
    return float(match[1]) * 1e6


def code_sources(code):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return "\n".join(f"Vc{bit} code{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(bits))


def small_signal_body(code, control):
    """The IP at a fixed code between a noiseless 50-ohm source and load, for .noise and .ac."""
    return f"""Vdd vdd 0 {{vdd}}
{code_sources(code)}
Vaz az 0 0
Vclk cmp_clk 0 0
Xdut rfin out code0 code1 code2 code3 az cmp_clk cmp vdd 0 frovane
Vsource source 0 dc 0 ac 1
Rs source rfin 50 noisy=0
RL out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def fail(error):
    print(f"bench: {error}", file=sys.stderr)
    sys.exit(1)
