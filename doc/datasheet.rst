Thawband band-pass filter
=========================

Thawband is a second-order band-pass filter for the receive channel of an ultrasonic level and flow sensor on IHP SG13G2. It takes the transducer's signal at ``in``, passes a band around 40 kHz or 200 kHz with a Q of 2 and 0 dB of gain at its centre, and gives the result at ``bp`` about the mid-rail reference ``vcm``. You choose the range with the static pin ``range`` and trim the centre frequency with the static code ``trim3..trim0``. The filter runs from 3.0 to 3.6 V and from -40 to 125 C on sg13_hv devices, and its input-referred noise in the 40 kHz range is 67 uVrms at 27 C. A low-noise gain stage ahead of the filter gives 12, 18 or 24 dB, chosen by the static pins ``gain1 gain0``, and at 24 dB the whole chain's input noise is about 6.6 uVrms. With ``gain1 gain0`` at 00 the stage is off and bypassed.

Every figure in this datasheet names the run that made it and whether it comes from the transistors with the drawn unit OTA extracted (capacitance only), from the schematic, or from the Verilog-A model. Unless a section says otherwise, figures come from ``signoff run signoff/thawband.toml`` on revision 68eeba2, run by ``.ci/run`` in a clean clone, with the gain pins at 00, ``notch_en`` and ``pd`` low, in which every filter bench ran on the transistors with the extracted OTA and with the bias generator, control buffers, gain stage and the notch summer's switches as schematics. The records of ``make records`` were simulated in clean clones, each on the revision that its file names: the trim sweep on revision c251caa, which still had the notch summer's cascodes off while it is off, noise, rejection and response on revision 4c33d64, and the notch response on revision 4decb10. The distortion records and their curve come from ``make record-thd`` on revision dbd7795, in a working copy without uncommitted changes.

Operation
---------

The filter is a Gm-C biquad of six identical transconductors and two 50 pF MIM capacitors, fed by the gain stage:

.. code-block:: text

    in --+--> [gain stage, 0/12/18/24 dB] --> amp --> [Gm_in  1 unit] --+
         |          ^ gain1 gain0             |                         |
        Rin                                   |   vcm --> [Gm_Q 1 unit] +--> bp --+--> pin bp
         |                                    |                         |   C1    |
        vcm                                   |   vcm --> [Gm_f 2 units]+         +--> [Gm2 2 units] --> lp --+
                                              |              ^                              C2              |
                                              |              +----------------------------------------------+
                                              +--> [Gm_n1 summer unit] ------+
                                      bp (inverted) --> [Gm_n2 summer unit] -+--> notch --> pin notch
                                                        [Gm_nl summer unit] -+    (1/gm to vcm; held at vcm while off)
                                                             ^ notch_en, pd

The band-pass response from ``amp`` to ``bp`` is

.. math::

   \frac{V_{bp}}{V_{amp}} = \frac{G_{m,in} s C_2}{s^2 C_1 C_2 + s C_2 G_{m,Q} + G_{m,f} G_{m,2}}

so that f0 = 2 G_u / (2 pi C), Q = 2 and the peak gain is G_in / G_Q = 1 with equal capacitors C and a unit transconductance G_u. The unit transconductance is set by a constant-gm reference whose rppd resistor the trim code switches, so f0 follows 1/(R C) of the kit's resistor and capacitor and moves with their process corners. The two ranges differ only in how many of the unit OTA's five slices conduct, so the current density, overdrive and linearity are the same in both.

Rin (30 kOhm of rppd) biases ``in`` to ``vcm``, so an AC-coupled transducer needs nothing else, and ``in`` settles to within 3 mV of ``vcm`` 0.5 ms after the supply ramp (burst bench, tt). The node ``bp`` is an integrator node and is not buffered.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     -
   * - in
     - input
     - vcm +- 100 mV for 200 mVpp at bp in bypass, +- 25 mV at 12 dB, +- 12.5 mV at 18 dB, +- 6.3 mV at 24 dB
     - input of the gain stage and the filter, biased to vcm through Rin
   * - vcm
     - input
     - vdd/2, source impedance 200 Ohm or less over the signal band
     - mid-rail reference, which also carries the signal current of Rin
   * - bp
     - output
     - vcm +- 100 mV
     - band-pass output, capacitive load of 2 pF or less
   * - range
     - input, static
     - vdd CMOS
     - 0 selects 40 kHz, 1 selects 200 kHz
   * - trim3..trim0
     - input, static
     - vdd CMOS
     - code 8 is nominal, a higher code raises f0
   * - gain1, gain0
     - input, static
     - vdd CMOS
     - 00 bypasses the gain stage and switches it off, 01 gives 12 dB, 10 18 dB and 11 24 dB
   * - notch
     - output
     - vcm +- 100 mV
     - notch output, ``amp`` less ``bp`` through the summer, capacitive load of 1 pF or less; held at vcm while the summer is off
   * - notch_en
     - input, static
     - vdd CMOS
     - 1 turns the notch summer on, 0 turns it off
   * - pd
     - input, static
     - vdd CMOS
     - 1 powers the IP down, 0 restarts it as a supply ramp does
   * - blank
     - input
     - vdd CMOS
     - 1 holds the gain stage in reset (``amp`` and its feedback node joined to ``in``); drive it high over the transmit burst, and tie it low if you do not use it

