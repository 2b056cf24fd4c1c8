# Thawband

Thawband is a band-pass filter IP on IHP SG13G2 for the receive channel of an ultrasonic level and flow sensor. It is a second-order Gm-C biquad with Q = 2 and 0 dB peak gain. A static pin selects a centre frequency of 40 kHz or 200 kHz, and a 4-bit static code trims f0 by about 4% a step. It runs on sg13_hv devices from 3.0 to 3.6 V and from -40 to 125 C, referenced to a mid-rail `vcm` from the chip.

A low-noise gain stage ahead of the filter gives 12, 18 or 24 dB, chosen by the static pins `gain1 gain0`, or is bypassed and switched off. At 24 dB the input noise of the whole chain in the 40 kHz range is about 6.6 uVrms, against 67 uVrms for the filter alone (see the gain stage section). A `blank` pin holds the gain stage in reset over the transmit burst. A notch output, `notch`, gives the input less the band-pass signal while `notch_en` is high, and a power-down pin, `pd`, turns the whole IP off (see the section on the notch output and power-down).

Every transconductor of the filter is built from one unit OTA: a folded cascode with complementary NMOS and PMOS input pairs, so that both pairs conduct across the signal swing, and an all-diode-connected summer, so that the output is the only high-impedance node. The pairs, tails, folding and mirror units come in five slices. The `range` pin switches slices 2 to 5 together in their drain paths, so the current density and overdrive of every device are the same in both ranges, and those four slices share their switched nodes. A constant-gm reference with a trimmed rppd resistor sets every current. The input pairs run near weak inversion (gm/ID about 9 at tt), so that the tail, folding and mirror currents, and with them most of the OTA's own noise, stay small for the gm that f0 needs. The notch summer's three transconductors are summer units, the unit OTA's slice 1 alone.

The datasheet, `doc/datasheet.rst`, describes how you use the filter and gives its characteristics and curves. A Verilog-A model of the biquad, `model/thawband.va`, serves system simulation.

Thawband holds no digital logic. The `range`, trim, gain, `notch_en` and `pd` pins are static, and `blank` only restarts the gain stage's reset. The range and power-down pins are each buffered by two transistor inverters, the trim pins drive the resistor switches directly, the gain pins are decoded by a few transistor gates inside the gain stage, and `notch_en` meets `pd` in one transistor NAND gate inside the notch summer, and the gain stage's reset is a capacitor timer and a few transistor gates, so no logic bench, Icarus reset test, OpenROAD flow or logic fault applies. There is no register, clock or synthesised gate to test or place.

## Block diagram

```
 in --+--> [gain stage, 0/12/18/24 dB] --> amp --> [Gm_in  1 unit] --+
      |          ^ gain1 gain0             |                         |
     Rin                                   |   vcm --> [Gm_Q 1 unit] +--> bp --+--> pin bp
      |                                    |                         |   C1    |
     vcm                                   |   vcm --> [Gm_f 2 units]+         +--> [Gm2 2 units] --> lp --+
                                           |              ^                              C2              |
                                           |              +----------------------------------------------+
                                           +--> [Gm_n1 slice 1] ------+
                                   bp (inverted) --> [Gm_n2 slice 1] -+--> notch --> pin notch
                                                     [Gm_nl slice 1] -+    (1/gm to vcm; held at vcm while off)
                                                          ^ notch_en, pd
 thawband_bias (constant gm, rppd, trim, start-up, power-down) --> ntail ptail pfold ncas pcas --> every unit OTA, the gain stage
 thawband_ctrl (range and pd pins)                  --> range_hi, range_lo, pd_hi, pd_lo --> every unit OTA, the bias, the gain stage
 thawband_notch (Gm_n1, Gm_n2, Gm_nl, their own gate lines, switched by notch_en and pd)
```

| transconductor | units | inp | inn | out |
|---|---|---|---|---|
| Gm_in | 1 | amp | vcm | bp |
| Gm_Q | 1 | vcm | bp | bp |
| Gm_f | 2 | vcm | lp | bp |
| Gm2 | 2 | bp | vcm | lp |
| Gm_n1 | slice 1 | amp | vcm | notch |
| Gm_n2 | slice 1 | vcm | bp | notch |
| Gm_nl | slice 1 | vcm | notch | notch |

C1 and C2 are 50 pF each, six cap_cmim devices of 74.5 um by 74.5 um per capacitor, each device behind a zero resistor of 1.75 kOhm of rppd. The six resistors join at a node that a range segment of 360 Ohm joins to `bp` (or `lp`), and a switch that `range_hi` closes shorts the segment in the 200 kHz range. The zero resistors cancel the OTAs' excess phase, which would otherwise lift Q and the peak gain together, and the OTAs lag by a different amount in each range, so each range has its own zero (see the section on the zero resistors). Rin is 30 kOhm of rppd from `in` to `vcm`.

## Gain stage

The gain stage, `netlist/thawband_lna.sp`, is a non-inverting amplifier with capacitive feedback between `in` and the filter's input node `amp`. Its gain is 1 + Cg/Cf, with Cf one cap_cmim unit of 25.82 um by 25.82 um and Cg three, seven or fifteen such units, for 12.04, 18.06 and 24.08 dB. A unit that a setting does not use is switched from fb to `in`, which fb follows, so it carries no charge and the loop sees the same feedback factor at every gain.

| gain1 gain0 | gain | stage | input for 200 mVpp at bp |
|---|---|---|---|
| 00 | 0 dB, bypassed | off, under 50 nA, a switch joins `in` to `amp` | 200 mVpp |
| 01 | 12.04 dB | on | 50 mVpp |
| 10 | 18.06 dB | on | 25 mVpp |
| 11 | 24.08 dB | on | 12.5 mVpp |

The amplifier (`thawband_lna_amp`) has a PMOS input pair of 240 um by 1 um near weak inversion (gm/ID about 20) on a 15 uA tail, an NMOS mirror of 6 um by 12 um, and a common-source NMOS output stage with Miller compensation through a 180 um rppd zero resistor. It takes its bias from `ntail` of the filter's constant-gm reference through a gate line of its own (`pbias`), which the decoded enable switches off in bypass and in power-down (enb = NAND(gain1 OR gain0, pd_lo)).

