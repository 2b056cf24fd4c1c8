# Thawband

Thawband is a band-pass filter IP on IHP SG13G2 for the receive channel of an ultrasonic level and flow sensor. It is a second-order Gm-C biquad with Q = 2 and 0 dB peak gain. A static pin selects a centre frequency of 40 kHz or 200 kHz, and a 4-bit static code trims f0 by about 4% a step. It runs on sg13_hv devices from 3.0 to 3.6 V and from -40 to 125 C, referenced to a mid-rail `vcm` from the chip.

Every transconductor is built from one unit OTA: a folded cascode with complementary NMOS and PMOS input pairs, so that both pairs conduct across the signal swing, and an all-diode-connected summer, so that the output is the only high-impedance node. The pairs, tails, folding and mirror units come in five slices. The `range` pin switches slices 2 to 5 in their drain paths, so the current density and overdrive of every device are the same in both ranges. A constant-gm reference with a trimmed rppd resistor sets every current.

## Block diagram

```
 in --+------------> [Gm_in  1 unit] --+
      |                                |
     Rin  vcm --> [Gm_Q 1 unit] -------+--> bp --+--> pin bp
      |                                |   C1    |
     vcm  vcm --> [Gm_f 2 units] ------+         +--> [Gm2 2 units] --> lp --+
                       ^                                       C2          |
                       +---------------------------------------------------+
 thawband_bias (constant gm, rppd, trim, start-up) --> ntail ptail pfold ncas pcas --> every unit OTA
 thawband_ctrl (range pin)                         --> range_hi, range_lo           --> every unit OTA
```

| transconductor | units | inp | inn | out |
|---|---|---|---|---|
| Gm_in | 1 | in | vcm | bp |
| Gm_Q | 1 | vcm | bp | bp |
| Gm_f | 2 | vcm | lp | bp |
| Gm2 | 2 | bp | vcm | lp |

C1 and C2 are 50 pF each, six cap_cmim devices of 74.5 um by 74.5 um per capacitor, each device with a 1 kOhm rppd zero resistor in series. The zero resistors cancel most of the OTAs' excess phase at 200 kHz, which would otherwise lift Q and the peak gain together. Rin is 30 kOhm of rppd from `in` to `vcm`.

## Results

All figures below come from `signoff run signoff/thawband.toml` on the schematic netlists, with estimated wire loads and no extracted layout. They were read from the CI run of the revision that added this table, on a clean clone. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 125 C). Mismatch rows use 10 or 20 fixed-seed samples at tt. No figure comes from a model yet.

| row | limit | tt | worst over corners | status |
|---|---|---|---|---|
| f0, 40 kHz range, code 8 | 26 to 54 kHz | 37.93 kHz | 32.57 kHz (slow_cold) | met, schematic |
| f0, 200 kHz range, code 8 | 130 to 270 kHz | 188.0 kHz | 161.6 kHz (slow_cold) | met, schematic |
| f0 at the best code, 40 kHz range | 38.4 to 41.6 kHz | 40.70 kHz | 39.37 kHz (slow_cold) | met, schematic |
| f0 at the best code, 200 kHz range | 192 to 208 kHz | 201.7 kHz | 203.8 kHz (slow_cold) | met, schematic |
| Q, 40 kHz range | 1.6 to 2.5 | 2.04 | 2.00 to 2.08 (mismatch) | met, schematic |
| Q, 200 kHz range | 1.6 to 2.5 | 2.06 | 2.08 (fast_hot) | met, schematic |
| gain at f0, 200 mVpp, 40 kHz range | -1 to +1 dB | +0.16 dB | +0.39 dB (mismatch) | met, schematic |
| gain at f0, 200 mVpp, 200 kHz range | -1 to +1 dB | +0.25 dB | +0.36 dB (fast_hot) | met, schematic |
| gain of a 40 kHz burst after power-up | -1 to +1 dB | -0.14 dB | tt only | met, schematic |
| input noise, 20 to 80 kHz, 40 kHz range | 150 uVrms (stretch 80) | 73.9 uVrms | 86.9 uVrms (tt, 125 C) | met, stretch missed, schematic |
| THD at f0, 200 mVpp, 40 kHz range | -40 dB (stretch -50) | -60.7 dB | -57.1 dB (mismatch) | met, schematic |
| THD at f0, 200 mVpp, 200 kHz range | -40 dB (stretch -50) | -60.2 dB | -57.3 dB (slow_cold) | met, schematic |
| unit OTA DC gain, output at vcm +- 0.1 V | 60 dB or more | 80.8 dB | 78.8 dB (fast_hot) | met, schematic |
| unit OTA excess phase at 200 kHz, 25 pF | 2 deg or less | 0.84 deg | 0.86 deg (slow_cold) | met, schematic |
| bias error 20 us after the supply ramp | 5% or less | 0.0002% | 0.0004% (mismatch) | met, schematic |
| supply current, 200 kHz range, code 8 | 120 uA or less | 110.9 uA | tt only | met, schematic |
| model f0 against the transistors | 3% or less | | | not built, pending |

