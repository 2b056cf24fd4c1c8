Design failures
===============

Each entry gives what failed, its cause and the fix. The runs named here were made on the schematic at tt (3.3 V, 27 C) unless a corner is named.

Operating point lost in the 40 kHz range
----------------------------------------

The first AC run of the whole filter stopped with "timestep too small" in the 40 kHz range and took almost five minutes to fail. The slices that the range switch turns off leave their pair sources and tail drains floating, and the PSP models give those nodes no DC path. Every bench now sets ``rshunt=1e12`` with ``method=gear`` and ``reltol=1e-4``, so each floating node sees 1 TOhm to ground, which moves no figure by a measurable amount. The same run then takes 20 s.

Peak gain lifted by the mirror pole
-----------------------------------

With mirror units of 1 um by 12 um the filter peaked at +0.9 dB in the 200 kHz range and the unit OTA showed 1.33 degrees of excess phase at 200 kHz. The gate node of the NMOS cascode mirror carries the gates of all ten mirror units, including those of the slices that are switched off, so its pole sat near 6 MHz and the mirrored half of the signal lagged. The mirror units were cut to 0.5 um by 4 um (same W/L, same gm/ID) and the summer cascodes to L = 1 um. The excess phase fell to 0.65 degrees at 200 kHz and 0.27 degrees at 40 kHz in the ota bench, and the peak gain to +0.49 dB and +0.26 dB in the first AC run of the filter.

Mirror units in triode
----------------------

With the NMOS cascode gate at 1.2 V the mirror units had 0.35 V across them against a Vdsat of 0.46 V. The cascode gate diode in the bias generator was lengthened to put the gate near 1.45 V, which leaves about 0.1 V of margin at tt and 75 mV at slow_cold (opmargin bench).

OTA gain read in the wrong place
--------------------------------

The first ota bench closed the DC loop with a 1 MOhm resistor straight from the output, which loaded the output and read 30 dB. The loop now goes through a unity buffer in the bench, and the gain is read at 1 mHz because the output pole under 25 pF sits near 20 Hz.

Measurements lost between analyses
----------------------------------

In ngspice control language a ``meas`` result lives in the plot of its analysis, so the first gain of the ota bench had vanished when it was printed after the second AC run, and the run stopped with "no such variable". Each result is now copied into a control variable before the next analysis.

Mirror flicker noise over budget
--------------------------------

After the mirror units were cut to 0.5 um by 4 um the filter read 95 uVrms from 20 to 80 kHz at tt (a design run with the input driven from an ideal source), against a budget of 57 uVrms. The unit OTA's input-referred density was 173 nV/sqrt(Hz) at 32 kHz against 114 nV/sqrt(Hz) of white floor, and trial runs that enlarged one device group at a time showed the mirror's flicker as most of the excess. The flicker current of a device at fixed current falls as 1/L^2 whatever its width, so the mirror units went to 0.5 um by 8 um: the density fell to 130 nV/sqrt(Hz) at 32 kHz while the excess phase rose to 0.84 degrees at 200 kHz (ota bench, tt). The NMOS cascode gate diode was lengthened to 48 um to keep 0.1 V of margin across the longer units.

Excess phase cancelled by zero resistors
----------------------------------------

With 0.84 degrees of lag at 200 kHz the peak gain would rise by about 0.5 dB. A 1 kOhm rppd resistor in series with each of the twelve MIM devices (170 Ohm for each capacitor) adds 0.6 degrees of phase lead at 200 kHz and 0.12 degrees at 40 kHz, and it tracks the bias resistor over process. The first AC run of the filter with them peaked at +0.25 dB in the 200 kHz range and +0.33 dB in the 40 kHz range.

Transient runs stalled as the OTAs left slewing
-----------------------------------------------

Power-up transients of the whole filter stopped with "timestep too small" at node vcm in 4 of 16 trial runs (maximum steps of 50 ns to 125 ns, both ranges, codes 8 and 15), and a unit OTA follower in 6 of 16. Trial runs with the mirror units' drain switches replaced by 1 Ohm never stalled, and no simulator option cured it. The mirror units of slices 2 to 5 are now switched at their gates instead: a pass device joins each gate pair to the mirror node cl in the 200 kHz range, and a pull-down holds it at vss in the 40 kHz range. The gates sit on a node inside each OTA, not on a bias line, so a range change still loads no bias line. The same 16 power-ups then all finished. The change also took the 40 kHz excess phase from 0.49 to 0.22 degrees (ota bench, tt), because node cl no longer carries the gates of the idle units.

