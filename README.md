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
 dcg -- Cc_f --+-- lvt follower -- outp -- 10 pF
 dcs -- Cc_f --+-- lvt follower -- outn -- 10 pF        bias: iref 10 uA -> vbsrc vbcg vbunit vbf vbsink; vbcs -> vbp
```

Noise cancellation holds when k_c gm2 R_CS = R_CG / Rs, with k_c the divider of Cc2 against M2's gate. After trim the differential gain from the source is R_CG / Rs times the follower loss, whatever the input match. Equal branch gains need the match condition as well, so the output common mode after trim is set by how far g_in Rs is from 1.

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| in | input | from the transducer through a coupling capacitor, 500 ohm source |
| outp, outn | output | differential output, 10 pF each |
| iref | input | 10 uA reference current flowing into the pin |
| trim3..trim0 | input | static CMOS trim code, trim3 the MSB |

The nominal trim code is 6, the code that cancels at tt. The datasheet, `doc/datasheet.rst`, gives the trim procedure and every figure with the run that made it.

## Blocks

| Block | File | Contents |
|---|---|---|
| CG stage | `spice/cg_stage.spice` | M1, input current source M3 with its degeneration |
| CS stage | `spice/cs_stage.spice` | M2 and its replica diode (four of M2's fingers), Cc2, gate bias resistor, pfet bleed |
| Loads | `spice/loads.spice` | R_CG (7 units) and R_CS (2 units) of res_high_po, with dummies |
| Trim DAC | `spice/trim_dac.spice` | 12 base units and binary legs of 2.62 uA units, each leg steered to vbcs or to a dump diode |
| Bias | `spice/bias.spice` | reference mirror, M1 and M3 replicas, DAC bias, the bleed's bias from one finger of M2 on vbcs, follower bias, filters |
| Follower | `spice/follower.spice` | AC coupling, nfet_01v8_lvt follower, sink |
| Top | `spice/lna.spice` | the blocks above, one follower on each drain |

## Layout

The two gain stages, the trim DAC and the loads are drawn, each by one Magic script in `layout/` that places the PDK's device generators and paints the straps between them. `make layout` writes the GDS into `build/layout/`. The plot below is made by `make plot` (`layout/plot.py`) from those files.

![Core layout](doc/layout.png)

| Block | Matching | Area (um2) |
|---|---|---|
| cg_stage | M1 (24 fingers) over M3 (16 fingers), a tied-off dummy finger at each end of both, the four Rdeg segments side by side | 2260 |
| cs_stage | one row of 46 fingers: a dummy, 20 of M2, the 4 replica fingers at the centre, 20 of M2, a dummy; Cc2 as 22 identical 30 x 30 um MIM units; the bleed apart | 25315 |
| trim_dac | the 28 unit pfets in a 7 x 4 common-centroid array inside a ring of 26 dummies, switches and inverters below | 1947 |
| loads | one row of 11 identical segments, D A A A B A B A A A D (A of R_CG, B of R_CS, D dummy) | 700 |

The areas are the `CELL.area_um2` figures of the block configurations in `signoff/`. Every substrate tap of a block is on vss, and its n-wells are on vdd. The wires between blocks are estimated in `spice/lna.spice` for the blocks placed in one row. Bias and followers are not drawn yet and stay schematic, with estimated wire loads.

## Results

All figures below come from one `make test` run (its `signoff run signoff/lna.toml` and the four block runs) on commit ec921eb, at the four corners of the specification. The four core blocks are simulated from their extracted netlists (Magic, capacitance only) and bias and followers from their schematics. signoff labels such rows "met on the schematic", because two blocks have no layout. "Worst" is the worst corner, or the worst of 30 fixed-seed mismatch samples at each of the four corners. "After trim" means at the code that the trim search picked in that run.

| Row | Figure | Limit | Worst | Where | Trim | Netlist |
|---|---|---|---|---|---|---|
| gain | differential gain from the source at 7 MHz | at least 20 dB | 22.20 dB | ff_cold | after | core extracted |
| bandwidth | upper -3 dB frequency | at least 15 MHz | 39.8 MHz | ss_hot | after | core extracted |
| noise_figure | noise figure at 7 MHz | at most 4.5 dB | 2.99 dB | ss_hot | after | core extracted |
| s11 | input S11 at 7 MHz | at most -10 dB | -16.3 dB | ss_hot | after | core extracted |
| output_cm | output common mode over differential | at most -20 dB | -23.1 dB | ss_hot | after | core extracted |
| output_cm_mismatch | the same, 30 samples at each corner | at most -20 dB | -22.5 dB | ss_hot | after | core extracted |
| trim_range | chosen code | 1 to 14 | 3 to 11 | ff_cold, ss_hot | after | core extracted |
| trim_range_mismatch | chosen code, 30 samples at each corner | 1 to 14 | 3 to 12 | ff_cold, ss_hot | after | core extracted |
| power | supply power at code 15 | at most 3 mW | 2.64 mW | tt | code 15 | core extracted |
| saturation | least Vds - Vdsat over 16 codes | at least 0 mV | 92.2 mV | ss_cold | every code | core extracted |
| function_typical | transient gain of a 7 MHz tone | at least 20 dB | 23.8 dB | tt | code 6 | core extracted |
| function | the same at every corner | at least 20 dB | 22.7 dB | ff_cold | code 6 | core extracted |
| stability | peaking above the 7 MHz gain | 0 to 1 dB | 0 dB | every corner | code 6 | core extracted |
| model | model against transistors, gain at 7 MHz, worst of 16 codes | at most 0.5 dB | 0.012 dB | ss_hot | every code | model and core extracted |
| model_noise_figure | model against transistors, NF at the chosen code | at most 0.5 dB | 0.042 dB | ff_cold | after | model and core extracted |
| model_trim_code | the model picks the trim search's code | the same code | the same at every corner | every corner | after | model and core extracted |
| noise_figure_typical (stretch) | noise figure at tt | at most 3 dB | 2.78 dB | tt | after | core extracted |
| hd2 (stretch) | second harmonic at 100 mV output | at most -40 dBc | -46.5 dBc | tt | code 6 | core extracted |

The two model rows beyond the gain are the project's own. They hold the model's noise figure to the same 0.5 dB as its gain, and its choice of code to the trim search's, because integrators will trim in their own simulations.

The chosen codes over the 30 seeds are 5 to 6 at tt, 5 at ss_cold, 11 to 12 at ss_hot and 3 to 4 at ff_cold, against 6, 5, 11 and 3 without mismatch. Each drawn block also passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS in its own configuration, with one row judged with that block extracted and its neighbours as named in the bench's command:

| Configuration | Row | Worst | Where |
|---|---|---|---|
| `signoff/cg_stage.toml` | s11 | -16.3 dB | ss_hot |
| `signoff/cs_stage.toml` | noise_figure | 2.99 dB | ss_hot |
| `signoff/trim_dac.toml` | trim_range | codes 3 to 11 | ff_cold, ss_hot |
| `signoff/loads.toml` | gain | 22.20 dB | ff_cold |

All three planted faults are caught:

- R_CS built from one of its two segments, planted in both the schematic and the layout script, pushes the code to 15 at every corner and fails trim_range in `signoff/lna.toml`.
- The loads wired to the wrong drains in the top cell leave every block as it was, so the model, fitted from the blocks, still puts R_CG on dcg. It then differs from the transistors by 8.6 to 14.7 dB and fails the model row.
- An R_CS strap moved onto an end dummy fails LVS in `signoff/loads.toml`.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`.