The vcm source impedance matters because Rin returns its signal current through the same pin that every OTA uses as its reference. At 200 Ohm the gain error is about 0.1 dB, and a 5 kOhm source would lift the gain at f0 by about 2.4 dB.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
   * - supply, vdd to vss
     - 3.0
     - 3.3
     - 3.6
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - vcm
     -
     - vdd/2
     -
     -
   * - vcm source impedance over the signal band
     -
     -
     - 200
     - Ohm
   * - vcm noise density over the signal band, gain stage on (12, 18 or 24 dB)
     -
     -
     - 25
     - nV/sqrt(Hz)
   * - vcm noise density over the signal band, gain stage bypassed
     -
     -
     - 150
     - nV/sqrt(Hz)
   * - load on bp, capacitive
     -
     - 1
     - 2
     - pF
   * - load on notch, capacitive
     -
     - 1
     - 1
     - pF
   * - signal at bp
     -
     - 200
     -
     - mVpp

The testbenches drive ``in`` from a Butterworth-Van Dyke model of the transducer (40 kHz range: C0 = 2.4 nF, R1 = 1 kOhm, Qm = 20; 200 kHz range: C0 = 1 nF, R1 = 400 Ohm, Qm = 10), feed ``vcm`` from vdd/2 through 200 Ohm and every control pin through 1 kOhm, and load ``bp`` and ``notch`` with 1 pF each. Every gain, f0 and Q is taken from the ``in`` pin to ``bp``.

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 27 C), slow_cold (slow transistors, 3.0 V, -40 C, slow resistors and capacitors), fast_hot (fast transistors, 3.6 V, 125 C, fast resistors and capacitors) and ss_bcs_hot (slow transistors, 3.0 V, 125 C, fast resistors and capacitors). Mismatch figures come from 10 or 20 fixed-seed samples at tt. Min and max are taken over the corners and the samples, and every figure is from the transistors with the extracted OTA (``signoff run signoff/thawband.toml`` on the files of revision 5bb7b41, gain pins at 00) unless the source column names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit, source
   * - f0, 40 kHz range, code 8
     - 32.9
     - 38.3
     - 45.4
     - kHz
     - 26 to 54
   * - f0, 200 kHz range, code 8
     - 162.6
     - 189.5
     - 223.3
     - kHz
     - 130 to 270
   * - f0 at the best code, 40 kHz range
     - 39.54
     - 39.67
     - 40.04
     - kHz
     - 38.4 to 41.6, trim bench
   * - f0 at the best code, 200 kHz range
     - 196.5
     - 203.2
     - 203.2
     - kHz
     - 192 to 208, trim bench
   * - Q, 40 kHz range
     - 1.95
     - 2.01
     - 2.07
     -
     - 1.6 to 2.5
   * - Q, 200 kHz range
     - 1.99
     - 2.02
     - 2.05
     -
     - 1.6 to 2.5
   * - gain at f0, 200 mVpp, 40 kHz range
     - -0.13
     - +0.01
     - +0.32
     - dB
     - -1 to +1
   * - gain at f0, 200 mVpp, 200 kHz range
     - -0.17
     - +0.01
     - +0.18
     - dB
     - -1 to +1
   * - THD at f0, 200 mVpp, 40 kHz range
     - -62.6
     - -57.2
     - -50.4
     - dB
     - -40 or better
   * - THD at f0, 200 mVpp, 200 kHz range
     - -59.7
     - -56.1
     - -53.5
     - dB
     - -40 or better
   * - input noise, f0/2 to 2 f0, 40 kHz range, 27 C
     -
     - 67.4
     -
     - uVrms
     - 150, tt only
   * - input noise, f0/2 to 2 f0, 40 kHz range, 125 C
     -
     - 78.9
     -
     - uVrms
     - 150, tt only
   * - input noise density at f0, 40 kHz range, 27 C
     -
     - 280
     -
     - nV/sqrt(Hz)
     - ``make record-noise``
   * - supply current, 200 kHz range, code 8
     - 66.4
     - 86.9
     - 124.9
     - uA
     - 120 at tt; min and max ``make record-trim``, three corners
   * - supply current, 40 kHz range, code 8
     - 16.4
     - 21.3
     - 30.5
     - uA
     - toggle bench at tt; min and max ``make record-trim``
   * - supply current, 200 kHz range, code 15
     - 105.5
     - 137.7
     - 198.9
     - uA
     - ``make record-trim``, three corners
   * - supply rejection at f0
     - 25.3
     - 26.3
     - 27.7
     - dB
     - ``make record-rejection``, three corners
   * - bias error 20 us after the supply ramp
     -
     - 0.0002
     - 0.0003
     - %
     - 5 or less
   * - input offset from vcm 0.5 ms after the ramp
     -
     - -2.6
     -
     - mV
     - burst bench, tt