The DC path from `amp` to fb is a degenerated PMOS pair on two 0.15 uA tails from `pbias`, whose side currents are divided by 34 into fb: side a through an NMOS output, side b through an identical NMOS output and a 1:1 PMOS pair. It acts as about 37 MOhm, so R Cf is about 37 us at tt and 26 to 51 us over the corners (from the low-corner gain), and it is linear to about 0.15 V, so the 200 mVpp tone at `amp` is neither clipped nor rectified and moves `amp`'s average by less than 0.1 mV. Its degeneration is rppd, like the bias resistor. Two PMOS clamps with their wells on vdd join `amp` and fb beyond about 1.2 V, which gives Newton a path when `amp` starts far from fb.

A reset holds `amp` and fb at `in` (the bypass and hold switches) while a timer runs, and the output stage is held off meanwhile. The timer starts on every start: a supply ramp with any pin state (its capacitor to vdd carries it up), `pd` falling, the gain pins leaving 00, `vcm` rising above about an NMOS threshold, and the `blank` pin, which the transmit controller drives high over the burst. The reset ends about 15 us after the last of these (tt). After a supply ramp or a late `vcm`, a second timer of about 100 us also precharges `in` to `vcm` through a weak switch, because `in` would otherwise settle through Rin into the transducer's capacitance with about 78 us. The switch is weak on purpose (about 16 us with C0 at tt): a hard precharge rang the transducer's motional branch and the stage amplified the ringing. `vcm` delivers the transducer's charge during the precharge, about 2.6 nF times `vcm` (4.3 nC at 3.3 V) for the 40 kHz transducer of the benches. A wake from power-down or a gain change skips the precharge, since `in` then already sits at `vcm`.

Your own deck needs `netlist/thawband.sp`, which includes every block's file, the kit's models and your sources. Set `.options rshunt=1e12`, as every bench here does: without it a plain deck at tt, 24 dB with the notch on, found no operating point by gmin stepping, source stepping or the transient fallback (ngspice on the files of revision 9bc72da). `.op` then finds the operating point by Newton with gmin stepping at every sign-off corner in the pin states that the `op_unaided` bench runs: the 40 kHz range at code 8 with the notch on, `pd` and `blank` low, and the gain pins at 11 (24 dB) or 00. In other pin states, such as `blank` high with the stage on, gmin and source stepping can fail, and ngspice's transient fallback can then stop while the gain stage's timer still runs, which leaves the stage in reset. In those states take the operating point from a power-up transient. No bench carries a nodeset or a guide element. The power-up and event decks (`lna_dc`, `gainstep`, `echo_recovery`, the wake decks) set `trtol=1`, which tightens ngspice's step control; with the default the power-up stopped with 'timestep too small' at node `vcm` at some corners.

The Verilog-A model does not yet know the gain stage. It models the filter alone, as it is with the gain pins at 00.

The gain stage's rows are the project's own, held by `signoff/thawband.toml` on the stage's schematic with the extracted unit OTA in the filter. The figures below come from `signoff run signoff/thawband.toml` on the files of revision 5bb7b41, at tt, slow_cold, fast_hot and ss_bcs_hot and in 10 mismatch samples at tt where a row names them.

| row | limit | tt | worst over corners and samples |
|---|---|---|---|
| gain error at 12 dB, 40 and 200 kHz (`lna_gain_12`) | +-0.5 dB | +0.22 and +0.07 dB | +0.23 dB (fast_hot) |
| gain error at 18 dB (`lna_gain_18`) | +-0.5 dB | +0.15 and 0.00 dB | +0.15 dB (mismatch) |
| gain error at 24 dB (`lna_gain_24`) | +-0.5 dB | +0.11 and -0.02 dB | +0.12 dB (mismatch) |
| gain at f0/2 against f0, 40 kHz range, 24 dB (`lna_low_corner`) | +-0.5 dB | -0.16 dB | -0.30 dB (fast_hot) |
| gain at 400 kHz against 200 kHz, 24 dB (`lna_bandwidth`) | +-1 dB | -0.05 dB | -0.09 dB (fast_hot) |
| feedback node's parasitic in units of Cf (`lna_fb_parasitic`) | 0.25 or less | 0.21 | 0.21 (tt) |
| phase margin at 12, 18 and 24 dB (`lna_phase_margin`) | 60 deg or more | 66.0 deg | 65.0 deg (ss_bcs_hot) |
| `amp` against `vcm` 0.8 ms after the supply ramp, 24 dB (`lna_offset`) | +-7 mV | -0.26 mV | -1.29 mV (ss_bcs_hot) |
| the same in the mismatch samples (`lna_offset_mismatch`) | +-7 mV | | -3.76 to +11.92 mV: unmet, pending |
| `.op` alone, `amp`, `bp` and `notch` against `vcm` (`op_unaided`) | +-20 mV | -0.42 mV | -1.38 mV (ss_bcs_hot) |
| gain at `bp` over the 10 cycles ending 0.3 ms after `pd` falls, 24 dB, notch on (`wake_pd`) | +-1 dB | -0.23 dB | -0.52 dB (slow_cold) |
| the same ending 0.5 ms after a supply ramp with the pins tied (`wake_supply`) | +-1 dB | +0.17 dB | -0.22 dB (ss_bcs_hot) |
| the same ending 0.5 ms after a late `vcm` arrives (`wake_vcm`) | +-1 dB | -0.22 dB | -0.77 dB (slow_cold) |
| a 1 mVpp echo over the 4 cycles ending 0.2 ms after a blanked 1.4 Vpp burst (`echo_recovery`) | +-1 dB | -0.19 dB | -0.19 dB (tt) |
| gain at `bp` before and 0.3 ms after an unblanked 1.4 Vpp burst, 24 dB (`lna_overload`) | +-1 dB | -0.09 and -0.10 dB | -0.30 dB (slow_cold) |
| gain at `bp` 0.3 ms after each gain edge, against its steady value (`lna_gain_change`) | +-0.5 dB | -0.14 dB | -0.36 dB (slow_cold) |
| chain f0 at 24 dB against the bypassed filter (`chain_f0`) | +-1% | +0.05% and -0.20% | -0.27% (fast_hot) |
| chain Q at 24 dB against the bypassed filter (`chain_q`) | +-0.05 | +0.004 and -0.003 | -0.007 (fast_hot) |
| chain input noise at 24 dB, f0/2 to 2 f0, 40 kHz range (`chain_noise`) | 10 uVrms or less | 6.56 uVrms (27 C), 7.96 uVrms (125 C) | tt only |
| chain THD at 200 mVpp, 24 dB, 40 kHz range (`chain_thd_40k`) | -46 dB or better | -56.0 dB | -55.1 dB (slow_cold) |
| chain THD at 200 mVpp, 24 dB, 200 kHz range (`chain_thd_200k`) | -46 dB or better | -55.7 dB | -54.7 dB (slow_cold) |
| stage supply current at 24 dB (`lna_current`) | 22 uA or less | 18.5 uA | tt only |
| stage supply current in bypass (`lna_bypass_current`) | 50 nA or less | 0.70 nA | tt only |
| filter supply, 200 kHz range, code 8, 24 dB (`supply_gain24`) | 120 uA or less | 105.3 uA | tt only |