Start-up device leaking at code 0
---------------------------------

After the input pairs were widened for noise (see the noise section of the README) the reference current fell by about a fifth, and the start-up device still conducted 1.55% of the reference at slow_cold and code 0 (``startup`` bench, row ``startup_residual``, limit 1%). At that corner the sense node sat too high for xmsu to turn fully off, and its leakage held part of the reference current. xmss was widened from 2 um to 4 um so that it sinks twice the reference against the weak pull-up. The residual then read below 1e-25% at every code and ramp, and the on-state current at code 0 fell by 7% to the value that the resistor alone sets.

Power-up transients stalled without internal capacitance
--------------------------------------------------------

With the estimated wire loads taken off the unit OTA's schematic (the drawn OTA's extraction now supplies them), the ``supply`` bench stopped with "timestep too small" at node vcm 10.4 us into its power-up at tt, while lp was still near vss. A design run with a 20 ns step limit finished, so the stall is numerical, and the same bench on the extracted OTA finishes with the 120 ns limit. The benches therefore run on the extracted OTA, whose wiring capacitance is real, and the schematic without wire loads is used only for LVS.

Lag of the first drawn OTA
--------------------------

The first drawn OTA read 1.54 degrees of excess phase at 200 kHz (ota bench on the extracted layout, tt) against 1.00 degrees on its schematic. Its Metal3 spines sat at one side of the cell, so every Metal2 track ran the full width of its row to reach them, and the fold and mirror nodes carried that wire. With the spines at the centre, the rail terminals tied straight to the taps beside them, and the track pitch widened to 0.8 um, the extracted OTA reads 1.20 degrees. A run with every wiring capacitor removed reads 0.96 degrees, and the mirror gate nodes cl and mg2 carry about 0.13 degrees of what is left.

Cascode margin lost at a crossing
---------------------------------

The crossing runs showed 44 mV of Vds - Vdsat on the output NMOS cascode, with the output 0.3 V below vcm, at slow transistors with fast resistors and capacitors, 3.0 V and 125 C. The row ``op_saturation`` asks 50 mV. At that crossing the long cascode gate diode put ``ncas`` about 0.1 V higher than the mirror units needed. The diode was shortened from 48 um to 42 um, which gives 114 mV there while slow_cold keeps its 66.5 mV (set by the folding units).

Model f0 high without the OTA pin capacitance
---------------------------------------------

With each transconductor drawn as its gm, output conductance and one excess-phase pole alone, the Verilog-A model read f0 2.4% above the transistors in the 40 kHz range and 3.3% above in the 200 kHz range (``model`` bench, row ``model_f0``, limit 3%). The gates of the input pairs were missing. A unit OTA's input reads 0.42 pF in the 40 kHz range and 0.60 pF in the 200 kHz range with the other input held, so the six units add 1.4 to 1.9 pF to bp and 0.9 to 1.3 pF to lp. The model now takes each unit's input and output capacitance from the bench's own runs of the unit OTA and places them on the nodes that the units' pins load. The error fell to 0.11% and 0.09%.

Range change lost in the model bench
------------------------------------

The first run of the ``model`` bench read 1.69 degrees of excess phase at 198 kHz for the loaded unit OTA, where the ``ota`` bench reads 1.21 degrees, and the model peaked at Q = 2.19 and +0.79 dB in the 200 kHz range against 2.11 and +0.48 dB on the transistors. The loaded OTA had stayed in the 40 kHz range. Braces are not evaluated in ngspice control language, and ``alter vrange dc = {vdd}`` left the range pin at 0 V without a message. The range pin is now driven by a controlled source whose gain (0 or 1) is altered, as in the ``ac`` bench, and the bench fails when the loaded OTA's gm differs from the held OTA's by more than 20%.

Model trim ignored by altermod
------------------------------

In the model's own test deck, ``altermod filter range=0 trim=15`` left f0 at its code 8 value. ngspice 45 applies only the first parameter of an ``altermod`` line and drops the rest without a message, for OSDI and built-in models alike. Every ``altermod`` line now sets one parameter.

Gain stage: idle gain units on the feedback node
------------------------------------------------

