Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's process, supply, temperature and passive corners that the three sign-off corners do not reach. The runs were made with ``make crossings`` on revision 9fa6f62, with the drawn unit OTA extracted (capacitance only) and the bias generator and range buffer as schematics. The configuration ``design/thawband_design.toml`` holds the two passive crossings as corners of its own. Every figure below is the worst over the bench's cases (codes, ramps, ranges and output levels), and the mismatch samples that the ``startup`` and ``ac`` rows carry were run too.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 16 14 10 10 10 10 30

   * - name
     - transistors
     - supply
     - temperature
     - resistors
     - capacitors
     - how it was run
   * - ff_low_hot
     - ff
     - 3.0 V
     - 125 C
     - bcs
     - bcs
     - ``--corner fast_hot --at vdd=3.0``
   * - ff_high_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
     - bcs
     - ``--corner fast_hot --at temp=-40``
   * - ss_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - bcs
     - ``--corner ss_bcs``
   * - ff_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
     - wcs
     - ``--corner ff_wcs``
   * - ss_low_hot
     - ss
     - 3.0 V
     - 125 C
     - wcs
     - wcs
     - ``--corner slow_cold --at temp=125``, also held by rows of ``signoff/thawband.toml``

Unit OTA and bias
-----------------

.. list-table:: ``ota`` and ``startup`` benches
   :header-rows: 1

   * - crossing
     - DC gain (dB)
     - excess phase at 200 kHz (deg)
     - bias error 20 us after the ramp (%)
     - start-up residual (%)
   * - ff_low_hot
     - 75.9
     - 1.20
     - 0.0004
     - 5e-11
   * - ff_high_cold
     - 83.4
     - 1.06
     - 0.0003
     - 5e-23
   * - ss_bcs
     - 82.5
     - 1.05
     - 0.0003
     - 3e-27
   * - ff_wcs
     - 77.7
     - 1.39
     - 0.0004
     - 3e-10
   * - ss_low_hot
     - 76.5
     - 1.38
     - 0.0004
     - 2e-12

Every figure holds its row (60 dB or more, 2 degrees or less, 5% or less, 1% or less).

Operating point and range buffer
--------------------------------

.. list-table:: ``opmargin`` and ``toggle`` benches
   :header-rows: 1

   * - crossing
     - smallest Vds - Vdsat, summer (mV)
     - smallest tail margin (mV)
     - smallest steered branch (%)
     - bias step after a range change (%)
     - gain after a range change (dB)
   * - ff_low_hot
     - 128.6
     - 202.7
     - 46.2
     - 0.009
     - -0.64
   * - ff_high_cold
     - 78.8
     - 458.4
     - 19.4
     - 0.019
     - -2.37
   * - ss_bcs
     - 79.0
     - 151.3
     - 21.8
     - 0.016
     - -1.80
   * - ff_wcs
     - 97.2
     - 466.1
     - 40.4
     - 0.007
     - -3.23
   * - ss_low_hot
     - 108.2
     - 162.2
     - 42.9
     - 0.009
     - -3.93

The margins hold the project's rows (50 mV, 50 mV and 10%) and the bias step holds ``toggle_bias`` (5%). The gain after a range change is measured with the tone at the nominal f0, so it falls as the untrimmed f0 moves away from it, and ``toggle_gain`` is held at tt alone for that reason. At the crossings it reads -0.6 to -3.9 dB, which is the response of a Q = 2 band-pass 10% to 25% off its centre, not a fault of the range change. The untrimmed and trimmed f0 rows cover those corners.

Before revision 9fa6f62 the summer margin at slow transistors with fast resistors and capacitors, 3.0 V and 125 C read 44 mV against the 50 mV of ``op_saturation``, on the output NMOS cascode with the output 0.3 V below vcm. The NMOS cascode gate diode was shortened from 48 um to 42 um, which gives 114 mV there. That case is now the corner ``ss_bcs_hot`` of ``signoff/thawband.toml``, where every row runs in CI.

Filter
------

.. list-table:: ``ac`` bench, code 8
   :header-rows: 1

   * - crossing
     - f0, 40 kHz range (kHz)
     - Q
     - peak gain (dB)
     - f0, 200 kHz range (kHz)
     - Q
     - peak gain (dB)
   * - ff_low_hot
     - 44.97
     - 2.07
     - 0.29
     - 222.1
     - 2.15
     - 0.63
   * - ff_high_cold
     - 49.71
     - 2.06
     - 0.28
     - 246.3
     - 2.14
     - 0.59
   * - ss_bcs
     - 48.20
     - 2.06
     - 0.27
     - 238.8
     - 2.13
     - 0.56
   * - ff_wcs
     - 31.35
     - 2.05
     - 0.22
     - 154.8
     - 2.10
     - 0.42
   * - ss_low_hot
     - 30.03
     - 2.05
     - 0.21
     - 148.9
     - 2.10
     - 0.40

