# Crossings of the corners

The sign-off run covers tt, ss_cold, ss_hot and ff_cold. The specification's ranges also allow the crossings below, so the shortest bench of each block ran there once, outside CI, with `make crossings` (signoff/crossings.toml adds the two passive corners, and the supply and temperature crossings are given with --at). Every figure is from that run of this revision, on the extracted core. The benches were sparam, stab, startup, oppoint and balance. The search and trim benches did not run at the crossings.

| Figure | ss, 1.32 V, -40 C | ff, 1.08 V, 105 C | ss, -40 C, 1.08 V, bcs passives | ff, -40 C, 1.32 V, wcs passives | Limit |
|---|---|---|---|---|---|
| S21 least over 1 to 5 GHz (dB) | 7.53 | 6.31 | 5.93 | 8.40 | at least 10 |
| S11 greatest (dB) | -16.0 | -14.1 | -14.3 | -17.5 | at most -7 |
| mu least | 1.14 | 1.11 | 1.11 | 1.12 | at least 1 |
| Start-up (ns) | 820 | 487 | 244 | 900 | at most 1000 |
| Loop phase margin (deg) | 90.8 | 97.4 | 90.7 | 103.9 | at least 60 |
| Balance reversals | 0 | 7 | 0 | 0 | at most 0 |
| Balance span over the codes (dB) | 2.42 | 0.006 | 2.35 | 1.93 | |
| Least balance step (dB) | 0.127 | -0.146 | 0.083 | 0.076 | at least 0.1 |
| wn·RDn against wp·RDp (%) | 0.9 | 8.9 | 8.3 | 7.7 | at most 5 |
| y against half the supply (mV) | 3.5 | 1.5 | -2.4 | 10.6 | within 25 |
| Combiner current change over the codes (%) | 0.30 | 0.55 | 0.29 | 0.95 | at most 2 |

Every block works at the crossings. Gain, the least balance step and the weights miss there as they do at the four sign-off corners (signoff/pending).

One case is new. At ff with 1.08 V and 105 C the detector balance hardly moves with the code (0.006 dB over the 16 codes, with 7 reversals), so the search cannot place the trim there. It is listed on signoff/pending as crossing_ff_low_supply_hot. Start-up takes 900 ns at ff with wcs passives and 820 ns at ss with 1.32 V at -40 C, within the 1000 ns limit but with little margin.