The first gain network left the gain units that a setting does not use on fb with their bottom plates at vcm. At 12 dB the stage then read 0.45 dB low (``lna_gain`` bench, tt), because the idle units added to the feedback node's capacitance and lowered the loop's feedback factor. An idle unit is now switched to ``in``, which fb follows, so it carries no charge and its bottom-plate parasitic loads ``in`` instead of fb.

Gain stage: no operating point
------------------------------

The stage's DC point is held only by the sub-nA servo that feeds fb, inside a loop of the amplifier's full gain, and Newton did not find it unaided. The block benches first got nodesets at the stage's own values. On the whole chain that was not enough: the 24 dB operating point was not found at tt with the ``in`` pin driven from a source (``gainstep`` and ``overload`` read 16.3 dB for a 24 dB gain, from a transient operating point that had not settled), nor at slow_cold with the transducer (``chain``). A full nodeset of every node, taken from a converged run, worked at tt with errors of 100 mV but not of 200 mV, and its tt values failed at slow_cold. A resistor from fb to amp in the benches gives Newton a DC path round the servo. 1 TOhm was enough at tt and slow_cold but not at fast_hot, and 10 GOhm converged at every sign-off corner. At 40 kHz it carries 1/2500 of the current of Cf. In trial runs a MOS pseudo-resistor sized for about 10 GOhm failed at tt, and a back-to-back diode pair failed at slow_cold.

Gain stage: servo wells on its sources
--------------------------------------

With the servo pair's wells on their common source, a railed amp pulled that source below fb during power-up, and the drain junction of the fb-side device drew tens of nA from fb. The wells are now on vdd.

Gain stage: mirror headroom at ss_bcs_hot
-----------------------------------------

With the amplifier's mirror at 4 um by 24 um, its diode rose to 2.0 V at ss_bcs_hot and left the input pair no headroom. The mirror is now 6 um by 12 um.

Gain stage: charge left on fb at power-up
-----------------------------------------

When the hold switches opened together with the stage's enable, the pair's gate charge, which changes as its source and wells rise from vss, was left on fb and put 0.4 V on amp after a change from 00 to 11, which the servo took 1 ms to clear. The hold and bypass switches now open about 45 us after the enable (tt), once the amplifier has started.

Gain stage: output stage against the bypass switch
--------------------------------------------------

In bypass the output stage stayed on and fought the bypass switch, and dragged ``in`` and amp by 1 V. The output stage is now held off by the same hold signal that closes the bypass switch.

Gain stage: distortion of the servo
-----------------------------------

With a single servo pair the chain's THD at 24 dB read -47.7 dB at slow_cold, because the pair clipped on the 200 mVpp output. Two pairs skewed 4:1 in opposite senses widened the servo's linear range, but the chain still read -39.8 dB at slow_cold in the 200 kHz range (``thd_chain_200k``, limit -40 dB). A fit of the harmonics showed that ``amp`` itself was clean (-56.8 dB) while ``bp`` carried a second harmonic at -40.1 dB. The tone pulled the DC level of ``amp`` 23 mV above vcm through the servo, and Gm_in, driven off its centre, made the second harmonic. Three changes were tried on that case:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - DC shift of amp
     - THD at bp
     - result
   * - 1
     - servo wells on the pairs' sources instead of vdd
     - 9.4 mV
     - -47.6 dB
     - THD met, but after power-up amp stayed railed for more than 2 ms at fast_hot and ss_bcs_hot, and the run at tt stalled, so it was dropped
   * - 2
     - as 1, with a PMOS cascode between the fb-side devices and fb
     - not run
     - -45.9 dB
     - amp still railed after power-up at fast_hot, dropped
   * - 3
     - wells on vdd, skew 8:1
     - 22.7 mV
     - -40.5 dB, then -40.2 dB over the sign-off corners
     - kept

Attempt 3 lowered the servo's slope at zero, and with it the servo's tolerance to mismatch between its two tails and in its mirror. The stage's offset in the mismatch samples rose to 26.2 mV at tt (``lna_dc``, row ``lna_offset_mismatch``, limit 20 mV), so the tails were made four times wider and longer (3 um by 80 um) and the mirror twice (1 um by 20 um).

Gain stage: phase margin at the cold crossings
----------------------------------------------