The supply current at code 8 in the 200 kHz range exceeds 120 uA at the fast and hot corner (124.9 uA at fast_hot, ``make record-trim``), where the constant-gm reference raises every current as the resistor falls. The limit applies at typical process, where it is 86.9 uA. The supply current in every mode of the gain stage and the notch is given under Supply current in each mode.

Gain stage
----------

The gain stage amplifies ``in`` onto the filter's input node ``amp`` by 1 + Cg/Cf. Cf is one cap_cmim unit and Cg is three, seven or fifteen units, which the static pins ``gain1 gain0`` select:

.. list-table::
   :header-rows: 1

   * - gain1 gain0
     - gain
     - stage
     - input for 200 mVpp at bp
   * - 00
     - 0 dB, bypassed
     - off, under 50 nA, a switch joins ``in`` to ``amp``
     - 200 mVpp
   * - 01
     - 12.04 dB
     - on
     - 50 mVpp
   * - 10
     - 18.06 dB
     - on
     - 25 mVpp
   * - 11
     - 24.08 dB
     - on
     - 12.5 mVpp

The stage is an amplifier with a PMOS input pair near weak inversion and capacitive feedback, biased from the filter's constant-gm reference. Its DC path is a linear transconductor from ``amp`` to the feedback node, about 37 MOhm (R Cf about 37 us at tt, 26 to 51 us over the corners), so ``amp`` follows ``in`` at DC and the stage's gain rises to its full value above a few kHz. The path is linear over the 200 mVpp tone, so the tone does not move ``amp``'s average (0.08 mV or less at every corner). Beyond about 1.2 V between ``amp`` and the feedback node two clamps conduct.

A reset holds ``amp`` and the feedback node at ``in`` on every start of the stage:

- a supply ramp, whatever the pins,
- ``pd`` falling,
- the gain pins leaving 00,
- ``vcm`` rising through about 0.6 to 0.9 V,
- ``blank`` high, and for about 15 us after it falls.

The reset lasts about 15 us after the bias and ``vcm`` are up (tt). After a supply ramp or a late ``vcm`` the stage also precharges ``in`` to ``vcm`` through a weak switch for about 100 us, so that the stage starts with ``in`` at ``vcm`` instead of amplifying its slow settling through Rin. ``vcm`` must deliver that charge, about the transducer's capacitance times ``vcm`` (4.3 nC for 2.6 nF at 1.65 V). Drive ``blank`` high over the transmit burst: the stage then passes the burst as in bypass and resumes, and an echo 0.2 ms after the burst is within 0.2 dB of its normal gain. Without ``blank`` the stage recovers from an input of 1.4 Vpp at 24 dB within 0.3 ms (``overload`` bench). You can change the gain pins while the chip is powered, and the gain at ``bp`` is within 0.5 dB of its steady value 0.3 ms after each edge (``gainstep`` bench). In power-down the stage is bypassed and off, and its release runs the reset.

Your own deck needs ``netlist/thawband.sp``, which includes every block's file, the kit's models and your sources. Set ``.options rshunt=1e12``, as every bench here does: without it a plain deck at tt, 24 dB with the notch on, found no operating point by gmin stepping, source stepping or the transient fallback (ngspice on the files of revision 9bc72da). ``.op`` then finds the operating point by Newton with gmin stepping at every sign-off corner in the pin states that the ``op_unaided`` bench runs: the 40 kHz range at code 8 with the notch on, ``pd`` and ``blank`` low, and the gain pins at 11 (24 dB) or 00. In other pin states, such as ``blank`` high with the stage on, gmin and source stepping can fail, and ngspice's transient fallback can then stop while the gain stage's timer still runs, which leaves the stage in reset. In those states take the operating point from a power-up transient. A power-up of the whole IP can stop ngspice with "timestep too small" at ``vcm`` under its default step control; ``.options trtol=1`` cures it in every bench here.

