Semquell receive LNA
====================

Design
------

Semquell is the receive low-noise amplifier of one channel of a CMUT probe ASIC. It is built in SKY130 with the 1.8 V devices only. It amplifies a band centred at 7 MHz from a 500 ohm source and drives a differential output with 10 pF on each side. The two drains of the input stage feed a time-gain stage with eight steps of 3 dB, AC-coupled, and each of its outputs drives a low-threshold source follower.

The input stage is a single-ended to differential noise-cancelling balun. A common-gate nfet M1 at 88 uA matches the source (gm + gmb near 2.2 mS) and passes the signal to its drain load R_CG without inversion. A common-source nfet M2 takes the same input through Cc2 (about 40 pF) and inverts it onto R_CS, so the signal adds between the two drains, dcg and dcs. M1's channel noise current behaves differently. It flows out of dcg and into the input node, so it leaves a voltage of one sign at dcg and, after inversion by M2, a voltage of the same sign at dcs. The two cancel in the differential output when

::

   k_c gm2 Z_CS = R_CG / Rs,   Z_CS = R_CS || ro2 || r_bleed

where k_c is the divider of Cc2 against M2's gate and Z_CS the whole resistance at dcs. At that point the differential gain from the source is R_CG / Rs times the time-gain stage's gain and the follower loss, whatever the input match. Both loads are built from one 1.3 kohm resistor unit, 7 in series for R_CG (9.1 kohm) and 2 for R_CS (2.6 kohm), so R_CG / R_CS = 3.5. M2's output resistance and the bleed's bring Z_CS down to about 2.15 kohm at tt, so cancellation needs k_c gm2 = 8.6 mS there (8.98 mS at ss_hot and 8.15 mS at ff_cold), not the 7 mS that R_CS alone would ask. The condition with R_CS alone would put the cancelling codes at 2, 5 and 0 to 1 at tt, ss_hot and ff_cold, where the search finds 6, 11 and 3. These figures come from the independent measurement of the third design review round (case R25). Equal gains in the two branches need the match condition g_in Rs = 1 as well, so the output common mode after trim is set by how far the input is from match.

M2's own noise is not cancelled, and it dominates what the amplifier adds. At tt and code 6 it makes 68 % of the amplifier's own output noise (flicker 25 points of it), and M1's residue is 0.6 %. These shares come from ngspice's per-generator noise summary, run by hand on the deck that ``signoff sim signoff/lna.toml ac --corner tt`` writes on commit ec921eb, with the core extracted.

The product k_c gm2 is fixed by a resistor ratio and by Rs, but gm2 at a fixed current is not. At equal current it falls about 12 % from tt to ss_hot (design review, case R25; the hand estimate of case R2 was 16 to 19 %), so M2's current is trimmed. A 4-bit current DAC feeds a replica diode made of four of M2's own fingers, and M2 (40 fingers) mirrors it 10:1. The DAC gives 12 base units plus 8, 4, 2 and 1 units switched by trim3 to trim0, each unit 2.62 uA, so the replica carries (12 + code) x 2.62 uA. A pfet bleed from vdd into dcs takes part of M2's current, so that R_CS carries only the rest and M2 keeps its headroom. The bleed is biased from one finger of M2 on vbcs, so it follows the code, from 42 % of M2's current at code 0 to 48 % at code 15 (tt).

The code is chosen by the trim search in simulation. It steps the 16 codes inside one ngspice run and ranks them by M1's own contribution to the differential output noise at 7 MHz, with the input terminated in 500 ohm. That contribution passes through zero at cancellation for any input match, so the code with the least of it is the code nearest the cancellation point. Equal values go to the lower code. Two plainer criteria miss the point (design review, case R1):

- Source-referred noise keeps falling past cancellation and picks code 15.
- Total output noise with a noisy termination picks code 0.

Block diagram
-------------

::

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

Pins
----

The top cell is ``lna``, with its ports in the order vdd, vss, in, outp, outn, iref, trim0, trim1, trim2, trim3, t1, t2, t3, t4, t5, t6, t7.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Use
   * - vdd
     - supply
     - 1.71 to 1.89 V
   * - vss
     - supply
     - ground, and every substrate tap
   * - in
     - input
     - from the transducer, 500 ohm source. The node is biased inside the IP, so the source must be AC-coupled (1 nF in every testbench).
   * - outp
     - output
     - follower on dcg, 10 pF load. outp - outn is non-inverting from the source.
   * - outn
     - output
     - follower on dcs, 10 pF load
   * - iref
     - input
     - 10 uA reference current flowing into the pin, sunk by an nfet diode to vss
   * - trim3..trim0
     - input
     - static CMOS trim code, trim3 the MSB. The pins have no pull resistor, so each bit must be tied or driven.
   * - t1..t7
     - input
     - time-gain step lines, CMOS levels from the sequencer. The step is the number of lines high (t1 first), each step 3 dB less gain. All low is step 0, the full gain. Each line drives one inverter of the stage, and must be tied or driven.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Condition
   * - Supply
     - 1.71 to 1.89 V, nominal 1.8 V
   * - Temperature
     - 0 to 85 C
   * - Source
     - 500 ohm, AC-coupled
   * - Signal
     - centred at 7 MHz
   * - Reference
     - 10 uA into iref
   * - Load
     - 10 pF from each output to ground
   * - Trim
     - static code 0 to 15, nominal 6
   * - Time-gain step
     - 0 to 7, step 0 for every row of the specification

We judge the specification at four corners of the SKY130 device models, with the resistor and capacitor corners moved with the process:

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 14 14 40

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - What it stresses
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - nominal figures, the nominal code, power at code 15 and the stretch rows
   * - ss_cold
     - ss
     - 1.71
     - 0
     - high
     - headroom, so the saturation row over all 16 codes is run here
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
     - the weakest devices and the highest code, which limit bandwidth, noise figure, S11 and output common mode
   * - ff_cold
     - ff
     - 1.89
     - 0
     - low
     - the strongest devices and the lowest code, with resistors low, which limit gain

The two mismatch rows are judged over 30 fixed-seed samples at each of the four corners. Six crossings of the specification's ranges are run outside CI by ``make crossings``: ss at 0 C and at 85 C with resistors low, ff at 85 C and 1.71 V with resistors low and high, ff at 0 C and 1.71 V, and ss_hot again, which adds the saturation check at that corner.

Results
-------

Every figure below comes from ``signoff run signoff/lna.toml --only spec`` on commit cabb1f4, at the four corners and, where a row says so, over 30 fixed-seed mismatch samples at each, with the time-gain stage at step 0 unless the row steps it. That run ended SIGNOFF PARTIAL, because it left out the faults; its four unmet rows of our own are named below. All seven leaf blocks are simulated from their extracted netlists (Magic, capacitance only), and only the wires between blocks are estimated, as capacitors in the top cell. "After trim" means at the code that the trim search chose in the same run, at that corner or sample. The README compares every row with the run on the schematics of bias, the stage and the followers (the ``.ci/run`` on commit f7af9ce).

