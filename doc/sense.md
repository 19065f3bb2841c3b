# Sense block

The sense block compares the 2.4 GHz envelope at the CG drain dn with the envelope at the combiner output y, and tells the trim controller which one is stronger after scaling by the tap gains. Two MIM taps pick up the tones. A selector puts detector A on either tap, detector B always listens to the y tap, and a clocked comparator with auto-zero decides between the two detector outputs.

## Taps and selector

The dn tap is 22 fF and the y tap is 15 fF. Both tap nodes are held at 0 V by 40 kohm rppd resistors, which lose under 0.1 % of the tone at 2.4 GHz. At 0 V the selector's nMOS switches get the whole supply as gate drive at every corner, and pMOS halves would only add capacitance. The y tap adds about 12 fF to y.

The y tap places the balance k(dn)·|v(dn)| = k(y)·|v(y)| near code 6 at tt, 11.5 at ss_cold, 10 at ss_hot and 3 at ff_cold (bench balance of revision 3, where the tone ratio at the detector inputs crosses 0 dB). Two details keep the ratio steady over the corners.

- The y tap node carries a fixed 20 fF MIM inside tap_mux. MIM then makes up the same share of the capacitance on both tap nodes, and the ratio holds when the MIM corner moves against the MOS and resistor parasitics. Without it the balance moved by 4 % between cap_bcs and cap_wcs.
- While detector A listens to the dn tap, a switch puts a 6 fF stand-in for its input on the y tap. The y tone at detector B is then within 1 % of its level during auto-zero, and gain mismatch between the detectors cannot turn the change of phase into an offset.

## Detector

Each detector is a source-coupled nMOS pair (4 um by 0.13 um, weak inversion at 5 uA a side) with a 10 uA tail mirrored from bdet and a 400 fF capacitor on the common source. The tone reaches one gate through a 40 fF coupling capacitor, and the other gate stays quiet. Because the tail fixes the total current, the rectified current moves from the quiet side to the tone side, and its size depends on the tail current and the tone but not on the pair's threshold mismatch to first order. Both gates are biased through a replica that runs at the pair's current density 0.2 V above ground, which leaves the tail its headroom at every corner.

The tone side drains into 120 kohm and 140 fF. A pMOS source from bdet supplies half of its current. The resistor drop is 0.25 V at tt, and the gain is twice that of a plain resistor load with the same drop. The output time constant is 15 to 21 ns over the corners, and a step has settled to under 1 % of its size 95 ns later. A stronger tone pulls the output down.

## Comparator and auto-zero

The comparator has four resistively loaded nMOS stages in front of a StrongARM latch. Each stage has 100 fF coupling capacitors at its inputs and a gain of about 5. The first stage's capacitors charge from the detector outputs, which sit behind about 120 kohm, so they are kept small enough to settle within the two auto-zero cycles. With 300 fF there, the stored difference fell short of the detectors' mismatch offset (up to about 80 mV) by a few percent, and the latched code moved by up to six codes with it (doc/failures/search-mismatch.md). While az is high, detector A sits on the y tap with detector B, and each preamplifier input device is closed into a diode by a pMOS switch. The first stage's capacitors then hold the difference of the two detector outputs plus the stage's own offset. Each later stage stores the output of the one before it in the same phase. Stage residues cancel down the chain, and what remains at the input is the last stage's offset divided by about 50 and the latch offset divided by about 270. Half-size dummy switches take back the channel charge when az falls, and the first stage uses the smallest switches because its charge mismatch reaches the input undivided.

When az falls, detector A moves to the dn tap and the first stage sees only the change of the detector difference since auto-zero. q reads 1 when the y envelope times its tap gain exceeds the dn envelope times its tap gain. The latch regenerates on the rising edge of clk, q settles within 1 ns at every corner, and an SR latch holds it until the next rising edge. Its inputs are buffered by equal inverters, because loading the latch outputs with the SR gates directly made the latch favour its previous decision. az forces q low.

The comparator takes the tails of its preamplifier from bdet. It therefore has a bdet port, which the cell table in Frovane architecture (section Cells) does not list.

## Ports

| Cell | Ports | Supply current at tt |
|---|---|---|
| tap_mux | a b az out vdd vss | leakage only |
| detector | in out bdet vdd vss | 16.9 uA |
| comparator | inp inn clk az q bdet vdd vss | 20 uA static, 0.5 uA more at 10 MHz |
| sense | dn y az clk q bdet vdd vss | 54 uA |

In sense, detector A's output goes to inp and detector B's output to inn. The detector outputs sit at 0.96 V at tt, 0.79 to 0.80 V at ss and 1.12 V at ff_cold.

## Results

The testbench benches/sense_step.sp feeds dn at 1.0 V with a 45 mV tone through 500 ohm and y at half the supply with an antiphase tone through 150 ohm. It runs 200 ns of auto-zero at the balance and then five decisions with |v(y)| at +2 %, -2 %, +6 %, -6 % and +2 % from the balance. The deck's parameter balance must follow the tap capacitors: it is 2.74 for the 15 fF y tap, scaled from the first circuit's 2.055 by the ratio of the y tap's AC gains (0.275 against 0.366 at 2.4 GHz). It prints the number of wrong or unstable decisions (errors) and the change of the detector difference for a 2 % step of the y envelope (step_mv).

The table below is from the first circuit's sense block. Rerun at tt in revision 3, the deck gives 2 errors of 5 with the present block, both with the 15 fF tap (balance 2.55 to 2.95) and with the former 23 fF tap at 2.055, and step_mv of 0.47 to 0.62. The cause is not traced yet, and the miss stands on signoff/pending. The whole-circuit search (bench func) latches a code with done 1 and fail 0 at every sign-off corner.

| Corner | errors | step_mv |
|---|---|---|
| tt | 0 | 0.592 |
| ss_cold | 0 | 0.779 |
| ss_hot | 0 | 0.536 |
| ff_cold | 0 | 0.609 |
| tt, mismatch seed 1 | 0 | 0.575 |
| tt, mismatch seed 2 | 0 | 0.603 |
| tt, mismatch seed 3 | 0 | 0.550 |
| tt, mismatch seed 4 | 0 | 0.583 |
| tt, mismatch seed 5 | 0 | 0.599 |

With the comparator replaced by a 10 fF load on each detector and the y tone stepped from -4 % to +4 %, the detector balance lies at |v(y)|/|v(dn)| = 2.057 at tt, 2.054 at ss_cold, 2.056 at ss_hot and 2.060 at ff_cold, and between 2.054 and 2.058 for seeds 1 to 5. The comparator alone, driven from ideal sources, switches within 75 uV of zero input for seeds 1 to 5, which is under a seventh of the smallest step. With its input held at +30 uV and at +80 uV, seed 4 gave the same decision at all nine strobes, the last one 1.7 us after az fell.

The deck also gave no errors at dn tones of 30 mV (tt, ss_hot) and 60 mV (tt), and with the bdet current at 16 uA (ss_hot) and 7 uA (ss_cold, ff_cold). At 30 mV the step falls to 0.24 mV at ss_hot.

Transient runs carry no noise. The detector's output noise in its 20 ns bandwidth and the noise sampled onto the auto-zero capacitors have not yet been set against the 0.536 mV step.