The Verilog-A model does not yet know the gain stage. It models the filter alone, as it is with the gain pins at 00.

The figures below come from the gain stage's schematic with the extracted unit OTA in the filter, from ``signoff run signoff/thawband.toml`` on the files of revision 5bb7b41, at tt, slow_cold, fast_hot and ss_bcs_hot and in 10 mismatch samples at tt where a row names them.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - worst over corners and samples
   * - gain error at 12 dB, 40 and 200 kHz (``lna_gain_12``)
     - +-0.5 dB
     - +0.22 and +0.07 dB
     - +0.23 dB (fast_hot)
   * - gain error at 18 dB (``lna_gain_18``)
     - +-0.5 dB
     - +0.15 and 0.00 dB
     - +0.15 dB (mismatch)
   * - gain error at 24 dB (``lna_gain_24``)
     - +-0.5 dB
     - +0.11 and -0.02 dB
     - +0.12 dB (mismatch)
   * - gain at f0/2 against f0, 40 kHz range, 24 dB (``lna_low_corner``)
     - +-0.5 dB
     - -0.16 dB
     - -0.30 dB (fast_hot)
   * - gain at 400 kHz against 200 kHz, 24 dB (``lna_bandwidth``)
     - +-1 dB
     - -0.05 dB
     - -0.09 dB (fast_hot)
   * - feedback node's parasitic in units of Cf (``lna_fb_parasitic``)
     - 0.25 or less
     - 0.21
     - 0.21 (tt)
   * - phase margin at 12, 18 and 24 dB (``lna_phase_margin``)
     - 60 deg or more
     - 66.0 deg
     - 65.0 deg (ss_bcs_hot)
   * - ``amp`` against ``vcm`` 0.8 ms after the supply ramp, 24 dB (``lna_offset``)
     - +-7 mV
     - -0.26 mV
     - -1.29 mV (ss_bcs_hot)
   * - the same in the mismatch samples (``lna_offset_mismatch``)
     - +-7 mV
     -
     - -3.76 to +11.92 mV: unmet, pending
   * - ``.op`` alone, ``amp``, ``bp`` and ``notch`` against ``vcm`` (``op_unaided``)
     - +-20 mV
     - -0.42 mV
     - -1.38 mV (ss_bcs_hot)
   * - gain at ``bp`` over the 10 cycles ending 0.3 ms after ``pd`` falls, 24 dB, notch on (``wake_pd``)
     - +-1 dB
     - -0.23 dB
     - -0.52 dB (slow_cold)
   * - the same ending 0.5 ms after a supply ramp with the pins tied (``wake_supply``)
     - +-1 dB
     - +0.17 dB
     - -0.22 dB (ss_bcs_hot)
   * - the same ending 0.5 ms after a late ``vcm`` arrives (``wake_vcm``)
     - +-1 dB
     - -0.22 dB
     - -0.77 dB (slow_cold)
   * - a 1 mVpp echo over the 4 cycles ending 0.2 ms after a blanked 1.4 Vpp burst (``echo_recovery``)
     - +-1 dB
     - -0.19 dB
     - -0.19 dB (tt)
   * - gain at ``bp`` before and 0.3 ms after an unblanked 1.4 Vpp burst, 24 dB (``lna_overload``)
     - +-1 dB
     - -0.09 and -0.10 dB
     - -0.30 dB (slow_cold)
   * - gain at ``bp`` 0.3 ms after each gain edge, against its steady value (``lna_gain_change``)
     - +-0.5 dB
     - -0.14 dB
     - -0.36 dB (slow_cold)
   * - chain f0 at 24 dB against the bypassed filter (``chain_f0``)
     - +-1%
     - +0.05% and -0.20%
     - -0.27% (fast_hot)
   * - chain Q at 24 dB against the bypassed filter (``chain_q``)
     - +-0.05
     - +0.004 and -0.003
     - -0.007 (fast_hot)
   * - chain input noise at 24 dB, f0/2 to 2 f0, 40 kHz range (``chain_noise``)
     - 10 uVrms or less
     - 6.56 uVrms (27 C), 7.96 uVrms (125 C)
     - tt only
   * - chain THD at 200 mVpp, 24 dB, 40 kHz range (``chain_thd_40k``)
     - -46 dB or better
     - -56.0 dB
     - -55.1 dB (slow_cold)
   * - chain THD at 200 mVpp, 24 dB, 200 kHz range (``chain_thd_200k``)
     - -46 dB or better
     - -55.7 dB
     - -54.7 dB (slow_cold)
   * - stage supply current at 24 dB (``lna_current``)
     - 22 uA or less
     - 18.5 uA
     - tt only
   * - stage supply current in bypass (``lna_bypass_current``)
     - 50 nA or less
     - 0.70 nA
     - tt only
   * - filter supply, 200 kHz range, code 8, 24 dB (``supply_gain24``)
     - 120 uA or less
     - 105.3 uA
     - tt only

