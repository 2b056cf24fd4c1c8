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