.. list-table::
   :header-rows: 1
   :widths: 20 14 13 13 12 14 14

   * - Row
     - Limit
     - Worst
     - Where
     - Trim
     - Netlist
     - Bench
   * - gain
     - at least 20 dB
     - 27.20 dB
     - ff_cold
     - after
     - seven leaves extracted
     - trim
   * - bandwidth
     - at least 15 MHz
     - 27.7 MHz
     - ss_hot
     - after
     - seven leaves extracted
     - trim
   * - noise_figure
     - at most 4.5 dB
     - 3.10 dB
     - ss_hot
     - after
     - seven leaves extracted
     - trim
   * - s11
     - at most -10 dB
     - -16.0 dB
     - ss_hot
     - after
     - seven leaves extracted
     - trim
   * - output_cm
     - at most -20 dB
     - -39.3 dB
     - ss_hot
     - after
     - seven leaves extracted
     - trim
   * - output_cm_mismatch
     - at most -20 dB
     - -38.2 dB
     - ss_hot, sample 24
     - after
     - seven leaves extracted
     - trim, 30 seeds a corner
   * - trim_range
     - 1 to 14
     - 3 to 11
     - ff_cold, ss_hot
     - after
     - seven leaves extracted
     - trim
   * - trim_range_mismatch
     - 1 to 14
     - 3 to 13
     - ff_cold, ss_hot sample 16
     - after
     - seven leaves extracted
     - trim, 30 seeds a corner
   * - power
     - at most 3 mW
     - 2.65 mW
     - tt
     - code 15
     - seven leaves extracted
     - power
   * - saturation
     - at least 0 mV
     - 92.2 mV
     - ss_cold
     - all 16 codes
     - seven leaves extracted
     - sat
   * - function_typical
     - at least 20 dB
     - 28.6 dB
     - tt
     - code 6
     - seven leaves extracted
     - tran
   * - function
     - at least 20 dB
     - 27.7 dB
     - ff_cold
     - code 6
     - seven leaves extracted
     - tran
   * - stability
     - 0 to 1 dB
     - 0 dB
     - every corner
     - code 6
     - seven leaves extracted
     - ac
   * - tgc_function_typical
     - at most 1 dB
     - 0.071 dB
     - tt
     - code 6
     - seven leaves extracted
     - tgc
   * - tgc_function
     - at most 1 dB
     - 0.673 dB
     - ss_hot
     - code 6
     - seven leaves extracted
     - tgc
   * - logic_bench, logic_reset
     - 0
     - 0, 0
     -
     -
     - RTL
     - logic, reset
   * - flow_violations
     - 0
     - 0
     -
     -
     - routed sequencer
     - flow
   * - slack_slow, hold_slow
     - at least 0
     - 4.390 ns, 0.324 ns
     - slow
     -
     - routed sequencer
     - flow
   * - slack_fast, hold_fast
     - at least 0
     - 4.808 ns, 0.158 ns
     - fast
     -
     - routed sequencer
     - flow
   * - model
     - at most 0.5 dB
     - 0.030 dB
     - ss_hot
     - all 16 codes
     - model and seven leaves extracted
     - model
   * - noise_figure_typical (stretch)
     - at most 3 dB
     - 2.88 dB
     - tt
     - after
     - seven leaves extracted
     - trim
   * - hd2 (stretch)
     - at most -40 dBc
     - -50.6 dBc
     - tt
     - code 6
     - seven leaves extracted
     - tran

Our model rows hold the model to the same transistors. Its noise figure at the trim search's code is within 0.5 dB (worst 0.037 dB, ff_cold). Its choice of code is the same at tt, ss_cold and ff_cold. At ss_hot it picks 12 where the search picks 11, because M1's noise at the two codes differs by only 0.6 % on the transistors, so this row is listed as unmet. Its fundamental at 0.05 to 0.2 V EMF at step 0 and at 10 to 40 mV EMF at step 7 is within 1.5 dB (worst 0.87 dB, ss_hot), and its gain at each step within 0.5 dB (worst 0.028 dB, ss_cold). The locked ``startup`` row holds the constant-gm reference's current after vdd and iref ramp from zero to 2.5 to 8 uA, and it came up to 3.47 to 5.00 uA. Our rows for the steps, the offsets, the glitch, step 7's distortion and the supply are given under Time-gain steps and Supply rejection. Every gain and noise figure is at 7 MHz, and every noise figure is from ``.noise`` (see Trim).

Each drawn block passes its own configuration (``signoff run signoff/<block>.toml`` on commit cabb1f4), with DRC and LVS clean and one row judged with that block extracted: noise figure 3.10 dB (bias), s11 -16.0 dB (cg_stage), noise figure 3.10 dB (cs_stage), codes 3 to 11 (trim_dac), gain 27.20 dB (loads), gain 27.20 dB (tgc_stage) and bandwidth 27.7 MHz (follower). Each row's worst corner is ss_hot, or ff_cold for the codes and the gains. The stacked MIM unit passes its own (``signoff/mim_stack.toml``), with its extracted capacitance 1.043 to 1.055 times its two devices'.

Plots
~~~~~

.. figure:: gain_nf.png

   Differential gain from the source and noise figure against frequency, after trim, at the four corners, core extracted. Data: ``signoff run sweeps/curves.toml`` (the sweep of ``make curves``), started on commit 5cb00c4, step 0, copied by ``sweeps/collect.py`` into ``doc/data/curves_*.csv``. Plot: ``doc/plots.py`` (``make plots``).

.. figure:: s11.png

   Input S11 against 500 ohm at the four corners, after trim, from the same run and script.