After a supply ramp or a late ``vcm`` the gain is within 1 dB only 0.5 ms after the event. Over the 10 cycles that end 0.3 ms after it the gain reads -4.4 dB (supply) and -4.6 dB (``vcm``) at tt and down to -13.3 dB at ss_bcs_hot, because the precharge and the reset take 100 to 150 us (same run). After ``pd`` falls, where no precharge runs, the gain is within 0.8 dB 0.3 ms after the edge at every corner.

The offset of ``amp`` in the mismatch samples reaches 11.9 mV against the project's row of 7 mV (the gain stage's offset bench with its bias alone), while every corner reads 1.3 mV or less. An offset at ``amp`` turns the input transconductor's curvature into second harmonic at about 4.4e-4 per mV at slow_cold, so 10 mV costs about -47 dB of THD at 200 mVpp in the worst part.

The input noise of the chain at 24 dB from f0/2 to 2 f0 in the 40 kHz range is 6.56 uVrms at 27 C and 7.96 uVrms at 125 C (tt, ``noise_chain`` bench), against 67.4 and 78.9 uVrms for the filter alone. At tt, 24 dB and code 8 the whole filter draws 105.3 uA in the 200 kHz range, of which 18.5 uA is the stage's own, and in bypass the stage draws 0.7 nA (``supply`` and ``lna_supply`` benches). At 12 and 18 dB the chain's input noise is 26.3 and 13.3 uVrms at 27 C (stretch rows ``chain_noise_12`` and ``chain_noise_18``, ``signoff sim`` at tt on the files of revision 9bc72da), against goals of 17.6 and 9.8 uVrms, the stage's 24 dB input noise with the filter's divided by the gain. The idle gain units are parked on ``in``, so the noise gain stays 16 and the stage's own noise referred to ``in`` is four and two times its 24 dB value.

Notch output
------------

With ``notch_en`` high the notch summer gives at ``notch`` the filter's input less its band-pass output,

.. math::

   V_{notch} - V_{vcm} = \frac{G_{m,n1} (V_{amp} - V_{vcm}) - G_{m,n2} (V_{bp} - V_{vcm})}{G_{m,nl}}

which is zero at f0, where ``bp`` equals ``amp``, and follows ``amp`` away from it. The three transconductors are summer units, each the unit OTA's slice 1, so the notch has the same depth in both, and together they draw 8.2 uA at tt (``notch_off`` bench, sign-off run on the files of revision 5bb7b41). ``notch`` is unbuffered: load it with 1 pF or less. With that load it is 2.4 dB down at 4 f0 in the 200 kHz range (``notch`` bench at tt, sign-off run on the files of revision 5bb7b41). With ``notch_en`` low the summer draws under 10 nA and a switch holds ``notch`` at ``vcm``. You can change ``notch_en`` while the chip is powered: the supply current settles within 0.1% 20 us after each edge, and ``bp`` moves by up to 4.1 mV at tt for a few microseconds at the edge (``notch_toggle`` bench in the sign-off run on the files of revision 5bb7b41, transistors with the filter's unit OTAs extracted).

The notch is as deep as the filter's peak gain is exact. The zero resistors behind C1 and C2 cancel the OTAs' excess phase in each range, and they are set so that the peak gain sits 0.05 dB above 0 dB at tt, which centres the notch's depth over the corners.

.. image:: notch_response.png

The figures below come from ``signoff run signoff/thawband.toml`` on the files of revision 5bb7b41, with the summer units and switches on their schematic and the filter's unit OTAs extracted, at the four corners and, for the depth, in 20 mismatch samples at tt. The curve comes from ``make record-notch`` (transistors, extracted OTAs, code 8).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - worst over corners and samples
   * - depth, the deepest point against the lower of the levels at f0/4 and 4 f0 (``notch_depth``)
     - 30 dB or more
     - 58.5 dB (40 kHz), 56.1 dB (200 kHz)
     - 34.1 dB (fast_hot, 200 kHz)
   * - depth in the mismatch samples (``notch_depth_mismatch``)
     - 25 dB or more
     -
     - 26.8 dB
   * - frequency of the deepest point against the bp f0 (``notch_frequency``)
     - within 0.5%
     - -0.29%, -0.30%
     - -0.40% (fast_hot, 200 kHz)
   * - summer current with ``notch_en`` low (``notch_off_current``)
     - 50 nA or less
     - 0.6 nA
     - 2.8 nA (fast_hot)
   * - ``notch`` against ``vcm`` with ``notch_en`` low (``notch_off_hold``)
     - within 5 mV
     - 0.0001 mV
     - 0.04 mV (fast_hot)
   * - THD at ``notch``, 200 mVpp tone at 4 f0 (``notch_thd``)
     - -40 dB or better
     - -51.7 dB (40 kHz), -40.2 dB (200 kHz)
     - -31.1 dB (slow_cold, 200 kHz): unmet

