Design review
=============

The plan was reviewed before design work by reading it against the requirements, without simulation. A second reading raised three more cases. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. Rows named ``opmargin``, ``ota``, ``startup``, ``supply``, ``burst`` and ``toggle`` are benches of ``signoff/thawband.toml``. A row of the project's own is named there too.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - Folding devices gated from the summer's own diodes stack four gate-source drops across vdd, so the supply sets the summer current (nanoamps at slow_cold).
     - serious
     - Every current has one setter. The tails and the PMOS folding units mirror the reference from their own gate lines, and the NMOS cascode mirror, diode-connected through its cascode, takes the difference.
     - ``opmargin`` prints ``summer_ratio`` (branch current over tail current, in both ranges, output at vcm and vcm +- 0.3 V, inputs at vcm +- 0.1 V). Row ``op_summer_ratio`` needs 0.5 or more at every corner.
   * - DR2
     - Cascode gates taken from a diode on the folding source leave no operating point at vcm = 1.5 V at slow_cold.
     - serious
     - Wide-swing cascode gates (``ncas``, ``pcas``) from separate long diodes in the bias generator, about 0.1 V above each folding and mirror unit's Vdsat.
     - ``opmargin`` prints ``sat_margin_mv``, the smallest Vds - Vdsat of every folding, mirror and cascode device with the output swept over vcm +- 0.3 V. Row ``op_saturation`` needs 50 mV or more at every corner. ``ota`` prints ``gain_db`` with the output at vcm - 0.1 V and vcm + 0.1 V, both held to ``ota_gain``.
   * - DR3
     - One gate line per device type forces tails and folding units to one inversion level, so either the NMOS pair loses headroom or the folding units lose noise.
     - serious
     - Five gate lines (``ntail``, ``ptail``, ``pfold``, ``ncas``, ``pcas``). The tails run at gm/ID 8.5 for a 0.2 V Vdsat and the folding units at gm/ID 3.2.
     - ``opmargin`` prints ``tail_margin_mv`` with the inputs at vcm +- 0.1 V. Row ``op_tail`` needs 50 mV or more at every corner and at slow_cold with 125 C. ``noise`` runs at 27 C and 125 C.
   * - DR4
     - A start-up bench that compares the bias with its own end value passes a reference that never starts.
     - serious
     - ``startup`` compares a unit OTA's supply current 20 us after the ramp with its on-state value found independently, at codes 0, 8 and 15 and ramps of 10 us and 1 ms, and prints the start-up branch's residual current.
     - Row ``startup`` (locked). The planted fault ``tests/faults/startup_disconnected.patch`` cuts the start-up device loose and must fail that row at every corner.
   * - DR5
     - With Rin of 500 kOhm or more the input pin takes milliseconds to settle after power-up.
     - serious
     - Rin is 30 kOhm of rppd, so the input settles with a time constant near 80 us.
     - ``burst`` starts its tone 0.5 ms after the ramp and prints ``in_offset_mv`` at that moment. Row ``input_settling`` needs 10 mV or less at tt.
   * - DR6
     - Switching slices at their gates loads the bias lines when ``range`` changes while powered, and the reference can fall into its zero-current state.
     - serious
     - The tail and folding units of slices 2 to 5 are switched in their drain paths, and the mirror units at their gates on a node inside each OTA, so the bias lines see no load step. The start-up circuit senses the tail line all the time.
     - ``toggle`` changes ``range`` both ways during a tone and prints ``bias_step_pct`` 20 us after each edge and ``gain_after_db``. Rows ``toggle_bias`` and ``toggle_gain``.
   * - DR7
     - Excess phase in each transconductor lifts the peak gain by 1/(1 - 2 Q phi) as it lifts Q, so 2 degrees still pass the OTA row but break the gain rows.
     - serious
     - Short summer cascodes keep the fold-node poles high, and a 170 Ohm rppd zero resistor in series with each capacitor cancels 0.6 degrees at 200 kHz.
     - ``ota`` prints ``excess_phase_f0_200k_deg`` and ``excess_phase_f0_40k_deg``. The gain rows ``gain_40k`` and ``gain_200k`` run at every corner and in mismatch samples.
   * - DR8
     - The constant-gm reference holds gm R, not current density, so the pairs run at a higher gm/ID at slow_cold and steer more of the tail.
     - moderate
     - The pairs are sized for gm/ID 7 at tt. Design runs of the unit OTA read 7.4 to 7.7 at slow_cold, below the 9 to 10 that the plan allowed.
     - ``thd_40k`` and ``thd_200k`` at slow_cold.
   * - DR9
     - The trim law moves the currents by 0.59 to 1.84 times, not by +-30%.
     - moderate
     - The law is stated in the README, and the supply current is printed at code 15 too.
     - ``supply`` prints ``idd_200k_code15_ua`` beside ``idd_200k_ua``. ``make record-trim`` sweeps every code at three corners for the datasheet (``doc/records/trim_sweep.csv``).
   * - DR10
     - The drawn OTA needs a locked limits file of its own before its configuration of kind analog can run.
     - moderate
     - The drawn OTA, its configuration and its lock came together in the layout step.
     - ``signoff/thawband_ota.toml``, of kind analog, with its locked rows ``ota_gain`` and ``ota_excess_phase`` on the extracted OTA.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - At slow process, 3.0 V and 125 C the constant-gm bias doubles the overdrives, and the table's corners never meet that crossing.
     - serious
     - The tails were sized for 0.2 V of Vdsat at tt. At slow_cold with 125 C the ``opmargin`` bench reads 65 mV of tail margin with the inputs at 1.4 V.
     - Rows ``op_tail_hot``, ``f0_40k_hot``, ``gain_40k_hot``, ``gain_200k_hot``, ``thd_40k_hot`` and ``thd_200k_hot`` run at slow_cold with the temperature at 125 C.
   * - 2
     - With folding sources equal to the tail, the output cascode branch carries I/2 - 3d and cuts off at 33% steering, inside the allowed 50%.
     - serious
     - Each folding unit carries 1.33 I_tail, so the branch idles at 0.8 I_tail.
     - ``opmargin`` steers a unit OTA by +-100 mV with its output held at vcm and prints ``branch_min_pct``, the smallest branch current over its idle value. Row ``op_branch`` needs 10% or more at every corner.
   * - 3
     - The signal current of Rin returns through the vcm pin, and a vcm source of 5 kOhm at f0 lifts the gain by 2.4 dB.
     - moderate
     - The vcm source impedance must be 200 Ohm or less over the signal band, as stated in the pin table of the README. Every testbench drives vcm through 200 Ohm.
     - Every bench of the filter (``ac``, ``noise``, ``thd_40k``, ``thd_200k``, ``burst``, ``supply``, ``toggle``, ``trim``).