At tt and code 6 the ac bench's per-generator noise summary (`noise ... 1`, run by hand on the deck that `signoff sim signoff/lna.toml ac --corner tt` writes, with the core extracted) gives F - 1 = 0.90. M2 makes 68 % of the amplifier's own output noise (of which flicker is 25 points), cg_stage 17 % (M3 and its degeneration, with M1's residue of 0.6 %), the loads 7 %, the bleed 4 %, the followers 2 % and the bias block 1 %.

## Model

`model/lna.va` is a Verilog-A model of the whole amplifier with the pins of `spice/lna.spice`, compiled by OpenVAF (`make model` writes `build/model/lna.osdi`, which ngspice loads with `pre_osdi`). It follows the circuit's equations: g_in + jwC_in at `in` about its bias point, the common-gate branch current into R_CG parallel C_dcg with M1's output resistance, the cancelling branch k_c gm2(code) into R_CS parallel ro2 parallel C_dcs with the bleed, each follower as a gain behind a coupling high-pass with an output conductance, and the supply current by code. The trim bits are decoded against vdd/2. The main noise generators are current sources with fitted white, 1/f and 1/f^2 densities, and each branch has second- and third-order terms.

The `model` bench (`semquell/model.py`) fits the parameters at its own corner in every run. It wires the blocks as in the top cell, cuts each measured port out of its net (an inductor keeps the DC path, a 1 F capacitor drives the port through a 1 ohm sense), and takes each block's admittances at 100 kHz and 7 MHz at every code, the short-circuit noise at 100 kHz, 1 MHz and 7 MHz, and DC sweeps for the curvatures. It then runs the model and the transistors at the 16 codes and prints the largest gain difference, the noise-figure difference at the trim search's code and whether the model picks that code. The card it fitted is left in the run folder as `lna_fit.model`.

## Long sweeps

Records too long for CI are make targets whose tables are committed with the run that made them, failures included:

| Command | Table | What |
|---|---|---|
| `make model-sweeps` | `sweeps/model.md` | gain and NF of the model from 100 kHz to 100 MHz at every code and corner, and HD2 and HD3 against output amplitude (10 to 300 mV), checked against the transistors' transient at 100 mV |
| `make codes` | `sweeps/code.md` | the trim search on the transistors from 0 to 85 C in 5 C steps, and from 1.71 to 1.89 V at 0, 27 and 85 C |
| `make crossings` | `crossings/results.md` | the crossings of the specification's ranges that the four corners leave out, with 30 seeds each |
| `make curves` | `doc/data/` | gain, NF and S11 against frequency at the four corners after trim, and the codes over the seeds, for the datasheet |

Their last runs, on commit ec921eb, all passed. The figures below are after trim (at the code the search chose), with the core extracted and bias and followers from schematics. The HD figures are at the model's own code, on the model and on those transistors.

- Over temperature and supply at tt, the search chooses 4 at 0 C to 9 at 85 C (1.8 V), and 10 at 85 C and 1.71 or 1.74 V. The worst NF is 3.13 dB and the worst output common mode -25.3 dB, both at 85 C.
- Over the crossings, every row is met. The worst NF is 3.31 dB and the least saturation margin 43 mV (M3), both at ss, 85 C, res low. The output common mode is tightest at ff, 85 C, 1.71 V with res high, at -21.6 dB over the seeds, where the codes reach 13.
- The model's HD2 at 100 mV lies within 0.5 dB of the transistors' at every corner (-44.9 to -51.1 dBc). Its HD3 is 2 to 5 dB off at three corners and 18 dB low at ss_hot, where the transistors give -80.9 dBc.

## Running it

The project needs ngspice, OpenVAF, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff`, the sign-off tool installed on the design machines. Python 3.11 with pytest and matplotlib (`requirements.txt`) runs the tests of the benches, the model fit and the table and plot scripts.

| Command | What it does |
|---|---|
| `make model` | compiles `model/lna.va` into `build/model/lna.osdi` |
| `make layout` | runs the Magic scripts in `layout/`, GDS in `build/layout/` |
| `make extract` | extracts the drawn blocks (`signoff extract`) into `build/extracted/`, for the block configurations |
| `make` | the three above, then every bench once at tt (`signoff sim`), results in `build/characterise/` |
| `make test` | pytest, then layout and extraction, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings`, `make codes`, `make model-sweeps`, `make curves` | the long sweeps above, outside CI |
| `make plots` | the datasheet's curves in `doc/` from `doc/data/`, with matplotlib |
| `make plot` | `doc/layout.png` from the GDS files, with KLayout's Python (`$PYTHON_EXE`) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.