.. figure:: codes.png

   Chosen code at each corner without mismatch, and the codes of the 30 mismatch samples, from the ``.ci/run`` on a clean clone of commit f7af9ce (``doc/data/codes.csv``, written by ``sweeps/collect.py`` after that run's folder was copied into the working clone, so the file's header names the working clone's commit), plotted by ``doc/plots.py``.

.. figure:: hd.png

   HD2 and HD3 of the model against differential output amplitude at tt, code 6 and step 0, with the extracted transistors' transient at 100 and 300 mV. Data: ``make model-sweeps`` (``signoff run sweeps/model.toml``, started on commit 5e7937e, table written on f7af9ce), written by ``sweeps/model_table.py`` into ``doc/data/hd_*.csv``. On the repaired stage the model's HD3 reads 16 to 24 dB low, so the model is unverified here. Plot: ``doc/plots.py``.

Trim
----

Finding the code in simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search is the ``trim`` bench. ``signoff sim signoff/lna.toml trim --corner tt`` runs it at one corner. It prints the chosen code with the gain, bandwidth, noise figure, S11 and output common mode at that code, and writes all 16 codes with M1's share and the total output noise into ``trim_codes.csv`` in the run folder. The codes are stepped with ``alterparam`` and ``reset`` in one ngspice run, so a mismatch sample keeps its draw across the codes. M1 is found by its nets, as every transistor in cg_stage with drain and source on dcg and in, so a device that extraction splits into fingers is summed as a whole.

In the run named under Results, with the seven leaves extracted, the search chose the codes below. The schematics of bias, the stage and the followers gave 6, 6, 12 and 3 without mismatch (the ``.ci/run`` on commit f7af9ce). The crossings' codes come from the ``make crossings`` run on commit 626af31, on the schematics of those three blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Without mismatch
     - 30 seeds
   * - tt
     - 6
     - 5 to 7
   * - ss_cold
     - 5
     - 5 to 6
   * - ss_hot
     - 11
     - 11 to 13
   * - ff_cold
     - 3
     - 3 to 4
   * - the six crossings
     - 4 to 12
     - 3 to 13

The code follows temperature more than process. At tt and 1.8 V it rises from 4 at 0 C to 9 at 85 C, about one step every 15 C, and supply moves it by one at most (``make codes``, ``sweeps/code.md``, which also runs 1.71 to 1.89 V at 0, 27 and 85 C). The highest code over all runs, 13, comes from mismatch seeds at ff, 85 C, 1.71 V with resistors and capacitors high, where the output common mode is -40.0 dB over the seeds, as tight as at ss_hot (``crossings/results.md``). ``make codes`` ran on the repaired stage (started on commit 5e7937e, its table written on f7af9ce) and ``make crossings`` on commit 626af31.

Window and its ends
~~~~~~~~~~~~~~~~~~~

The replica current runs from 12 units at code 0 to 27 units at code 15 (31.4 to 70.7 uA, and nominally ten times that in M2). One code is 2.62 uA, about 5.6 % of the 18 units that cancel at tt. The window spans 0.67 to 1.5 of that current. Every DAC leg is steered either to the replica or to a dump diode, so every unit source conducts and stays saturated at every code.

The chosen code must lie in 1 to 14, at every corner and in every mismatch sample (rows trim_range and trim_range_mismatch). This leaves one code at each end, because the search only sees the 16 codes. A choice of 0 or 15 means that the cancellation point lies at or beyond that end of the window, and the row fails even when the other figures pass. The planted fault that builds R_CS from one of its two units is caught this way, with code 15 at every corner. Codes 0 and 15 are still valid settings. The saturation row covers all 16 codes at ss_cold, and the power row is taken at code 15, the largest current.

Finding the code on a die
~~~~~~~~~~~~~~~~~~~~~~~~~

M1's share of the output noise cannot be separated from the other generators at the pins, so the search criterion cannot be measured on a die. The total output noise and the noise figure do not mark the cancellation point either (see Design). A die is therefore set from simulation:

- With no knowledge of the die's process or temperature, use the nominal code 6, the code that cancels at tt.
- Where the process corner and operating temperature of a die are known, the code that the search chose at the nearest corner can be used instead.

Neither choice breaks a limit in the runs made so far. In the trim bench's per-code tables (``trim_codes.csv``) of the ``.ci/run`` on commit f7af9ce, every one of the 16 codes meets the gain, bandwidth, noise figure, S11 and output common-mode limits at all four corners and in all 120 mismatch samples: the least margins are a gain of 26.3 dB (ff_cold, code 0), f-3dB of 28.2 MHz, S11 of -15.7 dB and an output common mode of -39.1 dB (ss_hot, code 15), and a noise figure of 3.35 dB (ss_hot, code 0). On the first cut of the stage the same held over the 186 runs of ``make crossings`` on commit 95aed97, where the least margin was a noise figure of 3.67 dB at code 0 (ss, 85 C, resistors low, one seed); the per-code tables of the crossings on the repaired stage were not read. The saturation check covers every code too, at ss_cold and at the crossings. The transient, stability and HD2 rows were run at code 6 only, and the power row at code 15.

Noise figure
~~~~~~~~~~~~

Every Semquell noise figure in this datasheet comes from ngspice's ``.noise`` analysis of v(outp, outn) at 7 MHz, with the source resistor declared noiseless (``noisy=0``). Its noise at 290 K is added by formula, following the IEEE definition of the noise factor at the standard reference temperature:

::

   F  = 1 + N_out / (4 k T0 Rs |H|^2),   T0 = 290 K,   Rs = 500 ohm
   NF = 10 log10(F)

N_out is the output noise density of the amplifier and H is the differential gain from the source EMF, both at 7 MHz. The source is kept out of the simulation because ngspice computes the noise of a resistor with an instance ``temp=`` at a temperature off by 27 C. Every other generator is in N_out, including flicker noise, the bias block and the followers.

Time-gain steps
---------------

The echo falls with depth, so the gain after the amplifier rises with time after each transmit. A stage between the drains and the followers gives eight steps of 3 dB, from step 0 (t1 to t7 low, the full gain that every binding row is judged at) to step 7 (21 dB less). The sequencer of the Logic section steps it over a receive line.

The stage takes dcg and dcs through 3 pF MIM capacitors onto the gates of an NMOS pair (24 fingers of 5/0.6 um a side), biased at vbg through 500 kohm. Each side has its own tail (vbt), so without mismatch no DC current crosses the degeneration between the two sources and a step moves no bias point. Under mismatch the pair's offset sees the stage's gain, which is the step, so a step moves the output's DC level (see Offset at a step below). The pair's area, four times that of the first cut, was chosen for that. Its replica stands on 8 x 15 kohm, which puts the sources near 0.53 V at tt and 0.48 V at ss_cold, so that the tails stay saturated while the sources follow the gates at step 7. The tails and the pair's bias replica (vbg) take their current from a beta multiplier in the bias block, 88 uA a tail at tt, whose current is n Vt ln(8) / R_B with R_B of res_high_po. The pair's gm then follows the poly and the temperature of its own degeneration, whose step-0 value is only about half poly, so the steps hold where the poly is low or the pair hot. The beta multiplier has a trickle start-up of about 1 % from the reference feed. An lvt cascode with its gate on vdd sits on each drain, which keeps the pair's Miller capacitance off the coupling divider and off dcg and dcs. The loads are 2.9 kohm of res_high_po to vdd, and the DC-coupled followers (150 uA each) take op and on. The side driven from dcs drains into op, so outp keeps the sign of dcg.

The degeneration is a string of res_high_po segments in two mirrored halves, about 1.6 kohm at step 0 (two centre parts of 400 ohm and the on-resistance of the fourteen switches). Segment k, one part in each half, is shorted by its own pair of 60 um lvt nfet switches while t_k is low. Step s therefore has segments 1 to s in the string, and each step opens or closes exactly one switch pair. The segments were sized from simulations of the stage in the channel, because the switches, the body effect of the sources near 0.53 V and the sources' capacitance all move the steps away from the plain formula R_L / (n (R_deg / 2 + 1/gm)). They put the errors at tt near -0.05 dB, between ss_hot, where the switches are slowest, and ff_cold. The largest segments sit next to the sources.

Each switch has a half-size dummy at each end, which is on while the switch is off. When a switch changes state the dummies take back its channel and overlap charge, which would otherwise reach the output through the different impedances behind the pair's two gates. Each t pin feeds two regenerating inverters, then one driver for the switch pair and one for its dummies. The dummies' driver takes its input one stage earlier and has a strong pfet and a weak nfet, so the dummies turn on as the switches let go of their charge and let go of their own as the switches take theirs. The drivers' edges are about 1 ns, so the gain changes within a nanosecond or so of the pin's edge.

The stage adds about 5 dB at step 0 and costs 0.12 dB of noise figure at tt (2.78 dB before it, 2.90 dB with it, from the ``steps`` runs below against the ``make test`` run on commit ec921eb). On the first cut of the stage it made 7.2 % of the amplifier's own output noise at tt (commit 95aed97, see the README), and that summary was not run again on the repaired stage. Power at code 15 at tt is 2.65 mW against 2.64 mW before the stage, because the followers' 2 x 250 uA became 2 x 150 uA and the stage's tails add 2 x 88 uA. The stage's pair also rejects the common mode that the noise-cancelling stage leaves, so the output common mode after trim fell from -23.1 dB to about -42 dB at ss_hot.

Static steps at the trim code (the ``steps`` bench of the run named under Results, seven leaves extracted). The error is the step's 7 MHz gain less step 0's gain less 3 dB a step:

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 14 14

   * - Corner
     - Code
     - Worst step error
     - Worst output common mode
     - Least f-3dB
     - NF at step 0
   * - tt
     - 6
     - 0.041 dB
     - -29.1 dB
     - 32.2 MHz
     - 2.88 dB
   * - ss_cold
     - 5
     - 0.349 dB
     - -29.1 dB
     - 30.4 MHz
     - 2.59 dB
   * - ss_hot
     - 11
     - 0.646 dB, not met
     - -20.9 dB
     - 27.7 MHz
     - 3.10 dB
   * - ff_cold
     - 3
     - 0.269 dB
     - -38.0 dB
     - 36.6 MHz
     - 2.85 dB

The same steps with the sequencer acting, in one transient of the whole channel (the ``tgc`` bench of the same run, code 6, 3 mV EMF at 7 MHz, first = 7, dwell = 40). Each step's tone is measured over its whole cycles after the first 250 ns of the step:

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 12

   * - Corner
     - Step 1
     - Step 2
     - Step 3
     - Step 4
     - Step 5
     - Step 6
     - Step 7
     - Worst
   * - tt
     - +0.016
     - +0.023
     - +0.024
     - +0.032
     - +0.044
     - +0.059
     - +0.071
     - 0.071 dB
   * - ss_cold
     - +0.064
     - +0.116
     - +0.167
     - +0.232
     - +0.305
     - +0.368
     - +0.396
     - 0.396 dB
   * - ss_hot
     - +0.185
     - +0.312
     - +0.415
     - +0.507
     - +0.591
     - +0.655
     - +0.673
     - 0.673 dB
   * - ff_cold
     - -0.053
     - -0.096
     - -0.150
     - -0.191
     - -0.225
     - -0.245
     - -0.236
     - 0.245 dB

The switches' resistance tracks neither the poly nor temperature. The pair's gm follows its poly only as far as the constant-gm reference makes it, and the capacitance at the string's open taps shunts the high steps. Together these leave the static steps between -0.27 and +0.65 dB at the four corners on the extracted stage. On the schematic the range was -0.17 to +0.36 dB, and up to 0.85 dB over the crossings (ss, 85 C, res low; ``crossings/results.md``, ``make crossings`` on commit 626af31, schematic stage). The error at ss_hot misses our slow row, and the attempts to narrow the spread are recorded in ``doc/failures.rst``. The locked rows hold every step of the transient to 1 dB. Our own rows hold the static steps to 0.5 dB at tt, to 0.47 dB at ss_cold and ss_hot and to 0.35 dB at ff_cold (the first measurement plus at most 0.2 dB), the output common mode to -20 dB and f-3dB to 25 MHz at every step.

Offset at a step. Under mismatch the pair's offset reaches the output through the stage's gain, so every step moves the output's DC level, most at the high-gain end. The ``jumps`` bench takes the operating point at steps 0 to 7 in one run of one die at code 6. With the seven leaves extracted, the run named under Results gives a worst single step of 0.89 mV and a worst start of 2.66 mV over 30 fixed seeds at tt (sample 27), with root-mean-square values of 0.39 and 1.19 mV. The other corners were run on the schematic stage, over the same 30 seeds (``make jumps`` on commit 5e7937e, ``sweeps/jumps.md``), in mV, with sigma the root mean square over the seeds:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Single step, worst
     - Single step, sigma
     - Start (0 to 7), worst
     - Start, sigma
   * - tt
     - 0.82
     - 0.36
     - 2.48
     - 1.07
   * - ss_cold
     - 0.75
     - 0.34
     - 2.28
     - 1.03
   * - ss_hot
     - 0.83
     - 0.35
     - 2.64
     - 1.09
   * - ff_cold
     - 0.80
     - 0.36
     - 2.40
     - 1.06

The first cut of the stage, with a pair of a quarter of the area, gave 1.50 to 1.63 mV and 4.76 to 4.92 mV on the same seeds (``make jumps`` on commit 9f0eb1c). Our rows hold the worst of the 30 seeds at tt to 1 mV for a single step and 3 mV for a start.

A step glitch is the largest departure of the differential output from the tone that it settles to, within 200 ns of the step, with 1 mV EMF at 7 MHz (``glitch`` bench). One transient runs a start (step 0 to 7, every switch pair at once) and then every single step from 7 to 6 down to 1 to 0. A second transient does the same with no tone. Each step's pin edge is placed where the settled tones before and after the step are equal, so that the change of gain alone leaves no departure there. The instant comes from each step's AC amplitude and phase: the output lags 13.7 to 20.0 degrees more at step 0 than at step 7 on the extracted stage. The figures below come from the run named under Results (seven leaves extracted), each cell giving the glitch with the tone and then with none, in mV:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Step
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 0 to 7
     - 2.86, 1.64
     - 2.95, 1.86
     - 4.29, 2.41
     - 3.16, 2.38
   * - 7 to 6
     - 0.44, 0.50
     - 0.31, 0.27
     - 0.44, 0.54
     - 0.60, 0.63
   * - 6 to 5
     - 0.28, 0.32
     - 0.30, 0.22
     - 0.31, 0.38
     - 0.41, 0.43
   * - 5 to 4
     - 0.22, 0.25
     - 0.29, 0.19
     - 0.23, 0.30
     - 0.32, 0.34
   * - 4 to 3
     - 0.25, 0.21
     - 0.29, 0.17
     - 0.25, 0.25
     - 0.27, 0.32
   * - 3 to 2
     - 0.32, 0.21
     - 0.33, 0.14
     - 0.33, 0.22
     - 0.33, 0.29
   * - 2 to 1
     - 0.45, 0.24
     - 0.44, 0.16
     - 0.48, 0.22
     - 0.44, 0.29
   * - 1 to 0
     - 0.59, 0.23
     - 0.65, 0.18
     - 0.62, 0.21
     - 0.54, 0.25

With no tone a single step departs at most 0.63 mV (7 to 6 at ff_cold), and a start 1.6 to 2.4 mV. With the tone a step departs further by about the tone's slope times the drivers' delay from the pin's edge to the switches: 1.2 mV/ns for a start, and a quarter of that between steps 1 and 0. Our rows hold a start to 2.5 mV and the worst single step to 0.6 mV. On the extracted stage a start misses at every corner and a single step at ss_cold, ss_hot and ff_cold, and both rows are listed as unmet with their attempts (``doc/failures.rst``). On the schematics, with the earlier instants (the zero crossing of the mean phase of the two tones, where they differ most), a start gave 1.32 to 1.87 mV and step 1 to 0 gave 0.47 to 0.85 mV.

Noise figure at each step, after trim, in dB (the ``steps`` runs above). Above step 0 the stage's own noise, the followers and the bias set an output floor of about 18 nV/sqrt(Hz), so NF rises as the gain falls:

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Corner
     - Step 0
     - Step 1
     - Step 2
     - Step 3
     - Step 4
     - Step 5
     - Step 6
     - Step 7
   * - tt
     - 2.88
     - 2.99
     - 3.19
     - 3.56
     - 4.22
     - 5.28
     - 6.83
     - 8.87
   * - ss_cold
     - 2.59
     - 2.68
     - 2.86
     - 3.18
     - 3.74
     - 4.67
     - 6.07
     - 7.96
   * - ss_hot
     - 3.10
     - 3.21
     - 3.41
     - 3.77
     - 4.40
     - 5.42
     - 6.91
     - 8.91
   * - ff_cold
     - 2.85
     - 2.97
     - 3.20
     - 3.62
     - 4.36
     - 5.54
     - 7.23
     - 9.37

At step 7 the string is nearly open and the sources follow the gates, so the tails must keep their saturation over the whole swing that the front end delivers. With 20 mV EMF at 7 MHz (``distortion`` bench of the run named under Results, seven leaves extracted) HD3 is -56.3, -52.0, -50.8 and -56.5 dBc at tt, ss_cold, ss_hot and ff_cold, against our row of -40 dBc, and HD2 is -36.2, -35.1, -34.5 and -35.6 dBc. On the schematics they were -57.4, -53.8, -50.8 and -57.4 dBc and -36.9, -36.0, -35.3 and -36.1 dBc. The first cut gave HD3 of -32.8 dBc at tt and -28.1 dBc at ss_cold. HD2 at step 7 is the common-mode distortion of the front end, which the pair rejects less when it is heavily degenerated.

The linear input range is the largest source EMF at 7 MHz at which both HD2 and HD3 of the differential output stay at or below -40 dBc, at code 6 (``make linear-range`` on commit 5e7937e, ``sweeps/linear_range.md``, found by bisection to within 2.7 %). It was run on the schematics of bias, the stage and the followers, and not yet on the extracted leaves. In mV:

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - Step 0
     - Step 1
     - Step 2
     - Step 3
     - Step 4
     - Step 5
     - Step 6
     - Step 7
   * - tt
     - 9.6
     - 14.1
     - 14.8
     - 14.8
     - 14.4
     - 14.4
     - 14.1
     - 14.1
   * - ss_hot
     - 10.7
     - 12.6
     - 13.3
     - 13.3
     - 13.3
     - 13.0
     - 13.0
     - 13.0

HD3 of the pair sets the range at step 0, and HD2 of the front end at every other step. The first cut of the stage gave 9.4 and 12.3 mV at steps 0 and 7 at tt (``make linear-range`` on commit c44d51b).

.. figure:: tgc_steps.png

   The differential output of the ``tgc`` transient at tt: step 0, the start, then steps 7 down to 0 at 1 us a step.

Supply rejection
----------------

Supply ripple at 7 MHz reaches the differential output through any difference in how the two drains follow vdd. The ``supply`` bench puts 10 mV at 7 MHz on vdd through 1 ohm with the input terminated, at code 6, and refers the differential output to the 7 MHz gain. M2's output resistance takes current from dcs to ground, so at first dcs followed vdd by 0.74 where dcg followed it by 0.90, and the figure was about 41 dB (design review, case R24). A 0.2 pF MIM capacitor from the bleed's gate line (vbp) to vss now lets the bleed's gate follow vdd by about 93 %, so the bleed's current rises with the supply and makes up for ro2. With the seven leaves extracted the figure is 57.7, 55.3, 50.4 and 72.6 dB at tt, ss_cold, ss_hot and ff_cold (the ``supply`` bench of the run named under Results), against our row of 50 dB. On the schematics it was 63.1, 60.2, 55.1 and 54.8 dB (the ``.ci/run`` on commit f7af9ce). The extraction moves the two drains' balance, and ss_hot keeps 0.4 dB of margin. The cancellation of ro2 is exact at one bleed current only, so the figure moves with the code. Hand runs of the same deck on the schematics gave 47 to 58 dB at codes 0 and 15. On the extracted leaves code 0 at ss_hot falls below the 50 dB of the row, to 44.0 dB, and code 15 gives 56.1 dB (hand runs of the same deck at ss_hot on commit e82500f).

The noise figure at tt is about 2.9 dB (F = 1.95), so the source's own 2.83 nV/sqrt(Hz) gives an input noise of 3.96 nV/sqrt(Hz) in all. Supply noise referred to the input must stay below 0.6 nV/sqrt(Hz) to cost less than 0.1 dB. At the row's 50 dB that allows about 190 nV/sqrt(Hz) on vdd at 7 MHz. The output common mode follows the supply much more closely (about 30 dB below the gain), because the stage's loads return to vdd, so a receiver must reject it.

Changes from the 0.35 um resistive-feedback design
--------------------------------------------------

Semquell replaces the resistive-feedback common-source amplifier of the thesis *Low Noise Amplifier Design for Hybrid Ultrasound CMUT/Piezoelectric Probes: CMUT receiver amplifier designs in AMS-0.35 um CMOS process* (O. Matti, University of South-Eastern Norway, 2023). That design (section 3.3.4) sets its gain by the ratio of the feedback resistor to the source resistance (a gain near -R_F / R_CMUT, with R_F = 4 kohm) and has an input resistance near 1/gm of its input device. The common-gate amplifier of section 3.4 also matches the source with an input resistance near 1/gm, but keeps the noise of its input device. Section 5.1 names a single-ended to differential common-gate common-source noise-cancelling scheme as future work for it, and Semquell is built on that scheme. The same section asks for a study of harmonic distortion and for layout with post-layout simulation, which are taken up here by the hd2 row and the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 20 24 34

   * - Figure
     - Thesis target (section 3.1)
     - Thesis resistive-feedback design (section 4.4)
     - Semquell specification
   * - Supply
     - 3.3 V
     -
     - 1.71 to 1.89 V
   * - Centre frequency
     - 7 MHz
     -
     - 7 MHz
   * - Bandwidth
     - 10 MHz
     - unity-gain frequency 85.41 MHz
     - upper -3 dB frequency at least 15 MHz
   * - Gain at 7 MHz
     - above 20 dB
     - 20.04 dB
     - at least 20 dB, differential from the source EMF
   * - Noise figure at 7 MHz
     - below 3 dB
     - 6.98 dB
     - at most 4.5 dB, and at most 3 dB at tt as a stretch row
   * - Load
     - 10 pF
     -
     - 10 pF on each output
   * - Power
     - at most 5.9 mW
     - 188.76 uW
     - at most 3 mW at tt and code 15

Three changes follow from the move to a 1.8 V CG-CS stage.

Headroom at 1.8 V
~~~~~~~~~~~~~~~~~

The thesis design runs from 3.3 V (section 3.1). Here the supply can be 1.71 V, and each branch stacks a resistor load over its transistor. In the CG branch, 88 uA in R_CG drops about 0.8 V, and the input node sits near 0.45 V, set by M3 and its degeneration. M1 keeps about 300 mV above its Vdsat at ss_cold (sat bench of the ``make test`` run). The CS branch takes the trim and runs nominally at 314 to 707 uA over the codes. In R_CS alone that would drop 1.5 to 1.6 V at ss_hot after trim and leave M2 0.1 to 0.2 V (design review, case R3). The pfet bleed from vdd into dcs supplies 40 to 49 % of M2's current over the codes and corners, so R_CS carries only the rest. The bleed is biased from a finger of M2 on vbcs, so it follows the code. With a fixed bleed, V(dcs) fell to 0.41 V at tt, 85 C, 1.74 V and code 15, M2's output conductance doubled over the window, and the search chose code 15 there (design review, case R14). With the tracking bleed, V(dcs) at code 15 and tt is 0.83 V.

The two drains then sit at different DC levels, and dcs moves with code and corner, from 1.42 V (ff_cold, code 0) down to 0.64 V (ss_hot, code 15) in the model bench's operating points of the ``make test`` run. To give the next stage the same bias at every code and corner, each drain is AC-coupled (3 pF and 500 kohm, a corner near 100 kHz). The coupling first fed the followers' gates, biased from vbf, and now feeds the time-gain stage's pair, biased from vbg, whose outputs sit at one level and drive the followers directly.

Followers for the 10 pF load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the thesis design the amplifier's own output drives 10 pF, and the load and the output conductance form the dominant pole (section 4.2). Its gain at 7 MHz, 20.04 dB, is already about 5 dB below its low-frequency gain of 25.00 dB (section 4.4). Here the gain comes from R_CG / Rs, so R_CG is large, and 10 pF on dcg alone would put the pole at 1 / (2 pi R_CG C_L), about 1.75 MHz for 9.1 kohm, below the signal band. Each output is therefore an nfet_01v8_lvt source follower of 10 fingers of 4 um, which moves the output pole to roughly gm / (2 pi C_L). They first ran at 250 uA from the drains (gm near 4.9 mS, a pole near 80 MHz). Behind the time-gain stage, whose loads are 2.9 kohm, they run at 150 uA each (gm 2.7 to 3.3 mS over the corners), DC-coupled from the stage's outputs, and the two draw 0.3 mA.

Trimmed cancellation
~~~~~~~~~~~~~~~~~~~~

The resistive-feedback gain depends on a ratio, so process variation is expected to cancel (section 3.3.4). Semquell's gain after cancellation is also a ratio, R_CG / Rs, but reaching cancellation needs an absolute transconductance, k_c gm2 = (R_CG / Z_CS) / Rs, from a device whose gm at a fixed current falls about 12 % from tt to ss_hot (design review, case R25). In the ``make test`` run the cancelling current runs from 15 units at ff_cold (code 3) to 23 units at ss_hot (code 11), 0.83 to 1.28 of the 18 units at tt. M2's current is therefore set by the 4-bit DAC, with a window wide enough for mismatch as well.

Verilog-A model
---------------

``model/lna.va`` is a behavioural model of ``lna`` for channel simulations. Its pins are those of the top cell, in the same order. ``make model`` compiles it with OpenVAF into ``build/model/lna.osdi``, which ngspice loads with ``pre_osdi``, and an instance reads ``N1 vdd vss in outp outn iref trim0 trim1 trim2 trim3 t1 t2 t3 t4 t5 t6 t7 lna_fit`` with a ``.model lna_fit lna`` card. Its parameters hold at one corner, so a card is fitted at each corner. The ``model`` bench writes the card it fitted into its run folder as ``lna_fit.model``.

The model follows the circuit's own equations:

- The input node carries M3's current with the input loss and capacitance (M1, M3 and Cc2 against M2's gate), about its bias point.
- M1 is a current from dcg into ``in``, with second- and third-order terms in its gate-source voltage and its output conductance, into R_CG in parallel with C_dcg.
- M2 is k_c gm2(code) times the input behind the Cc2 against R_b2 high-pass, with its curvature, into R_CS in parallel with ro2(code), C_dcs and the bleed(code). Its current, transconductance and output conductance are quadratic in the code, its second- and third-order terms cubic, and the bleed linear.
- The time-gain stage loads each drain with the gate resistor seen through its coupling capacitor and with the pair's input capacitance. Behind the coupling high-pass it is a differential transconductance, one value for each step, and a common-mode transconductance, into the load and cascode at op and on. Each step has its own large-signal curve, with terms of the second to the seventh order in the differential voltage.
- Each follower is a gain with its curvature from op or on, with an output conductance that bends with the current it drives into the load.
- The supply current is linear in the code, and ``iref`` is a conductance about its bias point. The trim bits and the t lines are decoded against vdd/2 by a 20 mV wide step, and the step is the number of t lines high.
- Noise is a current source at each of M1 (dcg to ``in``), M3 with Rdeg, M2 with the bleed, R_CG, R_CS and each follower output, each with a white, a 1/f and a 1/f^2 density. The stage's noise is one source from op to on, fitted at step 0 and scaled at each other step by the ratio measured at 7 MHz.
- At large signal, M1's and M2's currents are bounded smoothly between zero and the current that pulls their drain to their source's rest level, the bleed stops at vdd, the time-gain stage's differential current stays within the largest that its sweep reached at the step, each follower's level stays within the rails and a follower pulls down at most its sink current. Each cubic holds out to three sweep spans and runs on at its small-signal slope beyond.

