# Semquell receive LNA

Semquell is the receive low-noise amplifier of one channel of a CMUT ultrasound probe ASIC, centred at 7 MHz, in SKY130 with the 1.8 V devices only. It is a single-ended to differential noise-cancelling amplifier. A common-gate device M1 matches the 500 ohm source, and a common-source device M2, driven from the same input, puts M1's channel noise in phase on both outputs so that it cancels differentially. The M2 current is trimmed by a 4-bit current DAC, and low-threshold source followers drive the 10 pF load on each output.

```
            vdd --+------------+--------+-- bleed pfet (vbp)
                R_CG         R_CS       |
                  | dcg        | dcs ---+
   vbcg --| M1 (CG)            +-- M2 (CS) --| gcs -- R_b2 -- vbcs <-- trim_dac <-- trim3..0
 500 ohm  |                    |             |
 src -1nF-+-- in --------------+---- Cc2 ----+
          |                   vss
        M3 + Rdeg (vbsrc)
 dcg -- Cc --+-- tgc_stage -- op -- lvt follower -- outp -- 10 pF
 dcs -- Cc --+   t1..t7    -- on -- lvt follower -- outn -- 10 pF    bias: iref 10 uA -> vbsrc vbcg vbunit vbsink vbg vbt; vbcs -> vbp
```

The time-gain stage, a degenerated NMOS pair, takes the two drains through its own coupling capacitors and gives eight steps of 3 dB by opening switches across its degeneration string. Step 0 (t1..t7 low) is the full gain, and the configuration of every bench except `steps`.

Noise cancellation holds when k_c gm2 Z_CS = R_CG / Rs, with k_c the divider of Cc2 against M2's gate and Z_CS = R_CS ∥ ro2 ∥ r_bleed the whole resistance at dcs (about 2.15 kohm against R_CS's 2.6 kohm at tt, so k_c gm2 is near 8.6 mS at the cancelling code). After trim the differential gain from the source is R_CG / Rs times the time-gain stage's gain and the follower loss, whatever the input match. Equal branch gains need the match condition as well, so the output common mode after trim is set by how far g_in Rs is from 1.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| in | input | from the transducer through a coupling capacitor, 500 ohm source |
| outp, outn | output | differential output, 10 pF each |
| iref | input | 10 uA reference current flowing into the pin |
| trim3..trim0 | input | static CMOS trim code, trim3 the MSB |
| t1..t7 | input | time-gain step lines, CMOS levels; the step is the number of lines high, each step 3 dB less gain, all low for the full gain |

The nominal trim code is 6, the code that cancels at tt. The datasheet, `doc/datasheet.rst`, gives the trim procedure and every figure with the run that made it.

## Blocks

