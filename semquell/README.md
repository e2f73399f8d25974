# Trim search, time-gain steps and saturation check

We measure the trim of the noise-cancelling stage, the time-gain steps and the saturation of the amplifier with three small Python programs that signoff runs as command benches, once per corner and mismatch sample. Each program writes one ngspice deck around `lna`, steps the 16 trim codes with `alterparam` and `reset` inside that one run, so a mismatch sample keeps its draw across the codes, and prints its figures as `name = number` lines at the end. Lines that start with `#` are notes and are not judged.

The deck includes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the files named by `--cells` and `spice/lna.spice` from the project root, and ngspice runs in `$SIGNOFF_DIR` with its own `.spiceinit`. Every leaf cell under `lna` must come from `$SIGNOFF_NETLIST` (the bench's `cell` list) or from a `--cells` file.

A drawn block's own configuration lists that block alone, so its trim bench names the neighbours on the command line, drawn ones as their extracted netlists and the others as schematics:

```
python3 -m semquell.trim --cells build/extracted/cg_stage.spice build/extracted/loads.spice build/extracted/trim_dac.spice spice/bias.spice spice/tgc_stage.spice spice/follower.spice
```

A named file that does not exist, or a block that two of the files define, stops the bench. `make extract` writes the extracted netlists.

## Testbench

| Element | Value |
| --- | --- |
| vdd, vss | `{vdd}` from the corner, and 0 V |
| iref | 10 uA from vdd |
| Source | `vsrc` (ac 1) through 500 ohm, noiseless, and 1 nF into `in` |
| Input current probe | 0 V source `vin` between the 1 nF and `in` |
| trim0 to trim3 | 0 V or vdd through 1 kohm, one parameter per bit |
| t1 to t7 | 0 V through 1 kohm (step 0), one parameter per line |
| Loads | 10 pF from outp and from outn to ground |

## Trim search

`python3 -m semquell.trim` runs, at every code, an AC point at 7 MHz, an AC sweep from 100 kHz to 1 GHz with 100 points a decade, and a 7 MHz noise analysis of v(outp, outn) with the per-generator summary. The code chosen is the one with the least output noise from M1, which is the point where the CS stage cancels the channel noise of the CG device. Values within a relative 1e-9 are a tie, and the lower code wins.

M1 is found by its nets, never by name. It is every transistor inside `cg_stage` with drain and source on `dcg` and `in`, in either order, so a device split by extraction is summed as a whole. A piece of an RC-extracted net (`dcg__*`) counts as the net. Its noise is the sum of the powers of every generator of every M1 device.

| Figure | Definition |
| --- | --- |
| `code` | Chosen trim code, 0 to 15 |
| `gain_db` | 20 log10 of \|v(outp) - v(outn)\| over the source EMF at 7 MHz |
| `f3db_mhz` | First frequency above the peak of the sweep where the differential gain is 3.01 dB below that peak, interpolated in dB over log frequency |
| `nf_db` | 10 log10(1 + Nout / (4 k 290 K 500 ohm \|H\|^2)), with Nout the output noise power density and H the gain from the EMF, both at 7 MHz |
| `s11_db` | 20 log10 \|(Zin - 500) / (Zin + 500)\|, Zin = v(in) / i(in) at the pin |
| `cm_db` | 20 log10 \|(v(outp) + v(outn)) / 2\| over \|v(outp) - v(outn)\| at 7 MHz |

The figures are those of the chosen code. `trim_codes.csv` in the run folder holds them for all 16 codes, with M1's share and the total output noise, for the datasheet.

## Time-gain steps

`python3 -m semquell.steps` writes the trim search's deck, codes and analyses unchanged, and appends to the same ngspice run the eight steps at the code that the search picks. ngspice picks that code itself from M1's generators after each code's noise analysis, by the search's rule, so that a mismatch sample keeps its draw. Python then parses the search as `semquell.trim` does and stops if its choice differs from the code that ngspice stepped.

At each step s (t1 to ts high) the bench runs the 7 MHz point, the sweep and a 7 MHz noise analysis, with the definitions of the trim search.

| Figure | Definition |
| --- | --- |
| `worst_step_error_db` | Largest \|G(s) - (G(0) - 3 s dB)\| over steps 0 to 7, G the differential gain from the EMF at 7 MHz |
| `worst_cm_db` | Highest `cm_db` over the steps |
| `least_f3db_mhz` | Lowest `f3db_mhz` over the steps |
| `nf_step0_db` | `nf_db` at step 0 |

Each step's gain, error, noise figure, common mode and f-3dB are printed as `#` notes and written to `steps.csv` in the run folder. The bench fails on every condition that fails the trim search, and when the log holds the steps' start, the code or a step other than once.

## The stage beyond step 0

Three more benches judge the time-gain stage where the small-signal step-0 rows do not look.

| Bench | Command | Figures |
| --- | --- | --- |
| jumps | `python3 -m semquell.jumps` | `jump_step_mv`, the largest change of v(outp) - v(outn) at one single step, and `jump_start_mv`, the change from step 0 to step 7, from DC operating points at steps 0 to 7 in one run (one die), code 6 |
| glitch | `python3 -m semquell.tgc glitch` | `glitch_start_mv` and `glitch_step_mv` (the worst of the seven single steps), the largest departure from the settled tone within 200 ns of the step, with a 1 mV EMF tone at 7 MHz; the same with no tone as `glitch_start_quiet_mv` and `glitch_step_quiet_mv` |
| distortion | `python3 -m semquell.distortion` | `hd2_step7_dbc` and `hd3_step7_dbc` of the differential output at step 7, 20 mV EMF at 7 MHz, over 20 cycles at a fixed timestep after 7 us |

The jumps deck holds its operating points to vntol = 1e-9 V, because the default left one step 0.7 uV off without mismatch. The glitch bench runs a start and then every single step 1 us apart, each placed where the output crosses zero, midway between the zero crossings of the step before and the step after, which it takes from an AC point at each step. `python3 -m semquell.linear_range` (`make linear-range`) finds, at one step, the largest EMF at which both HD2 and HD3 stay at or below -40 dBc, by bisection on a log scale between 2 and 64 mV.

## Saturation check

`python3 -m semquell.sat` runs an operating point at each code and reads `vds` and `vdsat` of every transistor with `print @device[...]`. The margin is |vds| - |vdsat|, because pfets and devices drawn with drain and source swapped read negative. `margin_mv` is the least margin over every checked transistor and every code, `vin_v` is v(in) at the code that sets it, and a `#` line names the device and the code.

A transistor is left out by its nets alone:

| Class | Rule |
| --- | --- |
| Switch or logic | Gate on a net whose name, at any level of the hierarchy, starts with `trim` or `sel`, ends with `_b`, or is a time-gain line (`t1` to `t7`) |
| MOS capacitor | Drain and source on one net |
| Held off | Gate on its own source, where that source is the lower terminal (for a pfet, the higher) at some code. A device whose gate sits on the named source while that source is the other way round at every code is a diode whose drain and source the extractor swapped, and it is checked |

Diode-connected transistors stay in the check, so a diode that carries no current at some code (an idle dump diode, say) shows up as a small negative margin. `sat_devices.csv` lists the least margin and its code for each checked transistor, and the class of each one left out.

## Failures

Each program exits with 1 and a message on stderr when:

- A signoff variable is missing, a `--cells` file is missing, a cell under `lna` is not defined, or a cell is defined in two files.
- ngspice exits non-zero, prints an error, or runs longer than 25 minutes (trim), 30 minutes (steps) or 15 minutes (sat).
- A code, a value or an M1 noise generator is missing from the log, or a value is not a number.
- The sweep never falls 3 dB below its peak.
- An operating point fell back to ngspice's transient operating point. This fails every program.

## Running by hand

```
SIGNOFF_DIR=/tmp/trim SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cells.spice python3 -m semquell.trim
```

The header can be a `.lib` of `sky130.lib.spice` with a section, `.temp` and `.param vdd=...`. The command runs from the project root. `signoff sim signoff/lna.toml trim --corner tt` does the same with the configured cells.

## Tests

`python3 -m pytest -q tests` checks the figures, the choice and the log readers against small logs in `tests/cases`. `tests/test_bench.py` covers the `--cells` files. `tests/test_ngspice.py` runs the three programs on a small stand-in circuit (`tests/cases/standin`, whose step lines shunt the outputs) with the SKY130 models, which takes about 40 s.

## Sequencer benches

`python3 -m semquell.logic bench` compiles `benches/tgc_sequencer_tb.sv` with the RTL in Icarus (`iverilog -g2012`) and runs it with seeds 1, 2 and 3 for 200 000 clocks each. It prints the sum of the three `failures` counts. `python3 -m semquell.logic reset` runs `benches/tgc_sequencer_reset_tb.sv` once and prints `unknowns`. Both work in `$SIGNOFF_DIR`, or in `build/logic` by hand.

`python3 -m semquell.flow` runs `flow/run.sh` from the project root and reads the two measurement logs that it leaves in `build/flow/`. It prints `violations` (routing DRC entries, antenna violations and unrouted nets), the setup and hold slack of each corner, and a note with the cell and flip-flop count and the wall time.

Each exits with 1 and prints no figure when:

- iverilog, vvp, the flow or a measurement exits non-zero, or runs longer than its time-out (5 minutes a simulation, 30 minutes for the flow).
- A log is missing or empty, a figure is missing, appears twice or is not a number.
- The bench ran another number of clocks than asked, or its `failures` disagrees with its FAIL lines. The reset test prints an ERROR line or an `unknowns` that disagrees with its UNKNOWN lines.
- A slack is not finite or lies a whole period or more from zero, which is what an unconstrained design reports, or the two corners count different violations or cells.

`tests/test_logic.py` and `tests/test_flow.py` check these readers against logs in `tests/cases/logic`.
