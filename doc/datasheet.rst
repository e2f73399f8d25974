Semquell receive LNA
====================

Design
------

Semquell is the receive low-noise amplifier of one channel of a CMUT probe ASIC. It is built in SKY130 with the 1.8 V devices only. It amplifies a band centred at 7 MHz from a 500 ohm source and drives a differential output with 10 pF on each side. Each output is a low-threshold source follower, AC-coupled to one drain of the input stage.

The input stage is a single-ended to differential noise-cancelling balun. A common-gate nfet M1 at 88 uA matches the source (gm + gmb near 2.2 mS) and passes the signal to its drain load R_CG without inversion. A common-source nfet M2 takes the same input through Cc2 (about 40 pF) and inverts it onto R_CS, so the signal adds between the two drains, dcg and dcs. M1's channel noise current behaves differently. It flows out of dcg and into the input node, so it leaves a voltage of one sign at dcg and, after inversion by M2, a voltage of the same sign at dcs. The two cancel in the differential output when

::

   k_c gm2 R_CS = R_CG / Rs

where k_c is the divider of Cc2 against M2's gate. At that point the differential gain from the source is R_CG / Rs times the follower loss, whatever the input match. Both loads are built from one 1.3 kohm resistor unit, 7 in series for R_CG (9.1 kohm) and 2 for R_CS, so R_CG / R_CS = 3.5 and cancellation needs k_c gm2 = 7 mS with the 500 ohm source. Equal gains in the two branches need the match condition g_in Rs = 1 as well, so the output common mode after trim is set by how far the input is from match.

M2's own noise is not cancelled, and it dominates what the amplifier adds. At tt and code 6 it makes 68 % of the amplifier's own output noise (flicker 25 points of it), and M1's residue is 0.6 %. These shares come from ngspice's per-generator noise summary, run by hand on the deck that ``signoff sim signoff/lna.toml ac --corner tt`` writes on commit ec921eb, with the core extracted.

The product k_c gm2 is fixed by a resistor ratio and by Rs, but gm2 at a fixed current is not. It falls 16 to 19 % from tt to ss_hot (design review, case R2), so M2's current is trimmed. A 4-bit current DAC feeds a replica diode made of four of M2's own fingers, and M2 (40 fingers) mirrors it 10:1. The DAC gives 12 base units plus 8, 4, 2 and 1 units switched by trim3 to trim0, each unit 2.62 uA, so the replica carries (12 + code) x 2.62 uA. A pfet bleed from vdd into dcs takes part of M2's current, so that R_CS carries only the rest and M2 keeps its headroom. The bleed is biased from one finger of M2 on vbcs, so it follows the code, from 42 % of M2's current at code 0 to 48 % at code 15 (tt).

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
    dcg -- Cc_f --+-- lvt follower -- outp -- 10 pF
    dcs -- Cc_f --+-- lvt follower -- outn -- 10 pF        bias: iref 10 uA -> vbsrc vbcg vbunit vbf vbsink; vbcs -> vbp

Pins
----

The top cell is ``lna``, with its ports in the order vdd, vss, in, outp, outn, iref, trim0, trim1, trim2, trim3.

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