Gain stage and every mode
-------------------------

These findings came from reading the plan for the gain stage, the notch output and power-down against the requirements. DR15, which concerns the bias generator's layout, is kept for the step that draws it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR11
     - With every mode on, the 200 kHz range would draw about 155 uA at tt and code 8, against the 120 uA of the specification's supply row, which names no mode.
     - serious
     - The supply row holds in every mode. The gain stage is budgeted at 20 uA and held to 22 uA, and the notch summer's three units run on slice 1 alone in both ranges.
     - ``supply`` prints ``idd_200k_gain24_ua`` (200 kHz range, code 8, 24 dB) and ``idd_200k_all_ua`` (the same with the notch on). Rows ``supply_gain24`` and ``supply_all_modes`` need 120 uA or less at tt, and row ``lna_current`` holds the stage's own supply to 22 uA (``lna_supply``).
   * - DR12
     - The start-up circuit senses the tail line all the time. With power-down pulling ``ntail`` to vss and ``ptail`` to vdd, the sense device turns off, the pull-up lifts the sense node, and the start-up device drives the reference from ``ptail``: tens of uA flow, or the reference restarts while ``pd`` is high.
     - serious
     - In power-down a switch holds the sense node at vss and another opens the pull-up's branch, so the start-up is disarmed; releasing ``pd`` re-arms it as a supply ramp does. ``pd`` also pulls the reference's diode node and every gate line to its off rail, puts the gain stage in bypass and turns the notch summer off.
     - ``pd`` prints the supply current with ``pd`` high and every other mode on; rows ``pd_current`` (100 nA or less at tt) and ``pd_current_hot`` (1 uA or less at fast_hot). ``startup`` prints ``pd_bias_error_pct``, the bias 20 us after ``pd`` falls at codes 0, 8 and 15; row ``pd_restart`` needs 5% or less at every corner. The planted fault ``tests/faults/startup_armed_in_pd.patch`` leaves the start-up armed and is caught by ``pd_current``.
   * - DR13
     - With a lag in each transconductor, the notch's zero leaves the j-omega axis and the notch bottoms out near 2 Q phi of its passband, the same lift that raised Q and the peak gain (Q 2.11 and +0.45 dB at 200 kHz before the fix, about 25 dB of depth). Matching of Gm_in, Gm_Q, Gm_n1 and Gm_n2 comes on top.
     - serious
     - The zero resistors are sized for each range: six unit resistors and a range switch null the lag at 200 kHz, and a segment that ``range_hi`` shorts is added at 40 kHz. They set the peak gain 0.05 dB above 0 dB at tt, which centres the notch over the corners because the summer's bp input has about 0.6% less gm than its amp input. A common lag of Gm_n1 and Gm_n2 cancels, so the summer's units run on slice 1 alone.
     - ``notch`` prints the depth (notch at its deepest against the lower of its levels at f0/4 and 4 f0) and the notch's frequency against the bp f0 in both ranges. Rows ``notch_depth`` (30 dB at every corner), ``notch_depth_mismatch`` (25 dB in 20 samples) and ``notch_frequency`` (0.5%). Rows ``q_40k`` and ``q_200k`` and the ``ac`` bench give Q and the peak gain.
   * - DR14
     - With the DC path R from ``amp`` to the feedback node, the gain is (1 + s R (Cf + Cg)) / (1 + s R Cf), so full gain is reached only above 1/(2 pi R Cf). Sized on R Cg, the 24 dB setting would read 22.2 dB at 40 kHz.
     - serious
     - The corner 1/(2 pi R Cf) is held at 2 kHz or less at every corner, and Cf at least four times the feedback node's parasitic capacitance, which adds to Cg.
     - ``lna_gain`` prints ``lowcorner_db``, the gain at 20 kHz against the gain at 40 kHz at 24 dB. Row ``lna_low_corner`` needs 0.5 dB or less at every corner, fast_hot included, where a MOS DC path is lowest. The gain rows ``lna_gain_12``, ``lna_gain_18`` and ``lna_gain_24`` catch a parasitic that adds to Cg.