The offset bench runs the gain stage with its bias, Rin and the transducer alone. It reads the same offsets at the corners as the whole IP to 0.01 mV, but its mismatch samples draw other device values than the whole IP's.

The wake rows' goal of 0.3 ms after a supply ramp or a late `vcm` is not met: over the 10 cycles that end 0.3 ms after the event the gain at `bp` reads -4.4 dB and -4.6 dB at tt and down to -13.3 dB at ss_bcs_hot, because the precharge and the reset take about 100 to 150 us of that window (same run). Under the tone `amp`'s average moves by 0.08 mV or less at every corner in both ranges (`amp_shift_mv` of the chain's THD benches). At the start of the echo's window `amp` sits within 1.2 mV of `vcm` at every corner.

The offset of `amp` in the mismatch samples misses its row. The DC path is class A, so its offset is about its linear range times the mismatch of the two divided standing currents (about 4.4 nA each), and devices large enough to match them to 1% are slow enough to lift the stage's gain. The three attempts are recorded in `doc/attempts/lna_offset_1.txt` to `lna_offset_3.txt`, which the row's `out_of_reach` names, and the row is listed in `signoff/pending`. At every corner the offset is under 1.3 mV.

The chain's input noise at 24 dB from f0/2 to 2 f0 in the 40 kHz range is 6.56 uVrms at 27 C and 7.96 uVrms at 125 C (tt), against 67.4 and 78.9 uVrms for the filter alone. With the DC path in place of the servo the figure at 27 C rose from 5.92 uVrms (revision 68eeba2) to 6.56 uVrms. At tt, 24 dB and code 8 the whole filter draws 105.3 uA in the 200 kHz range, of which 18.5 uA is the stage's own. In bypass the stage draws 0.7 nA.

## Zero resistors

Each integrating capacitor sits behind a zero resistor whose lead cancels the OTAs' excess phase, which would otherwise lift Q and the peak gain together. The unit OTA lags by a different amount in each range, because only slice 1 conducts at 40 kHz, so each range has its own zero: the six unit resistors of 1.75 kOhm (290 Ohm in parallel) and the closed range switch (134 Ohm at tt) give the 200 kHz zero, and the range segment of 360 Ohm, which the switch shorts at 200 kHz, is added at 40 kHz. The zero is set so that the peak gain sits about 0.05 dB above 0 dB at tt in both ranges, because the notch summer's bp input has about 0.6% less gm than its amp input and this centres the notch's depth over the corners. Before, one 1 kOhm resistor per device (170 Ohm in all) served both ranges.

| figure | before (revision 9d566dd) | after (revision 68eeba2) |
|---|---|---|
| Q, 40 kHz range, tt and worst corner (`q_40k`) | 2.057, 2.068 at fast_hot | 2.021, 2.034 at ss_bcs_hot |
| Q, 200 kHz range, tt and worst corner (`q_200k`) | 2.114, 2.150 at fast_hot | 2.021, 2.055 at fast_hot |
| gain at f0, 200 mVpp, 40 kHz range, tt and worst (`gain_40k`) | +0.21 dB, +0.38 dB (mismatch) | +0.01 dB, -0.35 dB (mismatch) |
| gain at f0, 200 mVpp, 200 kHz range, tt and worst (`gain_200k`) | +0.46 dB, +0.63 dB (fast_hot) | +0.01 dB, +0.18 dB (fast_hot) |

Both columns come from `signoff run signoff/thawband.toml` in a clean clone of the revision named, on the transistors with the extracted unit OTA.

## Notch output and power-down

The notch summer, `netlist/thawband_notch.sp`, is three summer units (`netlist/thawband_summer.sp`), each the unit OTA's slice 1 with its cascodes and without the four range slices: Gm_n1 takes `amp` to `notch`, Gm_n2 takes `bp` to `notch` inverted, and Gm_nl, with its output on its own inverting input, loads `notch` with 1/gm to `vcm`. So `notch` - `vcm` = (Gm_n1 (`amp` - `vcm`) - Gm_n2 (`bp` - `vcm`)) / Gm_nl, which is zero at f0, where `bp` equals `amp`, and equal to `amp` far from it. Slice 1 has the same gm in both ranges, so the notch has the same depth and load pole in both, and leaving out the idle slices takes their gates off `amp`, `bp` and `notch`. The summer takes its five gate lines from the bias generator through switches of its own, which `notch_en` (gated by `pd`) opens while it is off. The tail and folding lines then go to their off rails, so no current flows, and the cascode lines to the opposite rails, so that the cascodes tie each unit's inner nodes to defined voltages; a switch holds `notch` at `vcm`. The notch is as deep as the filter's peak gain is exact, which the zero resistors set; a lag common to Gm_n1 and Gm_n2 cancels in their difference.

`pd` high stops the reference (its diode node is pulled to vss), pulls every gate line to its off rail, puts the gain stage in bypass, turns the notch summer off, holds `bp` and `lp` at `vcm` through long switches and holds the start-up circuit disarmed: its sense node is held at vss and its pull-up's branch is opened, so the start-up does not fight the dead tail line (DR12 in `doc/design_review.rst`). Releasing `pd` re-arms the start-up, which restarts the reference as a supply ramp does. Without the hold, `bp` rested near vdd on leakage and the OTAs slewed it back through C1 for about 50 us after the release.

The rows are the project's own, held by `signoff/thawband.toml` with the summer units, the summer's switches and the power-down devices on their schematic and every unit OTA extracted. The figures come from `signoff run signoff/thawband.toml` on the files of revision 5bb7b41, at tt, slow_cold, fast_hot and ss_bcs_hot, and in 20 mismatch samples at tt for the depth.

| row | limit | tt | worst over corners and samples |
|---|---|---|---|
| notch depth, both ranges (`notch_depth`) | 30 dB or more | 58.5 and 56.1 dB | 34.1 dB (fast_hot, 200 kHz) |
| notch depth in the mismatch samples (`notch_depth_mismatch`) | 25 dB or more | | 26.8 dB |
| notch frequency against the bp f0 (`notch_frequency`) | within 0.5% | -0.29% and -0.30% | -0.40% (fast_hot, 200 kHz) |
| summer current with `notch_en` low (`notch_off_current`) | 50 nA or less | 0.6 nA | 2.8 nA (fast_hot) |
| `notch` against `vcm` with `notch_en` low (`notch_off_hold`) | within 5 mV | 0.0001 mV | 0.04 mV (fast_hot) |
| THD at `notch`, 200 mVpp at 4 f0 (`notch_thd`) | -40 dB or better | -51.7 dB (40 kHz), -40.2 dB (200 kHz) | -31.1 dB (slow_cold, 200 kHz): unmet, pending |
| supply, 200 kHz range, code 8, 24 dB, notch on (`supply_all_modes`) | 120 uA or less | 113.5 uA | tt only |
| supply with `pd` high and every other mode on (`pd_current`) | 100 nA or less | 6.4 nA | tt only |
| the same at fast_hot (`pd_current_hot`) | 1 uA or less | | 18.2 nA |
| bias 20 us after `pd` falls, codes 0, 8 and 15 (`pd_restart`) | 5% or less | 0.0002% | 0.0002% (slow_cold) |
| gain of a 40 kHz tone 0.5 ms after `pd` falls (`pd_tone`) | within 1 dB | -0.20 dB | tt only |
| supply current 20 us after a `notch_en` edge against its settled value (`notch_toggle`) | 5% or less | 0.05% | 0.05% (tt) |
| `bp`'s largest move within 20 us of a `notch_en` edge, no tone (`notch_toggle_glitch`, stretch) | goal 2 mV | 4.1 mV | 4.1 mV (tt): goal missed |

Because `notch_en` switches the summer's own gate lines onto the live shared lines (DR22), each line dips at turn-on and `bp` moves by up to 4.1 mV at tt for a few microseconds, while the supply current settles within 0.1% in 20 us. With the whole unit OTAs as the summer, whose idle slices loaded the lines too, `bp` moved by up to 20.9 mV at slow_cold (`.ci/run` on revision cc2d82d).

The notch's THD at 4 f0 in the 200 kHz range misses its row at slow_cold. At 0.65 to 0.75 MHz the slice-1 units carry too little current: the notch is 2.4 dB down at 4 f0 at tt (notch bench of the sign-off run on the files of revision 5bb7b41), so Gm_n1 swings more at its input than `notch` does, and Gm_nl no longer cancels its curve. Five attempts are recorded in `doc/attempts/notch_thd_1.txt` to `notch_thd_5.txt`, which the row's `out_of_reach` names. All five slices would meet the row but would take the supply in every mode to about 146 uA. The summer units of attempt 5, which are in use, took the row to -40.2 dB at tt and -31.1 dB at slow_cold (-34.8 and -25.7 dB with whole unit OTAs). The row is listed in `signoff/pending`. In the 40 kHz range it is met at every corner (-49.5 dB at slow_cold).

The supply current in each mode, 200 kHz range at code 8, comes from `make supply-modes` (the supply bench's cases and three more, each at its operating point) and, for power-down, from the `pd` bench (`signoff sim signoff/thawband.toml pd` at each corner), both on the files of revision 5bb7b41 with every unit OTA extracted. The operating point gives the settled current of a power-up run to within 0.06 uA at tt (the supply bench's four cases in the sign-off runs on the files of revisions 965feab and 5bb7b41). In the 40 kHz range the filter alone draws about a quarter as much (21.3 uA at tt, toggle bench), while the gain stage and the notch summer draw the same in both ranges.

| mode | tt | slow_cold | fast_hot |
|---|---|---|---|
| bypassed, notch off (`gain1 gain0` 00) | 86.8 uA | 66.4 uA | 124.9 uA |
| 12 dB | 105.3 uA | 80.5 uA | 151.6 uA |
| 18 dB | 105.3 uA | 80.5 uA | 151.6 uA |
| 24 dB | 105.3 uA | 80.5 uA | 151.6 uA |
| bypassed, notch on | 95.0 uA | 72.6 uA | 136.8 uA |
| 24 dB, notch on | 113.5 uA | 86.7 uA | 163.4 uA |
| `pd` high, every other mode on | 6.4 nA | 5.8 nA | 18.2 nA |

The gain settings draw the same, since the stage's bias does not depend on its gain. The limit of 120 uA applies at tt; at fast_hot the constant-gm reference raises every current as the resistor falls. At code 10, the code a typical part is trimmed to in the 200 kHz range, every current is about 12% higher than at code 8 (the filter alone draws 97.6 uA at tt in the trim record of `make record-trim` on revision c251caa), so the gain stage on with the notch on draws more than the specification's 120 uA at tt. This miss is listed in `signoff/pending`.

The Verilog-A model does not know the notch output or power-down. It models the filter with the gain stage bypassed, the notch off and `pd` low, and it carries the off summer's input capacitance on `amp` and `bp` (0.08 pF each at tt, model bench of the sign-off run on the files of revision 5bb7b41).

## Noise

Noise is the figure that Thawband is built for. The input-referred noise from 20 to 80 kHz in the 40 kHz range is 67.4 uVrms at 27 C and 78.9 uVrms at 125 C (noise bench, `signoff run signoff/thawband.toml` on revision 9fa6f62, extracted OTA), which meets both the 150 uVrms limit and the 80 uVrms stretch.

`make noise-groups` runs `.noise` at f0 on the OTA's schematic and groups each device's share of the output noise power. On revision 9fa6f62 it reads:

| group | share at 27 C | of which flicker | share at 125 C | of which flicker |
|---|---|---|---|---|
| NMOS mirror units | 35.8% | 18.0% | 36.2% | 18.7% |
| PMOS folding units | 26.4% | 3.0% | 26.2% | 3.7% |
| NMOS input pair | 20.0% | 3.8% | 20.2% | 4.0% |
| PMOS input pair | 17.8% | 0.4% | 17.3% | 0.5% |
| everything else | 0.2% | | 0.2% | |

The stretch was missed by the first complete filter (86.9 uVrms at 125 C), and three sizing changes were tried against it. Each was run on the schematic with `signoff sim` (noise at tt, 27 and 125 C, ota and opmargin at the three corners, supply at tt) on revision 57c5f46 with only the named change. Before them the mirror units held 39.2% of the noise power at 125 C (22.2% flicker), the folding units 26.6% and the two pairs 34.0%.

| attempt | change | noise at 27 C | noise at 125 C | excess phase at 200 kHz, tt | smallest summer margin | supply, 200 kHz range | result |
|---|---|---|---|---|---|---|---|
| start | | 73.9 uVrms | 86.9 uVrms | 0.84 deg | 76 mV, slow_cold | 110.9 uA | missed |
| 1 | mirror units 0.5 um by 12 um (from 8 um) for their flicker, NMOS cascode gate diode 72 um (from 48 um) | 68.3 uVrms | 80.3 uVrms | 1.07 deg | -144 mV, slow process at 3.0 V and 125 C | 110.9 uA | missed, and the cascode gate sat too high |
| 2 | as 1 with a 56 um cascode gate diode | 68.2 uVrms | 80.2 uVrms | 1.08 deg | -12 mV, slow process at 3.0 V and 125 C | 110.9 uA | missed |
| 3 | input pairs and the reference's pair-density devices 1.5 times wider (NMOS pair 1.8 um, PMOS pair 4.5 um, L 8 um) | 67.4 uVrms | 78.9 uVrms | 1.06 deg | 66.5 mV, slow_cold | 86.8 uA | met, kept |

The longer mirror units of attempts 1 and 2 cut their flicker, but their larger Vdsat and gate area cost headroom and phase, and the noise stayed just above 80 uVrms. Attempt 3 works on every contributor at once. At the same gm the wider pairs need about a fifth less current, so the folding and mirror units, whose noise grows with their current, fall in proportion, and the supply current falls with them. Its costs are more steering of the tail by a large input (the smallest steered branch at slow_cold fell from 31.9% to 12.6% of idle, against the project's 10%) and THD at slow_cold near -55 dB instead of -57 dB, which still meets the -50 dB stretch.

## Layout

The unit OTA is drawn by `layout/thawband_ota.py`, a gdstk script that places the kit's own PCells (nmosHV, pmosHV, ptap1, ntap1, generated one at a time through KLayout) in six rows and wires them on Metal1 to Metal3. `make layout` writes `build/gds/thawband_ota.gds`. The cell is 134.3 um by 87.8 um (11,796 um^2).

![unit OTA layout](doc/thawband_ota_layout.png)

| row, bottom to top | contents |
|---|---|
| NMOS tails and switches | tail units in the order 2 3 1 4 5, drain switches, mirror gate switches and the output NMOS cascodes, with dummies at the ends |
| NMOS mirror units | A and B units of slices 2, 3, 1, 4 and 5 interdigitated in ABBA order, dummies at the ends |
| NMOS input pair | D A5 B5 A3 B3 A1 B1 B1 A1 B2 A2 B4 A4 D, mirrored about the centre |
| PMOS input pair | the same pattern in the NWell, gates facing the NMOS pair |
| PMOS folding units | the mirror units' order |
| PMOS tails and switches | tail units, drain switches, folding switches and the output PMOS cascodes |

Both input pairs are in common centroid. Each slice-1 device is drawn as two half-width fingers, one on each side of the centre (ng=2 in the netlist), and slices 2 to 5 are mirrored about the same centre, so every slice and both sides share one centroid. A substrate tie strip runs beside every NMOS row and an NWell tie strip beside every PMOS row. Metal2 tracks run in a channel beside each row, and Metal3 spines at the centre of the cell join the channels and carry the ports to the top edge, where each port is labelled on Metal3.

`signoff run signoff/thawband_ota.toml` on revision 9fa6f62 gives zero DRC errors in the kit's deck, an LVS match in Magic and Netgen (82 devices, after 16 shorted dummies are dropped), and the two locked rows on the extracted OTA alone:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| DC gain, output at vcm - 0.1 V and vcm + 0.1 V | 60 dB or more | 79.7 dB | 82.1 dB | 77.7 dB |
| excess phase at 200 kHz under 25 pF | 2 deg or less | 1.21 deg | 1.24 deg | 1.19 deg |

The wiring adds about 0.2 degrees of lag at 200 kHz against the schematic without wire loads (1.01 degrees at tt, `signoff sim signoff/thawband.toml ota --corner tt --schematic`). `make rules` measures two of the kit's rules with the project's own script, `tools/layout_rules.py`, and holds them to their limits in CI. On revision 9fa6f62 the farthest point of any N+ area outside the NWell lies 8.3 um from a substrate tie (LU.b, 20 um or less). The drawn OTA has 110 wide Metal1 lines and none on Metal2 to TopMetal2, and no other metal lies within 1 um beyond the wide-line space of any of them, so the script's slack reads its ceiling of 1.0 um. Both figures are also rows of `signoff/thawband.toml` (`lu_tie_distance` and `wide_spacing_slack`, 8.3 um and 1.0 um in the sign-off run on revision 9d566dd), whose rules bench runs the same script.

## Results

The figures below come from `signoff run signoff/thawband.toml` on the files of revision 5bb7b41, with the gain pins at 00, the notch off and `pd` low. Every filter bench ran with the drawn unit OTA extracted (capacitance only) and the bias generator, control buffers, gain stage and the notch summer as schematics, which signoff prints as "met on the schematic" because those blocks are not drawn. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, slow passives), fast_hot (ff, 3.6 V, 125 C, fast passives) and the project's ss_bcs_hot (ss, 3.0 V, 125 C, fast passives). Mismatch rows use 10 or 20 fixed-seed samples at tt. The model row comes from the model bench of the same run, which compares the Verilog-A model with the transistors (extracted OTA) at code 8.

| row | limit | tt | worst over corners and samples | status |
|---|---|---|---|---|
| f0, 40 kHz range, code 8 | 26 to 54 kHz | 38.35 kHz | 32.91 kHz (slow_cold) | met, extracted OTA |
| f0, 200 kHz range, code 8 | 130 to 270 kHz | 189.5 kHz | 162.6 kHz (slow_cold) | met, extracted OTA |
| f0 at the best code, 40 kHz range | 38.4 to 41.6 kHz | 39.67 kHz (code 9) | 39.54 kHz (ss_bcs_hot) | met, extracted OTA |
| f0 at the best code, 200 kHz range | 192 to 208 kHz | 203.2 kHz (code 10) | 196.5 kHz (slow_cold) | met, extracted OTA |
| Q, 40 kHz range | 1.6 to 2.5 | 2.01 | 1.95 to 2.07 (mismatch) | met, extracted OTA |
| Q, 200 kHz range | 1.6 to 2.5 | 2.02 | 1.99 (slow_cold) to 2.05 (fast_hot) | met, extracted OTA |
| gain at f0, 200 mVpp, 40 kHz range | -1 to +1 dB | +0.01 dB | +0.32 dB (mismatch) | met, extracted OTA |
| gain at f0, 200 mVpp, 200 kHz range | -1 to +1 dB | +0.01 dB | +0.18 dB (fast_hot) | met, extracted OTA |
| gain of a 40 kHz burst after power-up | -1 to +1 dB | -0.24 dB | tt only | met, extracted OTA |
| input noise, 20 to 80 kHz, 40 kHz range | 150 uVrms (stretch 80) | 67.4 uVrms | 78.9 uVrms (tt, 125 C) | met, stretch met, extracted OTA |
| THD at f0, 200 mVpp, 40 kHz range | -40 dB (stretch -50) | -57.2 dB | -50.4 dB (mismatch) | met, stretch met, extracted OTA |
| THD at f0, 200 mVpp, 200 kHz range | -40 dB (stretch -50) | -56.1 dB | -53.5 dB (mismatch) | met, stretch met, extracted OTA |
| unit OTA DC gain, output at vcm +- 0.1 V | 60 dB or more | 79.7 dB | 75.6 dB (ss_bcs_hot) | met, extracted OTA |
| unit OTA excess phase at 200 kHz, 25 pF | 2 deg or less | 1.21 deg | 1.24 deg (slow_cold) | met, extracted OTA |
| bias error 20 us after the supply ramp | 5% or less | 0.0002% | 0.0003% (mismatch) | met, extracted OTA |
| supply current, 200 kHz range, code 8 | 120 uA or less | 86.8 uA | tt only | met, extracted OTA |
| model f0 against the transistors | 3% or less | 0.20% (40 kHz), 0.40% (200 kHz) | tt only | met, model against extracted OTA |

At code 15 the supply current in the 200 kHz range is 137.7 uA (supply bench of the same run, tt). In the 40 kHz range at code 8 the settled supply current is 21.3 uA (toggle bench of the same run, tt). The project's own rows (operating-point margins, the range change, the slow, hot, low-supply case, the gain stage, the notch output, power-down and the model at the ends of the code) are met too, except the notch's THD at 4 f0 in the 200 kHz range at slow_cold and the gain stage's offset in the mismatch samples. Both are listed in `signoff/pending` with their recorded attempts, so the run reads SIGNOFF OPEN, and it catches all six of its planted faults. Two more misses are judged by no row of the run, and `signoff/pending` lists them too. At code 10 in the 200 kHz range the gain stage on with the notch on draws more than 120 uA at tt. The code chosen at 27 C does not hold f0 within 4% from -40 to 125 C, and f0 leaves that window both hot and cold. The rows for f0 at the best code choose the code at each corner's own temperature.

On revision 5bb7b41, `.ci/run` in a clean clone with an empty HOME passed the unit tests, read SIGNOFF OPEN for `signoff/thawband.toml` (80 of 82 rows met, the two misses listed in `signoff/pending`, six of six planted faults caught) and SIGNOFF PASS for `signoff/thawband_ota.toml`, and took 41.1 minutes on 8 cores (32.8 for the rows and 7.5 for the faults, with the unit OTA's configuration running beside them), against the 30 minutes that CI aims at. Three attempts to bring it down are recorded in `doc/attempts/ci_time_1.txt` to `ci_time_3.txt`, and the figure is listed in `signoff/pending`. Most of the time goes to the transient benches of the whole filter, which carries about 1,100 transistors: the THD benches with their mismatch samples, the overload and echo runs, start-up and the wake benches. Each operating point of the whole filter takes about 3,300 Newton iterations of gmin stepping at 24 dB and 1,500 bypassed, because plain Newton does not converge even for one unit OTA in unity feedback with ideal bias lines. Each planted fault runs its row's corners one after another, so the `wake_pd` fault takes 7.4 minutes. The parts that are not built yet are listed in `signoff/pending` too. The full list is in `build/signoff/thawband/spec/table.md` after a run, and the crossings of the corners that CI does not run are recorded in `doc/crossings.rst`.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | |
| in | input | vcm +- 100 mV for 200 mVpp out in bypass, +- 25 mV at 12 dB, +- 12.5 mV at 18 dB, +- 6.3 mV at 24 dB | input of the gain stage and the filter, biased to vcm through Rin |
| vcm | input | vdd/2, source impedance 200 Ohm or less over the signal band | mid-rail reference, carries the signal current of Rin |
| bp | output | vcm +- 100 mV | band-pass output, unbuffered, capacitive load of 2 pF or less |
| range | input, static | vdd CMOS | 0 selects 40 kHz, 1 selects 200 kHz |
| trim3..trim0 | input, static | vdd CMOS | code 8 is nominal, a higher code raises f0 |
| gain1, gain0 | input, static | vdd CMOS | 00 bypasses the gain stage and switches it off, 01 gives 12 dB, 10 18 dB and 11 24 dB |
| notch | output | vcm +- 100 mV | notch output, amp less bp through the summer, unbuffered, capacitive load of 1 pF or less; held at vcm while the summer is off |
| notch_en | input, static | vdd CMOS | 1 turns the notch summer on, 0 turns it off (under 50 nA) |
| pd | input, static | vdd CMOS | 1 powers the IP down: the reference stops, every gate line goes to its off rail, the gain stage and the notch summer are off; 0 restarts it as a supply ramp does |
| blank | input | vdd CMOS | 1 holds the gain stage in reset, with `amp` and its feedback node joined to `in`; the transmit controller drives it high over the burst, and it is tied low when unused |

The vcm source impedance matters because Rin returns its signal current through the same pin that every OTA uses as its reference. At 200 Ohm the gain error is about 0.1 dB. A source of 5 kOhm at f0 would lift the gain by about 2.4 dB.

The bias resistor follows R_bias = R_nom (1.30 - 0.0375 code), so f0 moves from 0.77 times its code-8 value at code 0 to 1.36 times at code 15. Because the reference holds gm R constant, the supply current moves further than f0 (about 0.6 to 1.8 times its code-8 value).

## Testbenches

Every filter bench drives `in` from a Butterworth-Van Dyke transducer model (40 kHz range: C0 = 2.4 nF, R1 = 1 kOhm, Qm = 20; 200 kHz range: C0 = 1 nF, R1 = 400 Ohm, Qm = 10), feeds `vcm` from vdd/2 through 200 Ohm and every control pin through 1 kOhm, and loads `bp` and `notch` with 1 pF each. `notch_en` and `pd` are low unless a bench below says otherwise. Gains, f0 and Q are taken from the `in` pin to `bp`. The CPU times below are for one run at tt on one thread with the extracted OTA, measured with `signoff sim ... --corner tt --samples 0` on revision 9fa6f62 (the noise_chain_vcm, noise_chain_12 and noise_chain_18 benches on the files of revision 9bc72da) while the other benches ran beside it on the same machine.

| bench | prints | CPU | plan |
|---|---|---|---|
| ac | f0, Q and peak gain in both ranges at code 8 | 14 s | 20 s |
| trim | f0 at the best code in each range, found by bisection, and the codes | 59 s | 120 s |
| noise | input-referred noise from f0/2 to 2 f0, 40 kHz range | 14 s | 30 s |
| thd_40k, thd_200k | THD and gain at f0 and 200 mVpp out | 84 s, 69 s | 120 s, 60 s |
| ota | unit OTA DC gain (output at vcm - 0.1 V and vcm + 0.1 V), excess phase at 200 kHz under 25 pF and at f0 in both ranges | 9 s | 10 s |
| opmargin | Vds - Vdsat margins, summer current and steered branch current of a unit OTA in both ranges, on the OTA's schematic | 19 s | 30 s |
| startup | unit OTA supply current 20 us after the ramp against its on-state value, codes 0, 8 and 15, ramps of 10 us and 1 ms, the same 20 us after `pd` falls at full supply, and the start-up device's residual current | 51 s | 60 s |
| supply | supply current after a 10 us ramp, 200 kHz range, codes 8 and 15, code 8 at 24 dB, and code 8 at 24 dB with the notch on | 270 s | 30 s |
| burst | gain of a 40 kHz burst starting 0.5 ms after the ramp, and v(in) - v(vcm) at its start | 139 s | 180 s |
| toggle | supply current 20 us after each range change and the gain after it | 51 s | 30 s |
| model | the Verilog-A model's f0, Q and gain against the transistors' in both ranges at codes 0, 8 and 15, with the unit OTA's parameters and the reference current at each code from the bench's own runs | 19 s | 60 s |
| lna_gain | the gain stage alone: gain from `in` to `amp` at 40 and 200 kHz at every setting, the low corner, the bandwidth and the feedback node's parasitic | 2 s | |
| lna_loop | phase margin of the stage's loop at 12, 18 and 24 dB, broken at the amplifier's inverting input | 2 s | |
| lna_dc | `amp` against `vcm` 0.8 ms after a supply ramp, 24 dB, and its drift over the last 0.1 ms, on the gain stage with its bias, Rin and the transducer alone, since the filter draws no DC current from `amp` | 8 s | |
| lna_supply | the stage's own supply current at 24 dB and in bypass | 9 s | |
| chain | f0 and Q at 24 dB against the bypassed filter, both ranges | 39 s | |
| noise_chain | input noise of the chain at 24 dB, f0/2 to 2 f0, 40 kHz range | 28 s | |
| noise_chain_vcm | the same with 25 nV/sqrt(Hz) on vcm, the datasheet's limit | 48 s | |
| noise_chain_12, noise_chain_18 | input noise of the chain at 12 and 18 dB | 48 s | |
| thd_chain_40k, thd_chain_200k | THD at f0 and 200 mVpp at bp, 24 dB, and the shift of `amp`'s average under the tone | 153 s, 124 s | |
| overload | gain from `in` to `bp` before and 0.3 ms after a 20-cycle 1.4 Vpp burst at 24 dB | 465 s | |
| gainstep | gain from `in` to `bp` 0.3 ms after the gain pins step from 00 to 11 and back | 124 s | |
| notch | the notch's depth (its deepest point against the lower of its levels at f0/4 and 4 f0) and its frequency against the bp f0, both ranges, from a wide sweep and a fine one of 0.075% steps from 0.7 to 1.45 times the wide sweep's bp peak | 59 s | |
| notch_toggle | the supply current 20 us after each `notch_en` edge against its settled value, with a 40 kHz tone running, and `bp`'s largest move within 20 us of an edge without a tone | 132 s | |
| notch_thd | THD at `notch` for a 200 mVpp tone at 4 f0 on the input pin, both ranges | 150 s | |
| notch_off | the summer alone: its supply current and `notch` against `vcm` with `notch_en` low, and its current and offset when on | 2 s | |
| pd | supply current of the whole filter with `pd` high and every other mode on (200 kHz range, 24 dB, notch on) | 4 s | |
| pd_tone | gain of a 40 kHz tone from `in` to `bp` over the 10 cycles that end 0.5 ms after `pd` falls | 112 s | |
| op_unaided | `amp`, `bp` and `notch` against `vcm` from `.op` alone, by Newton with gmin and source stepping, 24 dB with the notch on and bypassed | 32 s | |
| wake_pd | gain of a 40 kHz tone from `in` to `bp` at 24 dB with the notch on, over the 10 cycles that end 0.3 ms after `pd` falls, against the small-signal gain | 131 s | |
| wake_supply | the same over the 10 cycles that end 0.5 ms after a 10 us supply ramp with every pin tied to the supply or to vss, and over those that end 0.3 ms after it as the goal | 150 s | |
| wake_vcm | the same with `vcm` held at 0 V for 0.5 ms after the supply ramp, 0.5 ms and 0.3 ms after `vcm` rises in 10 us | 232 s | |
| echo_recovery | gain of a 1 mVpp echo from `in` to `bp` over the 4 cycles that end 0.2 ms after a 20-cycle 1.4 Vpp burst, with `blank` high over the burst, 24 dB, against the small-signal gain, and `amp` against `vcm` where those cycles start | 237 s | |

The model bench's time was measured alone, on revision ebc2813. The times of lna_dc, overload, gainstep, notch and notch_toggle are wall times of their tt runs in the sign-off run of `.ci/run` on revision cc2d82d, with seven other runs beside them. The times of the notch and power-down benches and of the four-case supply bench are wall times per run with one to three other runs beside them, from `signoff sim ... --corner tt --samples 0` on the files of revision f7f5350. The `overload`, `gainstep` and `echo_recovery` benches drive `in` straight from a source at mid-rail, so that the burst and the tone reach it whole. The times of op_unaided, the wake and echo benches, lna_dc and the chain's THD benches are wall times per run with one other run beside them, from `signoff sim ... --corner tt --samples 0` on the files of revision 98440ef. The times of the gain stage's benches and of the supply bench are wall times per run with four or more other runs beside them, taken from `signoff sim ... --samples 0` on the files of revision 9d566dd, and for lna_dc and overload from the sign-off run on that revision. The gain stage was added after the plan, which gives no times for its benches. The extracted OTA adds about 330 capacitors and 16 dummy devices to each of the six OTAs, so the transient benches supply, toggle and thd_200k now run past the plan's CPU figures. The toggle bench needs 50 points a cycle at 200 kHz for its gain, which sets its step. The opmargin bench reads device operating points by name, which extraction renumbers, so it runs on the OTA's schematic; a capacitance-only extraction moves no DC point.

Design runs and records too long for CI sit in `design/thawband_design.toml`. `make crossings` runs each block's shortest bench at the crossings of the corners, and `make noise-groups` prints the noise contributors at f0. `make records` writes the trim sweep (f0 and supply current at every code, three corners), noise against temperature, supply and vcm rejection at f0, the response curves and the notch response to `doc/records/`, `make supply-modes` runs the supply bench's cases with gain 12 dB, gain 18 dB and the notch alone added, at three corners, `make record-thd` writes the model's THD against amplitude with two transistor checks, and `make datasheet-plots` draws the datasheet's curves from those files. Each record file names its target, revision, netlist view and any failed run.

## Files

| path | contents |
|---|---|
| netlist/thawband.sp | the biquad (parent, not a signed-off cell) |
| netlist/thawband_ota.sp | unit OTA |
| netlist/thawband_bias.sp | constant-gm bias generator, trim, start-up and power-down |
| netlist/thawband_ctrl.sp | range and power-down buffers |
| netlist/thawband_lna.sp | gain stage, built from the two cells below |
| netlist/thawband_lna_amp.sp | gain stage amplifier |
| netlist/thawband_lna_net.sp | gain stage capacitors, switches, gain decode, reset, precharge and DC path |
| netlist/thawband_notch.sp | notch summer: its three summer units, their gate lines and switches, and the hold of `notch` |
| netlist/thawband_summer.sp | notch summer unit, the unit OTA's slice 1 |
| layout/thawband_ota.py | the unit OTA's layout script |
| layout/plot_layout.py | draws doc/thawband_ota_layout.png from the GDS |
| benches/ | ngspice testbenches and their post scripts |
| benches/wake.inc | the wake-up tone at 24 dB with the notch on, shared by the wake_pd, wake_supply and wake_vcm benches |
| benches/supply.inc | the supply current bench at the operating point, shared by the supply bench (four cases) and the design run supply_modes (seven) |
| benches/noise.inc | the noise bench, shared by noise and the noise_chain benches, with the gain pins and vcm's noise set by each deck |
| tools/measure.py | f0, Q, gain, THD, noise and notch measurements |
| tools/noise_groups.py | noise contributors by device group |
| tools/layout_rules.py | LU.b and wide-metal spacing measured on a GDS |
| tools/gmid.py | gm/ID sweep that writes sizing/gmid_*.txt and doc/gmid.png |
| tools/records.py | writes the record files from the design runs |
| tools/datasheet_plots.py | draws the datasheet's curves from doc/records |
| model/thawband.va | Verilog-A model of the biquad |
| signoff/ | sign-off configurations of the filter and of the drawn OTA, the locked limits and the pending list |
| design/ | design runs outside CI: the crossings, the noise contributors, the records and the supply current in every mode |
| doc/design_review.rst | review findings and the tests that cover them |
| doc/failures.rst | design failures with their causes and fixes |
| doc/crossings.rst | the crossing runs and their figures |
| doc/datasheet.rst | the datasheet |
| doc/records/ | records too long for CI, generated with their commands |
| tests/ | unit tests of the measurement code, test inputs and planted faults |

## Running

You need ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk), Python 3 with its venv module (python3-venv on Debian), a Python with KLayout for the kit's PCells in `PYTHON_EXE` (default /opt/eda/bin/python3), Magic and Netgen for LVS, OpenVAF for the model, and the `signoff` sign-off command, which holds every figure to the specification. On a fresh machine with those tools, these two commands set up and run the tests, the layout, both sign-off runs and the rule check:

```
make setup
make check
```

`make setup` makes a virtual environment in `build/venv` from the system's `python3`, or reuses the one that is there, and installs NumPy, gdstk and the klayout module into it. Every target runs the project's Python from the venv and puts `build/venv/bin` first on `PATH`, so the bench scripts that `signoff` starts as `python3` import the same packages. `make gmid` and `make datasheet-plots` add matplotlib to the venv when they first run.

The scripts in `tools/` and `benches/` are Python packages and run as modules from the project's root, for example `build/venv/bin/python3 -m tools.records trim build/records/trim`. `make test` runs the unit tests alone (`build/venv/bin/python3 -m unittest discover -s tests -t . -v`), `make layout` draws the OTA, `make rules` measures its LU.b and wide-metal spacing, and `make sim BENCH=ac CORNER=tt` runs one bench at one corner. `.ci/run` runs the same steps in CI. A figure counts as signed off only when the last line of `signoff run` reads SIGNOFF PASS. Rows and parts that are still open are listed with their reasons in `signoff/pending`, which `make check` prints at the end.