The crossing runs read a phase margin of 59.6 degrees at slow transistors, fast passives, 3.0 V and -40 C, and 59.9 degrees at fast_hot at -40 C (``lna_loop``, limit 60 degrees). The zero resistor was lengthened from 150 um to 180 um, and the margin there became 63.1 and 63.5 degrees.

Gain stage: power-up runs that stalled
--------------------------------------

The gain stage's power-up runs stopped with "timestep too small" while the bias generator started. A pulse train on a node of its own now sets a breakpoint every 40 ns for the first 40 us of those runs (``lna_supply``, ``lna_dc`` and the third case of ``supply``). In ``lna_supply`` the bypass run also stalled when it followed the 24 dB run after a reset, and the gain pins are now set by controlled sources whose gain is altered between the runs. Holding the pair's source at vss in bypass had been tried first for that stall, but the extra device broke the 24 dB operating point of the chain decks and was taken out.

Gain stage: a variable named bypass
-----------------------------------

The ``gainstep`` bench stopped with "bad type given for option bypass" because its control block kept the bypassed gain in a variable called ``bypass``, which is also an ngspice option. The variable is now ``bypassed``.

Gain stage: overload burst edge
-------------------------------

The ``overload`` bench stopped with "timestep too small" at 0.2 ms at slow_cold, where its burst began. The burst was a sine gated by steps in a B source, which sets no breakpoint. It is now a sine source delayed to 0.2 ms less the same sine delayed to 0.7 ms.
With that change the slow_cold run still stopped, at 0.29 ms during the burst, and the step limit was lowered from 0.25 us to 0.1 us.

Gain stage: slow settling after power-up at slow_cold
----------------------------------------------------

With the 8:1 servo, the ``lna_dc`` bench at slow_cold found amp still moving by 7.7 mV between 1.5 and 2 ms after the supply ramp, on its way to about 9 mV, and two of ten mismatch samples at tt stopped with "timestep too small" near 0.13 ms at its 2 us step limit. The bench now runs for 3 ms with a step limit of 0.5 us.

Records named as uncommitted
----------------------------

The first ``make records`` on a clean revision labelled every record after the first file as made on the revision "plus uncommitted changes", because each record written into ``doc/records`` left the tree changed for the next one. The collector now leaves the records' own folder out when it asks git whether the tree is changed.

Zero resistors: a null that left the notch thin at slow_cold
-----------------------------------------------------------

The first zero resistors for each range (six units of 1.9 kOhm and a range segment of 460 Ohm) brought Q to 2.00 and the peak gain within 0.01 dB of 0 dB in both ranges at tt, but the notch in the 200 kHz range was only 30.2 dB deep at slow_cold (``notch`` bench). The notch's residue at f0 sat about 0.6% low at every corner in both ranges: the summer's bp input, which drives Gm_n2's inverting side, has that much less gm than its amp input. The zero resistors were shortened to 1.75 kOhm and 360 Ohm, which sets the peak gain 0.05 dB above 0 dB at tt, and the depth became 33.7, 58.9 and 32.6 dB at slow_cold, tt and fast_hot in the 200 kHz range.

Notch: distortion at 4 f0 in the 200 kHz range
----------------------------------------------

With a 200 mVpp tone at 4 f0 at ``notch`` the summer reads -47.3 dB in the 40 kHz range but -34.7 dB in the 200 kHz range at tt (``notch_thd``, limit -40 dB), with the second and third harmonics at -38.2 and -37.5 dB. Slice 1 of a unit OTA, which the supply in every mode allows for the summer (DR11), carries too little current for a 0.75 MHz tone: the notch is 3.3 dB down there, so Gm_n1's input swings about 147 mV for 100 mV at the output, and the load Gm_nl no longer cancels its curve. Three attempts are recorded in ``doc/attempts/notch_thd_1.txt`` to ``notch_thd_3.txt``, which the row's ``out_of_reach`` names:

1. As built: -34.7 dB at tt.
2. All five slices of the three units on in the 200 kHz range: -42.3 dB, but the summer would draw about 41 uA, and the supply in every mode about 146 uA against 120 uA.
3. ``amp`` on Gm_n1's inverting input and ``bp`` on Gm_n2's non-inverting one, which puts ``amp`` on the OTA's path without the mirror: -34.9 dB. With the 1 pF load on ``notch`` removed as a check, -35.6 dB, so the load is not the cause.

