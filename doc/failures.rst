Design failures
===============

Each entry is a failure met in simulation while the first cut was built, with its cause and the fix that went in. The figures come from ngspice runs made by hand on the schematics during the design (operating points and 16-code AC and noise sweeps at the named corner, some with an ideal stand-in for the bias block), not from CI. Figures after a fix come from ``signoff run signoff/lna.toml`` where the row exists.

Common-gate input lost its match
--------------------------------

With the M1 replica standing on 90 kohm and no capacitor on vbcg, the input conductance at tt was 0.5 mS instead of 2 mS and the dcg gain fell by 9 dB. The replica presents about 100 kohm at vbcg, so M1's gate followed the input through Cgs and M1 stopped acting as a common-gate device. The vbcg line now ends in an nfet MOS capacitor of about 30 pF, some 20 times M1's Cgs, which holds the gate at AC ground at 7 MHz.

DAC unit current 66 % high
--------------------------

Unit sources of W = 1 um against a W = 10 um diode gave 0.83 uA instead of 0.5 uA, because of the narrow-width shift of the pfet threshold. M2 then ran at 664 uA with dcs at 0.41 V, out of the trim window. The units are now W = 2 um, L = 4 um, and the vbunit diode is built from ten identical unit instances.

Bleed current low
-----------------

The bleed built as a 34:1 copy of a W = 2 um diode carried 129 uA instead of 170 uA at tt, so dcs fell to 0.32 V at ss_cold and code 15 and the gain above code 12 dropped. The bleed's 17 um fingers carry about 25 % less current per um than the 2 um diode. The diode is now W = 1.4 um, which gives 164 to 175 uA over the corners.

Power taken before the bias settled
-----------------------------------

Averaged from 80 to 100 us after the ramp, the supply power still read 0.5 % above its final value, because the coupling and filter networks settle with a time constant near 20 us. The average is now taken from 130 to 150 us, and the bench prints the drift against 110 to 120 us.

Idle dump diode at code 15
--------------------------

At code 15 every leg is steered to the output, so the dump diode carried no current and read a Vds - Vdsat of -22 to -46 mV, which fails the saturation row. One unit source now feeds the dump at every code.

Output common mode close to its limit at ss_hot
-----------------------------------------------

With M1 at W = 120 um and 80 uA, g_in Rs was 0.82 at tt and about 0.74 at ss_hot, so the output common mode after trim was -26.6 dB at tt and -22.1 dB at ss_hot against the -20 dB row. The CG and CS branches were balanced in gain only as far as g_in Rs is from 1. M1 is now 240 um wide at 88 uA (Rdeg lowered to 3.4 k), which gives -33.9 dB at tt and -24.6 dB at ss_hot. The M1 replica in the bias block was widened to keep M1's current density.

Trim window missed under mismatch at ff_cold
--------------------------------------------