At code 15 the supply current in the 200 kHz range is 179 uA (supply bench of the same run, tt). In the 40 kHz range at code 8 the settled supply current is 27.2 uA (toggle bench of the same run, tt). The full list of rows, with the project's own rows for the operating-point margins, the range change and the slow, hot and low-supply crossing, is in `build/signoff/thawband/spec/table.md` after a run.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | |
| in | input | vcm +- 100 mV for 200 mVpp out | filter input, biased to vcm through Rin |
| vcm | input | vdd/2, source impedance 200 Ohm or less over the signal band | mid-rail reference, carries the signal current of Rin |
| bp | output | vcm +- 100 mV | band-pass output, unbuffered, capacitive load of 2 pF or less |
| range | input, static | vdd CMOS | 0 selects 40 kHz, 1 selects 200 kHz |
| trim3..trim0 | input, static | vdd CMOS | code 8 is nominal, a higher code raises f0 |

The vcm source impedance matters because Rin returns its signal current through the same pin that every OTA uses as its reference. At 200 Ohm the gain error is about 0.1 dB. A source of 5 kOhm at f0 would lift the gain by about 2.4 dB.

The bias resistor follows R_bias = R_nom (1.30 - 0.0375 code), so f0 moves from 0.77 times its code-8 value at code 0 to 1.36 times at code 15. Because the reference holds gm R constant, the supply current moves further than f0 (about 0.6 to 1.8 times its code-8 value).

## Testbenches

Every bench drives `in` from a Butterworth-Van Dyke transducer model (40 kHz range: C0 = 2.4 nF, R1 = 1 kOhm, Qm = 20; 200 kHz range: C0 = 1 nF, R1 = 400 Ohm, Qm = 10), feeds `vcm` from vdd/2 through 200 Ohm and every control pin through 1 kOhm, and loads `bp` with 1 pF. Gains, f0 and Q are taken from the `in` pin to `bp`. The CPU times below are for one run at tt on one thread, measured with `signoff sim` on this revision.

| bench | prints | CPU | plan |
|---|---|---|---|
| ac | f0, Q and peak gain in both ranges at code 8 | 12 s | 20 s |
| trim | f0 at the best code in each range, found by bisection, and the codes | 39 s | 120 s |
| noise | input-referred noise from f0/2 to 2 f0, 40 kHz range | 11 s | 30 s |
| thd_40k, thd_200k | THD and gain at f0 and 200 mVpp out | 67 s, 55 s | 120 s, 60 s |
| ota | unit OTA DC gain (output at vcm - 0.1 V and vcm + 0.1 V), excess phase at 200 kHz under 25 pF and at f0 in both ranges | 6 s | 10 s |
| opmargin | Vds - Vdsat margins, summer current and steered branch current of a unit OTA in both ranges | 17 s | 30 s |
| startup | unit OTA supply current 20 us after the ramp against its on-state value, codes 0, 8 and 15, ramps of 10 us and 1 ms, and the start-up device's residual current | 44 s | 60 s |
| supply | supply current after a 10 us ramp, 200 kHz range, codes 8 and 15 | 31 s | 30 s |
| burst | gain of a 40 kHz burst starting 0.5 ms after the ramp, and v(in) - v(vcm) at its start | 155 s | 180 s |
| toggle | supply current 20 us after each range change and the gain after it | 42 s | 30 s |

The supply and toggle benches run slightly past the plan's CPU figures. The toggle bench needs 50 points a cycle at 200 kHz for its gain, which sets its step.

## Files

| path | contents |
|---|---|
| netlist/thawband.sp | the biquad (parent, not a signed-off cell) |
| netlist/thawband_ota.sp | unit OTA |
| netlist/thawband_bias.sp | constant-gm bias generator, trim and start-up |
| netlist/thawband_ctrl.sp | range buffer |
| benches/ | ngspice testbenches and their post scripts |
| tools/measure.py | f0, Q, gain, THD and noise measurements |
| tools/gmid.py | gm/ID sweep that writes sizing/gmid_*.txt and doc/gmid.png |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/design_review.rst | review findings and the tests that cover them |
| doc/failures.rst | design failures with their causes and fixes |
| tests/ | unit tests of the measurement code, test inputs and planted faults |

## Running

You need ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), Python 3 with NumPy, and the `signoff` sign-off command, which holds every figure to the specification. `make gmid` also needs matplotlib. On a fresh machine with those tools, these two commands set up and run the tests and the whole sign-off run:

```
make setup
make check
```

`make test` runs the unit tests alone (`python3 -m unittest discover -s tests -v`), and `make sim BENCH=ac CORNER=tt` runs one bench at one corner. `.ci/run` runs the same steps in CI. A figure counts as signed off only when the last line of `signoff run` reads SIGNOFF PASS. Rows and parts that are still open are listed with their reasons in `signoff/pending`, which `make check` prints at the end.
