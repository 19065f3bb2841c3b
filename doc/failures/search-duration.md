# Search bench too slow for CI

The previous revision's CI run took 1880 s on 8 cores, over the 30 minutes it is allowed. Most of it went into the 24 searches of the func and trim benches, each a transient of the whole IP with the controller in d_cosim. One search at tt took 9.3 minutes of one core (`signoff sim signoff/frovane.toml func --corner tt -j 1`).

## Cause

Two things made each search longer than it needed to be.

- ngspice lowers trtol from 7 to 1 for the whole circuit whenever an XSPICE device is present (its log says "Reducing trtol to 1 for xspice 'A' devices"). The truncation error estimate then allowed steps seven times smaller than in the other transient benches, which run with the default.
- The deck released reset at 100 ns and raised test_en at 200 ns, and ran to 1.7 us, about 275 ns past the rising edge of done.

## Fix

The search deck now sets `xtrtol=7`, which keeps the default trtol with the d_cosim device present. The 20 ps step limit stays, so every tone period still holds at least 20 points. Reset is released at 50 ns, test_en rises at 100 ns (edge 0 at 125 ns), and the deck stops at 1.4 us, with done on edge 12 at 1.325 us and the output tone read from 1.35 to 1.39 us.

| Search deck at tt, one core | Minutes | Code | Tone gain (dB) | Detector difference at the five strobes (mV) |
|---|---|---|---|---|
| trtol 1, 1.7 us | 9.3 | 6 | 13.035 | -0.522, -1.268, -0.897, -0.697, -0.895 |
| trtol 1, 1.4 us | 7.2 | 6 | 13.035 | -0.525, -1.222, -0.888, -0.697, -0.864 |
| trtol 7, 1.4 us | 4.8 | 6 | 13.002 | -0.581, -1.276, -0.940, -0.418, -0.588 |

The code and the gain hold. The strobe figures move by up to 0.28 mV. They sample the detector outputs at one instant, so we take the change to be the tone's ripple on those outputs seen on another time grid, but this was not checked further. The rows use the comparator's decisions, through the code, and not these figures. The runs were made by `signoff sim signoff/frovane.toml func --corner tt -j 1` on this machine, one for each deck.

## Revision 3

The revision 3 core has more devices in its extraction (the CS pMOS cascodes, the larger coupling capacitors and their wiring), and one search now takes about six minutes on a loaded machine. The CI run of commit 88471ae took 1522 s, and two later runs of the same benches 1614 s and 1501 s (commit 2214d0f) on 8 cores, at or over the 25-minute aim. Giving the flow and model benches a minutes setting, in the hope that the run would start them beside the searches, changed nothing (the flow still started after the searches), so it was taken out again. Not mended yet.