The THD at 4 f0 in the 200 kHz range misses its row at slow_cold. At 0.65 MHz there the slice-1 units carry too little current: Gm_n1 swings more at its input than ``notch`` does, and the load Gm_nl no longer cancels its curve. All five slices would meet the row but would take the supply in every mode to about 146 uA. In the 40 kHz range the row is met at every corner (-49.5 dB at slow_cold). Keep tones far above f0 small at ``notch`` in the 200 kHz range. The five attempts are recorded in ``doc/attempts``.

Power-down
----------

``pd`` high stops the reference, pulls every gate line to its off rail, puts the gain stage in bypass, turns the notch summer off, holds ``bp`` and ``lp`` at ``vcm`` and holds the start-up circuit disarmed. Releasing ``pd`` restarts the reference as a supply ramp does, and every other pin keeps its meaning throughout. The figures come from the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - worst over corners
   * - supply current with ``pd`` high and every other mode on (``pd_current``)
     - 100 nA or less at tt
     - 6.4 nA
     - tt only
   * - the same at fast_hot (``pd_current_hot``)
     - 1 uA or less
     -
     - 18.2 nA
   * - bias 20 us after ``pd`` falls, codes 0, 8 and 15 (``pd_restart``)
     - 5% or less
     - 0.0002%
     - 0.0002% (slow_cold)
   * - gain of a 40 kHz tone over the 10 cycles ending 0.5 ms after ``pd`` falls (``pd_tone``)
     - within 1 dB
     - -0.20 dB
     - tt only

Supply current in each mode
---------------------------