The untrimmed f0 stays within 35% of nominal (26 to 54 kHz and 130 to 270 kHz) and Q between 1.6 and 2.5 at every crossing, and the 20 mismatch samples of each crossing keep Q between 2.01 and 2.16. The fast and cold crossing sets the highest f0, 24% above nominal, because f0 follows 1/(R C) through the constant-gm reference, both passives sit at their low corner there, and f0 falls as the temperature rises (49.7 kHz at -40 C against 45.0 kHz at 125 C with fast transistors and passives).

Gain stage
----------

The gain stage's two short benches were run at the same crossings with ``signoff sim design/thawband_design.toml BENCH --corner ... --samples 0`` on the files of revision 9d566dd, on the stage's schematic. Each figure is the worst over the gain settings and both ranges.

.. list-table:: ``lna_loop`` and ``lna_gain`` benches
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - crossing
     - phase margin (deg)
     - gain error 12 dB (dB)
     - gain error 18 dB (dB)
     - gain error 24 dB (dB)
     - low corner (dB)
     - bandwidth (dB)
   * - ff_low_hot
     - 66.7
     - 0.19
     - 0.08
     - 0.03
     - 0.02
     - -0.03
   * - ff_high_cold
     - 63.5
     - 0.18
     - 0.08
     - 0.03
     - 0.03
     - 0.01
   * - ss_bcs
     - 63.1
     - 0.18
     - 0.09
     - 0.04
     - 0.03
     - 0.02
   * - ff_wcs
     - 69.1
     - 0.14
     - 0.06
     - -0.04
     - 0.02
     - -0.11
   * - ss_low_hot
     - 67.9
     - 0.14
     - -0.08
     - 0.02
     - 0.02
     - -0.07

Every figure holds its row (60 degrees or more, 0.5 dB, 0.5 dB and 1 dB). The first runs read 59.6 degrees at ss_bcs and 59.9 degrees at ff_high_cold, and the zero resistor of the stage's amplifier was lengthened from 150 um to 180 um for that.

Gain stage with the DC path and reset
-------------------------------------

After the servo was replaced by the linear DC path and the reset, the stage's short benches and ``op_unaided`` were run again at the same crossings with ``signoff sim design/thawband_design.toml BENCH --corner ... --samples 0`` on the files of revision 379bb79, on the stage's schematic with the extracted unit OTA. Each figure is the worst over the gain settings and both ranges.

.. list-table:: ``lna_loop``, ``lna_gain`` and ``op_unaided`` benches
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - crossing
     - phase margin (deg)
     - gain error 12 dB (dB)
     - gain error 18 dB (dB)
     - gain error 24 dB (dB)
     - low corner (dB)
     - feedback node parasitic (Cf)
     - ``.op`` offset (mV)
   * - ff_low_hot
     - 66.8
     - 0.23
     - 0.15
     - 0.11
     - -0.29
     - 0.21
     - 1.23
   * - ff_high_cold
     - 63.8
     - 0.23
     - 0.15
     - 0.11
     - -0.21
     - 0.21
     - -0.60
   * - ss_bcs
     - 63.4
     - 0.22
     - 0.15
     - no point
     - no point
     - no point
     - -0.10
   * - ff_wcs
     - 69.3
     - 0.21
     - 0.15
     - 0.12
     - -0.12
     - 0.22
     - 1.50
   * - ss_low_hot
     - 68.1
     - 0.21
     - 0.14
     - 0.12
     - -0.12
     - 0.22
     - -0.85

One case misses. At ss_bcs the ``lna_gain`` bench, the stage alone with its bias generator, found no operating point at 24 dB: dynamic gmin, true gmin and source stepping failed, and ngspice's transient fallback left ``amp`` 406 mV below ``vcm``, so the bench stopped with its own error. The 12 and 18 dB settings converged in the same run, and the whole IP's ``.op`` at 24 dB with the notch on converged at that crossing (``op_unaided``). Clamps of 4 um instead of 1 um cured that case (revision 9acfaba), but ``lna_loop`` then missed at 12 dB at the same crossing and ``overload`` stopped with 'timestep too small' at slow_cold in the sign-off run, so the clamps stayed at 1 um. The case is listed in ``signoff/pending`` (``lna_newton_ss_bcs``).