Every figure below comes from one ``make test`` run on commit ec921eb (its ``signoff run`` of ``signoff/lna.toml``, which ended SIGNOFF PASS), at the four corners and, where a row says so, over 30 fixed-seed mismatch samples at each. The four core blocks are simulated from their extracted netlists (Magic, capacitance only), and bias and the followers from their schematics with estimated wire loads. "After trim" means at the code that the trim search chose in the same run, at that corner or sample. The model rows compare the Verilog-A model, fitted in the same run, with those transistors.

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
     - 22.20 dB
     - ff_cold
     - after
     - core extracted
     - trim
   * - bandwidth
     - at least 15 MHz
     - 39.8 MHz
     - ss_hot
     - after
     - core extracted
     - trim
   * - noise_figure
     - at most 4.5 dB
     - 2.99 dB
     - ss_hot
     - after
     - core extracted
     - trim
   * - s11
     - at most -10 dB
     - -16.3 dB
     - ss_hot
     - after
     - core extracted
     - trim
   * - output_cm
     - at most -20 dB
     - -23.1 dB
     - ss_hot
     - after
     - core extracted
     - trim
   * - output_cm_mismatch
     - at most -20 dB
     - -22.5 dB
     - ss_hot, seed 3
     - after
     - core extracted
     - trim, 30 seeds a corner
   * - trim_range
     - 1 to 14
     - 3 and 11
     - ff_cold, ss_hot
     - after
     - core extracted
     - trim
   * - trim_range_mismatch
     - 1 to 14
     - 3 and 12
     - ff_cold, ss_hot
     - after
     - core extracted
     - trim, 30 seeds a corner
   * - power
     - at most 3 mW
     - 2.64 mW
     - tt
     - code 15
     - core extracted
     - power
   * - saturation
     - at least 0 mV
     - 92.2 mV (M3)
     - ss_cold
     - all 16 codes
     - core extracted
     - sat
   * - function_typical
     - at least 20 dB
     - 23.8 dB
     - tt
     - code 6
     - core extracted
     - tran
   * - function
     - at least 20 dB
     - 22.7 dB
     - ff_cold
     - code 6
     - core extracted
     - tran
   * - stability
     - 0 to 1 dB
     - 0 dB
     - every corner
     - code 6
     - core extracted
     - ac
   * - model
     - at most 0.5 dB
     - 0.012 dB
     - ss_hot
     - all 16 codes
     - model and core extracted
     - model
   * - noise_figure_typical (stretch)
     - at most 3 dB
     - 2.78 dB
     - tt
     - after
     - core extracted
     - trim
   * - hd2 (stretch)
     - at most -40 dBc
     - -46.5 dBc
     - tt
     - code 6
     - core extracted
     - tran

Two more rows are our own. ``model_noise_figure`` holds the model's noise figure at the trim search's code to the transistors' within 0.5 dB (worst 0.042 dB, ff_cold), and ``model_trim_code`` requires the model to pick the same code as the trim search (it does at every corner). Every gain and noise figure is at 7 MHz, and every noise figure is from ``.noise`` (see Trim).

The same run signs off each drawn block in its own configuration, with DRC and LVS clean and one row judged with that block extracted: s11 -16.3 dB (cg_stage), noise figure 2.99 dB (cs_stage), codes 3 to 11 (trim_dac) and gain 22.20 dB (loads). Over the per-code tables of that run, all 16 codes at the 4 corners and in the 120 mismatch samples meet the gain, bandwidth, noise figure, S11 and output common-mode limits. The least margin is an output common mode of -20.9 dB at code 15 in one ss_hot sample.

Plots
~~~~~

.. figure:: gain_nf.png

   Differential gain from the source and noise figure against frequency, after trim, at the four corners, core extracted. Data: ``make curves`` (``signoff run sweeps/curves.toml``, commit ec921eb), copied by ``sweeps/collect.py`` into ``doc/data/curves_*.csv``. Plot: ``doc/plots.py`` (``make plots``).

.. figure:: s11.png

   Input S11 against 500 ohm at the four corners, after trim, from the same run and script.

.. figure:: codes.png

   Chosen code at each corner without mismatch, and the codes of the 30 mismatch samples, from the ``make test`` run on commit ec921eb (``doc/data/codes.csv``, written by ``sweeps/collect.py``), plotted by ``doc/plots.py``.

.. figure:: hd.png

   HD2 and HD3 of the model against differential output amplitude at tt and code 6, with the extracted transistors' transient at 100 mV. Data: ``make model-sweeps`` (``signoff run sweeps/model.toml``, commit ec921eb), written by ``sweeps/model_table.py`` into ``doc/data/hd_*.csv``. Plot: ``doc/plots.py``.

Trim
----

Finding the code in simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search is the ``trim`` bench. ``signoff sim signoff/lna.toml trim --corner tt`` runs it at one corner. It prints the chosen code with the gain, bandwidth, noise figure, S11 and output common mode at that code, and writes all 16 codes with M1's share and the total output noise into ``trim_codes.csv`` in the run folder. The codes are stepped with ``alterparam`` and ``reset`` in one ngspice run, so a mismatch sample keeps its draw across the codes. M1 is found by its nets, as every transistor in cg_stage with drain and source on dcg and in, so a device that extraction splits into fingers is summed as a whole.