The sign-off run on revision f7f5350 read -34.8 dB at tt and -25.7 dB at slow_cold in the 200 kHz range. The row stays unmet and is listed in ``signoff/pending``.

Notch distortion bench: two ngspice slips
-----------------------------------------

The first ``notch_thd`` runs stopped with "label.txt: no such variable", because ngspice reads ``$label.txt`` as a variable named ``label.txt``; the file names are now written ``notch_tran_{$label}.txt``. The run then stopped with "vector tstop is not available", because a vector made before ``tran`` belongs to the previous plot; the stop time is now kept in a string variable, as the start-up bench does.

Chain distortion after the zero resistors
-----------------------------------------

With the zero resistors set for each range, the sign-off run on revision f7f5350 read -37.2 dB for the chain's THD at 24 dB in the 200 kHz range at slow_cold (``chain_thd_200k``, limit -40 dB; -40.3 dB before). The second harmonic dominated, and ``amp`` sat 29.6 mV above ``vcm`` under the tone, so Gm_in worked off its centre: the tone's rise through the servo (about 20 mV) adds to the servo's own offset (9 mV at slow_cold). Removing the notch summer or turning it on changed nothing (-37.1 dB). A servo of 16:1 skew gave -36.5 dB, and wells on the servo pairs' sources gave -46.4 dB but left ``amp`` railed after power-up, as before. The servo's second tail is now 18% wider than its first, which puts ``amp`` 3 mV below ``vcm`` at tt and 0.7 mV above at slow_cold without a signal (``lna_dc``) and gives -41.5 dB in the same chain run.

Model f0 with the notch summer and the range switch
---------------------------------------------------

The same run read 1.12% for the model's f0 against the transistors' at code 15 in the 200 kHz range (``model_f0_code15``, limit 1%; 0.16% before). The off notch summer loads ``amp`` and ``bp`` with about 0.5 pF each, which lowers f0 by about 0.5%, and the closed range switch adds 134 Ohm to the 200 kHz zero, neither of which the model knew. The model bench now measures both (the summer off at the 40 kHz f0, the switch at ``vcm``), and the model reads 0.40% at code 8 and 0.49% at code 15 at tt.

Operating point with the notch summer off
-----------------------------------------

In ``make records`` on revision f7f5350 the noise run at 85 C found no operating point by gmin or source stepping, and ngspice's transient fallback left the filter in a state whose response peaked at the edge of the sweep. In the sign-off run on revision 533918f the chain's distortion bench at fast_hot in the 200 kHz range failed the same way ("the peak is at the low end of the sweep"). Both decks converge at once without the notch summer. With ``notch_en`` low every gate line of the summer sat at its off rail, the cascodes included, so the inner nodes of its three unit OTAs were held by leakage alone. The summer's cascode lines now go to the opposite rails while it is off: the cascodes conduct, join each OTA's inner nodes to its mirror diode and to ``notch``, which the hold sets, and still carry no current, since the tails and folding units stay off. Both decks then converged, and the summer's current with ``notch_en`` low rose from 4.5 to 6.8 nA at fast_hot (``notch_off``).

Trim record time-out
--------------------

``make record-trim`` on revision f7f5350 ran out of its time while other runs shared the machine, at code 14 of the 200 kHz range, and wrote no rows. The trim record and its curves are still those of revision 9d566dd, before the zero resistors and the notch summer.

Gain stage: the servo rectified the tone
----------------------------------------

With the skewed servo the chain's THD at 24 dB in the 200 kHz range read -41.5 dB at slow_cold, almost all second harmonic, while the filter alone read -55.0 dB. Copies of the ``thd_chain_200k`` deck that also wrote ``amp`` showed ``amp`` clean (h2 -58.3 dB) and its cycle average climbing about 0.12 mV/us under the tone: 21.5 mV above vcm at the end of the bench's window, and -29.9 dB of THD at ``bp`` after a 0.6 ms tone. The servo compared a signal-carrying ``amp`` with ``vcm`` through two skewed pairs and rectified it. With the servo replaced in a scratch copy by a linear 30 MOhm resistor the same case read -54.2 dB, and doubling the output stage's current changed it by 0.1 dB, so the class-A output stage was not the cause. The servo was replaced by a linear DC path from ``amp`` to fb (below). The chain then read -54.3 dB at slow_cold and -55.3 dB at tt in that range, with ``amp`` moving by less than 0.1 mV under the tone.

