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
 dcs -- Cc_f --+-- lvt follower -- outn -- 10 pF        bias: iref 10 uA -> vbsrc vbcg vbunit vbp vbf vbsink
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

The nominal trim code is 5, the code that cancels at tt.

## Blocks

| Block | File | Contents |
|---|---|---|
| CG stage | `spice/cg_stage.spice` | M1, input current source M3 with its degeneration |
| CS stage | `spice/cs_stage.spice` | M2, Cc2, gate bias resistor, pfet bleed |
| Loads | `spice/loads.spice` | R_CG (7 units) and R_CS (2 units) of res_high_po, with dummies |
| Trim DAC | `spice/trim_dac.spice` | 16 base units, binary legs steered to the output or a dump, the M2 replica diode |
| Bias | `spice/bias.spice` | reference mirror, M1 and M3 replicas, DAC and bleed bias, follower bias, filters |
| Follower | `spice/follower.spice` | AC coupling, nfet_01v8_lvt follower, sink |
| Top | `spice/lna.spice` | the blocks above, one follower on each drain |

## Results

All figures below come from one `signoff run signoff/lna.toml` (the run inside `make test`) on the schematics, with the estimated wire loads, at the four corners of the specification. "Worst" is the worst corner, or the worst of the 30 fixed-seed mismatch samples at tt. "After trim" means at the code that the trim search picked in that run.

| Row | Figure | Limit | Worst | Where | Trim | Netlist |
|---|---|---|---|---|---|---|
| gain | differential gain from the source at 7 MHz | at least 20 dB | 22.2 dB | ff_cold | after | schematic |
| bandwidth | upper -3 dB frequency | at least 15 MHz | 42.5 MHz | ss_hot | after | schematic |
| noise_figure | noise figure at 7 MHz | at most 4.5 dB | 2.94 dB | ss_hot | after | schematic |
| s11 | input S11 at 7 MHz | at most -10 dB | -16.6 dB | ss_hot | after | schematic |
| output_cm | output common mode over differential | at most -20 dB | -24.6 dB | ss_hot | after | schematic |
| output_cm_mismatch | the same, 30 samples | at most -20 dB | -30.3 dB | tt | after | schematic |
| trim_range | chosen code | 1 to 14 | 2 to 12 | ff_cold, ss_hot | after | schematic |
| trim_range_mismatch | chosen code, 30 samples | 1 to 14 | 3 to 7 | tt | after | schematic |
| power | supply power at code 15 | at most 3 mW | 2.30 mW | tt | code 15 | schematic |
| saturation | least Vds - Vdsat over 16 codes | at least 0 mV | 91.8 mV | ss_cold | every code | schematic |
| function_typical | transient gain of a 7 MHz tone | at least 20 dB | 23.7 dB | tt | code 5 | schematic |
| function | the same at every corner | at least 20 dB | 22.6 dB | ff_cold | code 5 | schematic |
| stability | peaking above the 7 MHz gain | 0 to 1 dB | 0 dB | every corner | code 5 | schematic |
| model | model against transistors | at most 0.5 dB | not built | | | |
| noise_figure_typical (stretch) | noise figure at tt | at most 3 dB | 2.78 dB | tt | after | schematic |
| hd2 (stretch) | second harmonic at 100 mV output | at most -40 dBc | -46.6 dBc | tt | code 5 | schematic |

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`. No row is judged on an extracted layout yet.

At tt and code 5 the ac bench's per-generator noise summary (`noise ... 1`, run by hand from the `signoff sim signoff/lna.toml ac --corner tt` deck) gives F - 1 = 0.90. M2 makes 68 % of the amplifier's own output noise (43 % channel noise, 24 % flicker), the M3 source and its degeneration 15 %, the bleed 5 % and R_CG 6 %. M1's residue at the chosen code is under 0.5 %.

## Running it

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT` and `signoff`, the sign-off tool installed on the design machines. Python 3.11 with pytest runs the trim search tests.

| Command | What it does |
|---|---|
| `make` | runs every bench once at tt on the schematics (`signoff sim`), results in `build/characterise/` |
| `make test` | pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.