In the ``make test`` run on commit ec921eb (its ``signoff run signoff/lna.toml``) and in the ``make crossings`` run on the same sources, the search chose these codes:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Without mismatch
     - 30 seeds
   * - tt
     - 6
     - 5 to 6
   * - ss_cold
     - 5
     - 5 to 6
   * - ss_hot
     - 11
     - 11 to 12
   * - ff_cold
     - 3
     - 3 to 4
   * - the six crossings
     - 4 to 12
     - 3 to 13

The code follows temperature more than process. At tt and 1.8 V it rises from 4 at 0 C to 9 at 85 C, about one step every 15 C, and supply moves it by one at most (``make codes``, ``sweeps/code.md``, which also runs 1.71 to 1.89 V at 0, 27 and 85 C). The highest code over all runs, 13, comes from mismatch seeds at ff, 85 C, 1.71 V with resistors and capacitors high, where the output common mode is also tightest (-21.6 dB, ``crossings/results.md``).

Window and its ends
~~~~~~~~~~~~~~~~~~~

The replica current runs from 12 units at code 0 to 27 units at code 15 (31.4 to 70.7 uA, and nominally ten times that in M2). One code is 2.62 uA, about 5.6 % of the 18 units that cancel at tt. The window spans 0.67 to 1.5 of that current. Every DAC leg is steered either to the replica or to a dump diode, so every unit source conducts and stays saturated at every code.

The chosen code must lie in 1 to 14, at every corner and in every mismatch sample (rows trim_range and trim_range_mismatch). This leaves one code at each end, because the search only sees the 16 codes. A choice of 0 or 15 means that the cancellation point lies at or beyond that end of the window, and the row fails even when the other figures pass. The planted fault that builds R_CS from one of its two units is caught this way, with code 15 at every corner. Codes 0 and 15 are still valid settings. The saturation row covers all 16 codes at ss_cold, and the power row is taken at code 15, the largest current.

Finding the code on a die
~~~~~~~~~~~~~~~~~~~~~~~~~

M1's share of the output noise cannot be separated from the other generators at the pins, so the search criterion cannot be measured on a die. The total output noise and the noise figure do not mark the cancellation point either (see Design). A die is therefore set from simulation:

- With no knowledge of the die's process or temperature, use the nominal code 6, the code that cancels at tt.
- Where the process corner and operating temperature of a die are known, the code that the search chose at the nearest corner can be used instead.

Neither choice breaks a limit in the runs made so far. In the per-code tables of the ``make test`` run, every one of the 16 codes meets the gain, bandwidth, noise figure, S11 and output common-mode limits at all four corners and in all 120 mismatch samples. The same holds over the 186 runs of ``make crossings``, where the least margin is an output common mode of -20.5 dB at code 15 (ff, 85 C, 1.71 V, resistors high, one seed). Code 6 is never more than 0.08 dB of noise figure behind the chosen code in those runs. The saturation check covers every code too, at ss_cold and at the crossings. The transient, stability and HD2 rows were run at code 6 only, and the power row at code 15.

Noise figure
~~~~~~~~~~~~

Every Semquell noise figure in this datasheet comes from ngspice's ``.noise`` analysis of v(outp, outn) at 7 MHz, with the source resistor declared noiseless (``noisy=0``). Its noise at 290 K is added by formula, following the IEEE definition of the noise factor at the standard reference temperature:

::

   F  = 1 + N_out / (4 k T0 Rs |H|^2),   T0 = 290 K,   Rs = 500 ohm
   NF = 10 log10(F)

N_out is the output noise density of the amplifier and H is the differential gain from the source EMF, both at 7 MHz. The source is kept out of the simulation because ngspice computes the noise of a resistor with an instance ``temp=`` at a temperature off by 27 C. Every other generator is in N_out, including flicker noise, the bias block and the followers.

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