With 30 fixed seeds at every corner, ff_cold chose codes 0 to 4 and ss_hot 10 to 14 (``signoff sim signoff/lna.toml trim`` at each corner on the first cut). The cancellation current spread by about one code. Runs with mismatch switched on in one block at a time (``mc_mm_switch`` set to 0 in the others, 30 seeds at tt, the cancellation point fitted to M1's noise between codes) named two causes. The single 12.8 um replica that M2 mirrored 42:1 gave 0.70 code, and the 5 uA reference mirror that fed the DAC gave 0.45 code. M2, the loads and the DAC units gave 0.13 code or less each. The replica is now four of M2's own fingers in cs_stage, the reference units are 5/4 um instead of 5/2 um with five of them feeding the DAC, and the window is 12 base units plus 15 steps of 2.5 uA, from 0.67 to 1.5 of the tt current. On the schematics the spread is now about 0.33 code, and tt cancels at code 6, so the nominal code moved from 5 to 6.

Window off centre on the extracted core
---------------------------------------

With the four core blocks drawn and extracted, the cancellation point moved up by 0.7 to 1.1 code at every corner (30 seeds a corner with ``signoff sim signoff/lna.toml trim``, fitted between codes: ff_cold 3.4 to 4.5, ss_hot 11.4 to 13.3). The extracted cs_stage puts about 0.35 pF of bottom-plate capacitance on M2's gate and some 80 fF on dcs, and the per-finger devices of the extraction differ slightly from the schematic's lumped ones. Seeds at ss_hot then chose code 13, one short of the window's end. The DAC unit diode in the bias block now has 21 units fed by 11 reference units, so each DAC unit carries 2.62 uA instead of 2.5 uA. That moved every corner down by about one code, and the window's centre now lies between ff_cold and ss_hot. The supply power at code 15 rose from 2.45 mW to 2.55 mW.

Code 15 at 85 C and low supply
------------------------------

The chosen-code sweep over temperature and supply (``make codes``, tt process, core extracted) chose code 15 at 85 C and 1.74 and 1.77 V, outside the 1 to 14 window, although every device was saturated. With the fixed 170 uA bleed, V(dcs) fell to 0.41 V at code 15 and M2's output conductance rose from 84 to 189 uS over the window, so k_c gm2 (R_CS parallel ro2) stopped rising above code 13 and M1's share of the output noise lay within 2 % of its least value from code 11 to 15. The bleed diode is now fed by one finger of M2 on vbcs instead of a fixed reference unit, so the bleed follows the code. At the same point the search now chooses code 10, and V(dcs) at code 15 and tt is 0.83 V. Design review case R14 has the figures.

Model gain 2 % low from the follower fixture
--------------------------------------------

The model's first fit, made with both followers driven in phase in the block fixture, gave a differential gain 0.17 dB below the transistors at every code (tt), while the fixture's own admittances, solved by hand as a network, matched the transistors within 0.001 dB once the followers were driven in antiphase. The two followers share vbf and vbsink, whose filters are no AC ground at 7 MHz, so in phase the sink line moved and each follower's output conductance read high. The fixture now drives the two followers in antiphase, as the amplifier does.

Model gain off at the ends of the window
----------------------------------------

With M2's output conductance fitted as a straight line in the code, the model's gain was up to 0.17 dB off at codes 0 and 15 (tt), because that conductance rises faster than linearly as V(dcs) falls. The fit is now quadratic in the code, and the follower's input conductance (R_f seen through Cc_f, about 2 uS, which loads R_CG by 2 %) was added at each drain. The largest gain error over the 16 codes fell to 0.02 dB at tt.

Model HD2 3.6 dB high
---------------------

The first fit of M2's curvature came from a DC sweep of its gate with the drain held, and the model's HD2 at 100 mV was -43.6 dBc against -47.3 dBc on the transistors (tt). Almost all of the HD2 comes from M2, and in use its drain swings against the gate, which lowers the effective curvature. The sweep now drives R_CS as in use, and the load line's curvature is taken back through (1 + go2 R_CS), which gives -47.2 dBc. The followers' current into 10 pF added HD3 that the model lacked (transistors -80.4 dBc, and -88.7 dBc with 1 pF loads), so a sweep of the follower output with its gate at rest now gives the output stage's curvature too.

Supply rejection 41 dB
----------------------

The first run of the supply bench (10 mV at 7 MHz on vdd through 1 ohm, input terminated, code 6) gave 40.5 to 41.8 dB at the four corners, against the 50 dB project row. dcg followed the supply by 0.90 and dcs by 0.74 at tt, because M2's output conductance takes current from dcs to ground while M1, a common-gate device, barely loads dcg. The two drains have equal time constants, so the difference was resistive and broadband. A 0.2 pF MIM capacitor from vbp to vss now makes the bleed's gate follow vdd by about 93 % instead of 99 %, so the bleed's current rises with the supply and makes up for what ro2 takes. On the schematics (hand runs of the same deck) the figure is 56 to 79 dB at code 6 and 60 to 79 dB at each corner's trimmed code. It is not a cancellation that holds at every code: at codes 0 and 15 it falls to 47 to 58 dB.

Model ran away at large signal
------------------------------

Each branch of the model was a cubic fitted over +-20 to +-30 mV and open beyond it, so at tt and code 6 a 0.2 V EMF tone gave 23.3 dB of gain on the model against 17.0 dB on the transistors, with outp swinging from -0.92 to +2.18 V and M1's current reaching -754 uA (design review, third round, DR18). M1's and M2's currents are now bounded smoothly between zero and the current that pulls their drain down to their source's rest level, the bleed stops at vdd, each follower's open-circuit level stays within the rails, and a follower pulls down at most its sink current. Each cubic holds out to three sweep spans (less where its slope would fall below half) and runs on at its small-signal slope beyond. The limiter, v / (1 + (v/span)^4)^(1/4), has no second- or third-order term, so the gain, NF and low-level HD are unchanged (gain error 0.006 dB and NF error 0.031 dB at tt, as before). With ``signoff sim signoff/lna.toml model`` at each corner on an earlier state of this work, whose commit did not land, the fundamental's gain at 0.05, 0.1 and 0.2 V EMF now lies within 0.48 dB of the transistors at tt, 0.94 dB at ss_cold, 1.07 dB at ss_hot and 0.35 dB at ff_cold, the worst always at 0.2 V EMF, where the model compresses slightly more than the transistors.

M2's curvature as a straight line in the code
---------------------------------------------

The bench's per-code sweeps of M2 give a third-order term that bends with the code, from -0.066 A/V^3 at code 0 to -0.89 A/V^3 at code 15 (tt, referred to the input), but it was fitted as a straight line, which missed by up to 0.16 A/V^3 and had the wrong sign at code 0. The second- and third-order terms are now cubic in the code, which leaves 0.005 A/V^3 or less. HD3 did not come closer to the transistors, however. In a ``make model-sweeps`` run on an earlier state of this work, whose commit did not land, the model's HD3 at 100 mV reads -77.3 dBc against -80.4 dBc at tt (it was -78.3 dBc with the straight line) and -79.5 against -85.7 dBc at ss_cold, so M2's static curvature is not what sets the HD3 error. The cause is still open, and the long-sweep table marks those points unverified.

Time-gain segments from the plain formula
-----------------------------------------

With the degeneration segments sized from G = R_L / (n (R_deg / 2 + 1/gm)) with n = 1.35 and 1/gm = 400 ohm, the channel's step errors at tt ran from +0.26 dB at step 1 to +3.8 dB at step 7, every step short of its 3 dB (hand runs of the channel at code 6, AC at 7 MHz, core extracted). The pair sat at gm/Id near 18 instead of 25, its sources at 0.32 V gave n = 1.13, and the fourteen switches added about 700 ohm to R_deg(0). The segments are now fitted to the simulated gain of each step at tt, a few passes of the whole channel each, and the lengths in ``spice/tgc_stage.spice`` are the result.

Noise figure above 3 dB with the stage
--------------------------------------

With a pair of 30 um at L = 0.15 and tails straight to vss, NF at tt after trim was 3.15 dB (``signoff sim signoff/lna.toml trim --corner tt``), over the 3 dB stretch row. The per-generator summary at code 6 gave the stage 16.5 % of the amplifier's output noise: the two tails' channel noise 6.4 %, which is differential because the tails are separate, and the pair's flicker noise 4.5 %. The pair is now 60 um at L = 0.3, and each tail stands on about 1 kohm, which halves its noise at 0.1 V of headroom. The stage's share fell to about 10 % and NF at tt to 2.94 dB, and to 2.91 dB with R_deg(0) brought down to 1.6 kohm (below).

Tail current 14 % low
---------------------

The tails' 1 kohm, drawn as a 4.3 um segment against the 20 kohm of the bias diode's resistor, measured 1.28 kohm because of the resistor's head resistance, and the tails ran at 86 uA instead of 100 uA. The segment is now 3.12 um long, which gives 1.0 kohm and 99 to 101 uA over the corners.

Step error at ss_hot from the switches
--------------------------------------

With switches of 20 um (about 50 ohm each at tt, 700 ohm of R_deg(0) in all) the steps fitted at tt were off by up to +0.69 dB at ss_hot and -0.26 dB at ff_cold (hand runs at the four corners, code 6). The switch resistance tracks neither the poly nor the temperature, and its rise at ss_hot, where the sources sit near 0.49 V on a 1.71 V gate drive, lowered the step-0 gain against the others. The switches are now 60 um (17 ohm each). With the final string, ``signoff sim signoff/lna.toml steps`` gives a worst step error of 0.29 dB at ss_cold (step 7, low) and 0.28 dB at ss_hot (step 5, high), against 0.003 dB at tt.

R_deg(0) of 2.15 kohm
---------------------

The two centre parts of the string, drawn as 2.95 um segments for 680 ohm each, measured 957 ohm each with their heads, so R_deg(0) with the switches was 2.15 kohm instead of about 1.6 kohm (operating-point run of the segment alone at tt). The centre parts are now 1.74 um (679 ohm), the loads were shortened to 2.9 kohm to keep the stage's step-0 gain near 5.5 dB, and the segments were fitted again. NF at tt after trim went from 2.94 dB to 2.91 dB (``signoff sim signoff/lna.toml trim --corner tt``).

Model HD3 with the time-gain stage
----------------------------------

The first model of the stage bounded each side's current between zero and both tails' current with the limiter u / (1 + u^4)^(1/4), which has no third-order term, and had no curvature of its own. In ``signoff sim sweeps/model.toml model_sweeps --corner tt`` on an earlier state of this work, whose commit did not land, the model's HD3 at 100 mV read -80.1 dBc against -61.7 dBc on the transistors, because the pair now sets the channel's HD3. The coupling capacitors block a DC sweep from dcg and dcs, so the sweep deck now forces the pair's gates by their names inside the stage (``xtg.gate_g`` and ``xtg.gate_s``) about vbg, with op and on held, and the second- and third-order terms are fitted at step 0 and scaled with each step's gain. That gave -60.3 dBc at 100 mV but -36.6 dBc against -41.4 dBc at 300 mV (a later state, whose commit did not land either), because the limiter's fifth-order term added to the cubic at about 0.6 of the tail current. The limiter is now u / (1 + u^8)^(1/8), and the same run on a third such state gives -61.4 against -61.7 dBc at 100 mV and -42.3 against -41.4 dBc at 300 mV.

The same runs at the other corners on that third state put the model's HD3 within 0.9 dB of the transistors' at 100 and 300 mV at every corner, and its HD2 within 0.8 dB except at ss_hot. There the model reads -57.6 dBc against -54.5 dBc at 100 mV and -48.1 against -45.2 dBc at 300 mV. The stage's fitted second-order term is near zero, as the pair is symmetric, so the transistors' extra HD2 is likely a product of the common mode that the drains leave at ss_hot with the differential signal in the pair, which the model's linear common-mode path does not have. This has not been checked, and the gap is not fixed.

Model bench slow at ff_cold
---------------------------

With the stage in, the model bench took 194 s at ff_cold against 83 s at tt (``signoff sim signoff/lna.toml model`` at each corner, on an earlier state of this work, whose commit did not land). Every operating point of the block fixture needed gmin stepping there (62 s of fixture against 22 s at tt), and so did every point of every DC sweep once the pair's gates were forced in the shared sweep deck (60 s against 4 s). The fixture now puts 1 Tohm from every node to ground (``.option rshunt=1e12``), which lets Newton converge directly and moves the outputs' operating point by about 1 uV, and the pair is swept in a deck of its own with the bias block, where gmin stepping costs 2 s. The bench then took 79 s at ff_cold, with the same figures, and 95 s in a later run of the same state with other jobs on the machine. The transistors' own testbench still needs gmin stepping at every operating point at ff_cold, which the other benches also pay.

Steps shrank at low poly and high temperature
---------------------------------------------

The crossings run (``make crossings`` on an earlier state of this work, whose commit did not land) held the static steps to the locked 1 dB limit and found 1.61 dB at ss, 85 C, res low, 1.34 dB at ff, 85 C, 1.71 V, res low and 0.83 dB at ss, 0 C, res low, every step short of its 3 dB. Hand runs of the steps bench at tt with res low and res high gave +0.74 and -0.47 dB at step 7. About half of the stage's degeneration at step 0 is not poly: the pair's 1/gm (near 500 ohm a side against 680 ohm of poly) and the switches. The segments were fitted at tt, so a lower poly value or a lower gm at 85 C left each added segment too small a share. Raising the tails' current alone made it worse (3.0 dB at ss, 85 C, res low), because the sources fell and the tails lost their output resistance. The stage's tails and its pair replica are now fed from a beta multiplier in bias, whose current is n Vt ln(8) / R_B with R_B of the same poly, so the pair's gm follows the poly and temperature of its degeneration. With ideal sources scaled that way the error at ss, 85 C, res low fell to 0.87 dB, and with the beta multiplier and the segments lengthened by 6 % (refitted at tt) the steps bench gives at most 0.24 dB at the four corners and 0.58 dB over the crossings and at tt with res low and high (hand runs of ``signoff sim ... steps``). The reference runs at 4.4 uA at tt, so the tails carry 88 uA instead of 100 uA, NF at tt stays at 2.91 dB and the power at code 15 fell from 2.68 to 2.65 mW. The beta multiplier has a zero-current state, so it has a trickle start-up from the reference feed, and the power bench, which ramps vdd and iref from zero, now checks its current.

The first tuning of R_B was made in hand runs without ngspice's hsa compatibility mode, which signoff and the benches use, and the reference came out 8 % lower than planned (4.43 against 4.80 uA). Hand runs now set ``ngbehavior=hsa`` as the benches do.

The tgc bench in a folder with capitals
---------------------------------------

``.ci/run`` on a clone in a folder that ``mktemp -d`` named with capitals failed both tgc rows: ngspice lowercases the whole d_cosim card, ``sim_args`` included, so Icarus was asked for ``/tmp/tmp.p5ozrsqydw/...`` and could not open it. Every earlier clean clone had a lowercase path, so the fault had not shown. The bench now copies the sequencer's program into its run folder, where ngspice runs, and names the copy ``sequencer.vvp``. A pytest case checks the card from a root with capitals, and ``signoff sim signoff/lna.toml tgc --corner tt`` in that clone then gave 0.0247 dB, as before.

Offset moved the output at every step
-------------------------------------

With mismatch, a step moved the differential output DC, because the pair's offset sees the stage's gain, which is the step. Hand operating points at tt, code 6, over seeds 1 to 30 (on the CI netlists of the core) gave a worst single step of 1.57 mV and a worst start of 4.85 mV. The pair is now 24 fingers of 5/0.6 um instead of 12 of 5/0.3 um, four times the area at the same W/L, which gave 0.82 and 2.48 mV at tt and at most 0.83 and 2.64 mV at the other corners over the same seeds. The cost is gate capacitance: the channel's f-3dB at tt fell from 38.2 to 33.8 MHz and the steps' phase at 7 MHz moves more from step to step.

Tails out of saturation at step 7
---------------------------------

At step 7 the string is almost open and the sources follow the gates, so the 20 mV EMF tone swings each source by about 0.18 V, and the tails, with about 0.26 V of Vds at ss_cold, left saturation. Step 7's HD3 was -32.7 dBc at tt and -27.9 dBc at ss_cold in hand transients. The pair's replica now stands on 8 x 15 kohm instead of 6, which raises the sources to 0.48 V at ss_cold and 0.53 V at tt, and HD3 at 20 mV EMF became -51 to -58 dBc over the four corners. The higher sources left the switches less overdrive, and at ss_hot the static step error grew from 0.18 to 0.45 dB. The switches are now lvt, which brought ss_hot back to 0.36 dB after the segments were set again.

Switch charge at the high-gain steps
------------------------------------

Each switch takes or gives about 0.1 pC of channel and overlap charge at a step. The injection is common mode, but the pair's gates see different impedances through their couplings (dcg is light, dcs carries M2's drain and the bleed), so part of it reaches the output differentially. The larger pair doubled that (step 1 to 0 went from 1.2 to 2.9 mV without a tone at tt). Faster drivers without dummies made it 13 mV. Half-size dummies at both ends of each switch, driven by an inverter from the switch's own gate, left 0.7 to 1.2 mV, because the dummies' edge lagged. The dummies' driver now takes its input one stage before the switch's driver, with a strong pfet and a weak nfet, so that the dummies let go of their charge while the switch takes its own and turn on while it lets go. Without a tone every single step is then at most 0.35 mV and a start at most 2.2 mV at the four corners (``signoff sim signoff/lna.toml glitch`` on commit e678251). The dummies add capacitance at the open taps, so step 7's output common mode at ss_hot went from -28 to -22 dB, still inside its -20 dB row.