Gain stage: DC path mirrors of different geometry
-------------------------------------------------

The first linear DC path, a degenerated PMOS pair whose side currents are divided into fb, divided side a through an NMOS mirror and side b through an NMOS mirror at a quarter of its current and a PMOS mirror, each with its own device lengths. The stage bench read ``amp`` 26 mV below vcm at tt, and after trimming one width to centre tt the offset still spread from -21 to -7 mV over slow_cold and fast_hot. A 1% error in the ratio of the two divided currents moves ``amp`` by about half the DC path's linear range times 1%, and the NMOS and PMOS ratios drifted apart with the corner. Both sides now divide through identical NMOS outputs, and side b turns round in a 1:1 PMOS pair at the divided current, so the two standing currents match by construction. The systematic offset fell to 2 mV or less at every corner.

Gain stage: slow output devices in the DC path
----------------------------------------------

With output devices of 1 um by 100 um to 1 um by 200 um (for matching) the stage's gain at 40 kHz rose by 0.4 to 0.8 dB (stage bench, tt), and with the PMOS turnaround fed at the divided current by 0.9 dB at 5 kHz. A long device at a few nA carries a transcapacitive drain current at 40 kHz comparable to its signal current, and the turnaround's 0.4 pF gate node put a pole near 30 kHz in one half. A lag in the DC path acts as a negative capacitance across Cf of about its conductance over the pole frequency. The output devices went back to 0.5 um by 50 um (NMOS) and 0.5 um by 20 um (PMOS), and the gain error to about +0.1 dB.

Gain stage: the precharge rang the transducer
---------------------------------------------

The first start reset precharged ``in`` to vcm through a strong switch. At release ``in`` swung by about 70 mV at the transducer's resonance, because the fast step had set the motional branch ringing with its 159 us time constant, and the stage drove ``amp`` from rail to rail (``wake_supply``, tt). That run also stopped with "timestep too small" at 184 us. The precharge switch is now weak (about 16 us with C0 at tt) and runs for about 100 us on a timer of its own, and the hold releases with it. The first cut of that timer was too short (38 us), and ``in`` was still 0.45 V short of vcm at release (-3.3 dB in ``wake_supply``).

Gain stage: Newton and the clamps
---------------------------------

Two PMOS diodes from ``amp`` to fb, with each well on its own source, were added to pull a railed ``amp`` back within a threshold. In the chain's noise bench at 125 C (tt) Newton then failed every gmin and source step, and ngspice's transient fallback left the stage in its reset, so the bench read a response 36 dB low. With the clamps removed that case converged, but Newton failed in the stage bench in one of ten mismatch samples and at slow_cold, where the divided pair alone carries at most 15 nA, and the fallback again left ``amp`` 0.78 V and 0.52 V from vcm. With the clamps' wells on vdd they conduct only beyond about 1.2 V, and both cases and every corner converged by Newton alone (``op_unaided``, ``lna_gain``, ``lna_loop``, ``noise_chain`` at tt and 125 C).

Gain stage: power-up runs without a step aid
--------------------------------------------

With the pulse train that forced small steps removed from ``lna_dc``, its power-up stopped with "timestep too small" at node vcm at slow_cold, at fast_hot and in three of ten mismatch samples (maximum step 0.25 us), and ``wake_supply`` stopped the same way at fast_hot and ss_bcs_hot. The failures moved with the run's length and were not tied to one device. A tighter truncation error (``trtol=1``) in the power-up and event decks (``lna_dc``, ``gainstep``, ``echo_recovery`` and the wake decks) let every such run finish; ``trtol`` sets the accuracy of the step control and adds no element to the deck.

Gain stage: offset read before the precharge had ended
------------------------------------------------------

At ss_bcs_hot the precharge timer ends after about 75 us with ``in`` still about 0.1 V short of vcm (the switch is weakest there), and ``amp`` moved by 11 mV between 0.35 and 0.5 ms after the ramp. The ``lna_dc`` bench now reads the offset 0.8 ms after the ramp.

Gain stage: Newton at the slow, cold crossing
---------------------------------------------