The two drains then sit at different DC levels, and dcs moves with code and corner, from 1.42 V (ff_cold, code 0) down to 0.64 V (ss_hot, code 15) in the model bench's operating points of the ``make test`` run. To give both followers the same bias at every code and corner, each drain is AC-coupled into its follower (3 pF and 500 kohm, a corner near 100 kHz), and both follower gates are biased from vbf.

Followers for the 10 pF load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the thesis design the amplifier's own output drives 10 pF, and the load and the output conductance form the dominant pole (section 4.2). Its gain at 7 MHz, 20.04 dB, is already about 5 dB below its low-frequency gain of 25.00 dB (section 4.4). Here the gain comes from R_CG / Rs, so R_CG is large, and 10 pF on dcg alone would put the pole at 1 / (2 pi R_CG C_L), about 1.75 MHz for 9.1 kohm, below the signal band. Each drain therefore drives an nfet_01v8_lvt source follower of 10 fingers of 4 um at 250 uA, with gm near 4.9 mS, which moves the output pole to roughly gm / (2 pi C_L), near 80 MHz. The low-threshold device leaves room for the vbf bias stack at 1.71 V. The two followers draw 0.5 mA, 0.9 mW at 1.8 V, and make 2 % of the amplifier's output noise at tt (the noise summary named under Design).

Trimmed cancellation
~~~~~~~~~~~~~~~~~~~~

The resistive-feedback gain depends on a ratio, so process variation is expected to cancel (section 3.3.4). Semquell's gain after cancellation is also a ratio, R_CG / Rs, but reaching cancellation needs an absolute transconductance, k_c gm2 = (R_CG / R_CS) / Rs, from a device whose gm at a fixed current falls 16 to 19 % from tt to ss_hot (design review, case R2). In the ``make test`` run the cancelling current runs from 15 units at ff_cold (code 3) to 23 units at ss_hot (code 11), 0.83 to 1.28 of the 18 units at tt. M2's current is therefore set by the 4-bit DAC, with a window wide enough for mismatch as well.

Verilog-A model
---------------

``model/lna.va`` is a behavioural model of ``lna`` for channel simulations. Its pins are those of the top cell, in the same order. ``make model`` compiles it with OpenVAF into ``build/model/lna.osdi``, which ngspice loads with ``pre_osdi``, and an instance reads ``N1 vdd vss in outp outn iref trim0 trim1 trim2 trim3 lna_fit`` with a ``.model lna_fit lna`` card. Its parameters hold at one corner, so a card is fitted at each corner. The ``model`` bench writes the card it fitted into its run folder as ``lna_fit.model``.

The model follows the circuit's own equations:

- The input node carries M3's current with the input loss and capacitance (M1, M3 and Cc2 against M2's gate), about its bias point.
- M1 is a current from dcg into ``in``, with second- and third-order terms in its gate-source voltage and its output conductance, into R_CG in parallel with C_dcg.
- M2 is k_c gm2(code) times the input behind the Cc2 against R_b2 high-pass, with its curvature, into R_CS in parallel with ro2(code), C_dcs and the bleed(code). Its current, transconductance and output conductance are quadratic in the code, and the bleed linear.
- Each follower is a gain with its curvature behind the Cc_f against R_f high-pass, with an output conductance that bends with the current it drives into the load.
- The supply current is linear in the code, and ``iref`` is a conductance about its bias point. The bits are decoded against vdd/2 by a 20 mV wide step.
- Noise is a current source at each of M1 (dcg to ``in``), M3 with Rdeg, M2 with the bleed, R_CG, R_CS and each follower output, each with a white, a 1/f and a 1/f^2 density.

The bench fits every parameter at its own corner in every run. It wires the blocks as in the top cell and cuts each measured port out of its net. An inductor keeps the DC path to the neighbours, and a 1 F capacitor drives the port through a 1 ohm current sense. The two followers are driven in antiphase, as in use, because they share bias lines that are no AC ground at 7 MHz. The bench takes each block's two-port admittances at 100 kHz and 7 MHz at every code, the short-circuit noise at 100 kHz, 1 MHz and 7 MHz, and DC sweeps for the curvatures. M2 is swept driving R_CS, so that the drain's own swing is in its curvature. It then runs the model and the extracted transistors at the 16 codes.

