# Crossings of the corners

The sign-off run covers tt, ss_cold, ss_hot and ff_cold. The specification's ranges also allow the crossings below, so the shortest bench of each block ran there once, outside CI, with `make crossings` (signoff/crossings.toml adds the two passive corners, and the supply and temperature crossings are given with --at). Every figure is from that run of revision 3, on the extracted core. The benches were sparam, stab, startup, oppoint and balance. The search and trim benches did not run at the crossings.

| Figure | ss, 1.32 V, -40 C | ff, 1.08 V, 105 C | ss, -40 C, 1.08 V, bcs passives | ff, -40 C, 1.32 V, wcs passives | Limit |
|---|---|---|---|---|---|
| S21 least over 1 to 5 GHz (dB) | 7.74 | 6.79 | 6.18 | 9.02 | at least 10 |
| S11 greatest (dB) | -11.3 | -12.8 | -11.3 | -12.5 | at most -7 |
| mu least | 1.14 | 1.11 | 1.11 | 1.12 | at least 1 |
| Start-up (ns) | 848 | 499 | 250 | 929 | at most 1000 |
| Loop phase margin (deg) | 89.5 | 103.0 | 89.9 | 105.8 | at least 60 |
| Balance reversals | 0 | 1 | 0 | 0 | at most 0 |
| Balance span over the codes (dB) | 4.09 | 1.66 | 3.96 | 3.75 | |
| Least balance step (dB) | 0.247 | -0.021 | 0.217 | 0.227 | at least 0.1 |
| wn·RDn against wp·RDp (%) | 0.8 | 1.5 | 7.2 | 10.6 | at most 5 |
| y against half the supply (mV) | 2.4 | 10.3 | -2.9 | 11.2 | within 25 |
| Combiner current change over the codes (%) | 0.15 | 0.60 | 0.24 | 0.28 | at most 2 |

Every block works at the crossings. Gain and the weights miss there as they do at the four sign-off corners (signoff/pending).

The case that revision 2 left open, ff with 1.08 V and 105 C, is better but not mended. The balance now spans 1.66 dB over the codes (0.006 dB before), but it flattens above code 12 and falls by 0.021 dB on the top step, where the CS pMOS leaves saturation (VDS 271 mV against VDSsat 290 mV at code 15, schematic). The crossing of the balance lies near code 9 there, so the search can still place the trim, but the top codes do not move the balance. It stays listed on signoff/pending as crossing_ff_low_supply_hot. Start-up takes 929 ns at ff with wcs passives and 848 ns at ss with 1.32 V at -40 C, within the 1000 ns limit but with little margin.