| Block | File | Contents |
|---|---|---|
| CG stage | `spice/cg_stage.spice` | M1, input current source M3 with its degeneration |
| CS stage | `spice/cs_stage.spice` | M2 and its replica diode (four of M2's fingers), Cc2, gate bias resistor, pfet bleed |
| Loads | `spice/loads.spice` | R_CG (7 units) and R_CS (2 units) of res_high_po, with dummies |
| Trim DAC | `spice/trim_dac.spice` | 12 base units and binary legs of 2.62 uA units, each leg steered to vbcs or to a dump diode |
| Bias | `spice/bias.spice` | reference mirror, M1 and M3 replicas, DAC bias, the bleed's bias from one finger of M2 on vbcs, a constant-gm reference (beta multiplier) feeding the time-gain pair replica (one pair finger on 8 x 15 kohm, vbg) and tail diode (vbt), follower sink bias, filters |
| Time-gain stage | `spice/tgc_stage.spice` | AC coupling from dcg and dcs, cascoded NMOS pair (24 fingers of 5/0.6 um a side) on two tails, switched degeneration string of lvt switches, each with a half-size dummy at both ends, the switch and dummy drivers, loads |
| Follower | `spice/follower.spice` | nfet_01v8_lvt follower DC-coupled from the stage, sink |
| Top | `spice/lna.spice` | the blocks above, the time-gain stage on the drains and one follower on each of its outputs |

## Layout

Every leaf block is drawn, each by one Magic script in `layout/` that places the PDK's device generators and paints the straps between them. `make layout` writes the GDS into `build/layout/` and `make extract` the extracted netlists into `build/extracted/`. The plot below is made by `make plot` (`layout/plot.py`) from those files.

![Leaf blocks](doc/layout.png)

| Block | Matching | Area (um2) |
|---|---|---|
| bias | the reference and DAC-feed units in one common-centroid row with dummies, the 21 DAC unit diodes as one array, the replicas with their resistors as unit segments, the beta multiplier's two nfets interdigitated, the MIM filters stacked over the vbcg MOS capacitor | 15646 |
| cg_stage | M1 (24 fingers) over M3 (16 fingers), each with a dummy finger at each end of its own diffusion, tied off as a shorted device, the four Rdeg segments side by side | 2262 |
| cs_stage | one row of 46 fingers: a dummy, 20 of M2, the 4 replica fingers at the centre, 20 of M2, a dummy; Cc2 as 11 stacked 30 x 30 um MIM units over the devices; the bleed apart | 13412 |
| trim_dac | the 28 unit pfets in a 7 x 4 common-centroid array inside a ring of 26 dummies, switches and inverters below | 1947 |
| loads | one row of 11 identical segments, D A A A B A B A A A D (A of R_CG, B of R_CS, D dummy) | 700 |
| tgc_stage | the pair and the cascodes as interdigitated fingers with a dummy at each end, the two string halves mirrored about the centre with each switch pair beside its segment, the tails as one common-centroid array with four resistor units a side, the couplings stacked over the string, the switch lines under a vss shield | 11168 |
| follower | the follower and its sink in one row (the channel holds two) | 332.5 |

The areas are the `CELL.area_um2` figures of the block configurations in `signoff/`. The seven leaves, with both followers, add up to 45 800 um2, against the plan's channel budget of 38 000 um2 with the wires between blocks still to come. cs_stage was 25 315 um2 with Cc2 as 22 single MIM units, and the first drawings of bias and the stage were 17 327 and 16 111 um2.

Every MIM capacitor of bias, tgc_stage and cs_stage is a stacked unit: cap_mim_m3_2 over cap_mim_m3_1 on one footprint, drawn once as its own cell (`draw::mim_stack` in `layout/common.tcl`). The upper capacitor is turned 180 degrees so that the two end contacts lie on opposite sides, and its plate is held 1.34 um short of the lower one's contact (cap2m.11), through which metal3 is joined to metal5. That joined plate faces the substrate, so it goes on the low-impedance node. `signoff/mim_stack.toml` checks one 27 x 27 um unit alone (DRC, LVS, and the ratio of its extracted capacitance to its two devices, between 1.0 and 1.1). At tt the unit measured 3.072 pF against 2.930 pF for its two devices, in 912.7 um2, where one single 27 x 27 um device takes about 791 um2 for 1.47 pF.

Every strap that carries more than 100 uA is listed below with its current at ss_hot and code 15, the highest currents of the window, from operating points of the deck that `signoff sim signoff/lna.toml sat --corner ss_hot` writes, set to code 15 and printing the drain currents. Densities are held at or below 0.65 mA/um on metal1 and metal2. cg_stage and trim_dac carry at most 86 uA and 73 uA. In tgc_stage each side carries 85.5 uA, so only its vdd and vss (171 uA) exceed 100 uA, and both run on metal3.

| Block | Strap | Layer | Width (um) | Current (uA) | Density (mA/um) |
|---|---|---|---|---|---|
| cs_stage | M2 and replica sources to vss | metal2 | 6.0 | 763 | 0.13 |
| cs_stage | drain riser above the bleed band, to the dcs pin | metal2 | 1.4 | 693 | 0.50 |
| cs_stage | drain riser below the bleed band, to the pin | metal2 | 1.4 | 356 | 0.25 |
| cs_stage | bleed drain band | metal2 | 1.2 | 337 | 0.28 |
| cs_stage | bleed source and drain strips, each (two fingers) | metal2 | 0.5 | 169 | 0.34 |
| cs_stage | bleed source band and vdd strap to the pin | metal2 | 1.0 | 337 | 0.34 |
| loads | vdd rail, pin to R_CG and R_CS | metal2 | 1.0 | 442 | 0.44 |
| loads | R_CS head to the rail | metal2 | 2.0 | 356 | 0.18 |
| loads | R_CS series strap | metal2 under metal3 | 0.5 and 1.0 | 56 and 300 | 0.11 and 0.30 |
| loads | dcs output | metal3 | 1.0 | 356 | 0.36 |
| bias | pfet-row vdd rail at its drop | metal1 | 1.055 | 108 | 0.10 |
| bias | vdd and vss tracks to the pins | metal3 | 1.2 | 108 and 118 | 0.09 and 0.10 |
| tgc_stage | vdd pin stub | metal3 | 1.6 | 171 | 0.11 |
| tgc_stage | vss riser and pin | metal3 | 1.4 | 171 | 0.12 |
| follower | drain, source and sink straps | metal2 | 1.0 or wider | 150 | 0.15 or less |

The t lines and the switch drivers inside tgc_stage run under a vss-tied metal4 shield, away from the pair's gates and the coupling plates. In the stage's extraction with every coupling kept, the largest coupling from a t net to gate_g, gate_s, dcg or dcs is 14.0 aF (t6_d to dcs), against the 30 aF that the glitch row leaves room for. Inside the string, each switch's gate line couples about 2.5 fF into its outer node and 1.5 fF into its inner one through the device's own gate bar, and each dummy line 3.1 and 2.4 fF. The two halves are drawn as mirror images down to the switches' bands, the bars that join their gates and the gate stubs, so that every coupling from a t line into a string node is the same in both halves within 0.01 fF, and the charge a start couples in stays common mode.

Every substrate tap of a block is on vss, and its n-wells are on vdd. The wires between blocks are still estimated, as capacitors on the nets of the top cell in `spice/lna.spice`, until the channel is assembled as one cell.

## Results

The figures below come from `signoff run signoff/lna.toml --only spec` on commit cabb1f4. That run used the four corners of the specification, with the time-gain stage at step 0 unless a row says otherwise. All seven leaf blocks were simulated from their extracted netlists (Magic, capacitance only), and only the wires between blocks were estimated, as capacitors in `spice/lna.spice`. The `.ci/run` of the final commit repeats the run with the faults. "Worst" is the worst corner, or the worst of 30 fixed-seed mismatch samples at each of the four corners. "After trim" means at the code that the trim search picked in that run.

The "Schematics" column is the `.ci/run` on a clean clone of commit f7af9ce. There, bias, the time-gain stage and the followers were schematics with estimated wire loads, and the stage's resistors used the generic model.

| Row | Figure | Limit | Worst, seven leaves extracted | Where | Schematics | Trim |
|---|---|---|---|---|---|---|
| gain | differential gain from the source at 7 MHz | at least 20 dB | 27.20 dB | ff_cold | 27.20 dB | after |
| bandwidth | upper -3 dB frequency | at least 15 MHz | 27.7 MHz | ss_hot | 29.0 MHz | after |
| noise_figure | noise figure at 7 MHz | at most 4.5 dB | 3.10 dB | ss_hot | 3.10 dB | after |
| s11 | input S11 at 7 MHz | at most -10 dB | -16.0 dB | ss_hot | -16.1 dB | after |
| output_cm | output common mode over differential | at most -20 dB | -39.3 dB | ss_hot | -41.7 dB | after |
| output_cm_mismatch | the same, 30 samples at each corner | at most -20 dB | -38.2 dB | ss_hot, sample 24 | -40.0 dB | after |
| trim_range | chosen code | 1 to 14 | 3 to 11 | ff_cold, ss_hot | 3 to 12 | after |
| trim_range_mismatch | chosen code, 30 samples at each corner | 1 to 14 | 3 to 13 | ff_cold, ss_hot sample 16 | 3 to 12 | after |
| power | supply power at code 15 | at most 3 mW | 2.653 mW | tt | 2.653 mW | code 15 |
| saturation | least Vds - Vdsat over 16 codes | at least 0 mV | 92.2 mV | ss_cold | 92.2 mV | every code |
| function_typical | transient gain of a 7 MHz tone | at least 20 dB | 28.6 dB | tt | 28.7 dB | code 6 |
| function | the same at every corner | at least 20 dB | 27.7 dB | ff_cold | 27.7 dB | code 6 |
| stability | peaking above the 7 MHz gain | 0 to 1 dB | 0 dB | every corner | 0 dB | code 6 |
| startup | constant-gm reference's current after vdd and iref ramp from zero | 2.5 to 8 uA | 3.47 to 5.00 uA | ss_cold, ff_cold | 3.57 to 5.01 uA | code 15 |
| tgc_function_typical | step error with the sequencer acting | at most 1 dB | 0.071 dB | tt | 0.041 dB | code 6 |
| tgc_function | the same at every corner | at most 1 dB | 0.673 dB | ss_hot | 0.382 dB | code 6 |
| logic_bench, logic_reset | sequencer bench failures, unknowns after reset | 0 | 0, 0 | | 0, 0 | |
| flow_violations | DRC, antenna, routing, slew and capacitance violations | 0 | 0 | | 0 | |
| slack_slow, hold_slow | setup and hold slack at the slow corner | at least 0 | 4.390 ns, 0.324 ns | | the same | |
| slack_fast, hold_fast | setup and hold slack at the fast corner | at least 0 | 4.808 ns, 0.158 ns | | the same | |
| model | model against transistors, gain at 7 MHz, worst of 16 codes | at most 0.5 dB | 0.030 dB | ss_hot | 0.024 dB | every code |
| noise_figure_typical (stretch) | noise figure at tt | at most 3 dB | 2.88 dB | tt | 2.90 dB | after |
| hd2 (stretch) | second harmonic at 100 mV output | at most -40 dBc | -50.6 dBc | tt | -51.2 dBc | code 6 |

The logic, reset and flow rows do not depend on the netlists of the analog blocks. The setup slack at both corners is the 5 ns bound on the asynchronous start, not a clocked path (15.05 and 18.44 ns between flip-flops). Our own rows, from the same run:

| Row | Figure | Limit | Worst, seven leaves extracted | Where | Schematics |
|---|---|---|---|---|---|
| step_accuracy_typical | static step error at the trim code | at most 0.5 dB | 0.041 dB | tt | 0.070 dB |
| step_accuracy_slow | the same at ss_cold and ss_hot | at most 0.47 dB | 0.646 dB, not met | ss_hot, step 7 | 0.358 dB |
| step_accuracy_fast | the same at ff_cold | at most 0.35 dB | 0.269 dB | ff_cold, step 6 | 0.174 dB |
| step_output_cm | output common mode, worst step | at most -20 dB | -20.9 dB | ss_hot, step 7 | -22.3 dB |
| step_bandwidth | f-3dB, least of the steps | at least 25 MHz | 27.7 MHz | ss_hot, step 0 | 29.0 MHz |
| jump_step | output DC change at one single step, 30 samples at tt | at most 1 mV | 0.89 mV | tt, sample 27 | 0.82 mV |
| jump_start | output DC change from step 0 to 7, 30 samples at tt | at most 3 mV | 2.66 mV | tt, sample 27 | 2.48 mV |
| step7_hd3 | HD3 at step 7, 20 mV EMF | at most -40 dBc | -50.8 dBc | ss_hot | -50.8 dBc |
| glitch_start | departure from the settled tone within 200 ns of a start | at most 2.5 mV | 4.29 mV, not met | ss_hot | 1.87 mV (earlier instants) |
| glitch_step | the same, worst of the seven single steps | at most 0.6 mV | 0.65 mV, not met | ss_cold, step 1 to 0 | 0.85 mV (earlier instants) |
| supply_rejection | differential output from vdd ripple, referred to the gain | at least 50 dB | 50.4 dB | ss_hot | 54.8 dB |
| model_noise_figure | model against transistors, NF at the chosen code | at most 0.5 dB | 0.037 dB | ff_cold | 0.042 dB |
| model_trim_code | the model picks the trim search's code | the same code | 12 against 11, not met | ss_hot | 5 against 6, ss_cold |
| model_compression | model against transistors, fundamental at 0.05 to 0.2 V EMF at step 0 and 10 to 40 mV EMF at step 7 | at most 1.5 dB | 0.87 dB | ss_hot | 0.64 dB |
| model_steps | model against transistors, gain at each step | at most 0.5 dB | 0.028 dB | ss_cold | 0.023 dB |

What the extraction moved:

- Steps and supply. The stage's extraction widens the corner spread of the steps: -0.27 dB at ff_cold to +0.65 dB at ss_hot, against -0.17 to +0.36 dB on the schematic. It also lowers the supply rejection at ss_hot to 50.4 dB, and it costs 1.3 MHz of bandwidth at ss_hot.
- Glitch. The glitch figures are not comparable across the two runs. The bench now places each step where the settled tones before and after it are equal, and its earlier instants, used in the schematics run, added a departure of their own.
- Unmet rows. step_accuracy_slow, glitch_start and glitch_step each have three recorded attempts (`doc/failures.rst`, "Attempts on the start glitch and the single steps" and "Attempts on the slow corners' step error"). model_trim_code now misses at ss_hot. There M1's noise at codes 11 and 12 differs by 0.6 % on the transistors, and the model (within 0.03 dB of the transistors' gain) picks the other code, as it did at ss_cold on the schematics.