In the ``make test`` run on commit ec921eb the model agreed with the transistors as follows:

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 18 20

   * - Corner
     - Gain, worst of 16 codes
     - NF at the chosen code
     - Code chosen
     - HD2 at 100 mV (model, transistors)
   * - tt
     - 0.006 dB
     - 0.031 dB
     - 6, the same
     - -47.2, -47.3 dBc
   * - ss_cold
     - 0.008 dB
     - 0.028 dB
     - 5, the same
     - -48.3, -48.1 dBc
   * - ss_hot
     - 0.012 dB
     - 0.028 dB
     - 11, the same
     - -51.1, -50.6 dBc
   * - ff_cold
     - 0.006 dB
     - 0.042 dB
     - 3, the same
     - -44.9, -45.1 dBc

The HD2 column comes from the ``make model-sweeps`` run on the same commit (``sweeps/model.md``). At tt and code 6 the model's gain stays within 0.3 dB of the transistors from 100 kHz to 100 MHz, and its noise figure within 0.2 dB from 300 kHz to 100 MHz. At 100 kHz the model's NF reads 31.5 dB against 29.9 dB.

The model does not cover these:

- HD3 is 2 to 5 dB off at three corners and 18 dB low at ss_hot, where it lies near -80 dBc on the transistors.
- The bias currents are those of a 10 uA reference, so the model does not follow iref. It has no supply rejection, no start-up and no mismatch.
- Noise is placed per device. The correlated noise of the bias lines is lumped into M1's and M3's sources, which sets the 100 kHz figure above.

Logic
-----

There is no logic in Semquell. The trim bits are static pins. Each one drives a leg's two steering switches, directly and through one inverter, and these are drawn as transistors inside trim_dac and checked by LVS with the rest of that block. There is therefore no RTL, no OpenROAD flow and no logic fault. signoff reports its logic, Liberty and timing-arc checks as not applicable, with that reason given in the configuration.

The faults planted for CI are two circuit faults and one layout fault:

- R_CS built from one of its two units, in both the schematic and the layout script. Cancellation then needs twice the transconductance, and the search picks code 15, which fails trim_range.
- The loads wired to the wrong drains in the top cell. Every block stays as it was, so the model, fitted from the blocks, still puts R_CG on dcg, and it differs from the transistors by 8.6 to 14.7 dB, which fails the model row.
- An R_CS strap moved onto an end dummy, which makes R_CS three units in the layout against two in the schematic and fails LVS of loads.

Layout
------

The core is drawn and extracted. Each of cg_stage, cs_stage, trim_dac and loads is drawn by one Magic script that places the PDK's device generators and paints the straps between them.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Block
     - Arrangement
     - Area (um2)
   * - cg_stage
     - M1 (24 fingers) over M3 (16 fingers), with a tied-off dummy finger at each end of both, and the four Rdeg segments side by side
     - 2260
   * - cs_stage
     - one row of 46 fingers (a dummy, 20 of M2, the 4 replica fingers at the centre, 20 of M2, a dummy), Cc2 as 22 identical 30 x 30 um MIM units, and the bleed apart
     - 25315
   * - trim_dac
     - the 28 unit pfets in a 7 x 4 common-centroid array inside a ring of 26 dummies, with the switches and inverters below
     - 1947
   * - loads
     - one row of 11 identical segments, D A A A B A B A A A D (A of R_CG, B of R_CS, D dummy)
     - 700

The areas are the cell areas that signoff reports for each block in the ``make test`` run, 30223 um2 for the drawn core. Each block passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS in its own configuration in that run. Every substrate tap is on vss and every n-well on vdd.

The bias block and the two followers are not drawn yet. They are simulated from their schematics, and the wires between blocks are estimated as capacitors on the nets of the top cell, for the blocks placed in one row 430 um long at 0.1 fF/um. The total area of the IP is not known until they are drawn.

.. figure:: layout.png

   The drawn core, from the GDS files that ``make layout`` writes, plotted by ``layout/plot.py`` (``make plot``).