The supply current in each mode, 200 kHz range at code 8, comes from ``make supply-modes`` (the supply bench's cases and three more, each at its operating point) and, for power-down, from the ``pd`` bench at each corner, both on the files of revision 5bb7b41, transistors with every unit OTA extracted. The limit of 120 uA applies at tt.

.. list-table::
   :header-rows: 1

   * - mode
     - tt
     - slow_cold
     - fast_hot
   * - bypassed, notch off (``gain1 gain0`` 00)
     - 86.8 uA
     - 66.4 uA
     - 124.9 uA
   * - 12 dB
     - 105.3 uA
     - 80.5 uA
     - 151.6 uA
   * - 18 dB
     - 105.3 uA
     - 80.5 uA
     - 151.6 uA
   * - 24 dB
     - 105.3 uA
     - 80.5 uA
     - 151.6 uA
   * - bypassed, notch on
     - 95.0 uA
     - 72.6 uA
     - 136.8 uA
   * - 24 dB, notch on
     - 113.5 uA
     - 86.7 uA
     - 163.4 uA
   * - ``pd`` high, every other mode on
     - 6.4 nA
     - 5.8 nA
     - 18.2 nA

At code 10, the code a typical part is trimmed to in the 200 kHz range, every current is about 12% higher than at code 8 (the filter alone draws 97.6 uA at tt in the trim record), so the gain stage on with the notch on draws more than the specification's 120 uA at tt. This miss is listed in ``signoff/pending``.

Centre frequency and trim
-------------------------

The untrimmed f0 follows the product of the kit's rppd resistance and cap_cmim capacitance, so it spreads from 19% below to 13% above nominal over the sign-off corners, and to 24% above at the fast and cold crossing of the corners (``make crossings`` on revision 9fa6f62, before the zero resistors, which move f0 by less than 1%). The trim code sets the bias resistor to R_nom (1.30 - 0.0375 code), so f0 moves from 0.79 times its code-8 value at code 0 to 1.32 times at code 15, about 4% a step. You find the best code at production test by measuring f0 at code 8 and choosing the code whose f0 lies nearest the target. The best codes below, like the rows for f0 at the best code, are found at each corner's own temperature. The code chosen at 27 C does not hold f0 within 4% from -40 to 125 C, and f0 leaves that window both hot and cold, which ``signoff/pending`` lists as a miss. Because the reference holds gm R constant, the supply current moves further than f0, from about 0.68 to 1.59 times its code-8 value.

.. image:: f0_trim.png

``make record-trim`` (transistors, extracted OTA, gain pins at 00) gives these best codes:

.. list-table::
   :header-rows: 1

   * - corner
     - 40 kHz range
     - 200 kHz range
   * - tt
     - code 9, 39.51 kHz
     - code 10, 202.4 kHz
   * - slow_cold
     - code 13, 39.63 kHz
     - code 13, 195.8 kHz
   * - fast_hot
     - code 4, 39.78 kHz
     - code 5, 201.3 kHz

.. image:: supply_trim.png

Response
--------

.. image:: response.png

The response at code 8 (``make record-response``, transistors, extracted OTA) keeps its shape over the corners, and only its centre moves. Away from f0 the gain falls at 20 dB a decade on either side, as a second-order band-pass does.

Noise
-----

.. image:: noise_density.png

.. image:: noise_temperature.png

The input-referred noise is set by the six unit OTAs. At f0 the NMOS mirror units give about 36% of the noise power, the PMOS folding units 26% and the two input pairs 38% (``make noise-groups``, OTA schematic, tt). The integrated noise from f0/2 to 2 f0 rises from 58.8 uVrms at -40 C to 78.9 uVrms at 125 C (``make record-noise``, tt, transistors, extracted OTA), because the constant-gm reference holds the transconductance while kT grows.

Rejection of supply and vcm disturbances
----------------------------------------

A disturbance on vdd reaches ``bp`` about 25 to 28 dB below a signal of the same size at ``in``, at f0 in both ranges (``make record-rejection``, transistors, extracted OTA). A disturbance on the vcm source is not rejected in the signal band. At f0 it appears at ``bp`` about 9 dB larger than itself, in both ranges and at every corner, and still about 7 dB larger when ``bp`` is read against ``vcm``. The integrating capacitors return to vss while every transconductor is referenced to vcm, and the transducer holds ``in`` near ground at f0, so a vcm movement enters the filter as a signal. You must keep vcm free of disturbances in the signal band, for example with a low-pass filter in its source. With the gain stage on, Rin and the gain capacitors return to vcm too, so about 0.83 of vcm's noise reaches ``bp`` as input signal. Keep vcm's noise density below 25 nV/sqrt(Hz) with the gain stage on and below 150 nV/sqrt(Hz) in bypass. At 24 dB, 25 nV/sqrt(Hz) on vcm takes the chain's input noise to 8.39 uVrms at 27 C and 9.47 uVrms at 125 C against 10 uVrms (row ``chain_noise_vcm``, ``signoff sim`` of the ``noise_chain_vcm`` bench at tt on the files of revision 9bc72da). The same density adds 4.1 uVrms at 12 dB and 4.5 uVrms at 18 dB to the chain's input noise. In bypass, 500 nV/sqrt(Hz) on vcm adds 354 uVrms to the filter's input noise, so 150 nV/sqrt(Hz) adds about 106 uVrms, which, added in power to the filter's 67.4 and 78.9 uVrms at 27 and 125 C, stays within the specification's 150 uVrms (the bench runs at 27 C on the files of revision 9bc72da with vcm's noise changed by hand).

Start-up and range changes
--------------------------

After a supply ramp of 10 us to 1 ms the bias current is within 0.0004% of its final value 20 us after the ramp, at codes 0, 8 and 15 and at every corner (``startup`` bench), and ``in`` lies within 3 mV of ``vcm`` 0.5 ms after the ramp, so that a tone burst started then is passed with -0.04 dB of gain error (``burst`` bench, tt). A change of ``range`` while powered moves the supply current by less than 0.02% 20 us after the edge, and at tt the filter passes a tone at the new range's nominal f0 within 0.1 dB right after the edge (``toggle`` bench).

Layout
------

The unit OTA is drawn and extracted. Each OTA is 134.3 um by 87.8 um, with both input pairs in common centroid. The two integrating capacitors use twelve cap_cmim devices of 74.5 um by 74.5 um, 66,700 um^2 in all, which is 38% of the total MIM area that the kit's layout rules recommend for a whole chip. You must budget for that area when you place the filter.

.. image:: thawband_ota_layout.png

Distortion
----------

At 200 mVpp and f0 the THD is -57.2 dB in the 40 kHz range and -56.0 dB in the 200 kHz range at tt, and no worse than -52.3 dB over the corners and mismatch samples (``thd_40k`` and ``thd_200k`` benches). The third harmonic dominates, because both input pairs conduct across the swing and their curves are odd, and the inputs of Gm_in and Gm_Q are equal and opposite at f0, so most of their third harmonics cancel.

.. image:: thd_amplitude.png