With the 1 mV tone, step 1 to 0 still departs 0.5 to 0.9 mV from its settled tone. The departure is already there at the instant of the step, before any switch moves: the channel's 7 MHz response lags about 2 degrees more at step 0 than at step 1, so the step-1 tone, phased to cross zero there at step 0, does not. That is a property of the stage's input capacitance, which changes with the degeneration, and not of switch charge. Three attempts (dummies with the switch's own gate as their drive, dummies with the split drive and faster drivers, and the first-cut pair with the split drive) all left 0.64 to 0.68 mV at tt, so ``glitch_step`` is listed as unmet. The section on the glitch bench's instant, further down, later showed that this departure comes from the instant the bench chose, where the two tones differ most, and not from the stage.

The model picks a neighbouring code at ss_cold
----------------------------------------------

After these changes the trim search at ss_cold finds M1's noise at codes 5 and 6 equal within 0.01 % on the transistors, so the cancellation lies midway between two codes. The model is within 0.4 % of the transistors at each code and picks 5 where the transistors pick 6 (``signoff sim signoff/lna.toml model --corner ss_cold``), so ``model_trim_code`` fails there. The model's NF at both codes is within 0.03 dB of the transistors'.

Near the cancellation M1's output noise is a parabola in the code, and its curvature (about 2.4e-18 V²/Hz per code², from codes 4 to 6) puts the transistors' minimum within 0.001 code of 5.5, and the model's about 0.008 code below it. The model's gain is within 0.28 % of the transistors' (0.024 dB), and an error of that size anywhere in the two paths moves the minimum by about 0.02 code, so the row asks more of the model than its accuracy gives at this corner. Three attempts, each a full ``signoff sim signoff/lna.toml model --corner ss_cold`` on commit b7e0542 with the model changed in the work tree, still picked code 5:

- M2's transfer fitted as a cubic in the code instead of a quadratic (its residual at codes 4 to 7 fell from 5e-4 to 2e-5). The model's M1 noise at codes 5 and 6 became 1.8958e-17 and 1.9045e-17 V²/Hz, against 1.8948e-17 and 1.8946e-17 on the transistors, further apart than before (1.8984e-17 and 1.9022e-17).
- The cubic transfer, with the input's and dcs's capacitances fitted as lines in the code instead of their means (1.84 to 1.90 pF and 0.44 to 0.47 pF over the codes). That gave 1.8696e-17 and 1.8890e-17.
- The cubic transfer with M2's output conductance also fitted as a cubic. That gave 1.8977e-17 and 1.9009e-17, the closest pair, still code 5.

Each change was taken out again, so the model is as before, and ``model_trim_code`` is listed as unmet with its best figure, code 5 against 6 at ss_cold.

The model's step-0 distortion after the stage's repair
------------------------------------------------------

The stage's large-signal curve is now fitted at each step, from a sweep of the pair's gates, with terms up to the seventh order. On the first cut of the stage that gave the model's HD3 at step 0 within 1 dB of the transistors' at every corner (``make model-sweeps`` on commit ef2699d). On the repaired stage (a pair of four times the area, sources 0.15 V higher) the same sweeps read the model's HD3 at step 0 16 to 24 dB low at every corner (``make model-sweeps`` on commit f7af9ce), while the transistors' HD3 is where it was (-58.3 against -58.5 dBc at 100 mV at tt). The model's gain, noise, steps and compression still agree with the transistors within their rows. The cause has not been found, and the datasheet marks the model's distortion unverified.

Smaller failures met while repairing the steps
----------------------------------------------

- The jumps bench, run without mismatch, first showed step 1 0.7 uV away from the others. That was ngspice's default node tolerance of 1 uV, not the circuit. The deck now sets ``vntol=1e-9 reltol=1e-6``, and the levels then agree within 1e-12 V.
- The first ``make linear-range`` ended SIGNOFF FAIL. A row that only reported the range judged nothing, and signoff refused the run. The range row now binds the figure at zero, so an undecided search fails it.
- ``make tgc-cells`` on commit 626af31 passed its sign-off run, but its table script stopped on the tgc bench's new line about the load time, which also begins with ``# step``. The script now matches the step lines and the timing line each by its own pattern, and the table was written again from the same run.
- On a15f5fc the transient with the sequencer's cells as transistors stopped the tgc bench's reader. At the load, t1 crossed the threshold about 1 ns after t2 to t7, so one sample showed no thermometer code. The reader now lets the lines of one step cross up to 1 ns apart.
- OpenROAD's ``sta::max_fanout_violation_count`` crashed (signal 11) when the flow's measurement called it, with or without a max fanout set. The flow's count of violations therefore has no fanout term. Slew and capacitance violators are counted.

Drawing the last leaves and stacking the capacitors
---------------------------------------------------

- The first stacked unit put the upper capacitor's cap layer short of the lower capacitor's contact, and Magic's DRC flagged cap2m.8, because the upper cap layer must cover that contact whole. The upper capacitor is now 0.34 um narrower than the lower one and still covers it, which holds both cap2m.8 and the 1.34 um of cap2m.11. The unit alone then passed DRC and LVS (``signoff run signoff/mim_stack.toml``).
- In cs_stage the metal4 strip that joins plate b of every column ran 0.3 um from the plate-a pads, and the wide-metal4 spacing rule failed there. The row pitch of the Cc2 array went from 31.2 to 31.4 um, so the strip now passes 0.4 um clear.
- Where two columns of Cc2 units face each other, their metal5 pads left slivers under the minimum width between them. The facing pads are now merged by one metal5 rectangle over the gap.
- The metal3 band that lifts M2's gate to plate b came within 0.5 um of the capacitor above it (capm.11). It was moved down to keep 1.34 um from the unit.
- The metal2 riser from cs_stage's drain node to the dcs pin was first 0.8 um wide and carried up to 0.7 mA at ss_hot and code 15, 0.87 mA/um against our 0.65 mA/um. It is now 1.4 um wide (0.50 mA/um).

Compacting bias and the time-gain stage
---------------------------------------

The first drawings of bias (17 327 um2) and the stage (16 111 um2) left much of their boxes empty, so both were drawn again, to 15 646 and 10 862 um2 (``signoff run`` of each block's configuration). These were met on the way:

- In bias, after the resistors were regrouped, metal2 drops from the nfet row crossed resistor-head drops (ssrc against dgain), and no offset of the row cleared them all in a scan from 4 to 12 um. A terminal of the nfet row now drops on metal4 wherever metal2 is taken.
- Via pads on neighbouring 0.3 um tracks 0.7 um apart were only 0.29 um apart, and DRC failed m3.2 between a dbleed via3 pad and a dunit via2 pad. The script's overlap check had skipped them, because they are the metal3 parts of metal2 and metal4 drops. Pads are now checked and offset by 0.1 um, and pads of one net within 1 um are joined by a metal3 bar, which also closed a met3.2 notch on dunit.
- The small vbp-to-vss MIM unit placed 0.5 um above the MIM row failed capm.2b, cap2m.2b, m5.2, capm.11 and cap2m.11. Units need the same 1.7 um gap vertically as side by side.
- In the stage, the via stack that ties the first tail row to the vss riser landed on segment 4g's metal2 strap and shorted deg3_g to vss, which LVS found. The stack was moved clear of the strap, with its mirror.
- The load's output-head metal3 pad overlapped the vss riser by 0.05 um and shorted on to vss (LVS). The loads were moved 0.55 um inwards.
- A bare via2 on a 0.36 um cascode gate pad failed via2.4a and via2.5. It is now drawn with its pads.
- Moving the s half of the string without mirroring its straps lengthened a metal2 strap over the dummies' t_d bars, and t5_d to dcs rose from 24.62 to 24.70 aF. The straps are now mirrored too, and the coupling stacks were raised 1.5 um, which cut every t-line coupling into the plates by about 40 % (worst 14.0 aF, t5_d and t6_d to dcs).
- Turning both loads by 90 degrees put the s load's ring bar on its inner side, so its tie landed on bare local interconnect. DRC and LVS both passed this. The s load is now turned by 270 degrees, so that its ring is tied to vss.

The stage's resistors on the extracted model
--------------------------------------------

With every leaf extracted, the first ``signoff run signoff/lna.toml`` (on commit 03bb0a0) failed step_accuracy_slow (0.78 dB at ss_hot), jump_step and jump_start (1.20 and 3.54 mV at tt, sample 6) and glitch_start (4.41 mV at ss_cold). The same benches with only the stage taken from its schematic passed them all (``signoff sim`` of steps, glitch and jumps at ss_hot). Magic extracts a drawn 1.41 um poly resistor as the kit's fixed-width model ``sky130_fd_pr__res_high_po_1p41``, and the schematic had the generic ``sky130_fd_pr__res_high_po``. At 10 mV across them (ngspice operating points of single resistors at tt), the fixed-width model reads 1.7 % high for the long segments and 9 to 14 % high for the 1.35 and 1.74 um parts, because its end resistance rises as a segment gets shorter, and its end resistance varies by 3.3 % of 255 ohm from sample to sample. So the steps were fitted to resistances that the layout did not have, and the tails' 1 k, one short segment a side, carried a large share of the offset that a step moves.

The stage's schematic now uses the fixed-width model, with every length fitted again to the resistance that the generic model gave at tt. Parts 0 to 2 are two units in parallel, because a single part could not be short enough, and each tail resistor is four 3.9 k units in parallel. On the stage's schematic with the other blocks extracted, the steps bench then gave 0.025, 0.131, 0.421 and 0.179 dB at tt, ss_cold, ss_hot and ff_cold, and the jumps sigma at tt fell from 0.53 mV (on the extraction before the change) to 0.135 mV (``signoff sim`` of steps, glitch and jumps at the four corners, on the stage's schematic).

Redrawing the string for the new units, the centre part's metal2 strap ran into slice 1's deg0 column, and LVS merged deg0_g, centre and deg0_s. The centre heads are now joined on metal1.

Steps and the start glitch on the extracted stage
-------------------------------------------------

On the stage's extraction with the fixed-width resistors (commit 38fde7b), the steps bench at tt still gave 0.286 dB at step 7, every step a little short, where the stage's schematic gave 0.025 dB, and the glitch bench gave 3.20 mV for a start with the tone against 0.46 mV (``signoff sim signoff/lna.toml steps glitch --corner tt``). To find the cause, the extracted netlist was simulated in place of the schematic with parts of its wiring capacitance deleted, each at tt:

.. list-table::
   :header-rows: 1

   * - Extraction
     - Worst step error (dB)
     - Start glitch, tone and none (mV)
   * - whole
     - 0.286
     - 3.20, 2.01
   * - without the capacitances between string nodes (src, deg and centre)
     - 0.214
     - 2.77, 1.90
   * - without the capacitances from string nodes to other nets
     - 0.173
     - 2.79, 1.41
   * - without any wiring capacitance
     - 0.128
     - 2.55, 1.27

So about half of the step error comes from the wiring capacitance on the string (src_g to src_s alone is 24 fF) and half from the devices as drawn, and neither half explains the start glitch alone. The segments were then fitted once more on the whole extraction at tt, which brought tt to 0.036 dB, but the extraction spreads the corners further than the schematic did: +0.64 dB at ss_hot and -0.27 dB at ff_cold (``signoff sim signoff/lna.toml steps`` on commit 8e93ed1), a range of 0.9 dB, where the rows at ss_hot and ff_cold leave 0.82 dB together.

The glitch bench's instant
--------------------------

The extraction's source-node capacitance makes the channel's 7 MHz output lag 13.6 to 20 degrees more at step 0 than at step 7 (the bench now prints this as ``phase_change_deg``). The bench put each step at the zero crossing of the mean of the two tones' phases. Two tones of unequal phase cross each other at the extremes of that mean tone, not at its zero crossings, so the instant chosen was where the two settled tones differ most. For a start, whose step-0 tone is 11 times the step-7 tone, that difference is about the step-0 amplitude times the sine of half the phase change: 4.8 mV at ss_cold, against 4.55 mV measured. The waveform showed the departure already there at the pin's edge, before any switch moved, which is the change of gain itself and not a glitch. The same error gave the 0.5 to 0.9 mV of the single steps that the section on switch charge puts down to the channel's phase.

Each instant is now where the settled tones before and after the step are equal. From the AC amplitude and phase at every step, the tones' difference is Im(D exp(i w t)) with D = A_before exp(i p_before) - A_after exp(i p_after), and the instant is the zero of that difference nearest the nominal crossing. ngspice computes the instant in the deck. The bench reads back the amplitudes, phases and instants that the log prints, and fails if they disagree with its own formula (tests in ``tests/test_tgc.py``). What remains at a step is the switch charge, and the tone's slope times the drivers' delay from the pin's edge to the switches, about 1.2 mV/ns at a start.

The transient now also keeps ngspice's own time points instead of the 0.5 ns grid of ``linearize``, so that a glitch of a nanosecond or two is not under-sampled. On the extraction at ss_cold the start went from 4.55 to 3.28 mV with the new instants, and to 3.34 mV with the denser points. The worst single step went from 1.07 to 0.68 and then 0.69 mV (``signoff sim signoff/lna.toml glitch --corner ss_cold`` on the stage's extraction of commit 8e93ed1).

The string's two halves drawn alike
-----------------------------------

The extraction's couplings from the t_b and t_d lines into the string's nodes differed between the halves. Each t_k_b coupled 2.47 fF into the switch's outer node and 1.54 fF into its inner node on the g half, but the other way round on the s half. Each t_k_d coupled 3.12 and 2.44 fF on the g half, again the other way round on the s half. A start moves all fourteen lines at once, so that difference reaches the output as a differential charge. Two parts of each switch slice had been placed from the slice's left edge in both halves, although the s half is meant to be a mirror image:

- the switch's lower metal2 band, along which its gate bar runs;
- the metal1 bar that joins a short device's two gate bars (switch and dummies).

The s half now takes its switch's lower band to its outer node, puts the joining bars on the right, and mirrors the gate stubs. The stubs' new places crossed two of the drivers' risers, so the driver row moved right from 36.75 to 38.25 um. Every coupling from a t line into a string node is now the same in both halves within 0.01 fF. ``signoff run signoff/tgc_stage.toml`` passes DRC, LVS and its gain row.

``signoff sim signoff/lna.toml glitch steps`` at the four corners, in mV (start / worst single step, with the tone):

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - as drawn before, new instants
     - 3.20 / 0.61
     - 3.34 / 0.69
     - 4.51 / 0.65
     - 3.42 / 0.55
   * - switch bands mirrored only
     - 2.84 / 0.51
     - 2.81 / 0.56
     - 4.23 / 0.55
     - 3.03 / 0.60
   * - bands, joining bars and stubs mirrored (kept)
     - 2.86 / 0.59
     - 2.95 / 0.65
     - 4.29 / 0.62
     - 3.16 / 0.60

The steps did not move by more than 0.01 dB. The fully mirrored layout is kept even though the partly mirrored one measured up to 0.09 mV lower. It puts equal charge into both halves at every corner and leaves no coupling difference to tune against.

Attempts on the start glitch and the single steps
-------------------------------------------------

On the stage's extraction at ss_hot, the start glitch is about 2.4 mV of switch charge with no tone, plus about 1.9 mV from the tone's slope over the drivers' delay. The 2.5 mV row would need both parts smaller. Each attempt below is a ``signoff sim signoff/lna.toml glitch`` on the extracted netlist, edited in a copy and run in place of the cell, with the new instants:

- Wiring couplings from every t net deleted, the most that any shield could give (ss_cold): start 3.34 to 2.68 mV, with 1.60 mV of it with no tone, and worst single step 0.69 to 0.59 mV. The couplings come from the devices' own gate bars beside their straps, so no shield can remove them. Making them equal in the two halves (above) gave 0.4 mV.
- Dummy drivers' pfet halved and doubled, 2 and 8 um (ss_hot): start 5.46 and 13.1 mV, against 4.51 mV.
- Switch drivers' nfet doubled, 4 um. At ss_hot the start went from 4.51 to 3.16 mV, but tt, ss_cold and ff_cold went to 5.28, 4.49 and 6.58 mV, because the dummies' timing was set against the old edge. Three and four times gave 3.74 and 3.96 mV at ss_hot.
- Switch drivers' nfet doubled with the dummy drivers' pfet at 3 um, and the nfet at 3 um alone, on the mirrored string at the four corners. The first gave 4.80 to 11.2 mV. The second gave 2.53 mV at ss_hot, but 3.99, 4.40 and 4.92 mV at tt, ss_cold and ff_cold.
- Switches and dummies 1.5 times wider, for the step error below: start 3.58 to 6.17 mV and single steps 0.72 to 1.61 mV.

The charge of fourteen switches and twenty-eight dummies moves at a start within about a nanosecond. It balances only where the two drivers' edges line up, and their delays do not track over the corners. glitch_start and glitch_step are listed as unmet, with the mirrored string's figures.

Attempts on the slow corners' step error
----------------------------------------

After the refit at tt the errors rise with the step at ss_hot (+0.17 dB at step 1 to +0.64 dB at step 7) and fall at ff_cold (to -0.27 dB). Each attempt is a ``signoff sim signoff/lna.toml steps`` on the extracted netlist edited in a copy:

- The refit on the extraction at tt (commit 8e93ed1): ss_hot +0.638 dB, ff_cold -0.271 dB.
- Every segment 2.5 % longer, to centre the corners: ss_hot +0.498 dB and ff_cold -0.418 dB. The two rows together leave 0.82 dB, and the spread of 0.92 dB does not fit inside.
- Switches and dummies 1.5 times wider, which cuts the switches' share of R_deg(0): tt +0.19, ss_cold +0.64, ss_hot +0.84 and ff_cold -0.25 dB.

Wider switches made the spread larger, not smaller. So the spread comes less from the switches' resistance than from the capacitance at the open taps (each on-dummy adds its channel) and from the pair's 1/gm, which moves with temperature against the poly. step_accuracy_slow is listed as unmet with its best figure, 0.646 dB at ss_hot on the mirrored string.