Gain stage as built
-------------------

These findings came from reading the gain stage, the notch output and power-down as built and from simulating the cases that a user meets first with ``signoff sim`` on the transistors with the extracted unit OTA. DR18 and DR20 concern the supply at the trimmed code and the notch summer's distortion, and are kept for that step. DR22 has its bench. DR24 came from the wake from power-down once the summer had units of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR16
     - The servo that was the stage's only DC path carried about 1 nA into fb. A plain deck at 24 dB with the notch on found no operating point by Newton at tt and fast_hot, and the transient fallback left ``amp`` 1.6 to 1.8 V from vcm. After a 10 us ramp with the gain pins tied high ``bp`` carried nothing until about 0.3 ms, a late vcm left the chain dead for more than 5 ms, and a 1 mVpp echo read -20 dB 0.3 ms after a 1.4 Vpp burst.
     - serious
     - A linear DC path from ``amp`` to fb, a degenerated PMOS pair whose side currents are divided by 34 (about 37 MOhm, R Cf 26 to 51 us over the corners), with clamps that conduct beyond about 1.2 V. A reset holds ``amp`` and fb at ``in`` on every start: the supply ramp with any pin state, ``pd`` falling, the gain pins leaving 00, vcm rising above a threshold and the new ``blank`` pin, which the transmit controller drives over the burst. After a supply ramp or a late vcm a weak switch precharges ``in`` to vcm for about 100 us first. The guide files and every nodeset are gone from the benches.
     - ``op_unaided`` (``.op`` by Newton alone, 24 dB with the notch on and bypassed, every corner), ``wake_supply``, ``wake_vcm``, ``wake_pd`` and ``echo_recovery`` at every corner, ``lna_dc`` with ``lna_offset`` and ``lna_offset_mismatch`` at 7 mV, and ``lna_low_corner`` for the DC path's corner.
   * - DR17
     - The enable gate was a three-input NOR of ``pd`` and the gain pins, so with ``pd`` high at a gain setting the stage stayed out of bypass with its bias gone and fb floating, and it woke railed (3.8 mV/ms of recovery) or stopped the simulator at a 10 ns edge.
     - serious
     - enb = NAND(gain1 OR gain0, pd_lo), so power-down bypasses the stage and its release runs the reset.
     - ``wake_pd`` at every corner. The planted fault ``tests/faults/lna_enable_ignores_pd.patch`` ties the gate's ``pd`` input off and is caught by ``wake_pd``.
   * - DR21
     - At 24 dB in the 200 kHz range at slow_cold the chain's THD was -41.5 dB, almost all second harmonic, while the filter alone read -55.0 dB. The servo rectified the tone and moved ``amp``'s DC by about 21 mV, and Gm_in, off its centre, made the second harmonic. The class-A output stage was not the cause: doubling its current moved the THD at ``bp`` by 0.1 dB.
     - serious
     - The linear DC path of DR16 carries the tone without rectifying it. ``amp`` moves by less than 0.1 mV under the tone.
     - ``thd_chain_40k`` and ``thd_chain_200k`` at every corner, at -46 dB, printing ``amp_shift_mv``; ``lna_offset`` and ``lna_offset_mismatch`` for the static offset.
   * - DR22
     - ``notch_en`` switches the summer's own gate lines onto the live shared lines, so every line dips on turn-on and ``bp`` kicked by 10.9 mV in the 200 kHz range.
     - minor
     - None yet. Summer units switched in their drain paths were tried and withdrawn (``doc/failures.rst``). The summer units now in use sit on the summer's own lines like the whole OTAs before them, but with their idle slices gone they load the lines less, and ``bp`` moves by 4.1 mV at most (20.9 mV before).
     - ``notch_toggle`` at every corner: the supply current 20 us after each ``notch_en`` edge within 5% of its settled value. The stretch row ``notch_toggle_glitch`` records ``bp``'s largest move within 20 us of an edge without a tone against a goal of 2 mV. The planted fault ``tests/faults/summer_inputs_swapped.patch`` swaps Gm_n2's inputs; the notch then has no null, the notch bench prints a depth of -2.7 dB (40 kHz) and -4.5 dB (200 kHz) at tt from the deepest point at the fine sweep's edge, and ``notch_depth`` catches it (``.ci/run`` on revision 5bb7b41).
   * - DR19
     - Rin and the gain capacitors return to vcm, so about 0.83 of vcm's noise reaches ``bp`` as input signal at 24 dB, and the noise bench drove vcm from a quiet source.
     - serious
     - The datasheet states vcm's noise limit for each mode: 25 nV/sqrt(Hz) with the gain stage on and 150 nV/sqrt(Hz) in bypass.
     - ``chain_noise_vcm``: the chain's noise bench at 24 dB with 25 nV/sqrt(Hz) on vcm, 10 uVrms or less at tt, 27 and 125 C.
   * - DR23
     - The idle gain units are parked on ``in``, so the noise gain stays 16 and the stage's own noise referred to ``in`` is four times its 24 dB value at 12 dB. ``netlist/thawband.sp`` did not include the leaf files, so a user's plain ``.include`` failed. A change between 01 and 10 with skewed pin edges passes through 00, and the gain stage's capacitors add about 11,500 um^2 of MIM.
     - minor
     - ``netlist/thawband.sp`` now includes every block's file. The noise gain, the pass through 00 and the MIM area are not changed yet.
     - ``chain_noise_12`` and ``chain_noise_18`` (stretch) record the chain's noise at the lower gains; ``tests/test_netlist.py`` checks the include list against the sign-off's cells.
   * - DR24
     - In power-down every OTA is off and ``bp`` rested on leakage near vdd (2.98 V at fast_hot, 3.06 V once the summer's idle slices were left out). After the release the OTAs slewed it back to vcm through C1, and ``wake_pd`` read +1.16 dB at fast_hot with the summer units.
     - serious
     - Long switches hold ``bp`` and ``lp`` at vcm while ``pd`` is high. ``wake_pd`` then reads -0.52 to +0.27 dB over the corners.
     - ``wake_pd`` and ``pd_tone`` through the release, ``pd_current`` and ``pd_current_hot`` for the switches' leakage.

Crossings and layout
--------------------

These findings came from the crossing runs (``make crossings``, recorded in ``doc/crossings.rst``) and from drawing the unit OTA. Rows named here are rows of ``signoff/thawband.toml`` or ``signoff/thawband_ota.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - With slow transistors, fast resistors and capacitors, 3.0 V and 125 C, the NMOS output cascode kept 44 mV above its Vdsat with the output 0.3 V below vcm, against the 50 mV of ``op_saturation``. The 48 um cascode gate diode put ``ncas`` too high at that crossing.
     - moderate
     - The diode was shortened to 42 um. The margin there became 114 mV, and the slow_cold margin (set by the folding units) stayed at 66.5 mV.
     - Corner ``ss_bcs_hot`` in ``signoff/thawband.toml``, where every row runs.
   * - X2
     - Widening the pairs for noise raised their gm/ID to about 9, so 100 mV of input steers more of the tail. The smallest summer branch current at slow_cold fell from 31.9% to 12.6% of idle.
     - moderate
     - None beyond keeping the row. THD at slow_cold stays at -55 dB or better.
     - Row ``op_branch`` at every corner, and the crossings (19.4% at fast process, 3.6 V and -40 C).
   * - X3
     - The drawn OTA's wiring adds about 0.2 degrees of lag at 200 kHz (1.01 to 1.21 degrees at tt), which lifts the peak gain in the 200 kHz range by about 0.15 dB.
     - moderate
     - The Metal3 spines were moved to the centre of the cell and the rail terminals tied straight to the taps, which took a first cut's 1.54 degrees down to 1.20. The zero resistors were left at 1 kOhm.
     - Rows ``ota_excess_phase`` in both configurations on the extracted OTA, and ``gain_200k`` at every corner and in the mismatch samples.
   * - X4
     - Extraction renumbers the OTA's devices, so a deck that reads operating points by device name finds none.
     - minor
     - ``opmargin`` runs on the OTA's schematic through ``benches/opmargin_run.py``. A capacitance-only extraction moves no DC operating point.
     - Rows ``op_saturation``, ``op_tail``, ``op_summer_ratio`` and ``op_branch``.
   * - X5
     - The kit's DRC deck judges a wide line only against narrower metal, so two wide lines facing each other at less than the wide space pass, and it measures LU.b to the nearest edge of an N+ area rather than its farthest point.
     - minor
     - ``tools/layout_rules.py`` measures both rules itself, wide lines against each other too, and LU.b to the farthest point.
     - ``tests/test_layout_rules.py`` and ``make rules`` in CI.

Records
-------

These findings came from the records that are too long for CI (``make records``, ``make record-thd``), whose files in ``doc/records`` name the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A disturbance on the vcm source appears at ``bp`` about 9 dB larger than itself at f0, in both ranges and at every corner. The integrating capacitors return to vss while every transconductor is referenced to vcm, and the transducer holds ``in`` near ground at f0, so a vcm movement enters the filter as a signal.
     - moderate
     - None in the circuit. The datasheet states that vcm must be kept free of disturbances in the signal band.
     - ``make record-rejection`` (``doc/records/rejection.csv``).
   * - R2
     - At the fast and hot corners the supply current at code 8 in the 200 kHz range is 125 to 128 uA, above the 120 uA that the specification sets at typical, and 199 uA at code 15.
     - minor
     - None. The limit applies at typical process, where it is 86.9 uA, and the datasheet gives the spread.
     - ``supply`` and ``toggle`` benches, ``make record-trim``.
   * - R3
     - Six of 96 power-up transients in the trim sweep stopped with "timestep too small" at the supply bench's 120 ns step limit, at node vcm or in the reference, and ran again at 60 ns or 20 ns with the same current to 0.01%. At slow_cold in the 40 kHz range at codes 0 to 3 the current still moves by 1% between 20 and 36 us.
     - minor
     - The sweep reads the current from 44 to 60 us and retries a stalled run at a smaller step, and says so in its file. The CI benches at codes 8 and 15 finish at 120 ns.
     - ``make record-trim`` (``doc/records/trim_sweep.csv``).
   * - R4
     - Near clipping the transistor filter distorts 6 dB more than the model at 600 mVpp in, mostly in its second harmonic, because the output clips unevenly on its two sides while the model's tanh is symmetric.
     - minor
     - None. The datasheet gives the model's THD curve with the two transistor points beside it.
     - ``make record-thd`` (``doc/records/thd_check.csv``).