The crossing runs at slow transistors, fast passives, 3.0 V and -40 C found no operating point for the stage alone at 24 dB (``lna_gain``, revision 379bb79): ``amp`` sat 406 mV below ``vcm`` after ngspice's transient fallback. The clamps conduct only beyond about 1.2 V, and at -40 C their threshold rises further. Clamps of 4 um by 1 um converged there, but the loop bench at the same crossing then missed at 12 dB, and the sign-off run on that revision (9acfaba) stopped the overload bench at slow_cold with "timestep too small". The clamps went back to 1 um, and the case is listed in ``signoff/pending``; the whole IP's ``.op`` converges at that crossing.

Gain stage: timer sink nodes that wandered in a ramp
----------------------------------------------------

Without the 40 ns breakpoint train in ``lna_supply``, its power-up stopped with "timestep too small" at 6.2 us at slow_cold. A dump of every node showed the node between the precharge timer's vcm switch and its ntail sink at 5.3 V, and the matching node of the reset timer at 2.4 V, halfway up a 3.0 V ramp. With both devices of a sink off, those nodes held only their junctions, and their voltage was free within Newton's current tolerance. 10 fF on each let that run finish with both nodes below 0.75 V, but it moved the reset's timing, and ``wake_pd`` at slow_cold read -1.06 dB against 1 dB (``.ci/run`` on revision cc2d82d; -0.94 dB without the capacitors, ``signoff sim``). The capacitors were withdrawn, and the breakpoint trains and ``trtol=1`` stay in the benches.

Idle slices parked at the rails
-------------------------------

Two switches that held the idle slices' pair sources at the rails in the 40 kHz range let ``echo_recovery`` run without ``trtol=1`` at tt and ss_bcs_hot, in half the time. They also moved the filter's state in power-down: with the tails off, an NMOS pair whose gate sat near vdd conducted from the parked source into its folding node, ``bp`` rested at 3.10 V instead of 2.98 V at fast_hot, and ``wake_pd`` read +1.32 dB against 1 dB. Switches holding ``bp`` and ``lp`` at vcm in power-down cured that (+0.26 dB), but made the release stop with "timestep too small" in ``pd_tone`` at tt, with gear and with trapezoidal integration alike. Without ``trtol=1`` the gain change, overload, echo at slow_cold and supply power-up runs still stopped. Both changes were withdrawn, and the drawn OTA is unchanged.

Notch summer units withdrawn
----------------------------

Summer units of their own, the unit OTA's slice 1 with cascodes a fifth as wide and switched in their drain paths, took the notch's THD at 4 f0 in the 200 kHz range to -41.9 dB at tt and -34.3 dB at slow_cold (attempt 4 in ``doc/attempts``), and the macro's transient runs to about three quarters of their time. They failed the wake from power-down at fast_hot, which reads +1.09 dB against 1 dB with the notch on at 24 dB. With the units' pair sources held at the rails while off, Newton found no operating point at slow_cold with the notch on; without those switches the ``wake_pd`` run at fast_hot stopped with "timestep too small" 40 us after the release (``.ci/run`` on revision 6d88cfd); with the unit OTA's full-size cascodes it read +1.09 to +1.12 dB. The three whole unit OTAs came back then. The wake's real cause, ``bp`` resting near vdd in power-down, was found later (Wake from power-down: bp left to leakage, below), and summer units on the notch's own gate lines are now in use.

Wake from power-down: bp left to leakage
----------------------------------------

With the summer's three whole unit OTAs replaced by summer units (the unit OTA's slice 1 and its cascodes, on the notch's own gate lines as before), ``wake_pd`` read +1.16 dB at fast_hot against 1 dB. The cause was not in the summer. In power-down every OTA is off and ``bp`` rested on leakage at 3.06 V (2.98 V with the whole OTAs). After the release the OTAs slewed it back to vcm through C1, and ``bp`` still carried 229 mVpp of that recovery in the first cycle of the judged window, 50 us after the edge. The summer's four idle slices had only moved the rest point. Long switches from ``bp`` and ``lp`` to vcm, on while ``pd`` is high, now hold both nodes, and ``wake_pd`` reads -0.52 to +0.27 dB over the corners (it read -0.94 to +0.02 dB before). ``pd_tone`` runs through the release at tt (-0.20 dB), and the power-down current is 6.4 nA at tt and 18.2 nA at fast_hot (``signoff sim`` on the working copy after revision 965feab). An earlier hold with short switches, together with parked idle slices, had stopped ``pd_tone`` at the release with "timestep too small" (Idle slices parked at the rails, above).