The curve comes from the Verilog-A model at tt (``make record-thd``), with two points of the transistor filter beside it. THD stays below -50 dB up to about 250 mVpp at ``bp``, reaches -40 dB near 345 mVpp, and the output stops growing near 480 mVpp, where each transconductor's current saturates. At 200 mVpp at the input the model reads -55.2 dB and the transistors -57.0 dB. At 600 mVpp at the input the transistors read -27.5 dB against the model's -33.8 dB, mostly in the second harmonic, because the transistor output clips unevenly on its two sides while the model's curve is symmetric. The model's long spectrum at 200 mVpp gives -55.1 dBc at the third harmonic and -84.7 dBc at the fifth in the 40 kHz range (``doc/records/thd_spectrum.csv``).

Behavioural model
-----------------

``model/thawband.va`` is a Verilog-A model of the filter for system simulation. Each transconductor is a current source of gm vlin tanh(v/vlin) in its differential input v, lagged by one pole of time constant tau, with an output conductance go and its pins' capacitance. C1 and C2 sit behind their zero resistors, ``rz1`` and ``rz2`` in the 200 kHz range and ``rz1 + rzs1`` and ``rz2 + rzs2`` in the 40 kHz range, and Rin joins ``in`` to ``vcm``. The parameters ``range`` and ``trim`` select the range and the code. The trim scales gm by the reference current at the code, which the ``model`` bench takes from the bias generator's own simulation at its corner, through the input pairs' inversion level, which it fits from the unit OTA's gm at codes 0, 4, 12 and 15. Compile it with ``make model`` (OpenVAF) and load it in ngspice with ``pre_osdi build/osdi/thawband.osdi``. Its ports are ``in``, ``vcm``, ``bp`` and ``vss``.

The ``model`` bench takes every parameter from runs of the unit OTA, of single kit devices, of the range switch and of the off notch summer at the corner it runs at, and compares the model's response with the transistors' with the extracted OTA. At tt and code 8, the sign-off run on the files of revision 5bb7b41 reads:

.. list-table::
   :header-rows: 1

   * - figure
     - 40 kHz range, model
     - transistors
     - 200 kHz range, model
     - transistors
   * - f0 (kHz)
     - 38.42
     - 38.35
     - 190.23
     - 189.47
   * - Q
     - 2.015
     - 2.015
     - 2.016
     - 2.015
   * - peak gain (dB)
     - 0.045
     - 0.048
     - 0.036
     - 0.052

The f0 error is 0.20% and 0.40% at tt (the specification asks 3% or less). The same bench compares the ends of the code, where the model's f0 lies within 0.16% of the transistors' at code 0 and within 0.49% at code 15 in the two ranges (rows ``model_f0_code0`` and ``model_f0_code15``, 1% or less at tt). Without the off notch summer's capacitance and the range switch's on-resistance, the model read 1.12% at code 15 in the 200 kHz range (sign-off run on revision f7f5350). The ideal resistor law, R_nom (1.30 - 0.0375 code), which the model used before, lies 2.4% off the transistors' f0 at code 0 and 3.0% off at code 15 at tt (``doc/records/trim_sweep.csv``). The large-signal curve is checked only at the two points above. The model has no supply, no start-up and no noise, and it does not know the gain stage, the notch output or power-down: it models the filter with the gain pins at 00, ``notch_en`` and ``pd`` low. It carries the off notch summer's input capacitance on ``in`` and ``bp`` (``cnotch_in``, ``cnotch_bp``, about 0.5 pF each at tt) and the range switch's on-resistance in the 200 kHz zero, which the ``model`` bench measures at its corner.

Verification status
-------------------

With the gain pins at 00, the notch off and ``pd`` low, every binding row of the specification is met on the transistors with the extracted OTA at the sign-off corners and in the mismatch samples, and so are the model rows. The project's own rows for the gain stage, the notch output and power-down are met too, except the notch's THD at 4 f0 in the 200 kHz range at slow_cold and the gain stage's offset in the mismatch samples. Two more misses are judged by no row of the sign-off run. At code 10 in the 200 kHz range the gain stage on with the notch on draws more than the specification's 120 uA at tt, and the code chosen at 27 C does not hold f0 within 4% from -40 to 125 C. ``signoff/pending`` lists all four, and the layouts of every block other than the unit OTA, which are not built yet. On revision 5bb7b41, ``.ci/run`` in a clean clone with an empty HOME read SIGNOFF OPEN for ``signoff/thawband.toml`` (80 of 82 rows met, the two misses listed in ``signoff/pending``, six of six planted faults caught) and SIGNOFF PASS for ``signoff/thawband_ota.toml``, whose drawn OTA passes the kit's DRC with no error and matches its schematic in LVS. The LU.b distance and the wide-metal spacing slack of the drawn OTA are measured by the project's own script and held as rows of the same run. Only a ``signoff run`` whose last line reads SIGNOFF PASS is signed off.