The bench fits every parameter at its own corner in every run. It wires the blocks as in the top cell and cuts each measured port out of its net. An inductor keeps the DC path to the neighbours, and a 1 F capacitor drives the port through a 1 ohm current sense. The two followers are driven in antiphase, as in use, because they share bias lines that are no AC ground at 7 MHz. The bench takes each block's two-port admittances at 100 kHz and 7 MHz at every code, the short-circuit noise at 100 kHz, 1 MHz and 7 MHz, and DC sweeps for the curvatures. M2 is swept driving R_CS, so that the drain's own swing is in its curvature. The time-gain stage is measured as a four-port at every step in a second run at code 0, with its differential output noise. Its pair is swept at its gates (gate_g and gate_s, forced by name) over 1.2 V of differential voltage either side of zero at every step. Each step's current is taken back through the model's limiter and fitted out to where it passes 0.8 of its largest, in error relative to the square of the voltage.

The high steps need their own curve. There the pair's sources follow its gates, so the tail on the low side leaves saturation, and the gain expands by about 3 dB at 40 mV EMF before it saturates, while HD3 rises by 13 to 16 dB for each doubling of the tone. Terms fitted at step 0 and scaled with each step's gain cannot show this, and a cubic cannot follow the onset, so the curve has terms up to the seventh order. The bench then runs the model and the extracted transistors at the 16 codes at step 0, and at the eight steps at the trim search's code (``model_steps``, at most 0.5 dB).

