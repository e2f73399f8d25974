Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. They worked cases by hand with the PDK's model parameters and ran no simulation. R1 to R8 were fixed in the plan before design work started. A second reading of the plan found R9, which was fixed in the bandwidth measurement before the first bench landed. No requirement was eased.

R10 to R13 come from the second round, after the first cut had been measured on its schematics with 30 fixed seeds at every corner. The revised plan for the trim window, the replica, the layout and the per-block configurations was read again by one reviewer who had only the requirements, the plan and the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim criterion. Ranking the codes by source-referred noise keeps falling past cancellation (up to a = 1.6, because the load and follower terms shrink as the gain rises), so it picks code 15 at every corner and leaves the output common mode at -19 dB at tt. Ranking by total output noise with a noisy termination picks code 0.
     - Blocks rows
     - The search ranks codes by M1's own contribution to the differential output noise at 7 MHz, input terminated in 500 ohm. It is zero at a = 1 for any input match. Equal contributions go to the lower code.
     - ``test_m1_share_wins_over_source_referred_noise``, ``test_ties_go_to_the_lower_code``, ``test_garbled_log_fails`` and ``test_missing_log_fails`` in ``tests/test_trim.py``; rows ``trim_range`` and ``trim_range_mismatch``
   * - R2
     - Trim window. gm2 at a fixed current falls 16 to 19 % from tt to ss_hot, and the Cc2 divider (about 0.85) was left out. Cancellation needed 1.23 of the nominal current at tt and 1.5 at ss_hot, against a top code of 1.30.
     - Blocks rows
     - gm2 = n/(Rs k_c), and the window spans 0.75 to 1.45 of the tt cancellation current, so tt lands near code 5, ff_cold near 2 and ss_hot near 12. The window was widened again under R10.
     - Rows ``trim_range`` at four corners and ``trim_range_mismatch`` over 30 seeds
   * - R3
     - CS headroom. I2 R_CS reaches 1.5 to 1.6 V at ss_hot after trim (R_CG/Rs = 21.2 with res high at 85 C) and at ss_cold code 15, so M2 is left with 0.1 to 0.2 V.
     - Blocks rows
     - A pfet bleed into dcs takes about 40 % of the tt current, so (I2 - I_bleed) R_CS stays at or below 1.2 V. R_CS parallel ro2 is counted in the gain.
     - Row ``saturation`` at ss_cold over 16 codes
   * - R4
     - M2 flicker noise. At L = 0.15 um the BSIM4 flicker model gives 2 to 7 times M2's channel noise at 7 MHz (NF 3.3 to 4.8 dB at tt). At L = 0.5 um the Miller capacitance swamps a 10 pF Cc2.
     - Blocks rows
     - M2 at L = 0.5 um with Cc2 near 40 pF, and a flicker line in the noise budget.
     - Rows ``noise_figure`` and ``noise_figure_typical``; the noise summary in the README (M2 flicker is 25 % of the amplifier's output noise at tt on the extracted core, above the budget, and NF is 2.77 dB)
   * - R5
     - vbcg stack. An M1 replica fed by a mirror and standing on an M3 replica sits wherever the two currents' mismatch puts it (45 mV per 1 %), or at a diode's Vds (V(in) near 0.87 V). At ss_cold M1 or M3 leaves saturation.
     - Blocks rows
     - The M1 replica stands on a poly resistor, so V(in) = I R tracks Rdeg. vbsrc comes from an M3 diode over its own Rdeg copy.
     - Row ``saturation``; the ``sat`` bench prints V(in)
   * - R6
     - Idle DAC legs. Legs cut off by series switches sit at Vds = 0 below code 15, so the margin is about -100 mV at ss_cold.
     - Blocks rows
     - Each leg is steered between the output and a dump diode, so every unit source conducts at every code.
     - Row ``saturation`` over 16 codes
   * - R7
     - CG output resistance. R_CG parallel ro1 (1 + m) costs 1.2 to 2.2 dB for gm1 ro1 of 50 to 25, taking the gain at ff_cold to 19.2 to 20.2 dB and lowering g_in.
     - Costs margin
     - M1 at L = 0.5 um with gm1 ro1 above 100, counted in the gain and match budgets.
     - Rows ``gain`` at ff_cold and ``s11``
   * - R8
     - Layout fault. Swapping two identical unit segments between R_CG and R_CS leaves both counts unchanged after series merging, so LVS still matches and the planted fault is never caught.
     - Wastes CI
     - Plant an R_CS strap moved onto an end dummy, which LVS sees as three units against two.
     - The ``rcs_strap_on_dummy`` fault in ``signoff/loads.toml``, which turns ``lvs`` from passing to failing
   * - R9
     - Bandwidth reference. Referred to the 7 MHz gain, a dominant pole at 11.5 MHz (1.37 dB down at 7 MHz) reads as sqrt(11.5^2 + 2 x 7^2) = 15.2 MHz and passes the 15 MHz row.
     - Blocks rows
     - f-3dB is referred to the maximum differential gain over a sweep from 100 kHz, and the first crossing 3 dB below it above the maximum is taken.
     - ``test_f3db_refers_to_the_peak_not_the_7mhz_value`` in ``tests/test_trim.py``; the ``ac`` bench and the trim search both refer f-3dB to the peak; row ``bandwidth``
   * - R10
     - Trim window under mismatch. With 30 seeds, ff_cold chose codes 0 to 4 (seed 27 at code 0, so cancellation may lie below the window) and ss_hot 10 to 14, with a spread of about 1 code (4.8 % of the cancellation current) at every corner.
     - Blocks rows
     - We switched mismatch on one block at a time (30 seeds at tt, cancellation point fitted between codes). The 42:1 mirror from a single 12.8 um replica gave 0.70 code and the 5 uA reference mirror into the DAC 0.45 code, against 0.13 code or less for anything else. The replica is now four of M2's own fingers in cs_stage (10:1), the reference units are L = 4 um with eleven of them feeding the DAC diode, and the window is 12 base units plus 15 steps of 2.62 uA (0.67 to 1.5 of the tt current). The fitted spread fell to about 0.3 code. On the extracted core the seeds choose 3 to 4 at ff_cold and 10 to 12 at ss_hot (``make test``).
     - Rows ``trim_range_mismatch`` and ``output_cm_mismatch`` at all four corners, 30 seeds each; the crossing runs (``make crossings``)
   * - R11
     - Fixed bleed against the wider window. The wider window adds 0.1 to 0.15 V across R_CS at ss_cold and code 15, and at code 0 with res low at ss and 0 C the bleed's own Vsd nears its Vdsat.
     - Costs margin
     - We first kept the fixed bleed, because the sat runs showed every device saturated in both cases. R14 later replaced it with a bleed that tracks the code.
     - Row ``saturation`` at ss_cold over 16 codes; the ``sat`` bench at every crossing corner in ``crossings/crossings.toml``
   * - R12
     - A schematic patch stops reaching a drawn block. Once loads is drawn the models configuration simulates its extracted netlist, so the R_CS half-segment patch on the schematic alone changes nothing that is simulated.
     - Wastes CI
     - The patch now changes both the schematic and the layout script, and the fault's build remakes the layout, so LVS still matches and the extracted R_CS halves.
     - The ``rcs_half_segments`` fault entry, which turns ``trim_range`` from passing to failing
   * - R13
     - Neighbours of a block's own configuration. A configuration that lists only cs_stage hands the trim search a netlist without the other blocks, and once blocks are drawn no estimate covers the wires between them.
     - Blocks rows
     - The trim bench's command names the neighbours' files (drawn blocks as their extracted netlists from ``make extract``, the others as schematics). A missing file, or a block defined in two files, stops the search. The wires between blocks are estimated once, as capacitors on the nets of ``lna.spice``.
     - ``tests/test_bench.py``; the rows of ``signoff/cg_stage.toml``, ``cs_stage.toml``, ``trim_dac.toml`` and ``loads.toml`` at four corners
   * - R14
     - Fixed bleed at 85 C and low supply. At tt, 85 C and 1.74 V, V(dcs) fell to 0.41 V at code 15 and M2's output conductance doubled over the window (84 to 189 uS), so the CS branch gain stopped rising above code 13. M1's share of the output noise was then flat within 2 % from code 11 to 15, and the search chose code 15 at 1.74 and 1.77 V, outside the window. The saturation margin was still 318 mV for M2, so the sat check did not see it.
     - Blocks rows
     - The bleed diode in bias is fed by one finger of M2 on vbcs, so the bleed follows M2's current over the codes (42 % of it at code 0 and 48 % at code 15 at tt). At the same point the search now chooses code 10, with a clear minimum, and every row holds. The output common mode at ss_hot moved from -25.1 to -23.1 dB, because the CS branch now reaches a = 1 there and the common mode takes its value at cancellation, set by the input match.
     - ``make codes`` (``sweeps/code.md``), rows ``trim_range`` and ``output_cm`` at four corners and over 30 seeds
   * - R15
     - Tracking transistor headroom. xntrack stands under the bleed diode's Vsg, which is largest at ss_cold, and carries a little less than a quarter of the replica current there (channel-length modulation), so the bleed is lowest where headroom is tightest.
     - Costs margin
     - None needed. The sat run gives xntrack 213 mV at ss_cold and code 15, against about 130 mV by hand.
     - Row ``saturation`` at ss_cold over 16 codes, which covers xntrack
   * - R16
     - Bleed ratio drift. The 3 um diode and the bleed's 17 um fingers differ in threshold, so the bleed's share of M2's current rises with the code. By hand it is 0.47 to 0.51, and the worst bleed saturation margin is at ff_cold and code 0.
     - Costs margin
     - Kept as it is. The model fixture's operating points give a share of 0.42 at code 0 to 0.48 at code 15 at tt, and the bleed keeps 255 mV at ff_cold and code 0. A diode drawn as one unit of the bleed's own fingers, beside them in cs_stage, would fix the ratio, and is left for the layout of bias.
     - ``signoff sim signoff/lna.toml sat --corner ff_cold`` (run by hand); the ``sat`` bench at the crossings
   * - R17
     - Top of the window at ss_hot. With a bleed share near 0.35 the CS branch gain would roll over again near code 14 at ss_hot.
     - Costs margin
     - None needed, since the share is above 0.42. The trim search's table at ss_hot shows the gain rising at every code, from 23.2 dB at code 0 to 25.4 dB at code 15.
     - ``trim_codes.csv`` of the trim bench at ss_hot; rows ``trim_range`` and ``trim_range_mismatch``

R14 comes from the chosen-code sweep over temperature and supply, outside CI. The change it brought, a bleed that tracks the code, was read again by one reviewer who had only the requirements, the plan, the locked limits, the PDK and the schematics, and who worked by hand. R15 to R17 are that reviewer's findings. All three cost margin only, and none blocks a row. The same reading found three stale comments (the wire on vbcs, the bleed's share and the diode's width), which were corrected.

Found while the plan was written: a resistor's instance ``temp=`` is off by 27 C in ngspice's noise, so the source resistor is noiseless in the noise benches and its 290 K noise is added by formula.

Signed-off design, and the plan for time-gain steps
----------------------------------------------------

R18 to R26 come from a reading of the signed-off design by four reviewers, each in a clone of its own: the layout of the core, the circuit and its benches, the Verilog-A model, and an independent measurement with methods that the benches do not use (a noisy 290 K source, current injection for S11, a CMUT-like source, supply rejection, overload). Their measurements of NF and S11 agreed with the benches within 0.001 dB at tt, ss_hot and ff_cold. None of these findings breaks a locked row. R27 to R30 come from one reviewer who had the requirements and the plan for the time-gain stage, the sequencer and the drawing of the whole channel, and who worked them by hand. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The model has no large-signal limits. At tt, code 6, 7 MHz from 500 ohm, 0.1 V EMF gave 23.41 dB on the model against 21.80 dB on the transistors, and 0.2 V gave 23.33 against 17.00 dB, with outp swinging from -0.92 to +2.18 V on a 1.8 V supply. M1's current reached -754 uA at +200 mV on ``in``.
     - High
     - M1's and M2's branch currents are bounded smoothly at zero and above, and the followers' outputs within the rails. The datasheet states the input range over which the model was compared with the transistors.
     - The model bench's large-signal comparison at 0.05, 0.1 and 0.2 V EMF at every corner, as a project row
   * - R19
     - M2's curvature was fitted as a straight line in the code. The bench's own per-code sweeps gave k2c = -0.067 A/V^3 at tt code 0 where the card had +0.054, the likely cause of HD3 errors of 2 to 18 dB in the long sweeps.
     - Costs accuracy
     - The curvature terms follow the code with a higher degree.
     - ``make model-sweeps``, HD3 against the transistors at 100 mV
   * - R20
     - The model's tests missed the noise-figure error and factors of two. Replacing ``nf_error_db`` by 0 or taking it at code 0, doubling M2's or the followers' noise weights, a swapped ``cinf`` sign, ``cof`` times 2 and ``vin0`` times 2 all passed.
     - Wastes CI
     - Known-answer tests with unequal noise figures at the chosen code and elsewhere, and known answers for the card's noise densities, capacitances and levels.
     - ``tests/test_model.py``
   * - R21
     - cs_stage took vdd for the bleed's sources through the guard ring's top and right sides, 0.23 um metal1 over 18 um. The bleed carries 337 uA at ss_hot and code 15, about 1.5 mA/um, above the 0.65 mA/um held for SKY130 metal1.
     - Reliability
     - The bleed's sources go up to metal2 strips and a 1 um metal2 band, and vdd comes in on a 1 um metal2 strap.
     - The current-density table in the README, from an operating point at ss_hot and code 15; DRC and LVS in ``signoff/cs_stage.toml``
   * - R22
     - The R_CS series strap in loads was 0.5 um metal2, which carries 356 uA at ss_hot and code 15 (0.71 mA/um).
     - Reliability
     - A 1 um metal3 strap on via2 runs over the metal2 track.
     - The same table; DRC and LVS in ``signoff/loads.toml``
   * - R23
     - cg_stage's dummies were one-finger devices of their own, 0.3 um from the arrays, so the end fingers still sat at a diffusion edge.
     - Matching practice
     - M1 and M3 are drawn with one more finger at each end of their own diffusion, tied off as shorted devices.
     - DRC and LVS in ``signoff/cg_stage.toml``; the s11 row on the extracted block
   * - R24
     - Supply rejection was about 41 dB and nothing measured it. At tt dcg followed vdd by 0.90 and dcs by 0.74 (R_CS against ro2), and the followers passed the difference.
     - Costs margin
     - A 0.2 pF MIM from the bleed's gate line to vss lets the bleed's current rise with the supply, which makes up for ro2, so dcs follows vdd as dcg does. The datasheet gives the supply-noise budget.
     - The ``supply`` bench and its project row (at least 50 dB at every corner)
   * - R25
     - The stated cancellation condition left out ro2 and the bleed. k_c gm2 at the cancelling code is 8.6 mS at tt (8.98 at ss_hot, 8.15 at ff_cold), not the 7 mS of R_CS alone, because the drain sees 2.15 kohm. gm2 at equal current falls 12 % from tt to ss_hot.
     - Documents
     - The datasheet and README state the condition with R_CS parallel ro2 parallel r_bleed and these figures.
     - The datasheet
   * - R26
     - The model's HD3 at ss_hot is optimistic at large signal. At code 11 and 300 mV differential the transistors give HD2 -40.7 and HD3 -58.2 dBc, the model -41.6 and -72.4 dBc.
     - Documents
     - The model's HD is compared with the transistors at 300 mV as well as 100 mV, and marked as not verified where it is off.
     - ``make model-sweeps`` (``sweeps/model.md``)
   * - R27
     - The time-gain stage's noise at step 0. With R_deg(0) = 3.2 kohm and the sources near 0.4 V (n near 1.35), the stage adds about 17 nV/sqrt(Hz) at its gates and takes NF at tt to about 3.1 dB, past the 3 dB stretch row.
     - Costs margin
     - R_deg(0) of about 1.6 kohm, at the cost of about +-0.15 V of linear range at step 0. With it, NF at tt after trim is 2.91 dB (``steps`` bench), so M2 was not lengthened.
     - The NF rows at step 0; the ``steps`` bench's NF at every step
   * - R28
     - The stage's gain left out the body effect and the pair's Miller load. Cgd times (1 + G0) puts 0.30 to 0.36 pF at the gates, costs 0.8 to 1.0 dB of coupling and pulls the channel's f-3dB at ss_hot to about 24 MHz.
     - Costs margin
     - An LVT cascode on each drain of the pair, R_L sized with n and the coupling divider.
     - The gain and bandwidth rows at step 0 and the ``steps`` bench's f-3dB row
   * - R29
     - Step accuracy at ss_hot. Switch resistance, the source and string capacitances, the Miller divider and the true 1/gms leave step 7 0.8 to 1.4 dB off at ss_hot with segments from the plain formula.
     - Blocks the locked 1 dB row
     - Segments sized from a tt simulation of the stage in place, the largest next to the sources, with the cascode of R28. The crossings then showed the steps 1.6 dB off at ss, 85 C with the poly low, because half of the step-0 degeneration is the pair's 1/gm and the switches. The tails now take their current from a constant-gm reference whose resistor is the same poly, which brought the worst over the corners and crossings to 0.58 dB.
     - The ``steps`` bench at every corner, its project rows, and the locked ``tgc_function`` rows; the ``steps`` bench at the crossings (``make crossings``)
   * - R30
     - The sequencer as 2 300 cell transistors would take about 17 minutes a corner in the channel's transient.
     - Wastes CI
     - The synthesised netlist runs in Icarus through d_cosim in CI, and the transistor-level run of the cells is a make target with its result recorded.
     - The ``tgc`` bench in CI; ``make tgc-cells``

Found sound by the same reviewer: power at code 15 with the stage (about 1.49 mA), headroom at 1.71 V and 0 C, follower slew, dwell = 0, restart and the two-flop synchroniser, 40 MHz slack, and the area budget.

The time-gain stage as landed, and the plan for drawing the channel
--------------------------------------------------------------------

R31 to R38 come from three reviews of the landed stage and sequencer, each in a clone of its own: the analog design (operating points, tones, glitches and 30 fixed mismatch seeds on the netlists of a CI run), the logic (slips planted in copies, short starts, reset benches, the flow and its timing), and measurements by methods that the benches do not use. Those measurements agreed with the benches' NF, S11, supply rejection, step gains, input noise and power within 0.01 dB. None of the eight breaks a locked row, because every locked row is judged at step 0 with a small signal. R39 to R43 come from one reviewer of the plan for drawing the channel, who had the requirements and the plan, read the netlists, layout scripts and the PDK's rules, and tried the stacked capacitor in Magic. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - A step moves the output DC under mismatch. Over seeds 1 to 30 at tt, code 6, the differential output moved by a sigma of 0.92 mV (worst 2.20 mV) at step 1 to 0 and 2.76 mV (worst 6.54 mV) at a start, because the pair's offset sees a different degeneration at each step. Without mismatch it is flat.
     - A claim of the documents was wrong
     - The pair's area is four times the first cut's (24 fingers of 5/0.6 um). Over the same seeds the worst single step is 0.82 mV and the worst start 2.48 mV at tt.
     - Project rows ``jump_step`` (at most 1 mV) and ``jump_start`` (at most 3 mV) at tt over 30 seeds; ``make jumps`` at every corner
   * - R32
     - The glitch row measured the mildest step. Step 1 to 0 gave 1.60 mV with the 1 mV tone (1.14 mV with none), against 0.44 mV for the 7 to 6 step that was measured.
     - Costs margin
     - Each switch has a half-size dummy at each end, driven in step with it, and the drivers switch in about 1 ns. Switch charge alone (no tone) is now at most 0.35 mV at any single step and corner. The bench now places each step where the settled tones before and after it are equal. Its earlier instant, the zero crossing of their mean phase, is where the two tones differ most, and that added the 0.5 to 0.9 mV once put down to the channel's phase. On the seven extracted leaves, with the string's two halves drawn alike, a single step departs 0.59 to 0.65 mV and a start 2.86 to 4.29 mV. Both are listed as unmet with their attempts.
     - ``glitch_step`` and ``glitch_start`` over every single step at every corner; the no-tone figures of the ``glitch`` bench
   * - R33
     - At step 7 the tails leave saturation from about 15 mV EMF: HD3 -34.2 dBc at 20 mV EMF at tt and -29.8 dBc at ss_cold.
     - A weakness with a number
     - The pair's replica stands on 8 x 15 kohm instead of 6, which raises the sources to about 0.53 V at tt. The switches are lvt, so that their resistance does not grow with the higher sources, and the segments were set again.
     - Project row ``step7_hd3`` (at most -40 dBc at 20 mV EMF) at every corner; ``make linear-range``
   * - R34
     - The model's distortion above step 0 was 20 to 35 dB optimistic (step 7, HD3 -62.2 dBc at 20 mV EMF against -34.2 dBc), because the stage's terms were scaled from step 0.
     - A claim of the documents was wrong
     - The stage's large-signal curve is fitted at every step from a sweep of its gates. Step 7's HD2 still reads low and the model is marked unverified there.
     - ``model_compression`` at steps 0 and 7; ``make model-sweeps``
   * - R35
     - A start shorter than one clock is lost (188 of 1000 pulses of 5 ns start a line), and no minimum width was documented.
     - A claim of the documents was missing
     - start must be high and low for at least two clocks. The logic bench drives that width at 49 phases of the clock.
     - ``logic_bench``
   * - R36
     - The t outputs were timed for one channel (20 fF). At 0.34 pF every output broke max capacitance and slew at the slow corner, and the flow's count did not include them.
     - A claim of the documents was wrong
     - 0.6 pF on each t output under a 1.5 ns max transition; start and rst_n are asynchronous inputs with a 5 ns bound; slew and capacitance violators are counted.
     - ``flow_violations`` and the slack rows
   * - R37
     - The logic bench could not see the reset synchroniser or a start held through reset: two slips passed with 0 failures.
     - A weakness
     - The bench holds start high through some releases and raises it zero to three clocks after others, and its model releases on the second edge.
     - Faults ``reset_sync_bypassed`` and ``start_sync_reset_high`` in ``signoff/lna.toml`` (714 and 7 174 failures on their first runs)
   * - R38
     - The tgc bench scored a shuffled and a rising order as 0.0000 dB, and d_cosim ran a netlist with two cells that the flow does not allow.
     - A weakness
     - The bench requires first, first - 1, ..., 0, each dwell clocks long, loaded two to three clocks after the start. d_cosim runs the flow's own synthesis, checked against its list of cells not to use.
     - ``tests/test_tgc.py`` (shuffled, rising, long and short records); ``make rtl``
   * - R39
     - Stacking the PDK's two MIM generators on one footprint shorts the lower capacitor, and both DRC decks pass it.
     - Breaks LVS
     - One stacked unit drawn as its own cell, the upper capacitor turned and held 1.34 um short of the lower one's contact, LVS of the unit alone first.
     - ``signoff run signoff/mim_stack.toml`` (DRC and LVS of the unit alone, its capacitance against its two devices); the LVS of ``signoff/bias.toml``, ``signoff/tgc_stage.toml`` and ``signoff/cs_stage.toml``, whose stacks are that unit
   * - R40
     - A flat extraction of the channel has no cg_stage instance, so the trim search, the steps bench and the model bench cannot find M1.
     - Blocks rows
     - M1 found by its nets in the flattened top, with a known-answer test on a flat netlist.
     - Not built yet (listed in ``signoff/pending``)
   * - R41
     - iref shared by abutment gives each of two channels 5 uA, output CM near -18 dB and the top code at 0.78 of the tt current.
     - Blocks rows in a column of channels
     - iref on its own pin on a side edge, only t1 to t7 crossing the channel, every second channel mirrored.
     - Not built yet (listed in ``signoff/pending``)
   * - R42
     - The channel's area budget of 0.030 mm2 cannot be met (about 0.039 mm2 before wiring).
     - A goal that fails
     - Stacked capacitors over devices and resistors, and a goal of 0.038 mm2.
     - Stacks drawn in bias, tgc_stage and cs_stage (each block's ``signoff run``, areas in the README); the seven leaves add up to 45 800 um2, and the channel's goal is not built yet (listed in ``signoff/pending``)
   * - R43
     - The locked start-up row and our own had one name, so ``signoff/lna.toml`` would not load.
     - Stops CI
     - Our own start-up row was dropped when the lock was copied again. The locked row has the same bench and limits.
     - ``signoff run signoff/lna.toml``
   * - R44
     - The datasheet budgeted supply noise on the schematics' 54.8 dB. Extracted, ss_hot gives 50.4 dB at code 6, 44.0 dB at code 0.
     - Documents
     - Budget on the row's 50 dB; code 0 stated.
     - The datasheet; supply deck by hand