`signoff/lna.toml` therefore ends SIGNOFF OPEN. These four rows are listed in `signoff/pending` with their reasons, and so is the channel's configuration, which is not built yet.

On the stage's extraction the channel's 7 MHz output lags 13.7 to 20.0 degrees more at step 0 than at step 7 (the glitch bench's `phase_change_deg`). The largest part comes from the capacitance of the string's nodes, which shunts the degeneration more at the high steps. For a start the departure is about 1.7 to 2.4 mV of switch charge with no tone. The rest is the step-0 tone's slope, 1.2 mV/ns, over the drivers' delay from the pin's edge to the switches.

The chosen codes over the 30 seeds reach 3 at ff_cold and 13 at ss_hot, against 6, 5, 11 and 3 without mismatch at tt, ss_cold, ss_hot and ff_cold. Each drawn block also passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS in its own configuration, with one row judged with that block extracted and its neighbours as named in the bench's command. All eight end SIGNOFF PASS in `signoff run signoff/<block>.toml` on commit cabb1f4:

| Configuration | Row | Worst | Where | Area (um2) |
|---|---|---|---|---|
| `signoff/bias.toml` | noise_figure | 3.10 dB | ss_hot | 15646 |
| `signoff/cg_stage.toml` | s11 | -16.0 dB | ss_hot | 2262 |
| `signoff/cs_stage.toml` | noise_figure | 3.10 dB | ss_hot | 13412 |
| `signoff/trim_dac.toml` | trim_range | codes 3 to 11 | ff_cold, ss_hot | 1947 |
| `signoff/loads.toml` | gain | 27.20 dB | ff_cold | 700 |
| `signoff/tgc_stage.toml` | gain | 27.20 dB | ff_cold | 11168 |
| `signoff/follower.toml` | bandwidth | 27.7 MHz | ss_hot | 332.5 |
| `signoff/mim_stack.toml` | stack_capacitance, extracted over the two devices | 1.043 to 1.055 | ss_cold | 912.7 |

![Stepped tone](doc/tgc_steps.png)

All six planted faults are caught, in the faults phase of `signoff run signoff/lna.toml` on commit 8e93ed1 (whose logic, trim and model benches and circuit faults are unchanged since) and in `signoff run signoff/loads.toml` on cabb1f4:

- R_CS built from one of its two segments, planted in both the schematic and the layout script, pushes the code to 15 at every corner and fails trim_range in `signoff/lna.toml`.
- The loads wired to the wrong drains in the top cell leave every block as it was, so the model, fitted from the blocks, still puts R_CG on dcg, and it disagrees with the transistors on the model row.
- An R_CS strap moved onto an end dummy fails LVS in `signoff/loads.toml`.
- The sequencer's dwell count reloaded with dwell instead of dwell - 1 fails the logic bench.
- The reset synchroniser bypassed (reset_n taken straight from rst_n) fails the logic bench.
- The start synchroniser reset to ones fails the logic bench.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`.

Before the time-gain stage (commit ec921eb, core extracted) the ac bench's per-generator noise summary at tt and code 6 (`noise ... 1`, run by hand on the deck that `signoff sim signoff/lna.toml ac --corner tt` writes) gave F - 1 = 0.90. M2 made 68 % of the amplifier's own output noise (of which flicker was 25 points), cg_stage 17 % (M3 and its degeneration, with M1's residue of 0.6 %), the loads 7 %, the bleed 4 %, the followers 2 % and the bias block 1 %. With the stage (commit 95aed97, the same method on the ac deck of its `.ci/run`), the stage makes 7.2 %, cs_stage (M2 and the bleed) 68.8 % with 23.7 points of flicker, cg_stage 16.0 %, the loads 6.9 % and bias and the followers 1.1 %, and NF at tt after trim rose from 2.78 to 2.91 dB.

## Model

`model/lna.va` is a Verilog-A model of the whole amplifier with the pins of `spice/lna.spice`, compiled by OpenVAF (`make model` writes `build/model/lna.osdi`, which ngspice loads with `pre_osdi`). It follows the circuit's equations: g_in + jwC_in at `in` about its bias point, the common-gate branch current into R_CG parallel C_dcg with M1's output resistance, the cancelling branch k_c gm2(code) into R_CS parallel ro2 parallel C_dcs with the bleed, the time-gain stage, each follower as a gain from op or on with an output conductance, and the supply current by code. The stage loads each drain with its input admittance (the gate resistor seen through the coupling capacitor, the pair's input capacitance, and a capacitance between dcg and dcs). Behind its coupling high-pass it has one differential transconductance for each step, a common-mode transconductance, and the load and cascode at op and on as a conductance and capacitance. The trim bits and the t lines are decoded against vdd/2, and the step is the number of t lines high. The main noise generators are current sources with fitted white, 1/f and 1/f^2 densities. The stage's noise is one source from op to on, fitted at step 0 and scaled by its measured ratio at each other step. Each branch of the core has second- and third-order terms (M2's cubic in the code).

The time-gain stage has its own large-signal curve at each step. At the high steps the pair's sources follow its gates, so the tail on the low side leaves saturation and the gain expands before it saturates. At tt, code 6 and step 7 the transistors' gain rises from 8.2 dB at 10 mV EMF to 11.3 dB at 40 mV, and their HD3 from -48.3 to -32.7 and -19.6 dBc as the tone doubles (the model bench's tones in `signoff sim signoff/lna.toml model --corner tt` on commit 8df9edc, on the first cut of the stage, whose tails left saturation earlier than the repaired stage's). Terms fitted at step 0 and scaled with each step's gain cannot show this. The bench sweeps the pair's differential gate voltage over 1.2 V either side of zero at every step, in one deck of its own with alterparam of the t lines and reset. The gates are forced by their names inside the stage (gate_g and gate_s), because the coupling capacitors block a sweep from the drains. Each step's current is taken back through the model's limiter and fitted with terms of the second to the seventh order, in error relative to the square of the voltage, out to the reach where the current passes 0.8 of the largest that the sweep reached. A cubic cannot follow the onset of HD3 at the high steps, so the extra terms are needed. The terms are referred to the drains by the ratio of the step's 7 MHz transconductance to the sweep's slope, which must lie between 0.8 and 1.05.

At large signal, M1's and M2's currents are bounded smoothly between zero and the current that pulls their drain to their source's rest level, the bleed stops at vdd, the time-gain stage's differential current stays within the largest that its sweep reached at the step (both tails' current at steps 0 to 3, and down to 57 uA at step 7, where the low side's tail is in triode, in the tt card of the model sweeps on commit ef2699d), each follower's level stays within the rails and it pulls down at most its sink current. Each cubic holds out to three sweep spans and runs on at its small-signal slope beyond, through a limiter with no second- or third-order term. The stage's polynomial holds out to its fitted reach in the same way.

The `model` bench (`semquell/model.py`) fits the parameters at its own corner in every run. Its fixture is a copy of the top cell without the wire capacitors between blocks, and with 1 Tohm from every node to ground (`.option rshunt`), without which every operating point at ff_cold needs gmin stepping. It cuts each measured port out of its net (an inductor keeps the DC path, a 1 F capacitor drives the port through a 1 ohm sense), and takes each block's admittances at 100 kHz and 7 MHz at every code, the short-circuit noise at 100 kHz, 1 MHz and 7 MHz, and DC sweeps for the curvatures. The time-gain stage is measured in a second run of the same fixture at code 0, because it is AC-coupled from the drains. There each of its four ports (dcg, dcs, op, on) is driven alone at every step at 7 MHz, and at 100 kHz at step 0 for the coupling high-pass, and the differential short-circuit noise between op and on is taken at every step.

The bench then runs the model and the transistors at the 16 codes at step 0 and prints the largest gain difference, the noise-figure difference at the trim search's code and whether the model picks that code. At that code it steps t1..t7 with alterparam on both, as the `steps` bench does, and prints the largest difference in the 7 MHz gain over the eight steps as `step_error_db` (row `model_steps`, at most 0.5 dB). Last, it runs a 7 MHz tone through 500 ohm at that code on both, at 0.05, 0.1 and 0.2 V EMF at step 0 and at 10, 20 and 40 mV EMF at step 7. The step-7 tones give the pair's gates about 0.18 to 0.7 V of differential swing at tt. It prints the largest difference in the fundamental's gain over the six tones as `compression_error_db` (row `model_compression`, at most 1.5 dB), and the largest at each step as a comment line. The card it fitted is left in the run folder as `lna_fit.model`.

In `signoff run signoff/lna.toml --only spec` on commit cabb1f4, with the seven leaves extracted:

| Corner | Gain, worst of 16 codes | NF at the chosen code | Code, transistors and model | Compression, worst of six tones | Steps, worst of 8 |
|---|---|---|---|---|---|
| tt | 0.0256 dB | 0.0265 dB | 6, 6 | 0.742 dB | 0.0232 dB |
| ss_cold | 0.0280 dB | 0.0224 dB | 5, 5 | 0.663 dB | 0.0275 dB |
| ss_hot | 0.0299 dB | 0.0231 dB | 11, 12 | 0.873 dB | 0.0270 dB |
| ff_cold | 0.0241 dB | 0.0367 dB | 3, 3 | 0.662 dB | 0.0226 dB |

At ss_hot the model picks code 12 where the trim search picks 11. M1's noise at the two codes differs by 0.6 % on the transistors (1.523e-17 and 1.532e-17 V2/Hz), and the model puts them 0.3 % apart the other way. So `model_trim_code` is listed as unmet, as it was at ss_cold on the schematics (the `.ci/run` on commit f7af9ce: the search 6, the model 5, with the noise at codes 5 and 6 equal within 0.01 %). Three attempts to fit M2's branch more closely (a cubic transfer, code-dependent capacitances, a cubic output conductance) still picked the other code at ss_cold, and they are recorded in `doc/failures.rst`. The worst compression difference is at step 0 in every corner, and at step 7 it is at most 0.18 dB. On the first cut of the stage, before it had a curve at each step, the same bench in the `.ci/run` on commit 95aed97 gave 0.015 to 0.019 dB of gain error and 0.31 to 0.41 dB of compression at step 0, with the same code at every corner.

The figure `compression_error_db` is the larger of the two compression columns.

In `signoff run signoff/lna.toml` on commit 8e93ed1, with the seven leaves extracted, the fault `tests/faults/loads_swapped_drains.patch`, applied to a copy, gave gain errors of 8.5 to 14.7 dB over the four corners (14.7 dB at ss_hot). So the fault fails the model row by a real disagreement.

## Long sweeps

Records too long for CI are make targets whose tables are committed with the run that made them, failures included:

| Command | Table | What |
|---|---|---|
| `make model-sweeps` | `sweeps/model.md` | gain and NF of the model from 100 kHz to 100 MHz at every code and corner, and HD2 and HD3 against output amplitude (10 to 300 mV) at step 0, checked against the transistors' transient at 100 and 300 mV, and at step 7 at 10, 20 and 40 mV EMF |
| `make codes` | `sweeps/code.md` | the trim search on the transistors from 0 to 85 C in 5 C steps, and from 1.71 to 1.89 V at 0, 27 and 85 C |
| `make crossings` | `crossings/results.md` | the crossings of the specification's ranges that the four corners leave out, with 30 seeds each |
| `make curves` | `doc/data/` | gain, NF and S11 against frequency at the four corners after trim, and the codes over the seeds, for the datasheet |
| `make tgc-cells` | `sweeps/tgc_cells.md` | the `tgc` transient at tt with the sequencer's cells as transistors, from the kit's cell netlists |

Every long sweep was run again on the repaired time-gain stage, each on its own, with other sweeps sharing the machine. `make crossings` ran on commit 626af31, `make jumps` and `make linear-range` on 5e7937e, and `make codes` and `make model-sweeps` were also started on 5e7937e, but their tables, written when the runs ended, name f7af9ce (the model's f7af9ce-dirty), whose circuit and benches are the same. `make tgc-cells` ran on 626af31, whose table was written again by hand with its script after the script was mended for the tgc bench's new timing line. Every one passed. The sweep of `make curves` (`signoff run sweeps/curves.toml`) was started on 5cb00c4, and `sweeps/collect.py` then took the codes over the seeds from the `.ci/run` on f7af9ce. The figures below are after trim (at the code the search chose), with the core extracted and bias, the time-gain stage and the followers from schematics. None of the long sweeps has been run on the seven extracted leaves yet, so their tables still describe the schematics of bias, the stage and the followers.

- With the sequencer's cells as transistors (`make tgc-cells`), the transient took 2031 s at tt with other sweeps on the machine and gave a worst step error of 0.042 dB, against 0.041 dB for the `tgc` bench at tt with the sequencer in Icarus.
- Over temperature and supply at tt (`make codes`), the search chose 4 at 0 C to 9 at 85 C (1.8 V), and up to 10 at 85 C and low supply, as before the repair. The worst NF is 3.26 dB and the worst output common mode -45.7 dB, both at 85 C.
- Over the crossings (`make crossings`), every row is met. The worst NF is 3.49 dB at ss, 85 C, res low, and the least saturation margin 43 mV (M3) at the same crossing, where the static steps are also at their worst, 0.85 dB against the locked 1 dB (0.58 dB before the repair). The output common mode is tightest at ss_hot and at ff, 85 C, 1.71 V with res high, at -40.0 dB over the seeds (the codes reach 13 at the latter), and the output common mode at step 7 is -22.3 to -22.4 dB at that crossing and at ss_hot.
- In the model sweeps (`sweeps/model.md`), the model's HD2 at step 0 reads 0.9 to 3.5 dB low at tt, ss_cold and ff_cold and up to 6 dB low at ss_hot, but its HD3 at step 0 now reads 16 to 24 dB low at every corner (-76.3 against -58.3 dBc at 100 mV at tt), where it agreed within 1 dB before the stage's repair. At step 7 it is verified at 10 mV EMF at tt and ff_cold only. The model is therefore unverified for distortion at both steps, and the cause of the step-0 gap is open (see `doc/failures.rst`). Its small-signal rows and its compression, which is what the `model_compression` row holds, agree with the transistors.

At the model's code, against the transistors' transient, from the same table (step 0, each cell the model first):

| Corner | Code | HD2 at 100 mV | HD3 at 100 mV | HD2 at 300 mV | HD3 at 300 mV |
|---|---|---|---|---|---|
| tt | 6 | -52.4, -50.7 dBc | -76.3, -58.3 dBc | -42.9, -41.2 dBc | -61.1, -37.9 dBc |
| ss_cold | 5 | -53.3, -50.0 dBc | -77.2, -55.8 dBc | -44.0, -40.5 dBc | -51.4, -35.2 dBc |
| ss_hot | 12 | -57.8, -51.8 dBc | -76.4, -60.7 dBc | -48.4, -42.4 dBc | -64.6, -40.7 dBc |
| ff_cold | 3 | -50.1, -49.2 dBc | -76.4, -57.3 dBc | -40.7, -39.8 dBc | -56.6, -36.7 dBc |

The 300 mV columns are at 298 to 299 mV.

At step 7, from the same table, the model first:

| Corner | Code | HD2 at 10 mV EMF | HD3 at 10 mV EMF | HD2 at 20 mV EMF | HD3 at 20 mV EMF | HD2 at 40 mV EMF | HD3 at 40 mV EMF |
|---|---|---|---|---|---|---|---|
| tt | 6 | -43.4, -42.2 dBc | -51.5, -48.2 dBc | -36.8, -33.3 dBc | -34.0, -32.8 dBc | -29.6, -23.3 dBc | -18.9, -19.6 dBc |
| ss_cold | 5 | -43.4, -41.4 dBc | -47.2, -44.2 dBc | -36.6, -30.6 dBc | -29.0, -28.6 dBc | -30.7, -20.1 dBc | -18.6, -22.8 dBc |
| ss_hot | 11 | -47.2, -40.0 dBc | -51.8, -48.5 dBc | -41.0, -28.1 dBc | -33.7, -32.7 dBc | -30.9, -16.1 dBc | -20.1, -26.1 dBc |
| ff_cold | 3 | -42.7, -43.2 dBc | -54.7, -51.1 dBc | -36.3, -36.7 dBc | -37.8, -36.6 dBc | -28.7, -27.0 dBc | -21.0, -20.3 dBc |

The model's HD3 follows the onset within 1.2 dB at 20 mV EMF at every corner, but its HD2 at step 7 reads up to 14.8 dB low (ss_hot, 40 mV). The stage's differential sweep holds the gates at one common level, while in use they carry a common-mode tone, and at the high steps the pair's current depends strongly on that level. The model has no term for it yet.

## Sequencer

`rtl/tgc_sequencer.sv` sets the time-gain step of the channel over each receive line. It is synthesised for sky130_fd_sc_hd and sits beside a group of 16 channels, which take its outputs on their pins t1 to t7. Step s has t1 to ts high.

| Port | Direction | Use |
|---|---|---|
| clk | input | 40 MHz |
| rst_n | input | asserted low asynchronously, released on the second clock edge after it rises |
| start | input | asynchronous, from the transmit controller, through two synchroniser flip-flops, and high and then low for at least two clocks (50 ns) each |
| dwell[9:0] | input | clocks per step, static while a line runs, 0 acts as 1 |
| first[2:0] | input | step loaded by a start, static while a line runs |
| t[7:1] | output | registered thermometer of the step, to the t pins of 16 channels |

After reset the step is 0. A start that the synchroniser first samples high at clock edge n loads first at edge n + 2. The step then falls by one every dwell clocks (at least one) and holds at 0 until the next start, and a start during a line restarts it from first. The thermometer register is the step itself, so a step is a shift and t comes straight from flip-flops.

A start pulse shorter than one clock can fall between two edges and be lost. Two clocks high make sure that at least one edge samples it as high whatever its phase, and two clocks low let the edge detector see the next rise. Reset ends on the second rising edge after rst_n rises, and the synchroniser samples start from the third edge on. A start already high when reset is released therefore counts as a start, because the synchroniser leaves reset at 0, and it must still be high on the third and fourth edges.

| Bench | Command | What it checks |
|---|---|---|
| logic | `python3 -m semquell.logic bench` | `benches/tgc_sequencer_tb.sv` against its own model of the step sequence, seeds 1 to 3, 200 000 clocks each: random starts of at least two clocks high and low, pairs of pulses exactly two clocks high and two low from 49 phases of the clock 0.5 ns apart, restarts in a line, dwell 0 to 1023 with 0 and 1 weighted, first 0 to 7, and resets in a line released with start high or with start raised 0 to 3 clocks after rst_n rises. A case that a seed never reached counts as a failure |
| reset | `python3 -m semquell.logic reset` | `benches/tgc_sequencer_reset_tb.sv`: t after reset from power-up and in a line, with clk and every other input x |
| flow | `python3 -m semquell.flow` | `flow/run.sh`: the stock OpenROAD flow for sky130hd into `build/flow/`, then `flow/measure.tcl` at the slow and the fast corner, each in its own session |

The bench's model takes start as low on the two edges that end reset. It catches two planted faults on the synchronisers. `tests/faults/reset_sync_bypassed.patch` takes reset_n straight from rst_n, and `tests/faults/start_sync_reset_high.patch` resets the start synchroniser to ones. With `tests/faults/dwell_one_long.patch`, which reloads the dwell count with dwell instead of dwell - 1, they are the sequencer's three faults, each a `[[fault]]` of `signoff/lna.toml` on the logic_bench row.

The flow repairs at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of the kit. The SDC (`flow/tgc_sequencer.sdc`) loads each t output with 0.6 pF, which is the t pins of 16 channels (about 17 fF each) and 1.6 mm of wire, under a 1.5 ns max transition. The flow's repair puts a buf_12 on each output. start and rst_n have no input delay. Each has a set_max_delay of 5 ns to its first flip-flop, without clock latency, and no hold check. The other inputs and the outputs have 5 ns of each clock period, counted from the mean clock arrival, and every path has 5 % early and late derates. The measurement counts routing DRC entries, antenna violations and unrouted nets, and the slew and capacitance violators against the Liberty's and the SDC's limits at each corner. No max fanout is set. Its slack uses the flow's one SPEF extraction, not max RC at slow and min RC at fast, read again after the SDC so that the port loads are timed.

The figures below come from `signoff sim signoff/lna.toml flow` on commit a15f5fc, run with NUM_CORES=1 beside a transient of the channel. The slack between flip-flops and the slowest t edges are from report_checks and report_check_types, run by hand with the same SDC on that run's `6_final.odb` and SPEF.

| Figure | Limit | Value |
|---|---|---|
| violations | 0 | 0 |
| routing DRC, antenna, unrouted nets | 0 | 0, 0, 0 |
| slew and capacitance violators, both corners | 0 | 0, 0 |
| setup slack, slow | at least 0 | 4.390 ns (15.05 ns between flip-flops) |
| hold slack, slow | at least 0 | 0.324 ns |
| setup slack, fast | at least 0 | 4.808 ns (18.44 ns between flip-flops) |
| hold slack, fast | at least 0 | 0.158 ns |
| slowest t edge, slow and fast | at most 1.5 ns | 1.04 ns, 0.52 ns |
| cells, without taps and fill | | 156 |
| flip-flops | | 22 |
| flow and measurement time, one core | | 78 s |

The worst setup slack at both corners is on the 5 ns bound from start to its first flip-flop, and the worst hold slack on the removal check of the t flip-flops' reset. `signoff sim signoff/lna.toml logic` and `signoff sim signoff/lna.toml reset` on the same commit gave failures = 0 and unknowns = 0. On copies patched with each fault, the logic bench (`python3 -m semquell.logic bench`) gave 714 failures with the reset synchroniser bypassed, 7 174 with the start synchroniser reset to ones and 23 211 with dwell_one_long.

`make rtl` runs the flow's own synthesis step (the OpenROAD flow scripts with `flow/config.mk`, up to `1_2_yosys.v`) in `build/rtl/synth/` and copies its netlist to `build/rtl/tgc_sequencer_gl.v`. d_cosim therefore runs the cells that the flow places, before the flow's buffers and resizing. The step takes a few seconds, against about a minute for the whole flow, which CI already runs once in the flow bench. The rule reads the platform's DONT_USE_CELLS from the flow at every build (its `print-DONT_USE_CELLS` target) and stops if the netlist holds one of them (`python3 -m semquell.flow cells`). The netlist that Yosys made with the tt Liberty alone held two cells of that list, lpflow_inputiso1p_1 and lpflow_isobufsrc_1. The rule then compiles the netlist with the kit's cell Verilog behind `rtl/tgc_sequencer_cosim.v` into `build/rtl/tgc_sequencer_cosim.vvp`, for ngspice's d_cosim (`simulation="ivlng"`), and reruns the logic bench (seed 1) and the reset test on it. The wrapper has one input vector, clk rst_n start dwell9 ... dwell0 first2 first1 first0, and one output vector, t7 ... t1, both in the order of d_cosim's nodes.

The `tgc` bench runs that program in the channel's transient with first = 7 and dwell = 40. It requires the steps 7, 6, ..., 0 after the start and nothing else, each step but the last 40 clocks long to within half a clock, and step 7 loaded two to three clocks after the start edge, with 5 ns more for the netlist's unit delays and the bridge's edge. Any other record fails with a message that names the step. Samples on which the lines of one step are still crossing apart, for at most 1 ns, belong to no step. In `signoff sim signoff/lna.toml tgc --corner tt` on commit a15f5fc, step 7 was loaded 2.54 clocks after the start edge, steps 7 to 1 lasted 40.00 clocks each and the worst step error was 0.0247 dB, at step 5.

`signoff sim sweeps/tgc_cells.toml tgc_cells --corner tt` on commit a15f5fc ran the transient with the flow's netlist as transistors, and its reader stopped at one sample of the load on which t1 was still below the threshold while t2 to t7 were above it. Read again with the reader of commit 2cd7b79, which allows 1 ns of such skew, that waveform gives a load 2.44 clocks after the start edge, steps of 39.98 to 40.00 clocks and a worst step error of 0.0254 dB. `make tgc-cells` then ran on commit 626af31, on the repaired stage (see Long sweeps).

## Running it

The project needs ngspice, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys with its slang front end, the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and `signoff`, the sign-off tool installed on the design machines. Python 3.11 with pytest and matplotlib (`requirements.txt`) runs the tests of the benches, the model fit and the table and plot scripts.

| Command | What it does |
|---|---|
| `make model` | compiles `model/lna.va` into `build/model/lna.osdi` |
| `make layout` | runs the Magic scripts in `layout/`, GDS in `build/layout/` |
| `make extract` | extracts the drawn blocks (`signoff extract`) into `build/extracted/`, for the block configurations |
| `make` | the three above, then every bench once at tt (`signoff sim`), results in `build/characterise/` |
| `make test` | pytest, then layout and extraction, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings`, `make codes`, `make model-sweeps`, `make curves`, `make tgc-cells` | the long sweeps above, outside CI |
| `make tgc-plot` | the `tgc` bench at tt, and `doc/tgc_steps.png` from its waveform |
| `make plots` | the datasheet's curves in `doc/` from `doc/data/`, with matplotlib |
| `make plot` | `doc/layout.png` from the GDS files, with KLayout's Python (`$PYTHON_EXE`) |
| `make rtl` | the sequencer's netlist and its d_cosim `.vvp` in `build/rtl/`, with the bench and reset test rerun on that netlist |
| `make flow` | the sequencer's OpenROAD flow and its measurement (`python3 -m semquell.flow`), results in `build/flow/` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.