In the run named under Results, with the seven leaves extracted, the model agreed with the transistors as follows:

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 16 18 16

   * - Corner
     - Gain, worst of 16 codes
     - NF at the chosen code
     - Code chosen
     - Fundamental, six tones at steps 0 and 7
     - Gain, worst of 8 steps
   * - tt
     - 0.026 dB
     - 0.027 dB
     - 6, the same
     - 0.74 dB
     - 0.023 dB
   * - ss_cold
     - 0.028 dB
     - 0.022 dB
     - 5, the same
     - 0.66 dB
     - 0.028 dB
   * - ss_hot
     - 0.030 dB
     - 0.023 dB
     - 11, the model 12
     - 0.87 dB
     - 0.027 dB
   * - ff_cold
     - 0.024 dB
     - 0.037 dB
     - 3, the same
     - 0.66 dB
     - 0.023 dB

On the first cut of the stage, with the curve at each step (``signoff sim signoff/lna.toml model --corner tt`` and ``--corner ss_hot`` on commit 8df9edc, 124 s and 100 s), every model row was met:

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 16 18 16

   * - Corner
     - Gain, worst of 16 codes
     - NF at the chosen code
     - Code chosen
     - Fundamental, step 0 and step 7
     - Gain, worst of 8 steps
   * - tt
     - 0.017 dB
     - 0.031 dB
     - 6, the same
     - 0.48 dB, 0.16 dB
     - 0.015 dB
   * - ss_hot
     - 0.017 dB
     - 0.027 dB
     - 11, the same
     - 0.38 dB, 0.17 dB
     - 0.014 dB

