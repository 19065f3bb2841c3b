Design review
=============

The plan was reviewed against the specification before design work, by working concrete cases through it at the worst corner. Each row below is a case that failed the plan, what was changed, and the run that covers it now. Rows 13 to 15 came from a second reading of the plan and the specification, and row 16 from a change of the plan in the first circuit. Rows 17 to 21 are the second review's findings, and rows 22 to 24 came from the revised circuit. The figures in rows 1 to 16 are those of the first circuit and those in rows 17 to 26 of revision 2. Its drain resistors (row 3 and 5) are now 810 ohm, and its pair bias (row 2) was replaced as row 22 describes. Row 25 is a cause from the plan's revision table, and row 26 came from the model's block runs. Rows 27 to 35 are the causes of the plan's third revision and the third review's findings 3.1 to 3.5, with this revision's figures, and row 36 came from its trim run. Where a run is named, its figures are in `Records of this revision`_.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Feedforward and combiner inverters biased by VGS,n + VSG,p = vdd run from 50 uA at ss_cold to 4 mA at ff_cold, so the cancelling code leaves the DAC range at both ends.
     - blocks function, trim, nf
     - No stage is biased from the supply. nMOS gates take constant-gm mirror voltages (bff, bcomb, bcs), and the pMOS gates of the feedforward inverter and of the combiner and CS stage are set by resistive or amplified DC feedback.
     - func and trim at ss_cold and ff_cold
   * - 2
     - The common-gate pair has no DC path at x but through itself. With the gates on the rails it sits 60 mV below threshold at ss_cold and S11 falls to about -1 dB.
     - blocks s11, gain, nf at ss_cold
     - A replica stack in the bias cell (diode nMOS over diode pMOS with tied sources, fed by 19 uA of constant-gm current) sets bcgn and bcgp. The nMOS of the pair and its replica use L = 0.25 um, whose lower threshold frees about 90 mV of the stack at ss_cold.
     - sparam at ss_cold, and the operating point recorded below
   * - 3
     - The constant-gm current rises with temperature and RD tracks the bias resistor, so an RD sized at ss_cold puts both common-gate devices in triode at ss_hot.
     - blocks s11, gain, nf at ss_hot
     - RD is 500 ohm with 0.16 mA at tt. The drops stay under 0.1 V at every corner (dn at 1.01 V and dp at 68 mV at ss_hot, bench sparam).
     - sparam and func at ss_hot
   * - 4
     - With RD near 1 kohm two -30 dBm tones put 0.2 V on dn, beyond the devices' VDS margin at ss_cold, and IIP3 falls near -24 dBm.
     - blocks iip3 at ss_cold
     - RD of 500 ohm, drain gain under 5.
     - iip3 at every corner
   * - 5
     - RD of 1 kohm with 40 to 55 fF on the drains puts the drain poles at 3 to 4 GHz and NF at ss_hot near 5.6 dB at 5 GHz.
     - blocks nf at 5 GHz
     - RD of 500 ohm. The drain node still carries about 65 fF (the combiner gate through its coupling capacitor, the tap and the pair's own drain), so its pole sits near 5.7 GHz, not at 10 GHz as planned. This stays open with the gain and nf rows.
     - sparam gain at 5 GHz, func nf_max_db
   * - 6
     - A weak-inversion combiner has an input IP3 near 80 mV, which puts IIP3 near -29 dBm at ss_cold.
     - blocks iip3
     - The combiner nMOS runs at 2 mA in strong inversion from the bcomb mirror.
     - iip3 at every corner
   * - 7
     - The lowest-NF code is not the cancelling code, and with the planned noise split NF fell across the whole DAC range.
     - blocks trim
     - Kept as a finding of this revision too: NF at 2.4 GHz falls monotonically over the 16 codes at tt, so the lowest-NF code is 15 and the DAC range does not contain a minimum. Open with the trim row.
     - trim at every corner with mismatch; NF against code recorded below
   * - 8
     - The search returns the floor of the balance, so a balance placed exactly on the lowest-NF code gives one code low for any negative offset.
     - costs margin
     - The tap ratio is to place the balance half a code above the lowest-NF code. With the lowest-NF code at the top of the range this placement is not possible in this revision (row 7).
     - trim with mismatch
   * - 9
     - One code moves the detector input by about 1.5 mV, below the 5.5 mV sigma of the detector pair and comparator offset.
     - blocks trim
     - An auto-zero phase: tap_mux puts both detectors on the y tap while the comparator, four auto-zeroed preamplifier stages ahead of a StrongARM latch, stores their difference and its own offsets.
     - trim with five mismatch samples at every corner
   * - 10
     - A bench that reads the code after a search that never finished, or a measure that failed and kept an old value, could pass nf and trim with no search at all. Equal mismatch in the trim command's two decks was assumed.
     - blocks honesty of nf, trim
     - func and trim print done and fail, and func prints its figures only when done is 1 and fail is 0. Both trim decks print the DAC current at code 8, and the command fails if they differ by more than 1 %.
     - func and trim; the run with test_en held low, below
   * - 11
     - Five decisions in 0.8 us leave half a cycle to settle a four-code step, so a balance at 4.2 latches 3.
     - costs margin
     - Two cycles a decision, with the strobe 100 ns after the code moves. The detector RC is 15 to 21 ns and the CS bias filter about 5 ns.
     - func search at tt, with the detector difference at each strobe, below
   * - 12
     - Faults rerunning their rows at every corner pushed CI to 69 minutes on two cores.
     - costs margin
     - One search at each corner serves the function and noise rows (bench func). Faults are to sit on short rows.
     - the duration printed at the end of .ci/run
   * - 13
     - The noise figure had no reference temperature. With the source resistor at the circuit temperature, a bench that prints 5.0 dB at ss_hot (378 K) hides 5.8 dB against a 290 K source.
     - blocks nf at ss_hot
     - The source and load resistors of every noise deck are noiseless, and NF = 1 + inoise^2 / (4 k 290 K Rs) at every corner, from the input-referred noise of the amplifier alone.
     - tests/test_measure.py (a noisy 50 ohm resistor at 105 C reads 3.62 dB); func nf at ss_hot
   * - 14
     - g(y) was taken as constant over the code. The CS and combiner devices' output conductance follows their current, so v(y)/v(dn) can fall as the code rises and the search runs to an end code.
     - blocks trim
     - The case held. A fixed 210 ohm load at y and an amplified DC loop that holds y at half the supply (so the CS devices keep their VDS) make the tone at the y-tap detector rise against the dn-tap detector at every code step at tt, ss_cold and ff_cold, but only by 0.3 to 1.2 dB over the range. Without the loop it rose and then fell between codes. At ss_hot it still falls at two steps.
     - bench balance, row balance_monotonic (open at ss_hot)
   * - 15
     - Reading the result by scan shifted zeros through the live register, so the amplifier was left at code 0 after a read.
     - blocks trim in production
     - The scan chain is a shadow copy of {done, fail, code}. Shifting never touches the live bits, and a separate scan_load copies the shadow into them.
     - tests/logic/frovane_logic_tb.sv, bench logic (a read with scan_in low leaves code, done and fail unchanged)
   * - 16
     - This revision replaces the combiner's resistive DC loop with an amplified one (a five-transistor amplifier from bcomb comparing y with half the supply and driving fb), because y otherwise fell from 0.57 to 0.41 V across the codes. The new loop had 50 degrees of phase margin at tt, from a second pole of the 10 kohm gate resistors and the RF coupling capacitors on the pMOS gates.
     - blocks loop_margin
     - 5 kohm gate resistors and 15 pF on fb. The loop is broken for the stab bench at the amplifier's input gate, which draws no current, so the operating point stays closed.
     - bench stab, row loop_margin, at every corner
   * - 17
     - The balance moves only through (1+u)·abs(Z(y)). A 1.37:1 span of gm3 is worth about 1.4 dB over the 16 codes, and the CS output conductance rising with the code takes most of it back, so the balance can end flat or reversed (second review, finding 2.1).
     - blocks trim
     - The DAC multiplies its current by a constant ratio a code (r = 1.075, 2.8:1 over the range, about 1.8:1 in gm3 at tt), and a fixed rppd load of about 300 ohm sits at y. The least step per code is a project row beside balance_monotonic. It is still missed: the tone at the y tap rises by 1.9 dB over the range at tt but flattens at the top codes, where the CS devices approach velocity saturation.
     - bench balance, rows balance_monotonic and balance_step, at every corner
   * - 18
     - The balance follows the pair's input conductance, cancellation follows Rs. A weak-inversion pair fed from a strong-inversion constant-gm current moves Gin by about 12 % each way over temperature (second review, finding 2.2).
     - blocks trim at the temperature corners
     - The pair now runs in moderate inversion on its own DC sources, where a PTAT current would move its gm by about 6 % each way. Its current comes from a constant-gm cell built from fingers of the pair's nMOS, which holds the pair's gm within +3.3 and -2.2 % over temperature at tt. The measured Gin still misses the plan's 20 mS within 5 % (doc/failures/pair-bias-temperature.md).
     - bench oppoint (gin_ms) and sparam S11 at every corner
   * - 19
     - With the plan's noise shares, the lowest-NF point u* lies far outside any affordable DAC range, so the lowest-NF code is 15 and a passing part would have to latch 14 (second review, finding 2.3).
     - blocks trim by construction, if the shares hold
     - Decided by measurement. make cs-sweep scales the CS stage at tt, fits a, b and c and writes doc/cs_sweep.md. NF against code is printed by bench trim at every corner, and the attempts are recorded in doc/failures/trim-sensitivity.md.
     - make cs-sweep (outside CI), bench trim
   * - 20
     - With the y DC loop driving the CS pMOS, half of every code step waits for the loop, and a four-code step leaves about one code unsettled at the strobe (second review, finding 2.4).
     - blocks trim
     - The DAC feeds both CS devices (the pMOS through one CS nMOS finger into its diode), and the loop drives its own pMOS at y. A code step now moves the combiner currents by at most 0.55 % and y by at most 11 mV over the whole range.
     - bench oppoint, row code_isolation; func prints the detector difference at each strobe
   * - 21
     - The drain budget lets the common-gate path lag about 27 degrees at 5 GHz, and the combiner device's own gate sets a floor on RD·C (second review, finding 2.5).
     - costs margin
     - Not met. At tt on the schematic, dn lags x by 67 degrees and dp by 75 degrees at 5 GHz (RD 810 ohm with about 42 fF, plus the boost's own 33 degree lag), against the 25 degree path-phase budget. It stays open with the gain and nf rows (doc/failures/gain-rolloff.md).
     - sparam gain at 5 GHz, func nf_max_db
   * - 22
     - The common-gate pair sharing its source x needs VGS,n + VSG,p of 1.1 to 1.3 V at 0.2 mA at ss_cold (a stack sweep on the schematic), more than the 1.08 V supply. This is a change to the plan's cell table, where the pair shares x.
     - blocks s11, gain, nf at ss_cold
     - Each device of the pair has its own DC source, the nMOS through 1 kohm to vss and the pMOS through 1 kohm from vdd onto xp, and 5.4 pF joins x and xp at RF. The pair now runs at 73 % of its tt current at ss_cold.
     - bench oppoint (pair_n_ua, pair_p_ua) and sparam S11 at every corner
   * - 23
     - The CS pMOS at up to 130 uA/um needed nearly the whole supply at ss_hot, so its mirror and the cascode bias fell out of saturation, the two CS currents differed by up to 0.64 mA and the y DC loop sat at its limits at three corners.
     - blocks loop_margin, code_isolation
     - The pMOS side copies bcsn through one CS nMOS finger, the CS pMOS has twice the width, the cascodes match the CS nMOS, the fixed load sits y below half the supply and the loop pMOS covers 0.05 to 0.55 mA (doc/failures/cs-mirror-headroom.md).
     - bench stab at every corner, bench oppoint
   * - 24
     - The extracted core held every transistor finger as its own device, and the search ran too long for CI. It also changes the RF model's gate capacitance and resistance.
     - costs CI time
     - make layout merges the parallel fingers of Magic's netlist back into devices of at most 12 fingers. The benches simulate that netlist, with all of Magic's capacitance (doc/failures/extracted-fingers.md).
     - tests/test_merge_fingers.py; every bench on the extracted core
   * - 25
     - The first circuit had wn·RDn = 5.8 and wp·RDp = 2.0 against gm3·Rs = 1.8, so no code cancelled either device of the pair (the plan's revision table).
     - blocks nf, trim
     - Both combiner devices take their own mirrors, and the pMOS/nMOS widths set wn·RDn = wp·RDp. The two products now agree within 0.8 % at tt and ss_hot but differ by 9.3 % at ss_cold and 7.1 % at ff_cold, because the nMOS and pMOS gm ratio moves with process and temperature while both mirrors carry a fixed current. The weights row stays open.
     - bench oppoint, row weights, at every corner
   * - 26
     - The model's block runs read gm3 over 1.78:1 from code 0 to code 15 at tt and 1.63:1 at ss_hot, short of the plan's trim range of 1.8:1, while the DAC current spans 2.8:1. The CS devices run near strong inversion, where gm3 grows with the square root of the current.
     - narrows trim
     - None in this revision. The search's trouble is elsewhere, since NF at 2.4 GHz falls to the top of the range (code 15 in the model at every corner, and code 13 to 15 in every trimmed sample of bench trim; row 7 and doc/failures/trim-sensitivity.md), and a wider DAC would move the balanced code without reaching a minimum. The span is recorded at every corner.
     - bench model (gm3_span), doc/model_records.md
   * - 27
     - The CS gates sat behind 1 pF, so they saw 0.80 (nMOS) and 0.59 to 0.89 (pMOS) of v(x), the CS stage delivered 71 to 79 % of its operating-point gm3 from x, and its noise counted 1.6 to 2 times (plan, Revision 3).
     - costs gain and nf
     - 4 pF coupling with each capacitor's bottom plate on the gate, and a cascode on the CS pMOS as on the nMOS. The gates now see 0.88 to 0.96 of v(x) from 1 to 5 GHz and the stage delivers 89 to 95 % of its gm3 from x at every corner. Only the pMOS at 1 GHz stays under 0.9 (0.876 at ff_cold, 0.897 at tt), from its 0.4 pF of gate against 4 pF.
     - make node-record (v(ng)/v(x), v(pg)/v(x) and gm3 from x at 1, 2.4 and 5 GHz, every corner)
   * - 28
     - Above about 1.4 GHz the gain at y is gm_eff/(ω·C(y)), and C(y) was 410 to 520 fF (plan, Revision 3).
     - blocks gain at 5 GHz
     - The CS pMOS hides behind its cascode, the nMOS cascode is half the CS width, and the combiner pMOS runs denser. C(y) at the reset code is 331 to 355 fF at 2.4 GHz on the extracted core, split by device in the node record, and y stays within 10 mV of half the supply. The gain row is still missed (doc/failures/gain-rolloff.md, Revision 3, with the bound at ss_cold).
     - make node-record (C(y) by device, schematic and extracted); bench oppoint, row y_level
   * - 29
     - IIP3 falls dB for dB with the gain at 2.4 GHz, and the follower's sink had about 0.1 V of room at ss_cold (third review, finding 3.1).
     - blocks iip3, a row already met
     - S21 at 2.4 GHz is 13.1 to 16.3 dB on the schematic at the reset code, under the 16.5 dB line, and the y load was lowered rather than raised. IIP3 is -7.7, -5.7, -8.7 and -7.2 dBm at tt, ss_cold, ss_hot and ff_cold. The follower keeps its body on its source. The sink keeps 171 mV at ss_cold and 36 mV at ss_hot, short of 0.2 V; a narrower follower that gained 0.2 dB took the rest of it, so it was not kept.
     - bench iip3 at every corner; make node-record (stack margins)
   * - 30
     - x's real part was 39 ohm at 5 GHz, which cost about 1.7 dB of S21 (plan, Revision 3).
     - costs gain
     - Not met as the plan states it. The larger CS coupling raised C(x) to 0.59 to 0.73 pF (under the 1.0 pF line), and x presents 1/Re Y(x) of 72.5 ohm at 1 GHz and 55.8 ohm at 5 GHz at tt. Re-tuning the pi over 1.2 to 1.7 nH and 0.1 to 0.4 pF moved S21 at 5 GHz by at most 0.1 dB, so it was kept. S11 is -12.0 dB at tt and -9.7 dB at worst.
     - make node-record (Z(x) and C(x) at every corner); bench sparam, row s11
   * - 31
     - The feedforward and the combiner took their currents from a constant-gm cell of L = 1 um devices, so the boost, Gin and the weights drift with process and temperature (third review, finding 3.3).
     - costs s11 margin, blocks weights
     - Tried and taken out: beta multipliers of the feedforward's and the combiner's own fingers held neither Gin within 5 % nor the weights within 5 % at every corner, and both made the DC operating point fail at ss_cold (doc/failures/bias-references.md). Both are mirrors again. The feedforward now runs at 1.0 mA with an rppd-dominated load, and its nMOS keeps 230 mV above VDSsat at ss_hot, where it was in triode. The weights row stays open at ss_cold, ss_hot and ff_cold.
     - bench oppoint (wn_rdn, wp_rdp, gin_ms), row weights, at every corner
   * - 32
     - The cascoded CS stack does not fit 1.08 V at ss_hot with gm held, and the feedforward nMOS was in triode there (third review, finding 3.2).
     - blocks gain at ss_hot
     - Not met at ss_hot. The operating-point record prints VDS - VDSsat of every RF device at codes 0, 8 and 15 at ss_hot and ss_cold. Every device keeps 39 mV or more at ss_cold and the cascode gates stay inside the rails, but at ss_hot the CS pMOS keeps 15, 24 and -2 mV (doc/failures/cs-stack-ss-hot.md).
     - make node-record (stack margins)
   * - 33
     - The power budget allowed 26 mW at the reset code, and revision 2 drew 17.2 mW (plan, Revision 3).
     - none
     - 15.2 mW at tt at the reset code. The extra current went nowhere useful: more CS current raised the tilt at ff_cold to the 16.5 dB line before it bought S21 at 5 GHz at the slow corners.
     - bench power
   * - 34
     - The balance follows on-chip rppd ratios and the lowest-NF code follows the external 50 ohm, so the rppd spread alone uses up the trim row's window (third review, finding 3.4).
     - blocks trim by construction
     - The lock carries the trim row as out of reach, with its three attempts. The taps were re-scaled so that the detectors balance near cancellation, the balance rises at every code step at every corner, and the search ends with done 1 and fail 0 at every corner. The trim bench still prints the distance and NF against code (doc/failures/trim-sensitivity.md).
     - bench trim with its samples; bench balance, rows balance_monotonic and balance_step; bench func
   * - 35
     - A 10 % step over 16 codes at fixed width puts the top code's CS current at 1.95 to 3.8 times the reset code's (third review, finding 3.5).
     - none, since the trim row is out of reach
     - The DAC keeps its constant ratio of 1.075 a code. With one CS finger per mirror unit (1:32) gm3 now spans 1.99:1 at tt, and its least step is 3.9 % at tt and 2.6 % at ss_hot, which settles row 26.
     - bench model (gm3_span, row gm3_steps)
   * - 36
     - With mismatch the detector outputs differ by up to about 80 mV before auto-zero, and the comparator's first coupling capacitors (300 fF behind about 120 kohm) did not settle within the two auto-zero cycles, so the latched code moved by up to six codes with the detectors' offset and 9 of 20 trim samples ended with fail set (found in this revision's CI run).
     - blocks the screen at every corner
     - 100 fF on the first stage. The searches now latch one code above each sample's AC balance, and the samples that still fail sit at the top of the range at the slow corners, where the amplifier's own mismatch moves the balance past code 15 (doc/failures/search-mismatch.md).
     - bench trim with its samples at every corner
   * - 37
     - The detectors' device noise is larger than the change of their difference from one code to the next, and the transient search leaves it out.
     - blocks repeatable trim
     - None; stated in the datasheet's Operating limits.
     - no bench

Records of this revision
------------------------

The benches simulate the extracted core (Magic's netlist with its fingers merged) and the schematic of every other cell. The figures below come from single bench runs (`signoff sim signoff/frovane.toml BENCH --corner CORNER`) unless another run is named.

NF against code (rows 7, 19 and 34)
   From bench trim in the CI run of revision 3 (commit 88471ae), tt sample 1, extracted core. NF at 2.4 GHz falls from 5.59 dB at code 0 to 4.63 dB at code 15, by 0.04 to 0.09 dB a code, so the lowest-NF code is 15, as it is in every trimmed sample at every corner (build/signoff/frovane/spec/trim/\*/nf_by_code.txt).

Common-gate pair at ss_cold (rows 2 and 22)
   From bench oppoint. The pair's nMOS carries 158 uA and its pMOS 152 uA at ss_cold, against 216 and 221 uA at tt, which is 73 % and 69 %.

Search with test_en held low (row 10)
   From benches/func.py --test-level 0 at tt on the first circuit, run by hand in a folder prepared as signoff prepares one. The controller came out of reset and never started: the bench printed done 0, fail 0 and code 8 (the reset code) and no gain or noise figure, and exited 0. It was not repeated on this revision.

Detector difference at each strobe (rows 11 and 20)
   From bench func at tt in the CI run of revision 3 (commit 88471ae). The controller latched code 7 with done 1 and fail 0, and the detector difference (dn detector less y detector) at the five strobes was -0.591, -1.404, -1.079, -0.597 and -0.577 mV. The tone gain at that code was 14.3 dB.
