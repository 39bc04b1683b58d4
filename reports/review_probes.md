# Review probes for the clocked cells

These probes check three cases in the clocked cells before any of the cells is drawn. They cover charge left in an accumulation branch, a domino input that falls during evaluation, and the evaluate pulse after a short CLK low time. Each deck in `benches/probes/` uses ideal capacitors and the probe circuits described in Unstak architecture (sections "Charge accumulation" and "Domino").

All decks were run with ngspice 45 in a folder under `build/probes/` that holds a copy of the PDK's `.spiceinit`, with `set num_threads=1`:

```
mkdir -p build/probes/NAME
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probes/NAME/
cd build/probes/NAME && PDK=ihp-sg13g2 ngspice -b ../../../benches/probes/DECK.sp
```

The run folders were `ca`, `domino` and `pulse`.

## Case 1: charge left in an accumulation branch

Deck `ca_branch_history.sp` (tt, 1.2 V, 25 C). It uses the NAND8 branch of the creep probe (follower, then evaluate switch, 2 fF coupling capacitor, CL of 1 fF). The same deck also contains a second copy in which the evaluate switch sits between the input and the follower's drain, with the follower's gate still on the input. Both copies share the stimulus:

- Evaluation starts at 1 ns and at 11 ns, with an ideal 1.3 ns evaluate pulse. Reset is asserted from 6 ns to 11 ns.
- Inputs 1 to 7 are high throughout.
- Input 8 is high in both evaluations, low from time zero (history a), or high in the first evaluation and falling at 7 ns during the reset (history b).
- V(CL) is read 1.3 ns after the second rise (12.3 ns).

| History | Node after follower, 6.9 ns | Same node, 10.9 ns | V(CL), follower first | Node after switch, 10.9 ns | V(CL), switch first |
|---|---|---|---|---|---|
| all high | 0.832 V | 0.851 V | 684.5 mV | 0.000 V | 683.1 mV |
| a | 0.138 V | 0.138 V | 658.2 mV | −0.196 V | 650.5 mV |
| b | 0.832 V | 0.452 V | 665.9 mV | −0.223 V | 650.5 mV |

| Difference | Follower first | Switch first |
|---|---|---|
| b − a | +7.7 mV | 0.0 mV (−0.0002) |
| all high − a (step) | 26.3 mV | 32.6 mV |

The case holds. In history b the node between follower and switch still holds 0.45 V when the second evaluation starts. It is not the 0.83 V it reached during the first evaluation, because the falling input pulls the node down through the follower's overlap capacitance. That charge lifts V(CL) by 7.7 mV, which is 29% of the step and 59% of the half-step. Note that history a is not free of stored charge either. The inactive branch's plate follows CL up while its switch is on, so its node keeps 0.14 V into the next evaluation, and this alone narrows the step.

With the switch first, the stored node is returned to the input level as soon as the switch turns on, and the two histories agree to within 0.001 mV. The eight-input level drops by 1.4 mV and the step grows from 26.3 mV to 32.6 mV. The node between switch and follower is left about 0.2 V below ground after each evaluation (coupled down by the evaluate and input edges). During the reset this turns the follower weakly on toward the branch node, which the reset switch holds, and V(CL) showed no effect in this run.

## Case 2: domino input falling after CLK rises

Deck `domino_late_fall.sp` (tt, 1.2 V, 25 C). CLK rises at 2 ns and stays high for 5 ns. Input A rises during precharge and falls a set time after the CLK rise (50% to 50%), while B to H stay low.

| Device | W / L (um) |
|---|---|
| Precharge PMOS | 0.6 / 0.13 |
| Input NMOS, each of eight | 0.5 / 0.13 |
| Footer NMOS | 1.0 / 0.13 |
| Keeper PMOS | 0.15 / 0.5 |
| Output inverter PMOS / NMOS | 1.12 / 0.13, 0.3 / 0.13 |
| Output load | 5 fF ideal |

| A falls after CLK rise | V(dyn) when A crosses 50% | V(dyn) at end of evaluation | Lowest Y after 2.5 ns | Y at end |
|---|---|---|---|---|
| 0.2 ns | −0.037 V | −0.066 V | 1.200 V | 1.200 V |
| 0.1 ns | 0.104 V | 0.160 V | 1.200 V | 1.200 V |
| 0.05 ns | 0.665 V | 1.200 V | 0.000 V | 0.000 V |

The case holds. With A falling 0.2 ns after the CLK rise, the dynamic node is already discharged when A falls and Y stays at 1.2 V for the whole evaluation. The two shorter times were added to show the margin. At 0.1 ns Y still holds, and at 0.05 ns the keeper restores the node and the output is lost. After A falls the dynamic node floats with the keeper off, so only leakage acts on it (0.16 V at the end of evaluation in the 0.1 ns run). This belongs in the domino f_min bench.

## Case 3: evaluate pulse after a short CLK low time

Deck `evaluate_pulse_short_low.sp` (ss, 1.08 V, 125 C). The pulse is CLK AND NOT(delayed CLK), built from the kit's sg13g2_inv_1 and sg13g2_and2_1 with 3 fF of ideal load for the eight evaluate gates. The six-inverter chain of the slow-corner delay probe delays by only 0.89 ns, far from the 2.1 ns pulse that the architecture sets for ss. The deck therefore lengthens its four long stages from 0.5 um to 0.82 um. In the deck the chain delays a rising CLK by 2.01 ns and a falling CLK by 1.90 ns. CLK is high for 4 ns each cycle.

| Rising edge | Preceding CLK low time | Pulse start | Pulse end | Width |
|---|---|---|---|---|
| 1 | from time zero | 0.111 ns | 2.202 ns | 2.090 ns |
| 2 | 6 ns | 0.111 ns | 2.202 ns | 2.090 ns |
| 3 | 1.5 ns | 0.613 ns | 2.163 ns | 1.549 ns |

Start and end are 50% points measured from the CLK rise. The case holds. After 1.5 ns of low time the delayed CLK has not yet fallen when CLK rises, so the pulse starts 0.50 ns late and is 0.54 ns (26%) shorter. There is no glitch at the CLK edge, because the pulse stays below 8 mV for the first 0.5 ns. A 1.55 ns pulse is below the 1.8 ns lower end of the slow-corner window in Unstak architecture (section "Charge accumulation"), so the cell would misread. From the measured delays, the CLK low time must exceed about 2.0 ns at ss (chain falling delay plus the inverter) for a full pulse. That bound is derived and was not simulated.

## Not simulated

- Case 4 (the accumulation cells' Liberty function follows inputs that change after the pulse, while the cell ignores them) concerns the Liberty model and the `logic` check, not a circuit.
- Case 5 (the Monte Carlo ranking scores only corners where the nominal cell works) concerns the ranking rule.
- Case 1 was run at tt only, with no first inverter, no mismatch and a 4 ns reset. The switch-first branch changes the eight-input level and the step, so it must be rerun in the window probe at tt and ss before it is adopted.
- Case 2 was run at tt only with the sizes above. The keeper ratio for the slow corner was not chosen here.
- Case 3 was run at ss only. The tuned chain was not checked at tt, and the minimum CLK low time was not bisected.