ss_cold and ff_cold were not run with the model bench on that commit.

The model has been compared with the transistors at large signal for 7 MHz tones from 500 ohm at the trim search's code, of 0.05 to 0.2 V EMF at step 0 and of 10, 20 and 40 mV EMF at step 7. The fundamental's gain agrees within 1.5 dB, the ``model_compression`` row. At step 7 the transistors' gain rises from 7.70 to 8.10 dB over the three tones at tt, and the model's from 7.68 to 7.93 dB, in the ``.ci/run`` on commit f7af9ce. On the first cut of the stage, whose tails left saturation earlier, the transistors' gain rose from 8.19 to 11.34 dB (commit 8df9edc). Before the model had the time-gain stage (``signoff sim signoff/lna.toml model`` at each corner on an earlier state of this work, whose commit did not land) the worst differences were 0.48 to 1.07 dB, each at 0.2 V EMF. Beyond 0.2 V EMF at step 0 and 40 mV EMF at step 7 the model is bounded but not verified. At tt and code 6 the model's gain lies within 0.04 dB of the transistors from 100 kHz to 31.6 MHz and 0.47 dB below them at 100 MHz, and its noise figure within 0.17 dB from 1 MHz to 100 MHz. Below 1 MHz its noise figure reads high, 13.9 against 13.2 dB at 316 kHz and 31.4 against 29.9 dB at 100 kHz (``make model-sweeps`` against ``make curves``, both on commit 95aed97).

