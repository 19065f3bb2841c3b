# Tap ratio from AC against the detectors in transient

The y tap was first sized from AC runs, for equal tone amplitude at the two detector inputs at code 8. In the transient search the detector on the dn tap then read about 3.7 % stronger than that, and the search ran to code 15 and set fail. The detectors see the harmonics at y and dn as well as the fundamental, and the dn tap is loaded differently in the two tap_mux phases, which the AC ratio ignores.

Fix: the tap was set from a short transient at a fixed code that reads the detector difference after the auto-zero phase (y tap 4.04 um square, 25 fF). The search at tt then latched a code inside the range with done 1 and fail 0 (code 6 then, code 7 after the y loop's compensation moved the balance slightly).
