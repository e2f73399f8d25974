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