The model does not cover these:

- Distortion is not verified. In the ``make model-sweeps`` run on commit f7af9ce (``sweeps/model.md``), on the repaired time-gain stage, which checks 100 and about 300 mV of differential output at step 0 and 10, 20 and 40 mV EMF at step 7 against the transistors' transient, the model's HD3 at step 0 reads 16 to 24 dB low at every corner (-76.3 against -58.3 dBc at 100 mV at tt). On the first cut of the stage (run on commit ef2699d) it agreed within 1 dB at every corner, and the transistors' HD3 has not moved, so the stage's fitted curve at step 0 no longer carries the pair's third-order term. Its cause is open. The model's HD2 at step 0 reads 0.9 to 3.5 dB low at tt, ss_cold and ff_cold and up to 6 dB low at ss_hot.
- At step 7 the model is verified at 10 mV EMF at tt and ff_cold only. Elsewhere its HD3 reads 4 to 19 dB low and its HD2 up to 15.6 dB low (ss_hot, 40 mV EMF). A likely part of the step-7 gap is the gates' common level. The differential sweep holds it fixed, but in use the gates carry a common-mode tone of 3 to 4 % of the differential one at tt (a transient of the transistors at step 7 that we ran by hand on the first cut), and at the high steps the pair's differential current depends on the common level. The model has no such cross term, and we have not tried one yet.
- The bias currents are those of a 10 uA reference, so the model does not follow iref. It has no supply rejection, no start-up and no mismatch.
- Noise is placed per device. The correlated noise of the bias lines is lumped into M1's and M3's sources, which sets the 100 kHz figure above.

Logic
-----

The time-gain steps are driven by a small sequencer, ``rtl/tgc_sequencer.sv``, synthesised for sky130_fd_sc_hd. It sits beside a group of 16 channels, and each channel takes its outputs on t1 to t7. Step s has t1 to ts high. The trim bits stay static pins, decoded inside trim_dac by transistors that LVS checks with the rest of that block.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - 40 MHz
   * - rst_n
     - input
     - asserted low asynchronously, released on the second clock edge after it rises
   * - start
     - input
     - asynchronous, from the transmit controller, through two synchroniser flip-flops, and high and then low for at least two clocks (50 ns) each
   * - dwell[9:0]
     - input
     - clocks per step, static while a line runs, 0 acts as 1
   * - first[2:0]
     - input
     - step loaded by a start, static while a line runs
   * - t[7:1]
     - output
     - registered thermometer of the step, to the t1 to t7 pins of 16 channels (0.6 pF a line with its wire)

After reset the step is 0. A start that the synchroniser first samples high at clock edge n loads ``first`` at edge n + 2. The step then falls by one every ``dwell`` clocks and holds at 0 until the next start, and a start during a line restarts it from ``first``. The thermometer register is the step itself, so t comes straight from flip-flops. With first = 7 and dwell = 40 the load follows the start edge by two to three clocks, and step 0 comes 7 us after the load.

A start pulse shorter than one clock can fall between two edges and be lost, so start must be high and then low for at least two clocks each. Reset ends on the second rising edge after rst_n rises, and the synchroniser samples start from the third edge on. A start already high when reset is released counts as a start, and it must still be high on the third and fourth edges.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Limit
     - Value
   * - failures of the self-checking bench (Icarus, seeds 1 to 3, 200 000 clocks each)
     - 0
     - 0
   * - outputs x or z after reset, every other input unknown
     - 0
     - 0
   * - routing DRC, antenna and unrouted nets after the stock OpenROAD flow
     - 0
     - 0
   * - slew and capacitance violators at the slow and fast corners
     - 0
     - 0
   * - setup and hold slack, slow corner (ss, 100 C, 1.60 V), 40 MHz, 5 % derate
     - at least 0
     - 4.390 ns and 0.324 ns
   * - setup and hold slack, fast corner (ff, -40 C, 1.95 V)
     - at least 0
     - 4.808 ns and 0.158 ns
   * - slowest t edge into 0.6 pF, slow and fast corner
     - at most 1.5 ns
     - 1.04 ns and 0.52 ns
   * - cells without taps and fill, of which flip-flops
     -
     - 156, 22

These come from ``signoff sim signoff/lna.toml`` with the ``logic``, ``reset`` and ``flow`` benches on commit a15f5fc. The t edges are from report_check_types, run by hand with the same SDC on that flow run's final database and SPEF.

The self-checking bench drives start pulses of exactly two clocks high and two low from 49 phases of the clock, 0.5 ns apart, besides random starts, restarts and dwell and first values. It also releases resets with start held high, or with start raised zero to three clocks after rst_n rises, and its model takes start as low on the two edges that end reset. The slack uses the flow's one SPEF extraction, not max RC at slow and min RC at fast. Each t output is loaded with 0.6 pF under a 1.5 ns max transition, and the flow puts a buf_12 on each. start and rst_n are bounded to 5 ns to their first flip-flop with no hold check, and that bound sets the worst setup slack at both corners.

In the channel's transient the sequencer runs in Icarus, through ngspice's d_cosim, as the netlist of the flow's own synthesis step with the kit's cell Verilog. The build stops if that netlist holds a cell of the platform's DONT_USE_CELLS, which it reads from the flow. The outputs reach the stage's own drivers through 1 kohm with 0.2 ns edges (the ``tgc`` bench, see Time-gain steps). The bench fails unless the steps run 7, 6, ..., 0, each 40 clocks long to within half a clock, with the load two to three clocks after the start edge. ``make tgc-cells`` runs the same transient with the cells as transistors from the kit's cell netlists, outside CI, and records its result in ``sweeps/tgc_cells.md``.

The faults planted for CI are two circuit faults, one layout fault and three logic faults:

- R_CS built from one of its two units, in both the schematic and the layout script. Cancellation then needs twice the transconductance, and the search picks code 15, which fails trim_range.
- The loads wired to the wrong drains in the top cell. Every block stays as it was, so the model, fitted from the blocks, still puts R_CG on dcg, and it disagrees with the transistors, which fails the model row.
- An R_CS strap moved onto an end dummy, which makes R_CS three units in the layout against two in the schematic and fails LVS of loads.
- The sequencer's dwell count reloaded with dwell instead of dwell - 1, so every step lasts one clock too long, which the logic bench counts.
- The sequencer's reset synchroniser bypassed, so that the start synchroniser samples start two edges early after a reset, which the logic bench counts.
- The start synchroniser reset to ones, so that a start held high through a reset release is lost, which the logic bench counts.

Layout
------

Every leaf block is drawn by one Magic script that places the PDK's device generators and paints the straps between them, and every row is simulated with the seven leaves extracted (Magic, capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Block
     - Arrangement
     - Area (um2)
   * - bias
     - the reference and DAC-feed units in one common-centroid row with dummies, the 21 DAC unit diodes as one array, the replicas with their resistors as unit segments, the beta multiplier's nfets interdigitated, the stacked MIM filters over the vbcg MOS capacitor
     - 15646
   * - cg_stage
     - M1 (24 fingers) over M3 (16 fingers), each with a dummy finger at each end of its own diffusion, tied off as a shorted device, and the four Rdeg segments side by side
     - 2262
   * - cs_stage
     - one row of 46 fingers (a dummy, 20 of M2, the 4 replica fingers at the centre, 20 of M2, a dummy), Cc2 as 11 stacked 30 x 30 um MIM units over the devices, and the bleed apart
     - 13412
   * - trim_dac
     - the 28 unit pfets in a 7 x 4 common-centroid array inside a ring of 26 dummies, with the switches and inverters below
     - 1947
   * - loads
     - one row of 11 identical segments, D A A A B A B A A A D (A of R_CG, B of R_CS, D dummy)
     - 700
   * - tgc_stage
     - the pair and cascodes interdigitated with end dummies, the string halves mirrored with each switch pair beside its segment, the tails in common centroid on four resistor units a side, the couplings stacked over the string, the switch lines under a vss shield
     - 11168
   * - follower
     - the follower and its sink in one row, placed twice
     - 332.5

The areas are the cell areas that signoff reports for each block's own configuration. With both followers the leaves add up to 45 800 um2, over the channel budget of 38 000 um2 before the wires between blocks are drawn. Each block passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS in its own configuration. Every substrate tap is on vss and every n-well on vdd. Every MIM capacitor is a stacked unit (cap_mim_m3_2 over cap_mim_m3_1, the upper one turned and held 1.34 um short of the lower one's contact), which gives 3.07 pF in 913 um2 at 27 x 27 um, where a single device gives 1.47 pF in about 791 um2.

The time-gain stage's two string halves are mirror images down to each switch's metal2 bands, the metal1 bars that join its gates and the gate stubs, so every coupling from a t line into a string node is the same in both halves within 0.01 fF. Each switch line couples about 2.5 fF into its outer node and 1.5 fF into its inner one, through the device's own gate bar.

The wires between blocks are still estimated as capacitors on the nets of the top cell, for the blocks placed in one row 430 um long at 0.1 fF/um, until the channel is assembled as one cell.

.. figure:: layout.png

   The seven leaf blocks, from the GDS files that ``make layout`` writes, plotted by ``layout/plot.py`` (``make plot``).
